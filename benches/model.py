#!/usr/bin/env python3
"""Parameters of the real-number model from block simulations at this corner, the model against the
whole filter at codes 0, 32 and 63, and the model's calibration with the real logic."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from diptune_meas import acfit, rawfile, tuning
from diptune_meas.bench import (ROOT, SWITCHING_STEP, BenchError, Run, code_alters, code_bits, core, cost_figures,
                                 figure, rising_edges)

FREQUENCY = 38e3
OMEGA = 2 * math.pi * FREQUENCY
GM_CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
DAC_CODES = [0, 1, 2, 4, 8, 16, 32, 63]
COMPARED_CODES = [0, 32, 63]
MODEL_SOURCES = ["model/diptune_model.sv", "rtl/diptune_cal.sv", "model/tb_model_sweep.sv"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(text, names):
    """Values of 'name = number' lines in an ngspice log, every name required."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
        if not found:
            raise BenchError(f"no value of {name} in the log")
        values[name] = float(found[-1])
    return values


def code_sources(code, vdd):
    return [f"vb{bit} b{bit} 0 dc {vdd * level}" for bit, level in zip(range(5, -1, -1), code_bits(code))]


def references(vdd, held=("icomp", "ilad", "iserv1", "iserv2")):
    """iref, the bias mirrors and the mid-rail reference as in diptune_core, with the unused mirror outputs held at mid."""
    mid = 0.46 * vdd
    return [
        "vvdd vdd 0 {vdd}",
        "iiref 0 iref dc 1u",
        "rref iref 0 100meg",
        "xbias vdd 0 iref ipre1 idac1 ipre2 idac2 icomp ilad vcm idiv iserv1 iserv2 pg bias",
        f"vset set 0 dc {mid:.4g}",
        "xvcm vdd 0 set mid idiv vcm vcm_gen",
        *(f"vhold{name} {name} 0 dc {mid:.4g}" for name in held),
    ]


# gm against the code and the ports' admittances of both otas, inputs and outputs held at vcm
def ota_block(run):
    circuit = [*references(run.vdd, held=["ilad"]), *code_sources(32, run.vdd)]
    # ota1 senses out on its inverting input and ota2 node a on its non-inverting one, so each is
    # driven on that input alone, as in the filter, and a common-mode share of gm counts as it does there
    drive = {1: ("ac 0", "ac 1 180"), 2: ("ac 1", "ac 0")}
    for index in (1, 2):
        circuit += [
            f"vin{index}p in{index}p vcm dc 0 {drive[index][0]}",
            f"vin{index}n in{index}n vcm dc 0 {drive[index][1]}",
            f"vout{index} out{index} vcm dc 0 ac 0",
            f"xota{index} vdd 0 in{index}p in{index}n out{index} ipre{index} idac{index} b5 b4 b3 b2 b1 b0 ota",
        ]
    # out2 stands for out and out1 for node a, each with the blocks that sense it in the filter
    mid = 0.46 * run.vdd
    circuit += [
        "xcomp vdd 0 out2 0 icomp comp_out 0 comparator",
        "ccomp comp_out 0 5f",
        "xservo1 vdd 0 mid out2 iserv1 sout drive1 servo",
        "xservo2 vdd 0 mid out1 iserv2 seta drive2 servo",
        "xovl vdd 0 out2 pg 0 0 mid sout seta drive1 drive2 join joinb overload_detector",
        f"vsout sout 0 dc {mid:.4g}",
        f"vseta seta 0 dc {mid:.4g}",
    ]
    currents = "i(vout1) i(vout2) i(vin1p) i(vin1n) i(vin2p) i(vin2n)"
    control = ["set appendwrite"]
    for code in GM_CODES:
        control += [*code_alters(code, run.vdd), "ac lin 1 38k 38k", f"write ota_block_gm.raw {currents}"]
    control += [*code_alters(32, run.vdd), "alter vin1n acmag=0", "alter vin2p acmag=0",
                "alter vout1 acmag=1", "alter vout2 acmag=1", "ac lin 1 38k 38k", f"write ota_block_out.raw {currents}",
                "alter vout1 acmag=0", "alter vout2 acmag=0", "alter vin1p acmag=1", "alter vin2p acmag=1",
                "ac lin 1 38k 38k", f"write ota_block_inp.raw {currents}",
                "alter vin1p acmag=0", "alter vin2p acmag=0", "alter vin1n acmag=1", "alter vin1n acphase=0", "alter vin2n acmag=1",
                "ac lin 1 38k 38k", f"write ota_block_inn.raw {currents}",
                "op", "let tail_v = v(xota1.tail)", "let dump_v = v(xota1.dump)", "print tail_v", "print dump_v"]
    text = run.simulate("ota_block", circuit, control)
    voltages = printed(text, ["tail_v", "dump_v"])

    plots = [plot for plot in rawfile.read(run.folder / "ota_block_gm.raw") if plot.name.lower().startswith("ac")]
    if len(plots) != len(GM_CODES):
        raise BenchError(f"ota_block: {len(plots)} AC plots for {len(GM_CODES)} codes")
    # each ota drives its gm current into its output source
    gm = {code: [complex(plot[f"i(vout{index})"][0]) for index in (1, 2)] for code, plot in zip(GM_CODES, plots)}
    output = rawfile.last(run.folder / "ota_block_out.raw", "AC")
    noninverting = rawfile.last(run.folder / "ota_block_inp.raw", "AC")
    inverting = rawfile.last(run.folder / "ota_block_inn.raw", "AC")
    admittance = {index: -complex(output[f"i(vout{index})"][0]) for index in (1, 2)}
    return {
        "gm": gm,
        "go": [admittance[index].real for index in (1, 2)],
        "co": [admittance[index].imag / OMEGA for index in (1, 2)],
        "cin_p": [-complex(noninverting[f"i(vin{index}p)"][0]).imag / OMEGA for index in (1, 2)],
        "cin_n": [-complex(inverting[f"i(vin{index}n)"][0]).imag / OMEGA for index in (1, 2)],
        "tail_v": voltages["tail_v"],
        "dump_v": voltages["dump_v"],
    }


