import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import logic_bench  # noqa: E402
from logic_bench import BENCHES, Bench, BenchError, read_log  # noqa: E402

CASES = ROOT / "tests/cases"
LOGIC = BENCHES["bench"]
RESET = BENCHES["reset"]


def case_bench(name, top):
    return Bench("logic", [f"tests/cases/{name}"], top, "failures", "checks", "FAIL")


# KNOWN ANSWERS

def test_logic_log_of_the_case():
    figures, listed = read_log((CASES / "logic_bench_run.log").read_text(), LOGIC)
    assert figures == {"checks": "40", "done_cycles_max": "102.63", "failures": "2"}
    assert listed == ["FAIL code_13.trim: TRIM 12, expected 13",
                      "FAIL code_13.residual: -1.000 LSB in operation"]


def test_reset_log_with_one_unknown():
    text = "UNKNOWN case_2.SAT\nreset.checked_outputs = 40\nreset.unknown_outputs = 1\n"
    figures, listed = read_log(text, RESET)
    assert figures["unknown_outputs"] == "1"
    assert listed == ["UNKNOWN case_2.SAT"]


def test_clean_reset_log():
    figures, listed = read_log("reset.checked_outputs = 40\nreset.unknown_outputs = 0\n", RESET)
    assert figures["unknown_outputs"] == "0"
    assert listed == []


# MISSING OR GARBLED OUTPUT

@pytest.mark.parametrize("text", [
    "logic.checks = 40\n",
    "logic.checks = 40\nlogic.failures =\n",
    "logic.checks = 40\nlogic.failures = two\n",
    "logic.checks = 40\nlogic.failures: 0\n",
    "logic.checks = 40\nlogic.failures = 0.5\n",
    "logic.checks = 40\nlogic.failures = -1\n",
    "logic.checks = 40\nlogic.failures = 0\nlogic.failures = 0\n",
    "logic.failures = 0\n",
    "logic.checks = 0\nlogic.failures = 0\n",
    "FAIL a.trim: TRIM 1, expected 2\nlogic.checks = 40\nlogic.failures = 0\n",
    "logic.checks = 40\nlogic.failures = 2\nFAIL a.trim: TRIM 1, expected 2\n",
    "reset.checked_outputs = 40\nreset.unknown_outputs = 0\n",
    "",
])
def test_bad_logic_log_fails(text):
    with pytest.raises(BenchError):
        read_log(text, LOGIC)


def test_reset_figure_under_the_wrong_name_fails():
    with pytest.raises(BenchError):
        read_log("reset.checked_outputs = 40\nreset.unknown = 0\n", RESET)


# RUNS THROUGH ICARUS

def test_summary_of_a_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(BENCHES, "bench", case_bench("logic_summary_tb.sv", "logic_summary_tb"))
    assert logic_bench.main(["bench", "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 3" in lines
    assert "checks = 12" in lines
    assert sum(line.startswith("FAIL ") for line in lines) == 3


def test_compile_failure_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(BENCHES, "bench", case_bench("logic_broken_tb.sv", "logic_broken_tb"))
    assert logic_bench.main(["bench", "--out", str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert "failures" not in output.out
    assert "iverilog failed" in output.err


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError):
        logic_bench.simulate(case_bench("no_such_tb.sv", "no_such_tb"), tmp_path)


def test_run_without_summary_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(BENCHES, "bench", case_bench("logic_silent_tb.sv", "logic_silent_tb"))
    assert logic_bench.main(["bench", "--out", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""
