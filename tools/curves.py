"""Draw the datasheet's curves from the run folders of make curves and make mismatch."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import nulling_compare  # noqa: E402
from luzsensetrim.measure import MeasurementError, read_figures  # noqa: E402
from model import calibration_yield, equations  # noqa: E402
from model.parameters import ParameterError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class CurveError(Exception):
    pass


def table(path, columns):
    if not path.is_file():
        raise CurveError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise CurveError(f"{path}: {data.shape} where at least 2 rows of {columns} columns are needed")
    return data


def figure(path, name):
    """One `name = number` figure of a run's log."""
    if not path.is_file():
        raise CurveError(f"missing {path}")
    try:
        return read_figures(path.read_text(), [name])[name]
    except MeasurementError as error:
        raise CurveError(f"{path}: {error}") from error


def label(axis, x, y, title):
    axis.set_xlabel(x)
    axis.set_ylabel(y)
    axis.set_title(title)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


# OPEN-LOOP GAIN AND PHASE
def openloop(runs, out):
    fig, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        data = table(runs / "curves/spec/openloop_curve" / corner / "openloop_ac.txt", 4)
        gain_axis.semilogx(data[:, 0], data[:, 1], color=COLOURS[corner], label=corner)
        phase = np.unwrap(np.radians(data[:, 3]))
        phase_axis.semilogx(data[:, 0], np.degrees(phase), color=COLOURS[corner])
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    gain_axis.legend()
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_title("Open-loop gain, 50 mV input, divider and 5 pF, extracted core")
    save(fig, out / "openloop.png")


# STEP RESPONSE
def step(runs, out):
    fig, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        data = table(runs / "curves/spec/step" / corner / "step_out.txt", 2)
        axis.plot(data[:, 0] * 1e6, data[:, 1], color=COLOURS[corner], label=corner)
    label(axis, "time (us)", "OUT (V)", "25 to 75 to 25 mV input steps, 5 pF, extracted core")
    axis.legend()
    save(fig, out / "step.png")


# TRIM TRANSFER
def trim(runs, out):
    fig, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        data = table(runs / "curves/spec/trim_curve" / corner / "trim_curve.txt", 3)
        axis.plot(data[:, 0], data[:, 1] / 1e3, ".-", color=COLOURS[corner], label=corner, markersize=3)
    label(axis, "trim code", "input offset (mV)", "Input offset in operation against the forced code, extracted core")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.legend()
    save(fig, out / "trim_transfer.png")


# PHASE MARGIN, TRACKING MZ AGAINST THE BEST FIXED RESISTOR
def margin(runs, out):
    fig, axis = plt.subplots(figsize=(6, 3.2))
    try:
        benches = {bench: nulling_compare.read_bench(runs / "compare/mismatch/spec" / bench, samples=True)
                   for bench, _ in nulling_compare.DESIGNS}
    except nulling_compare.CompareError as error:
        raise CurveError(str(error)) from error
    typical = [run["rz_kohm"] for run in benches["loop_fixed_rz"] if run["corner"] == "tt"]
    if not typical:
        raise CurveError("no fixed-resistor runs at tt")
    names = {"loop": "tracking MZ", "loop_fixed_rz": f"fixed {np.median(typical):.0f} kOhm"}
    for corner in CORNERS:
        for bench, style in (("loop", "-o"), ("loop_fixed_rz", "--s")):
            inputs = sorted({run["vin"] for run in benches[bench] if run["corner"] == corner})
            if len(inputs) < 2:
                raise CurveError(f"{bench} ran {len(inputs)} inputs at {corner}")
            margins = [min(run["pm_deg"] for run in benches[bench] if run["corner"] == corner and run["vin"] == vin)
                       for vin in inputs]
            axis.plot([1e3 * vin for vin in inputs], margins, style, color=COLOURS[corner],
                      label=f"{corner}, {names[bench]}")
    axis.axhline(60, color="grey", linewidth=0.5)
    label(axis, "shunt input (mV)", "worst phase margin (deg)",
          "Gain-8 loop, 5 pF, 20 samples, IBIAS 200 to 300 nA, schematic")
    axis.title.set_fontsize(9)
    axis.legend(fontsize=7, ncol=2)
    save(fig, out / "phase_margin.png")


# RAW AND TRIMMED OFFSET OVER THE MISMATCH RUN
def mismatch(runs, out):
    fig, axes = plt.subplots(1, 2, figsize=(7, 3.2))
    for corner in CORNERS:
        logs = sorted((runs / f"mismatch_{corner}/spec/full").glob(f"{corner}_sample_*/post.log"))
        if len(logs) < 10:
            raise CurveError(f"{len(logs)} mismatch samples at {corner}, at least 10 are needed")
        raw = [figure(log, "offset_raw_signed_uv") / 1e3 for log in logs]
        trimmed = [figure(log, "offset_signed_uv") for log in logs]
        axes[0].hist(raw, bins=20, histtype="step", color=COLOURS[corner], label=f"{corner} ({len(logs)})")
        axes[1].hist(trimmed, bins=20, histtype="step", color=COLOURS[corner], label=corner)
    axes[0].set_xlabel("offset before trim (mV)")
    axes[1].set_xlabel("offset after trim (uV)")
    axes[0].set_ylabel("samples")
    axes[0].legend(fontsize=7)
    fig.suptitle("Whole circuit with mismatch, schematic", fontsize=10)
    save(fig, out / "offset_mismatch.png")


# TRIMMED-OFFSET DRIFT FROM THE MODEL
def drift(runs, out):
    fig, axis = plt.subplots(figsize=(6, 3.2))
    temperatures = np.linspace(-40, 105, 30)
    styles = {-3: ":", 0: "-", 3: "--"}
    for corner in CORNERS:
        try:
            nominal, samples = calibration_yield.read_runs(runs / "yield", corner)
        except ParameterError as error:
            raise CurveError(str(error))
        measured = calibration_yield.spread(samples)
        for sigmas, style in styles.items():
            raw = nominal.operation.offset + sigmas * measured.raw_sigma
            between = nominal.calibration.offset - nominal.operation.offset
            part = calibration_yield.part(nominal, raw, between, measured.step_mean)
            code = equations.search(part)
            trimmed = equations.offset(part.operation, code)
            offsets = [1e6 * (trimmed + equations.drift(part, code, temperature)) for temperature in temperatures]
            axis.plot(temperatures, offsets, style, color=COLOURS[corner],
                      label=f"{corner}, raw {sigmas:+d} sigma" if sigmas else f"{corner}, raw systematic")
    axis.axvline(27, color="grey", linewidth=0.5)
    label(axis, "temperature (C)", "trimmed offset (uV)", "Offset after calibration at 27 C, over temperature, model")
    axis.legend(fontsize=6, ncol=3)
    save(fig, out / "drift.png")


CURVES = {"openloop": openloop, "step": step, "trim": trim, "margin": margin, "mismatch": mismatch, "drift": drift}


def main(runs, out, names):
    unknown = [name for name in names if name not in CURVES]
    if unknown:
        raise CurveError(f"no curve named {', '.join(unknown)}; the curves are {', '.join(CURVES)}")
    for name in names or CURVES:
        CURVES[name](runs, out)


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3:])
    except CurveError as error:
        raise SystemExit(f"curves: {error}")