# the tail dac alone, with the tail and dump nodes held where the ota puts them
def dac_block(run, tail_v, dump_v):
    circuit = [*references(run.vdd), *code_sources(0, run.vdd),
               f"vtail tail 0 dc {tail_v:.6g}", f"vdump dump 0 dc {dump_v:.6g}",
               "xswitch vdd 0 b5 b4 b3 b2 b1 b0 tail dump dbase d5 d4 d3 d2 d1 d0 dac_switch",
               "xarray 0 idac1 dbase d5 d4 d3 d2 d1 d0 dac_array",
               "xota2 vdd 0 vcm vcm vcm ipre2 idac2 b5 b4 b3 b2 b1 b0 ota"]
    control = []
    for code in DAC_CODES:
        control += [*code_alters(code, run.vdd), "op", f"let tail_{code} = i(vtail)", f"print tail_{code}"]
    text = run.simulate("dac_block", circuit, control)
    values = printed(text, [f"tail_{code}" for code in DAC_CODES])
    return {code: values[f"tail_{code}"] for code in DAC_CODES}


def biquad_lines(prefixes):
    """Instance lines of the biquad whose names start with one of the prefixes, as they stand in the netlist."""
    lines = [line for line in (ROOT / "spice/biquad.sp").read_text().splitlines()
             if line.lower().startswith(tuple(prefixes))]
    if not lines:
        raise BenchError(f"no instance {' or '.join(prefixes)}* in the biquad")
    return lines


# c1, c2 and the compensated string as drawn in the biquad, with the next stage's load on out
def passives_block(run):
    load = [line for line in core(run.vdd) if line.startswith("cload ")]
    circuit = ["vvss vss 0 0", *biquad_lines(["xc1", "xc2", "xr2", "xr1", "xcc", "xcg"]), *load,
               f"vc1 c1p 0 dc 0 ac 1", "va a 0 dc 0",
               f"vout out 0 dc {0.46 * run.vdd:.4g} ac 1", f"vvcm vcm 0 dc {0.46 * run.vdd:.4g}"]
    control = ["ac lin 1 38k 38k", "write passives_block.raw i(vc1) i(vout) v(tap)",
               "alter vout dc=1", "alter vvcm dc=0", "op",
               "let string_ua = -1e6 * i(vout)", "let tap_v = v(tap)", "print string_ua", "print tap_v"]
    text = run.simulate("passives_block", circuit, control)
    values = printed(text, ["string_ua", "tap_v"])
    plot = rawfile.last(run.folder / "passives_block.raw", "AC")
    c1 = -complex(plot["i(vc1)"][0]).imag / OMEGA
    out = -complex(plot["i(vout)"][0])
    total = 1 / (values["string_ua"] * 1e-6)
    r1 = total * values["tap_v"]
    return {"c1": c1, "c_out": out.imag / OMEGA, "g_string": out.real, "r1": r1, "r2": total - r1}


