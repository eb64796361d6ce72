#!/usr/bin/env python3
"""Minutes that each bench took in a sign-off run, per corner, sample and planted fault.

A command bench prints its own CPU minutes (user plus system, its simulators included). A deck
prints none, so its run is timed from its files, from the deck written to the log's last line,
which on one ngspice thread is its CPU time as long as the machine was not oversubscribed."""

import re
import sys
from pathlib import Path

CPU = re.compile(r"(?m)^cpu_minutes = ([-+0-9.eE]+)\s*$")


class ReportError(RuntimeError):
    pass


def run_minutes(folder):
    """Minutes of one run folder and how they were taken ('cpu' or 'wall')."""
    command = folder / "command.log"
    if command.is_file():
        found = CPU.findall(command.read_text(errors="replace"))
        if found:
            return float(found[-1]), "cpu"
    deck, log = folder / "run.sp", folder / "run.log"
    if deck.is_file() and log.is_file():
        return max(0.0, log.stat().st_mtime - deck.stat().st_mtime) / 60, "wall"
    if command.is_file():
        # a command bench that stopped before its last line, or one with no figure of its own
        started = (folder / "command.log.cmd").stat().st_mtime if (folder / "command.log.cmd").is_file() else None
        if started is None:
            raise ReportError(f"{folder}: no start time")
        return max(0.0, command.stat().st_mtime - started) / 60, "wall"
    raise ReportError(f"{folder}: neither a command log nor a deck and its log")


def runs(root):
    """(configuration, bench, run, folder) for every run folder below build/signoff, faults' runs included."""
    found = []
    for configuration in sorted(path for path in root.iterdir() if path.is_dir()):
        folders = {path.parent for pattern in ("command.log", "run.sp") for path in configuration.rglob(pattern)}
        for folder in sorted(folders):
            parts = folder.relative_to(configuration).parts
            if "spec" not in parts:
                continue
            name = folder.name
            if parts[0] == "faults":
                name += f" ({parts[1]})"
            found.append((configuration.name, folder.parent.name, name, folder))
    return found


def main(argv):
    if len(argv) != 2:
        raise ReportError("usage: bench_minutes.py BUILD/SIGNOFF")
    root = Path(argv[1])
    if not root.is_dir():
        raise ReportError(f"{root} is not a folder")
    found = runs(root)
    if not found:
        raise ReportError(f"no run folders below {root}")

    totals = {}
    print(f"{'configuration':<14} {'bench':<12} {'run':<44} {'minutes':>8}  taken as")
    for configuration, bench, name, folder in found:
        minutes, kind = run_minutes(folder)
        totals[(configuration, bench)] = totals.get((configuration, bench), 0.0) + minutes
        print(f"{configuration:<14} {bench:<12} {name:<44} {minutes:8.2f}  {kind}")
    print()
    for (configuration, bench), minutes in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"{configuration:<14} {bench:<12} {minutes:8.2f} minutes in all")
    print(f"benches in all: {sum(totals.values()):.1f} minutes")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ReportError, OSError) as error:
        print(f"bench_minutes: {error}", file=sys.stderr)
        sys.exit(1)
