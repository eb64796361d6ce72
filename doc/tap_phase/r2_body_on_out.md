# Tap phase, second attempt: R2's body on OUT

To make the compensating capacitance the rppd's own, so that it takes the same corner as the resistor, the bodies of part of R2 were tied to OUT instead of vss in a deck of the string alone (ngspice outside the benches). The tap then stayed within +2.9 and -3.8 mrad at the slow and fast corners.

It was not adopted. It needs that part of R2 in an n-well driven by OUT, and the well's junction to the substrate, which would load OUT, is not modelled by the kit's rppd, so the figure could not be trusted on silicon.
