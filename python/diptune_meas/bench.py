"""Shared parts of the command benches: the run folder, the circuit around diptune and ngspice itself."""

import os
import re
import resource
import sys
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LEVELS = ["spice/ota.sp", "spice/biquad.sp", "spice/diptune_core.sp", "spice/diptune.sp"]
COSIM = ROOT / "build" / "diptune_cal_cosim.so"
RESET_RELEASE = 5e-6
STDCELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# ngspice restarts the kit's OSDI devices from the rejected Newton iterate after a step is
# cut, so one failed step across a comparator edge ends the run with 'timestep too small';
# a 50 ns limit keeps every such step converging on its first attempt
SWITCHING_STEP = "50n"
# once a deck holds an XSPICE device (the logic and its bridges), ngspice lowers trtol from 7
# to 1 for the whole circuit, which added a quarter to the timepoints of the whole-circuit transients; the
# analog default is set back, since the step limit already holds the comparator edges
XSPICE_TRTOL = "set xtrtol=7"
# when Newton, gmin and source stepping all fail, ngspice takes a 10 us transient from rest as
# the operating point, which leaves the servos where they started, so that counts as a failure
ERRORS = re.compile(r"(?im)^(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*transient op started.*|"
                    r".*no such vector.*|.*could not find.*|.*unknown subckt.*|.*can't find.*)$")


class BenchError(RuntimeError):
    pass


def figure(name, value):
    """One figure in the form the sign-off tool reads."""
    print(f"{name} = {value:.6g}", flush=True)


def cost_figures():
    """CPU minutes of this process and of every simulator it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_minutes", (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60)


class Run:
    """One run at one corner, in the folder that the sign-off tool gives."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)} (run the bench through signoff)")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")

    def includes(self):
        cells = Path(os.environ.get("PDK_ROOT", "")) / STDCELLS
        if not cells.is_file():
            raise BenchError(f"{cells} is missing (PDK_ROOT not set?)")
        return [f'.include "{self.header}"', f'.include "{self.netlist}"', f'.include "{cells}"',
                *(f'.include "{ROOT / level}"' for level in LEVELS)]

    # the simulator options come with the header, from the configuration's [spice] options
    def simulate(self, name, circuit, control):
        """Writes NAME.sp, runs ngspice on it in the run folder and returns the log."""
        text, failure = self._run(name, circuit, control)
        if failure is not None:
            raise BenchError(failure)
        return text

    def _run(self, name, circuit, control):
        deck = self.folder / f"{name}.sp"
        lines = [f"diptune {name}", *self.includes(), *circuit, ".control", XSPICE_TRTOL, *control, ".endc", ".end"]
        deck.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        for stale in self.folder.glob(f"{name}*.raw"):
            stale.unlink()
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        found = ERRORS.findall(text)
        if done.returncode != 0 or found:
            return text, f"ngspice failed on {deck}: {found[0] if found else 'exit ' + str(done.returncode)} (see {log})"
        return text, None


