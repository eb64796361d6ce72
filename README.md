# diptune

diptune is a self-calibrating OTA-C bandpass filter for the 38 kHz carrier channel of an infrared remote-control receiver, built from sg13_lv devices in IHP SG13G2 for a 1.08 to 1.32 V supply and 0 to 70 C. At power-up it turns itself into an oscillator, counts eight periods against a 1 MHz clock, and sets the 6-bit tail DAC of both OTAs by successive approximation. It then filters the photodiode amplifier's signal with 20 dB of gain and a bandwidth of about 4 kHz.

```
             +-------------------------- biquad ---------------------------+
  inp ---o---| mode    C1    +------+  A  +------+        OUT              |
         |   | switch -||----| OTA1 |-----| OTA2 |----+------------------- |--- out
         |   |  |            +------+     +------+    |   C2 to vss        |
         |   |  +-- VCM (calibration)       ^  inn2    R2                  |
         |   |                              |          +-- tap B           |
         |   |              tap B (normal) -+          R1                  |
         |   |              relay K (calibration)      +-- VCM             |
         |   +-------------------------------------------------------------+
         |          ^ code[5:0]          ^ osc_en, kick         | out
         |          |                    |                      v
         |   +------+--------------------+------+        +-------------+
  clk ------>|           diptune_cal            |<-------| comparator  |<-- VCM
  cal_en --->|  count, SAR, watchdog, status    |        +-------------+
             +----------------------------------+
               cal_done  cal_range  cal_fault
```

The filter is a two-OTA biquad with C1 from the input to node A and C2 from OUT to vss, damped through the tap of a compensated R2-R1 string. Each OTA is a degenerated pre-stage followed by a weak-inversion pair whose tail carries (32 + code) unit currents, so f0 is linear in the code. In calibration the damping path is opened, OTA2's inverting input is driven by a relay ladder from the comparator, and C1 is moved from inp to VCM so that a signal at the input cannot capture the oscillation. In normal mode an overload detector watches OUT against a window of a quarter of the supply about mid, and when a strong burst drives OUT beyond it, it joins node A and OUT to VCM for about 20 us and freezes both DC servos, so the filter cannot stay in the large-signal limit cycle that it has at the slow corner. The logic's clock passes the kit's clock-gating cell and stops in normal mode.

## Results

The figures below come from the sign-off run that CI made of commit 401b7f3 on a clean clone with an empty HOME (`.ci/run`, which runs `make test`). It took 58 minutes on 8 cores and 361 CPU minutes (user plus sys), against CI's own aims of 40 minutes and 150 CPU minutes, which are missed and listed in `signoff/pending` (CI time, below). Every transistor bench of the whole circuit simulates the schematic netlists of the blocks, with the tail-DAC unit array extracted from its drawn layout in both OTAs. The model's figures come from the real-number model with the parameters that the same run simulated at each corner. Corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C), with resistors and capacitors at their matching extremes. Mismatch rows use fixed seeds. `signoff run signoff/dac_array.toml` ends in SIGNOFF PASS, and `signoff run signoff/diptune.toml` in SIGNOFF OPEN: the one row that fails there, the damping tap's phase, is listed in `signoff/pending` as out of reach, with its three attempts as records (`doc/tap_phase`).

The specification's rows:

