import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luzsensetrim.measure import largest, offset_and_gain, read_figures  # noqa: E402

NAMES = ["first_done", "first_sat", "first_code", "retry_done", "retry_sat", "retry_code",
         "out_low", "vin_low", "out_high", "vin_high", "out_low_pp", "out_high_pp"]


def main():
    figures = read_figures((Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(), NAMES)
    offset, gain = offset_and_gain(figures["vin_low"], figures["out_low"],
                                   figures["vin_high"], figures["out_high"])
    print(f"first_flags = {round(figures['first_done']) + 2 * round(figures['first_sat']):d}")
    print(f"first_code = {figures['first_code']:.0f}")
    print(f"retry_flags = {round(figures['retry_done']) + 2 * round(figures['retry_sat']):d}")
    print(f"retry_code = {figures['retry_code']:.0f}")
    print(f"retry_offset_uv = {abs(offset) * 1e6:.2f}")
    print(f"retry_gain = {gain:.5f}")
    print(f"retry_out_pp_uv = {largest(figures['out_low_pp'], figures['out_high_pp']) * 1e6:.3f}")


if __name__ == "__main__":
    main()
