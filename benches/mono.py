#!/usr/bin/env python3
"""f0 at every code by AC: monotonic or not."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from diptune_meas import acfit, tuning
from diptune_meas.bench import BenchError, Run, cost_figures, figure


def main():
    run = Run()
    # a Gray sequence from the reset code, so that the chain of operating points moves one bit a step
    codes = [index ^ (index >> 1) ^ 32 for index in range(64)]
    responses = tuning.sweep(run, "mono", codes, 200)
    f0 = [acfit.fit(frequency, out)["f0"] for frequency, out, _ in (responses[code] for code in range(64))]
    rising, step = acfit.monotonic(f0)
    figure("monotonic", rising)
    figure("min_step_hz", step)
    figure("f0_code0_khz", f0[0] / 1e3)
    figure("f0_code63_khz", f0[63] / 1e3)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"mono bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    cost_figures()
