#!/usr/bin/env python3
"""Minutes of simulation by bench, from the run folders that signoff leaves under build/."""
import argparse
import sys
from collections import defaultdict
from pathlib import Path


class RunTimeError(Exception):
    pass


def run_seconds(folder, log="run.log"):
    """Seconds from the command line being written to the run's log being closed."""
    start = folder / f"{log}.cmd"
    end = folder / log
    if not end.exists():
        raise RunTimeError(f"{folder}: {log}.cmd without {log}")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise RunTimeError(f"{folder}: the log is older than its command")
    return seconds


def bench_minutes(root):
    """Summed run minutes and run count for each bench folder below root.

    A run folder holds run.log.cmd and run.log, or command.log.cmd and command.log for a
    command bench. The bench is the folder above it, named by its path from root.
    """
    root = Path(root)
    totals = defaultdict(lambda: [0.0, 0])
    for log in ("run.log", "command.log"):
        for command in sorted(root.rglob(f"{log}.cmd")):
            folder = command.parent
            bench = folder.parent.relative_to(root).as_posix()
            totals[bench][0] += run_seconds(folder, log) / 60
            totals[bench][1] += 1
    if not totals:
        raise RunTimeError(f"no runs below {root}")
    return {bench: (minutes, count) for bench, (minutes, count) in totals.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("root", nargs="+", help="folders that hold signoff's runs")
    arguments = parser.parse_args()
    total = 0.0
    for root in arguments.root:
        for bench, (minutes, count) in sorted(bench_minutes(root).items()):
            print(f"{Path(root).name}/{bench}\t{count}\t{minutes:.1f}")
            total += minutes
    print(f"total\t\t{total:.1f}")


if __name__ == "__main__":
    try:
        main()
    except RunTimeError as error:
        sys.exit(f"run_times: {error}")
