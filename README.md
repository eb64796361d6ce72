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

Figures come from the schematic netlists (no layout is drawn yet) in the sign-off run of this commit, `signoff run signoff/diptune.toml`, which `make test` runs. Corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C), with resistors and capacitors at their matching extremes. Mismatch rows use fixed seeds at typ.

| figure | specification | typ | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| calibrated f0 error, whole circuit | within 3% | +0.17% (code 29) | not run | not run | met at typ |
| enable to latched code | 5 ms or less | 1.85 ms | not run | not run | met at typ |
| gain at 38 kHz | 18.5 to 21.5 dB | 19.15 dB | 19.07 dB | 19.34 dB | met, and in 8 mismatch samples (19.32 to 19.74 dB) |
| -3 dB bandwidth | 2.8 to 5.2 kHz | 4.05 kHz | 4.18 kHz | 4.05 kHz | met, and in 8 mismatch samples (3.67 to 4.43 kHz) |
| f0 at code 0 | 34 kHz or less | 21.2 kHz | 20.0 kHz | 23.8 kHz | met |
| f0 at code 63 | 43 kHz or more | 55.7 kHz | 51.6 kHz | 63.5 kHz | met |
| HD3 at 20 mV in | -32 dBc or less | -74.8 dBc | -66.9 dBc | -75.7 dBc | met |
| oscillation against AC f0, code 32 | within 1.5% | -0.20% | -0.06% | -0.39% | met; open with mismatch |
| enable to first count | 1000 us or less | 451 us | 487 us | 397 us | met |
| ring-down by 40 dB after the restore | 1000 us or less | 422 us | 374 us | 383 us | met |
| supply current | 28 uA or less | 25.2 uA | | | met |

The project's own rows from the design review: OTA Gm phase (-1.04, -0.82 and -1.70 mrad) and compression (0.002% at typ, -0.06% at slow_cold) are met, as are the oscillation amplitude (60 to 120 mV: 71.6, 69.1 and 82.5 mV), the ringing at cal_done (0.41 mV, limit 1 mV) and the rows repeated from a 50 ohm source. OTA output resistance (98 MOhm at fast_hot against 120) and the tap phase (2 mrad, met only at typ) are open, as are the mismatch run of the oscillation and every row of the model, the logic bench, the reset test and the flow, which are not built yet. `signoff/pending` lists each with its reason.

## Use

The full calibration on transistors at the typical corner, which writes its result to `doc/calibration.md`:

    make calibrate

Every test (logic, measurement scripts, netlists) and the sign-off run on each configuration in `signoff/`:

    make test

## Requirements

ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Python 3 with numpy, scipy, pytest and klayout (matplotlib for `make plots`), and the IHP SG13G2 PDK under `$PDK_ROOT`. The sign-off tool `signoff` judges the design against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. The current verdict is SIGNOFF OPEN, with every unmet row and every part not built yet listed in `signoff/pending`.

## Documents

- `doc/datasheet.md`: ports, operation and characteristics
- `doc/calibration.md`: the latest full calibration on transistors
- `doc/design_review.rst`: the failing cases of the design review and what covers them
- `doc/failures.md`: design failures met on the way, with cause and fix