| figure | specification | typ | slow_cold | fast_hot | source | status |
|---|---|---|---|---|---|---|
| centre frequency after calibration, worst of 89 calibrations | within 3% | -1.40% | -1.15% | -1.57% | model | met; the stretch bound of 1.5% is missed at fast_hot |
| enable to latched code, longest of 89 | 5 ms or less | 1.96 ms | 2.04 ms | 1.88 ms | model | met |
| model f0 against transistors at codes 0, 32 and 63 | within 1.5% | -0.01, +0.17, +0.16% | +0.16, +0.32, +0.19% | -0.13, +0.04, +0.17% | model, transistors | met |
| calibrated f0 error, full calibration | within 3% | +0.044% (code 29) | -0.33% (code 47) | +0.99% (code 16) | transistors | met at typ in the sign-off run; slow_cold and fast_hot from `make calibrate` (on commit 2e61511, whose circuit and logic predate the comparator's precharge, the overload detector and the clock gate; `make calibrate` on the final circuit did not run through and is listed in `signoff/pending`) |
| enable to latched code, full calibration | 5 ms or less | 1.938 ms | 2.000 ms | 1.841 ms | transistors | met at typ in the sign-off run; the others from `make calibrate` |
| gain at 38 kHz | 18.5 to 21.5 dB | 20.14 dB | 19.87 dB | 20.04 dB | transistors | met; 8 mismatch samples at typ 20.11 to 20.17 dB (19.84 to 20.22 dB with those at slow_cold and fast_hot) |
| -3 dB bandwidth | 2.8 to 5.2 kHz | 3.71 kHz | 3.82 kHz | 3.69 kHz | transistors | met; 8 mismatch samples at typ 3.65 to 3.75 kHz (3.60 to 3.89 kHz with those at slow_cold and fast_hot) |
| f0 at code 0 | 34 kHz or less | 20.7 kHz | 16.5 kHz | 26.0 kHz | transistors | met |
| f0 at code 63 | 43 kHz or more | 56.8 kHz | 44.5 kHz | 72.1 kHz | transistors | met |
| HD3 at 20 mV in | -32 dBc or less | -69.1 dBc | -49.9 dBc | -63.0 dBc | transistors | met |
| oscillation against AC f0, code 32 | within 1.5% | -0.17% | -0.05% | -0.30% | transistors | met; 4 mismatch samples at typ -0.41 to -0.17% |
| enable to first count | 1000 us or less | 533 us | 648 us | 446 us | transistors | met |
| ring-down by 40 dB after the restore | 1000 us or less | 473 us | 569 us | 271 us | transistors | met |
| supply current, normal mode | 28 uA or less | 19.55 uA | | | transistors | met; with the logic's estimate 20.26 uA (own row below) |
| f0 monotonic in the code | monotonic | yes | | | transistors | met in 8 mismatch samples at typ (smallest step 494 Hz) |
| calibration logic bench | no failure, 20 checks or more | 0 of 102 | | | model | met |
| reset test in Icarus | no unknown output bit | 0 of 2328 | | | RTL | met; no known bit differs from its reset value either, and every register and the clock gate's enable are checked too |
| setup and hold slack, slow and fast Liberty, 5% derate | 0 ns or more | 8.69, 0.421 ns (slow); 9.45, 0.146 ns (fast) | | | routed logic | met |
| detailed-route violations | none | 0 | | | routed logic | met |
| tail-DAC DNL, extracted array | 0.5 LSB or less | 0.174 LSB | | | extracted array | met, worst of 8 mismatch samples |

The project's own rows from the design reviews (ota, booster, servo, vcm, comparator, offset, osc, osc_powerup, calib, overload, idd_step and flow benches), on transistors but for the last:

| figure | limit | typ | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| OTA Gm phase at 38 kHz | within 2 mrad | -0.02 mrad | -0.04 mrad | -0.26 mrad | met |
| OTA output resistance | 120 MOhm or more | 618 MOhm | 489 MOhm | 593 MOhm | met |
| OTA Gm compression at 120 mV | 0.3% or less | 0.10% | 0.05% | 0.19% | met |
| OUT window beyond a 0.2 V peak, low and high | 50 mV or more | 150, 125 mV | 100, 75 mV | 175, 175 mV | met |
| booster, replica booster and lift loop step overshoot | 10% or less | 0, 0, 0.40% | 0, 0, 0.34% | 0, 0, 0.41% | met |
| VCM against 0.46 of the supply | within 10 mV | -0.31 mV | -0.39 mV | -0.23 mV | met |
| VCM amplifier step ringing | 10% or less | 1.5% | 1.2% | 1.6% | met |
| DC servo loop phase margin | 45 degrees or more | 88.8 | 88.5 | 89.0 | met (unity gain near 110 Hz) |
| comparator hysteresis | 2 to 8 mV | 4.64 mV | 4.34 mV | 4.55 mV | met |
| comparator delay | 300 ns or less | 176 ns | 186 ns | 167 ns | met |
| OUT's DC against mid, 3 sigma of 8 samples | within 45 mV | | -4.73 mV | | met at slow_cold |
| node A's DC against mid, 3 sigma of 8 samples | within 45 mV | | -5.26 mV | | met at slow_cold |
| HD3, 8 mismatch samples | -32 dBc or less | | -53.7 to -50.1 dBc | | met at slow_cold |
| f0 at code 63, 8 mismatch samples | 43 kHz or more | | 43.47 kHz worst | | met at slow_cold |
| f0 at code 0, 8 mismatch samples | 34 kHz or less | | | 26.79 kHz worst | met at fast_hot |
| oscillation amplitude, code 32 | 60 to 120 mV | 64.3 mV | 82.6 mV | 66.1 mV | met |
| ringing on OUT at cal_done | 1 mV or less | 0.58 mV | | | met at typ |
| gain, bandwidth, HD3 from a 50 ohm source | as the main rows | 20.55 dB, 3.54 kHz, -68.3 dBc | 20.31 dB, 3.63 kHz, -48.4 dBc | 20.41 dB, 3.54 kHz, -62.0 dBc | met |
| oscillation against AC f0 from rest at power-up | within 1.5% | -0.09% | +0.07% | -0.21% | met |
| recovery within 1 mV after a 0.45 V burst at the cycle's frequency | 1000 us or less | 204 us | 21 us | 206 us | met; 4 mismatch samples at slow_cold 210 to 391 us |
| OUT against its DC before the burst, end of the overload run | within 1 mV | -0.64 mV | -0.62 mV | -0.53 mV | met; 4 mismatch samples at slow_cold -0.63 to -0.40 mV |
| supply current in normal mode, analog plus the logic's estimate | 28 uA or less | 20.26 uA | | | met (19.55 uA from benches/idd.sp and 0.71 uA estimated by the flow's power report with the activity of normal mode from the logic bench) |
| supply current at code 63 less that at code 0, reference included | within 2% | -0.41% | -0.51% | -0.31% | met (20.53 to 20.44 uA at typ) |
| damping tap phase against OUT at 38 kHz | within 2 mrad | -2.79 mrad | +35.5 mrad | -45.9 mrad | open, out of reach |

