# diptune datasheet

diptune is a second-order bandpass filter centred on 38 kHz with 20 dB of gain, which tunes itself at power-up. Its centre frequency is set by the tail current of two OTAs, which a 6-bit DAC on a fixed base of 32 units controls, so f0 is proportional to (32 + code). A calibration turns the filter into a relay oscillator, counts eight of its periods against the 1 MHz clock and finds the code by successive approximation. The code is then held until the next calibration.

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

where Rt = R1 + R2, Go is the OTAs' output conductance referred to OUT and Rs the source resistance at inp. OTA1's output current returns through C1 into the source, which is the Gm^2 Rs term. At 1 kOhm it costs 0.41 dB of gain at typ against a 50 ohm source (20.14 against 20.55 dB, rows gain and gain_low_source of the sign-off run of commit e3db3f1), and a source above 1 kOhm is not supported. In calibration C1 is switched off inp, so Rs does not enter the oscillator's Q_osc = w0 C2 Rt.

The R string is a compensated divider. R2 is a distributed RC line at 38 kHz, and two cmim capacitors across it bring the tap within 3 mrad of OUT at the typical corner.

### DC servos

OUT's DC would otherwise be VCM plus OTA1's input offset, and node A's DC VCM plus OTA2's, because each OTA integrates onto its node. Two slow servos hold both on mid, a divider tap at 0.46 of the supply, which is the centre of the OTAs' window at the lowest supply. Servo 1 compares OUT with mid and drives OTA1's reference input through an 11 MOhm, 18 pF low-pass, which also keeps the filter's signal off that input. Servo 2 compares node A with mid and moves the input of the VCM amplifier through a second 11 MOhm low-pass with 4.5 pF, which shifts VCM and so the damping tap and the relay ladder. Each servo integrates about 15 nS onto 2 pF and its loop crosses unity near 110 Hz with about 89 degrees of phase margin, so the gain at 38 kHz is not changed.

The servos' capacitors are each split between vdd and vss in mid's ratio, 0.46 to 0.54, so their nodes rise with the supply at power-up as mid does, and the loops have only the offsets left to remove. At typ and fast_hot a calibration can therefore start as soon as the supply and the reset are good (row osc_error_powerup). At slow_cold it cannot yet: after power-up the filter falls into a rail-to-rail limit cycle near 23.5 kHz, in normal mode as well as in calibration, and the first count is 25% low (see Limitations).

## Calibration

A rising edge on `cal_en` starts a calibration. The logic sets the oscillation mode at code 32, which opens the damping path and connects OTA2's inverting input to the relay node K. C1 is switched from inp to VCM at the same time, so the input is disconnected from the filter and a signal on it cannot pull the oscillation. For the first 4 clock cycles K is held about 50 mV below VCM (the kick), which starts the oscillation. The comparator then compares OUT with its own DC and sets K to VCM - a while OUT is high and VCM + a while it is low, a feedback in phase with OUT whose only loss is the R string.

The comparator takes its threshold from OUT itself. A follower on OUT drives one input directly and the other through two RC sections (8 MOhm and 5 pF each), so the threshold is OUT's own DC and the follower's offset is common to both inputs. OUT sees only the follower's gate, which is biased in both modes. The comparator has about 4.5 mV of hysteresis, so noise at a crossing cannot give a burst of edges, and the logic counts edges only after its two-flop synchroniser.

For each bit from b5 down, the logic discards 2 comparator periods and counts clock cycles over the next 8. A count above the target means the filter is slow, so the bit is kept. After b0 the logic compares the counts of the two codes that bracket the target, latches the nearer, and restores normal mode. `cal_done` rises 0.5 ms later, when the ring-down of the restore is below 1 mV.

| case | code held | status |
|---|---|---|
| target inside the range | nearest code | cal_done |
| filter slow at code 63 | 63 | cal_done, cal_range |
| filter fast at code 0 | 0 | cal_done, cal_range |
| no comparator edge for 150 cycles, twice | 32 | cal_fault |
| calibration longer than 5 ms | 32 | cal_fault |

