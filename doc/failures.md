# Design failures

Each entry gives what failed, its cause and the fix.

## Logic

**Code 0 at the operating point.** d_cosim starts every output at zero, and a verilated model sees no reset edge while rst_n is low from time zero, so the analog core solved its operating point at code 0. The wrapper now forces its outputs to the reset word while rst_n is low, and carries code5 inverted (listed as `~d_c5` on the instance), so the operating point is taken at code 32.

**vlnggen build stopped with BADVLTPRAGMA.** A wrapper comment that began with the word Verilator was read as a pragma. The comment was reworded.

**Every count window one cycle short.** The window counter was cleared to 0 on the start edge. It now starts at 1.

**Clock gate model under vlnggen.** `ngspice vlnggen -Wno-SPECIFYIGN` stopped with "invalid option -- 'W'", because ngspice read Verilator's option as its own; the Verilator options now follow `--`. Verilator under vlnggen then stopped on TIMESCALEMOD, because the kit's cell models carry a timescale and the RTL did not; both RTL files now carry one.

**Testbench race at the fall of hold.** A loop that ended on the same falling clock edge as the monitor that recorded hold's fall read the old value, and the cycle counter did not restart on a reset pulse with no clock edge in it. The bench now waits a fixed number of cycles and restarts its counters on the fall of rst_n. A declaration initialiser with a cast (`real wait_us = RINGDOWN_PER_COUNT * int'(target)`) also stopped Verilator 5.046 with an internal error, and the cast was dropped.

## Benches

**Gain 0.4 dB low at typ from a missed code.** The ac bench guessed the code nearest 38.0 kHz from a straight line through codes 0 and 63 and compared only the guess and its two neighbours. Gm bows with the code, so at typ it compared codes 30 to 32 and took code 30 (38.61 kHz), whose gain at 38.0 kHz lies 0.39 dB below the peak, while code 29 (38.07 kHz) was nearer. This was most of the shift between the typical figure and the mismatch samples in the design review. The search now widens one code at a time until two codes bracket 38.0 kHz, which moved the typical gain from 19.15 to 19.52 dB on the first build (`signoff sim signoff/diptune.toml ac --corner typ`).

**Comparator delay of 26 us at slow_cold.** The old comparator tripped 1.4 mV below VCM, so its output rose before the input difference crossed zero, and the measure found the next period's edge. The delay is now measured from the trip level, searching for the output edge from 2 us earlier.

## OTA

**Output resistance of 8 to 21 MOhm (ota bench, first sizes).** The NMOS side of the output mirror ran its lower device near the triode edge, and the short cascode had a low Early voltage. A regulated cascode (MBOOST) now holds the cascode's source, which gives 326 MOhm at typical (ota bench in the sign-off run).

**Gm phase of -2.6 mrad (ota bench, first sizes).** The wide PMOS mirror gates loaded the mirror nodes. The mirror devices were shortened to 1.5 um and 1 um, which brings the phase to -1.0 mrad at typical (ota bench in the sign-off run).

**Gm 14% away from proportional to the code.** The second pair left weak inversion at the high codes. The pair is now 8 um by 0.5 um. A sweep of Gm over the code outside the benches (not kept) put its bow at 9% per unit from code 0 to 63, and the mono bench finds f0 monotonic in the code.

**Supply current stepped with the code.** The dump devices returned the switched-off units straight to vdd, while each unit in the tail also draws 1.5 times its current again through the output copies MPA1 and MPB1, so the supply rose by 1.5 units per unit turned on in each OTA: +3.37 uA (+19.8%) from code 0 to 63 at typ, +19.9% at slow_cold and +19.5% at fast_hot (`signoff sim signoff/diptune.toml idd_step` at each corner on commit a6411dc). The dump drains now meet one PMOS diode as wide as MPA and MPB together, and its 1.5 times copy, cascoded as MPA1C, sinks to vss. The step fell to -0.41%, -0.51% and -0.31%, and the supply at code 0 rose by 3.46 uA at typ, while f0, gain and bandwidth from the 1 kOhm source and the tap phase kept their shown digits at the three corners, and the gain from a 50 ohm source at fast_hot, the OTA's Gm phase and the oscillation amplitude moved in their last shown digit (idd_step, ac, ota and osc benches in CI's sign-off run of commit 401b7f3). The new devices sit in ota_core, so every mismatch sample was drawn afresh.

**One capacitor cannot compensate the R string.** A single cmim across R2 can match the tap's phase or its magnitude at 38 kHz, not both, because the string is a distributed line (w R2 C of about 4.5). A second cmim bridges the first half of R2, and the pair is trimmed at typical.

**Output 71 mV above VCM at fast_hot.** The input side of the NMOS output mirror had its cascode gate on a diode bias (ncas), while the output side's cascode is regulated by MBOOST. The two mirror devices therefore sat at different drain voltages (0.155 V and 0.085 V at fast_hot, in an operating point of one OTA as a follower that is not kept), which gave an output current offset of 0.34 uA and kept OUT 71 mV off VCM in normal mode. In calibration OUT's swing then barely crossed VCM, and at fast_hot the relay stopped after a few edges. Sharing nboost between both cascodes matched the drain voltages but cut Ro to 4 MOhm, because the booster then moved the input side too. The input side now has its own replica booster (MBOOSTA), and the ota bench gives an offset of 0.15, 0.13 and 0.74 mV at typ, slow_cold and fast_hot (`signoff sim signoff/diptune.toml ota --corner CORNER`).

## Filter

**Oscillation 8.8% above the AC f0.** In calibration C1 returns to VCM, and its current (about 0.4 uA peak, estimated from C1 and the swing) flows into the 33 kOhm output of the VCM follower. The ripple reaches OTA1's reference input, which raises OTA1's effective Gm by a factor 1 + Gm R (about 1.15) in calibration only. OTA1 now senses VCM through a 10 MOhm, 18 pF low-pass (corner near 1 kHz), and the relay ladder and C1 keep the common VCM, so the ripple cancels at OTA2's input. The osc bench (`signoff sim signoff/diptune.toml osc --corner typ`) moved from +8.8% to -0.26%.

## Simulation

**Transients stopped with 'timestep too small' at comparator edges.** The osc and calib transients stopped at random comparator edges, and the old benches repeated such runs with a smaller step. The stops were found in the simulator, not in the circuit. With `set ngdebug`, the operating point of the analog core already shows Newton iterates in which every node is NaN (reported as 'node iref is nan', iref being the first node checked), which gmin stepping recovers from. In a transient, a step across a comparator edge that fails to converge is cut to an eighth and tried again, and the kit's OSDI devices (PSP and r3_cmc) start the new attempt from the last, failed iterate in CKTrhsOld (ngspice's osdiload.c passes it as the previous solution) rather than from the last accepted point, as the built-in devices do through their predicted states. One failed step therefore fails every smaller one, down to 2.5e-19 s, and the node named is only the first one checked. Runs of the analog core alone (mode pins from sources, 400 us from the kick, no mismatch) narrowed this down, each still stopping in at least one run: KLU and a current-steering relay (three corners each), plain resistors in place of every rppd and rhigh (three corners), gear of order 1, gmin of 1e-10, itl4 of 500 and a reltol of 1e-3 (slow_cold each), and no rshunt (slow_cold and typ). The comparator's reference moved off VCM together with decoupled bias lines ran through at three corners with the first comparator, but the core stopped again at typ and fast_hot with the comparator of this build. A relay made of ideal controlled conductances ran through (first build at slow_cold and typ, this build at typ), and so did this build's core with a maximum step of 20 or 50 ns (typ and slow_cold, one run each). The osc and calib benches now limit the step to 20 ns, which keeps every step across a comparator edge converging on its first attempt, and no run is repeated. The osc bench then ran at typ with 4 mismatch samples, at slow_cold and at fast_hot with no stop (`signoff sim signoff/diptune.toml osc --corner CORNER`). The 1 pF on the bias block's PMOS gate and 0.5 pF on the ladder's mirror gates that were added while this was chased are kept, because bias lines shared by switching blocks want them anyway.

**Comparator bench stopped at a corner crossing.** At ff, 1.08 V, 70 C with passives bcs (`make crossings`), the comparator bench with its 20 ns step limit stopped with 'timestep too small' at a comparator edge at 184.6 us, the same simulator fault as above in the comparator alone. The same deck ran through with a 10 ns and with a 5 ns limit (hysteresis 4.68 mV, delay 164 ns: the deck that the failed run left, run again with ngspice outside the bench), and the bench now holds its step to 10 ns. The osc bench, with its 20 ns limit, ran through at all four crossings on its first attempt.

## Comparator

**Hysteresis taken out on a wrong lead.** While the 'timestep too small' stops were chased, the comparator's cross-coupled load (ratio 1.22, about 1.8 mV of hysteresis) was cut to 0.8 of the diodes, which removes the latch. The stops went on, so the latch was not their cause. The comparator now has hysteresis again, from switched mirror units (below).

**The relay stopped in mismatch samples.** Two of four osc mismatch samples at typ never finished the first count window, because OTA1's offset (sigma 46 mV then) moved OUT's DC off VCM, where the comparator's threshold was, and the oscillation stayed on one side. The comparator now takes its threshold from OUT itself: a follower on OUT drives one input directly and the other through two RC sections (8 MOhm rhigh and 5 pF each), so OUT sees only a gate and the follower's offset is common to both inputs.

**Hysteresis stuck in a middle state.** A first version switched one mirror unit between the two sides from o3 and o4. While both switches conducted, x1 and x2 were shorted and the comparator sat with o2 at 0.58 V and its output low despite 55 mV of overdrive. The NMOS mirror is now a 20-unit diode against 19 fixed units and 2 units that o2 alone switches onto x2, which gives trip ratios of 21/20 and 19/20 and about 4.5 mV at every corner.

**Delay of 270 to 360 ns.** A 0.5 uA tail and the Miller capacitance of a wide second-stage device were too slow. The tail is now 1 uA and the device 1 um by 0.5 um (175 ns at typ).

**Output overshoot to 1.70 V and -0.44 V.** A long-channel output inverter driven by a fast one coupled through its gate-drain capacitance. The driving inverter is now slow and the output devices narrow and long, which gives 2 ns edges with about 7% overshoot.

## Mid-rail reference

**VCM moved from 0.487 to 0.597 V over corners.** The old follower's Vsg and the divider's I R both moved with process and temperature, which left 3 mV of margin above a 0.2 V signal peak at slow_cold. The level is now a ratio of the supply, taken from a divider of equal rhigh segments, and a two-stage amplifier copies it to VCM, so only the amplifier's offset remains (0.6 mV sigma).

**Phase margin of 48 degrees in the first amplifier.** The pole of a long 2 um by 16 um NMOS mirror and the output pole with the filter's load were too close. A 0.1 uA tail, a 1 um by 8 um mirror and 2 pF of compensation give about 70 degrees.

**A mismatch spread three times too large.** A trial subcircuit that took its sizes as parameter expressions gave about three times the mismatch spread of the netlist with written-out values, with identical nominal results. The cause was not found, and every mismatch figure comes from netlists with written-out sizes.

## DC servos

**OUT and node A far from mid-rail at slow_cold.** With mismatch, OUT sat 70 mV (sigma) and node A 107 mV (sigma) off VCM at slow_cold (offset bench, 8 samples, first build), because OUT carries OTA1's offset and A carries OTA2's. Two slow servos now hold them on the mid-rail divider: one on OTA1's reference input through the 10 MOhm, 18 pF low-pass, and one on the input of the VCM amplifier, which moves the damping tap and the relay ladder and so node A. Each integrates about 15 nS onto 2 pF, reaches its node through an 11 MOhm rppd line (with 18 pF for servo 1 and 4.5 pF for servo 2), and crosses unity near 110 Hz, far below 38 kHz.

**No sub-nanoampere NMOS mirror.** A 1:N NMOS mirror into the servo's integrator failed, because long sg13_lv NMOS carry about 15 nA per square at zero Vgs at 70 C. The diodes now run at 20 nA, and their copies sit on a raised source to divide the current by about 70.

**Servo output resistance of 5 GOhm.** Long NMOS in weak inversion have an Early voltage of only about 3 V. The NMOS copy is now cascoded (about 160 GOhm at typ).

**Servo bias spread from 23 to 32 nA.** A 0.16 um by 16 um mirror device moved with the narrow-width effect. It is now 0.5 um by 64 um (18.7 to 20.7 nA).

**Operating points off by hundreds of millivolts in some mismatch samples.** At a code carry (47 to 48 in one sample at slow_cold) Newton's method, gmin stepping and source stepping all failed, and ngspice then took its fallback, a 10 us transient from rest, as the operating point. That left both servos near 0 V, and the ac search went on from a state with VCM at 47 mV. Only one bench noticed (a response peak at the sweep's end). The servo outputs see about 160 GOhm, so a voltage tolerance of 1 uV asked for currents of a few femtoamperes there. A vntol of 10 uV settles every one of these operating points directly (hd3 and ac benches at slow_cold with 8 samples), and a bench whose log shows the fallback now fails.

**No operating point in a sample with a large OTA1 offset.** In the sign-off run of commit ea74c25, mismatch sample 3 at slow_cold found no operating point in the ac and hd3 benches (Newton's method, gmin stepping and source stepping all failed, and the benches refuse the fallback). The benches' nodesets held OTA1's reference and servo 1's output at mid, but in that sample OTA1's offset puts them 34 mV lower. Without those two nodesets, dynamic gmin stepping finds the operating point (out 1.8 mV below mid, vref 34 mV below), and the ac bench at typ, slow_cold and fast_hot and the hd3 and offset benches at slow_cold, each with 8 samples, found all their operating points (`signoff sim signoff/diptune.toml BENCH --corner CORNER --samples 8`).

**No operating point in a sample, again, from the nodesets on servo 2.** In CI's sign-off run of commit c2d3d7e, the first with the comparator's two precharge switches, mismatch sample 3 at slow_cold found no operating point at code 0 in the ac and hd3 benches (Newton's method, gmin stepping and source stepping all failed, and the benches refuse the fallback), so rows f0_code63_mismatch and hd3_mismatch got 7 of 8 values and the run ended in SIGNOFF FAIL. The benches still held servo 2's output (seta) and the VCM amplifier's input (set) at mid. In that sample they sit 4 mV below it, and without those two nodesets Newton's method finds the point directly (OUT 3.0 mV and A 0.8 mV below mid). The operating points of the ac bench's netlists of that run at codes 0, 15, 16, 31, 32, 47, 48 and 63, nominal and 8 samples at each corner, and of the osc bench's whole circuit at typ with its 4 samples, 222 in all (decks outside the benches, not kept), all converged without the fallback once seta and set had no nodeset; with them, sample 3 at slow_cold failed at codes 0 and 16. The benches now set only OUT, VCM, node A and the tap. The switches are off in these benches and the comparator is the last block netlisted, and every mismatch figure of CI's next run (commit 005735e) equals that of the runs before the switches, so they changed the path of Newton's method, not the operating point.

**Offset sample 3 at the fallback.** With every mismatch sample drawn afresh by the dump branch's new devices, sample 3 at slow_cold found no operating point in the offset bench and took ngspice's transient fallback, with OUT 151 mV and node A 149 mV above mid, so out_offset and a_offset read 180 and 177 mV at three sigma (CI's sign-off run of commit 98fe8e6). The offset and idd decks still held the four servo nodes at mid, which the command benches no longer do. Without those nodesets all 8 samples converge with no fallback, at -4.7 and -5.3 mV at three sigma (`signoff sim signoff/diptune.toml offset --corner slow_cold --samples 8`).

**Servos far from their set point after power-up.** The integrating capacitors of both servos, the 18 pF of OTA1's reference low-pass and the 4.5 pF at the VCM amplifier's input returned to vss, so at power-up every one of them started at 0 V and the servos had to slew at about 0.15 V/ms. In a run from rest at typ (an exploratory deck, not kept) OUT was still 0.41 V below mid 3 ms after the supply rose, so a calibration started at power-up would have run with the filter far outside its window. These capacitors were then returned to mid (the servo's own set-point input), so their nodes rose with mid, and the same run put OUT 47 mV and A 92 mV below mid at 0.45 ms. The osc_powerup bench runs the first count window from rest.

**Tap phase of 84 mrad at typ and the gain 0.7 dB high, from ripple on mid.** With those capacitors returned to mid, the servos' 38 kHz output current (about 15 nS times OUT's and A's swing) flowed through them into mid, a 1.4 MOhm divider tap with 1 pF, and the ripple reached OTA1's reference through its 18 pF and VCM through the 4.5 pF at the amplifier's input. VCM returns R1, so the tap took the ripple, which the ac bench read as a tap phase of 84 mrad at typ (141 mrad at ss, 1.32 V, 0 C in `make crossings` on commit fa926a3), with the gain at 20.87 dB and the bandwidth at 3.40 kHz. The pending tap_phase row hid it, because it was already open. Returning the capacitors to vss brought the tap back to -2.8 mrad and the gain to 20.14 dB (ac bench at typ). Each capacitor is now split between vdd and vss in mid's ratio, 0.46 to 0.54, so its node still starts at the set point at power-up while the servos' current goes to the rails; the ac bench at typ gives the same -2.79 mrad and 20.14 dB.

## OTA, second design

**Input offset of 46 mV sigma.** A gate-by-gate sensitivity run put most of it in the log loads, the second pair and the NMOS mirror, each multiplied by the pre-stage attenuation of about 11. A first redesign cut the attenuation to 3.3 (offset sigma 10 mV), but its compression at 120 mV reached 0.78% at fast_hot, because the input devices' 2/gm1 was a third of R5. With the servos in place the attenuation went back up to about 10, with larger log loads, pair and mirrors, which gives 0.05 to 0.2% compression and an offset sigma of 13 to 15 mV that the servos remove.

**PMOS current collapsed in wide fingers.** A 30 um PMOS fold source carried 0.7 uA instead of 1.6 uA. Ratios are now built from equal fingers.

**Cascoded PMOS diode in triode.** In weak inversion (Vsg of 0.31 V) the mirror diode had no room for a cascode, which was removed.

**Log-load current drifted by -32% and +23% over corners.** It was the difference of two mirrors at different drain voltages. The half tails now follow a lift loop in which a replica of one fold unit sets the current.

**Booster ringing with 57% overshoot.** A plain Vgs booster spread 0.14 V over corners, and the level-shifted booster that replaced it had a pole at the level-shift node. Smaller level-shift and booster gates and a 54 fF cmim on the booster node give no overshoot (booster bench).

**Gm phase lag of about 7 mrad.** The larger devices loaded the mirror nodes, and a PMOS gate-capacitance lead alone did not track the lag over corners. Three gate capacitors on the R5 source nodes, of different types, now add up to a lead that does (phase -0.01, -0.03 and -0.26 mrad at typ, slow_cold and fast_hot, ota bench).

**Gm common-mode range of 0.1 V.** The half tails' output conductance moved the log-load current, and rppd moves with its potential to the substrate. The lift loop and long half tails, whose shunt across R5 offsets the rppd effect, give 0.3 V or more.

**f0 at code 63 of 42.3 kHz at slow_cold.** The ota bench's estimate Gm/(2 pi 19 pF) read 51 kHz, but it leaves out the capacitors' wcs corner and the loading of the filter, about 17% in all. 22% of the lift sink now comes from the fold replica, and Gm at typ is set to 4.6 uS (44.4 kHz at slow_cold, ac bench).

## Model

**Model f0 0.4 to 0.6% above the transistors.** The first model bench measured each OTA's Gm with a differential drive and the node capacitances from the OTAs and passives alone, and its f0 came out 0.44%, 0.62% and 0.61% above the whole filter's at codes 0, 32 and 63 at typ (`signoff sim signoff/diptune.toml model --corner typ`). The comparator's follower and the servos' inputs add about 0.17 pF to OUT and node A, which the block simulation left out. The OTA block now drives each OTA on the input that the filter drives (OTA1 on its inverting input, OTA2 on its non-inverting one) and carries the comparator and both servos on its outputs, so that their loads count, and the model then lay within -0.03% to +0.15% of the transistors at typ (the bench's block simulations, run again from a script outside signoff with the same header and netlists).

## Power-up

**Limit cycle after power-up at slow_cold.** The osc_powerup bench (supply and source rising over 5 us, reset at 5 us, cal_en at 20 us) gave -24.9% at slow_cold in the sign-off run of commit ea74c25, with OUT swinging from 0.03 to 1.05 V at 23.6 kHz, and it was met at typ (+0.01%) and fast_hot. At ss, 1.08 V, 0 C the bias and the OTAs take about 15 us to come up, and the filter already swung rail to rail in normal mode before cal_en (the bench's deck with cal_en moved to 200 and 400 us, run with ngspice outside the bench, -25.0% both times). Three attempts on the start state did not move it: the servo capacitors returned to mid (-24.8%, commit 212582d), split between vdd and vss in mid's ratio (-24.95%), and C2 split the same way (-24.94%). The cycle is a large-signal one: once the OTAs slew, the damping through OTA2 no longer acts, and the slewing lag sustains the swing. At the corner crossings (`make crossings`, run of commit 873fecf) it appeared at both ss crossings (-35.4% and -38.2%) and at neither ff one.

The fix keeps the filter out of the large-signal state rather than changing its large-signal behaviour. The logic now asserts a new output, hold, through reset and for 100 clock cycles after it, and a cell of switches (hold_switch) holds node A and OUT at VCM meanwhile, so the OTAs come up with their inputs and outputs at rest. A deck of the analog core alone at slow_cold, with an ideal switch from each integrator node to VCM released at 40 or 100 us after the supply started (run with ngspice outside the benches), showed OUT within 0.46 to 0.49 V from 150 us on, against the rail-to-rail cycle without it. Holding only the integrators was not enough. The osc_powerup bench then gave +3.79% at slow_cold with 161 mV of amplitude, because VCM started 0.1 V below mid and servo 2 took the best part of a millisecond to bring it back, and the osc bench at typ, which starts from a settled operating point taken with hold asserted, gave +13.2%, because servo 1 saw OUT held at VCM with nothing to null and its output went to the rail (`signoff sim signoff/diptune.toml osc_powerup --corner slow_cold` and `... osc --corner typ`, one run each). The servos' outputs are therefore held at mid too. A calibration asked for during hold starts when hold falls. The osc_powerup bench now gives -0.13% at slow_cold with 94 mV of amplitude (`signoff sim signoff/diptune.toml osc_powerup --corner slow_cold`). The large-signal cycle itself remains (see Open).

**Calibration right after power-up at the slow, cold, high-supply crossing.** With the hold in place, the osc_powerup bench was run again at the two crossings with ss transistors where the limit cycle had appeared (`signoff sim tests/cases/crossings.toml osc_powerup --corner CORNER`, commit 9062665, one run each). At ss, 1.08 V, 0 C with bcs passives it gave -0.41%. At ss, 1.32 V, 0 C with wcs passives the calibration that started when hold fell got one comparator edge and then none, and the watchdog ended it with cal_fault at 408 us. It was first put down to OUT drifting towards mid while the servos settle. The bench's deck run again with the comparator's nodes saved (ngspice outside the bench, commit c298e2b) showed the cause in the comparator instead: its reference low-pass, two sections of 8 MOhm rhigh and 5 pF, starts from 0 V at power-up, and when hold fell at 105 us the reference stood at 0.09 V against 0.29 V at the follower; it was still at 0.32 V, below the follower's level, at 1.2 ms. The comparator alone from rest at that corner (a deck outside the benches, not kept) put the reference at 0.18 V after 200 us and within 1 mV of the follower only near 1 ms. The cell's note had assumed that the follower, biased in normal mode, keeps the reference settled, which holds for every calibration but one asked for at power-up. Two 0.3/0.13 NMOS switches in the comparator now join the follower's output, the middle node and the reference while hold is high, so the reference starts at the follower's level when the filter is released. The same deck then counted edges every 31.1 us from 120 us on and decided the first window at 622 us. `make crossings` on commit 737037a gives -0.12% at that crossing and -0.21%, -0.23% and -0.04% at the other three, and the bench at typ gives -0.09% (`signoff sim signoff/diptune.toml osc_powerup --corner typ`).

## Overload

**Limit cycle after an overload at slow_cold.** The rail-to-rail cycle of the slow corner can also be started in normal mode by the input. In exploratory runs of the analog core (a 200 us burst at 38 kHz on the 1 kOhm source, then silence, code 47 at slow_cold, code 29 at typ and code 16 at fast_hot; a script outside the benches on the netlists of commit 737037a, one run each, not kept), a burst of 30 mV peak at slow_cold had rung down to under 10 mV peak to peak 400 us after it ended, while bursts of 45, 60, 100 and 400 mV left OUT swinging from 0.04 to 0.97 V a millisecond after the burst had ended. At typ and fast_hot a 100 mV burst had rung down the same way. The specification's linear range is 20 mV at the input, and an AGC ahead of the filter is later work, but a strong first burst before the AGC acts would leave the filter oscillating until the next reset. Holding the filter through the power-up hold was set aside, because hold returns both servos to mid and throws away the offset they null. The overload bench reproduced it on the circuit of commit 9e96bec (code 47 at slow_cold, a 0.45 V burst of 300 us at 35.9 kHz): OUT still swung from 0.04 to 0.97 V 1 ms after the burst (recovery_mv -218). A first-harmonic analysis of one OTA's lag puts the onset at about 0.34 V at OUT at slow_cold and finds none at typ and fast_hot (datasheet, Overload). The overload detector (overload_detector) now joins node A and OUT to VCM for about 20 us when OUT leaves a window of 0.25 of the supply about mid, and freezes both servos meanwhile. Every burst of the overload sweep recovers at the three corners (Overload sweep record, commit 2a94071).

**Detector held on at the operating point.** A level-sensitive pulse stretcher had a second DC solution with its output high, OUT and VCM at 0.04 V and the servos at 0 V. The trigger is now AC-coupled, and every idle node of the one-shot rests at vss, so the output is low at every DC point.

**First detection ended the run.** A five-transistor comparator's output cannot fall below its tail node (about 0.5 V), so the gate behind it sat half on, and the first detection stopped with 'timestep too small'. Each comparator now has a second gain stage.

**Operating point lost at code 47 and 49 at slow_cold.** A current-starved delay in the one-shot, and idle levels held at vdd by nanoampere sources with the coupling node drained by a current sink, left gmin stepping without a solution. The coupling node now drains through rhigh and every idle node rests at vss.

**Join of 5 us released the filter off rest.** The charge of node A and OUT and the input's current through C1 pulled VCM to 0.74 V during a 5 us join, and the filter was let go before VCM returned. The join lasts about 20 us.

**Servos drifted between joins.** With the servos frozen only while A and OUT were joined, they integrated 1 to 3 mV of the burst between joins. A second timer holds them frozen until about 200 us after the last crossing. OUT's residue after a burst is still -0.5 to -0.8 mV against the 1 mV row (overload bench), from the servos' integration of the burst's first swing before the detector first fires.

**Servo range cut by an NMOS switch.** An NMOS-only switch between the servo's output devices and its integrator cut the output's range, and the servo bench's measure of the high level failed. The switch is a transmission gate.

**Mismatch redrawn by the new devices.** With the detector's devices placed inside biquad, servo and hold_switch, every mismatch sample after them was drawn afresh, and offset sample 8 lost its operating point, where the fallback transient let the detector act (OUT at +143 mV). Every new device now sits in overload_detector, netlisted last in diptune_core, so the earlier blocks keep their draws.

**No operating point at code 0 in a mismatch sample.** With the detector on OUT, mismatch sample 3 at slow_cold found no operating point at code 0, by gmin or by source stepping, while codes 32 and 63 converged (ngspice on the ac bench's deck). The search's AC sweeps and the hd3 and overload transients now take their operating points from a chain that starts at the reset code and walks one bit at a time (Mono bench, in CI time), and all 4 samples at slow_cold gave figures in the ac and overload benches, and all 8 in hd3 (commit d97e2bc).

**Overload transients stopped at the detector's edges.** With the chain's operating points, overload samples 1 and 3 at slow_cold stopped with 'timestep too small' during the burst at a 50 ns step limit, the simulator fault of Simulation at the detector's comparator and one-shot edges. The overload bench holds its step to 20 ns, and all 4 samples and the nominal run then ran through (`signoff sim signoff/diptune.toml overload --corner slow_cold --samples 4`).

## CI time

**Whole-circuit transients at trtol 1.** Once a deck holds an XSPICE device, ngspice lowers trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), so the osc and calib transients took about a quarter more timepoints than the analog core alone would. `set xtrtol=7` restores the analog default, and the step limit that keeps comparator edges converging went from 20 to 50 ns, which had run through at typ and slow_cold in the runs that chased the 'timestep too small' stops (Simulation). On the osc deck at typ, 553 us from a settled operating point, the timepoints went from 58,813 to 31,334 and the counted oscillation from 39.680459 to 39.679069 kHz (osc_error -0.170% to -0.174%, run with ngspice outside the bench on the deck that `signoff sim signoff/diptune.toml osc --corner typ` wrote at commit 9e96bec). Of the timepoints left, 63% fall within 60 ns after a clock edge: each edge of the 1 MHz clock source is a pair of breakpoints, after which ngspice restarts from a tenth of the last step and doubles it a dozen times.

**Source stepping failed at slow_cold.** No operating point of the filter converges by plain Newton, and gmin stepping takes about 1,400 iterations each. With gmin stepping skipped (`.option gminsteps=0`), source stepping found the same points in a third of the iterations at typ (mono bench 5.8 to 2.3 CPU minutes, f0 within 0.01 Hz at every code), but at slow_cold it failed at code 32 in the osc bench's AC and in nearly every deck of the ac bench with mismatch, where ngspice then fell back to a transient operating point (`signoff sim signoff/diptune.toml osc --corner slow_cold` and `... ac --corner slow_cold --samples 8`, stopped after 6 samples). Running such a deck again with gmin stepping made the slow corner dearer than before, so gmin stepping stays. Nodesets on every node from the solution at the neighbouring code did not let plain Newton converge either.

**Tuning search one code off its first bracket.** f0 lies about one code above the chord from code 0 to 63 near the middle at every corner, so the three codes around the chord's guess always had to be widened by one or two. The search now starts from the guess and the code below it, which takes 4 to 5 operating points instead of 6 and picks the same code (29, 47 and 16 at typ, slow_cold and fast_hot, ac bench on commit 8921c42).

**Mono bench: 64 operating points from scratch.** Each code's AC analysis found its operating point afresh with gmin stepping, 5.8 to 6.1 CPU minutes a sample. ngspice rebuilds the circuit for every analysis, so neither `alter` nor a nodeset on the external nodes let one code start from the last (the devices' internal nodes, 2,588 of the 3,341 equations, cannot take a nodeset). A paused dc sweep keeps its whole solution from point to point, so the bench now walks the 64 codes in a Gray sequence inside one such sweep, one bit at a time, writes the node voltages at each code, and runs each code's AC in its own deck with those as nodesets, where plain Newton converges in about 4 iterations. A rising bit must cross the dac_switch's input threshold (near 0.51 vdd) in 1 mV steps, because a jump leaves Newton without a solution, while a falling bit may jump. On commit 7f744b3's circuit at typ the f0 of every code agreed with the old bench within 0.02 Hz and the smallest step of the 8 mismatch samples was the same (480.2 Hz), at 2.65 CPU minutes a sample, with gmin stepping only at the first point of each chain (`signoff sim signoff/diptune.toml mono --corner typ --samples 8`). The same chain also found the operating point at code 60 of a slow_cold mismatch sample where gmin and source stepping from scratch both failed.

**Full calibration at slow_cold stopped at the 50 ns step.** In `make calibrate` on commit 06e2ee8 the calibration at slow_cold stopped at 473.6 us with 'timestep too small' at OUT, during the oscillation, the simulator fault of Simulation. Every whole-circuit transient of CI ran through with the 50 ns limit (osc and osc_powerup at three corners, osc with 4 samples at typ, calib at typ, in two sign-off runs), and the osc bench at slow_cold ran through to 648 us, but the longer calibration at slow_cold did not. It is open: the step limit must go back to 20 ns for the calibration, or the fault be found, and the record of that corner comes from the earlier run.

## Open

**Tap phase over corners.** The compensated string is trimmed at typ, and its phase moves to +35.5 mrad at slow_cold and -45.9 mrad at fast_hot (ac bench), against the project's 2 mrad. A cmim compensation scales with the capacitor corner while the rppd's own capacitance does not, so no cmim trim holds over corners. Three attempts are recorded: the two-capacitor trim of the first build (+28.8 and -35.8 mrad), a study with the bodies of part of R2 tied to OUT so that the compensating capacitance is the rppd's own (plus 2.9 and minus 3.8 mrad in a deck of the string alone, not adopted because it needs R2 in an n-well driven by OUT, whose junction on OUT the kit does not model), and the retrim for 20 dB of gain in this build. The effect on the filter is about 0.004% of f0 per mrad, and the osc_error row, which the tap phase feeds, is met at every corner. At the corner crossings (`make crossings`, run of commit 737037a) the phase follows the passives' corner: +35.1 and +40.3 mrad with wcs, -45.6 and -49.3 mrad with bcs, and osc_error is met at all four (-0.33% to -0.03%). With every other part built, the row is taken as out of reach: the compensation is a cmim against the rppd's own capacitance, the two take independent corners in the kit (a 10% move of either is about 40 mrad here), and a compensation that tracks would need either R2's body on OUT, whose junction the kit does not model, or a trim per part that the architecture does not have.