def code_bits(code):
    if not 0 <= code <= 63:
        raise BenchError(f"code {code} is outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(5, -1, -1)]


def code_alters(code, vdd):
    """Control lines that set the static code sources vb5 to vb0."""
    return [f"alter vb{bit} dc = {vdd * level}" for bit, level in zip(range(5, -1, -1), code_bits(code))]


def starting_guesses(vdd, prefix):
    """Starting guesses for the operating point: the filter's integrating nodes and the tap sit near mid-rail.

    Without them Newton's method found no operating point at some codes and mismatch samples,
    because node A has no DC path but its loops. The servo nodes get none, since each sits
    off mid by what its servo nulls: a sample at slow_cold found no operating point while
    OTA1's reference (vref) and servo 1's output (sout) were held at mid, and another while
    servo 2's output (seta) and its low-passed copy (set) were (design failures, DC servos)."""
    mid = 0.46 * vdd
    nodes = ["out", "vcm", f"{prefix}.xfilter.a", f"{prefix}.xfilter.tap"]
    return [".nodeset " + " ".join(f"v({node})={mid:.4g}" for node in nodes)]


def core(vdd, code=32, rsrc=1000.0, inp_ac=1.0, inp_tran="", osc_en="0", kick="0", comp_en="0", nodesets=True):
    """diptune_core with its reference current, input source and load; the mode pins take a source's value text.

    Without nodesets the deck takes a whole set of them from the caller (tuning.chained_nodesets)."""
    lines = [
        "vvdd vdd 0 {vdd}",
        "* reference current, with the output resistance of a cascoded source",
        "iiref 0 iref dc 1u",
        "rref iref 0 100meg",
        "cref iref 0 0.5p",
        "* input from the preamplifier through its source resistance",
        f"vsrc src 0 dc 0.6 ac {inp_ac} {inp_tran}",
        f"rsrc src inp {rsrc}",
        "* next stage and logic input loads",
        "cload out 0 1p",
        "ccomp comp_out 0 5f",
        "vhold hold 0 0",
        f"vosc osc_en 0 {osc_en}",
        f"vkick kick 0 {kick}",
        f"vcompen comp_en 0 {comp_en}",
        *(f"vb{bit} b{bit} 0 dc {vdd * level}" for bit, level in zip(range(5, -1, -1), code_bits(code))),
        "xdut vdd 0 iref inp out vcm hold osc_en kick comp_en comp_out b5 b4 b3 b2 b1 b0 diptune_core",
    ]
    return lines + (starting_guesses(vdd, "xdut") if nodesets else [])


def logic_models(vdd):
    """The logic library and its bridges, with the edges of a real output cell."""
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing (make logic)")
    return [
        f'.model cal_logic d_cosim(simulation="{COSIM}")',
        f".model cal_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g})",
        f".model cal_out dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise=100p t_fall=100p)",
    ]


def whole(vdd, target, cal_en_at, inp_tran="", rsrc=1000.0, powerup=False):
    """diptune with its logic, a 1 MHz clock, reset released at RESET_RELEASE and a rising cal_en.

    With powerup the supply and the source's DC rise from zero over the first 5 us, for a run
    from rest (tran with uic)."""
    bits = [(target >> bit) & 1 for bit in range(9, -1, -1)]
    if not 0 <= target < 1024:
        raise BenchError(f"target {target} does not fit 10 bits")
    edge = 5e-9
    supply = f"pwl(0 0 5u {vdd:.4g})" if powerup else "{vdd}"
    source = "vsrc src 0 pwl(0 0 5u 0.6)" if powerup else "vsrc src 0 dc 0.6"
    lines = [
        f"vvdd vdd 0 {supply}",
        "* reference current, with the output resistance of a cascoded source",
        "iiref 0 iref dc 1u",
        "rref iref 0 100meg",
        "cref iref 0 0.5p",
        "* input from the preamplifier through its source resistance",
        f"{inp_tran or source}",
        f"rsrc src inp {rsrc}",
        "* clock, reset and enable through driver resistance into the logic's input load",
        f"vclk clk_drive 0 pulse(0 {vdd} 0.5u {edge} {edge} {0.5e-6 - edge:.9g} 1u)",
        "rclk clk_drive clk 1k",
        "cclk clk 0 10f",
        f"vrst rst_drive 0 pwl(0 0 {RESET_RELEASE:.9g} 0 {RESET_RELEASE + edge:.9g} {vdd})",
        "rrst rst_drive rst_n 1k",
        "crst rst_n 0 10f",
        f"ven en_drive 0 pwl(0 0 {cal_en_at:.9g} 0 {cal_en_at + edge:.9g} {vdd})",
        "ren en_drive cal_en 1k",
        "cen cal_en 0 10f",
        *(f"vt{bit} t{bit} 0 dc {vdd * level}" for bit, level in zip(range(9, -1, -1), bits)),
        "* next stage and status loads",
        "cload out 0 1p",
        *(f"c{name} {name} 0 5f" for name in ("cal_done", "cal_range", "cal_fault", "code5", "code4", "code3", "code2", "code1", "code0")),
        "xdut vdd 0 iref inp out vcm clk rst_n cal_en t9 t8 t7 t6 t5 t4 t3 t2 t1 t0",
        "+ code5 code4 code3 code2 code1 code0 cal_done cal_range cal_fault diptune",
        *starting_guesses(vdd, "xdut.xcore"),
        *logic_models(vdd),
    ]
    return lines


def rising_edges(time, signal, level, hold=2e-6):
    """Times where the signal rises through the level, ignoring crossings closer than hold to the one before."""
    import numpy as np
    above = signal > level
    found = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in found:
        t = time[index] + (level - signal[index]) * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])
        if not edges or t - edges[-1] > hold:
            edges.append(float(t))
    return edges


def falling_edges(time, signal, level, hold=2e-6):
    return rising_edges(time, -signal, -level, hold)
