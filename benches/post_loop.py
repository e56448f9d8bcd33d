import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luzsensetrim.measure import (  # noqa: E402
    closed_loop_error, nulling_ratio, plateau, read_figures, read_table, tian_loop_gain, unity_crossings)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    point = read_figures((folder / "run.log").read_text(), ["vout_dc", "vsnsp_dc"])
    error = closed_loop_error(point["vout_dc"], point["vsnsp_dc"])
    print(f"op_error_mv = {1e3 * error:.2f}")

    data = read_table(folder / "loop_ac.txt", 28)
    frequency = data[:, 0]
    vx_voltage = data[:, 1] + 1j * data[:, 3]
    ix_voltage = data[:, 5] + 1j * data[:, 7]
    vx_current = data[:, 9] + 1j * data[:, 11]
    ix_current = data[:, 13] + 1j * data[:, 15]
    v_out1 = data[:, 17] + 1j * data[:, 19]
    v_z = data[:, 21] + 1j * data[:, 23]
    i_ccref = data[:, 25] + 1j * data[:, 27]
    loop = tian_loop_gain(vx_voltage, ix_voltage, vx_current, ix_current)
    crossings = unity_crossings(frequency, loop)
    print(f"loop_dc_db = {20 * math.log10(abs(loop[0])):.2f}")
    print(f"crossover_khz = {crossings[0][0] / 1e3:.2f}")
    print(f"crossings = {len(crossings)}")
    print(f"pm_deg = {min(margin for _, margin in crossings):.2f}")
    print(f"plateau = {plateau(frequency, loop):.4f}")

    gm2, resistance, ratio = nulling_ratio(frequency, v_out1, v_z, vx_current, i_ccref, 1e4)
    print(f"gm2_us = {gm2 * 1e6:.3f}")
    print(f"rz_kohm = {resistance / 1e3:.1f}")
    print(f"k = {ratio:.3f}")


if __name__ == "__main__":
    main()
