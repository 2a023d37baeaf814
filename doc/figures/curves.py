import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from igloo import model  # noqa: E402
from igloo.measure import stability  # noqa: E402
from igloo.raw import vectors  # noqa: E402

CORNERS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
MODES = {"hp": "high-power mode", "lp": "low-power mode"}


def only_folder(parent):
    # the rows at 0.3 nH of ground inductance run in folders of their own, which the curves leave out
    folders = [path for path in parent.iterdir() if path.is_dir() and "lgnd_" not in path.name]
    if len(folders) != 1:
        raise SystemExit(f"expected one run folder in {parent}, found {len(folders)}")
    return folders[0]


def drive_curves(runs, output):
    figure, axes = plt.subplots(2, 3, figsize=(10, 5.6), sharex=True)
    drive = np.linspace(-20, 8, 141)
    for corner, colour in CORNERS.items():
        folder = runs / "model" / "spec" / "model" / corner
        records = json.loads((folder / "model.json").read_text())
        efficiency, vdd = records["efficiency"], records["vdd"]
        for row, mode in enumerate(MODES):
            parameters = records["modes"][mode]["parameters"]
            transistors = records["modes"][mode]["transistors"]
            power = np.array([model.dbm(model.output_w(parameters, value, efficiency)) for value in drive])
            pae = np.array([model.pae_pct(parameters, value, efficiency, vdd) for value in drive])
            points = model.read_sweep(folder / f"sweep_{mode}.csv")
            point_drive = np.array([point["drive_dbm"] for point in points])
            point_power = np.array([model.dbm(efficiency * point["primary_w"]) for point in points])
            point_pae = np.array([100 * (efficiency * point["primary_w"] - 1e-3 * 10 ** (point["drive_dbm"] / 10))
                                  / (vdd * point["supply_a"]) for point in points])
            curves = (power, power - drive, pae)
            marks = (point_power, point_power - point_drive, point_pae)
            tests = (transistors["pout_dbm"], transistors["pout_dbm"] - model.TEST_DBM, transistors["pae_pct"])
            for column in range(3):
                axis = axes[row][column]
                axis.plot(drive, curves[column], color=colour, linewidth=1.2, label=f"model, {corner}")
                axis.plot(point_drive, marks[column], "o", color=colour, markersize=4, fillstyle="none")
                axis.plot([model.TEST_DBM], [tests[column]], "x", color=colour, markersize=7)
    for row, mode in enumerate(MODES):
        for column, label in enumerate(("output power (dBm)", "gain (dB)", "PAE (%)")):
            axis = axes[row][column]
            axis.set_title(f"{label.split(' (')[0]}, {MODES[mode]}", fontsize=9)
            axis.set_ylabel(label, fontsize=8)
            axis.grid(True, linewidth=0.3)
            axis.tick_params(labelsize=7)
    for axis in axes[1]:
        axis.set_xlabel("available drive (dBm)", fontsize=8)
    axes[0][0].legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output, dpi=72)


def sparam_curves(runs, output):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    for corner, colour in CORNERS.items():
        folder = only_folder(runs / f"sparam_{corner}" / "spec" / "sparam")
        for mode, style in (("hp", "-"), ("lp", "--")):
            data = vectors(folder / f"sparam_{mode}.raw")
            frequency = data["frequency"].real / 1e9
            k, _ = stability(data["s_1_1"], data["s_1_2"], data["s_2_1"], data["s_2_2"])
            label = f"{corner}, {mode.upper()}"
            axes[0].plot(frequency, 20 * np.log10(np.abs(data["s_2_1"])), style, color=colour, linewidth=1, label=label)
            axes[1].plot(frequency, 20 * np.log10(np.abs(data["s_1_1"])), style, color=colour, linewidth=1)
            axes[1].plot(frequency, 20 * np.log10(np.abs(data["s_2_2"])), style, color=colour, linewidth=0.6)
            axes[2].plot(frequency, k, style, color=colour, linewidth=1, label=label)
    axes[0].set_ylabel("S21 (dB)", fontsize=8)
    axes[0].set_xlim(1, 4)
    axes[0].set_ylim(-10, 30)
    axes[0].axvspan(2.2, 2.7, color="0.9")
    axes[1].set_ylabel("S11, thick, and S22, thin (dB)", fontsize=8)
    axes[1].set_xlim(1, 4)
    axes[1].set_ylim(-25, 0)
    axes[1].axvspan(2.4, 2.5, color="0.9")
    axes[2].set_ylabel("Rollett K", fontsize=8)
    axes[2].set_xscale("log")
    axes[2].set_yscale("log")
    axes[2].axhline(1, color="k", linewidth=0.6)
    for axis in axes:
        axis.set_xlabel("frequency (GHz)", fontsize=8)
        axis.grid(True, linewidth=0.3, which="both")
        axis.tick_params(labelsize=7)
    axes[0].legend(fontsize=7, ncol=2, loc="lower center")
    figure.tight_layout()
    figure.savefig(output, dpi=72)


def main():
    runs, destination = Path(sys.argv[1]), Path(sys.argv[2])
    drive_curves(runs, destination / "drive_curves.png")
    sparam_curves(runs, destination / "sparam_curves.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
