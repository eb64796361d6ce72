#!/usr/bin/env python3
"""Self-checking bench of the calibration logic around the real-number model, built in Verilator once per corner."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["typ", "slow_cold", "fast_hot"]
SOURCES = ["model/diptune_model.sv", "rtl/diptune_cal.sv", "tests/logic/tb_logic.sv"]
CELL_LIBRARY = ["sg13g2_udp.v", "sg13g2_stdcell.v"]
TOP = "tb_logic"
BUILD_SECONDS = 1200
RUN_SECONDS = 600

CASE = re.compile(r"(\w+) +(pass|FAIL)  (.*)")
CLOSING = re.compile(r"(\d+) passed, (\d+) failed")
FINISH = re.compile(r"- \S+:\d+: Verilog \$finish")


class BenchError(RuntimeError):
    pass


def cell_library():
    """The kit's Verilog models, which hold the clock-gating cell."""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in CELL_LIBRARY]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return paths


def build(folder, corner, trace=False):
    """Verilates and compiles the bench with one corner's include directory, and returns the binary."""
    objects = folder / corner
    library = [argument for path in cell_library() for argument in ("-v", str(path))]

    # the kit's models carry specify blocks, which Verilator ignores
    command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-SPECIFYIGN", *(["--trace"] if trace else []),
               "--top-module", TOP, "-Mdir", str(objects), f"-I{ROOT / 'model' / corner}",
               *(str(ROOT / source) for source in SOURCES), *library]
    log = folder / f"build_{corner}.log"
    started = time.monotonic()
    with open(log, "w") as handle:
        try:
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=BUILD_SECONDS)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the {corner} build took more than {BUILD_SECONDS} s (see {log})")
    binary = objects / f"V{TOP}"
    if done.returncode != 0 or not binary.is_file():
        raise BenchError(f"the {corner} build failed (see {log})")
    return binary, time.monotonic() - started


def run(folder, corner, binary):
    """Runs one corner's bench and returns its case lines and the closing counts."""
    log = folder / f"run_{corner}.log"
    try:
        done = subprocess.run([str(binary), "+verilator+quiet"], cwd=folder / corner, capture_output=True,
                              text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the {corner} bench ran for more than {RUN_SECONDS} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the {corner} bench exited with {done.returncode} (see {log})")

    cases, closing = [], None
    for line in done.stdout.splitlines():
        if not line.strip() or FINISH.fullmatch(line):
            continue
        if closing is not None:
            raise BenchError(f"the {corner} bench printed after its closing line: {line!r}")
        if match := CASE.fullmatch(line):
            cases.append((match[1], match[2] == "pass", match[3]))
        elif match := CLOSING.fullmatch(line):
            closing = int(match[1]), int(match[2])
        else:
            raise BenchError(f"unexpected line from the {corner} bench: {line!r}")
    if closing is None:
        raise BenchError(f"the {corner} bench stopped before its closing line (see {log})")
    passed = sum(ok for _, ok, _ in cases)
    if closing != (passed, len(cases) - passed):
        raise BenchError(f"the {corner} bench's closing line {closing} does not match its {len(cases)} case lines")
    return cases


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set (run the bench through signoff)")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    results = []
    for corner in CORNERS:
        binary, seconds = build(folder, corner)
        print(f"{corner}: built in {seconds:.0f} s", flush=True)
        results += [(corner, *case) for case in run(folder, corner, binary)]

    # the case lines carry no '=' so that none reads as a figure
    for corner, name, ok, detail in results:
        print(f"{corner:9} {name:13} {'pass' if ok else 'FAIL'}  {detail}")
    print(f"failures = {sum(not ok for _, _, ok, _ in results)}")
    print(f"checks = {len(results)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
