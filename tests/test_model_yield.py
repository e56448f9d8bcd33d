import dataclasses
import json

import numpy as np
import pytest

from model import calibration_yield, equations, parameters
from model.parameters import ParameterError
from test_model import SENSITIVITY, UNIT, ideal

LSB = 2 * UNIT * SENSITIVITY


def shifted(model, offset, scale=1.0):
    steps = tuple(step * scale for step in model.operation.bit_steps)
    return calibration_yield.part(model, offset, model.calibration.offset - model.operation.offset, steps)


def test_spread_of_samples_known_answer():
    nominal = ideal(0.0)
    samples = [shifted(nominal, offset, scale) for offset, scale in ((-1e-3, 0.99), (0.0, 1.0), (1e-3, 1.01))]
    measured = calibration_yield.spread(samples)
    assert measured.raw_sigma == pytest.approx(1e-3)
    assert measured.mode_sigma == pytest.approx(0.0, abs=1e-12)
    assert measured.step_mean == pytest.approx(nominal.operation.bit_steps)
    assert np.sqrt(measured.step_covariance[5, 5]) == pytest.approx(0.01 * 32e-9)


def test_range_margins_of_ideal_dac():
    low, high = calibration_yield.range_margins(ideal(0.0), raw_sigma=LSB)
    # With CAL high the mid-scale offset reads half an LSB high, so 32.5 LSB down and 30.5 up
    assert low == pytest.approx(32.5)
    assert high == pytest.approx(30.5)
    low, high = calibration_yield.range_margins(ideal(10 * LSB), raw_sigma=2 * LSB)
    assert (low, high) == pytest.approx((21.25, 10.25))


def test_sweep_of_ideal_parts_stays_within_half_an_lsb():
    nominal = ideal(0.0)
    samples = [shifted(nominal, offset) for offset in (-1e-3, 0.0, 1e-3)]
    result = calibration_yield.sweep(nominal, samples, 500, np.random.default_rng(1))
    assert result["worst_trimmed_uv"] <= LSB / 2 * 1e6 * (1 + 1e-9)
    assert result["within_1mv_pct"] == 100
    assert result["sat_pct"] == 0


def test_sweep_counts_saturated_parts():
    nominal = ideal(0.0)
    samples = [shifted(nominal, offset) for offset in (-8e-3, 0.0, 8e-3)]
    result = calibration_yield.sweep(nominal, samples, 2000, np.random.default_rng(1))
    # a raw sigma of 8 mV against a range of about 4.1 mV either side
    assert 50 < result["sat_pct"] < 70
    assert result["within_1mv_pct"] < 50


def test_missing_runs_fail(tmp_path):
    with pytest.raises(ParameterError, match="cannot read"):
        calibration_yield.read_runs(tmp_path, "tt")
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    parameters.save(ideal(0.0), folder / "parameters.json")
    with pytest.raises(ParameterError, match="fewer than two"):
        calibration_yield.read_runs(tmp_path, "tt")
