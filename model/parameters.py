import json
import math
from dataclasses import dataclass
from pathlib import Path

BITS = 6


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Mode:                      # the amplifier and its DAC with CAL low (operation) or high
    open_loop_gain: float        # V/V
    offset: float                # V, input intercept at code 100000
    dac_gain: tuple              # V/A, V/A^2, V/A^3: fall of the offset with X minus Y current
    code0_current: float         # A, X minus Y at code 0
    bit_steps: tuple             # A, rise of X minus Y for bits 0 to 5


@dataclass(frozen=True)
class Parameters:
    corner: str
    temperature: float           # C
    supply: float                # V
    divider_ratio: float         # TAP over OUT
    operation: Mode
    calibration: Mode
    threshold: float             # V, detector trip level V_M
    flicker_1khz: float          # V^2/Hz at the input, op-amp flicker at 1 kHz
    thermal: float               # V^2/Hz at the input, op-amp white noise
    divider_noise: float         # V^2/Hz at the tap, both resistor strings

    def to_dict(self):
        return {
            "corner": self.corner,
            "temperature_c": self.temperature,
            "supply_v": self.supply,
            "divider_ratio": self.divider_ratio,
            "operation": _mode_dict(self.operation),
            "calibration": _mode_dict(self.calibration),
            "threshold_v": self.threshold,
            "noise": {
                "flicker_1khz_v2_hz": self.flicker_1khz,
                "thermal_v2_hz": self.thermal,
                "divider_v2_hz": self.divider_noise,
            },
        }


def _mode_dict(mode):
    return {
        "open_loop_gain": mode.open_loop_gain,
        "offset_v": mode.offset,
        "dac_gain": list(mode.dac_gain),
        "code0_current_a": mode.code0_current,
        "bit_steps_a": list(mode.bit_steps),
    }


# READING

def _number(table, key, where, positive=False):
    if key not in table:
        raise ParameterError(f"{where}: missing {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: {key} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{where}: {key} must be above zero: {value!r}")
    return float(value)


def _numbers(table, key, where, count):
    if key not in table:
        raise ParameterError(f"{where}: missing {key}")
    values = table[key]
    if not isinstance(values, list) or len(values) != count:
        raise ParameterError(f"{where}: {key} must be a list of {count} numbers")
    return tuple(_number({key: value}, key, where) for value in values)


def _mode(table, where):
    if not isinstance(table, dict):
        raise ParameterError(f"{where} must be a table")
    mode = Mode(
        open_loop_gain=_number(table, "open_loop_gain", where, positive=True),
        offset=_number(table, "offset_v", where),
        dac_gain=_numbers(table, "dac_gain", where, 3),
        code0_current=_number(table, "code0_current_a", where),
        bit_steps=_numbers(table, "bit_steps_a", where, BITS),
    )
    if mode.dac_gain[0] <= 0:
        raise ParameterError(f"{where}: a set bit must raise OUT, so dac_gain[0] must be above zero")
    if any(step <= 0 for step in mode.bit_steps):
        raise ParameterError(f"{where}: every bit step must raise X minus Y")
    return mode


def from_dict(table):
    if not isinstance(table, dict):
        raise ParameterError("the parameter file must hold a table")
    noise = table.get("noise")
    if not isinstance(noise, dict):
        raise ParameterError("missing noise table")
    corner = table.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ParameterError("missing corner name")
    return Parameters(
        corner=corner,
        temperature=_number(table, "temperature_c", "file"),
        supply=_number(table, "supply_v", "file", positive=True),
        divider_ratio=_number(table, "divider_ratio", "file", positive=True),
        operation=_mode(table.get("operation"), "operation"),
        calibration=_mode(table.get("calibration"), "calibration"),
        threshold=_number(table, "threshold_v", "file", positive=True),
        flicker_1khz=_number(noise, "flicker_1khz_v2_hz", "noise"),
        thermal=_number(noise, "thermal_v2_hz", "noise"),
        divider_noise=_number(noise, "divider_v2_hz", "noise", positive=True),
    )


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read the parameter file {path}: {error}") from error
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from error
    try:
        return from_dict(table)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from error


def save(parameters, path):
    Path(path).write_text(json.dumps(parameters.to_dict(), indent=2) + "\n")
