# diptune datasheet

diptune is a second-order bandpass filter centred on 38 kHz with 20 dB of gain, which tunes itself at power-up. Its centre frequency is set by the tail current of two OTAs, which a 6-bit DAC on a fixed base of 32 units controls, so f0 is proportional to (32 + code). A calibration turns the filter into a relay oscillator, counts eight of its periods against the 1 MHz clock and finds the code by successive approximation. The code is then held, and f0 follows temperature and supply until the next calibration.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 1 uA reference current, sunk by the IP |
| inp | input | filter input, AC-coupled by C1, 20 mV peak nominal, source resistance 1 kOhm or less |
| out | output | filter output, DC at VCM, load 1 pF |
| vcm | output | mid-rail reference (0.46 of the supply), for probing only |
| clk | input | 1 MHz |
| rst_n | input | asynchronous reset, active low |
| cal_en | input | a rising edge starts a calibration |
| target[9:0] | input | count of clock cycles over 8 periods of the wanted f0 (211 for 38.0 kHz) |
| code[5:0] | output | latched code |
| cal_done | output | calibration finished, output settled |
| cal_range | output | the target lies outside the tuning range, and code 0 or 63 is held |
| cal_fault | output | no oscillation was found, and code 32 is held |

## Normal operation

In normal mode OTA1 integrates the difference between OUT and VCM onto node A, which C1 (20 pF) couples to inp. OTA2 compares A with the tap of the R2-R1 string from OUT to VCM and drives C2 (18 pF) at OUT. With Gm the transconductance of each OTA at the chosen code,

    w0 = Gm / sqrt(C1 C2)      H0 = Gm Rt / (Gm R1 + 1 + Go Rt + Gm^2 Rs Rt)      Q = H0 sqrt(C2/C1)

where Rt = R1 + R2, Go is the OTAs' output conductance referred to OUT and Rs the source resistance at inp. OTA1's output current returns through C1 into the source, which is the Gm^2 Rs term. At 1 kOhm it costs 0.41 dB of gain at typ against a 50 ohm source (20.14 against 20.55 dB, rows gain and gain_low_source of the sign-off run of commit 401b7f3), and a source above 1 kOhm is not supported. In calibration C1 is switched off inp, so Rs does not enter the oscillator's Q_osc = w0 C2 Rt.

The R string is a compensated divider. R2 is a distributed RC line at 38 kHz, and two cmim capacitors across it bring the tap within 3 mrad of OUT at the typical corner.

### DC servos

OUT's DC would otherwise be VCM plus OTA1's input offset, and node A's DC VCM plus OTA2's, because each OTA integrates onto its node. Two slow servos hold both on mid, a divider tap at 0.46 of the supply, which is the centre of the OTAs' window at the lowest supply. Servo 1 compares OUT with mid and drives OTA1's reference input through an 11 MOhm, 18 pF low-pass, which also keeps the filter's signal off that input. Servo 2 compares node A with mid and moves the input of the VCM amplifier through a second 11 MOhm low-pass with 4.5 pF, which shifts VCM and so the damping tap and the relay ladder. Each servo integrates about 15 nS onto 2 pF and its loop crosses unity near 110 Hz with about 89 degrees of phase margin, so the gain at 38 kHz is not changed.

The servos' capacitors are each split between vdd and vss in mid's ratio, 0.46 to 0.54, so their nodes rise with the supply at power-up as mid does.

### Overload

A carrier strong enough to drive OUT and node A beyond the OTAs' output window makes their output current lag its input, and in a loop of two integrators a lag of φ in each OTA removes 2φ of damping. With G(V) and φ(V) the magnitude and lag of one OTA's fundamental output current when its input and its output both swing by V in quadrature, as in the filter, a swing of V at OUT sustains itself once

    sin 2φ(V) ≥ (w C1 / G(V)) (k + Gt / G(V)),      k = R1 / (R1 + R2),   Gt = 1 / (R1 + R2) + 2 Go

The right-hand side is the filter's 1/Q in small signal (0.082 at slow_cold). At slow_cold (code 47) the lag is 20 mrad at 0.30 V and 38 mrad at 0.35 V, so the condition holds from about 0.34 V at OUT, and from there the filter jumps to a rail-to-rail cycle near 35.9 kHz. At typ (code 29) and fast_hot (code 16) the lag stays below 11 mrad up to 0.5 V, and the filter has no second state. The lags come from block simulations of one OTA with the ota bench's circuit, run outside the benches.

