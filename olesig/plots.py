"""Plots of the main job: y1, x2 and the output bits of the whole modulator at each input level."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from olesig import conversion, waves  # noqa: E402

SHOWN_CYCLES = 40


def run_folders(root):
    """Folders of the conversion runs at the typical corner, keyed by input level."""
    folders = {}
    for folder in sorted(pathlib.Path(root).glob("tt_vin_*")):
        match = re.fullmatch(r"tt_vin_(-?[0-9.]+)", folder.name)
        if match and (folder / "conversion.txt").is_file():
            folders[float(match.group(1))] = folder
    if not folders:
        raise waves.WaveError(f"no conversion runs at tt under {root}")
    return folders


def plot(folders, out, vdd=1.8):
    figure, axes = plt.subplots(len(folders), 1, figsize=(8, 2.6 * len(folders)), sharex=True)
    axes = np.atleast_1d(axes)
    summary = []
    for axis, (vin, folder) in zip(axes, sorted(folders.items())):
        data = waves.read_wrdata(folder / "conversion.txt", conversion.COLUMNS)
        result = conversion.figures(data, vin, vdd)
        rises, _ = waves.clock_edges(data, "clk", "rst_n", vdd)
        start = rises[conversion.WINDOW_START - 1]
        stop = rises[conversion.WINDOW_START - 1 + SHOWN_CYCLES]
        time = data["time"]
        shown = (time >= start) & (time <= stop)
        cycles = (time[shown] - start) / (rises[1] - rises[0])
        axis.plot(cycles, data["y1p"][shown] - data["y1n"][shown], label="y1")
        axis.plot(cycles, data["x2p"][shown] - data["x2n"][shown], label="x2")
        axis.plot(cycles, 0.8 * data["dout"][shown] / vdd - 0.4, label="DOUT", linewidth=0.8)
        axis.set_ylabel("V (differential)")
        axis.set_title(f"vin = {vin:+.2f} FS, error {result['error_pct_fs']:+.1f} % FS (schematic, tt)")
        axis.legend(loc="upper right", fontsize=7)
        axis.grid(alpha=0.3)
        summary.append((vin, result))
    axes[-1].set_xlabel(f"clock cycles from cycle {conversion.WINDOW_START}")
    figure.tight_layout()
    out.mkdir(parents=True, exist_ok=True)
    figure.savefig(out / "conversion_tt.png", dpi=110)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="folder of the conversion bench's runs")
    parser.add_argument("out", type=pathlib.Path, help="output folder")
    args = parser.parse_args(argv)
    try:
        summary = plot(run_folders(args.runs), args.out)
    except waves.WaveError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for vin, result in summary:
        density = vin + result["error_pct_fs"] / 100
        print(f"vin {vin:+.2f} FS: bit density {density:+.4f}, error {result['error_pct_fs']:+.2f} % FS")
    print(f"plot: {args.out / 'conversion_tt.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
