#!/usr/bin/env python3
"""The calibration logic through the kit's OpenROAD flow, timed at the slow and fast corners, with its
current in normal mode and the whole IP's current in normal mode at typ."""

import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "diptune_cal"
PLATFORM = "ihp-sg13g2"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"
DERATE_LATE = 1.05
DERATE_EARLY = 0.95
FLOW_SECONDS = 1800
STA_SECONDS = 300
SPICE_SECONDS = 900
ACTIVITY_SECONDS = 300

CLOCK_GATE = "sg13g2_lgcp_1"
GATE_INSTANCE = "clock_gate"
ACTIVITY_NS = 2.0e6
IDD_DECK = ROOT / "benches" / "idd.sp"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# one corner per session, as sign-off times it. The SDC sets the derate as well, and it is set
# again here so that the figures do not rest on the SDC
TIMING = """\
read_liberty {liberty}
read_verilog {results}/6_final.v
link_design {design}

set ::clock_tree_built 1
read_sdc {sdc}
read_spef {results}/6_final.spef
set_timing_derate -late {late}
set_timing_derate -early {early}

# annotation
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set text [sta::redirect_string_end]
puts $text
set loaded 0
foreach line [split $text "\\n"] {{
  set name [string trim $line]
  if {{$name eq "" || [string match "Found *" $name]}} continue
  set driver [get_pins -quiet $name]
  if {{![llength $driver]}} {{ set driver [get_ports -quiet $name] }}
  if {{![llength $driver]}} {{ incr loaded; continue }}
  set net [get_nets -quiet -of_objects $driver]
  if {{$net eq "NULL" || ![llength $net]}} continue
  if {{[llength [get_pins -quiet -of_objects $net -filter "direction == input"]]}} {{ incr loaded }}
}}
puts "loaded_unannotated = $loaded"

# constraints
sta::redirect_string_begin
check_setup -verbose
set text [sta::redirect_string_end]
puts $text
puts "setup_warnings = [regexp -all -line {{^Warning}} $text]"

# clock gate
puts "registers = [llength [all_registers]]"
puts "clocked_registers = [llength [all_registers -clock clk]]"
foreach kind {{max min}} {{
  set path [find_timing_paths -to [get_pins {gate}/GATE] -path_delay $kind]
  puts "gate_${{kind}}_slack_ns = [expr {{[llength $path] ? [get_property $path slack] : "none"}}]"
}}

puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_checks -to [get_pins {gate}/GATE] -path_delay max -digits 3
report_checks -to [get_pins {gate}/GATE] -path_delay min -digits 3
"""


