#!/usr/bin/env python3
"""Third harmonic at 20 mV peak input at 38 kHz, filter at the code nearest 38.0 kHz."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from diptune_meas import hd3, rawfile, tuning
from diptune_meas.bench import BenchError, Run, cost_figures, core, figure

TARGET = 38.0e3
SETTLE = 0.84e-3
PERIODS = 10


def main():
    run = Run()
    _, code, _, _ = tuning.search(run, TARGET)
    stop = SETTLE + PERIODS / TARGET
    circuit = [*core(run.vdd, code=code, rsrc=tuning.source_resistance(), inp_tran=f"sin(0.6 20m {TARGET:g})", nodesets=False),
               *tuning.chained_nodesets(run, "hd3_chain", [code])[code]]
    run.simulate("hd3", circuit, [f"tran 0.2u {stop:.6g} 0 0.2u", "write hd3.raw v(out)"])
    plot = rawfile.last(run.folder / "hd3.raw", "Transient")
    figure("code_38k", code)
    figure("hd3_dbc", hd3.hd3_dbc(plot["time"], plot["v(out)"], TARGET, PERIODS))
    figure("out_peak_mv", 1e3 * hd3.harmonics(plot["time"], plot["v(out)"], TARGET, PERIODS)[1])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"hd3 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    cost_figures()
