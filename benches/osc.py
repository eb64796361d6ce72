#!/usr/bin/env python3
"""First count window of a calibration at code 32 against the small-signal f0 at code 32.

With --powerup the run starts from rest, with the supply rising over 5 us and cal_en at 20 us."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from diptune_meas import rawfile, tuning
from diptune_meas.bench import (RESET_RELEASE, SWITCHING_STEP, BenchError, Run, cost_figures, falling_edges, figure,
                                 rising_edges, whole)

CAL_EN = 20e-6
CODE = ["v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
TARGET_COUNT = 211
LIMIT = 1.5e-3


def main():
    powerup = "--powerup" in sys.argv[1:]
    run = Run()
    f0 = tuning.f0_at(run, "ac_code32", 32)

    # stop as soon as b5 is decided, since b4 is set for the next trial either way
    circuit = whole(run.vdd, TARGET_COUNT, CAL_EN, rsrc=tuning.source_resistance(), powerup=powerup)
    saved = " ".join(["v(out)", "v(xdut.comp_out)", "v(xdut.osc_en)", "v(xdut.xcore.mid)", "v(xdut.hold)", *CODE])
    control = [f"save {saved}", f"stop when v(code4) > {run.vdd / 2}",
               f"tran 0.2u {LIMIT:.6g} 0 {SWITCHING_STEP}{' uic' if powerup else ''}", f"write osc.raw {saved}"]
    run.simulate("osc", circuit, control)
    plot = rawfile.last(run.folder / "osc.raw", "Transient")
    time, out, comparator, code4, mid = (plot[name] for name in ("time", "v(out)", "v(xdut.comp_out)", "v(code4)", "v(xdut.xcore.mid)"))

    # power-up hold and the reset code
    released = falling_edges(time, plot["v(xdut.hold)"], run.vdd / 2, hold=0)
    if not released:
        raise BenchError("hold never fell")
    before = time < CAL_EN
    reset_code = sum(int(plot[name][before][-1] > run.vdd / 2) << bit for name, bit in zip(CODE, range(5, -1, -1)))
    decided = rising_edges(time, code4, run.vdd / 2)
    if not decided:
        raise BenchError(f"the first window did not end within {LIMIT * 1e3:g} ms")
    edges = [edge for edge in rising_edges(time, comparator, run.vdd / 2) if edge < decided[0]]
    if len(edges) < 9:
        raise BenchError(f"only {len(edges)} comparator edges before the first decision")
    window = edges[-9:]
    frequency = 8 / (window[-1] - window[0])
    inside = (time >= window[0]) & (time <= window[-1])
    swing = out[inside]
    figure("f0_code32_khz", f0 / 1e3)
    figure("osc_khz", frequency / 1e3)
    figure("osc_error_pct", 100 * (frequency - f0) / f0)
    figure("first_count_us", (decided[0] - CAL_EN) * 1e6)
    figure("amplitude_mv", 1e3 * (np.max(swing) - np.min(swing)) / 2)
    figure("comparator_edges", len(edges))
    # the transient is never repeated, so a figure at all means it ran through on its first attempt
    figure("retries", 0)
    figure("out_dc_mv", 1e3 * (np.mean(swing) - np.mean(mid[inside])))
    figure("hold_us", (released[0] - RESET_RELEASE) * 1e6)
    figure("code_before_enable", reset_code)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    cost_figures()