The first 150-cycle silence repeats the kick. Reset leaves normal mode at code 32.

## Characteristics

The figures below come from the sign-off run that CI made of commit e3db3f1 (`signoff run signoff/diptune.toml` on a clean clone): schematic netlists of the blocks, with the tail-DAC array extracted from its layout in both OTAs, no mismatch unless a row says so. The filter figures are taken at the code whose f0 lies nearest 38.0 kHz, from a 1 kOhm source into 1 pF.

| parameter | typ | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| f0 at code 0 | 20.7 | 16.5 | 26.0 | kHz |
| f0 at code 63 | 56.8 | 44.5 | 72.2 | kHz |
| code nearest 38.0 kHz | 29 | 47 | 16 | |
| f0 at that code | 38.04 | 37.88 | 38.39 | kHz |
| peak gain | 20.14 | 19.89 | 20.21 | dB |
| gain at 38.0 kHz | 20.14 | 19.88 | 20.03 | dB |
| gain at 38.0 kHz from a 50 ohm source | 20.55 | 20.31 | 20.39 | dB |
| -3 dB bandwidth | 3.71 | 3.82 | 3.70 | kHz |
| HD3 at 20 mV peak in | -69.1 | -50.0 | -63.0 | dBc |
| OUT peak at 20 mV in | 208 | 197 | 211 | mV |
| oscillation amplitude at code 32 | 64.6 | 83.0 | 65.8 | mV |
| oscillation against AC f0 at code 32 | -0.16 | -0.04 | -0.29 | % |
| enable to end of first count window | 450 | 565 | 362 | us |
| ring-down by 40 dB after a restore | 473 | 568 | 271 | us |
| OTA Gm at codes 0, 26 and 63 | 2.62, 4.60, 7.20 | 2.39, 4.16, 6.44 | 2.83, 4.99, 7.89 | uS |
| OTA Gm phase at 38 kHz, code 26 | -0.01 | -0.03 | -0.26 | mrad |
| OTA output resistance | 618 | 489 | 593 | MOhm |
| OTA input offset, no mismatch | 0.09 | 0.07 | 0.13 | mV |
| OTA supply current | 7.38 | 6.94 | 7.83 | uA |
| damping tap phase against OUT at 38 kHz | -2.8 | +35.5 | -45.9 | mrad |
| DC servo loop: unity gain, phase margin | 108 Hz, 88.8 deg | 116 Hz, 88.5 deg | 104 Hz, 89.0 deg | |
| comparator hysteresis | 4.64 | 4.34 | 4.55 | mV |
| comparator delay | 176 | 185 | 167 | ns |
| comparator current, calibration only | 2.17 | 1.90 | 2.50 | uA |
| VCM | 0.552 | 0.496 | 0.607 | V |
| VCM against 0.46 of the supply | -0.31 | -0.39 | -0.23 | mV |
| VCM output impedance at 38 kHz | 15.9 | 15.3 | 18.0 | kOhm |
| supply current, normal mode | 17.29 | | | uA |

With device mismatch (ac bench, 8 samples at each corner, of which the gain and bandwidth rows judge those at typ) the gain stays within 19.76 to 20.25 dB and the bandwidth within 3.58 to 3.85 kHz, f0 at code 63 is 43.34 kHz or more at slow_cold and f0 at code 0 26.67 kHz or less at fast_hot. The OTA's input offset (a sigma of 13 to 15 mV in the OTA's redesign, see the design failures) is removed by the servos: at slow_cold, OUT's DC lies within 3.69 mV of mid and node A's within 3.96 mV at three sigma of 8 samples (offset bench), and HD3 stays between -55.8 and -47.6 dBc in 8 samples. The oscillation against the AC f0 lies between -0.18% and -0.14% in 4 samples at typ.

