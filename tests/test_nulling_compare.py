import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import nulling_compare  # noqa: E402
from nulling_compare import CompareError  # noqa: E402

POST_LOG = (ROOT / "tests/cases/loop_post.log").read_text()


def write_run(folder, pm_deg=85.2, k=7.818, plateau=0.071):
    folder.mkdir(parents=True)
    text = POST_LOG.replace("pm_deg = 85.20", f"pm_deg = {pm_deg}")
    text = text.replace("k = 7.818", f"k = {k}").replace("plateau = 0.0710", f"plateau = {plateau}")
    (folder / "post.log").write_text(text)
    return folder


# RUN FOLDERS

def test_a_run_is_read_with_its_conditions(tmp_path):
    run = nulling_compare.read_run(write_run(tmp_path / "ff_hot_ibias_300n_vin_0.1_sample_7"))
    assert (run["corner"], run["vin"], run["ibias"], run["sample"]) == ("ff_hot", 0.1, "300n", 7)
    assert (run["pm_deg"], run["k"], run["plateau"], run["rz_kohm"]) == (85.2, 7.818, 0.071, 243.4)


def test_a_crossing_without_ibias_or_sample(tmp_path):
    run = nulling_compare.read_run(write_run(tmp_path / "ss_cold_high_vin_0.01"))
    assert (run["corner"], run["vin"], run["ibias"], run["sample"]) == ("ss_cold_high", 0.01, "250n", None)


def test_a_missing_or_garbled_log_fails(tmp_path):
    (tmp_path / "tt_vin_0.05").mkdir()
    with pytest.raises(CompareError):
        nulling_compare.read_run(tmp_path / "tt_vin_0.05")
    folder = write_run(tmp_path / "ss_cold_vin_0.05")
    (folder / "post.log").write_text(POST_LOG.replace("k = 7.818", "k = seven"))
    with pytest.raises(CompareError):
        nulling_compare.read_run(folder)
    (folder / "post.log").write_text(POST_LOG.replace("pm_deg = 85.20\n", ""))
    with pytest.raises(CompareError):
        nulling_compare.read_run(folder)


def test_a_folder_of_another_bench_fails(tmp_path):
    with pytest.raises(CompareError):
        nulling_compare.read_run(write_run(tmp_path / "tt_cal_1"))


def test_samples_and_nominal_runs_are_kept_apart(tmp_path):
    write_run(tmp_path / "tt_vin_0.01", pm_deg=90)
    write_run(tmp_path / "tt_vin_0.01_sample_1", pm_deg=70)
    assert [run["pm_deg"] for run in nulling_compare.read_bench(tmp_path, samples=True)] == [70]
    assert [run["pm_deg"] for run in nulling_compare.read_bench(tmp_path, samples=False)] == [90]
    with pytest.raises(CompareError):
        nulling_compare.read_bench(tmp_path / "missing", samples=False)


# WORST CASES

def runs(*figures):
    return [{"corner": "tt", "vin": 0.01 * (index + 1), "ibias": "250n", "sample": None,
             "pm_deg": pm, "k": k, "plateau": plateau, "rz_kohm": 300}
            for index, (pm, k, plateau) in enumerate(figures)]


def test_worst_in_both_orders():
    for order in (1, -1):
        result = nulling_compare.worst(runs((80, 2.0, 0.1), (60, 5.0, 0.4))[::order])
        assert result["margin"]["pm_deg"] == 60
        assert result["ratio"]["k"] == 2.0
        assert result["plateau"]["plateau"] == 0.4
        assert result["runs"] == 2


def test_the_best_count_keeps_k_and_the_plateau():
    sweep = {
        12: nulling_compare.worst(runs((88, 1.2, 0.0))),
        24: nulling_compare.worst(runs((81, 3.0, 0.1))),
        32: nulling_compare.worst(runs((75, 4.0, 0.3))),
        68: nulling_compare.worst(runs((99, 9.0, 0.51))),
    }
    assert nulling_compare.best_count(sweep) == 24
    assert nulling_compare.best_count(dict(reversed(list(sweep.items())))) == 24
    assert nulling_compare.best_count(sweep, plateau_most=float("inf")) == 68
    sweep[32] = nulling_compare.worst(runs((84, 4.0, 0.5)))
    assert nulling_compare.best_count(sweep) == 32
    with pytest.raises(CompareError):
        nulling_compare.best_count({12: sweep[12], 68: sweep[68]})


def test_designs_must_run_the_same_conditions(tmp_path):
    nulling_compare.same_conditions({"loop": runs((80, 2, 0)), "loop_fixed_rz": runs((70, 3, 0))})
    with pytest.raises(CompareError):
        nulling_compare.same_conditions({"loop": runs((80, 2, 0), (80, 2, 0)), "loop_fixed_rz": runs((70, 3, 0))})


# TABLES

def test_the_comparison_table(tmp_path):
    for bench, offset in (("loop", 0), ("loop_fixed_rz", 10)):
        for ibias in ("200n", "300n"):
            write_run(tmp_path / f"mismatch/spec/{bench}/ss_cold_ibias_{ibias}_vin_0.01_sample_1", pm_deg=70 + offset,
                      k=20)
            write_run(tmp_path / f"mismatch/spec/{bench}/ss_cold_ibias_{ibias}_vin_0.1_sample_1", pm_deg=60 + offset,
                      k=2 + offset)
        write_run(tmp_path / f"mismatch/spec/{bench}/ss_cold_ibias_200n_vin_0.01", pm_deg=10)
        write_run(tmp_path / f"crossings/spec/{bench}/fs_vin_0.02", pm_deg=50 + offset, plateau=0.3)
    lines = nulling_compare.compare_table(tmp_path).splitlines()
    rows = [line.split("  ") for line in lines if line.startswith(("1 corners, 1 samples", "1 crossings, nominal"))]
    assert len(rows) == 6
    tracking = [line for line in lines if "tracking MZ" in line]
    assert "60.0" in tracking[0] and "ss_cold 100 mV 200nA sample 1" in tracking[0]
    assert "2.00" in tracking[0]
    assert "50.0" in tracking[2] and "fs 20 mV" in tracking[2] and "0.30" in tracking[2]
    fixed = [line for line in lines if "fixed rppd" in line]
    assert "70.0" in fixed[1] and "12.00" in fixed[1]


def test_a_run_missing_from_one_design_fails(tmp_path):
    write_run(tmp_path / "mismatch/spec/loop/tt_ibias_200n_vin_0.01_sample_1")
    write_run(tmp_path / "mismatch/spec/loop/tt_ibias_200n_vin_0.01_sample_2")
    write_run(tmp_path / "mismatch/spec/loop_fixed_rz/tt_ibias_200n_vin_0.01_sample_1")
    with pytest.raises(CompareError):
        nulling_compare.compare_table(tmp_path)


def test_the_sweep_names_the_best_count(tmp_path):
    for count, pm in ((16, 70), (24, 80), (32, 75)):
        write_run(tmp_path / f"sweep_{count}/spec/loop_fixed_rz/tt_vin_0.01", pm_deg=pm, k=3)
        write_run(tmp_path / f"sweep_{count}/spec/loop_fixed_rz/ff_hot_vin_0.1", pm_deg=pm + 5, k=1 + count / 16)
    text = nulling_compare.sweep_table(tmp_path)
    assert text.endswith("Best: 24 segments (24 without the plateau bound)\n")
    write_run(tmp_path / "sweep_40/spec/loop_fixed_rz/tt_vin_0.01", pm_deg=89, k=3)
    with pytest.raises(CompareError):
        nulling_compare.sweep_table(tmp_path)
