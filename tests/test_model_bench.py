from pathlib import Path

import numpy as np
import pytest

from model import bench, equations, parameters, spice
from model.bench import BenchError
from model.spice import SimulationError

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "model_amplifier_tt.log").read_text()


# LOG READING

def test_reads_known_figures_from_amplifier_log():
    figures = spice.read_figures(LOG, ["operation20_needed", "calibration_m16_out", "operation80_p16_x"])
    assert figures == {"operation20_needed": 3.2384e-05, "calibration_m16_out": 0.541828,
                       "operation80_p16_x": 0.209711}


def test_amplifier_log_gives_known_gain_and_offset():
    figures = spice.read_figures(LOG, bench.amplifier_names(bench.amplifier_path(0.578907)))
    gain, offset = bench.fit_line(figures, ("operation20", "operation80"))
    assert gain == pytest.approx(50877, rel=1e-3)
    assert offset == pytest.approx(29.24e-6, abs=0.05e-6)
    first, _, _ = bench.fit_dac_gain(figures, ["operation20", "operation80"], gain)
    assert first == pytest.approx(136.84e3, rel=1e-3)


def test_missing_figure_fails():
    with pytest.raises(SimulationError, match="missing figures: operation20_volts"):
        spice.read_figures(LOG, ["operation20_needed", "operation20_volts"])


@pytest.mark.parametrize("line", ["operation20_out = 0.15q9", "operation20_out = nan",
                                  "operation20_out = 0.2\noperation20_out = 0.2"])
def test_garbled_or_repeated_figure_fails(line):
    with pytest.raises(SimulationError):
        spice.read_figures(line + "\n", ["operation20_out"])


def test_simulator_errors_are_found():
    log = "No. of Data Rows : 1\nError: no such vector v(x)\nERROR: fatal error in ngspice\n"
    assert len(spice.simulator_errors(log)) == 2
    assert spice.simulator_errors("Note: Dynamic gmin stepping completed\n") == []


# FITS

def servo_figures(gain, offset, points):
    return {key: value for name, needed in points
            for key, value in ((f"{name}_needed", needed), (f"{name}_out", gain * (needed - offset)))}


def test_fit_line_known_answer_in_either_order():
    figures = servo_figures(5e4, 30e-6, [("low", 30e-6 + 0.16 / 5e4), ("high", 30e-6 + 0.64 / 5e4)])
    assert bench.fit_line(figures, ("low", "high")) == pytest.approx((5e4, 30e-6))
    assert bench.fit_line(figures, ("high", "low")) == pytest.approx((5e4, 30e-6))


def test_fit_line_refuses_inverted_gain():
    figures = servo_figures(-5e4, 0.0, [("low", -0.16 / 5e4), ("high", -0.64 / 5e4)])
    with pytest.raises(BenchError, match="no positive gain"):
        bench.fit_line(figures, ("low", "high"))


def injection_figures(name, sensitivity, gain):
    """Needed input and OUT at each injection, with the servo letting OUT rise 8 times the fall."""
    figures = {}
    for point, current in [(name, 0.0), (f"{name}_zero", 0.0)] + [
            (f"{name}_{bench._tag(c)}", c) for c in bench.INJECTIONS]:
        fall = sensitivity * 2 * current
        out = 0.4 + 8 * fall
        figures[f"{point}_needed"] = 50e-6 - fall + out / gain
        figures[f"{point}_out"] = out
    return figures


def test_fit_dac_gain_known_answer_and_sign():
    figures = injection_figures("operation20", 137e3, 5e4)
    first, second, third = bench.fit_dac_gain(figures, ["operation20"], 5e4)
    assert first == pytest.approx(137e3, rel=1e-6)
    assert abs(second) * 32e-9 < 1e-3 * first and abs(third) * (32e-9) ** 2 < 1e-3 * first
    with pytest.raises(BenchError, match="does not lower"):
        bench.fit_dac_gain(injection_figures("operation20", -137e3, 5e4), ["operation20"], 5e4)


def test_fit_noise_known_answer():
    frequencies = np.array(bench.NOISE_FREQUENCIES)
    density = np.sqrt(1.5e-14 * 1e3 / frequencies + 1e-14)
    figures = {f"amplifier_frequency{i}": f for i, f in enumerate(frequencies)}
    figures.update({f"amplifier_noise{i}": d for i, d in enumerate(density)})
    assert bench.fit_noise(figures) == pytest.approx((1.5e-14, 1e-14))


