#!/usr/bin/env python3
"""Plots rise and fall time at the row line against vhs from an edge sweep: plot_edge_sweep.py RUN PNG."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

EDGES = {"rise_time": ("rise", "-", "o"), "fall_time": ("fall", "--", "s")}
COLOURS = {"tt": "tab:green", "sf_hot": "tab:red", "fs_hot": "tab:blue"}


class SweepError(Exception):
    pass


def read_values(path):
    """Rise and fall figures by edge, corner and vhs, from the run's values.csv."""
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    figures = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise SweepError(f"{path}: the header is not row,where,value,unit")
        for record in reader:
            if record["row"] not in EDGES:
                continue
            match = re.fullmatch(r"(\w+) vhs=([0-9.]+)", record["where"] or "")
            if not match or record["unit"] != "ns":
                raise SweepError(f"{path}: unexpected place or unit in {record}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise SweepError(f"{path}: no number in {record}") from None
            figures.setdefault(record["row"], {}).setdefault(match[1], {})[float(match[2])] = value
    return figures


def check_complete(figures):
    """Every edge at every corner at the same supplies, at least two of them."""
    corners = {corner for by_corner in figures.values() for corner in by_corner}
    supplies = {vhs for by_corner in figures.values() for points in by_corner.values() for vhs in points}
    if set(figures) != set(EDGES) or not corners or len(supplies) < 2:
        raise SweepError("the sweep needs rise and fall times at two supplies or more")
    for edge in EDGES:
        for corner in corners:
            missing = supplies - set(figures[edge].get(corner, {}))
            if missing:
                raise SweepError(f"{edge} at {corner} lacks vhs {sorted(missing)}")
    known = [corner for corner in COLOURS if corner in corners]
    return known + sorted(corners - set(known)), sorted(supplies)


def check_extracted(run):
    """The plot is labelled extracted, so each run must hold the extracted channel."""
    netlists = sorted((run / "spec" / "edge").glob("*/cells.spice"))
    if not netlists:
        raise SweepError(f"{run}: no edge runs")
    for netlist in netlists:
        if "* tusk_channel, extracted by Magic" not in netlist.read_text():
            raise SweepError(f"{netlist}: tusk_channel is not the extracted one")


def plot(figures, corners, supplies, picture):
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    for corner in corners:
        for edge, (label, style, marker) in EDGES.items():
            points = figures[edge][corner]
            axis.plot(supplies, [points[vhs] for vhs in supplies], style, marker=marker, markersize=3,
                      linewidth=1.0, color=COLOURS.get(corner), label=f"{label}, {corner}")
    axis.set_xlabel("vhs (V)", fontsize=8)
    axis.set_ylabel("edge time, 10 to 90% (ns)", fontsize=8)
    axis.set_ylim(bottom=0)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title("row-line edges into 100 pF through 20 ohm (extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)


def main(run, picture):
    run = Path(run)
    figures = read_values(run / "spec" / "values.csv")
    corners, supplies = check_complete(figures)
    check_extracted(run)
    plot(figures, corners, supplies, picture)
    for corner in corners:
        for edge in EDGES:
            values = " ".join(f"{figures[edge][corner][vhs]:.2f}" for vhs in supplies)
            print(f"{edge} {corner} ns at vhs {supplies}: {values}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_edge_sweep.py RUN PNG")
    try:
        main(*sys.argv[1:])
    except SweepError as error:
        sys.exit(f"plot_edge_sweep: {error}")
