import os
import subprocess
import sys
from pathlib import Path

import pytest

from luzsensetrim import measure
from luzsensetrim.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/trim_transfer_run.log"


def case():
    return measure.read_trim_transfer(CASE.read_text())


# KNOWN ANSWER
# The case has nulls 130 uV apart, residuals between -72 and +62 uV, and edge brackets of
# [-10, -5], [-135, -128] and [-262, -250] uV against nulls at 0, -130 and -260 uV. Its widest
# swing of OUT is 47 uV, in the low window of the third calibration.

def test_lsb_window_and_zones_of_the_case():
    result = measure.trim_transfer(*case())
    assert result["lsb"] == pytest.approx(130e-6, rel=1e-6)
    assert result["window_low"] == pytest.approx(-72e-6, abs=0.1e-6)
    assert result["window_high"] == pytest.approx(62e-6, abs=0.1e-6)
    assert result["zones"][33] == pytest.approx(10e-6, abs=1e-9)
    assert result["zones"][34] == pytest.approx(7e-6, abs=1e-9)
    assert result["zones"][35] == pytest.approx(12e-6, abs=1e-9)


def run_post(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches/post_trim_transfer.py")],
                            env=environment, capture_output=True, text=True, check=True)
    return measure.read_figures(result.stdout, ["lsb_uv", "window_low_uv", "window_high_uv",
                                                "unsure_uv", "unsure_lsb", "out_pp_uv"])


def test_post_script_prints_the_case(tmp_path):
    figures = run_post(tmp_path, CASE.read_text())
    assert figures["lsb_uv"] == pytest.approx(130.0, abs=0.01)
    assert figures["window_low_uv"] == pytest.approx(-72.0, abs=0.1)
    assert figures["window_high_uv"] == pytest.approx(62.0, abs=0.1)
    assert figures["unsure_uv"] == pytest.approx(12.0, abs=0.01)
    assert figures["unsure_lsb"] == pytest.approx(12 / 130, abs=0.001)
    assert figures["out_pp_uv"] == pytest.approx(47.0, abs=0.001)


# ORDER

def test_post_script_takes_the_widest_zone_in_either_order(tmp_path):
    lines = CASE.read_text().splitlines()
    figures = run_post(tmp_path, "\n".join(reversed(lines)) + "\n")
    assert figures["unsure_uv"] == pytest.approx(12.0, abs=0.01)
    assert figures["window_low_uv"] == pytest.approx(-72.0, abs=0.1)
    assert figures["window_high_uv"] == pytest.approx(62.0, abs=0.1)
    assert figures["out_pp_uv"] == pytest.approx(47.0, abs=0.001)


def test_results_do_not_depend_on_the_order_of_lines():
    nulls, calibrations = case()
    forward = measure.trim_transfer(nulls, calibrations)
    backward = measure.trim_transfer(dict(reversed(list(nulls.items()))), calibrations[::-1])
    assert forward == backward


def test_a_residual_just_past_an_edge_widens_the_window():
    nulls, calibrations = case()
    offset, code, done, out_low, snsn_low, snsp_low, out_high, snsn_high, snsp_high = \
        calibrations[2]
    deeper = (offset + 1e-6, code, done, out_low + 8 * 10e-6, snsn_low, snsp_low,
              out_high + 8 * 10e-6, snsn_high, snsp_high)
    result = measure.trim_transfer(nulls, calibrations + [deeper])
    assert result["window_low"] == pytest.approx(-80e-6, abs=0.1e-6)
    assert result["window_high"] == pytest.approx(62e-6, abs=0.1e-6)


def test_an_edge_on_the_far_side_of_its_null_counts_too():
    nulls, calibrations = case()
    nulls[34] = -150e-6
    result = measure.trim_transfer(nulls, calibrations)
    assert result["zones"][34] == pytest.approx(22e-6, abs=1e-9)


def test_mixed_codes_across_an_edge_count_as_unsure():
    nulls, calibrations = case()
    offset, *rest = calibrations[2]
    mixed = (offset - 20e-6, *rest)
    result = measure.trim_transfer(nulls, calibrations + [mixed])
    assert result["zones"][33] == pytest.approx(25e-6, abs=1e-9)


# BAD INPUT

def test_missing_or_garbled_lines_fail():
    text = CASE.read_text()
    with pytest.raises(MeasurementError):
        measure.read_trim_transfer(text.replace("null 34 -0.00013\n", "").replace(
            "null 35 -0.00026\n", ""))
    with pytest.raises(MeasurementError):
        measure.read_trim_transfer("null 33 0\nnull 34 -0.00013\n")
    with pytest.raises(MeasurementError):
        measure.read_trim_transfer(text.replace("calibration -2e-05 33 1", "calibration -2e-05 33"))
    with pytest.raises(MeasurementError):
        measure.read_trim_transfer(text.replace("null 34 -0.00013", "null 34 nan"))
    with pytest.raises(MeasurementError):
        measure.read_trim_transfer(text.replace("calibration -2e-05 33", "calibration -2e-05 33.5"))


def test_unfinished_calibration_fails():
    nulls, calibrations = case()
    offset, code, _, *rest = calibrations[0]
    with pytest.raises(MeasurementError):
        measure.trim_transfer(nulls, [(offset, code, 0.0, *rest)] + calibrations[1:])


def test_edge_without_both_sides_fails():
    nulls, calibrations = case()
    with pytest.raises(MeasurementError):
        measure.trim_transfer(nulls, [row for row in calibrations if row[1] != 32])


def test_nulls_that_rise_with_the_code_fail():
    nulls, calibrations = case()
    with pytest.raises(MeasurementError):
        measure.trim_transfer({33: nulls[35], 34: nulls[34], 35: nulls[33]}, calibrations)


def test_swings_of_the_case_and_bad_swing_lines():
    swings = measure.read_swings(CASE.read_text())
    assert len(swings) == 14
    assert max(swings) == pytest.approx(47e-6)
    for bad in ("swing 1e-08", "swing 1e-08 abc", "swing 1e-08 -2e-08", "swing nan 1e-08"):
        with pytest.raises(MeasurementError):
            measure.read_swings(CASE.read_text() + bad + "\n")
    with pytest.raises(MeasurementError):
        measure.read_swings("calibration -2e-05 33 1 0.1596 1e-06 0.02 0.6396 1e-06 0.08\n")
