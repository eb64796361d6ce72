# Design failures

Each entry gives what failed, its cause and the fix.

## Logic

**Code 0 at the operating point.** d_cosim starts every output at zero, and a verilated model sees no reset edge while rst_n is low from time zero, so the analog core solved its operating point at code 0. The wrapper now forces its outputs to the reset word while rst_n is low, and carries code5 inverted (listed as `~d_c5` on the instance), so the operating point is taken at code 32.

**vlnggen build stopped with BADVLTPRAGMA.** A wrapper comment that began with the word Verilator was read as a pragma. The comment was reworded.

**Every count window one cycle short.** The window counter was cleared to 0 on the start edge. It now starts at 1.

## OTA

**Output resistance of 8 to 21 MOhm.** The NMOS side of the output mirror ran its lower device near the triode edge, and the short cascode had a low Early voltage. A regulated cascode (MBOOST) now holds the cascode's source, which gives 327 MOhm at typical.

**Gm phase of -2.6 mrad.** The wide PMOS mirror gates loaded the mirror nodes. The mirror devices were shortened to 1.5 um and 1 um, which brings the phase to -1.0 mrad at typical.

**Gm 14% away from proportional to the code.** The second pair left weak inversion at the high codes. The pair is now 8 um by 0.5 um, and Gm per unit bows by 9% from code 0 to 63.

**One capacitor cannot compensate the R string.** A single cmim across R2 can match the tap's phase or its magnitude at 38 kHz, not both, because the string is a distributed line (w R2 C of about 4.5). A second cmim bridges the first half of R2, and the pair is trimmed at typical.

## Filter

**Oscillation 8.8% above the AC f0.** In calibration C1 returns to VCM, and its current (about 0.4 uA peak) flows into the 33 kOhm output of the VCM follower. The ripple reaches OTA1's reference input, which raises OTA1's effective Gm by a factor 1 + Gm R (about 1.15) in calibration only. OTA1 now senses VCM through a 10 MOhm, 18 pF low-pass (corner near 1 kHz), and the relay ladder and C1 keep the common VCM, so the ripple cancels at OTA2's input. The osc bench moved from +8.8% to -0.26% at typical.

## Comparator

**Transients stopped with 'timestep too small' at comparator edges.** The first comparator had a cross-coupled PMOS load of ratio 1.22, which gave about 1.8 mV of hysteresis. Its regenerative edge stopped the ring, osc and calib transients at random edges (about one edge in a hundred), with any maximum step, integration method, solver or tolerance tried. With the cross-coupled pair at 0.8 of the diodes there is no latch, the load still raises the first stage's gain about five times, and the same decks run through. The comparator now has no hysteresis. OUT crosses VCM at about 17 mV/us at the calibration amplitude, so the input spends about 10 ns inside 0.1 mV of noise, far less than the comparator's response time, and the logic counts edges only after its two-flop synchroniser.
