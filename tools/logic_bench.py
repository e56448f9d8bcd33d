import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"([a-z_]+)\.([a-z_]+) = (-?[0-9]+(?:\.[0-9]+)?)")


class BenchError(Exception):
    pass


@dataclass
class Bench:
    prefix: str
    sources: list
    top: str
    summary: str
    total: str
    listing: str


BENCHES = {
    "bench": Bench("logic", ["rtl/cal_sar.sv", "tb/cal_sar_tb.sv"], "cal_sar_tb",
                   "failures", "checks", "FAIL"),
    "reset": Bench("reset", ["rtl/cal_sar.sv", "tb/cal_sar_reset_tb.sv"], "cal_sar_reset_tb",
                   "unknown_outputs", "checked_outputs", "UNKNOWN"),
}


def read_log(text, bench):
    """Figures printed as 'prefix.name = number', and the lines that list each miss.

    The summary count must be printed exactly once, must equal the number of listed misses,
    and the total of checks must be above zero.
    """
    figures = {}
    listed = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(bench.listing + " "):
            listed.append(line)
            continue
        if not line.startswith(bench.prefix + "."):
            continue
        match = FIGURE.fullmatch(line)
        if not match or match.group(1) != bench.prefix:
            raise BenchError(f"garbled figure line: {line!r}")
        name = match.group(2)
        if name in figures:
            raise BenchError(f"{bench.prefix}.{name} printed twice")
        figures[name] = match.group(3)

    for name in (bench.summary, bench.total):
        if name not in figures:
            raise BenchError(f"no line {bench.prefix}.{name} in the simulation output")
        if not figures[name].isdigit():
            raise BenchError(f"{bench.prefix}.{name} is not a count: {figures[name]}")
    if int(figures[bench.total]) == 0:
        raise BenchError(f"{bench.prefix}.{bench.total} is 0, so nothing was checked")
    if int(figures[bench.summary]) != len(listed):
        raise BenchError(f"{bench.prefix}.{bench.summary} = {figures[bench.summary]} but "
                         f"{len(listed)} {bench.listing} lines were printed")
    return figures, listed


def simulate(bench, workdir, root=ROOT):
    """Compile with Icarus and run; the simulation output, or BenchError."""
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / f"{bench.top}.vvp"
    sources = [str(root / source) for source in bench.sources]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", bench.top, "-o", str(image), *sources],
                              capture_output=True, text=True)
    (workdir / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed with status {compiled.returncode}:\n"
                         f"{compiled.stdout}{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    (workdir / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed with status {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus runs of the calibration logic")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR or build/logic)")
    arguments = parser.parse_args(argv)

    bench = BENCHES[arguments.bench]
    workdir = arguments.out
    if workdir is None:
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        workdir = Path(signoff_dir) if signoff_dir else ROOT / "build" / "logic" / arguments.bench

    try:
        figures, listed = read_log(simulate(bench, workdir), bench)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in listed:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
