Design review
=============

The architecture was reviewed before any circuit was drawn, by hand calculation and short numerical models of the biquad, the R string and the relay loop. A second pass over the same plan followed. Each row below is a failing case that the review showed, with the fix that the design carries and the test or run that now covers it. Rows R1 to R10 come from the first pass and rows S1 to S3 from the second. Rows R11 to R19 come from a third pass, made after the first whole circuit had run on transistors, over its waveforms, netlists and figures. Rows R20 to R24 come from a fourth pass over the plan for the work beyond the specification (overload recovery, the logic's stopped clock and the drawn OTA core), which hunted failures between those parts, at limits, at mode changes and under errors. The status column says what the current build runs.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The relay cannot start itself. A step of a (2.5 mV) on K rings OUT by a sqrt(C1/C2), about 2.6 mV, which stays inside the hysteresis and offsets the plan allowed, and ngspice adds no noise. Every calibration would end on the watchdog at code 32.
     - serious
     - The logic holds K on a kick level about 50 mV below VCM for the first 4 clock cycles of oscillation mode. Benches start from a settled operating point with no initial conditions.
     - osc bench from a quiet operating point (rows first_count and osc_error); the logic bench's case with no comparator edge at every corner of the model.
   * - R2
     - A single 2 MOhm rppd degeneration resistor carries 0.37 pF, which gives Gm a phase lead of 15 mrad (44 mrad drawn as one instance). Each mrad adds about as much to 1/Q, so the gain falls to 18 dB and the bandwidth rises to 5 to 7 kHz.
     - serious
     - R5 of 0.75 MOhm with 2.1 uA of pre-stage current, excess phase held to 2 mrad. Every rppd resistor of the signal path is a chain of 8 or more instances.
     - ota bench prints gm_phase_mrad, own row ota_phase; rows gain and bandwidth.
   * - R3
     - R2 of 10 MOhm rppd holds 1.85 pF, so tap B lags OUT by 0.83 rad at 38 kHz in normal mode but not in calibration. The oscillation runs 2.5% below the AC f0 and the calibration lands 2.6% high. One lumped instance shows only 0.19 rad.
     - serious
     - Compensated divider drawn as a chain. One cmim across R2 cannot set both phase and magnitude, so a second bridges the first half of R2, and the pair is trimmed at the typical corner. Because rppd and cmim move apart over corners, the trim does not hold the 2 mrad there. A tap phase φ moves the AC f0 by about -0.5 sqrt(C1/C2) (R1/Rt) φ, which is 0.004% per mrad, so osc_error is the row that matters.
     - ac bench prints tap_phase_mrad, own row tap_phase at every corner; row osc_error.
   * - R4
     - OTA output conductance was missing from H0. A pair driving OUT directly gives one device's ro, too low for the gain row at fast_hot, and cannot be cascoded at 1.08 V.
     - serious
     - Symmetrical OTA with wide-swing cascoded mirrors of ratio 1:2 (Ro of 120 MOhm or more); Go is in the H0 equation.
     - ota bench prints ro_mohm, own row ota_ro at fast_hot; rows gain, bandwidth and hd3.
   * - R5
     - With a fixed relay level the oscillation amplitude follows (32 + code), up to 0.26 V, and 1.2% of Gm compression per OTA at 173 mV would move the oscillation by -1.8%.
     - serious
     - Relay level of about 1.25 mV so that the amplitude stays within 60 to 120 mV at every deciding code, and Gm compression of 0.3% or less at the largest calibration amplitude. The comparator's hysteresis (R12) adds a lag of under 0.1% over two periods.
     - osc bench prints amplitude_mv, own row osc_amplitude; ota bench prints compression_pct, own row ota_compression at slow_cold; the model carries the oscillation offset per corner from a relay oscillation simulated at code 32, and its f0 is compared with the transistors at codes 0, 32 and 63 (rows model_code0, model_code32, model_code63).
   * - R6
     - The watchdog covered only a calibration with no edge at all. One relay flip followed by silence left the logic waiting forever with the damping open.
     - serious
     - The watchdog restarts at every synchronised comparator edge and fires after 150 cycles without one. The first firing repeats the kick, the second or a total of 5 ms restores code 32 with cal_fault.
     - logic bench cases at every corner of the model: no edge, one edge then silence, edges stopping mid-search, a late start that the second kick recovers, and the 5 ms time-out (row logic_bench). The relay stopping under mismatch (R11) is closed by the comparator's own reference and the DC servos, and the osc bench's mismatch samples (row osc_error_mismatch) cover it.
   * - R7
     - The calibrated-error budget left out DAC DNL. At fast_hot the 38 kHz code sits on the b4 carry, and 0.5 LSB of DNL brings the sum to 2.98%.
     - minor
     - DNL term added to the budget, oscillation offset held to 0.5%, units sized for 1.5% sigma.
     - dac_array row dnl with 8 samples on the extracted array; the model bench takes each bit's weight from the DAC simulated at the corner and adds 0.5 LSB either way on the carry nearest the 38 kHz code (rows calibration and latch_time).
   * - R8
     - The supply budget had no room for the cascode bias, a folded pre-stage or the output mirrors, and the logic's current is invisible to d_cosim.
     - minor
     - Budget restated branch by branch at 23.4 uA. The logic's current is an estimate from the flow's power report.
     - row supply_current (idd bench); the flow bench prints the logic's current estimated from its power report, 8.9 uA at typ in the sign-off run of commit 005735e.
   * - R9
     - cal_done rose at the restore while OUT still rang at up to 208 mV, which a demodulator would read as a burst.
     - minor
     - cal_done rises 500 clock cycles after the restore. The code is latched at the restore.
     - calib bench prints ring_at_done_mv, own row ring_at_done; logic test checks the delay.
   * - R10
     - Arithmetic slips in the plan (Q_osc, the code of 55 units, the count at fast_hot).
     - minor
     - Corrected in the plan.
     - none needed
   * - S1
     - A 20 mV signal at 40 kHz on inp during calibration reaches OUT with the gain of K and captures the relay. At trial code 24 the count reads 200 against 210 and the code latches at least 3.4% low with no fault.
     - serious
     - While osc_en is high, mode_switch holds C1's input plate on VCM through a transmission gate and disconnects inp. OTA1 takes VCM through a low-pass, so C1's current on VCM does not change OTA1's Gm in calibration.
     - calib bench adds 20 mV at 40 kHz to the source for as long as osc_en is high (rows calibration_transistors and latch_time_transistors).
   * - S2
     - Source resistance at inp adds a damping conductance Gm^2 Rs at OUT. At 5 kOhm the gain falls to 18.1 dB and the oscillation amplitude halves.
     - serious
     - The largest source resistance is stated in the datasheet as 1 kOhm. The C1 plate switch is sized for a few hundred ohms.
     - The main rows run the ac, hd3 and osc benches from 1 kOhm. Own rows gain_low_source, bandwidth_low_source and hd3_low_source repeat them from 50 ohm at every corner, and osc_amplitude_low_source at the typical corner, since the source is switched off C1 in calibration.
   * - S3
     - The model bench would run one calibration per corner at one chance position on the code grid, so an offset that passes its own row can still exceed 3% after calibration.
     - serious
     - The model bench must sweep the f0 scale across one full code step at each corner, with 0.5 LSB of DNL and several clock phases, and report the worst error.
     - model bench: 11 positions of the f0 scale across the step below the nearest carry, 0.5 LSB of DNL either way and 4 clock phases, 88 calibrations at each corner besides the one at scale 1, worst error and time (rows calibration and latch_time).
   * - R11
     - The OTA's input offset (sigma 46 mV in the first build) moved OUT's DC off VCM, where the comparator's threshold was, so the oscillation stayed on one side and 3 of 4 osc mismatch samples gave no figure. The same offsets took the swing margin at OUT and A at slow_cold.
     - serious
     - The comparator takes its threshold from OUT's own DC (R16). The pre-stage's attenuation and the mirrors were resized (offset sigma 13 to 15 mV), and two slow DC servos hold OUT and node A on the mid-rail divider. Each servo integrates about 15 nS on 2 pF and reaches its node through 11 MOhm of rppd and a cmim capacitor of 18 or 4.5 pF, so its unity crossing lies near 110 Hz.
     - locked row osc_error_mismatch; own rows out_offset and a_offset (three sigma of 8 samples at slow_cold, offset bench), hd3_mismatch (8 samples at slow_cold) and servo_loop (servo bench, phase margin at every corner); osc_error_powerup (the first count window from rest at every corner), with the integrators held at VCM and the servos at mid through reset and 100 cycles after it, since without the hold the filter fell into a large-signal limit cycle after power-up at slow_cold (design failures, Power-up).
   * - R12
     - The comparator's hysteresis had been removed, so noise at a slow crossing could give a burst of edges.
     - serious
     - Switched mirror units give a trip ratio of 21/20 and 19/20, about 4.5 mV of hysteresis at every corner.
     - own row comparator_hysteresis (2 to 8 mV) and comparator_delay at every corner; rows osc_error.
   * - R13
     - Transients stopped with 'timestep too small' at comparator edges, and one mismatch sample failed at every retried step.
     - serious
     - The cause lies in the simulator: after a rejected step ngspice starts the kit's OSDI devices from the failed Newton iterate, so one failed step across a comparator edge fails every smaller one (design failures, Simulation). The osc and calib benches limit the step to 20 ns, and no run is retried. The kit's standard cells sit between the d_cosim bridges and the core, and a standard-cell input takes comp_out.
     - every osc and calib run in the sign-off run completes on its first attempt, at every corner and mismatch sample.
   * - R14
     - The gain sat 0.7 to 0.9 dB below 20 dB, and every mismatch sample lay above the typical figure.
     - minor
     - The ac bench's search took code 30, 0.6 kHz from 38 kHz, at typ. It now widens until two codes bracket 38 kHz (design failures, Benches). The damping string was then retrimmed for 20 dB with the 1 kOhm source.
     - rows gain and gain_mismatch.
   * - R15
     - The cascode boosters and the lift loop of the output mirrors are feedback amplifiers whose stability was not shown.
     - minor
     - Each loop is stepped in the booster bench, and the VCM amplifier and the servos are shown too.
     - own rows booster_step, booster_a_step and lift_step (overshoot at every corner), vcm_step and servo_loop.
   * - R16
     - An rppd low-pass on OUT as the comparator's reference would load OUT, lowering the gain at slow_cold to about 17 dB, and moving the oscillation when switched in only during calibration.
     - serious
     - An NMOS follower on OUT drives both comparator inputs, one through two RC sections of 8 MOhm rhigh and 5 pF, so OUT sees only a gate. The follower is biased in both modes, so OUT's load does not change at the mode switch. From rest the RC sections need about 1 ms to settle at the slow, cold crossing, so the power-up hold also joins their nodes, and the reference starts at the follower's level (design failures, Power-up).
     - rows gain, bandwidth and osc_error with the follower in place; osc_error_powerup at every corner and, outside CI, at the four corner crossings (`make crossings`).
   * - R17
     - Strong-inversion mirrors narrow OUT's window at 1.08 V below the 0.4 V signal swing, and weak-inversion mirrors large enough for a small offset break the phase budget.
     - serious
     - The output stacks stay in weak inversion. The offset is reduced where it is made and removed by the servos (R11), so the devices need not be sized for it.
     - rows ota_phase, ota_compression, hd3, hd3_mismatch, and the offset rows of R11.
   * - R18
     - VCM sat near 0.59 V at slow_cold, leaving 10 mV of margin above a 0.2 V signal peak.
     - serious
     - VCM is 0.46 of the supply, taken from a divider of equal rhigh segments and copied by a two-stage amplifier, so it sits at the window's centre at slow_cold.
     - own rows vcm_level (VCM against 0.46 vdd at every corner), out_margin_low and out_margin_high (ota bench, 50 mV or more beyond a 0.2 V peak at slow_cold), and the offset rows of R11.
   * - R19
     - The dummy ring, the standard cells and the extracted capacitance add devices, and a retried calibration would double CI's longest run.
     - serious
     - No run is retried. Every transient but the full calibration stays under about 1 ms and stops once its figure is known, and the full calibration at slow_cold and fast_hot is left to a make target.
     - CI's wall time is given in the README.
   * - R20
     - A clamp on the integrators that conducts beyond the normal swing cannot both stop the overload cycle at slow_cold and leave the gain alone at fast_hot. To break the cycle it must carry about 1 uA at 0.4 V from VCM, while the gain row's margin at fast_hot allows about 17 nA at 0.21 V. A weak-inversion device spans that ratio over about 1.6 decades of current in 0.19 V, but the corners move its threshold by 0.1 V, and long sg13_lv NMOS leak about 15 nA per square at 70 C.
     - serious
     - The clamp is dropped. A detector with a designed threshold takes its place: two comparators on OUT against taps at 17/24 and 5/24 of an rppd string across the supply, 0.25 of the supply either side of mid, so it never acts below 0.27 V from mid, above the 0.24 V that 20 mV of input gives at 21.5 dB, and it acts below the onset of about 0.34 V at OUT that the first-harmonic analysis gives at slow_cold (datasheet, Overload).
     - own rows overload_recovery and overload_residue at every corner; gain, bandwidth, hd3 and hd3_mismatch with the detector on OUT; `make overload-sweep` (20 to 450 mV at 38 kHz and at the cycle's own frequency, and steps of 0.45 V) recorded in the Overload sweep record.
   * - R21
     - Using the power-up hold as the overload action would throw away the servos' correction: hold returns both servo outputs to mid, so after a burst in a sample with a large offset OUT's DC would move by about 20 mV and node A's by up to 40 mV, for milliseconds. A run with nominal devices, whose offsets are near 0.1 mV, cannot show it.
     - serious
     - The detector has its own action: a one-shot joins node A and OUT to VCM through the hold switches for about 20 us, and a second timer parks both servos' output currents on mid until about 200 us after the last crossing, so their integrators keep their charge. Hold stays for reset alone.
     - own rows overload_recovery_mismatch and overload_residue_mismatch: 4 mismatch samples at slow_cold, each judged against OUT's DC before the burst.
   * - R22
     - A gated clock whose enable is hold, a running calibration, the ring-down wait and the start pulse drops a calibration asked for during hold, because idle takes the pending start one clock after hold falls, when none of those terms is high. The code would stay at 32.
     - serious
     - The clock gate's enable also holds while a start is pending.
     - logic bench cases held_10, held_97 and held_99 (cal_en during hold starts on the cycle after hold falls), idle_long (cal_en long after the gate closed), reset_closed and second, at every corner of the model; planted fault gate_without_start_pending, caught by the logic bench; osc and calib benches, which raise cal_en during hold.
   * - R23
     - Under d_cosim a verilated model sees no reset edge when rst_n is low from time zero, so the flip-flops reset only on clock edges during reset. With the gate's enable low through reset the gated flip-flops would start unreset, and hold would end at once, the case that gave -24.9% on the power-up row at slow_cold.
     - serious
     - The enable also holds while rst_n is low.
     - logic bench case power_up (rst_n low from time zero with no edge); the reset test checks every register and the gate's enable through reset; osc and osc_powerup print the time from rst_n to the fall of hold (99.5 us at every corner) and the code before cal_en (32).
   * - R24
     - Drawing the OTA core redraws every mismatch sample, since the kit draws mismatch per instance in netlist order. f0 at code 63 at slow_cold has its worst of 8 samples at 43.33 kHz against 43, so a fresh set misses with a probability of about one in four. A layout slip that only breaks the matching is seen neither by LVS nor by the Gm phase row.
     - serious
     - f0 at code 63 at slow_cold is recentred to 45.5 kHz or more before the core is drawn, with a run of 32 samples recorded, and the planted layout fault is one that a row or LVS sees.
     - not covered yet: it belongs to the drawing of the OTA core, which comes next.
   * - R25
     - Dumped units returned to vdd without their 1.5 times output copies, so supply current rose 20% from code 0 to 63.
     - minor
     - A diode on the dump drains, with a cascoded 1.5 times copy to vss.
     - own row idd_code_step
