import math
from pathlib import Path

import numpy as np
import pytest

from luzsensetrim import measure
from luzsensetrim.measure import MeasurementError, nulling_ratio


# OFFSET AND GAIN

def test_offset_and_gain_known_line():
    offset, gain = measure.offset_and_gain(0.020, 8 * (0.020 - 0.0005), 0.080, 8 * (0.080 - 0.0005))
    assert offset == pytest.approx(0.0005, abs=1e-9)
    assert gain == pytest.approx(8.0, rel=1e-9)


def test_offset_sign_follows_intercept():
    offset, _ = measure.offset_and_gain(0.020, 8 * (0.020 + 0.0003), 0.080, 8 * (0.080 + 0.0003))
    assert offset == pytest.approx(-0.0003, abs=1e-9)


def test_offset_points_in_either_order():
    first = measure.offset_and_gain(0.020, 0.1596, 0.080, 0.6404)
    second = measure.offset_and_gain(0.080, 0.6404, 0.020, 0.1596)
    assert first == pytest.approx(second)


def test_offset_rejects_equal_inputs_and_inverted_gain():
    with pytest.raises(MeasurementError):
        measure.offset_and_gain(0.05, 0.4, 0.05, 0.4)
    with pytest.raises(MeasurementError):
        measure.offset_and_gain(0.020, 0.64, 0.080, 0.16)


# LOG PARSING

def test_read_figures_takes_last_value():
    text = "out_low = 1.0\nnoise\nout_low = 2.5e-1\nout_high=0.7\n"
    assert measure.read_figures(text, ["out_low", "out_high"]) == {"out_low": 0.25, "out_high": 0.7}


def test_read_figures_takes_meas_lines():
    text = "out_low             =  1.602479e-01 from=  1.335000e-03 to=  1.355002e-03\n"
    assert measure.read_figures(text, ["out_low"]) == {"out_low": pytest.approx(0.1602479)}


def test_read_figures_missing_and_garbled():
    with pytest.raises(MeasurementError):
        measure.read_figures("out_low = 1.0\n", ["out_low", "out_high"])
    with pytest.raises(MeasurementError):
        measure.read_figures("out_low = 1.0x\n", ["out_low"])
    with pytest.raises(MeasurementError):
        measure.read_figures("out_low = nan\n", ["out_low"])


def test_read_table_rejects_wrong_shape(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(MeasurementError):
        measure.read_table(path, 4)
    with pytest.raises(OSError):
        measure.read_table(tmp_path / "absent.txt", 4)


# LOOP GAIN

def two_pole_loop(frequency, dc_gain, first_pole, second_pole):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * first_pole)) * (1 + s / (2 * math.pi * second_pole)))


def tian_runs(forward_gain, output_impedance, load_impedance):
    """Solve a loop of gain -A behind Zo into Zl for both of Tian's injections."""
    results = []
    for series_volts, injected_amps in ((1.0, 0.0), (0.0, 1.0)):
        vx = np.empty_like(forward_gain)
        ix = np.empty_like(forward_gain)
        for k, (gain, zo, zl) in enumerate(zip(forward_gain, output_impedance, load_impedance)):
            # unknowns vx, vy, i: vx - vy = Vi; Ii = vx/Zl + i; i = (vy + A vx)/Zo
            matrix = np.array([[1, -1, 0],
                               [1 / zl, 0, 1],
                               [gain / zo, 1 / zo, -1]], dtype=complex)
            solution = np.linalg.solve(matrix, np.array([series_volts, injected_amps, 0], dtype=complex))
            vx[k], ix[k] = solution[0], solution[2]
        results.append((vx, ix))
    return results


