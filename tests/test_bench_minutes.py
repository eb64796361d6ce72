import importlib.util
import os
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "bench_minutes.py"

spec = importlib.util.spec_from_file_location("bench_minutes", SCRIPT)
bench_minutes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_minutes)


def command_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd . && python3 benches/x.py\n")
    (folder / "command.log").write_text(text)


def deck_run(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    (folder / "run.log").write_text("done\n")
    start = 1_700_000_000
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (start + seconds, start + seconds))


def test_command_bench_reports_its_own_minutes(tmp_path):
    command_run(tmp_path / "diptune" / "spec" / "osc" / "typ", "osc_error_pct = -0.17\ncpu_minutes = 4.25\n")
    assert bench_minutes.run_minutes(tmp_path / "diptune" / "spec" / "osc" / "typ") == (4.25, "cpu")


def test_deck_is_timed_from_its_files(tmp_path):
    deck_run(tmp_path / "run", 90)
    minutes, kind = bench_minutes.run_minutes(tmp_path / "run")
    assert kind == "wall"
    assert minutes == pytest.approx(1.5)


def test_totals_add_faults_to_their_bench(tmp_path, capsys):
    command_run(tmp_path / "diptune" / "spec" / "ac" / "typ", "cpu_minutes = 1\n")
    command_run(tmp_path / "diptune" / "spec" / "ac" / "slow_cold", "cpu_minutes = 3\n")
    command_run(tmp_path / "diptune" / "faults" / "cap_on_tap" / "run" / "spec" / "ac" / "typ", "cpu_minutes = 2\n")
    deck_run(tmp_path / "diptune" / "spec" / "ota" / "typ", 30)
    bench_minutes.main(["bench_minutes.py", str(tmp_path)])
    out = capsys.readouterr().out
    assert "typ (cap_on_tap)" in out
    assert "ac               6.00 minutes in all" in out
    assert "ota              0.50 minutes in all" in out
    assert "benches in all: 6.5 minutes" in out
    # the larger bench is listed first
    assert out.index("ac               6.00") < out.index("ota              0.50")


def test_folder_without_a_run_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(bench_minutes.ReportError):
        bench_minutes.run_minutes(tmp_path / "empty")


def test_missing_or_empty_tree_fails(tmp_path):
    with pytest.raises(bench_minutes.ReportError):
        bench_minutes.main(["bench_minutes.py", str(tmp_path / "absent")])
    with pytest.raises(bench_minutes.ReportError):
        bench_minutes.main(["bench_minutes.py", str(tmp_path)])
