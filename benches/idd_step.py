#!/usr/bin/env python3
"""Supply current in normal mode at codes 0 and 63, and the step between them."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from diptune_meas import rawfile, tuning
from diptune_meas.bench import BenchError, Run, core, cost_figures, figure

CODES = [0, 63]
REFERENCE = 1e-6
SETTLE = 50e-6
STOP = 100e-6


def supply_current(run, code, nodesets):
    """Mean current from vdd over the second half of a quiet transient, plus the reference's."""
    deck = f"idd_step_{code}"
    run.simulate(deck, [*core(run.vdd, code=code, rsrc=tuning.source_resistance(), nodesets=False), *nodesets],
                 [f"tran 0.5u {STOP:.6g}", f"write {deck}.raw i(vvdd)"])
    plot = rawfile.last(run.folder / f"{deck}.raw", "Transient")
    time, current = plot["time"].real, -plot["i(vvdd)"].real
    kept = time >= SETTLE
    if np.count_nonzero(kept) < 10 or time[-1] < 0.99 * STOP:
        raise BenchError(f"{deck}: the transient stopped at {time[-1]:g} s")
    return np.trapezoid(current[kept], time[kept]) / (time[kept][-1] - time[kept][0]) + REFERENCE


def main():
    run = Run()
    # codes 0 and 63 are reached from the reset code, as in the ac bench
    nodesets = tuning.chained_nodesets(run, "idd_step_chain", CODES)
    current = {code: supply_current(run, code, nodesets[code]) for code in CODES}
    step = current[63] - current[0]
    figure("idd_code0_ua", current[0] * 1e6)
    figure("idd_code63_ua", current[63] * 1e6)
    figure("idd_step_ua", step * 1e6)
    figure("idd_step_pct", 100 * step / min(current.values()))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"idd_step bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    cost_figures()
