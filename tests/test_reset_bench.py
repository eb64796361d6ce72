import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parents[1] / "benches" / "reset.py"

spec = importlib.util.spec_from_file_location("reset_bench", RUNNER)
reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset)

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reset")
    return reset.simulate(folder)


def bench_copy(folder, old, new):
    text = reset.SOURCES[1].read_text()
    assert old in text
    bench = folder / "tb_reset.sv"
    bench.write_text(text.replace(old, new))
    return [reset.SOURCES[0], bench]


# the real log

@needs_icarus
def test_log_parses(log):
    figures = reset.parse(log)
    assert figures["unknown_bits"] == 0
    assert figures["wrong_bits"] == 0
    assert figures["checked_bits"] >= 8


# garbled and truncated logs

@needs_icarus
@pytest.mark.parametrize("old, new", [
    ("code=100000", "code=10?000"),
    ("osc_en=0 kick=0", "osc_en=0  kick=0"),
    ("cal_fault=0 hold=1", "cal_fault=0"),
    ("unknown_bits = 0", "unknown_bits = O"),
    ("checked_bits = ", "checked_bits = 1"),
    ("wrong_bits = 0", "wrong_bits = 0\nwrong_bits = 0"),
    ("\nsample ", "\nVCD info: dumpfile opened\nsample "),
    ("registers released ", "registers released  "),
    ("registers released ", "registers released_again "),
    ("registers released 000", "registers released 0x0"),
])
def test_garbled_log_fails(log, tmp_path, old, new):
    garbled = tmp_path / "tb_reset.log"
    garbled.write_text(log.replace(old, new, 1))
    with pytest.raises(reset.BenchError):
        reset.parse(garbled.read_text())


@needs_icarus
@pytest.mark.parametrize("fraction", [0.0, 0.3, 0.97])
def test_truncated_log_fails(log, tmp_path, fraction):
    truncated = tmp_path / "tb_reset.log"
    truncated.write_text(log[:int(len(log) * fraction)])
    with pytest.raises(reset.BenchError):
        reset.parse(truncated.read_text())


# broken benches

@needs_icarus
def test_bench_without_closing_line_fails(tmp_path):
    sources = bench_copy(tmp_path, '$display("reset test finished");\n', "")
    with pytest.raises(reset.BenchError, match="closing line"):
        reset.parse(reset.simulate(tmp_path, sources))


@needs_icarus
@pytest.mark.parametrize("old, new", [
    ('$display("reset test finished");', '$fatal(1, "stopped");'),
    ("sample(\"released\");", "sample(\"released\")"),
])
def test_bench_crash_or_compile_error_fails(tmp_path, old, new):
    sources = bench_copy(tmp_path, old, new)
    with pytest.raises(reset.BenchError, match="failed with exit"):
        reset.simulate(tmp_path, sources)


@needs_icarus
def test_hold_expected_low_gives_wrong_bits(tmp_path):
    sources = bench_copy(tmp_path, "cycle < HOLD_CYCLES);", "1'b0);")
    text = reset.simulate(tmp_path, sources)
    assert "mismatch run_99 hold = 1, expected 0" in text
    assert reset.parse(text)["wrong_bits"] > 0


def test_runner_needs_run_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(RUNNER)], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr


@needs_icarus
def test_register_reset_value_differs(tmp_path):
    sources = bench_copy(tmp_path, "1'b0, 1'b0, 6'd0, 3'd5, 1'b0,", "1'b0, 1'b0, 6'd0, 3'd4, 1'b0,")
    text = reset.simulate(tmp_path, sources)
    assert "mismatch released registers = " in text
    assert reset.parse(text)["wrong_bits"] > 0
