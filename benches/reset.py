#!/usr/bin/env python3
"""Reset test of the calibration logic alone in Icarus: output and register bits unknown or wrong after reset."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "diptune_cal.sv", ROOT / "tests" / "logic" / "tb_reset.sv"]
CELL_LIBRARY = ["sg13g2_udp.v", "sg13g2_stdcell.v"]
CLOSING = "reset test finished"
TOTALS = ("unknown_bits", "wrong_bits", "checked_bits")
TIMEOUT = 120

WIDTHS = {"code": 6, "osc_en": 1, "kick": 1, "comp_en": 1, "cal_done": 1, "cal_range": 1, "cal_fault": 1, "hold": 1}
SAMPLE = re.compile(r"sample (\w+) " + " ".join(rf"{name}=([01xz]{{{width}}})" for name, width in WIDTHS.items()))
REGISTERS = re.compile(r"registers (\w+) ([01xz]+)")
MISMATCH = re.compile(r"mismatch (\w+) (\w+) = ([01xz]+), expected ([01]+)")
TOTAL = re.compile(r"(\w+_bits) = (\d+)")


class BenchError(RuntimeError):
    pass


def unknown(bits):
    return sum(bit in "xz" for bit in bits)


def parse(text):
    """Figures from the bench's log, checked against a recount of its sample and mismatch lines."""
    lines = text.splitlines()
    if CLOSING not in lines:
        raise BenchError(f"closing line '{CLOSING}' missing, so the bench stopped early")
    if lines.index(CLOSING) != len(lines) - 1:
        raise BenchError(f"output after the closing line: {lines[lines.index(CLOSING) + 1]!r}")

    samples = {}
    totals = {}
    checked = unknown_sampled = unknown_listed = wrong_listed = 0
    for number, line in enumerate(lines[:-1], 1):
        sample = SAMPLE.fullmatch(line)
        registers = REGISTERS.fullmatch(line)
        mismatch = MISMATCH.fullmatch(line)
        total = TOTAL.fullmatch(line)

        if (sample or registers or mismatch) and totals:
            raise BenchError(f"line {number} follows the totals: {line!r}")

        if sample:
            point, values = sample.group(1), sample.groups()[1:]
            if point in samples:
                raise BenchError(f"line {number} repeats sampling point {point}")
            samples[point] = dict(zip(WIDTHS, values))
            checked += sum(len(value) for value in values)
            unknown_sampled += sum(unknown(value) for value in values)

        elif registers:
            point, value = registers.groups()
            if point not in samples or "registers" in samples[point]:
                raise BenchError(f"line {number} gives registers without their sample or twice: {line!r}")
            samples[point]["registers"] = value
            checked += len(value)
            unknown_sampled += unknown(value)

        elif mismatch:
            point, name, value, expected = mismatch.groups()
            if samples.get(point, {}).get(name) != value or len(expected) != len(value):
                raise BenchError(f"line {number} does not match the sample it refers to: {line!r}")
            unknown_listed += unknown(value)
            wrong_listed += sum(bit != want for bit, want in zip(value, expected) if bit in "01")

        elif total and total.group(1) in TOTALS:
            if total.group(1) in totals:
                raise BenchError(f"line {number} repeats {total.group(1)}")
            totals[total.group(1)] = int(total.group(2))

        else:
            raise BenchError(f"cannot parse line {number}: {line!r}")

    missing = [name for name in TOTALS if name not in totals]
    if missing:
        raise BenchError(f"totals missing: {', '.join(missing)}")
    if not samples:
        raise BenchError("no sampling point")

    # the bench's own totals must agree with its lines
    recount = {"unknown_bits": unknown_sampled, "wrong_bits": wrong_listed, "checked_bits": checked}
    for name in TOTALS:
        if totals[name] != recount[name]:
            raise BenchError(f"{name} = {totals[name]} printed, but its lines give {recount[name]}")
    if unknown_listed != unknown_sampled:
        raise BenchError(f"{unknown_sampled} unknown bits sampled, but {unknown_listed} listed as mismatches")
    return totals


def run(command, log, folder):
    try:
        with open(log, "w") as handle:
            done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT} s (see {log})")
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        lines = text.strip().splitlines() or ["no output"]
        cause = next((line for line in lines if re.search(r"(?i)\b(fatal|error)\b", line)), lines[-1])
        raise BenchError(f"{command[0]} failed with exit {done.returncode}: {cause.strip()} (see {log})")
    return text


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


def simulate(folder, sources=SOURCES):
    """Compiles and runs the bench in the folder and returns the simulator's output."""
    program = folder / "tb_reset.vvp"
    program.unlink(missing_ok=True)

    # Icarus prints a 'sorry' for each ifnone path of the kit's models, into the compile log
    library = [argument for path in cell_library() for argument in ("-l", str(path))]
    run(["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, sources), *library], folder / "compile.log",
        folder)
    if not program.is_file():
        raise BenchError(f"iverilog wrote no {program}")
    return run(["vvp", "-n", program.name], folder / "tb_reset.log", folder)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set (run the bench through signoff)")
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"{folder} is not a folder")

    figures = parse(simulate(folder))
    for name in TOTALS:
        print(f"{name} = {figures[name]}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
