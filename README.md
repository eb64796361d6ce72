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

The figures below come from the sign-off run that CI made of commit e3db3f1 on a clean clone with an empty HOME (`.ci/run`, which runs `make test`), which took 48 minutes on 8 cores, against the 30 minutes that CI aims at; the full calibration on transistors at typ is its longest run. Every bench of the whole circuit simulates the schematic netlists of the blocks, with the tail-DAC unit array extracted from its drawn layout in both OTAs. Corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C), with resistors and capacitors at their matching extremes. Mismatch rows use fixed seeds. `signoff run signoff/dac_array.toml` ends in SIGNOFF PASS, and `signoff run signoff/diptune.toml` in SIGNOFF OPEN: every row that fails there is listed in `signoff/pending`.

The specification's rows, on the schematic with the extracted array:

| figure | specification | typ | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| calibrated f0 error, whole circuit on transistors | within 3% | +0.098% (code 29) | not run | not run | met at typ |
| enable to latched code, on transistors | 5 ms or less | 1.854 ms | not run | not run | met at typ |
| gain at 38 kHz | 18.5 to 21.5 dB | 20.14 dB | 19.88 dB | 20.03 dB | met; 8 mismatch samples at typ 20.03 to 20.19 dB (the samples that the f0 rows run at slow_cold and fast_hot give 19.76 to 20.25 dB) |
| -3 dB bandwidth | 2.8 to 5.2 kHz | 3.71 kHz | 3.82 kHz | 3.70 kHz | met; 8 mismatch samples at typ 3.63 to 3.73 kHz (3.58 to 3.85 kHz with those at slow_cold and fast_hot) |
| f0 at code 0 | 34 kHz or less | 20.7 kHz | 16.5 kHz | 26.0 kHz | met |
| f0 at code 63 | 43 kHz or more | 56.8 kHz | 44.5 kHz | 72.2 kHz | met |
| HD3 at 20 mV in | -32 dBc or less | -69.1 dBc | -50.0 dBc | -63.0 dBc | met |
| oscillation against AC f0, code 32 | within 1.5% | -0.16% | -0.04% | -0.29% | met; 4 mismatch samples at typ -0.18 to -0.14% |
| enable to first count | 1000 us or less | 450 us | 565 us | 362 us | met |
| ring-down by 40 dB after the restore | 1000 us or less | 473 us | 568 us | 271 us | met |
| supply current, normal mode | 28 uA or less | 17.29 uA | | | met |
| f0 monotonic in the code | monotonic | yes | | | met in 8 mismatch samples at typ (smallest step 480 Hz) |
| tail-DAC DNL, extracted array | 0.5 LSB or less | 0.174 LSB | | | met, worst of 8 mismatch samples |

The project's own rows from the design reviews (ota, booster, servo, vcm, comparator, offset, osc and calib benches):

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
| comparator delay | 300 ns or less | 176 ns | 185 ns | 167 ns | met |
| OUT's DC against mid, 3 sigma of 8 samples | within 45 mV | | -3.69 mV | | met at slow_cold |
| node A's DC against mid, 3 sigma of 8 samples | within 45 mV | | -3.96 mV | | met at slow_cold |
| HD3, 8 mismatch samples | -32 dBc or less | | -55.8 to -47.6 dBc | | met at slow_cold |
| f0 at code 63, 8 mismatch samples | 43 kHz or more | | 43.34 kHz worst | | met at slow_cold |
| f0 at code 0, 8 mismatch samples | 34 kHz or less | | | 26.67 kHz worst | met at fast_hot |
| oscillation amplitude, code 32 | 60 to 120 mV | 64.6 mV | 83.0 mV | 65.8 mV | met |
| ringing on OUT at cal_done | 1 mV or less | 0.56 mV | | | met at typ |
| gain, bandwidth, HD3 from a 50 ohm source | as the main rows | 20.55 dB, 3.54 kHz, -68.3 dBc | 20.31 dB, 3.63 kHz, -48.6 dBc | 20.39 dB, 3.54 kHz, -62.1 dBc | met |
| oscillation against AC f0 from rest at power-up | within 1.5% | +0.03% | -24.96% | -0.05% | open at slow_cold |
| damping tap phase against OUT at 38 kHz | within 2 mrad | -2.79 mrad | +35.5 mrad | -45.9 mrad | open |

Open: the power-up row at slow_cold, where the filter falls into a rail-to-rail limit cycle near 23.5 kHz after the supply rises, already in normal mode (at the corner crossings too, wherever the transistors are ss), and the tap phase, which no cmim trim holds over corners (about 0.004% of f0 per mrad; the oscillation rows, which it feeds, are met). Both are recorded with their three attempts in the design failures. The planted circuit fault (the R string's grading capacitor landed on the tap) is caught by the gain row, 16.56 dB at slow_cold. The real-number model, the logic bench around it, the reset test and the OpenROAD flow are not built yet, and their rows stay open. `signoff/pending` lists each with its reason.

The tail-DAC array (`signoff run signoff/dac_array.toml`): DRC clean, LVS matches 175 devices and 9 ports, 1851 fF of extracted wiring, 10,722 um2, and its planted layout fault (the centre unit wired to d1) is caught by LVS. The project's kit-rule script finds the farthest N+ region 17.9 um from a substrate tie (LU.b, 20 um) and no wide-metal spacing violation.

Outside CI, `make crossings` runs each block's shortest bench, the oscillation bench and the power-up bench once at the four corner crossings (slow and cold at the highest supply, fast and hot at the lowest, and passives opposite the transistors), and writes `doc/crossings.md`; `make calibrate` writes `doc/calibration.md`.

## Use

Every test (logic, measurement scripts, netlists, the project's kit rules on the array's GDS) and the sign-off run on each configuration in `signoff/`, which is what CI runs:

    make test

Outside CI:

    make calibrate      # the full calibration on transistors at typ, written to doc/calibration.md
    make crossings      # the blocks' benches at the corner crossings, written to doc/crossings.md
    make plots          # the datasheet's response and calibration plots (after make calibrate)
    make layout-plot    # the picture of the tail-DAC array's layout

## Requirements

ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Python 3 with numpy, scipy, pytest and klayout (matplotlib for the plots), and the IHP SG13G2 PDK under `$PDK_ROOT`. The project needs the sign-off tool `signoff`, which judges the design against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. The whole circuit's verdict is SIGNOFF OPEN, with every unmet row and every part not built yet listed in `signoff/pending`.

## Documents

- `doc/datasheet.md`: ports, operation, characteristics and the tail-DAC array
- `doc/calibration.md`: the latest full calibration on transistors
- `doc/crossings.md`: the latest run at the corner crossings
- `doc/design_review.rst`: the failing cases of the design reviews and what covers them
- `doc/failures.md`: design failures met on the way, with cause and fix