A full calibration on transistors at typ, with a 20 mV tone at 40 kHz on the source while the filter oscillates, latches code 29 (f0 of 38.04 kHz, +0.098%) 1.853 ms after `cal_en`, and `cal_done` follows at 2.353 ms with 0.56 mV of ringing left on OUT (`make calibrate`, run of commit c89478b, which has the same circuit as e3db3f1). The sign-off run's own calibration at typ (commit e3db3f1) gives the same: code 29, +0.098%, 1.854 ms to the latched code and 0.56 mV of ringing at cal_done.

The two plots are drawn by `make plots` (scripts/plot_datasheet.py) from the raw files of the ac bench and of `make calibrate`.

![Response at codes 0 and 63 and at the code nearest 38 kHz, typ](response.png)

![Full calibration at typ: OUT, the code and osc_en](calibration.png)

## Tail-DAC unit array

Each OTA's tail is an NMOS unit array (`dac_array`): 4 diode-connected reference units take idac, 32 base units are always on, and bits d5 to d0 switch 32, 16, 8, 4, 2 and 1 units, so the tail carries (32 + code) units. Every unit is 0.6 um by 34 um, so that the current mismatch of one unit stays near 1.5%. The layout is drawn by a Magic Tcl script (layout/dac_array.tcl) and built into GDS by `make`: 99 identical units on one pitch and in one orientation, in 33 rows of 3 columns, with every group placed in pairs mirrored through the array's centre (d0 takes the centre), a full ring of dummy units with their gates on vss, and one Metal3 track for each net over every unit. The schematic carries the same dummies, so LVS compares 175 devices.

In the sign-off run of `signoff run signoff/dac_array.toml` in CI (commit e3db3f1) DRC finds no violation, LVS matches 175 devices and 9 ports, the extraction adds 1851 fF of wiring capacitance, and the array bench on the extracted netlist gives a worst DNL of 0.174 LSB in 8 mismatch samples at typ (limit 0.5 LSB), with an LSB of 19.0 to 19.3 nA. The array covers 10,722 um2. The project's own kit-rule script (scripts/kit_rules.py, run by `make test`) puts the farthest N+ region 17.9 um from a substrate tie (rule LU.b: 20 um) and no violation of the wide-metal spacing rules: M1.e and M3.e find no neighbour within their spacing of a wide line, and the array has no Metal2, Metal4 or Metal5 line wide enough for their rules, nor any line wider than 10 um. The diptune configuration simulates this extracted array in both OTAs.

![Tail-DAC unit array, drawn by layout/dac_array.tcl (make layout-plot)](dac_array.png)

## Supply current

The whole circuit takes 17.29 uA in normal mode at typ (idd bench in the sign-off run), of which the two OTAs take 14.8 uA (7.38 uA each, ota bench). The bias block, the VCM amplifier and its divider (1.32 uA, vcm bench), the two servos (0.1 uA each) and the reference branch take the rest. The comparator, the relay ladder and the kick ladder are powered only in calibration. The logic's current is not simulated, because d_cosim carries no supply.

## Limitations

- **Power-up at slow_cold.** From rest at ss, 1.08 V, 0 C, with the source's DC rising with the supply, the filter falls into a rail-to-rail limit cycle near 23.5 kHz, already in normal mode, and a calibration started then counts it: the first count window lies 24.96% below the AC f0 (osc_powerup bench in the sign-off run of commit e3db3f1). At typ and fast_hot the same bench is met (+0.03% and -0.05%). At the corner crossings (`make crossings`) it appears at both crossings with ss transistors and at neither with ff. The row is open in `signoff/pending`, and the design failures record the attempts.
- **Damping tap phase.** The compensated R string holds the tap within 2.8 mrad of OUT at typ only (+35.5 mrad at slow_cold, -45.9 mrad at fast_hot). The gain, bandwidth and oscillation rows, which it feeds, are met at every corner.
- **Calibration on transistors** runs at typ only. The real-number model that is to cover every corner, and its sweep of the f0 scale, are not built yet.
- **Logic supply current** is not simulated, because d_cosim carries no supply.