def test_tian_matches_return_ratio_with_loading():
    frequency = np.logspace(1, 7, 61)
    forward = two_pole_loop(frequency, 2000.0, 100.0, 2e5)
    zo = np.full_like(forward, 50e3)
    zl = 1 / (1 / 200e3 + 2j * math.pi * frequency * 5e-12)
    (vx1, ix1), (vx2, ix2) = tian_runs(forward, zo, zl)
    loop = measure.tian_loop_gain(vx1, ix1, vx2, ix2)
    expected = forward * zl / (zl + zo)
    assert np.allclose(loop, expected, rtol=1e-9)


def analytic_margin(dc_gain, first_pole, second_pole):
    frequency = np.logspace(0, 9, 200001)
    magnitude = np.abs(two_pole_loop(frequency, dc_gain, first_pole, second_pole))
    crossing = frequency[np.nonzero(magnitude <= 1)[0][0]]
    return crossing, 180 - math.degrees(math.atan(crossing / first_pole) + math.atan(crossing / second_pole))


@pytest.mark.parametrize("second_pole", [1.5e5, 6e5, 3e4])
def test_phase_margin_of_two_pole_loop(second_pole):
    frequency = np.logspace(0, 8, 801)
    loop = two_pole_loop(frequency, 1000.0, 100.0, second_pole)
    crossover, margin = measure.phase_margin(frequency, loop)
    expected_crossover, expected_margin = analytic_margin(1000.0, 100.0, second_pole)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_phase_margin_rejects_positive_feedback_and_no_crossing():
    frequency = np.logspace(0, 8, 801)
    loop = two_pole_loop(frequency, 1000.0, 100.0, 1e5)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, -loop)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency[:100], loop[:100])
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, loop / 1e4)


def nulled_loop(frequency, unity, zero, far_pole):
    """An integrator with a nulling zero and two far poles, plateau unity / zero."""
    s = 2j * math.pi * frequency
    return (2 * math.pi * unity / (s + 2 * math.pi * 10.0)) * (1 + s / (2 * math.pi * zero)) \
        / (1 + s / (2 * math.pi * far_pole)) ** 2


def test_unity_crossing_and_plateau_of_nulled_loop():
    frequency = np.logspace(1, 8, 701)
    loop = nulled_loop(frequency, 1e5, 2.5e5, 5e7)
    crossings = measure.unity_crossings(frequency, loop)
    assert len(crossings) == 1
    dense = np.logspace(4, 6, 200001)
    dense_loop = nulled_loop(dense, 1e5, 2.5e5, 5e7)
    index = np.nonzero(np.abs(dense_loop) <= 1)[0][0]
    assert crossings[0][0] == pytest.approx(dense[index], rel=0.005)
    assert crossings[0][1] == pytest.approx(180 + math.degrees(np.angle(dense_loop[index])), abs=0.3)
    assert measure.plateau(frequency, loop) == pytest.approx(0.4, rel=0.01)
    assert measure.plateau(frequency, nulled_loop(frequency, 1e5, 1.25e5, 5e7)) == pytest.approx(0.8, rel=0.01)


def test_plateau_above_one_reads_above_one():
    frequency = np.logspace(1, 8, 701)
    loop = nulled_loop(frequency, 1e5, 5e4, 1e6)
    crossings = measure.unity_crossings(frequency, loop)
    assert len(crossings) == 1 and crossings[0][0] > 1e6
    assert 1.8 < measure.plateau(frequency, loop) < 2.0


def test_plateau_of_plain_integrator_is_zero():
    frequency = np.logspace(1, 8, 701)
    loop = nulled_loop(frequency, 1e5, 1e12, 1e6)
    assert measure.plateau(frequency, loop) == 0.0


def broken_line(x, points):
    return np.interp(x, [p[0] for p in points], [p[1] for p in points])


def three_crossing_loop(phase_points):
    """|T| falls through one at 100 kHz, rises through it again and falls once more.

    Magnitude and phase are straight in log f between breakpoints on the grid, so the
    crossings and the margins there are exact.
    """
    x = np.linspace(1, 8, 1401)
    log_magnitude = broken_line(x, [(1, 4), (5.5, -0.5), (6, 0.1), (8, -2.9)])
    phase = np.radians(broken_line(x, phase_points))
    return 10 ** x, 10 ** log_magnitude * np.exp(1j * phase)


