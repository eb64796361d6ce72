import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             5.69e-06   1.04e-07   5.31e-08   5.84e-06  51.9%
Combinational          7.15e-07   7.55e-07   1.64e-07   1.63e-06  14.5%
Clock                  2.43e-06   1.32e-06   2.34e-08   3.77e-06  33.5%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  8.83e-06   2.18e-06   2.40e-07   1.13e-05 100.0%
                          78.5%      19.4%       2.1%
"""

VIOLATIONS = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer Metal2
violation type: Metal Spacing
	srcs: net7 PIN/VSS
	bbox = ( 41.0, 12.0 ) - ( 41.2, 12.1 ) on Layer Metal1
"""

TIMING = """\
Found 8 unannotated drivers.
 clkload0/Y
Found 0 partially unannotated drivers.
loaded_unannotated = 0
setup_warnings = 0
setup_slack_ns = 9.650477135011672
hold_slack_ns = 0.24217800672550924
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def metrics(folder, count):
    return write(folder, "5_2_route.json", json.dumps({"detailedroute__route__drc_errors": count}))


# route violations

def test_clean_route_reads_zero(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", "")
    assert flow.route_violations(report, metrics(tmp_path, 0)) == 0


def test_violations_are_counted(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", VIOLATIONS)
    assert flow.route_violations(report, metrics(tmp_path, 2)) == 2


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "5_route_drc.rpt", metrics(tmp_path, 0))


def test_garbled_drc_report_fails(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", "Segmentation fault\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, metrics(tmp_path, 0))


def test_report_and_metrics_must_agree(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", VIOLATIONS)
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, metrics(tmp_path, 0))


@pytest.mark.parametrize("text", ["", "{}", '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": 0.5}', "not json"])
def test_unreadable_metrics_fail(tmp_path, text):
    report = write(tmp_path, "5_route_drc.rpt", "")
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, write(tmp_path, "5_2_route.json", text))


def test_missing_metrics_fail(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", "")
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, tmp_path / "5_2_route.json")


# power

def test_total_power_is_read(tmp_path):
    assert flow.total_power(write(tmp_path, "power.rpt", POWER)) == pytest.approx(1.13e-5)


def test_missing_power_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.total_power(tmp_path / "power.rpt")


@pytest.mark.parametrize("text", [
    "",
    POWER.replace("Total                  8.83e-06", "Total                  8.83e-0x"),
    POWER.replace("1.13e-05 100.0%", "nan 100.0%"),
    POWER.replace("1.13e-05 100.0%", "4.13e-05 100.0%"),
    POWER.replace("Total  ", "Sum    "),
    POWER + "Total                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%\n",
])
def test_garbled_power_report_fails(tmp_path, text):
    with pytest.raises(flow.FlowError):
        flow.total_power(write(tmp_path, "power.rpt", text))


# slack

def test_slacks_are_read():
    assert flow.slacks(TIMING, "timing.log") == pytest.approx((9.650477, 0.242178))


@pytest.mark.parametrize("text", [
    TIMING.replace("hold_slack_ns = 0.24217800672550924\n", ""),
    TIMING.replace("0.24217800672550924", "INF"),
    TIMING.replace("0.24217800672550924", "1e+30"),
    TIMING.replace("0.24217800672550924", "nan"),
    TIMING.replace("0.24217800672550924", "0.24.2"),
    TIMING.replace("loaded_unannotated = 0", "loaded_unannotated = 3"),
    TIMING.replace("setup_warnings = 0", "setup_warnings = 2"),
    "Error: cannot read file 6_final.spef.\n",
])
def test_garbled_timing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.slacks(text, "timing.log")


def test_liberty_voltage(tmp_path):
    liberty = write(tmp_path, "typ.lib", "library (typ) {\n  nom_voltage : 1.2;\n}\n")
    assert flow.nominal_voltage(liberty) == 1.2
    with pytest.raises(flow.FlowError):
        flow.nominal_voltage(write(tmp_path, "bad.lib", "library (typ) {\n}\n"))


# the bench itself

def test_bench_needs_its_run_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert done.stdout == ""