An overload detector keeps OUT below that onset. Two comparators compare OUT with the taps at 17/24 and 5/24 of an rppd string across the supply, 0.25 of the supply either side of mid (0.27 V at 1.08 V, 0.30 V at 1.2 V), so the threshold is a resistor ratio and stays above the 0.24 V that 20 mV of input gives at 21.5 dB. Either crossing fires a one-shot that joins node A and OUT to VCM through the hold switches for about 20 us, and parks both servos' output currents on mid until about 200 us after the last crossing, so that the offset they null is kept. The join lasts 20 us rather than a few, because the charge of A and OUT and the input's current through C1 pull VCM away, and a shorter join released the filter before VCM had returned. The detector is off while osc_en or hold is high: in calibration C1 is off the input, and through hold the integrators are held already. It draws about 0.2 uA. Every burst of `make overload-sweep` (20 to 450 mV peak at 38 kHz and at the cycle's own frequency, and steps of ±0.45 V) recovers within 1 mV at the three corners (Overload sweep record, commit 2a94071).

## Power-up and reset

Reset (`rst_n` low) leaves the filter in normal mode at code 32 with every status output low. Through reset and for 100 clock cycles after it the logic asserts an internal signal, hold, which closes transmission gates (hold_switch) from node A and OUT to VCM and from both servo outputs to mid. The filter therefore starts from rest once its bias is up. At the slow corner the supply ramp can otherwise drive it into a rail-to-rail limit cycle near 23.5 kHz, which a calibration would take as the oscillation (25% low in the first count window). Hold also shorts the comparator's reference low-pass (Calibration), so that the reference starts at its settled level. A rising `cal_en` during hold is kept, and the calibration starts on the cycle after hold falls. The servos then settle over a few milliseconds, and a calibration that starts at once meets the oscillation row at every corner (row osc_error_powerup) and at the four corner crossings (`make crossings`, commit 737037a, -0.23% to -0.04%).

## Calibration

A rising edge on `cal_en` starts a calibration. The logic sets the oscillation mode at code 32, which opens the damping path and connects OTA2's inverting input to the relay node K. C1 is switched from inp to VCM at the same time, so the input is disconnected from the filter and a signal on it cannot pull the oscillation. For the first 4 clock cycles K is held about 50 mV below VCM (the kick), which starts the oscillation. The comparator then compares OUT with its own DC and sets K to VCM - a while OUT is high and VCM + a while it is low, a feedback in phase with OUT whose only loss is the R string.

The comparator takes its threshold from OUT itself. A follower on OUT drives one input directly and the other through two RC sections (8 MOhm and 5 pF each), so the threshold is OUT's own DC and the follower's offset is common to both inputs. OUT sees only the follower's gate, which is biased in both modes. From rest the low-pass needs about 1 ms to settle (ss, 0 C, wcs passives), longer than the power-up hold, so two small switches join its three nodes while hold is high, and the reference starts at the follower's level when the filter is released. The comparator has about 4.5 mV of hysteresis, so noise at a crossing cannot give a burst of edges, and the logic counts edges only after its two-flop synchroniser.

For each bit from b5 down, the logic discards 2 comparator periods and counts clock cycles over the next 8. A count above the target means the filter is slow, so the bit is kept. After b0 the logic compares the counts of the two codes that bracket the target, latches the nearer, and restores normal mode. `cal_done` rises 2.375 target counts later (500 us at 38.0 kHz, 729 us at 26.1 kHz), when the ring-down of the restore is below 1 mV. The wait follows the target because the ring-down's time constant, 2Q/w0, grows with the period.

The latched code is held. The centre frequency is within 3% of the target at the temperature and supply of the calibration, and a change of either calls for a new calibration (a rising `cal_en`).

### Target pin

`target` carries the number of clock cycles that 8 periods of the wanted centre frequency take, rounded to the nearest integer: target = 8 f_clk / f_target, 211 for 38.0 kHz with the 1 MHz clock (210.5 exactly, so the rounding adds up to 0.24% of error). The pin is static and is read at every count decision. A count above the target means the filter is slow and the bit is kept. Targets from 185 to 298 (43.2 to 26.8 kHz) lie within the tuning range at the three corners and in every mismatch sample of the sign-off run of commit 401b7f3, with 1 uA at iref, where f0 at code 63 is 43.47 kHz or more and f0 at code 0 is 26.79 kHz or less (Characteristics). Nearer the ends, the calibration can end at code 0 or 63 with `cal_range` asserted, as it does for any target beyond the range at the corner of the moment.

### Status

| case | code held | status |
|---|---|---|
| target inside the range | nearest code | cal_done |
| filter slow at code 63 | 63 | cal_done, cal_range |
| filter fast at code 0 | 0 | cal_done, cal_range |
| no comparator edge for 150 cycles, twice | 32 | cal_fault |
| calibration longer than 5 ms | 32 | cal_fault |

The first 150-cycle silence repeats the kick.

## Calibration logic

`diptune_cal` is synthesisable SystemVerilog, synchronous to `clk` with an asynchronous reset. `comp_out` and `cal_en` pass two-flop synchronisers. The search, the final bracket, the watchdog and the time-out are described under Calibration, and every output leaves a flip-flop.

The clock of the search, the counters and the timers passes the kit's integrated clock-gating cell (sg13g2_lgcp_1). Its enable is high while `rst_n` is low, during hold, while a start is pending, in any state but idle (the ring-down wait included) and on the start pulse of a rising `cal_en`. Only the three flip-flops of the `cal_en` synchroniser and the cell's own latch see the free clock, so 110 of the 113 flip-flops stop in normal mode. The enable holds through reset because a verilated model under d_cosim sees no reset edge when `rst_n` is low from time zero, so the gated flip-flops reset only on clock edges, and it holds while a start is pending because a calibration asked for during hold starts on the cycle after hold falls. The comparator's synchroniser runs on the gated clock, because the gate is closed only in idle, where `comp_en` holds `comp_out` low, and the four kick cycles flush it before the first edge is counted.

| figure | value | source |
|---|---|---|
| flip-flops | 113, of which 110 behind the clock gate | routed netlist |
| setup slack at the slow and fast Liberty, 5% derate | 8.69 and 9.45 ns | flow bench |
| hold slack at the slow and fast Liberty, 5% derate | 0.421 and 0.146 ns | flow bench |
| detailed-route violations | 0 | flow bench |
| supply current in normal mode at the typical Liberty, estimate | 0.71 uA (0.85 uW) | flow bench |

The implementation runs through the kit's stock OpenROAD flow (`flow/run.sh`, or `make flow`) at the 1 MHz clock, repaired at the slow and the fast corner, and is timed one corner at a time with the routed parasitics. CTS builds the gated clock's own tree behind the cell. The setup figures are those of the 10 ns bound on the wires from `cal_en` and `comp_out` to their first flip-flops. The supply current is an estimate from `report_power` at the typical Liberty (1.2 V, 25 C) with the routed parasitics and the activity of 2 ms of normal mode after a calibration, dumped from the logic bench and read at the ports and at the clock gate's pins. The clock tree takes about 58% of it.

The logic is verified by three benches. The logic bench runs `diptune_cal` around the real-number model in Verilator, with the model's parameters of each corner, through 102 checks over its cases: calibrations over targets, f0 scales and clock phases, 0.5 LSB of DNL either way, both ends of the range, a comparator with no edge, one edge, edges that stop, a late start, the 5 ms time-out, reset in the middle of a run, `cal_en` during hold (a start on the cycle after hold falls), `cal_en` long after the clock gate closed, a reset while the gate is closed, rst_n low from time zero with no edge, a second calibration after the first, and the ring-down wait at targets 180, 307 and 460. Each case checks the latched code against the nearest code that the model's counts allow (within 2 counts, because each count window can be one cycle off and the bracket compares two of them), the time, hold and the status outputs. The reset test in Icarus starts every flip-flop and input unknown and samples every output bit, every register and the clock gate's enable during and after reset (2328 bits), and fails on any unknown or wrong bit. A separate Icarus bench with an idealised comparator (`make logic-test`) covers the same sequences cycle by cycle.

## Real-number model

`diptune_model` (model/diptune_model.sv) is a timed real-number model of the analog core for the logic. It takes `osc_en`, `kick`, `comp_en` and the code and drives `comp_out`, and it gives the small-signal f0, the oscillation frequency, the gain and the bandwidth at the present code. Its equations are those of the filter:

    units = 32 + sum of the weights of the bits that are set
    Gm    = Gm_unit units (1 - bow (units - 64))
    f0    = Gm / (2 pi sqrt(C1 C2))
    H0    = Gm Rt / (Gm R1 + 1 + Go Rt)      Q = H0 sqrt(C2/C1)      d = 1/Q + 2 phi_Gm
    gain  = H0 / (Q d)                       bandwidth = f0 d
    f_osc = f0 (1 + offset_32 - (tan(lag) - tan(lag_32)) / (2 Q_osc)),   lag = 2 pi f0 t_comp + asin(h / 2A),   Q_osc = 2 pi f0 C2 Rt

The oscillation offset is the one simulated at code 32, carried to other codes by the comparator's lag. When `kick` falls the first comparator edge follows after the simulated start time, and `comp_out` then toggles every half period of the oscillation at the code of the moment.

The parameters of a corner stand in one include file (model/CORNER/diptune_corner.svh), written by the model bench from block simulations at that corner: the two OTAs with the blocks that sense their outputs (Gm against the code, its phase, the output conductance and the capacitance at A and OUT), the tail DAC alone (the weight of each bit), C1, C2 and the compensated string as they stand in the biquad with the next stage's 1 pF, the project's comparator testbench (delay and hysteresis), and the relay oscillation of the analog core at code 32 (offset, amplitude and start). The committed files were copied from the sign-off run of commit 92b7712, whose values the table gives (`make model-corners` writes them again), and serve the logic bench. The run of commit 005735e wrote values that differ from them in the fourth digit or less, except the comparator's delay at slow_cold (186.1 against 185.3 ns) and the oscillation offset there (-0.047 against -0.050%).

| parameter | typ | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| Gm_unit, Gm per tail unit at 64 units | 78.79 | 68.19 | 90.17 | nS |
| bow | 1.232 | 1.494 | 1.026 | 1e-3 per unit |
| weights of bits 0 to 5 | 0.998, 1.999, 4.000, 8.001, 16.00, 32.00 | 1.000, 2.001, 4.002, 8.003, 16.01, 32.00 | 0.976, 1.977, 3.979, 7.983, 15.99, 32.00 | units |
| DAC unit current | 19.03 | 17.94 | 20.23 | nA |
| phi_Gm, excess phase at 38 kHz | -0.12 | -0.33 | -0.09 | mrad |
| C1 and C2 with the nodes' parasitics | 20.15, 20.16 | 22.15, 21.99 | 18.16, 18.34 | pF |
| R1 and R2 | 0.850, 10.60 | 0.931, 11.61 | 0.771, 9.62 | MOhm |
| Go, at each OTA output besides the string | 2.21 | 2.49 | 2.57 | nS |
| oscillation offset at code 32 | -0.171 | -0.050 | -0.281 | % |
| oscillation amplitude at code 32 | 62.0 | 85.6 | 64.0 | mV |
| comparator delay t_comp and hysteresis h | 176, 4.64 | 185, 4.34 | 167, 4.55 | ns, mV |
| end of kick to first comparator edge | 12.1 | 13.3 | 14.1 | us |

The model bench then compares the model's f0 with an AC sweep of the whole filter on transistors, and calibrates the model with the real logic 89 times at each corner: once at scale 1 with no DNL, then at 11 positions of the f0 scale that put 38.0 kHz at every tenth of the code step below the carry nearest it, 0.5 LSB of DNL either way on that carry, and 4 clock phases. The worst error and the longest time are the model's rows.

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| model f0 at codes 0, 32 and 63 (kHz) | 20.69, 39.82, 56.84 | 16.49, 31.47, 44.56 | 25.99, 50.32, 72.26 |
| transistor f0 at codes 0, 32 and 63 (kHz) | 20.70, 39.75, 56.76 | 16.46, 31.38, 44.48 | 26.02, 50.31, 72.14 |
| calibration at scale 1, no DNL: code, error | 29, +0.24% | 47, -0.04% | 15, -1.22% |
| worst error of 89 calibrations | -1.17% | -1.15% | +1.57% |
| longest enable to latched code | 1.96 ms | 2.04 ms | 1.88 ms |

The model agrees with the whole filter on transistors within 0.32% at the three codes. Its worst calibration error comes from the code step itself: at fast_hot, where 38.0 kHz needs code 15 or 16 on the b4 carry, one step is about 2% of f0, and 0.5 LSB of DNL on that carry makes the step 1.5 LSB, so the worst case lies just beyond the specification's stretch bound of 1.5% while the binding 3% holds with margin. The enable times include the wait for hold, because the sweep raises `cal_en` 5 cycles after each reset.

## Characteristics

The figures below come from the sign-off run that CI made of commit 401b7f3 (`signoff run signoff/diptune.toml` on a clean clone), with no mismatch unless a row says so. The source column says where each comes from: the transistor circuit with the blocks' schematic netlists and the tail-DAC array extracted from its layout in both OTAs (transistors), or the real-number model with the parameters that the same run simulated at that corner (model). The filter figures are taken at the code whose f0 lies nearest 38.0 kHz, from a 1 kOhm source into 1 pF. The limit column gives the specification's limit, or the project's own where the specification has none.

| parameter | limit | typ | slow_cold | fast_hot | unit | source |
|---|---|---|---|---|---|---|
| centre frequency after calibration, worst of 89 | within 3% | -1.40 | -1.15 | -1.57 | % | model |
| enable to latched code, longest of 89 | 5 or less | 1.96 | 2.04 | 1.88 | ms | model |
| model f0 against transistors, code 0 | within 1.5% | -0.01 | +0.16 | -0.13 | % | model, transistors |
| model f0 against transistors, code 32 | within 1.5% | +0.17 | +0.32 | +0.04 | % | model, transistors |
| model f0 against transistors, code 63 | within 1.5% | +0.16 | +0.19 | +0.17 | % | model, transistors |
| calibrated f0 error, full calibration | within 3% | see below | | | | transistors |
| f0 at code 0 | 34 or less | 20.7 | 16.5 | 26.0 | kHz | transistors |
| f0 at code 63 | 43 or more | 56.8 | 44.5 | 72.1 | kHz | transistors |
| code nearest 38.0 kHz | | 29 | 47 | 16 | | transistors |
| f0 at that code | | 38.02 | 37.87 | 38.36 | kHz | transistors |
| peak gain | | 20.14 | 19.89 | 20.21 | dB | transistors |
| gain at 38.0 kHz | 18.5 to 21.5 | 20.14 | 19.87 | 20.04 | dB | transistors |
| gain at 38.0 kHz from a 50 ohm source | 18.5 to 21.5 | 20.55 | 20.31 | 20.41 | dB | transistors |
| -3 dB bandwidth | 2.8 to 5.2 | 3.71 | 3.82 | 3.69 | kHz | transistors |
| HD3 at 20 mV peak in | -32 or less | -69.1 | -49.9 | -63.0 | dBc | transistors |
| OUT peak at 20 mV in | | 208 | 197 | 211 | mV | transistors |
| oscillation against AC f0 at code 32 | within 1.5% | -0.17 | -0.05 | -0.30 | % | transistors |
| the same, first window after power-up | within 1.5% | -0.09 | +0.07 | -0.21 | % | transistors |
| oscillation amplitude at code 32 | 60 to 120 | 64.3 | 82.6 | 66.1 | mV | transistors |
| enable to end of first count window | 1000 or less | 533 | 648 | 446 | us | transistors |
| ring-down by 40 dB after a restore | 1000 or less | 473 | 569 | 271 | us | transistors |
| OTA Gm at codes 0, 26 and 63 | | 2.62, 4.60, 7.20 | 2.39, 4.16, 6.43 | 2.83, 4.99, 7.89 | uS | transistors |
| OTA Gm phase at 38 kHz, code 26 | within 2 | -0.02 | -0.04 | -0.26 | mrad | transistors |
| OTA output resistance | 120 or more | 618 | 489 | 593 | MOhm | transistors |
| OTA Gm compression at 120 mV | 0.3 or less | 0.10 | 0.05 | 0.19 | % | transistors |
| OTA input offset, no mismatch | | 0.09 | 0.07 | 0.13 | mV | transistors |
| OTA supply current | | 8.41 | 7.96 | 8.87 | uA | transistors |
| damping tap phase against OUT at 38 kHz | within 2 | -2.8 | +35.5 | -45.9 | mrad | transistors |
| DC servo loop: unity gain, phase margin | 45 deg or more | 108 Hz, 88.8 deg | 116 Hz, 88.5 deg | 104 Hz, 89.0 deg | | transistors |
| comparator hysteresis | 2 to 8 | 4.64 | 4.34 | 4.55 | mV | transistors |
| comparator delay | 300 or less | 176 | 186 | 167 | ns | transistors |
| comparator current, calibration only | | 2.17 | 1.90 | 2.50 | uA | transistors |
| VCM | | 0.552 | 0.496 | 0.607 | V | transistors |
| VCM against 0.46 of the supply | within 10 | -0.31 | -0.39 | -0.23 | mV | transistors |
| VCM output impedance at 38 kHz | | 15.9 | 15.3 | 18.0 | kOhm | transistors |
| supply current, normal mode, analog | 28 or less | 19.55 | | | uA | transistors |
| supply current of the logic in normal mode, estimate | | 0.71 | | | uA | flow's power report |
| supply current in normal mode, analog and logic | 28 or less | 20.26 | | | uA | transistors, flow's power report |
| supply current at code 63 against code 0, analog and reference | within 2% | -0.41 | -0.51 | -0.31 | % | transistors |
| recovery within 1 mV after a 0.45 V burst | 1000 or less | 204 | 21 | 206 | us | transistors |
| OUT against its DC before the burst, after recovery | within 1 | -0.64 | -0.62 | -0.53 | mV | transistors |

With device mismatch (ac bench, 8 samples at each corner, of which the gain and bandwidth rows judge those at typ) the gain stays within 19.84 to 20.22 dB and the bandwidth within 3.60 to 3.89 kHz, f0 at code 63 is 43.47 kHz or more at slow_cold and f0 at code 0 26.79 kHz or less at fast_hot. The OTA's input offset (a sigma of 13 to 15 mV, see the design failures) is removed by the servos: at slow_cold, OUT's DC lies within 4.7 mV of mid and node A's within 5.3 mV at three sigma of 8 samples (offset bench), and HD3 stays between -53.7 and -50.1 dBc in 8 samples. The oscillation against the AC f0 lies between -0.41% and -0.17% in 4 samples at typ, the overload bench's 4 samples at slow_cold recover within 210 to 391 us to within 0.63 mV of their DC before the burst, and f0 rises with every code in 8 samples at typ (smallest step 494 Hz).

### Full calibrations on transistors

`make calibrate` runs the whole circuit on transistors, with the logic in d_cosim, through a full calibration at each corner (target 211, 1 kOhm source, a 20 mV tone at 40 kHz on the source while the filter oscillates). Its record (Full calibrations on transistors) comes from a run on commit 2e61511, whose circuit and logic are those of 92b7712, before the comparator's precharge switches, the overload detector and the clock gate. A run on the final circuit did not run through (the calibration at slow_cold stopped with 'timestep too small', and the others passed the bench's time limit beside CI), so the transistor columns below are from 2e61511. The sign-off run of commit 401b7f3 gives at typ code 29, +0.044%, 1.938 ms to the latched code and 0.58 mV of ringing at cal_done. Beside it stands the model's calibration at scale 1 with no DNL from the sign-off run, with `cal_en` 20 us after the reset in the transistor runs and 5 cycles after it in the model's.

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| latched code, transistors | 29 | 47 | 16 |
| small-signal f0 at that code, transistors | 38.03 kHz (+0.07%) | 37.88 kHz (-0.33%) | 38.38 kHz (+0.99%) |
| enable to latched code, transistors | 1.938 ms | 2.000 ms | 1.841 ms |
| enable to cal_done, transistors | 2.438 ms | 2.499 ms | 2.341 ms |
| ringing on OUT at cal_done, transistors | 0.56 mV | 0.70 mV | 0.32 mV |
| latched code, model | 29 | 47 | 15 |
| model f0 at that code against 38.0 kHz | +0.24% | -0.04% | -1.22% |
| enable to latched code, model | 1.944 ms | 2.008 ms | 1.848 ms |