CROSSINGS_X = (5.0, 5.5 + 0.5 / 1.2, 6.0 + 0.1 / 1.5)


@pytest.mark.parametrize("phase_points, margins", [
    ([(1, -10), (4, -10), (5, -90), (8, -180)], [90 - 30 * (x - 5) for x in CROSSINGS_X]),
    ([(1, -10), (4, -10), (5, -140), (8, -20)], [40 + 40 * (x - 5) for x in CROSSINGS_X]),
])
def test_every_crossing_is_read_and_the_least_margin_found(phase_points, margins):
    frequency, loop = three_crossing_loop(phase_points)
    crossings = measure.unity_crossings(frequency, loop)
    assert [f for f, _ in crossings] == pytest.approx([10 ** x for x in CROSSINGS_X], rel=1e-6)
    assert [m for _, m in crossings] == pytest.approx(margins, abs=1e-6)
    assert min(m for _, m in crossings) == pytest.approx(min(margins), abs=1e-6)
    assert measure.plateau(frequency, loop) == pytest.approx(10 ** 0.1, rel=1e-6)


def test_crossings_and_plateau_reject_bad_input():
    frequency = np.logspace(1, 8, 701)
    loop = nulled_loop(frequency, 1e5, 2.5e5, 5e7)
    with pytest.raises(MeasurementError):
        measure.unity_crossings(frequency, -loop)
    with pytest.raises(MeasurementError):
        measure.unity_crossings(frequency[:400], loop[:400])
    with pytest.raises(MeasurementError):
        measure.unity_crossings(frequency, loop[:-1])
    with pytest.raises(MeasurementError):
        measure.unity_crossings(frequency[::-1], loop[::-1])
    garbled = loop.copy()
    garbled[300] = np.nan
    with pytest.raises(MeasurementError):
        measure.unity_crossings(frequency, garbled)
    with pytest.raises(MeasurementError):
        measure.plateau(frequency[:520], loop[:520])
    with pytest.raises(MeasurementError):
        measure.plateau(frequency[350:], loop[350:])


# SETTLING

def test_settling_of_exponentials_both_edges():
    tau = 1.5e-6
    time = np.linspace(0, 60e-6, 60001)
    rising = 0.2 + 0.4 * (1 - np.exp(-time / tau))
    falling = 0.6 - 0.4 * (1 - np.exp(-time / (2 * tau)))
    expected = tau * math.log(0.4 / 0.4e-3)
    rise = measure.settling_time(time, rising, 0.0, 60e-6, 0.4e-3)
    fall = measure.settling_time(time, falling, 0.0, 60e-6, 0.4e-3)
    assert rise == pytest.approx(expected, rel=0.01)
    assert fall == pytest.approx(2 * expected, rel=0.01)
    assert measure.slowest(rise, fall) == fall
    assert measure.slowest(fall, rise) == fall


def test_settling_counts_from_the_step_and_needs_a_settled_end():
    time = np.linspace(0, 40e-6, 4001)
    step = np.where(time < 10e-6, 0.2, 0.6 - 0.4 * np.exp(-(time - 10e-6) / 1e-6))
    assert measure.settling_time(time, step, 10e-6, 40e-6, 0.4e-3) == pytest.approx(
        1e-6 * math.log(1000), rel=0.01)
    ramp = np.linspace(0, 1, time.size)
    with pytest.raises(MeasurementError):
        measure.settling_time(time, ramp, 0.0, 40e-6, 0.4e-3)
    with pytest.raises(MeasurementError):
        measure.settling_time(time, step, 39.999e-6, 40e-6, 0.4e-3)


