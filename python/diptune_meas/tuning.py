"""The filter's f0 against the code, by AC, and the search for the code nearest a target."""

import math
import os

from . import acfit, rawfile
from .bench import BenchError, code_alters, core

TAP = "v(xdut.xfilter.tap)"


def source_resistance():
    return float(os.environ.get("SIGNOFF_RSRC", "1000"))


def sweep(run, name, codes, points_per_decade=100):
    """Response of out and of the damping tap to the source, one AC sweep per code."""
    control = ["set appendwrite"]
    for code in codes:
        control += code_alters(code, run.vdd)
        control += [f"ac dec {points_per_decade} 8k 200k", f"write {name}.raw v(out) {TAP}"]
    run.simulate(name, core(run.vdd, rsrc=source_resistance()), control)
    plots = [plot for plot in rawfile.read(run.folder / f"{name}.raw") if plot.name.lower().startswith("ac")]
    if len(plots) != len(codes):
        raise BenchError(f"{name}: {len(plots)} AC plots for {len(codes)} codes")
    return {code: (plot["frequency"].real, plot["v(out)"], plot[TAP]) for code, plot in zip(codes, plots)}


def search(run, target, widen=6):
    """f0 at codes 0 and 63, the code whose f0 is nearest the target, its fit and its response.

    The guess from codes 0 and 63 misses when Gm bows with the code, so the trial codes are
    extended one at a time towards the target until the target lies between two of them."""
    ends = sweep(run, "ac_ends", [0, 63])
    f0 = {code: acfit.fit(frequency, out)["f0"] for code, (frequency, out, _) in ends.items()}
    # f0 lies about one code above the chord from code 0 to 63 near the middle at every corner,
    # so the first bracket is the chord's guess and the code below it
    step = (f0[63] - f0[0]) / 63
    below = math.floor((target - f0[0]) / step) - 1 if step > 0 else 32
    below = min(62, max(0, below))
    codes = [below, below + 1]
    near = sweep(run, "ac_near", codes, 400)
    fits = {code: acfit.fit(frequency, out) for code, (frequency, out, _) in near.items()}
    for extra in range(widen + 1):
        low, high = codes[0], codes[-1]
        if fits[low]["f0"] > target and low > 0:
            code = low - 1
        elif fits[high]["f0"] < target and high < 63:
            code = high + 1
        else:
            break
        if extra == widen:
            raise BenchError(f"no two codes within {widen} of the first guess bracket {target:g} Hz")
        near.update(sweep(run, f"ac_near{extra + 1}", [code], 400))
        fits[code] = acfit.fit(*near[code][:2])
        codes = sorted(codes + [code])
    chosen = codes[acfit.nearest([fits[code]["f0"] for code in codes], target)]
    return f0, chosen, fits[chosen], near[chosen]


def f0_at(run, name, code):
    frequency, out, _ = sweep(run, name, [code], 400)[code]
    return acfit.fit(frequency, out)["f0"]