The model latches the transistors' code at typ and slow_cold. At fast_hot 38.0 kHz lies near the middle of the step between codes 15 and 16 (about 2%), where one count of the 8-period window decides, and the model takes the lower code. 

The two plots are drawn by `make plots` (scripts/plot_datasheet.py) from the raw files of the ac bench and of `make calibrate` at typ.

![Response at codes 0 and 63 and at the code nearest 38 kHz, typ](response.png)

![Full calibration at typ: OUT, the code and osc_en](calibration.png)

## Tail-DAC unit array

Each OTA's tail is an NMOS unit array (`dac_array`): 4 diode-connected reference units take idac, 32 base units are always on, and bits d5 to d0 switch 32, 16, 8, 4, 2 and 1 units, so the tail carries (32 + code) units. Every unit is 0.6 um by 34 um, so that the current mismatch of one unit stays near 1.5%. The layout is drawn by a Magic Tcl script (layout/dac_array.tcl) and built into GDS by `make`: 99 identical units on one pitch and in one orientation, in 33 rows of 3 columns, with every group placed in pairs mirrored through the array's centre (d0 takes the centre), a full ring of dummy units with their gates on vss, and one Metal3 track for each net over every unit. The schematic carries the same dummies, so LVS compares 175 devices.

In the sign-off run of `signoff run signoff/dac_array.toml` in CI (commit 401b7f3) DRC finds no violation, LVS matches 175 devices and 9 ports, the extraction adds 1851 fF of wiring capacitance, and the array bench on the extracted netlist gives a worst DNL of 0.174 LSB in 8 mismatch samples at typ (limit 0.5 LSB), with an LSB of 19.0 to 19.3 nA. The array covers 10,722 um2. The project's own kit-rule script (scripts/kit_rules.py, run by `make test`) puts the farthest N+ region 17.9 um from a substrate tie (rule LU.b: 20 um) and no violation of the wide-metal spacing rules: M1.e and M3.e find no neighbour within their spacing of a wide line, and the array has no Metal2, Metal4 or Metal5 line wide enough for their rules, nor any line wider than 10 um. The diptune configuration simulates this extracted array in both OTAs.

