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
registers = 113
clocked_registers = 113
gate_max_slack_ns = 597.582092
gate_min_slack_ns = 0.748444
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
    TIMING.replace("clocked_registers = 113", "clocked_registers = 3"),
    TIMING.replace("gate_min_slack_ns = 0.748444", "gate_min_slack_ns = none"),
    TIMING.replace("gate_max_slack_ns = 597.582092\n", ""),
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


# clock gate in the routed netlist

NETLIST = """\
module diptune_cal (clk, rst_n);
 input clk;
 input rst_n;
 wire gated_clk;
 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_lgcp_1 clock_gate (.GATE(clock_enable),
    .CLK(clknet_0_clk),
    .GCLK(gated_clk));
 sg13g2_buf_4 clkbuf_0_gated_clk (.X(clknet_0_gated_clk),
    .A(gated_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_0_gated_clk));
 sg13g2_dfrbpq_1 \\state[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_0001_),
    .Q(\\state[0] ),
    .CLK(clknet_0_gated_clk));
 sg13g2_dfrbpq_1 \\state[1]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_0002_),
    .Q(\\state[1] ),
    .CLK(clknet_0_gated_clk));
 sg13g2_dfrbpq_1 cal_en_meta$_DFF_PN0_ (.RESET_B(rst_n),
    .D(cal_en),
    .Q(cal_en_meta),
    .CLK(clknet_0_clk));
endmodule
"""


def test_gated_flops_are_counted(tmp_path):
    cells = flow.instances(write(tmp_path, "6_final.v", NETLIST))
    assert flow.gated_registers(cells) == ("gated_clk", 2, 3)


@pytest.mark.parametrize("old, new", [
    ("sg13g2_lgcp_1 clock_gate", "sg13g2_dlhq_1 clock_gate"),
    ("endmodule", " sg13g2_lgcp_1 second_gate (.GATE(a), .CLK(clk), .GCLK(b));\nendmodule"),
    ("sg13g2_inv_1 clkload0 (.A(clknet_0_gated_clk));", "sg13g2_nand2_1 _0900_ (.A(clknet_0_gated_clk), .B(rst_n), .Y(x));"),
    (".CLK(clknet_0_gated_clk))", ".CLK(clknet_0_clk))"),
])
def test_wrong_clock_gate_fails(tmp_path, old, new):
    assert old in NETLIST
    cells = flow.instances(write(tmp_path, "6_final.v", NETLIST.replace(old, new)))
    with pytest.raises(flow.FlowError):
        flow.gated_registers(cells)


def test_clock_tree_sinks(tmp_path):
    log = write(tmp_path, "4_1_cts.log", '[INFO CTS-0010]  Clock net "gated_clk" has 110 sinks.\n')
    assert flow.clock_tree_sinks(log, "gated_clk") == 110
    with pytest.raises(flow.FlowError):
        flow.clock_tree_sinks(log, "clk")
    with pytest.raises(flow.FlowError):
        flow.clock_tree_sinks(tmp_path / "missing.log", "gated_clk")


# activity

ACTIVITY = """\
power_up      pass  code 32, hold fell at cycle 100, 0 hold errors, 102 gated clock edges
activity from 2501000 ns to 4501000 ns
- tests/logic/tb_logic.sv:502: Verilog $finish
"""

ANNOTATION = """\
Annotated 5 pin activities.
vcd             5
unannotated  4387
Annotated pins:
  vcd clk
  vcd code[0]
  vcd rst_n
  vcd clock_gate/GATE
  vcd clock_gate/GCLK
port clk
port code[0]
port rst_n
"""


def test_activity_window_is_read():
    assert flow.activity_window(ACTIVITY) == (2501000.0, 4501000.0)


@pytest.mark.parametrize("text", [
    ACTIVITY.replace("power_up      pass", "power_up      FAIL"),
    ACTIVITY.replace("4501000 ns", "3501000 ns"),
    ACTIVITY.replace("activity from 2501000 ns to 4501000 ns\n", ""),
    ACTIVITY + "activity from 2501000 ns to 4501000 ns\n",
])
def test_bad_activity_window_fails(text):
    with pytest.raises(flow.FlowError):
        flow.activity_window(text)


def test_annotation_is_checked():
    assert flow.annotation(ANNOTATION, "power.log") == 5


@pytest.mark.parametrize("text", [
    ANNOTATION.replace("  vcd rst_n\n", ""),
    ANNOTATION.replace("  vcd clock_gate/GCLK\n", ""),
    ANNOTATION.replace("Annotated pins:\n", ""),
    ANNOTATION.replace("port ", "pin "),
])
def test_missing_annotation_fails(text):
    with pytest.raises(flow.FlowError):
        flow.annotation(text, "power.log")


# analog core

def test_idd_deck_gets_supply_and_missing_cells(tmp_path):
    deck = write(tmp_path, "idd.sp", "title\n.include ../build/xschem/ota_core.spice\n.tran 1u 10u\n.end\n")
    text = flow.idd_deck(deck, 1.2, ["ota_core", "hold_switch"])
    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines[1] == ".param vdd=1.2"
    assert lines[2].endswith("/build/xschem/hold_switch.spice")
    assert sum("ota_core" in line for line in lines) == 1
    assert lines[3:] == [".include ../build/xschem/ota_core.spice", ".tran 1u 10u", ".end"]


def test_idd_deck_needs_title(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.idd_deck(write(tmp_path, "idd.sp", ".include x.spice\n"), 1.2, [])


def test_spice_value():
    assert flow.spice_value("isupply = -1.7e-05\nidd_ua              =  1.72883e+01\n", "idd_ua", "idd.log") == 17.2883


@pytest.mark.parametrize("text", [
    "",
    "idd_ua = nan\n",
    "idd_ua = -3\n",
    "idd_ua = 17\nidd_ua = 17\n",
    "Error: unknown subckt: xhold\nidd_ua = 17\n",
])
def test_bad_spice_value_fails(text):
    with pytest.raises(flow.FlowError):
        flow.spice_value(text, "idd_ua", "idd.log")


# the bench itself

def test_bench_needs_its_run_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert done.stdout == ""
