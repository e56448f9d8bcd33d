import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luzsensetrim.measure import read_table, settling_time, slowest  # noqa: E402

BAND = 0.4e-3  # 0.1 % of the 50 mV step, referred to OUT
RISE, FALL, END = 20e-6, 70e-6, 120e-6


def main():
    data = read_table(Path(os.environ["SIGNOFF_DIR"]) / "step_out.txt", 2)
    time, out = data[:, 0], data[:, 1]
    rise = settling_time(time, out, RISE, FALL, BAND)
    fall = settling_time(time, out, FALL, END, BAND)
    print(f"settle_rise_us = {rise * 1e6:.3f}")
    print(f"settle_fall_us = {fall * 1e6:.3f}")
    print(f"settle_us = {slowest(rise, fall) * 1e6:.3f}")


if __name__ == "__main__":
    main()
