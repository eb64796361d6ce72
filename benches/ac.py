#!/usr/bin/env python3
"""Small-signal filter at the code nearest 38.0 kHz, found by AC."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from diptune_meas import acfit, tuning
from diptune_meas.bench import BenchError, Run, cost_figures, figure

TARGET = 38.0e3


def main():
    run = Run()
    f0, code, fit, (frequency, out, tap) = tuning.search(run, TARGET)
    figure("f0_code0_khz", f0[0] / 1e3)
    figure("f0_code63_khz", f0[63] / 1e3)
    figure("code_38k", code)
    figure("f0_khz", fit["f0"] / 1e3)
    figure("peak_db", fit["peak_db"])
    figure("gain_38k_db", acfit.gain_db(frequency, out, TARGET))
    figure("bw_khz", fit["bandwidth"] / 1e3)
    figure("tap_phase_mrad", 1e3 * acfit.phase_at(frequency, tap / out, TARGET))
    figure("tap_ratio", float(np.interp(TARGET, frequency, np.abs(tap / out))))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"ac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    cost_figures()