class FlowError(RuntimeError):
    pass


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def values(text, names, source):
    """The last 'name = number' line of each name in text."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        if not matches:
            raise FlowError(f"{source}: no line '{name} = ...'")
        if not re.fullmatch(NUMBER, matches[-1]):
            raise FlowError(f"{source}: '{name} = {matches[-1]}' is not a number")
        value = float(matches[-1])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{source}: {name} = {matches[-1]} (no path was timed?)")
        found[name] = value
    return found


def slacks(text, source):
    names = ["loaded_unannotated", "setup_warnings", "registers", "clocked_registers", "gate_max_slack_ns",
             "gate_min_slack_ns", "setup_slack_ns", "hold_slack_ns"]
    found = values(text, names, source)
    if found["loaded_unannotated"] != 0:
        raise FlowError(f"{source}: {found['loaded_unannotated']:.0f} loaded nets have no parasitics")
    if found["setup_warnings"] != 0:
        raise FlowError(f"{source}: check_setup found {found['setup_warnings']:.0f} problems")
    if found["registers"] == 0 or found["clocked_registers"] != found["registers"]:
        raise FlowError(f"{source}: {found['clocked_registers']:.0f} of {found['registers']:.0f} registers "
                        "are clocked by clk")
    return found["setup_slack_ns"], found["hold_slack_ns"]


# routed netlist

STATEMENT = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)\s*$", re.S)
CONNECTION = re.compile(r"\.(\w+)\(\s*(\\\S+|[\w$\[\]]+)?\s*\)")


def instances(netlist):
    """Every kit cell of a flat netlist as (cell, name, {pin: net})."""
    if not netlist.is_file():
        raise FlowError(f"{netlist} is missing")
    found = []
    for statement in netlist.read_text(errors="replace").split(";"):
        match = STATEMENT.match(statement)
        if match:
            pins = {pin: net for pin, net in CONNECTION.findall(match[3]) if net}
            found.append((match[1], match[2], pins))
    if not found:
        raise FlowError(f"{netlist} holds no kit cell")
    return found


def gated_registers(cells):
    """The flip-flops behind the one clock gate, through the clock tree's buffers, and all flip-flops."""
    gates = [pins for cell, _, pins in cells if cell == CLOCK_GATE]
    if len(gates) != 1:
        raise FlowError(f"the routed netlist holds {len(gates)} {CLOCK_GATE} cells, one expected")
    if "GCLK" not in gates[0]:
        raise FlowError(f"the {CLOCK_GATE} drives no net")

    loads = {}
    for cell, name, pins in cells:
        for pin, net in pins.items():
            if pin not in ("X", "Y", "Q", "Q_N", "GCLK"):
                loads.setdefault(net, []).append((cell, name, pin, pins))

    registers = sum(1 for cell, _, _ in cells if cell.startswith("sg13g2_df"))
    reached, nets, seen = 0, [gates[0]["GCLK"]], set()
    while nets:
        net = nets.pop()
        if net in seen:
            continue
        seen.add(net)
        for cell, name, pin, pins in loads.get(net, []):
            if cell.startswith("sg13g2_df") and pin == "CLK":
                reached += 1
            elif cell.startswith("sg13g2_buf") and pin == "A":
                nets.append(pins["X"])
            elif cell.startswith("sg13g2_inv") and pin == "A" and "Y" not in pins:
                continue
            else:
                raise FlowError(f"the gated clock reaches pin {pin} of {name} ({cell})")
    if reached == 0:
        raise FlowError("no flip-flop is clocked through the clock gate")
    return gates[0]["GCLK"], reached, registers


def clock_tree_sinks(log, net):
    """The sinks that CTS found on a clock net."""
    if not log.is_file():
        raise FlowError(f"{log} is missing")
    found = re.findall(rf'(?m)Clock net "{re.escape(net)}" has (\d+) sinks', log.read_text(errors="replace"))
    if len(found) != 1:
        raise FlowError(f"{log}: CTS built {len(found)} trees on {net}, one expected")
    return int(found[0])


def route_violations(report, metrics):
    """Violations of the final detailed route, which its report and its metrics must agree on."""
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    text = report.read_text(errors="replace")
    counted = len(re.findall(r"(?m)^\s*violation type:", text))
    if text.strip() and not counted:
        raise FlowError(f"{report} holds no violation that can be read")
    if not metrics.is_file():
        raise FlowError(f"{metrics} is missing")
    try:
        stated = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{metrics}: no detailed-route violation count ({error})")
    if not isinstance(stated, int) or isinstance(stated, bool):
        raise FlowError(f"{metrics}: violation count {stated!r} is not a whole number")
    if stated != counted:
        raise FlowError(f"{report} lists {counted} violations and {metrics} states {stated}")
    return counted


# activity and power

def activity_window(text):
    """The span of the activity dump from the testbench's output, which must also pass its power-up case."""
    if not re.search(r"(?m)^power_up +pass ", text):
        raise FlowError("the testbench's power_up case did not pass before the activity dump")
    found = re.findall(rf"(?m)^activity from ({NUMBER}) ns to ({NUMBER}) ns$", text)
    if len(found) != 1:
        raise FlowError(f"{len(found)} activity lines from the testbench, one expected")
    start, stop = (float(value) for value in found[0])
    if not math.isclose(stop - start, ACTIVITY_NS, rel_tol=1e-6):
        raise FlowError(f"the activity dump spans {stop - start:g} ns, not {ACTIVITY_NS:g} ns")
    return start, stop


