import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import results_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIMITS = CASES / "results_limits"
RUN = CASES / "results_table_run.md"
CORE = CASES / "results_table_core.md"


def test_rows_keep_the_limits_order_with_their_figures():
    rows = results_table.results(LIMITS, RUN, CORE)
    assert [row["name"] for row in rows] == ["offset", "noise", "logic_bench", "core_dc_gain"]
    assert rows[0]["figure"] == "105.5 uV (1.63 to 105.5)"
    assert rows[0]["where"] == "ff_hot sample 12"
    assert rows[0]["status"] == "met"
    assert rows[0]["source"] == "extracted core"
    assert rows[3]["figure"] == "79.909 dB (79.909 to 97.077)"


def test_a_missed_stretch_and_an_unmeasured_row_say_so():
    rows = {row["name"]: row for row in results_table.results(LIMITS, RUN, CORE)}
    assert rows["noise"]["status"] == "missed, stretch"
    assert rows["logic_bench"]["figure"] == "not measured"
    assert rows["logic_bench"]["status"] == "not measured"


def test_a_row_missing_from_the_run_fails(tmp_path):
    short = tmp_path / "run.md"
    short.write_text("\n".join(RUN.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(results_table.TableError):
        results_table.results(LIMITS, short, CORE)


def test_a_garbled_table_fails(tmp_path):
    garbled = tmp_path / "run.md"
    garbled.write_text(RUN.read_text().replace("| 105.5 | uV |", "| 105.5 |"))
    with pytest.raises(results_table.TableError):
        results_table.read_table(garbled)
    with pytest.raises(results_table.TableError):
        results_table.read_table(tmp_path / "missing.md")


def test_the_readme_block_is_replaced_and_needs_its_markers():
    text = f"before\n{results_table.README_START}\nold\n{results_table.README_END}\nafter\n"
    assert results_table.replace_readme(text, "new") == \
        f"before\n{results_table.README_START}\nnew\n{results_table.README_END}\nafter\n"
    with pytest.raises(results_table.TableError):
        results_table.replace_readme("no markers", "new")