def test_dac_steps_from_single_bits():
    figures = {f"dac_cal1_code{code}": -31.75e-9 + 1e-9 * code for code in bench.SINGLE_BITS}
    base, steps = bench.dac_steps(figures, 1)
    assert base == pytest.approx(-31.75e-9)
    assert steps == pytest.approx([1e-9 * (1 << bit) for bit in range(6)])


def test_dac_path_and_sources():
    path = bench.dac_path()
    names = [point[0] for point in path if point[0] is not None]
    assert names == bench.dac_names() and len(names) == 14
    sources = bench.dac_sources(path, {"operation": (0.21, 0.2), "calibration": (0.22, 0.23)}, 1.2)
    trim5 = [line for line in sources if line.startswith("btrim5")][0]
    index = path.index(("dac_cal0_code32", 0, 32))
    assert f", {index}, 1.2," in trim5 and f", {index + 1}, 0.0" in trim5
    assert sources[0].startswith("bxs xs 0 v = pwl(v(path), 0, 0.22,")
    assert sources[0].endswith(f"{len(path) - 1}, 0.21)")


def test_false_dac_step_is_refused():
    steps = tuple(0.96e-9 * (1 << bit) for bit in range(6))
    bench.check_dac(steps, steps)
    with pytest.raises(BenchError, match="bit 0 steps 25"):
        bench.check_dac((25e-9,) + steps[1:], steps)
    with pytest.raises(BenchError, match="bit 3"):
        bench.check_dac(steps, steps[:3] + (steps[3] * 1.05,) + steps[4:])
    halved = steps[:5] + (steps[5] / 2,)
    bench.check_dac(halved, halved)


def test_false_servo_point_is_refused():
    path = bench.amplifier_path(0.578907)
    figures = spice.read_figures(LOG, bench.amplifier_names(path))
    bench.check_servo(figures, path)
    figures["operation80_p8_x"] = figures["operation80_p8_y"] - 0.043
    with pytest.raises(BenchError, match="operation80_p8: false operating point"):
        bench.check_servo(figures, path)
    figures["operation80_p8_x"] = figures["operation80_p8_y"]
    figures["calibration_needed"] = -0.0474
    with pytest.raises(BenchError, match="calibration: false operating point"):
        bench.check_servo(figures, path)


def test_path_starts_in_operation_and_ends_in_calibration():
    path = bench.amplifier_path(0.5)
    names = [point[0] for point in path if point[0] is not None]
    assert len(names) == len(set(names))
    assert path[0] == ("operation20", 0.02, 0.16, 0.0, 0.0)
    assert path[-2][:4] == ("calibration_m16", 0.0, 0.5, 1.0)
    cal = [point[3] for point in path]
    assert cal == sorted(cal)
    sources = bench.amplifier_sources(path, 1.2)
    assert sources[2].startswith("bcal cal 0 v = pwl(v(path), 0, 0.0,")
    assert sources[2].endswith(f"{len(path) - 1}, 1.2)")


# COMPARISON

def test_comparison_takes_the_applied_input():
    model = parameters.load(CASES / "model_parameters_tt.json")
    circuit = {}
    for code in (0, 32, 63):
        for vin in bench.INPUTS:
            label = f"circuit_code{code}_{vin * 1e3:.0f}mv"
            applied = vin - 5e-6
            circuit[f"{label}_input"] = applied
            circuit[f"{label}_out"] = equations.output(model, code, applied) + 20e-6
    rows = bench.comparison(model, circuit, (0, 32, 63))
    assert len(rows) == 6
    assert bench.largest_difference(rows) == pytest.approx(20e-6, abs=1e-9)


def test_comparison_refuses_a_false_circuit_point():
    model = parameters.load(CASES / "model_parameters_tt.json")
    circuit = {"circuit_code32_20mv_input": 0.02, "circuit_code32_20mv_out": 0.9,
               "circuit_code32_80mv_input": 0.08, "circuit_code32_80mv_out": 0.64}
    with pytest.raises(BenchError, match="false operating point"):
        bench.comparison(model, circuit, (32,))


def test_largest_difference_in_either_order():
    rows = [("a", 0.1600, 0.1601), ("b", 0.6400, 0.6397)]
    assert bench.largest_difference(rows) == pytest.approx(300e-6)
    assert bench.largest_difference(rows[::-1]) == pytest.approx(300e-6)
    with pytest.raises(BenchError):
        bench.largest_difference([])