def underdamped_step(time, start, final, zeta, omega):
    """Second-order step response from start to final, with its known overshoot fraction."""
    damped = omega * math.sqrt(1 - zeta ** 2)
    phase = math.acos(zeta)
    shape = 1 - np.exp(-zeta * omega * time) * np.sin(damped * time + phase) / math.sqrt(1 - zeta ** 2)
    return start + (final - start) * shape, math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))


def test_overshoot_of_underdamped_edges():
    time = np.linspace(0, 50e-6, 50001)
    rising, fraction = underdamped_step(time, 0.2, 0.6, 0.3, 2 * math.pi * 200e3)
    falling, _ = underdamped_step(time, 0.6, 0.2, 0.3, 2 * math.pi * 200e3)
    assert fraction == pytest.approx(0.372, rel=0.01)
    assert measure.overshoot(time, rising, 0.0, 50e-6, True) == pytest.approx(0.4 * fraction, rel=0.01)
    assert measure.overshoot(time, falling, 0.0, 50e-6, False) == pytest.approx(0.4 * fraction, rel=0.01)


def test_overshoot_of_a_swapped_edge_is_the_whole_step():
    time = np.linspace(0, 50e-6, 50001)
    rising, fraction = underdamped_step(time, 0.2, 0.6, 0.3, 2 * math.pi * 200e3)
    assert measure.overshoot(time, rising, 0.0, 50e-6, False) == pytest.approx(0.4, rel=0.01)


def test_overshoot_of_a_monotonic_edge_is_zero_and_needs_points():
    time = np.linspace(0, 40e-6, 4001)
    falling = 0.6 - 0.4 * (1 - np.exp(-time / 1e-6))
    assert measure.overshoot(time, falling, 0.0, 40e-6, False) == 0.0
    with pytest.raises(MeasurementError):
        measure.overshoot(time, falling, 39.999e-6, 40e-6, False)


def test_largest_in_either_order():
    assert measure.largest(0.05e-3, 47e-3) == 47e-3
    assert measure.largest(47e-3, 0.05e-3) == 47e-3
    with pytest.raises(MeasurementError):
        measure.largest()


# CALIBRATION STATE

def test_thermal_voltage_at_room_and_hot():
    assert measure.thermal_voltage(27.0) == pytest.approx(25.87e-3, rel=1e-3)
    assert measure.thermal_voltage(105.0) == pytest.approx(32.58e-3, rel=1e-3)


def test_least_headroom_in_either_order():
    assert measure.least_headroom(0.20, 0.10, 27.0) == pytest.approx(0.10 / 25.87e-3, rel=1e-3)
    assert measure.least_headroom(0.10, 0.20, 27.0) == pytest.approx(0.10 / 25.87e-3, rel=1e-3)
    assert measure.least_headroom(0.10, 0.20, -40.0) == pytest.approx(0.10 / 20.09e-3, rel=1e-3)


def test_plate_headroom_takes_the_nearer_rail():
    assert measure.plate_headroom(1.2, 1.0, 0.3) == pytest.approx(0.2)
    assert measure.plate_headroom(1.2, 0.5, 0.1) == pytest.approx(0.1)
    assert measure.plate_headroom(1.2, 1.3, 0.3) == pytest.approx(-0.1)
    assert measure.plate_headroom(1.2, 0.4, -0.17) == pytest.approx(-0.17)


# CALIBRATION TIMING

def test_cycles_between():
    assert measure.cycles_between(250e-6, 1.285e-3, 10e-6) == pytest.approx(103.5)
    with pytest.raises(MeasurementError):
        measure.cycles_between(1.3e-3, 250e-6, 10e-6)


def test_least_in_either_order():
    assert measure.least(61.0, 75.5) == 61.0
    assert measure.least(75.5, 61.0) == 61.0
    assert measure.least(-3.0, 80.0) == -3.0
    with pytest.raises(MeasurementError):
        measure.least()


