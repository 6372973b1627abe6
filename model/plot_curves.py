#!/usr/bin/env python3
# ============================================================================
# plot_curves.py   peak rail voltage against zap voltage
# ============================================================================
"""Collect the model bench's curves of each corner into one CSV and plot them."""
import argparse
import csv
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

COLUMNS     = ["view", "rise_ns", "zap_v", "rail_peak_v"]
RAIL_LIMIT  = (2000, 2.4)
STRETCH     = (4000, 3.0)


def read_curve(path):
    with open(path, newline="") as file:
        rows = list(csv.DictReader(file))
    if not rows or list(rows[0]) != COLUMNS:
        raise ValueError(f"{path}: expected columns {', '.join(COLUMNS)}")
    try:
        return [(row["view"], float(row["rise_ns"]), float(row["zap_v"]), float(row["rail_peak_v"])) for row in rows]
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="signoff sim --out folder of the model bench")
    parser.add_argument("table", type=pathlib.Path)
    parser.add_argument("plot", type=pathlib.Path)
    parser.add_argument("--corners", required=True, help="corners with commas between them")
    options = parser.parse_args()

    curves = {}
    try:
        for corner in options.corners.split(","):
            curves[corner] = read_curve(options.runs / "spec" / "model" / corner / "rail_peak_curve.csv")
    except (OSError, ValueError) as error:
        print(f"plot_curves.py: {error}", file=sys.stderr)
        return 1

    # table
    with open(options.table, "w", newline="") as file:
        file.write("# Written by make curves (model/plot_curves.py) from the model bench with MODEL_CURVE=1.\n")
        file.write("# model: Python rail model; extracted: hbm_vdd on the extracted core with schematic pad cells.\n")
        writer = csv.writer(file)
        writer.writerow(["corner"] + COLUMNS)
        for corner, rows in curves.items():
            for row in rows:
                writer.writerow([corner, *row])

    # plot
    figure, axes = pyplot.subplots(figsize=(6.0, 4.0), dpi=100)
    colors = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, (corner, rows) in enumerate(curves.items()):
        for rise, style in ((2.0, "-"), (10.0, "--")):
            model = sorted((zap, peak) for view, edge, zap, peak in rows if view == "model" and edge == rise)
            points = sorted((zap, peak) for view, edge, zap, peak in rows if view == "extracted" and edge == rise)
            color = colors[index % len(colors)]
            axes.plot([zap / 1e3 for zap, _ in model], [peak for _, peak in model], style, color=color,
                      label=f"model, {corner}, {rise:g} ns")
            axes.plot([zap / 1e3 for zap, _ in points], [peak for _, peak in points], "o" if rise == 2 else "s",
                      color=color, fillstyle="full" if rise == 2 else "none", label=f"extracted, {corner}, {rise:g} ns")
    axes.plot([RAIL_LIMIT[0] / 1e3], [RAIL_LIMIT[1]], "kv", label="rail_peak limit")
    axes.plot([STRETCH[0] / 1e3], [STRETCH[1]], "k^", fillstyle="none", label="rail_peak_4kv stretch limit")
    axes.set_xlabel("HBM charge voltage (kV)")
    axes.set_ylabel("peak VDD-VSS (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(options.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
