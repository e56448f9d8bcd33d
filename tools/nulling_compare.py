"""Worst loop figures of the tracking MZ and of the fixed resistor, from the runs of make compare."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luzsensetrim.measure import MeasurementError, read_figures  # noqa: E402

FIGURES = ("pm_deg", "k", "plateau", "rz_kohm")
DESIGNS = (("loop", "tracking MZ"), ("loop_fixed_rz", "fixed rppd"))
IBIAS_DEFAULT = "250n"
K_LEAST = 1.5

# The worst phase margin rises with R_Z until the plateau nears one and then falls off a cliff
# (doc/nulling_comparison.rst), so the count is also held to the loop_plateau row's bound.
PLATEAU_MOST = 0.5

# signoff names a run folder CORNER[_ibias_X]_vin_Y[_sample_N], parameters in alphabetical order
RUN_NAME = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*?)(_ibias_(?P<ibias>[0-9.]+[pnu]?))?_vin_(?P<vin>[0-9.]+)"
                      r"(_sample_(?P<sample>[0-9]+))?$")


class CompareError(Exception):
    pass


# RUNS

def read_run(folder):
    match = RUN_NAME.match(folder.name)
    if not match:
        raise CompareError(f"{folder}: not a run folder of the loop benches")
    log = folder / "post.log"
    if not log.is_file():
        raise CompareError(f"missing {log}")
    try:
        figures = read_figures(log.read_text(), FIGURES)
    except MeasurementError as error:
        raise CompareError(f"{log}: {error}") from error
    sample = match.group("sample")
    return {
        "corner": match.group("corner"),
        "vin": float(match.group("vin")),
        "ibias": match.group("ibias") or IBIAS_DEFAULT,
        "sample": int(sample) if sample else None,
        **figures,
    }


def read_bench(folder, samples):
    """Every run of one bench, either the mismatch samples alone or the runs without mismatch."""
    if not folder.is_dir():
        raise CompareError(f"missing {folder}")
    runs = [read_run(run) for run in sorted(folder.iterdir()) if run.is_dir()]
    runs = [run for run in runs if (run["sample"] is not None) == samples]
    if not runs:
        raise CompareError(f"no {'samples' if samples else 'runs without mismatch'} in {folder}")
    return runs


def amperes(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def key(run):
    return run["corner"], run["vin"], run["ibias"], run["sample"]


def same_conditions(named_runs):
    """Every design or count must have run exactly the same conditions."""
    names = list(named_runs)
    first = sorted(map(key, named_runs[names[0]]))
    for name in names[1:]:
        if sorted(map(key, named_runs[name])) != first:
            raise CompareError(f"{name} ran other conditions than {names[0]}")


# WORST CASES

def where(run):
    text = f"{run['corner']} {run['vin'] * 1e3:g} mV"
    if run["ibias"] != IBIAS_DEFAULT:
        text += f" {run['ibias']}A"
    if run["sample"] is not None:
        text += f" sample {run['sample']}"
    return text


def worst(runs):
    return {
        "runs": len(runs),
        "margin": min(runs, key=lambda run: run["pm_deg"]),
        "ratio": min(runs, key=lambda run: run["k"]),
        "plateau": max(runs, key=lambda run: run["plateau"]),
    }


def best_count(sweep, plateau_most=PLATEAU_MOST):
    """The count with the largest worst phase margin among those that keep k and the plateau."""
    allowed = {count: result for count, result in sweep.items()
               if result["ratio"]["k"] >= K_LEAST and result["plateau"]["plateau"] <= plateau_most}
    if not allowed:
        raise CompareError(f"no count keeps k at {K_LEAST} or more and the plateau at {plateau_most} or less")
    return max(allowed, key=lambda count: allowed[count]["margin"]["pm_deg"])


# TABLES

def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def result_cells(result):
    return [
        str(result["runs"]),
        f"{result['margin']['pm_deg']:.1f}", where(result["margin"]),
        f"{result['ratio']['k']:.2f}", where(result["ratio"]),
        f"{result['plateau']['plateau']:.2f}", where(result["plateau"]),
    ]


RESULT_HEADER = ["Runs", "PM (deg)", "Where", "Least k", "Where", "Plateau", "Where"]


def sweep_table(root):
    folders = sorted(root.glob("sweep_*/spec/loop_fixed_rz"))
    if not folders:
        raise CompareError(f"no sweep runs below {root}")
    named = {}
    for folder in folders:
        count = folder.parent.parent.name.removeprefix("sweep_")
        if not count.isdigit():
            raise CompareError(f"{folder}: {count} is not a segment count")
        named[int(count)] = read_bench(folder, samples=False)
    same_conditions(named)
    sweep = {count: worst(runs) for count, runs in sorted(named.items())}
    best = best_count(sweep)
    unbounded = best_count(sweep, plateau_most=float("inf"))
    rows = []
    for count, result in sweep.items():
        typical = [run["rz_kohm"] for run in named[count] if run["corner"] == "tt"]
        rz = f"{min(typical):.0f} to {max(typical):.0f}" if typical else "-"
        rows.append([str(count), rz] + result_cells(result))
    text = rst_table(["Segments", "R_Z at tt (kOhm)"] + RESULT_HEADER, rows)
    return text + f"\n\nBest: {best} segments ({unbounded} without the plateau bound)\n"


def compare_table(root):
    groups = []
    mismatch = {bench: read_bench(root / "mismatch/spec" / bench, samples=True) for bench, _ in DESIGNS}
    same_conditions(mismatch)
    for ibias in sorted({run["ibias"] for run in mismatch["loop"]}, key=amperes):
        corners = len({run["corner"] for run in mismatch["loop"]})
        samples = len({run["sample"] for run in mismatch["loop"]})
        groups.append((f"{corners} corners, {samples} samples, IBIAS {ibias}A",
                       {bench: [run for run in runs if run["ibias"] == ibias] for bench, runs in mismatch.items()}))
    crossings = {bench: read_bench(root / "crossings/spec" / bench, samples=False) for bench, _ in DESIGNS}
    same_conditions(crossings)
    corner_count = len({run["corner"] for run in crossings["loop"]})
    groups.append((f"{corner_count} crossings, nominal, IBIAS {IBIAS_DEFAULT}A", crossings))
    rows = []
    for name, runs in groups:
        for bench, design in DESIGNS:
            rows.append([name, design] + result_cells(worst(runs[bench])))
    return rst_table(["Conditions", "Design"] + RESULT_HEADER, rows) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["sweep", "compare"])
    parser.add_argument("root", type=Path, help="folder that holds the runs of make fixed_sweep or make compare")
    parser.add_argument("table", type=Path, help="file to write the table to")
    arguments = parser.parse_args()
    text = (sweep_table if arguments.what == "sweep" else compare_table)(arguments.root)
    arguments.table.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except CompareError as error:
        sys.exit(f"nulling_compare: {error}")
