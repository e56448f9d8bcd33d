"""Figures that the benches derive from raw simulator output."""
import math
import re

import numpy as np

# ngspice's meas lines may trail "from= ... to= ..." or "at= ..." after the value
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s+\S+=.*)?\s*$")


class MeasurementError(Exception):
    pass


# LOG PARSING

def read_figures(text, names, once=False, pattern=FIGURE_LINE):
    """Return the last value printed as `name = number` for each name.

    With once, a name printed twice is an error.
    """
    found = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match or match.group(1) not in names:
            continue
        if once and match.group(1) in found:
            raise MeasurementError(f"{match.group(1)} printed twice")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"garbled figure line: {line.strip()}") from error
        if not math.isfinite(value):
            raise MeasurementError(f"figure is not finite: {line.strip()}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError("missing figures: " + ", ".join(missing))
    return found


def read_table(path, columns):
    """Read an ngspice wrdata file and return its columns as arrays.

    wrdata writes the scale before every vector, so a file of n vectors has
    2n columns; complex vectors take a real and an imaginary column each.
    """
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 2:
        raise MeasurementError(
            f"{path}: expected {columns} columns and two or more rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    return data


# OFFSET AND GAIN

def offset_and_gain(vin_low, out_low, vin_high, out_high):
    """Input intercept and slope of the line through two output points.

    Outputs are referred to SNSN, inputs are SNSP - SNSN.
    """
    if vin_high == vin_low:
        raise MeasurementError("the two inputs are equal")
    gain = (out_high - out_low) / (vin_high - vin_low)
    if gain <= 0:
        raise MeasurementError(f"gain is not positive: {gain}")
    offset = vin_low - out_low / gain
    return offset, gain


# LOOP GAIN

def tian_loop_gain(vx_voltage, ix_voltage, vx_current, ix_current):
    """Loop gain from Tian's two injections at one node.

    The voltage run drives 1 V in series at the node and zero current, the
    current run 1 A into the node and zero series voltage. vx is the node
    voltage on the current-source side and ix the current through the
    series source, both complex.
    """
    denominator = (2 * (ix_voltage * vx_current - vx_voltage * ix_current)
                   + vx_voltage + ix_current)
    return -1.0 / (1.0 - 1.0 / denominator)


def phase_margin(frequency, loop_gain):
    """Unity-gain frequency and phase margin of a loop gain T(f).

    T is the return ratio with the sign of negative feedback taken out, so a
    stable loop has T near +|T| at low frequency, phase margin 180 + arg T at
    the first crossing of |T| = 1 from above.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain below one at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls to one")
    index = below[0]
    log_f = np.log(frequency[index - 1:index + 1])
    log_m = np.log(magnitude[index - 1:index + 1])
    fraction = (0 - log_m[0]) / (log_m[1] - log_m[0])
    crossover = math.exp(log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase = np.unwrap(np.angle(loop_gain))
    if abs(phase[0]) > math.pi / 2:
        raise MeasurementError("loop gain is not negative feedback at the lowest frequency")
    phase_at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return crossover, 180.0 + math.degrees(phase_at)


def unity_crossings(frequency, loop_gain):
    """Frequency and phase margin at every crossing of |T| = 1, in rising frequency.

    The phase is unwrapped from the lowest frequency, so a crossing that lies past
    -180 degrees has a negative margin. The gain must start above one, as negative
    feedback, and end below one.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain)
    if frequency.size < 3 or loop_gain.shape != frequency.shape:
        raise MeasurementError("too few points, or frequency and loop gain of unequal length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies must be positive and rising")
    magnitude = np.abs(loop_gain)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise MeasurementError("loop gain that is zero or not finite")
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain below one at the lowest frequency")
    if magnitude[-1] >= 1:
        raise MeasurementError("loop gain still one or more at the highest frequency")
    phase = np.unwrap(np.angle(loop_gain))
    if abs(phase[0]) > math.pi / 2:
        raise MeasurementError("loop gain is not negative feedback at the lowest frequency")

    log_m = np.log(magnitude)
    log_f = np.log(frequency)
    above = log_m > 0
    crossings = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = -log_m[index] / (log_m[index + 1] - log_m[index])
        crossover = math.exp(log_f[index] + fraction * (log_f[index + 1] - log_f[index]))
        phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((crossover, 180.0 + math.degrees(phase_at)))
    return crossings


# Every loop here falls as an integrator through |T| = 10, so f |T| there is the unity frequency
# f_u that the loop would have without the nulling zero. The zero adds a flat term P in quadrature,
# |T|^2 = (f_u/f)^2 + P^2, which is read from twice to twenty times f_u, above the knee and below
# the far poles. Reading it from f_u and not from the crossover keeps a plateau above one in view.
INTEGRATOR_LEVEL = 10.0
PLATEAU_START = 2.0
PLATEAU_END = 20.0


def integrator_unity(frequency, loop_gain):
    """f |T| where |T| first falls to INTEGRATOR_LEVEL."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(loop_gain))
    below = np.nonzero(magnitude <= INTEGRATOR_LEVEL)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasurementError(f"loop gain does not fall through {INTEGRATOR_LEVEL:g} in the sweep")
    index = below[0]
    log_f = np.log(frequency[index - 1:index + 1])
    log_m = np.log(magnitude[index - 1:index + 1])
    fraction = (math.log(INTEGRATOR_LEVEL) - log_m[0]) / (log_m[1] - log_m[0])
    return INTEGRATOR_LEVEL * math.exp(log_f[0] + fraction * (log_f[1] - log_f[0]))


def plateau(frequency, loop_gain):
    """Level P at which the nulling zero flattens the loop gain, gm1 (R_Z - 1/gm2) / 8.

    P is the largest sqrt(|T|^2 - (f_u/f)^2) between PLATEAU_START and PLATEAU_END times
    f_u, and zero where the far poles keep |T| below the integrator throughout. Where |T|
    rises back through one, P is at least the highest |T| past that crossing.
    """
    crossings = unity_crossings(frequency, loop_gain)
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(loop_gain))
    unity = integrator_unity(frequency, loop_gain)
    if frequency[-1] < PLATEAU_END * unity:
        raise MeasurementError("the sweep ends before the plateau span")
    span = (frequency >= PLATEAU_START * unity) & (frequency <= PLATEAU_END * unity)
    if np.count_nonzero(span) < 5:
        raise MeasurementError("too few points in the plateau span")

    excess = magnitude[span] ** 2 - (unity / frequency[span]) ** 2
    level = math.sqrt(max(excess.max(), 0.0))
    if len(crossings) > 1:
        level = max(level, magnitude[frequency >= crossings[1][0]].max())
    return level


# A loop bench whose operating point failed can end on a transient state that is no DC solution,
# with OUT well away from the gain-8 level, and its AC figures then describe nothing. The band is
# about 15 sigma of the raw offset times 8.
LOOP_GAIN = 8.0
LOOP_BAND = 0.06


def closed_loop_error(vout, vsnsp):
    """OUT less 8 SNSP at the operating point, in volts, with SNSN at ground."""
    if not (math.isfinite(vout) and math.isfinite(vsnsp)):
        raise MeasurementError(f"operating point not finite: OUT {vout}, SNSP {vsnsp}")
    error = vout - LOOP_GAIN * vsnsp
    if abs(error) > LOOP_BAND:
        raise MeasurementError(f"OUT is {1e3 * error:.1f} mV off 8 SNSP at the operating point, "
                               f"beyond {1e3 * LOOP_BAND:.0f} mV")
    return error


def nulling_ratio(frequency, v_out1, v_z, v_out, i_ccref, branch_frequency):
    """R_Z gm2 of the second stage from the loop bench's current run.

    With 1 A into OUT and the loop closed, M6 takes the whole current at the
    lowest frequency, so gm2 = 1 / v(OUT1) there. At branch_frequency the Cc
    branch carries jwCc (v(OUT) - v(Z)), the same current that flows through
    MZ from Z to OUT1. i_ccref is the current of a copy of Cc driven by 1 V.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency[0] * 10 > branch_frequency or frequency[-1] < branch_frequency:
        raise MeasurementError("branch frequency outside the sweep, or too near its start")
    gm2 = (1.0 / v_out1[0]).real
    if gm2 <= 0:
        raise MeasurementError(f"OUT1 does not rise with current into OUT: gm2 = {gm2}")
    index = int(np.argmin(np.abs(frequency - branch_frequency)))
    branch_current = i_ccref[index] * (v_out[index] - v_z[index])
    if abs(branch_current) == 0:
        raise MeasurementError("no current in the Cc branch")
    resistance = ((v_z[index] - v_out1[index]) / branch_current).real
    if resistance <= 0:
        raise MeasurementError(f"R_Z is not positive: {resistance}")
    return gm2, resistance, gm2 * resistance


# SETTLING

def step_window(time, value, step_time, end_time, what):
    """The samples of a trace from step_time to end_time, three or more."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window = (time >= step_time) & (time <= end_time)
    if np.count_nonzero(window) < 3:
        raise MeasurementError(f"too few points in the {what} window")
    return time[window], value[window]


def settling_time(time, value, step_time, end_time, band):
    """Time from step_time until value stays within band of its value at end_time."""
    t, v = step_window(time, value, step_time, end_time, "settling")
    final = v[-1]
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if outside.size == 0:
        return 0.0
    settled = t[outside[-1] + 1] - step_time
    # The value at end_time only stands for the final value if the trace has
    # been inside the band for the last fifth of the window.
    if settled > 0.8 * (end_time - step_time):
        raise MeasurementError("not settled well before the end of the window")
    return settled


def overshoot(time, value, step_time, end_time, rising):
    """How far value passes its value at end_time after a step, in the step's direction.

    A trace that approaches its final value from one side gives zero.
    """
    _, v = step_window(time, value, step_time, end_time, "overshoot")
    beyond = v.max() - v[-1] if rising else v[-1] - v.min()
    return max(beyond, 0.0)


# CALIBRATION STATE

BOLTZMANN_OVER_CHARGE = 8.617333e-5  # V/K


def thermal_voltage(temperature_c):
    return BOLTZMANN_OVER_CHARGE * (temperature_c + 273.15)


def least_headroom(vsd_x, vsd_y, temperature_c):
    """The smaller source-drain voltage of the two input devices, in units of U_T."""
    return min(vsd_x, vsd_y) / thermal_voltage(temperature_c)


def plate_headroom(supply, plate_max, plate_min):
    """How far the free plate of Cc stayed inside the rails, the nearer side."""
    return min(supply - plate_max, plate_min)


# CALIBRATION TIMING

def cycles_between(start_time, end_time, period):
    if end_time <= start_time:
        raise MeasurementError("the end comes before the start")
    return (end_time - start_time) / period


def least(*values):
    """The smallest of several margins."""
    if not values:
        raise MeasurementError("no values")
    return min(values)


def largest(*values):
    """The largest of several swings."""
    if not values:
        raise MeasurementError("no values")
    return max(values)


def slowest(*times):
    if not times:
        raise MeasurementError("no settling times")
    return max(times)


# TRIM TRANSFER

CALIBRATION_FIELDS = 9


def read_trim_transfer(text):
    """Static nulls and calibrations from the trim transfer bench's log.

    A null line is `null CODE OFFSET`, a calibration line is `calibration OFFSET CODE DONE
    OUT_LOW SNSN_LOW SNSP_LOW OUT_HIGH SNSN_HIGH SNSP_HIGH`.
    """
    nulls = {}
    calibrations = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("null", "calibration"):
            continue
        expected = 3 if words[0] == "null" else 1 + CALIBRATION_FIELDS
        if len(words) != expected:
            raise MeasurementError(f"garbled {words[0]} line: {line.strip()}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError as error:
            raise MeasurementError(f"garbled {words[0]} line: {line.strip()}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"value that is not finite: {line.strip()}")
        if words[0] == "null":
            nulls[whole_code(values[0])] = values[1]
        else:
            calibrations.append((values[0], whole_code(values[1])) + tuple(values[2:]))
    if len(nulls) < 2:
        raise MeasurementError("fewer than two static nulls")
    if not calibrations:
        raise MeasurementError("no calibrations")
    return nulls, calibrations


def read_swings(text):
    """Peak-to-peak values of OUT from `swing LOW HIGH` lines, one line a calibration."""
    swings = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "swing":
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError as error:
            raise MeasurementError(f"garbled swing line: {line.strip()}") from error
        if len(values) != 2 or not all(math.isfinite(value) and value >= 0 for value in values):
            raise MeasurementError(f"garbled swing line: {line.strip()}")
        swings.extend(values)
    if not swings:
        raise MeasurementError("no swing lines")
    return swings


def whole_code(value):
    code = round(value)
    if abs(value - code) > 0.01 or not 0 <= code <= 63:
        raise MeasurementError(f"not a trim code: {value}")
    return code


def trim_transfer(nulls, calibrations):
    """LSB, trimmed window and unsure zones from static nulls and calibrations.

    nulls maps an edge code T to the offset at which DET trips with T forced and CAL high.
    Each calibration is (offset, code, done, out_low, snsn_low, snsp_low, out_high, snsn_high,
    snsp_high). The code falls as the offset rises, so the calibrated edge of T lies between
    the greatest offset that gave T or more and the least offset that gave less. The unsure
    zone of T spans that bracket and the static null.
    """
    codes = sorted(nulls)
    lsb = (nulls[codes[0]] - nulls[codes[-1]]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise MeasurementError(f"the nulls do not fall with the code: {nulls}")

    residuals = []
    for offset, code, done, out_low, snsn_low, snsp_low, out_high, snsn_high, snsp_high \
            in calibrations:
        if done < 0.5:
            raise MeasurementError(f"calibration at {offset} did not finish")
        residual, _ = offset_and_gain(snsp_low - snsn_low, out_low - snsn_low,
                                      snsp_high - snsn_high, out_high - snsn_high)
        residuals.append(residual)

    zones = {}
    for edge_code in codes:
        below = [offset for offset, code, *_ in calibrations if code >= edge_code]
        above = [offset for offset, code, *_ in calibrations if code < edge_code]
        if not below or not above:
            raise MeasurementError(f"edge {edge_code} is not bracketed by the calibrations")
        points = (max(below), min(above), nulls[edge_code])
        zones[edge_code] = max(points) - min(points)

    return {"lsb": lsb, "window_low": min(residuals), "window_high": max(residuals),
            "zones": zones}


# NOISE SHARES

NOISE_SHARES = ("pair", "sinks", "mirror", "cascodes", "auxiliary", "divider")

NOISE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s+(.*)$")


def read_noise_print(text):
    """Output noise at one frequency from ngspice's `print all` in the noise1 plot.

    Returns the output and input densities and every `onoise_` entry (device totals
    and their components), all in V/rtHz at the output.
    """
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = NOISE_LINE.match(line)
        if not match:
            if line.lstrip().startswith("onoise_n.") and "=" in line:
                continue  # a resistor's component, named with spaces
            raise MeasurementError(f"garbled noise line: {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"garbled noise line: {line.strip()}") from error
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"noise density that is negative or not finite: {line.strip()}")
        values[match.group(1)] = value
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise MeasurementError(f"{name} missing from the noise print")
    entries = {name[len("onoise_"):]: value for name, value in values.items()
               if name.startswith("onoise_n.")}
    return values["onoise_spectrum"], values["inoise_spectrum"], entries


def read_device_nets(text):
    """Nets of each device in ngspice's `listing expand`, as local net names.

    A net keeps only its last hierarchical component, lower case, and the
    extracted core's `xamp_` prefix is dropped, so the schematic's
    xdut.xcore.xamp.vbn and the extraction's xdut.xcore.xamp_vbn are both vbn.
    """
    nets = {}
    for line in text.splitlines():
        match = LISTING_LINE.match(line)
        if not match:
            continue
        words = match.group(2).split()
        terminals = []
        for word in words:
            if "=" in word or ":" in word:
                break
            terminals.append(local_net(word))
        nets[match.group(1)] = tuple(terminals)
    if not nets:
        raise MeasurementError("no devices in the listing")
    return nets


def local_net(net):
    name = net.rsplit(".", 1)[-1].lower()
    return name[len("xamp_"):] if name.startswith("xamp_") else name


def noise_share(device, nets):
    """The first-stage share that a device's noise counts in, or None.

    MOS terminals are drain, gate, source, bulk. Magic may swap drain and source,
    so the two are taken as a pair.
    """
    if ".xfeedback." in device:
        return "divider"
    if not device.endswith(("nsg13_lv_nmos", "nsg13_lv_pmos")) or len(nets) < 4:
        return None
    gate = nets[1]
    channel = {nets[0], nets[2]}
    if gate in ("inp", "inn") and "common" in channel:
        return "pair"
    if gate == "vbn" and channel & {"x", "y"}:
        return "sinks"
    if gate == "mirror":
        return "mirror"
    if gate in ("vcx", "vcy"):
        return "cascodes"
    if channel & {"vcx", "vcy"}:
        return "auxiliary"
    return None


def noise_shares(output_density, input_density, entries, nets):
    """Input-referred noise of each first-stage share, and of the rest, in V/rtHz.

    entries holds the output noise of each device by name, nets the devices of the
    listing. Device noise is uncorrelated, so a share is the root of the sum of its
    squares divided by the gain. A share with no device fails, as does a listed device
    without noise or device noise that does not add up to the output density.
    """
    if input_density <= 0 or output_density <= 0:
        raise MeasurementError("noise density is not positive")
    gain = output_density / input_density
    powers = {share: 0.0 for share in NOISE_SHARES}
    counts = {share: 0 for share in NOISE_SHARES}
    rest = 0.0
    for device, terminals in nets.items():
        if device not in entries:
            raise MeasurementError(f"no noise for {device}")
        density = entries[device]
        share = noise_share(device, terminals)
        if share is None:
            rest += density ** 2
        else:
            powers[share] += density ** 2
            counts[share] += 1
    empty = [share for share in NOISE_SHARES if counts[share] == 0]
    if empty:
        raise MeasurementError("no device found for " + ", ".join(empty))
    total = sum(powers.values()) + rest
    if abs(math.sqrt(total) / output_density - 1) > 0.01:
        raise MeasurementError(
            f"device noise adds up to {math.sqrt(total):.4g}, output noise is {output_density:.4g}")
    shares = {share: math.sqrt(power) / gain for share, power in powers.items()}
    shares["rest"] = math.sqrt(rest) / gain
    return shares
