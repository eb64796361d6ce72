#!/usr/bin/env python3
"""Recovery of OUT after an input overload, filter at the code nearest 38.0 kHz.

A burst of whole periods (or a step) on the source, then silence. The run stops once OUT has
stayed within 1 mV of its DC before the burst for 100 us, or 1 ms after the burst. With the
parameter sweep set (--at sweep=1) the bench runs the burst list of make overload-sweep
after one code search and prints one line of figures per burst."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from diptune_meas import rawfile, tuning
from diptune_meas.bench import BenchError, Run, core, cost_figures, figure

TARGET = 38.0e3
QUIET = 40e-6
REFERENCE = 20e-6
DURATION = 300e-6
AMPLITUDE = 0.45
BAND = 1e-3
SETTLED = 100e-6
WATCH = 1e-3
CHECK = 20e-6
# the detector's comparators and one-shot switch during the burst, and a step across such an edge
# that fails ends the run with 'timestep too small' (SWITCHING_STEP): 0.2 us did at typ, and 50 ns
# did in two mismatch samples at slow_cold once their operating points came from the chain
STEP = "20n"
SOURCE_DC = 0.6
FREEZE = "xdut.xovl.frz"

# the cycle's own frequency before the fix, as a fraction of the small-signal f0 at the
# code nearest 38 kHz (35.9 kHz against 37.88 kHz at slow_cold, code 47)
CYCLE_RATIO = 0.948
SWEEP_MV = [20, 100, 450]


def source(kind, amplitude, frequency, start):
    """Source lines and the end of the burst; the sine is cancelled by its own copy after whole periods."""
    if kind == "step":
        edge = 1e-9
        return [f"vsrc src 0 dc {SOURCE_DC} ac 1 pwl(0 {SOURCE_DC} {start:.9g} {SOURCE_DC} {start + edge:.9g} {SOURCE_DC + amplitude:.6g})"], start
    periods = max(1, round(DURATION * frequency))
    end = start + periods / frequency
    return [f"vsrc srcb 0 dc {SOURCE_DC} ac 1 sin({SOURCE_DC} {amplitude:.6g} {frequency:.9g} {start:.9g})",
            f"vstop src srcb dc 0 sin(0 {-amplitude:.6g} {frequency:.9g} {end:.9g})"], end


def transient(run, name, code, kind, amplitude, frequency):
    """One burst and the silence after it: OUT's time, its deviation from the DC before, and the burst's end."""
    lines = [line for line in core(run.vdd, code=code, rsrc=tuning.source_resistance(), nodesets=False) if not line.startswith("vsrc ")]
    lines += tuning.chained_nodesets(run, f"{name}_chain", [code])[code]
    burst, end = source(kind, amplitude, frequency, QUIET)
    stop = end + WATCH

    # checked every 20 us after the burst; the run ends once the last 100 us lie inside the band with
    # the servos no longer frozen, so that their release is seen too, at the end of the watch, or when
    # a resume makes no progress (an aborted run, which the log shows)
    control = [
        f"save v(out) v({FREEZE})",
        f"stop when time > {end + SETTLED:.9g}",
        f"tran 0.2u {stop:.9g} 0 {STEP}",
        f"meas tran dcbefore avg v(out) from={QUIET - REFERENCE:.9g} to={QUIET:.9g}",
        f"let mark = {end + SETTLED:.9g}",
        "let more = 1",
        "let previous = 0",
        "while more = 1",
        "  let tnow = time[length(time) - 1]",
        f"  let late = time gt (tnow - {SETTLED:.9g})",
        "  let worst = vecmax(abs(v(out) - dcbefore) * late)",
        f"  let frozen = vecmax(v({FREEZE}) * late)",
        f"  if worst < {BAND:.9g} and frozen < {run.vdd / 2:.4g}",
        "    let more = 0",
        f"  end",
        f"  if tnow > {stop - 1e-9:.9g}",
        "    let more = 0",
        "  end",
        "  if tnow <= previous",
        "    let more = 0",
        "  end",
        "  if more = 1",
        "    let previous = tnow",
        f"    let mark = mark + {CHECK:.9g}",
        "    delete all",
        f"    if mark < {stop:.9g}",
        "      stop when time > $&mark",
        "    end",
        "    resume",
        "  end",
        "end",
        f"write {name}.raw v(out)",
    ]
    run.simulate(name, lines + burst, control)
    plot = rawfile.last(run.folder / f"{name}.raw", "Transient")
    time, out = plot["time"], plot["v(out)"]
    before = (time >= QUIET - REFERENCE) & (time <= QUIET)
    if np.count_nonzero(before) < 5:
        raise BenchError(f"{name}: too few points before the burst")
    return time, out - np.mean(out[before]), end


def recovery(time, deviation, end):
    """Time after the burst's end from which OUT stays in the band, and its deviation at the end of the run."""
    after = time >= end
    if time[-1] < end + SETTLED - 1e-9:
        raise BenchError(f"the run ended at {time[-1] * 1e6:.1f} us, before the burst's end and the settling check")
    outside = np.nonzero(after & (np.abs(deviation) > BAND))[0]
    last = time[outside[-1]] if len(outside) else end
    return (last - end) * 1e6, deviation[-1] * 1e3


