"""The filter's f0 against the code, by AC, and the search for the code nearest a target."""

import math
import os

from . import acfit, rawfile
from .bench import BenchError, code_alters, code_bits, core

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


def bit_path(rising, vdd):
    """Levels that one code bit passes through between two operating points of the chain.

    The dac_switch's input stage turns near 0.51 vdd. A falling bit converges when it jumps across
    that and lands 50 mV or more beyond it, while a rising bit that jumps leaves Newton's method
    without a solution, so it crosses in 1 mV steps."""
    if rising:
        return [0.45 * vdd, *(vdd * (0.49 + 0.05 * step / 50) for step in range(51)), 0.6 * vdd, vdd]
    return [0.7 * vdd, 0.3 * vdd, 0.0]


def chained_operating_points(run, name, codes):
    """Node voltages at every code as .nodeset lines, each code reached from the last one's solution.

    From scratch, each operating point needs about 1,400 iterations of gmin stepping. Here only the
    first does: the codes follow a Gray sequence, one bit at a time, and each point of a paused dc
    sweep of an unconnected source starts from the one before, internal device nodes included."""
    order = [index ^ (index >> 1) for index in range(64)]
    control = [*code_alters(order[0], run.vdd), "stop after 1", "dc vpause 0 1 1e-4", f"wrnodev {name}_{order[0]}.ns"]
    for before, after in zip(order, order[1:]):
        bit = (before ^ after).bit_length() - 1
        for level in bit_path(after >> bit & 1, run.vdd):
            control += [f"alter vb{bit} dc = {level:.6g}", "step"]
        control.append(f"wrnodev {name}_{after}.ns")
    circuit = [*core(run.vdd, code=order[0], rsrc=source_resistance()), "vpause pause 0 0", "rpause pause 0 1meg"]
    for stale in run.folder.glob(f"{name}_*.ns"):
        stale.unlink()
    run.simulate(name, circuit, control)
    nodesets = {}
    for code in codes:
        path = run.folder / f"{name}_{code}.ns"
        if not path.is_file():
            raise BenchError(f"{name}: no operating point written for code {code}")
        lines = [line.replace(".ic ", ".nodeset ", 1) for line in path.read_text().splitlines() if line.startswith(".ic ")]
        if not lines:
            raise BenchError(f"{path} holds no node voltage")
        nodesets[code] = lines
    return nodesets


def sweep_chained(run, name, codes, points_per_decade=100):
    """The same as sweep, with each code's operating point started from the chain's solution.

    Each code has its own deck, since nodesets are read with the netlist, and each converges by
    plain Newton in a few iterations."""
    nodesets = chained_operating_points(run, f"{name}_chain", codes)
    responses = {}
    for code in codes:
        circuit = [line for line in core(run.vdd, code=code, rsrc=source_resistance()) if not line.startswith(".nodeset")]
        deck = f"{name}_{code}"
        run.simulate(deck, [*circuit, *nodesets[code]], [f"ac dec {points_per_decade} 8k 200k", f"write {deck}.raw v(out) {TAP}"])
        plot = rawfile.last(run.folder / f"{deck}.raw", "AC")
        responses[code] = (plot["frequency"].real, plot["v(out)"], plot[TAP])
    return responses

