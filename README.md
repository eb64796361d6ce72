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

The filter is a two-OTA biquad with C1 from the input to node A and C2 from OUT to vss, damped through the tap of a compensated R2-R1 string. Each OTA is a degenerated pre-stage followed by a weak-inversion pair whose tail carries (32 + code) unit currents, so f0 is linear in the code. In calibration the damping path is opened, OTA2's inverting input is driven by a relay ladder from the comparator, and C1 is moved from inp to VCM so that a signal at the input cannot capture the oscillation.

## Results

The figures below come from the sign-off run that CI made of commit 005735e on a clean clone with an empty HOME (`.ci/run`, which runs `make test`), which took 61 minutes on 8 cores, against the 30 minutes that CI aims at; the full calibration on transistors at typ is its longest run. The run before it, of commit c2d3d7e, ended in SIGNOFF FAIL because one mismatch sample found no operating point (design failures, DC servos). Against the earlier runs of 92b7712 and 9062665 the power-up row moved, with the comparator's reference now precharged during hold, as did the comparator's delay at slow_cold (185 to 186 ns) and the top of the gain's mismatch range (20.24 to 20.23 dB); every other figure in the tables below is the same as there. Every transistor bench of the whole circuit simulates the schematic netlists of the blocks, with the tail-DAC unit array extracted from its drawn layout in both OTAs. The model's figures come from the real-number model with the parameters that the same run simulated at each corner. Corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C), with resistors and capacitors at their matching extremes. Mismatch rows use fixed seeds. `signoff run signoff/dac_array.toml` ends in SIGNOFF PASS, and `signoff run signoff/diptune.toml` in SIGNOFF OPEN: the one row that fails there, the damping tap's phase, is listed in `signoff/pending`.

The specification's rows:

| figure | specification | typ | slow_cold | fast_hot | source | status |
|---|---|---|---|---|---|---|
| centre frequency after calibration, worst of 89 calibrations | within 3% | -1.17% | -1.15% | +1.57% | model | met; the stretch bound of 1.5% is missed at fast_hot |
| enable to latched code, longest of 89 | 5 ms or less | 1.96 ms | 2.04 ms | 1.88 ms | model | met |
| model f0 against transistors at codes 0, 32 and 63 | within 1.5% | -0.01, +0.17, +0.15% | +0.16, +0.32, +0.19% | -0.13, +0.03, +0.17% | model, transistors | met |
| calibrated f0 error, full calibration | within 3% | +0.075% (code 29) | -0.33% (code 47) | +0.99% (code 16) | transistors | met at typ in the sign-off run; slow_cold and fast_hot from `make calibrate` on commit 2e61511, whose circuit and logic are those of 92b7712, before the comparator's precharge switches, which act only while hold is high |
| enable to latched code, full calibration | 5 ms or less | 1.938 ms | 2.000 ms | 1.841 ms | transistors | met at typ in the sign-off run; the others from `make calibrate` |
| gain at 38 kHz | 18.5 to 21.5 dB | 20.14 dB | 19.87 dB | 20.03 dB | transistors | met; 8 mismatch samples at typ 20.03 to 20.18 dB (19.76 to 20.23 dB with those at slow_cold and fast_hot) |
| -3 dB bandwidth | 2.8 to 5.2 kHz | 3.71 kHz | 3.82 kHz | 3.70 kHz | transistors | met; 8 mismatch samples at typ 3.63 to 3.73 kHz (3.58 to 3.85 kHz with those at slow_cold and fast_hot) |
| f0 at code 0 | 34 kHz or less | 20.7 kHz | 16.5 kHz | 26.0 kHz | transistors | met |
| f0 at code 63 | 43 kHz or more | 56.8 kHz | 44.5 kHz | 72.1 kHz | transistors | met |
| HD3 at 20 mV in | -32 dBc or less | -69.1 dBc | -50.0 dBc | -63.0 dBc | transistors | met |
| oscillation against AC f0, code 32 | within 1.5% | -0.17% | -0.04% | -0.29% | transistors | met; 4 mismatch samples at typ -0.40 to -0.22% |
| enable to first count | 1000 us or less | 533 us | 648 us | 445 us | transistors | met |
| ring-down by 40 dB after the restore | 1000 us or less | 473 us | 568 us | 271 us | transistors | met |
| supply current, normal mode | 28 uA or less | 17.29 uA | | | transistors | met; the logic adds an estimated 8.9 uA (flow's power report) |
| f0 monotonic in the code | monotonic | yes | | | transistors | met in 8 mismatch samples at typ (smallest step 480 Hz) |
| calibration logic bench | no failure, 20 checks or more | 0 of 78 | | | model | met |
| reset test in Icarus | no unknown output bit | 0 of 611 | | | RTL | met; no known bit differs from its reset value either |
| setup and hold slack, slow and fast Liberty, 5% derate | 0 ns or more | 9.07, 0.417 ns (slow); 9.61, 0.146 ns (fast) | | | routed logic | met |
| detailed-route violations | none | 0 | | | routed logic | met |
| tail-DAC DNL, extracted array | 0.5 LSB or less | 0.174 LSB | | | extracted array | met, worst of 8 mismatch samples |

The project's own rows from the design reviews (ota, booster, servo, vcm, comparator, offset, osc, osc_powerup and calib benches), all on transistors:

| figure | limit | typ | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| OTA Gm phase at 38 kHz | within 2 mrad | -0.01 mrad | -0.03 mrad | -0.26 mrad | met |
| OTA output resistance | 120 MOhm or more | 618 MOhm | 489 MOhm | 593 MOhm | met |
| OTA Gm compression at 120 mV | 0.3% or less | 0.10% | 0.05% | 0.19% | met |
| OUT window beyond a 0.2 V peak, low and high | 50 mV or more | 150, 125 mV | 100, 75 mV | 175, 175 mV | met |
| booster, replica booster and lift loop step overshoot | 10% or less | 0, 0, 0.40% | 0, 0, 0.33% | 0, 0, 0.41% | met |
| VCM against 0.46 of the supply | within 10 mV | -0.31 mV | -0.39 mV | -0.23 mV | met |
| VCM amplifier step ringing | 10% or less | 1.5% | 1.2% | 1.6% | met |
| DC servo loop phase margin | 45 degrees or more | 88.8 | 88.5 | 89.0 | met (unity gain near 110 Hz) |
| comparator hysteresis | 2 to 8 mV | 4.64 mV | 4.34 mV | 4.55 mV | met |
| comparator delay | 300 ns or less | 176 ns | 186 ns | 167 ns | met |
| OUT's DC against mid, 3 sigma of 8 samples | within 45 mV | | -3.68 mV | | met at slow_cold |
| node A's DC against mid, 3 sigma of 8 samples | within 45 mV | | -3.96 mV | | met at slow_cold |
| HD3, 8 mismatch samples | -32 dBc or less | | -55.7 to -47.6 dBc | | met at slow_cold |
| f0 at code 63, 8 mismatch samples | 43 kHz or more | | 43.33 kHz worst | | met at slow_cold |
| f0 at code 0, 8 mismatch samples | 34 kHz or less | | | 26.67 kHz worst | met at fast_hot |
| oscillation amplitude, code 32 | 60 to 120 mV | 64.3 mV | 82.5 mV | 66.1 mV | met |
| ringing on OUT at cal_done | 1 mV or less | 0.56 mV | | | met at typ |
| gain, bandwidth, HD3 from a 50 ohm source | as the main rows | 20.55 dB, 3.54 kHz, -68.3 dBc | 20.31 dB, 3.63 kHz, -48.5 dBc | 20.39 dB, 3.54 kHz, -62.1 dBc | met |
| oscillation against AC f0 from rest at power-up | within 1.5% | -0.09% | +0.07% | -0.21% | met |
| damping tap phase against OUT at 38 kHz | within 2 mrad | -2.79 mrad | +35.5 mrad | -45.9 mrad | open, out of reach |

The tap phase stays open: the compensating cmim and the rppd's own capacitance take independent corners in the kit, so no fixed trim holds 2 mrad at both extremes, and the three attempts and the analysis are recorded in the design failures. A mrad moves f0 by about 0.004%, and the oscillation rows, which it feeds, are met. The power-up row, open until this build, is met since the logic holds the filter at rest through reset (datasheet, Power-up and reset). At the slow, cold crossing with the highest supply the calibration that started as the hold ended stopped with cal_fault, because the comparator's reference low-pass had not settled from rest; hold now shorts it as well, and the crossings record (`make crossings`, commit 737037a) meets the power-up row at all four crossings (-0.23% to -0.04%). An input overload of 45 mV or more at slow_cold starts the large-signal limit cycle in normal mode (exploratory runs outside the benches, datasheet, Limitations); no fix was tried. The four planted faults are caught: the R string's grading capacitor landed on the tap by the gain row (16.56 dB at slow_cold), the top two code bits swapped in the core's instance line by model_code32 (+30.6 to +31.1% at the three corners), the final bracket keeping the farther code by the logic bench (13 failures), and the array's centre unit wired to d1 by LVS.

The tail-DAC array (`signoff run signoff/dac_array.toml`): DRC clean, LVS matches 175 devices and 9 ports, 1851 fF of extracted wiring, 10,722 um2. The project's kit-rule script finds the farthest N+ region 17.9 um from a substrate tie (LU.b, 20 um) and no wide-metal spacing violation.

Outside CI, `make calibrate` runs the full calibration on transistors at the three corners and writes `doc/calibration.md`, `make crossings` runs each block's shortest bench, the oscillation bench and the power-up bench once at the four corner crossings (slow and cold at the highest supply, fast and hot at the lowest, and passives opposite the transistors) and writes `doc/crossings.md`, `make model-corners` writes the model's corner files from the model bench, and `make flow` runs the logic's OpenROAD flow into `build/flow`.

## Use

Every test (logic, measurement scripts, netlists, the project's kit rules on the array's GDS) and the sign-off run on each configuration in `signoff/`, which is what CI runs:

    make test

Outside CI:

    make calibrate      # full calibrations on transistors at typ, slow_cold and fast_hot, written to doc/calibration.md
    make model-corners  # the model's corner files from the model bench at each corner
    make flow           # the logic through the kit's OpenROAD flow, into build/flow
    make crossings      # the blocks' benches at the corner crossings, written to doc/crossings.md
    make plots          # the datasheet's response and calibration plots (after make calibrate)
    make layout-plot    # the picture of the tail-DAC array's layout

## Requirements

ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Python 3 with numpy, scipy, pytest and klayout (matplotlib for the plots), and the IHP SG13G2 PDK under `$PDK_ROOT`. The project needs the sign-off tool `signoff`, which judges the design against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. The whole circuit's verdict is SIGNOFF OPEN, with its one unmet row listed in `signoff/pending`.

## Documents

- `doc/datasheet.md`: ports, operation, the calibration logic, the real-number model, characteristics and the tail-DAC array
- `doc/calibration.md`: the latest full calibrations on transistors
- `doc/crossings.md`: the latest run at the corner crossings
- `doc/design_review.rst`: the failing cases of the design reviews and what covers them
- `doc/failures.md`: design failures met on the way, with cause and fix
