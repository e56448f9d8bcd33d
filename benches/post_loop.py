import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luzsensetrim.measure import phase_margin, read_table, tian_loop_gain  # noqa: E402


def main():
    data = read_table(Path(os.environ["SIGNOFF_DIR"]) / "loop_ac.txt", 16)
    frequency = data[:, 0]
    vx_voltage = data[:, 1] + 1j * data[:, 3]
    ix_voltage = data[:, 5] + 1j * data[:, 7]
    vx_current = data[:, 9] + 1j * data[:, 11]
    ix_current = data[:, 13] + 1j * data[:, 15]
    loop = tian_loop_gain(vx_voltage, ix_voltage, vx_current, ix_current)
    crossover, margin = phase_margin(frequency, loop)
    print(f"loop_dc_db = {20 * math.log10(abs(loop[0])):.2f}")
    print(f"crossover_khz = {crossover / 1e3:.2f}")
    print(f"pm_deg = {margin:.2f}")


if __name__ == "__main__":
    main()
