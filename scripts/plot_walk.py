#!/usr/bin/env python3
"""Plots the four row lines of a walk run: plot_walk.py TABLE PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError, column, read_table  # noqa: E402


def main(table_path, picture):
    table = read_table(table_path)
    time = column(table, "time") * 1e6
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 4.2), dpi=90)
    for channel, axis in enumerate(axes):
        axis.plot(time, column(table, f"v(row{channel})"), linewidth=0.9)
        axis.set_ylabel(f"row{channel} (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)", fontsize=8)
    axes[0].set_title("walk at tt, 5.0 V: forward with pol 0011, reverse with pol 0101 (extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_walk.py TABLE PNG")
    try:
        main(*sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"plot_walk: {error}")
