import os
import sys
from pathlib import Path

import numpy as np

from . import equations, parameters, spice
from .parameters import BITS, Mode, Parameters

INPUTS = (0.020, 0.080)                          # V, SNSP - SNSN
GAIN = 8.0
INJECTIONS = (-16e-9, -8e-9, 8e-9, 16e-9)        # A into X and out of Y, so twice that in X minus Y
CALIBRATION_SWING = 0.02                         # V either side of V_M for the open-loop gain
SERVO_LIMIT = 0.012                              # V, largest input a servo point may need, below its bound
FOLDING_LIMIT = 0.02                             # V, largest X - Y at a servo point
DAC_TOLERANCE = 0.025                            # largest difference of a bit step between CAL high and low
CIRCUIT_LIMIT = 0.1                              # V, OUT from 8 V_in at codes 0 and 63 is about 40 mV
NOISE_FREQUENCIES = (100.0, 316.2, 1000.0, 3162.3, 10000.0)
COMPARED_CODES = (0, equations.FULL_SCALE)
SINGLE_BITS = [0] + [1 << bit for bit in range(BITS)]


class BenchError(Exception):
    pass


def _tag(value):
    return f"{'m' if value < 0 else 'p'}{abs(value) * 1e9:.0f}"


def _code_lines(code, supply):
    return [f"alter vtrim{bit} dc = {level * supply!r}" for bit, level in enumerate(equations.bits_of(code))]


# DETECTOR

def detector_control(supply):
    return [
        "op",
        f"dc vout 0 {supply!r} 0.2m",
        f"meas dc trip when v(det)={supply / 2!r} cross=1",
        'echo "detector_trip = $&trip"',
    ]


# OP-AMP WITH ITS DAC

def _injections(name, vin, target, cal):
    points = [(name, vin, target, cal, 0.0)]
    points += [(f"{name}_{_tag(current)}", vin, target, cal, current) for current in INJECTIONS if current > 0]
    points.append((f"{name}_zero", vin, target, cal, 0.0))
    points += [(f"{name}_{_tag(-current)}", vin, target, cal, -current) for current in INJECTIONS if current > 0]
    return points + [(None, vin, target, cal, 0.0)]


def amplifier_path(threshold):
    """Points (name, input, OUT target, CAL, current into X) along the op-amp run's sweep.

    Operation at 20 and 80 mV comes first. The input then falls to SNSN with OUT held near
    V_M, CAL rises in steps, and the calibration points follow.
    """
    low, high = INPUTS
    path = _injections(f"operation{low * 1e3:.0f}", low, GAIN * low, 0.0)
    path.append((None, (low + high) / 2, GAIN * (low + high) / 2, 0.0, 0.0))
    path += _injections(f"operation{high * 1e3:.0f}", high, GAIN * high, 0.0)
    for fraction in (0.75, 0.5, 0.25, 0.0):
        path.append((None, high * fraction, threshold + (GAIN * high - threshold) * fraction, 0.0, 0.0))
    for cal in (0.25, 0.5, 0.75):
        path.append((None, 0.0, threshold, cal, 0.0))
    path.append(("calibration_low", 0.0, threshold - CALIBRATION_SWING, 1.0, 0.0))
    path.append(("calibration_high", 0.0, threshold + CALIBRATION_SWING, 1.0, 0.0))
    return path + _injections("calibration", 0.0, threshold, 1.0)


def _table(path, column, scale=1.0):
    return ", ".join(f"{index}, {point[column] * scale!r}" for index, point in enumerate(path))


def amplifier_sources(path, supply):
    return [
        f"binp inp 0 v = pwl(v(path), {_table(path, 1)})",
        f"btarget target 0 v = pwl(v(path), {_table(path, 2)})",
        f"bcal cal 0 v = pwl(v(path), {_table(path, 3, supply)})",
        f"binj 0 injx i = pwl(v(path), {_table(path, 4)})",
    ]


