import os
import re
import subprocess
from pathlib import Path

from luzsensetrim import measure

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "benches" / "model"

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class SimulationError(Exception):
    pass


# LOG READING

def read_figures(text, names):
    """The value printed as `name = number` for every name asked for.

    A name printed twice, a value that is not a finite number or a name that is never
    printed is an error, because ngspice keeps the old value of a failed measure.
    """
    try:
        return measure.read_figures(text, names, once=True, pattern=FIGURE)
    except measure.MeasurementError as error:
        raise SimulationError(str(error)) from error


def simulator_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.match(line)]


# DECKS

def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def compose(circuit, includes, params, control, lines_after=()):
    title, _, body = (CIRCUITS / f"{circuit}.sp").read_text().partition("\n")
    lines = [title]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += [f".param {name}={float(value)!r}" for name, value in params.items()]
    lines.append(body.rstrip())
    lines += list(lines_after)
    lines.append(".option reltol=1e-5 vntol=1e-9 itl2=200")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines += control
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(folder, name, deck, names):
    """Run one deck in batch mode and return the figures that it must print."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    errors = simulator_errors(log)
    if errors:
        raise SimulationError(f"{name}: " + "; ".join(errors[:3]))
    try:
        return read_figures(log, names)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error}") from error