def single(run, code, f0):
    # burst_khz 0 gives the step; without it the burst runs at the cycle's own frequency
    given = os.environ.get("SIGNOFF_BURST_KHZ")
    frequency = float(given) * 1e3 if given else CYCLE_RATIO * f0
    kind = "step" if frequency == 0 else "burst"
    amplitude = float(os.environ.get("SIGNOFF_AMPLITUDE", AMPLITUDE))
    time, deviation, end = transient(run, "overload", code, kind, amplitude, frequency)
    recovered_us, left_mv = recovery(time, deviation, end)
    figure("code_38k", code)
    figure("burst_khz", frequency / 1e3)
    figure("out_swing_mv", 1e3 * np.max(np.abs(deviation[(time > QUIET) & (time < end + 100e-6)])))
    figure("recovery_us", recovered_us)
    figure("recovery_mv", left_mv)


def sweep(run, code, f0):
    """Every burst of the record, one transient each, and for each frequency the largest burst up to which all recover."""
    bursts = [("carrier", TARGET, mv) for mv in SWEEP_MV] + [("cycle", CYCLE_RATIO * f0, mv) for mv in SWEEP_MV]
    bursts += [("step", 0.0, 450), ("step", 0.0, -450)]
    largest = {"carrier": 0, "cycle": 0}
    failed = set()
    worst = 0.0
    for kind, frequency, millivolts in bursts:
        name = f"overload_{kind}_{millivolts}".replace("-", "m")
        time, deviation, end = transient(run, name, code, "step" if kind == "step" else "burst", millivolts * 1e-3, frequency)
        recovered_us, left_mv = recovery(time, deviation, end)
        swing = 1e3 * np.max(np.abs(deviation[(time > QUIET) & (time < end + 100e-6)]))
        met = recovered_us <= WATCH * 1e6 and abs(left_mv) <= BAND * 1e3
        print(f"burst {kind} {frequency / 1e3:.3f} kHz {millivolts} mV: out_swing_mv = {swing:.1f}, "
              f"recovery_us = {recovered_us:.1f}, recovery_mv = {left_mv:.3f}, {'recovers' if met else 'does not recover'}", flush=True)
        worst = max(worst, recovered_us)
        if not met:
            failed.add(kind)
        elif kind in largest and kind not in failed:
            largest[kind] = millivolts
    figure("code_38k", code)
    figure("cycle_khz", CYCLE_RATIO * f0 / 1e3)
    figure("largest_recovering_carrier_mv", largest["carrier"])
    figure("largest_recovering_cycle_mv", largest["cycle"])
    figure("steps_recovering", 2 - int("step" in failed))
    figure("sweep_worst_recovery_us", worst)


def main():
    run = Run()
    _, code, fit, _ = tuning.search(run, TARGET)
    if os.environ.get("SIGNOFF_SWEEP", "0") not in ("", "0"):
        sweep(run, code, fit["f0"])
    else:
        single(run, code, fit["f0"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"overload bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    cost_figures()