def normal_activity(folder):
    """Dumps normal mode after a calibration at typ from the logic bench's testbench, and returns the VCD."""
    specification = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    logic = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(logic)

    folder.mkdir(parents=True, exist_ok=True)
    try:
        binary, _ = logic.build(folder, "typ", trace=True)
    except logic.BenchError as error:
        raise FlowError(f"activity testbench: {error}")
    dump = folder / "normal.vcd"
    dump.unlink(missing_ok=True)
    text = run([str(binary), "+verilator+quiet", f"+activity={dump}"], folder / "activity.log", ACTIVITY_SECONDS,
               folder / "typ")
    activity_window(text)
    if not dump.is_file() or dump.stat().st_size == 0:
        raise FlowError(f"{dump} was not written")
    return dump


def annotation(text, source):
    """Checks that every port and the clock gate's enable and output took their activity from the dump."""
    ports = re.findall(r"(?m)^port (\S+)$", text)
    if not ports:
        raise FlowError(f"{source}: no port listed")
    if "Annotated pins:" not in text:
        raise FlowError(f"{source}: no list of annotated pins")
    annotated = set(re.findall(r"(?m)^\s+vcd (\S+)$", text))
    missing = [pin for pin in ports + [f"{GATE_INSTANCE}/GATE", f"{GATE_INSTANCE}/GCLK"] if pin not in annotated]
    if missing:
        raise FlowError(f"{source}: no activity from the dump on {', '.join(missing)}")
    return len(annotated)


def total_power(report):
    """Total power in watts from the Total row of a report_power table."""
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    rows = re.findall(r"(?m)^Total\s+(.*)$", report.read_text(errors="replace"))
    if len(rows) != 1:
        raise FlowError(f"{report}: {len(rows)} Total rows, one expected")
    fields = rows[0].split()
    if len(fields) != 5 or not all(re.fullmatch(NUMBER, field) for field in fields[:4]):
        raise FlowError(f"{report}: Total row '{rows[0].strip()}' does not read as internal, switching, leakage, total")
    internal, switching, leakage, total = (float(field) for field in fields[:4])
    if not (math.isfinite(total) and total > 0 and math.isclose(total, internal + switching + leakage, rel_tol=0.02)):
        raise FlowError(f"{report}: Total row '{rows[0].strip()}' does not add up")
    return total


def nominal_voltage(liberty):
    if not liberty.is_file():
        raise FlowError(f"{liberty} is missing")
    found = re.search(rf"(?m)^\s*nom_voltage\s*:\s*({NUMBER})\s*;", liberty.read_text(errors="replace"))
    if not found:
        raise FlowError(f"{liberty}: no nom_voltage")
    return float(found.group(1))


# analog core

def typical_corner():
    """The supply of the typical corner and the leaf cells, from the sign-off configuration."""
    try:
        limits = tomllib.loads((ROOT / "signoff" / "diptune.limits.toml").read_text())
        configuration = tomllib.loads((ROOT / "signoff" / "diptune.toml").read_text())
        corner = next(corner for corner in limits["corner"] if corner["name"] == "typ")
        return float(corner["vdd"]), float(corner["temp"]), list(configuration["library"]["cells"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration, TypeError, ValueError) as error:
        raise FlowError(f"no typical corner or leaf cells in the sign-off configuration ({error!r})")


def idd_deck(deck, vdd, cells):
    """The deck with the supply that signoff gives it and the leaf netlists that it does not include.

    benches/idd.sp takes vdd from signoff and leaves out hold_switch, which signoff supplies, so
    run alone it stops. Its own lines follow unchanged."""
    lines = deck.read_text().splitlines()
    if not lines or lines[0].startswith((".", "*", "+")) or not lines[0].strip():
        raise FlowError(f"{deck} has no title line")
    included = set(re.findall(r"(?mi)^\.include\s+\S*/build/xschem/(\w+)\.spice\s*$", "\n".join(lines)))
    extra = [f".include {ROOT / 'build' / 'xschem' / f'{cell}.spice'}" for cell in cells if cell not in included]
    return "\n".join([lines[0], f".param vdd={vdd:g}", *extra, *lines[1:]]) + "\n"


def spice_value(text, name, source):
    if re.search(r"(?mi)^\s*error\b", text):
        line = re.search(r"(?mi)^\s*error\b.*$", text)[0]
        raise FlowError(f"{source}: {line.strip()}")
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
    if len(found) != 1:
        raise FlowError(f"{source}: {len(found)} values of {name}, one expected")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise FlowError(f"{source}: {name} = {found[0]}")
    return value


def analog_current(folder):
    """Supply current of the analog core in normal mode at typ from the project's idd deck, in uA."""
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    vdd, temp, cells = typical_corner()
    if temp != 27:
        raise FlowError(f"the typical corner is at {temp:g} C, and ngspice runs the deck at 27 C")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise FlowError(f"{kit} is missing")
    for cell in cells:
        if not (ROOT / "build" / "xschem" / f"{cell}.spice").is_file():
            raise FlowError(f"build/xschem/{cell}.spice is missing (make netlists)")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    deck = folder / "idd_typ.sp"
    deck.write_text(idd_deck(IDD_DECK, vdd, cells))

    # the deck's own includes are relative to benches/
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    log = folder / "idd.log"
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=IDD_DECK.parent, env=environment, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=SPICE_SECONDS)
    except subprocess.TimeoutExpired:
        raise FlowError(f"ngspice stopped after {SPICE_SECONDS} s (see {log})")
    except OSError as error:
        raise FlowError(f"ngspice could not start: {error}")
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise FlowError(f"ngspice exited with {done.returncode} (see {log})")
    return spice_value(text, "idd_ua", log)


