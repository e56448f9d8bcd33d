"""Write the results table of the datasheet and the README from signoff's spec tables.

The figures come from the spec/table.md of `signoff run` on both configurations. Rows
are matched on their about text and keep the order of the limits files.
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ["signoff/luzsensetrim.limits.toml", "signoff/luzsensetrim.toml", "signoff/core.limits.toml"]
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SOURCES = {
    "full": "extracted core",
    "loop": "extracted core",
    "openloop": "extracted core",
    "core_openloop": "extracted core",
    "step": "extracted core",
    "noise": "extracted core",
    "late_bias": "extracted core",
    "local_loop": "schematic copy",
    "clamp_leak": "schematic copy",
    "trim_transfer": "schematic copy",
    "model": "model against extracted core",
    "logic": "RTL, Icarus",
    "reset": "RTL, Icarus",
    "flow": "routed logic, OpenROAD",
}
README_START = "<!-- results table: written by tools/results_table.py -->"
README_END = "<!-- end of results table -->"


class TableError(Exception):
    pass


def rows_of_limits(root):
    rows = []
    for name in LIMITS:
        data = tomllib.loads((root / name).read_text())
        for spec in data.get("spec", []):
            rows.append(spec)
    return rows


def read_table(path):
    """Map each row's about text to its columns."""
    if not path.is_file():
        raise TableError(f"missing {path}")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise TableError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != COLUMNS:
        raise TableError(f"{path}: header {header}, expected {COLUMNS}")
    found = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise TableError(f"{path}: {len(cells)} cells in '{line}'")
        row = dict(zip(COLUMNS, cells))
        if row["Row"] in found:
            raise TableError(f"{path}: two rows read '{row['Row']}'")
        found[row["Row"]] = row
    return found


def figure_text(row):
    if not row or not row["Worst"]:
        return "not measured"
    text = f"{row['Worst']} {row['Unit']}"
    if row["Least"] != row["Greatest"]:
        text += f" ({row['Least']} to {row['Greatest']})"
    return text


def verdict(row, stretch):
    if not row or not row["Worst"]:
        return "not measured"
    status = row["Status"]
    word = "met" if status.startswith("met") else "missed" if status.startswith("missed") else "reported"
    return f"{word}, stretch" if stretch else word


def results(root, extracted, core):
    tables = {**read_table(extracted), **read_table(core)}
    out = []
    for spec in rows_of_limits(root):
        about = spec["about"]
        if about not in tables:
            raise TableError(f"row {spec['name']} is not in the extracted tables")
        row = tables[about]
        bench = spec["figure"].split(".")[0]
        if bench not in SOURCES:
            raise TableError(f"row {spec['name']}: no source named for bench {bench}")
        out.append({
            "name": spec["name"],
            "about": about,
            "limit": row["Limit"],
            "figure": figure_text(row),
            "where": row["Where"] or "-",
            "status": verdict(row, spec.get("stretch", False)),
            "source": SOURCES[bench],
        })
    return out


def markdown(rows):
    lines = ["| Row | Limit | Figure, worst (range) | Where | Status | Source |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['about']} ({row['name']}) | {row['limit']} | {row['figure']} | {row['where']} "
                     f"| {row['status']} | {row['source']} |")
    return "\n".join(lines)


def restructured(rows):
    lines = [".. Written by tools/results_table.py from the spec tables of the runs named in the",
             "   datasheet. Do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 34 12 18 12 10 14", "",
             "   * - Row", "     - Limit", "     - Figure, worst (range)", "     - Where", "     - Status",
             "     - Source"]
    for row in rows:
        lines += [f"   * - {row['about']} (``{row['name']}``)", f"     - {row['limit']}",
                  f"     - {row['figure']}", f"     - {row['where']}", f"     - {row['status']}",
                  f"     - {row['source']}"]
    return "\n".join(lines) + "\n"


def replace_readme(text, table):
    pattern = re.compile(re.escape(README_START) + ".*?" + re.escape(README_END), re.S)
    if not pattern.search(text):
        raise TableError("README has no results table markers")
    return pattern.sub(lambda _: f"{README_START}\n{table}\n{README_END}", text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", type=Path)
    parser.add_argument("core", type=Path)
    args = parser.parse_args()
    rows = results(ROOT, args.extracted, args.core)
    (ROOT / "doc/results_table.rst").write_text(restructured(rows))
    readme = ROOT / "README.md"
    readme.write_text(replace_readme(readme.read_text(), markdown(rows)))


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.exit(f"results_table: {error}")
