import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luzsensetrim.measure import least, phase_margin, read_table, tian_loop_gain  # noqa: E402


def side(path):
    data = read_table(path, 16)
    frequency = data[:, 0]
    vx_voltage = data[:, 1] + 1j * data[:, 3]
    ix_voltage = data[:, 5] + 1j * data[:, 7]
    vx_current = data[:, 9] + 1j * data[:, 11]
    ix_current = data[:, 13] + 1j * data[:, 15]
    loop = tian_loop_gain(vx_voltage, ix_voltage, vx_current, ix_current)
    crossover, margin = phase_margin(frequency, loop)
    return 20 * math.log10(abs(loop[0])), crossover, margin


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    margins = []
    for name in ("x", "y"):
        dc_db, crossover, margin = side(folder / f"local_{name}.txt")
        print(f"loop_{name}_dc_db = {dc_db:.2f}")
        print(f"crossover_{name}_mhz = {crossover / 1e6:.3f}")
        print(f"pm_{name}_deg = {margin:.2f}")
        margins.append(margin)
    print(f"pm_deg = {least(*margins):.2f}")


if __name__ == "__main__":
    main()