The tap phase stays open: the compensating cmim and the rppd's own capacitance take independent corners in the kit, so no fixed trim holds 2 mrad at both extremes, and the three attempts are recorded. A mrad moves f0 by about 0.004%, and the oscillation rows, which it feeds, are met. At slow_cold a strong input burst used to leave the filter in a rail-to-rail limit cycle. The overload detector now stops it at every corner, and every burst of the overload sweep recovers (`make overload-sweep`, Overload sweep record, commit 2a94071). The logic's clock is gated, and the logic's estimated current in normal mode is 0.71 uA. The five planted faults are caught: the R string's grading capacitor landed on the tap by the gain row (16.56 dB at slow_cold), the top two code bits swapped in the core's instance line by model_code32 (+30.6 to +31.1% at the three corners), the final bracket keeping the farther code by the logic bench (20 failures), the clock gate's enable without the pending start by the logic bench (6 failures), and the array's centre unit wired to d1 by LVS.

### CI time

Minutes of each bench in the run named above, from `scripts/bench_minutes.py`, which `.ci/run` prints at its end run by run: CPU minutes that each simulation bench reports for itself and its simulators, and for the plain decks and the logic, reset and flow benches the wall time of the run, added up here over corners (the typ column holds the runs from a 50 ohm source too), mismatch samples and planted faults. The whole of `make test` took 360.9 CPU minutes (21,425.3 s user and 230.4 s sys) and 58.3 minutes. In `signoff run signoff/diptune.toml` the rows took 48 minutes, within which the full calibration ran from the 10th minute to the 46th, and the planted faults 10 more.