QUANTITIES = (("needed", "v(inp) - v(inn)"), ("out", "v(out)"), ("x", "v(x)"), ("y", "v(y)"))


def amplifier_control(path):
    lines = [f"dc vpath 0 {len(path) - 1} 1"]
    lines += [f"let {quantity}_vector = {expression}" for quantity, expression in QUANTITIES]
    for index, point in enumerate(path):
        if point[0] is None:
            continue
        for quantity, _ in QUANTITIES:
            lines += [f"let value = {quantity}_vector[{index}]", f'echo "{point[0]}_{quantity} = $&value"']
    return lines


def amplifier_names(path):
    return [f"{point[0]}_{quantity}" for point in path if point[0] is not None for quantity, _ in QUANTITIES]


def check_servo(figures, path):
    """Every servo point must sit near balance with X and Y together, or the solver found a
    false state (one showed X at 35 mV and Y at 450 mV)."""
    for point in (point[0] for point in path if point[0] is not None):
        needed = figures[f"{point}_needed"]
        apart = figures[f"{point}_x"] - figures[f"{point}_y"]
        if abs(needed) > SERVO_LIMIT or abs(apart) > FOLDING_LIMIT:
            raise BenchError(f"{point}: false operating point, input {needed:.4g} V, X - Y {apart:.4g} V")


def fit_line(figures, names):
    """OUT = A (needed - V_os) through two servo points: returns A and V_os."""
    (first, second) = names
    rise = figures[f"{second}_out"] - figures[f"{first}_out"]
    run = figures[f"{second}_needed"] - figures[f"{first}_needed"]
    if run == 0 or rise / run <= 0:
        raise BenchError(f"the servo points {first} and {second} give no positive gain")
    gain = rise / run
    return gain, figures[f"{first}_needed"] - figures[f"{first}_out"] / gain


def fit_dac_gain(figures, names, gain):
    """Fall of the offset against X minus Y current, cubic through the injections at each point.

    The servo lets OUT move with the injection, so the share OUT / A_OL of the needed input is
    taken out before the fit.
    """
    currents, falls = [], []
    for name in names:
        currents.append(0.0)
        falls.append(0.0)
        for current in INJECTIONS:
            zero = name if current > 0 else f"{name}_zero"
            point = f"{name}_{_tag(current)}"
            needed = figures[f"{zero}_needed"] - figures[f"{point}_needed"]
            moved = figures[f"{zero}_out"] - figures[f"{point}_out"]
            currents.append(2 * current)
            falls.append(needed - moved / gain)
    third, second, first, _ = np.polyfit(currents, falls, 3)
    if first <= 0:
        raise BenchError(f"more current into X does not lower the offset at {', '.join(names)}")
    return float(first), float(second), float(third)


# DAC ALONE

def dac_path():
    """Points (name, CAL, code): each single bit from code 0, CAL high and then low."""
    path = []
    for cal in (1, 0):
        path.append((f"dac_cal{cal}_code0", cal, 0))
        for code in SINGLE_BITS[1:]:
            path += [(f"dac_cal{cal}_code{code}", cal, code), (None, cal, 0)]
    return path


def dac_sources(path, levels, supply):
    def table(values):
        return ", ".join(f"{index}, {value!r}" for index, value in enumerate(values))

    modes = [levels["calibration" if cal else "operation"] for _, cal, _ in path]
    lines = [f"bxs xs 0 v = pwl(v(path), {table([x for x, _ in modes])})",
             f"bys ys 0 v = pwl(v(path), {table([y for _, y in modes])})",
             f"bcal cal 0 v = pwl(v(path), {table([cal * supply for _, cal, _ in path])})"]
    for bit in range(BITS):
        levels_of_bit = [equations.bits_of(code)[bit] * supply for _, _, code in path]
        lines.append(f"btrim{bit} trim{bit} 0 v = pwl(v(path), {table(levels_of_bit)})")
    return lines


