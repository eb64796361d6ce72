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

where Rt = R1 + R2, Go is the OTAs' output conductance referred to OUT and Rs the source resistance at inp. OTA1's output current returns through C1 into the source, which is the Gm^2 Rs term. At 1 kOhm it costs 0.35 dB of gain at typ against a 50 ohm source (rows gain and gain_low_source of the sign-off run), and a source above 1 kOhm is not supported. In calibration C1 is switched off inp, so Rs does not enter the oscillator's Q_osc = w0 C2 Rt.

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

The figures below come from the schematic netlists in the sign-off run (`signoff run signoff/diptune.toml`), except the VCM level and source resistance, which come from the vcm bench (`signoff sim signoff/diptune.toml vcm --corner typ`). The filter figures are taken at the code whose f0 lies nearest 38.0 kHz, from a 1 kOhm source into 1 pF.

| parameter | typ | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| f0 at code 0 | 21.2 | 20.0 | 23.8 | kHz |
| f0 at code 63 | 55.7 | 51.6 | 63.5 | kHz |
| code nearest 38.0 kHz | 30 | 35 | 21 | |
| f0 at that code | 38.61 | 38.48 | 38.01 | kHz |
| peak gain | 19.54 | 19.30 | 19.34 | dB |
| gain at 38.0 kHz | 19.15 | 19.07 | 19.34 | dB |
| -3 dB bandwidth | 4.05 | 4.18 | 4.05 | kHz |
| HD3 at 20 mV peak in | -74.8 | -66.9 | -75.7 | dBc |
| OUT peak at 20 mV in | 183 | 178 | 185 | mV |
| oscillation amplitude at code 32 | 71.7 | 69.1 | 82.5 | mV |
| oscillation against AC f0 at code 32 | -0.20 | -0.06 | -0.39 | % |
| enable to end of first count window | 451 | 487 | 397 | us |
| ring-down by 40 dB after a restore | 422 | 374 | 383 | us |
| OTA Gm at code 26 | 4.57 | 4.67 | 4.66 | uS |
| OTA Gm phase at 38 kHz | -1.04 | -0.82 | -1.70 | mrad |
| OTA output resistance | 326 | 266 | 98 | MOhm |
| OTA input offset, no mismatch | 0.15 | 0.13 | 0.74 | mV |
| supply current, normal mode | 25.2 | | | uA |
| VCM | 0.550 | | | V |
| VCM source resistance at 38 kHz | 29 | | | kOhm |

A full calibration on transistors at typ, with a 20 mV tone at 40 kHz on the source while the filter oscillates, latches code 29 (f0 of 38.07 kHz, +0.17%) 1.85 ms after `cal_en`, and `cal_done` follows at 2.35 ms with 0.41 mV of ringing left on OUT.

With device mismatch the OTA's input offset has a sigma of about 46 mV (ota bench with 6 mismatch samples at typ), which moves OUT's DC by as much. The gain and bandwidth hold in every mismatch sample, but the calibration does not yet, because the comparator references VCM (see the design failures).

The two plots are drawn by `make plots` (scripts/plot_datasheet.py) from the raw files of the ac bench and of `make calibrate`.

![Response at codes 0 and 63 and at the code nearest 38 kHz, typ](response.png)

![Full calibration at typ: OUT, the code and osc_en](calibration.png)

## Supply current

The two OTAs take most of the 25.2 uA of the sign-off run's idd bench. The bias block, the VCM follower and its divider, and the reference branch take the rest. The comparator, the relay ladder and the kick ladder are powered only in calibration. The logic's current is not simulated, because d_cosim carries no supply.