def branch_case(gm2, resistance, capacitance):
    frequency = np.logspace(1, 8, 281)
    omega = 2j * np.pi * frequency
    v_out = np.full(frequency.size, 1e-3 + 2e-4j)
    v_out1 = np.full(frequency.size, 0.05 - 0.01j)
    v_out1[0] = 1 / gm2
    v_z = (omega * capacitance * resistance * v_out + v_out1) / (1 + omega * capacitance * resistance)
    return frequency, v_out1, v_z, v_out, omega * capacitance


def test_nulling_ratio_known_branch():
    frequency, v_out1, v_z, v_out, i_ccref = branch_case(20e-6, 150e3, 1e-12)
    gm2, resistance, ratio = nulling_ratio(frequency, v_out1, v_z, v_out, i_ccref, 1e4)
    assert gm2 == pytest.approx(20e-6, rel=1e-6)
    assert resistance == pytest.approx(150e3, rel=1e-6)
    assert ratio == pytest.approx(3.0, rel=1e-6)


def test_nulling_ratio_scales_with_cc_reference():
    frequency, v_out1, v_z, v_out, i_ccref = branch_case(20e-6, 150e3, 1e-12)
    _, resistance, _ = nulling_ratio(frequency, v_out1, v_z, v_out, 2 * i_ccref, 1e4)
    assert resistance == pytest.approx(75e3, rel=1e-6)


def test_nulling_ratio_rejects_swapped_nodes_and_bad_sweep():
    frequency, v_out1, v_z, v_out, i_ccref = branch_case(20e-6, 150e3, 1e-12)
    with pytest.raises(MeasurementError):
        nulling_ratio(frequency, v_z, v_out1, v_out, i_ccref, 1e4)
    with pytest.raises(MeasurementError):
        nulling_ratio(frequency, -v_out1, v_z, v_out, i_ccref, 1e4)
    with pytest.raises(MeasurementError):
        nulling_ratio(frequency, v_out1, v_z, v_out, i_ccref, 1e9)
    with pytest.raises(MeasurementError):
        nulling_ratio(frequency, v_out1, v_z, v_out, i_ccref, 20)


def test_read_figures_once_refuses_a_repeated_name():
    text = "out_low = 1.0\nout_low = 2.5e-1\n"
    with pytest.raises(MeasurementError, match="printed twice"):
        measure.read_figures(text, ["out_low"], once=True)
    assert measure.read_figures(text, ["out_low"]) == {"out_low": 0.25}


# NOISE SHARES

CASES = Path(__file__).resolve().parent / "cases"

# Magic's names for the same devices, drain and source of the sinks swapped
EXTRACTED = {
    "xcore.xamp.xminp": "xcore.x7", "xcore.xamp.xminn": "xcore.x12",
    "xcore.xamp.xmsinkx": "xcore.x3", "xcore.xamp.xmsinky": "xcore.x31",
    "xcore.xamp.xmbiasd": "xcore.x40", "xcore.xamp.xmmirx": "xcore.x66",
    "xcore.xamp.xmmiry": "xcore.x239", "xcore.xamp.xmcasx": "xcore.x281",
    "xcore.xamp.xmcasy": "xcore.x282", "xcore.xamp.xmauxx": "xcore.x90",
    "xcore.xamp.xmauxy": "xcore.x91", "xcore.xamp.xmauxsx": "xcore.x92",
    "xcore.xamp.xmauxsy": "xcore.x93", "xcore.xamp.xmtail": "xcore.x46",
    "xcore.xdac.xmsx0": "xcore.x11",
    "xdut.xcore.xamp.": "xdut.xcore.xamp_",
    "xdut.xcore.x xdut.xcore.xamp_vbn 0": "0 xdut.xcore.xamp_vbn xdut.xcore.x",
}


def noise_case(replace=None):
    texts = [(CASES / name).read_text() for name in ("noise_print.txt", "noise_listing.txt")]
    for old, new in (replace or {}).items():
        texts = [text.replace(old, new) for text in texts]
    return texts


