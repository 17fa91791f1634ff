#!/usr/bin/env python3
"""Plots the row line's peak against the width of a pulse on d: plot_pulse_sweep.py RUN PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

COLOURS = {"sf_hot": "tab:red", "fs_hot": "tab:blue", "tt": "tab:green", "ss_cold": "tab:purple", "ff_cold": "tab:orange"}
MINIMUM_WIDTH_NS = 30
MINIMUM_SWING_PCT = 90


class SweepError(Exception):
    pass


def read_runs(run):
    """Peaks in percent of vhs by place (corner and vhs), each from an extracted run."""
    folders = sorted(path.parent for path in (Path(run) / "spec" / "pulse_sweep").glob("*/pulse_sweep.txt"))
    if not folders:
        raise SweepError(f"{run}: no pulse sweep runs")
    peaks = {}
    for folder in folders:
        netlist = folder / "cells.spice"
        if not netlist.is_file() or "* tusk_channel, extracted by Magic" not in netlist.read_text():
            raise SweepError(f"{folder}: tusk_channel is not the extracted one")
        try:
            figures = measure.pulse_peaks(measure.read_table(folder / "pulse_sweep.txt"), measure.PULSE_SWEEP_WIDTHS)
        except measure.MeasureError as error:
            raise SweepError(f"{folder}: {error}") from None
        peaks[folder.name] = [figures[f"peak_{width * 1e9:g}ns_pct"] for width in measure.PULSE_SWEEP_WIDTHS]
    return peaks


def plot(peaks, picture):
    widths = [width * 1e9 for width in measure.PULSE_SWEEP_WIDTHS]
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    for place, values in peaks.items():
        corner, _, vhs = place.partition("_vhs_")
        axis.plot(widths, values, "-", marker="o", markersize=3, linewidth=1.0, color=COLOURS.get(corner),
                  label=f"{corner}, vhs {vhs} V")
    axis.axhline(MINIMUM_SWING_PCT, color="grey", linewidth=0.8, linestyle=":")
    axis.axvline(MINIMUM_WIDTH_NS, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("pulse width on d (ns)", fontsize=8)
    axis.set_ylabel("row-line peak (% of vhs)", fontsize=8)
    axis.set_xlim(0, max(widths))
    axis.set_ylim(0, 105)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("row-line peak of a short pulse, 100 pF through 20 ohm (extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)


def main(run, picture):
    peaks = read_runs(run)
    plot(peaks, picture)
    print("widths ns: " + " ".join(f"{width * 1e9:g}" for width in measure.PULSE_SWEEP_WIDTHS))
    for place, values in peaks.items():
        print(f"{place} peak %: " + " ".join(f"{value:.1f}" for value in values))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_pulse_sweep.py RUN PNG")
    try:
        main(*sys.argv[1:])
    except SweepError as error:
        sys.exit(f"plot_pulse_sweep: {error}")
