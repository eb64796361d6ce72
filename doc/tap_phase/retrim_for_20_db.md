# Tap phase, third attempt: retrim of the final string

The string was retrimmed with both cmim for 20 dB of gain from the 1 kOhm source in the build that met every other row. The ac bench of the sign-off run of commit 005735e gave -2.79 mrad at typ, +35.5 mrad at slow_cold and -45.9 mrad at fast_hot. At the four corner crossings (`make crossings`, commit 737037a) the phase followed the passives' corner: +35.1 and +40.3 mrad with wcs passives, -45.6 and -49.3 mrad with bcs passives.

A mrad of tap phase moves the AC f0 by about 0.004%, and the oscillation rows, which the tap feeds, are met at every corner and crossing. A compensation that tracks would need either R2's body on OUT (second attempt) or a trim per part, which the architecture does not have.
