"""The filter's f0 against the code, by AC, and the search for the code nearest a target."""

import math
import os

from . import acfit, rawfile
from .bench import BenchError, code_alters, code_bits, core

TAP = "v(xdut.xfilter.tap)"


def source_resistance():
    return float(os.environ.get("SIGNOFF_RSRC", "1000"))


def sweep(run, name, codes, points_per_decade=100):
    """Response of out and of the damping tap to the source, one AC analysis per code.

    Each code's operating point starts from the chain's solution (chained_nodesets), because some
    codes of some mismatch samples have none that gmin or source stepping finds from scratch."""
    nodesets = chained_nodesets(run, f"{name}_chain", codes)
    responses = {}
    for code in codes:
        deck = f"{name}_{code}"
        run.simulate(deck, [*core(run.vdd, code=code, rsrc=source_resistance(), nodesets=False), *nodesets[code]],
                     [f"ac dec {points_per_decade} 8k 200k", f"write {deck}.raw v(out) {TAP}"])
        plot = rawfile.last(run.folder / f"{deck}.raw", "AC")
        responses[code] = (plot["frequency"].real, plot["v(out)"], plot[TAP])
    return responses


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
    """Levels that one code bit passes through between two operating points of a chain.

    The dac_switch's input stage turns near 0.51 vdd. A falling bit converges when it jumps across
    that and lands 50 mV or more beyond it, while a rising bit that jumps leaves Newton's method
    without a solution, so it crosses in 1 mV steps."""
    if rising:
        return [0.45 * vdd, *(vdd * (0.49 + 0.05 * step / 50) for step in range(51)), 0.6 * vdd, vdd]
    return [0.7 * vdd, 0.3 * vdd, 0.0]


def bit_walk(start, codes):
    """Codes from start to each of codes in turn, one bit apart, falling bits first."""
    path = [start]
    for code in codes:
        current = path[-1]
        for bit in sorted(range(6), key=lambda bit: not current >> bit & 1):
            if (current ^ code) >> bit & 1:
                current ^= 1 << bit
                path.append(current)
    return path


def chained_nodesets(run, name, codes, start=32):
    """Node voltages at each code as .nodeset lines, each code reached from the one before.

    From scratch, an operating point takes about 1,400 iterations of gmin stepping, and at code 0 of
    one mismatch sample at slow_cold neither gmin nor source stepping converges. Only the point at
    the start code (the reset code) is found from scratch here. A paused dc sweep of an unconnected
    source keeps its whole solution from one point to the next, internal device nodes included, so
    each step of the walk, one bit at a time, starts from the last. ngspice rebuilds the circuit for
    every analysis, so the AC analyses take the chain's node voltages as nodesets, from which plain
    Newton converges in a few iterations."""
    path = bit_walk(start, codes)
    control = [*code_alters(start, run.vdd), "stop after 1", "dc vpause 0 1 1e-4"]
    wanted = list(codes)
    if wanted and wanted[0] == start:
        control.append(f"wrnodev {name}_{wanted.pop(0)}.ns")
    for before, after in zip(path, path[1:]):
        bit = (before ^ after).bit_length() - 1
        for level in bit_path(after >> bit & 1, run.vdd):
            control += [f"alter vb{bit} dc = {level:.6g}", "step"]
        if wanted and after == wanted[0]:
            control.append(f"wrnodev {name}_{wanted.pop(0)}.ns")
    circuit = [*core(run.vdd, code=start, rsrc=source_resistance()), "vpause pause 0 0", "rpause pause 0 1meg"]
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
