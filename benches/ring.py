#!/usr/bin/env python3
"""Oscillation mode at code 32 started by the kick, then the restore: time for the ringing to fall by 40 dB."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from diptune_meas import rawfile
from diptune_meas.bench import BenchError, Run, cost_figures, core, figure

START = 20e-6
KICK = 4e-6
RESTORE = 420e-6
RECORD = 1.05e-3
EDGE = 100e-12


def pulse(vdd, start, stop):
    return f"pwl(0 0 {start:.9g} 0 {start + EDGE:.9g} {vdd} {stop:.9g} {vdd} {stop + EDGE:.9g} 0)"


def main():
    run = Run()
    # the comparator stays off, so OUT rings from the kick alone; the restore after a real
    # relay oscillation is the calib bench's ring_at_done
    mode = pulse(run.vdd, START, RESTORE)
    circuit = core(run.vdd, code=32, osc_en=mode, comp_en="0", kick=pulse(run.vdd, START, START + KICK))
    stop = RESTORE + RECORD
    run.simulate("ring", circuit, [f"tran 0.2u {stop:.6g} 0 0.2u", "write ring.raw v(out)"])
    plot = rawfile.last(run.folder / "ring.raw", "Transient")
    time, out = plot["time"], plot["v(out)"]

    before = (time > RESTORE - 100e-6) & (time < RESTORE)
    tail = time > stop - 100e-6
    baseline = np.mean(out[tail])
    amplitude = np.max(np.abs(out[before] - baseline))
    if amplitude < 5e-3:
        raise BenchError(f"no oscillation before the restore ({amplitude * 1e3:.2f} mV)")
    after = time > RESTORE
    above = np.nonzero(np.abs(out[after] - baseline) > amplitude / 100)[0]
    last = time[after][above[-1]] if len(above) else RESTORE
    figure("osc_amplitude_mv", amplitude * 1e3)
    figure("ringdown_us", (last - RESTORE) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    cost_figures()