def dac_control(path):
    lines = [f"dc vpath 0 {len(path) - 1} 0.5", "let difference = i(vx) - i(vy)"]
    for index, point in enumerate(path):
        if point[0] is not None:
            lines += [f"let value = difference[{2 * index}]", f'echo "{point[0]} = $&value"']
    return lines


def dac_names():
    return [point[0] for point in dac_path() if point[0] is not None]


def dac_steps(figures, cal):
    base = figures[f"dac_cal{cal}_code0"]
    steps = tuple(figures[f"dac_cal{cal}_code{1 << bit}"] - base for bit in range(BITS))
    return base, steps


def check_dac(operation, calibration):
    """Each bit steps alike with CAL high and low, or an operating point was false (one showed
    bit 0 stepping 25 nA with CAL low and 0.9 nA with CAL high). The binary weights are not
    checked here, because a wrong weight is a figure of the model."""
    for bit, (step, other) in enumerate(zip(operation, calibration)):
        if abs(step / other - 1) > DAC_TOLERANCE:
            raise BenchError(f"bit {bit} steps {step * 1e9:.4g} nA with CAL low and {other * 1e9:.4g} nA "
                             f"with CAL high")


# DIVIDER

def feedback_control():
    lines = []
    for vin in INPUTS:
        lines += [f"alter vout dc = {GAIN * vin!r}", "op", "let ratio = v(tap) / v(out)",
                  f'echo "divider_ratio{vin * 1e3:.0f} = $&ratio"', "destroy all"]
    lines += [f"alter vout dc = {GAIN * sum(INPUTS) / 2!r}", "noise v(tap) vout lin 2 1k 2k",
              "let density = noise1.onoise_spectrum[0]", 'echo "divider_noise = $&density"']
    return lines


FEEDBACK_NAMES = ["divider_ratio20", "divider_ratio80", "divider_noise"]


# NOISE

def noise_control():
    lines = ["op", "ac lin 1 1 1", "let gain = mag(v(out) / v(inn))",
             'echo "open_loop_small_signal = $&gain"',
             f"noise v(out) vdrive dec 2 {NOISE_FREQUENCIES[0]!r} {NOISE_FREQUENCIES[-1]!r}"]
    for index in range(len(NOISE_FREQUENCIES)):
        lines += [f"let density = noise1.inoise_spectrum[{index}]",
                  f"let frequency = real(noise1.frequency[{index}])",
                  f'echo "amplifier_noise{index} = $&density"',
                  f'echo "amplifier_frequency{index} = $&frequency"']
    return lines


NOISE_NAMES = (["open_loop_small_signal"] + [f"amplifier_noise{i}" for i in range(len(NOISE_FREQUENCIES))]
               + [f"amplifier_frequency{i}" for i in range(len(NOISE_FREQUENCIES))])


def fit_noise(figures):
    """Flicker at 1 kHz and white power from S(f) = S_white + S_1k 1 kHz / f, least squares."""
    frequencies = np.array([figures[f"amplifier_frequency{i}"] for i in range(len(NOISE_FREQUENCIES))])
    power = np.array([figures[f"amplifier_noise{i}"] for i in range(len(NOISE_FREQUENCIES))]) ** 2
    basis = np.column_stack([1e3 / frequencies, np.ones_like(frequencies)])
    (flicker, white), *_ = np.linalg.lstsq(basis, power, rcond=None)
    if flicker <= 0 or white <= 0:
        raise BenchError(f"op-amp noise does not fit flicker plus white: {power}")
    return float(flicker), float(white)


# WHOLE CIRCUIT