def run(command, log, seconds, cwd, environment=None):
    try:
        with open(log, "w") as handle:
            done = subprocess.run(command, cwd=cwd, env=environment, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=seconds)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} stopped after {seconds} s (see {log})")
    except OSError as error:
        raise FlowError(f"{command[0]} could not start: {error}")
    if done.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command))} exited with {done.returncode} (see {log})")
    return log.read_text(errors="replace")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set (run the bench through signoff, or use make flow)")
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    libraries = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib"
    work = folder / "orfs"
    tail = Path(PLATFORM) / DESIGN / "base"
    results, reports, logs = (work / kind / tail for kind in ("results", "reports", "logs"))

    run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], folder / "flow.log", FLOW_SECONDS, ROOT)
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} is missing")

    # the gate in the routed netlist and in CTS
    gated_net, gated, registers = gated_registers(instances(results / "6_final.v"))
    sinks = clock_tree_sinks(logs / "4_1_cts.log", gated_net)
    if sinks != gated:
        raise FlowError(f"CTS found {sinks} sinks on {gated_net}, and the routed netlist clocks {gated} flip-flops there")

    timed = {}
    for corner, liberty in CORNERS.items():
        script = folder / f"timing_{corner}.tcl"
        script.write_text(TIMING.format(liberty=libraries / liberty, results=results, design=DESIGN,
                                        sdc=ROOT / "flow" / "constraint.sdc", late=DERATE_LATE, early=DERATE_EARLY,
                                        gate=GATE_INSTANCE))
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder / f"timing_{corner}.log",
                   STA_SECONDS, folder)
        timed[corner] = slacks(text, folder / f"timing_{corner}.log")
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")

    # logic_normal_ua is an estimate, not a measurement: report_power at the typical Liberty (1.20 V,
    # 25 C) on the routed parasitics, with the activity of 2 ms of normal mode after a calibration
    # (flow/power.tcl), divided by the Liberty's nominal supply
    dump = normal_activity(folder / "activity")
    report = folder / "power_typ.rpt"
    environment = dict(os.environ, RESULTS_DIR=str(results), TYP_LIB_FILE=str(libraries / TYPICAL),
                       DIPTUNE_SDC=str(ROOT / "flow" / "constraint.sdc"), ACTIVITY_VCD=str(dump),
                       POWER_REPORT=str(report))
    report.unlink(missing_ok=True)
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "power.tcl")], folder / "power.log",
               STA_SECONDS, folder, environment)
    annotated = annotation(text, folder / "power.log")
    logic = total_power(report) / nominal_voltage(libraries / TYPICAL) * 1e6

    analog = analog_current(folder / "idd")

    for corner, (setup, hold) in timed.items():
        figure(f"setup_slack_{corner}_ns", setup)
        figure(f"hold_slack_{corner}_ns", hold)
    figure("route_violations", violations)
    figure("gated_flops", gated)
    figure("free_flops", registers - gated)
    figure("annotated_pins", annotated)
    figure("logic_normal_ua", logic)
    figure("analog_normal_ua", analog)
    figure("normal_total_ua", logic + analog)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
