import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luzsensetrim.measure import (cycles_between, largest, least_headroom,  # noqa: E402
                                  offset_and_gain, plate_headroom, read_figures)

CLOCK_PERIOD = 10e-6
NAMES = ["vsd_x_cal", "vsd_y_cal", "plate_max", "plate_min", "vdda_cal",
         "out_low_raw", "vin_low_raw", "out_high_raw", "vin_high_raw",
         "out_low", "vin_low", "out_high", "vin_high",
         "enable_time", "done_time", "trim_code", "sat_final"]
WINDOWS = ["out_low_raw_pp", "out_high_raw_pp", "out_low_pp", "out_high_pp", "out_power_pp"]


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    figures = read_figures(log.read_text(), NAMES + WINDOWS)

    offset_raw, gain_raw = offset_and_gain(figures["vin_low_raw"], figures["out_low_raw"],
                                           figures["vin_high_raw"], figures["out_high_raw"])
    offset, gain = offset_and_gain(figures["vin_low"], figures["out_low"],
                                   figures["vin_high"], figures["out_high"])
    cycles = cycles_between(figures["enable_time"], figures["done_time"], CLOCK_PERIOD)
    headroom = least_headroom(figures["vsd_x_cal"], figures["vsd_y_cal"],
                              float(os.environ["SIGNOFF_TEMP"]))
    plate = plate_headroom(figures["vdda_cal"], figures["plate_max"], figures["plate_min"])

    print(f"offset_raw_signed_uv = {offset_raw * 1e6:.2f}")
    print(f"offset_raw_uv = {abs(offset_raw) * 1e6:.2f}")
    print(f"gain_raw = {gain_raw:.5f}")
    print(f"offset_signed_uv = {offset * 1e6:.2f}")
    print(f"offset_uv = {abs(offset) * 1e6:.2f}")
    print(f"gain = {gain:.5f}")
    print(f"done_cycles = {cycles:.2f}")
    print(f"code = {figures['trim_code']:.0f}")
    print(f"least_vsd_ut = {headroom:.2f}")
    print(f"plate_headroom_mv = {plate * 1e3:.1f}")
    print(f"saturated = {figures['sat_final']:.0f}")
    for window in WINDOWS:
        print(f"{window}_uv = {figures[window] * 1e6:.3f}")
    print(f"out_pp_uv = {largest(*(figures[window] for window in WINDOWS)) * 1e6:.3f}")


if __name__ == "__main__":
    main()