# the project's comparator testbench, run on this corner's models and netlists
def comparator_block(run):
    body = [line for line in (ROOT / "benches/comparator.sp").read_text().splitlines()[1:]
            if not line.lower().startswith((".lib", ".include", ".param vdd", ".end"))]
    control_start = next(index for index, line in enumerate(body) if line.lower().startswith(".control"))
    circuit, control = body[:control_start], body[control_start + 1:]
    control = [line for line in control if not line.lower().startswith(".endc")]
    text = run.simulate("comparator_block", circuit, control)
    return printed(text, ["hyst_mv", "delay_ns"])


# the relay oscillation at code 32 from a settled operating point, kicked as the logic does
def oscillation_block(run, f0_code32):
    start, kick_end = 10e-6, 14e-6
    edge = 5e-9
    level = f"pwl(0 0 {start:.9g} 0 {start + edge:.9g} {run.vdd:.4g})"
    kick = f"pwl(0 0 {start:.9g} 0 {start + edge:.9g} {run.vdd:.4g} {kick_end:.9g} {run.vdd:.4g} {kick_end + edge:.9g} 0)"
    settle, counted = 6, 8
    stop = kick_end + (settle + counted + 1.5) / f0_code32
    circuit = core(run.vdd, code=32, rsrc=tuning.source_resistance(), osc_en=level, kick=kick, comp_en=level)
    saved = "v(out) v(comp_out)"
    control = [f"save {saved}", f"tran 0.2u {stop:.6g} 0 {SWITCHING_STEP}", f"write oscillation_block.raw {saved}"]
    run.simulate("oscillation_block", circuit, control)
    plot = rawfile.last(run.folder / "oscillation_block.raw", "Transient")
    time, out, comparator = plot["time"], plot["v(out)"], plot["v(comp_out)"]
    edges = [edge_time for edge_time in rising_edges(time, comparator, run.vdd / 2) if edge_time > kick_end]
    if len(edges) < settle + counted + 1:
        raise BenchError(f"oscillation_block: {len(edges)} comparator edges after the kick, {settle + counted + 1} needed")
    window = edges[settle:settle + counted + 1]
    frequency = counted / (window[-1] - window[0])
    inside = (time >= window[0]) & (time <= window[-1])
    return {
        "offset_pct": 100 * (frequency - f0_code32) / f0_code32,
        "amplitude_mv": 1e3 * (np.max(out[inside]) - np.min(out[inside])) / 2,
        "first_edge_us": 1e6 * (edges[0] - kick_end),
    }


def parameters(ota, dac, passives, comparator, oscillation):
    """The model's parameters, in the units of their names."""
    units = {code: 32 * current / dac[0] for code, current in dac.items()}
    bits = [units[1 << bit] - 32 for bit in range(6)]

    def tail_units(code):
        return 32 + sum(bits[bit] for bit in range(6) if code >> bit & 1)

    gm = {code: math.sqrt(abs(pair[0]) * abs(pair[1])) for code, pair in ota["gm"].items()}
    slope, intercept = np.polyfit([tail_units(code) - 64 for code in GM_CODES], [gm[code] / tail_units(code) for code in GM_CODES], 1)
    phase = np.mean([np.angle(pair) for pair in ota["gm"][32]])
    values = {
        "BASE_UNITS": 32.0,
        **{f"BIT{bit}_UNITS": bits[bit] for bit in range(6)},
        "UNIT_NA": -1e9 * dac[0] / 32,
        "GM_UNIT_NS": 1e9 * intercept,
        "GM_BOW": -slope / intercept,
        "GM_PHASE_MRAD": 1e3 * phase,
        "C1_PF": 1e12 * (passives["c1"] + ota["co"][0] + ota["cin_p"][1]),
        "C2_PF": 1e12 * (passives["c_out"] + ota["co"][1] + ota["cin_n"][0]),
        "R1_MOHM": 1e-6 * passives["r1"],
        "R2_MOHM": 1e-6 * passives["r2"],
        "GO_NS": 1e9 * np.mean(ota["go"]),
        "OSC_OFFSET_PCT": oscillation["offset_pct"],
        "OSC_AMPLITUDE_MV": oscillation["amplitude_mv"],
        "COMP_DELAY_NS": comparator["delay_ns"],
        "COMP_HYST_MV": comparator["hyst_mv"],
        "FIRST_EDGE_US": oscillation["first_edge_us"],
    }
    superposition = 100 * (units[63] - tail_units(63)) / units[63]
    return values, superposition


