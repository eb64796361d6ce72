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

RESULTS

## Use

The full calibration on transistors at the typical corner, which writes its result to `doc/calibration.md`:

    make calibrate

Every test (logic, measurement scripts, netlists) and the sign-off run on each configuration in `signoff/`:

    make test

## Requirements

ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, Python 3 with numpy, scipy and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. The sign-off tool `signoff` judges the design against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. The current verdict is SIGNOFF OPEN, with every unmet row and every part not built yet listed in `signoff/pending`.

## Documents

- `doc/datasheet.md`: ports, operation and characteristics
- `doc/calibration.md`: the latest full calibration on transistors
- `doc/design_review.rst`: the failing cases of the design review and what covers them
- `doc/failures.md`: design failures met on the way, with cause and fix