![Tail-DAC unit array, drawn by layout/dac_array.tcl (make layout-plot)](dac_array.png)

## Supply current

The analog circuit takes 19.55 uA in normal mode at typ (idd bench in the sign-off run), of which the two OTAs take 16.8 uA (8.41 uA each, ota bench). The bias block, the VCM amplifier and its divider (1.32 uA, vcm bench), the two servos (0.1 uA each), the overload detector (about 0.2 uA) and the reference branch take the rest.

In each OTA the second pair draws its tail current from vdd through the mirror diodes, and the output copies draw 1.5 times as much again. The units that the code switches off flow into a dump branch that draws the same from vdd, through one diode for both dump devices and its cascoded 1.5 times copy to vss, so the supply current does not step with the code. From code 0 to 63 it moves by -0.41% at typ (20.53 to 20.44 uA with the reference), -0.51% at slow_cold and -0.31% at fast_hot (idd_step bench). The comparator, the relay ladder and the kick ladder are powered only in calibration. The logic's current is not simulated, because d_cosim carries no supply. With its clock gated, the flow's power report puts it at 0.71 uA in normal mode at the typical Liberty, an estimate, so the whole IP takes 20.26 uA against the specification's 28 uA (own row normal_total_current, flow bench).

## Limitations

- **Damping tap phase.** The compensated R string holds the tap within 2.8 mrad of OUT at typ only (+35.5 mrad at slow_cold, -45.9 mrad at fast_hot), because the compensating cmim and the rppd's own capacitance take independent corners. The gain, bandwidth and oscillation rows, which it feeds, are met at every corner. The row stays open as out of reach.
- **Calibration error.** The worst model calibration at fast_hot lies at +1.57%, within the specification's 3% and just beyond its stretch bound of 1.5%, because one code step there is about 2% of f0.
