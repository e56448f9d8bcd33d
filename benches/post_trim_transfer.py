import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luzsensetrim.measure import largest, read_swings, read_trim_transfer, trim_transfer  # noqa: E402


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    text = log.read_text()
    nulls, calibrations = read_trim_transfer(text)
    swings = read_swings(text)
    result = trim_transfer(nulls, calibrations)
    lsb = result["lsb"]

    print(f"lsb_uv = {lsb * 1e6:.2f}")
    print(f"window_low_uv = {result['window_low'] * 1e6:.2f}")
    print(f"window_high_uv = {result['window_high'] * 1e6:.2f}")
    print(f"window_lsb = {(result['window_high'] - result['window_low']) / lsb:.3f}")
    for code, width in sorted(result["zones"].items()):
        print(f"unsure_{code}_uv = {width * 1e6:.2f}")
    widest = max(result["zones"].values())
    print(f"unsure_uv = {widest * 1e6:.2f}")
    print(f"unsure_lsb = {widest / lsb:.3f}")
    print(f"out_pp_uv = {largest(*swings) * 1e6:.3f}")


if __name__ == "__main__":
    main()
