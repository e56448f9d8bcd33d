import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from luzsensetrim.measure import (  # noqa: E402
    noise_shares, read_device_nets, read_noise_print)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    output_density, input_density, entries = read_noise_print(
        (folder / "noise_print.txt").read_text())
    nets = read_device_nets((folder / "noise_listing.txt").read_text())
    shares = noise_shares(output_density, input_density, entries, nets)
    for share, density in shares.items():
        print(f"noise_{share}_nv = {density * 1e9:.2f}")


if __name__ == "__main__":
    main()