def circuit_control(codes, supply):
    lines = []
    low, high = INPUTS
    for code in codes:
        lines += _code_lines(code, supply) + [f"dc vshunt {low!r} {high!r} {high - low!r}",
                                      "let out_snsn = v(out) - v(snsn)",
                                      "let applied = v(snsp) - v(snsn)"]
        for index, vin in enumerate(INPUTS):
            for quantity, vector in (("out", "out_snsn"), ("input", "applied")):
                lines += [f"let value = {vector}[{index}]",
                          f'echo "circuit_code{code}_{vin * 1e3:.0f}mv_{quantity} = $&value"']
        lines.append("destroy all")
    return lines


def circuit_names(codes):
    return [f"circuit_code{code}_{vin * 1e3:.0f}mv_{quantity}"
            for code in codes for vin in INPUTS for quantity in ("out", "input")]


# BENCH

def block_parameters(folder, header, netlist, corner, supply, temperature):
    cells = spice.ROOT / "cells"
    amplifier_includes = [header, netlist, cells / "opamp.spice", cells / "trim_dac.spice"]

    figures = spice.run(folder, "detector",
                        spice.compose("detector", [header, netlist], {}, detector_control(supply)),
                        ["detector_trip"])
    threshold = figures["detector_trip"]

    path = amplifier_path(threshold)
    amplifier = spice.run(folder, "amplifier",
                          spice.compose("amplifier", amplifier_includes, {}, amplifier_control(path),
                                        amplifier_sources(path, supply)),
                          amplifier_names(path))
    check_servo(amplifier, path)
    operation_gain, operation_offset = fit_line(amplifier, ("operation20", "operation80"))
    calibration_gain, _ = fit_line(amplifier, ("calibration_low", "calibration_high"))
    calibration_offset = amplifier["calibration_needed"] - threshold / calibration_gain

    levels = {
        "operation": tuple(float(np.mean([amplifier[f"operation{vin * 1e3:.0f}_{node}"] for vin in INPUTS]))
                           for node in ("x", "y")),
        "calibration": (amplifier["calibration_x"], amplifier["calibration_y"]),
    }
    path = dac_path()
    dac = spice.run(folder, "dac",
                    spice.compose("dac", [header, netlist, cells / "trim_dac.spice"], {}, dac_control(path),
                                  dac_sources(path, levels, supply)),
                    dac_names())
    check_dac(dac_steps(dac, 0)[1], dac_steps(dac, 1)[1])

    divider = spice.run(folder, "feedback", spice.compose("feedback", [header, netlist], {},
                                                          feedback_control()), FEEDBACK_NAMES)
    noise = spice.run(folder, "noise", spice.compose("noise", amplifier_includes, {}, noise_control()),
                      NOISE_NAMES)
    flicker, white = fit_noise(noise)

    modes = {}
    for name, cal, gain, mode_offset, servo in (
            ("operation", 0, operation_gain, operation_offset, ["operation20", "operation80"]),
            ("calibration", 1, calibration_gain, calibration_offset, ["calibration"])):
        code0, steps = dac_steps(dac, cal)
        modes[name] = Mode(open_loop_gain=gain, offset=mode_offset,
                           dac_gain=fit_dac_gain(amplifier, servo, gain), code0_current=code0, bit_steps=steps)

    result = Parameters(
        corner=corner, temperature=temperature, supply=supply,
        divider_ratio=(divider["divider_ratio20"] + divider["divider_ratio80"]) / 2,
        operation=modes["operation"], calibration=modes["calibration"], threshold=threshold,
        flicker_1khz=flicker, thermal=white, divider_noise=divider["divider_noise"] ** 2)
    return result, noise["open_loop_small_signal"]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        supply = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        pdk_root = os.environ["PDK_ROOT"]
    except (KeyError, ValueError) as error:
        print(f"model bench: environment not set by signoff: {error}", file=sys.stderr)
        return 2
    sample = os.environ.get("SIGNOFF_SEED", "")
    (folder / ".spiceinit").write_text(spice.spiceinit(pdk_root))

    try:
        blocks, small_signal_gain = block_parameters(folder, header, netlist, corner, supply, temperature)
        parameters.save(blocks, folder / "parameters.json")
        model = parameters.load(folder / "parameters.json")
        code = equations.search(model)
        report(model, small_signal_gain, code)
        if sample:
            print(f"mismatch sample {sample}: the whole circuit draws its own mismatch, so it is not compared")
            return 0
        codes = sorted({code, *COMPARED_CODES})
        circuit = spice.run(folder, "circuit",
                            spice.compose("circuit", [header, netlist, spice.ROOT / "cells" / "sense_top.spice"],
                                          {}, circuit_control(codes, supply)),
                            circuit_names(codes))
        compare(model, circuit, codes)
    except (spice.SimulationError, parameters.ParameterError, BenchError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


def report(model, small_signal_gain, code):
    figures = {
        "raw_offset_uv": model.operation.offset * 1e6,
        "trimmed_offset_uv": equations.offset(model.operation, code) * 1e6,
        "code": code,
        "sat": int(equations.saturated(code)),
        "lsb_uv": equations.lsb(model.operation) * 1e6,
        "gain": equations.closed_loop_gain(model),
        "open_loop_db": 20 * np.log10(model.operation.open_loop_gain),
        "open_loop_small_signal_db": 20 * np.log10(small_signal_gain),
        "calibration_open_loop_db": 20 * np.log10(model.calibration.open_loop_gain),
        "threshold_mv": model.threshold * 1e3,
        "threshold_share_uv": equations.threshold_share(model) * 1e6,
        "calibration_offset_uv": model.calibration.offset * 1e6,
        "divider_ratio": model.divider_ratio,
        "dac_gain_kohm": model.operation.dac_gain[0] * 1e-3,
        "unit_na": model.operation.bit_steps[0] / 2 * 1e9,
        "half_step_na": (model.operation.code0_current - model.calibration.code0_current) * 1e9,
        "noise_nv": equations.noise_density(model, 1e3) * 1e9,
        "amplifier_flicker_nv": np.sqrt(model.flicker_1khz) * 1e9,
        "amplifier_thermal_nv": np.sqrt(model.thermal) * 1e9,
        "divider_noise_nv": np.sqrt(model.divider_noise) * 1e9,
        "drift_cold_uv": equations.drift(model, code, -40.0) * 1e6,
        "drift_hot_uv": equations.drift(model, code, 105.0) * 1e6,
    }
    for bit, step in enumerate(model.operation.bit_steps):
        figures[f"bit{bit}_step_na"] = step * 1e9
    for name, value in figures.items():
        print(f"model_{name} = {value:.6g}" if not isinstance(value, int) else f"model_{name} = {value}")


def comparison(model, circuit, codes):
    """Model and whole circuit side by side: (label, model OUT, circuit OUT) at every point.

    The model takes the input that the circuit has between SNSP and SNSN, because the
    divider's current lifts SNSN by a few uV through the shunt's 10 Ohm.
    """
    rows = []
    for code in codes:
        for vin in INPUTS:
            label = f"code{code}_{vin * 1e3:.0f}mv"
            measured = circuit[f"circuit_{label}_out"]
            applied = circuit[f"circuit_{label}_input"]
            if abs(measured - GAIN * vin) > CIRCUIT_LIMIT:
                raise BenchError(f"whole circuit at {label}: OUT {measured:.4g} V, a false operating point")
            rows.append((label, equations.output(model, code, applied), measured))
    return rows


def largest_difference(rows):
    if not rows:
        raise BenchError("no points to compare")
    return max(abs(predicted - measured) for _, predicted, measured in rows)


def compare(model, circuit, codes):
    rows = comparison(model, circuit, codes)
    for label, predicted, measured in rows:
        print(f"model_out_{label}_mv = {predicted * 1e3:.6f}")
        print(f"tran_out_{label}_mv = {measured * 1e3:.6f}")
    print(f"error_uv = {largest_difference(rows) * 1e6:.3f}")


if __name__ == "__main__":
    sys.exit(main())
