# Tap phase, first attempt: two cmim trimmed at typ

A single cmim across R2 can match the tap's phase or its magnitude at 38 kHz, not both, because the string is a distributed line (w R2 C of about 4.5). A second cmim was placed across the first half of R2, and the pair was trimmed at the typical corner for the tap's phase and magnitude in the first whole-circuit build.

The ac bench then gave +28.8 mrad at slow_cold and -35.8 mrad at fast_hot against the project's 2 mrad. The cmim moves with the capacitor corner while the rppd's own capacitance to the substrate does not, so a trim that holds at typ leaves the two extremes off in opposite directions.
