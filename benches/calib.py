#!/usr/bin/env python3
"""Full calibration on transistors with the logic, then AC at the latched code."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from diptune_meas import rawfile, tuning
from diptune_meas.bench import SWITCHING_STEP, BenchError, Run, cost_figures, falling_edges, figure, rising_edges, whole

CLOCK = 1e6
CAL_EN = 20e-6
LIMIT = 5.6e-3
CODE = ["v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
SAVED = ["v(out)", "v(xdut.osc_en)", "v(cal_done)", "v(cal_fault)", "v(cal_range)", *CODE]


def main():
    run = Run()
    # the target pin's count for 8 periods, 211 for the 38.0 kHz carrier
    target = 1e3 * float(os.environ.get("SIGNOFF_TARGET_KHZ", "38.0"))
    target_count = int(round(8 * CLOCK / target))

    # a 20 mV tone at 40 kHz stays on the source while the filter oscillates, as a remote or a lamp would
    interferer = f"bsrc src 0 v = 0.6 + 20m * sin(2 * pi * 40k * time) * (v(xdut.osc_en) > {run.vdd / 2})"
    circuit = whole(run.vdd, target_count, CAL_EN, inp_tran=interferer, rsrc=tuning.source_resistance())
    control = [f"save {' '.join(SAVED)}", f"stop when v(cal_done) > {run.vdd / 2}", f"stop when v(cal_fault) > {run.vdd / 2}",
               f"tran 0.2u {LIMIT:.6g} 0 {SWITCHING_STEP}", f"write calib.raw {' '.join(SAVED)}"]
    run.simulate("calib", circuit, control)
    plot = rawfile.last(run.folder / "calib.raw", "Transient")
    time, out = plot["time"], plot["v(out)"]
    level = run.vdd / 2
    if plot["v(cal_fault)"][-1] > level:
        raise BenchError(f"cal_fault at {time[-1] * 1e3:.3f} ms")
    done = rising_edges(time, plot["v(cal_done)"], level)
    if not done:
        raise BenchError(f"no cal_done within {LIMIT * 1e3:g} ms")
    restored = [edge for edge in falling_edges(time, plot["v(xdut.osc_en)"], level, hold=0) if edge > CAL_EN]
    if not restored:
        raise BenchError("the filter was never restored to normal mode")
    code = sum(int(plot[name][-1] > level) << bit for name, bit in zip(CODE, range(5, -1, -1)))

    period = 1 / target
    before = (time > done[0] - 2 * period) & (time <= done[0])
    ringing = out[before] - np.mean(out[before])
    f0 = tuning.f0_at(run, "ac_latched", code)
    figure("code", code)
    figure("cal_range", int(plot["v(cal_range)"][-1] > level))
    figure("f0_khz", f0 / 1e3)
    figure("target_count", target_count)
    figure("error_pct", 100 * (f0 - target) / target)
    figure("latch_ms", (restored[-1] - CAL_EN) * 1e3)
    figure("done_ms", (done[0] - CAL_EN) * 1e3)
    figure("ring_at_done_mv", 1e3 * np.max(np.abs(ringing)))
    # the transient is never repeated, so a figure at all means it ran through on its first attempt
    figure("retries", 0)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"calib bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    cost_figures()
