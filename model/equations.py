import math

from .parameters import BITS

MID_SCALE = 1 << (BITS - 1)
FULL_SCALE = (1 << BITS) - 1
CALIBRATION_KELVIN = 273.15 + 27.0


def bits_of(code):
    if not 0 <= code <= FULL_SCALE or int(code) != code:
        raise ValueError(f"not a trim code: {code}")
    return [(code >> bit) & 1 for bit in range(BITS)]


# TRIM DAC
# Offsets are input intercepts, the input at which OUT (against SNSN) would reach zero, as in
# the full bench. Currents are X minus Y. A set bit raises that difference, which lowers the
# offset and raises OUT.

def dac_current(mode, code):
    """X minus Y current of the DAC at a code, half unit in the place that the mode gives it."""
    return mode.code0_current + sum(step * bit for step, bit in zip(mode.bit_steps, bits_of(code)))


def dac_shift(mode, current):
    """Fall of the input offset for a change of X minus Y current from mid-scale."""
    first, second, third = mode.dac_gain
    return first * current + second * current ** 2 + third * current ** 3


def offset(mode, code):
    step = dac_current(mode, code) - dac_current(mode, MID_SCALE)
    return mode.offset - dac_shift(mode, step)


def lsb(mode):
    return (offset(mode, 0) - offset(mode, FULL_SCALE)) / FULL_SCALE


# CLOSED LOOP

def closed_loop_gain(parameters):
    return 1.0 / (parameters.divider_ratio + 1.0 / parameters.operation.open_loop_gain)


def output(parameters, code, vin):
    """OUT against SNSN in operation, for a trim code and input SNSP - SNSN."""
    return (vin - offset(parameters.operation, code)) * closed_loop_gain(parameters)


# CALIBRATION

def threshold_share(parameters):
    """Input that the open-loop amplifier needs to lift OUT to the detector threshold."""
    return parameters.threshold / parameters.calibration.open_loop_gain


def detector_high(parameters, code):
    """Both inputs on SNSN and the loop open: OUT = A_OL (0 - V_os) against V_M."""
    return -offset(parameters.calibration, code) > threshold_share(parameters)


def search(parameters):
    """Successive approximation from mid-scale. A high detector clears the trial bit."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if not detector_high(parameters, trial):
            code = trial
    return code


def saturated(code):
    return code in (0, FULL_SCALE)


def trimmed_offset(parameters):
    return offset(parameters.operation, search(parameters))


# TEMPERATURE

def trim_voltage(parameters, code):
    """Input-referred share of the DAC, a fixed current into the first stage's gm."""
    return -parameters.operation.dac_gain[0] * dac_current(parameters.operation, code)


def drift(parameters, code, temperature_c):
    """Change of the trimmed offset from 27 C. In weak inversion gm falls as 1/T, so the trim
    grows as T while the rest of the offset, set by threshold mismatch, is taken as fixed."""
    ratio = (273.15 + temperature_c) / CALIBRATION_KELVIN
    return trim_voltage(parameters, code) * (ratio - 1.0)


# NOISE

def noise_density(parameters, frequency):
    """Input-referred density in V/rtHz: op-amp flicker and white noise and the divider."""
    power = parameters.flicker_1khz * 1e3 / frequency + parameters.thermal + parameters.divider_noise
    return math.sqrt(power)
