# Design failures

Each entry gives what failed, its cause and the fix.

## Logic

**Code 0 at the operating point.** d_cosim starts every output at zero, and a verilated model sees no reset edge while rst_n is low from time zero, so the analog core solved its operating point at code 0. The wrapper now forces its outputs to the reset word while rst_n is low, and carries code5 inverted (listed as `~d_c5` on the instance), so the operating point is taken at code 32.

**vlnggen build stopped with BADVLTPRAGMA.** A wrapper comment that began with the word Verilator was read as a pragma. The comment was reworded.

**Every count window one cycle short.** The window counter was cleared to 0 on the start edge. It now starts at 1.

## OTA

**Output resistance of 8 to 21 MOhm (ota bench, first sizes).** The NMOS side of the output mirror ran its lower device near the triode edge, and the short cascode had a low Early voltage. A regulated cascode (MBOOST) now holds the cascode's source, which gives 326 MOhm at typical (ota bench in the sign-off run).

**Gm phase of -2.6 mrad (ota bench, first sizes).** The wide PMOS mirror gates loaded the mirror nodes. The mirror devices were shortened to 1.5 um and 1 um, which brings the phase to -1.0 mrad at typical (ota bench in the sign-off run).

**Gm 14% away from proportional to the code.** The second pair left weak inversion at the high codes. The pair is now 8 um by 0.5 um. A sweep of Gm over the code outside the benches (not kept) put its bow at 9% per unit from code 0 to 63, and the mono bench finds f0 monotonic in the code.

**One capacitor cannot compensate the R string.** A single cmim across R2 can match the tap's phase or its magnitude at 38 kHz, not both, because the string is a distributed line (w R2 C of about 4.5). A second cmim bridges the first half of R2, and the pair is trimmed at typical.

**Output 71 mV above VCM at fast_hot.** The input side of the NMOS output mirror had its cascode gate on a diode bias (ncas), while the output side's cascode is regulated by MBOOST. The two mirror devices therefore sat at different drain voltages (0.155 V and 0.085 V at fast_hot, in an operating point of one OTA as a follower that is not kept), which gave an output current offset of 0.34 uA and kept OUT 71 mV off VCM in normal mode. In calibration OUT's swing then barely crossed VCM, and at fast_hot the relay stopped after a few edges. Sharing nboost between both cascodes matched the drain voltages but cut Ro to 4 MOhm, because the booster then moved the input side too. The input side now has its own replica booster (MBOOSTA), and the ota bench gives an offset of 0.15, 0.13 and 0.74 mV at typ, slow_cold and fast_hot (`signoff sim signoff/diptune.toml ota --corner CORNER`).

## Filter

**Oscillation 8.8% above the AC f0.** In calibration C1 returns to VCM, and its current (about 0.4 uA peak, by hand) flows into the 33 kOhm output of the VCM follower. The ripple reaches OTA1's reference input, which raises OTA1's effective Gm by a factor 1 + Gm R (about 1.15) in calibration only. OTA1 now senses VCM through a 10 MOhm, 18 pF low-pass (corner near 1 kHz), and the relay ladder and C1 keep the common VCM, so the ripple cancels at OTA2's input. The osc bench (`signoff sim signoff/diptune.toml osc --corner typ`) moved from +8.8% to -0.26%.

## Mode switch

**Transients stopped with 'timestep too small' at comparator edges.** The ring, osc and calib transients stopped at random comparator edges, most often at slow_cold, whatever the maximum step, integration method, solver or tolerance. The relay, kick and damping switches were 0.3 um transmission gates, which at slow_cold (1.08 V, VCM near 0.59 V) are barely on at mid-rail. At 2 um (NMOS) and 4 um (PMOS) they stopped far less often in a deck of the mode switch alone (driven by a behavioural comparator, and not kept in the project), but the whole circuit still stopped now and then, as it also did with the comparator, the VCM generator or the bias block swapped for ideal parts. The cause inside ngspice was not found. The command benches therefore repeat a run that stops this way with the maximum step scaled by 0.85 and then 0.7, and take figures only from a run that completes.

## Comparator

**Hysteresis taken out on a wrong lead.** While the 'timestep too small' stops were chased, the comparator's cross-coupled load (ratio 1.22, about 1.8 mV of hysteresis) was cut to 0.8 of the diodes, which removes the latch. The stops went on, so the latch was not their cause. The comparator stays without hysteresis, for the reason the datasheet gives, and its delay fell from 211 ns to 107 ns (comparator bench, `signoff sim signoff/diptune.toml comparator --corner typ`).

## Open

**The relay stops in mismatch samples.** In the sign-off run's osc bench, two of four mismatch samples at typ never finish the first count window, and OUT sits about 86 mV below VCM in one of them. The OTA's input offset has a sigma of 46 mV with mismatch (`signoff sim signoff/diptune.toml ota --corner typ --samples 6`), mostly from the small output mirror devices (1.5 um by 1 um), which were kept small for the Gm phase. OTA1's offset moves OUT's DC by as much, and the comparator, which compares OUT with VCM, then sees the oscillation on one side only. The planned fix compares OUT with a low-passed copy of itself instead of VCM, which takes the offset out of the calibration without loading OUT. Until then the row osc_error_mismatch stays open.

