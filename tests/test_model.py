import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from model import equations, parameters
from model.parameters import Mode, ParameterError, Parameters

CASES = Path(__file__).parent / "cases"
UNIT = 0.5e-9                    # A
HALF = UNIT / 2
SENSITIVITY = 130e3              # V/A, offset fall per ampere of X minus Y


def ideal(raw_offset, dac_sign=1.0):
    """An amplifier of unbounded gain with an exact binary DAC and half unit."""
    steps = tuple(2 * UNIT * (1 << bit) for bit in range(6))
    gain = (dac_sign * SENSITIVITY, 0.0, 0.0)
    operation = Mode(open_loop_gain=1e12, offset=raw_offset, dac_gain=gain,
                     code0_current=-63 * UNIT + HALF, bit_steps=steps)
    # With CAL high the half unit sits on Y, so at the same code X minus Y is one unit lower
    calibration = dataclasses.replace(operation, code0_current=-63 * UNIT - HALF,
                                      offset=raw_offset + dac_sign * SENSITIVITY * 2 * HALF)
    return Parameters(corner="ideal", temperature=27.0, supply=1.2, divider_ratio=0.125,
                      operation=operation, calibration=calibration, threshold=0.6,
                      flicker_1khz=1e-14, thermal=1e-14, divider_noise=2e-15)


def worst_residual(make):
    raws = np.linspace(-3.5e-3, 3.5e-3, 141)
    return max(abs(equations.trimmed_offset(make(raw))) for raw in raws)


# TRIM

def test_ideal_amplifier_trims_within_half_an_lsb():
    lsb = 2 * UNIT * SENSITIVITY
    assert equations.lsb(ideal(0.0).operation) == pytest.approx(lsb)
    assert worst_residual(ideal) <= lsb / 2 * (1 + 1e-9)


def test_search_ends_on_largest_code_below_the_null():
    lsb = 2 * UNIT * SENSITIVITY
    model = ideal(3.3 * lsb)
    # With CAL high the offset reads half an LSB higher, 3.8 LSB, and three steps keep it above zero
    assert equations.search(model) == 32 + 3
    assert equations.trimmed_offset(model) == pytest.approx(0.3 * lsb, abs=1e-9)
    assert equations.search(ideal(3.6 * lsb)) == 32 + 4


def test_swapped_detector_fails_the_half_lsb_check(monkeypatch):
    lsb = 2 * UNIT * SENSITIVITY
    flipped = equations.detector_high
    monkeypatch.setattr(equations, "detector_high", lambda model, code: not flipped(model, code))
    assert worst_residual(ideal) > lsb


def test_swapped_dac_sign_is_refused():
    table = ideal(0.0, dac_sign=-1.0).to_dict()
    with pytest.raises(ParameterError, match="raise OUT"):
        parameters.from_dict(table)


def test_offset_beyond_range_saturates():
    lsb = 2 * UNIT * SENSITIVITY
    assert equations.search(ideal(40 * lsb)) == 63
    assert equations.search(ideal(-40 * lsb)) == 0
    assert equations.saturated(63) and equations.saturated(0) and not equations.saturated(32)


# CLOSED LOOP AND THRESHOLD

def test_output_known_answer():
    model = ideal(0.5e-3)
    assert equations.output(model, 32, 0.020) == pytest.approx(8 * (0.020 - 0.5e-3), rel=1e-9)
    finite = dataclasses.replace(model, operation=dataclasses.replace(model.operation, open_loop_gain=8e3))
    assert equations.closed_loop_gain(finite) == pytest.approx(8 / 1.001)


def test_set_bit_raises_output():
    model = ideal(0.0)
    assert equations.output(model, 63, 0.05) > equations.output(model, 32, 0.05) > equations.output(model, 0, 0.05)


def test_threshold_share_moves_the_null():
    model = ideal(0.0)
    slow = dataclasses.replace(model, calibration=dataclasses.replace(model.calibration, open_loop_gain=1e3))
    assert equations.threshold_share(slow) == pytest.approx(0.6e-3)
    # OUT reaches V_M from a zero input only once the offset is 0.6 mV below zero, 4.6 LSB
    assert equations.search(slow) == equations.search(model) + 5
    assert equations.trimmed_offset(slow) == pytest.approx(-5 * 2 * UNIT * SENSITIVITY)


# TEMPERATURE AND NOISE

def test_drift_follows_absolute_temperature():
    model = ideal(1e-3)
    code = equations.search(model)
    trim = equations.trim_voltage(model, code)
    assert trim == pytest.approx(-SENSITIVITY * equations.dac_current(model.operation, code))
    assert equations.drift(model, code, 27.0) == 0
    assert equations.drift(model, code, 105.0) == pytest.approx(trim * 78 / 300.15)
    assert equations.drift(model, code, -40.0) == pytest.approx(-trim * 67 / 300.15)


def test_noise_adds_powers_and_flicker_falls_with_frequency():
    model = ideal(0.0)
    assert equations.noise_density(model, 1e3) == pytest.approx(np.sqrt(2.2e-14))
    assert equations.noise_density(model, 1e4) == pytest.approx(np.sqrt(1.3e-14))


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    model = parameters.load(CASES / "model_parameters_tt.json")
    assert model.corner == "tt"
    assert model.operation.bit_steps[5] == pytest.approx(30.75e-9, rel=1e-3)
    parameters.save(model, tmp_path / "copy.json")
    assert parameters.load(tmp_path / "copy.json") == model


def test_missing_parameter_file_is_an_error(tmp_path):
    with pytest.raises(ParameterError, match="cannot read"):
        parameters.load(tmp_path / "absent.json")


def test_garbled_parameter_file_is_an_error(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text((CASES / "model_parameters_tt.json").read_text()[:200])
    with pytest.raises(ParameterError, match="not JSON"):
        parameters.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda table: table["operation"].pop("offset_v"), "missing offset_v"),
    (lambda table: table["calibration"].update(open_loop_gain="high"), "not a finite number"),
    (lambda table: table["operation"].update(bit_steps_a=[1e-9] * 5), "list of 6"),
    (lambda table: table["operation"].update(bit_steps_a=[1e-9] * 5 + [-3e-8]), "every bit step"),
    (lambda table: table.pop("noise"), "noise"),
])
def test_incomplete_parameter_file_is_an_error(tmp_path, change, message):
    table = json.loads((CASES / "model_parameters_tt.json").read_text())
    change(table)
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(table))
    with pytest.raises(ParameterError, match=message):
        parameters.load(path)
