"""Plot and tabulate the gm/ID sweep written by gmid_sweep.sp."""
import sys
from pathlib import Path

import numpy as np

PMOS_SOURCE_V = 1.2
LENGTHS = {"h": 0.5, "1": 1.0, "2": 2.0, "4": 4.0, "8": 8.0}


def load(folder, device, tag):
    data = np.loadtxt(Path(folder) / f"{device}_l{tag}.txt")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def table(folder, out):
    densities = [1e-9, 3e-9, 1e-8, 3e-8, 1e-7, 3e-7, 1e-6]
    lines = ["device  L_um  ID/(W/L)_A  |VGS|_V  gm/ID_1/V  gm/gds"]
    for device in ("nmos", "pmos"):
        for tag, length in LENGTHS.items():
            vgs, density, gm_id, gain = load(folder, device, tag)
            if device == "pmos":
                vgs = PMOS_SOURCE_V - vgs
            order = np.argsort(density)
            for target in densities:
                if not density.min() <= target <= density.max():
                    continue
                log_target = np.log(target)
                log_density = np.log(density[order])
                lines.append(
                    f"{device}  {length:4.1f}  {target:9.1e}  "
                    f"{np.interp(log_target, log_density, vgs[order]):5.3f}  "
                    f"{np.interp(log_target, log_density, gm_id[order]):6.2f}  "
                    f"{np.interp(log_target, log_density, gain[order]):7.1f}")
    Path(out).write_text("\n".join(lines) + "\n")


def plot(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8, 6), sharex=True)
    for column, device in enumerate(("nmos", "pmos")):
        for tag, length in LENGTHS.items():
            _, density, gm_id, gain = load(folder, device, tag)
            axes[0, column].semilogx(density, gm_id, label=f"L = {length:g} um")
            axes[1, column].loglog(density, gain, label=f"L = {length:g} um")
        axes[0, column].set_title(f"sg13_lv_{device}, tt, 27 C, |VDS| = 0.3 V")
        axes[1, column].set_xlabel("ID / (W/L)  [A]")
        axes[0, column].grid(True, which="both", alpha=0.3)
        axes[1, column].grid(True, which="both", alpha=0.3)
    axes[0, 0].set_ylabel("gm/ID  [1/V]")
    axes[1, 0].set_ylabel("gm/gds")
    axes[0, 0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    folder, table_out = sys.argv[1], sys.argv[2]
    table(folder, table_out)
    if len(sys.argv) > 3:
        plot(folder, sys.argv[3])