| bench | runs | typ | slow_cold | fast_hot | mismatch samples | planted faults | in all | taken as |
|---|---|---|---|---|---|---|---|---|
| osc | 8 | 17.4 | 10.5 | 8.2 | 38.4 |  | 74.5 | CPU |
| overload | 7 | 7.4 | 6.8 | 7.2 | 37.3 |  | 58.8 | CPU |
| hd3 | 14 | 4.4 | 4.0 | 3.8 | 29.9 |  | 42.0 | CPU |
| calib | 1 | 35.2 |  |  |  |  | 35.2 | CPU |
| ac | 33 | 1.6 | 1.2 | 1.1 | 26.3 | 2.3 | 32.6 | CPU |
| model | 6 | 4.8 | 5.7 | 4.7 |  | 15.7 | 30.8 | CPU |
| osc_powerup | 3 | 8.6 | 10.3 | 6.8 |  |  | 25.7 | CPU |
| mono | 8 |  |  |  | 24.2 |  | 24.2 | CPU |
| logic | 3 | 2.8 |  |  |  | 4.8 | 7.6 | wall time |
| ota | 3 | 1.8 | 1.5 | 1.8 |  |  | 5.1 | wall time |
| flow | 1 | 4.6 |  |  |  |  | 4.6 | wall time |
| ring | 3 | 1.2 | 1.3 | 1.1 |  |  | 3.6 | CPU |
| booster | 3 | 1.0 | 1.1 | 1.1 |  |  | 3.2 | wall time |
| comparator | 3 | 0.8 | 0.8 | 0.9 |  |  | 2.5 | wall time |
| offset | 8 |  |  |  | 2.0 |  | 2.0 | wall time |
| idd_step | 3 | 0.3 | 0.4 | 0.3 |  |  | 1.1 | CPU |
| servo | 3 | 0.1 | 0.1 | 0.1 |  |  | 0.3 | wall time |
| idd | 1 | 0.2 |  |  |  |  | 0.2 | wall time |
| array | 8 |  |  |  | 0.1 |  | 0.1 | wall time |
| vcm | 3 | 0.0 | 0.0 | 0.0 |  |  | 0.1 | wall time |
| reset | 1 | 0.0 |  |  |  |  | 0.0 | wall time |
| all benches | | | | | | | 354.2 | |

The osc, osc_powerup, calib and overload transients make up most of it. In the first three, 63% of the timepoints fall within 60 ns after an edge of the 1 MHz clock source, each edge being a pair of breakpoints after which ngspice restarts from a tenth of its last step, and the overload transient holds a 20 ns step through the detector's edges. The benches that search the code spend their time on operating points. What was done, and what did not help, is recorded in the design failures (CI time).

Outside CI, `make calibrate` runs the full calibration on transistors at the three corners and writes `doc/calibration.md`, `make crossings` runs each block's shortest bench, the oscillation bench and the power-up bench once at the four corner crossings (slow and cold at the highest supply, fast and hot at the lowest, and passives opposite the transistors) and writes `doc/crossings.md`, `make model-corners` writes the model's corner files from the model bench, and `make flow` runs the logic's OpenROAD flow into `build/flow`.

## Use

Every test (logic, measurement scripts, netlists, the project's kit rules on the array's GDS) and the sign-off run on each configuration in `signoff/`, which is what CI runs:

    make test

Outside CI:

    make calibrate      # full calibrations on transistors at three corners and at typ for targets 180 and 307, written to doc/calibration.md
    make model-corners  # the model's corner files from the model bench at each corner
    make flow           # the logic through the kit's OpenROAD flow, into build/flow
    make crossings      # the blocks' benches at the corner crossings, written to doc/crossings.md
    make overload-sweep # bursts and steps on the input at three corners, written to doc/overload.md
    make plots          # the datasheet's response and calibration plots (after make calibrate)
    make layout-plot    # the picture of the tail-DAC array's layout

## Requirements

ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Python 3 with numpy, scipy, pytest and klayout (matplotlib for the plots), and the IHP SG13G2 PDK under `$PDK_ROOT`. The project needs the sign-off tool `signoff`, which judges the design against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. The whole circuit's verdict is SIGNOFF OPEN, with its one unmet row listed in `signoff/pending`.

## Documents

- `doc/datasheet.md`: ports, operation, the calibration logic, the real-number model, characteristics and the tail-DAC array
- `doc/calibration.md`: the latest full calibrations on transistors
- `doc/crossings.md`: the latest run at the corner crossings
- `doc/overload.md`: the latest overload sweep
- `doc/tap_phase/`: the three attempts at the damping tap's phase, which the out-of-reach row names
- `doc/design_review.rst`: the failing cases of the design reviews and what covers them
- `doc/failures.md`: design failures met on the way, with cause and fix
