import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

from . import equations, parameters
from .parameters import BITS, ParameterError

CORNERS = ("tt", "ss_cold", "ff_hot")
ENDS_C = (-40.0, 105.0)
LIMITS_V = (1e-3, 0.4e-3)


def read_runs(folder, corner):
    """Nominal parameters of a corner and those of its mismatch samples."""
    runs = Path(folder) / "spec" / "model"
    nominal = parameters.load(runs / corner / "parameters.json")
    samples = [parameters.load(path) for path in sorted(runs.glob(f"{corner}_sample_*/parameters.json"))]
    if len(samples) < 2:
        raise ParameterError(f"{runs}: fewer than two mismatch samples at {corner}")
    return nominal, samples


@dataclasses.dataclass(frozen=True)
class Spread:
    raw_sigma: float             # V, operation offset at mid-scale
    mode_sigma: float            # V, calibration offset less operation offset
    step_mean: np.ndarray        # A, six bit steps
    step_covariance: np.ndarray


def spread(samples):
    raw = np.array([sample.operation.offset for sample in samples])
    between = np.array([sample.calibration.offset - sample.operation.offset for sample in samples])
    steps = np.array([sample.operation.bit_steps for sample in samples])
    return Spread(raw_sigma=float(np.std(raw, ddof=1)), mode_sigma=float(np.std(between, ddof=1)),
                  step_mean=steps.mean(axis=0), step_covariance=np.cov(steps, rowvar=False))


def part(nominal, raw, between, steps):
    steps = tuple(float(step) for step in steps)
    operation = dataclasses.replace(nominal.operation, offset=raw, bit_steps=steps)
    calibration = dataclasses.replace(nominal.calibration, offset=raw + between, bit_steps=steps)
    return dataclasses.replace(nominal, operation=operation, calibration=calibration)


def range_margins(nominal, raw_sigma):
    """Trim range either side of the mean calibration null, in raw sigma.

    The search can null an offset y = V_os,cal(32) + V_M / A_OL from -|shift(code 0)| to
    shift(code 63), and y has the nominal circuit's value as its mean.
    """
    mode = nominal.calibration
    mid = equations.dac_current(mode, equations.MID_SCALE)
    below = -equations.dac_shift(mode, equations.dac_current(mode, 0) - mid)
    above = equations.dac_shift(mode, equations.dac_current(mode, equations.FULL_SCALE) - mid)
    centre = mode.offset + equations.threshold_share(nominal)
    return (below + centre) / raw_sigma, (above - centre) / raw_sigma


def sweep(nominal, samples, parts, generator):
    measured = spread(samples)
    raws = nominal.operation.offset + measured.raw_sigma * generator.standard_normal(parts)
    betweens = (nominal.calibration.offset - nominal.operation.offset
                + measured.mode_sigma * generator.standard_normal(parts))
    steps = generator.multivariate_normal(measured.step_mean, measured.step_covariance, parts)

    trimmed = np.empty(parts)
    codes = np.empty(parts, dtype=int)
    drifts = np.empty((parts, len(ENDS_C)))
    for index in range(parts):
        drawn = part(nominal, raws[index], betweens[index], steps[index])
        codes[index] = equations.search(drawn)
        trimmed[index] = equations.offset(drawn.operation, codes[index])
        drifts[index] = [equations.drift(drawn, codes[index], end) for end in ENDS_C]

    low, high = range_margins(nominal, measured.raw_sigma)
    result = {
        "raw_sigma_uv": measured.raw_sigma * 1e6,
        "systematic_uv": nominal.operation.offset * 1e6,
        "step_sigma_pct": 100 * np.sqrt(np.diag(measured.step_covariance)) / measured.step_mean,
        "margin_low_sigma": low,
        "margin_high_sigma": high,
        "sat_pct": 100 * np.mean([equations.saturated(code) for code in codes]),
        "worst_trimmed_uv": np.max(np.abs(trimmed)) * 1e6,
    }
    for limit in LIMITS_V:
        result[f"within_{limit * 1e3:g}mv_pct"] = 100 * np.mean(np.abs(trimmed) <= limit)
    for column, end in enumerate(ENDS_C):
        label = f"{end:+.0f}c"
        result[f"drift_{label}_sigma_uv"] = np.std(drifts[:, column]) * 1e6
        result[f"drift_{label}_worst_uv"] = np.max(np.abs(drifts[:, column])) * 1e6
        result[f"within_1mv_{label}_pct"] = 100 * np.mean(np.abs(trimmed + drifts[:, column]) <= 1e-3)
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Calibration yield from the model bench's mismatch samples")
    parser.add_argument("runs", help="the --out folder of the model bench's mismatch run")
    parser.add_argument("--parts", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args(arguments)

    generator = np.random.default_rng(options.seed)
    try:
        for corner in options.corners.split(","):
            nominal, samples = read_runs(options.runs, corner)
            result = sweep(nominal, samples, options.parts, generator)
            print(f"{corner}: {len(samples)} samples, {options.parts} parts")
            for name, value in result.items():
                shown = " ".join(f"{item:.3g}" for item in value) if np.ndim(value) else f"{value:.4g}"
                print(f"  {name} = {shown}")
    except ParameterError as error:
        print(f"calibration yield: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
