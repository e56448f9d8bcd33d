import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luzsensetrim.measure import largest, overshoot, read_table, settling_time, slowest  # noqa: E402

BAND = 0.4e-3  # 0.1 % of the 50 mV step, referred to OUT

# name, step time, end of its window, rising
EDGES = [("rise", 20e-6, 70e-6, True), ("fall", 70e-6, 120e-6, False),
         ("low_rise", 170e-6, 220e-6, True), ("low_fall", 220e-6, 270e-6, False)]


def main():
    data = read_table(Path(os.environ["SIGNOFF_DIR"]) / "step_out.txt", 2)
    time, out = data[:, 0], data[:, 1]
    settle = {}
    beyond = {}
    for name, start, end, rising in EDGES:
        settle[name] = settling_time(time, out, start, end, BAND)
        beyond[name] = overshoot(time, out, start, end, rising)
        print(f"settle_{name}_us = {settle[name] * 1e6:.3f}")
        print(f"overshoot_{name}_mv = {beyond[name] * 1e3:.3f}")
    print(f"settle_us = {slowest(settle['rise'], settle['fall']) * 1e6:.3f}")
    print(f"settle_low_us = {slowest(settle['low_rise'], settle['low_fall']) * 1e6:.3f}")
    print(f"overshoot_mv = {largest(*beyond.values()) * 1e3:.3f}")


if __name__ == "__main__":
    main()
