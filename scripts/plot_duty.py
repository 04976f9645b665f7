#!/usr/bin/env python3
# ==============================================================================================
# plot_duty.py  duty cycle against input level, model and transistors
# ==============================================================================================
"""Plots the model's duty against input level (doc/records/duty_vs_level.md) with the
transistors' duty at 5 mV from a sign-off run's spec/values.csv (row duty, every sample)."""

import argparse
import csv
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

CORNERS = ("tt_27C_1v20", "ss_0C_1v08", "ss_85C_1v08", "ff_0C_1v32", "ff_85C_1v32")
LEVEL = re.compile(r"^([0-9.]+) mV$")


def read_record(path):
    """levels (mV) and corner -> duties (%) from the record's table."""
    levels, curves = None, {}
    with open(path) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if cells and cells[0] == "corner":
                levels = []
                for cell in cells[2:]:
                    match = LEVEL.match(cell)
                    if not match:
                        raise ValueError(f"{path}: column '{cell}' is not a level in mV")
                    levels.append(float(match.group(1)))
            elif levels and cells and cells[0] in CORNERS:
                values = [float(cell) for cell in cells[2:]]
                if len(values) != len(levels):
                    raise ValueError(f"{path}: {cells[0]} has {len(values)} values")
                curves[cells[0]] = values
    if not levels or sorted(curves) != sorted(CORNERS):
        raise ValueError(f"{path}: no table with the five corners")
    return levels, curves


def read_points(path):
    """corner -> transistor duties (%) of the duty row."""
    points = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") == "duty":
                corner = record["where"].split()[0]
                points.setdefault(corner, []).append(float(record["value"]))
    missing = [c for c in CORNERS if c not in points]
    if missing:
        raise ValueError(f"{path}: no duty figures for {', '.join(missing)}")
    return points


def plot(levels, curves, points, png):
    figure, axis = pyplot.subplots(figsize=(6.0, 3.4), dpi=100)
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        axis.semilogx(levels, curves[corner], color=color, linewidth=0.9,
                      label=f"{corner} model")
        axis.plot([5.0 * (1 + 0.03 * (index - 2))] * len(points[corner]), points[corner], "o",
                  color=color, markersize=3)
    axis.axhspan(46, 54, color="tab:green", alpha=0.08, label="limit at 5 mV")
    axis.set_xlabel("input level (mV peak, 2 MHz)", fontsize=8)
    axis.set_ylabel("duty (%)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, loc="lower right")
    axis.set_title("duty against level: model at half a step of residual offset (lines), "
                   "transistors at 5 mV, six samples (dots)", fontsize=7)
    figure.tight_layout()
    figure.savefig(png)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record")
    parser.add_argument("values_csv")
    parser.add_argument("png")
    args = parser.parse_args()
    try:
        levels, curves = read_record(args.record)
        points = read_points(args.values_csv)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"plot_duty: {error}")
    plot(levels, curves, points, args.png)


if __name__ == "__main__":
    main()