UNITS = {"BASE_UNITS": "units", "UNIT_NA": "nA", "GM_UNIT_NS": "nS per unit at 64 units", "GM_BOW": "per unit",
         "GM_PHASE_MRAD": "mrad, lead positive", "C1_PF": "pF at node a", "C2_PF": "pF at out",
         "R1_MOHM": "MOhm", "R2_MOHM": "MOhm", "GO_NS": "nS at each ota output besides the string",
         "OSC_OFFSET_PCT": "% against the small-signal f0 at code 32", "OSC_AMPLITUDE_MV": "mV at code 32",
         "COMP_DELAY_NS": "ns", "COMP_HYST_MV": "mV", "FIRST_EDGE_US": "us from the end of the kick"}


def write_corner(path, values):
    """The model's include file for this corner."""
    environment = os.environ
    condition = ", ".join(filter(None, [environment.get("SIGNOFF_PROCESS"), f"{environment.get('SIGNOFF_VDD')} V",
                                        f"{environment.get('SIGNOFF_TEMP')} C"]))
    lines = [f"// generated by benches/model.py from block simulations at {environment.get('SIGNOFF_CORNER', 'an unnamed corner')}"
             f" ({condition})"]
    for name, value in values.items():
        unit = UNITS.get(name, "units" if name.startswith("BIT") else "")
        lines.append(f"localparam real {name} = {value:.6g};  // {unit}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


SWEEP_FIGURES = ["model_f0_code0_hz", "model_f0_code32_hz", "model_f0_code63_hz", "nominal_code", "nominal_error_pct",
                 "nominal_time_ms", "cal_error_pct", "cal_time_ms", "calibrations", "cal_faults"]


# the model with the real logic, compiled for this corner's include file
def model_sweep(run, corner_folder):
    build = run.folder / "sweep_obj"
    shutil.rmtree(build, ignore_errors=True)
    # the logic's clock gate is the kit's cell, whose Verilog model carries specify blocks that Verilator ignores
    cells = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    library = [argument for name in ("sg13g2_udp.v", "sg13g2_stdcell.v") for argument in ("-v", str(cells / name))]
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-SPECIFYIGN", "--top-module", "tb_model_sweep",
               "-Mdir", str(build), f"-I{corner_folder}", *(str(ROOT / source) for source in MODEL_SOURCES), *library]
    with open(run.folder / "sweep_build.log", "w") as handle:
        built = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if built.returncode != 0:
        raise BenchError(f"verilator failed on the sweep bench (see {run.folder / 'sweep_build.log'})")
    done = subprocess.run([str(build / "Vtb_model_sweep"), "+verilator+quiet"], capture_output=True, text=True, timeout=600)
    (run.folder / "sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not re.search(r"(?m)^sweep done$", done.stdout):
        raise BenchError(f"the sweep bench stopped early (see {run.folder / 'sweep.log'})")
    return printed(done.stdout, SWEEP_FIGURES)


def main():
    run = Run()

    # the whole filter on transistors
    sweep = tuning.sweep(run, "ac_codes", COMPARED_CODES, 400)
    f0 = {code: acfit.fit(frequency, out)["f0"] for code, (frequency, out, _) in sweep.items()}

    # block simulations
    ota = ota_block(run)
    dac = dac_block(run, ota["tail_v"], ota["dump_v"])
    passives = passives_block(run)
    comparator = comparator_block(run)
    oscillation = oscillation_block(run, f0[32])
    values, superposition = parameters(ota, dac, passives, comparator, oscillation)
    for name, value in values.items():
        figure(name.lower(), value)
    figure("dac_superposition_pct", superposition)

    # the model
    corner_folder = run.folder / "corner"
    write_corner(corner_folder / "diptune_corner.svh", values)
    model = model_sweep(run, corner_folder)
    for code in COMPARED_CODES:
        figure(f"f0_code{code}_khz", f0[code] / 1e3)
        figure(f"model_f0_code{code}_khz", model[f"model_f0_code{code}_hz"] / 1e3)
        figure(f"f0_error_code{code}_pct", 100 * (model[f"model_f0_code{code}_hz"] - f0[code]) / f0[code])
    for name in SWEEP_FIGURES[3:]:
        figure(name, model[name])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    cost_figures()