def shares_of(print_text, listing_text):
    output_density, input_density, entries = measure.read_noise_print(print_text)
    nets = measure.read_device_nets(listing_text)
    return measure.noise_shares(output_density, input_density, entries, nets)


def test_noise_shares_known_answer():
    shares = shares_of(*noise_case())
    expected = {"pair": 62.5, "sinks": 25.0, "mirror": 31.25, "cascodes": 6.25,
                "auxiliary": 5.0, "divider": 31.25, "rest": 15.0}
    assert {name: value * 1e9 for name, value in shares.items()} == pytest.approx(expected, rel=1e-6)


def test_noise_shares_of_extracted_names():
    assert shares_of(*noise_case(EXTRACTED)) == pytest.approx(shares_of(*noise_case()), rel=1e-9)


def test_noise_share_by_nets():
    assert measure.noise_share("n.x.nsg13_lv_nmos", ("x", "vbn", "0", "0")) == "sinks"
    assert measure.noise_share("n.x.nsg13_lv_nmos", ("vbn", "vbn", "0", "0")) is None
    assert measure.noise_share("n.x.nsg13_lv_pmos", ("common", "inn", "x", "vdda")) == "pair"
    assert measure.noise_share("n.x.nsg13_lv_nmos", ("vcx", "x", "0", "0")) == "auxiliary"
    assert measure.noise_share("n.x.nsg13_lv_nmos", ("mirror", "vcx", "x", "0")) == "cascodes"
    assert measure.noise_share("n.xdut.xfeedback.xr3.nr1", ("n2", "0", "n3", "dt")) == "divider"


def test_noise_shares_fail_on_an_empty_share():
    with pytest.raises(MeasurementError, match="mirror"):
        shares_of(*noise_case({"xdut.xcore.xamp.mirror": "xdut.xcore.xamp.elsewhere"}))
    with pytest.raises(MeasurementError, match="pair"):
        shares_of(*noise_case({"xdut.xcore.common": "xdut.xcore.tail"}))


def test_noise_shares_fail_on_missing_or_garbled_input():
    print_text, listing_text = noise_case()
    with pytest.raises(MeasurementError):
        shares_of(print_text.replace("inoise_spectrum", "inoise_other"), listing_text)
    with pytest.raises(MeasurementError):
        shares_of(print_text.replace("= 3.0000000000e-07", "= 3.0e-07x"), listing_text)
    with pytest.raises(MeasurementError):
        shares_of(print_text.replace("= 3.0000000000e-07", "= nan"), listing_text)
    with pytest.raises(MeasurementError, match="no noise"):
        shares_of(print_text.replace("xmsinky.nsg13_lv_nmos =", "xmsinky.nsg13_lv_nmos_total ="),
                  listing_text)
    with pytest.raises(MeasurementError, match="adds up"):
        shares_of(print_text.replace("= 4.0000000000e-07", "= 2.0000000000e-07"), listing_text)
    with pytest.raises(MeasurementError):
        shares_of(print_text, "")
    with pytest.raises(MeasurementError):
        shares_of("", listing_text)


def test_closed_loop_error_known_and_both_signs():
    assert measure.closed_loop_error(0.4, 0.05) == pytest.approx(0.0)
    assert measure.closed_loop_error(0.44, 0.05) == pytest.approx(0.04)
    assert measure.closed_loop_error(0.36, 0.05) == pytest.approx(-0.04)
    assert measure.closed_loop_error(0.8, 0.1) == pytest.approx(0.0)


def test_closed_loop_error_off_the_loop_or_not_finite_fails():
    for vout, vsnsp in ((0.561, 0.05), (0.24, 0.05), (0.4, 0.1), (0.4, 0.025), (math.nan, 0.05), (0.4, math.inf)):
        with pytest.raises(MeasurementError):
            measure.closed_loop_error(vout, vsnsp)
