#!/usr/bin/env python3
"""The calibration logic through the kit's OpenROAD flow, timed at the slow and fast corners."""

import json
import math
import os
import re
import subprocess
import sys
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

puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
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
    found = values(text, ["loaded_unannotated", "setup_warnings", "setup_slack_ns", "hold_slack_ns"], source)
    if found["loaded_unannotated"] != 0:
        raise FlowError(f"{source}: {found['loaded_unannotated']:.0f} loaded nets have no parasitics")
    if found["setup_warnings"] != 0:
        raise FlowError(f"{source}: check_setup found {found['setup_warnings']:.0f} problems")
    return found["setup_slack_ns"], found["hold_slack_ns"]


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


def run(command, log, seconds, cwd):
    try:
        with open(log, "w") as handle:
            done = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, timeout=seconds)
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
    libraries = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib"
    work = folder / "orfs"
    tail = Path(PLATFORM) / DESIGN / "base"
    results, reports, logs = (work / kind / tail for kind in ("results", "reports", "logs"))

    run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], folder / "flow.log", FLOW_SECONDS, ROOT)
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} is missing")

    timed = {}
    for corner, liberty in CORNERS.items():
        script = folder / f"timing_{corner}.tcl"
        script.write_text(TIMING.format(liberty=libraries / liberty, results=results, design=DESIGN,
                                        sdc=ROOT / "flow" / "constraint.sdc", late=DERATE_LATE, early=DERATE_EARLY))
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder / f"timing_{corner}.log",
                   STA_SECONDS, folder)
        timed[corner] = slacks(text, folder / f"timing_{corner}.log")
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")

    # logic_idd_ua is an estimate, not a measurement. It is the total of report_power at the typical
    # Liberty (1.20 V, 25 C) on the routed parasitics, with the 1 MHz clock and 0.1 toggles per clock
    # cycle on every other net (flow/power.tcl), divided by the Liberty's nominal supply
    power = total_power(reports / "6_power_typ.rpt")
    current = power / nominal_voltage(libraries / TYPICAL)

    for corner, (setup, hold) in timed.items():
        figure(f"setup_slack_{corner}_ns", setup)
        figure(f"hold_slack_{corner}_ns", hold)
    figure("route_violations", violations)
    figure("logic_idd_ua", current * 1e6)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
