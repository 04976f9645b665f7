#!/usr/bin/env python3
# ==============================================================================================
# plot_whole.py  waveform plot of one whole-circuit transient
# ==============================================================================================
import argparse
import sys

import numpy

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

COLUMNS = ("time", "en", "done", "dout", "op", "on", "vid", "phase")
PHASE_NAMES = {0: "calibration", 1: "tone", 2: "ramp up", 3: "ramp down"}


def read_whole(path):
    """Return the data file's columns by name; raise ValueError when it can't be read."""
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(header[:len(COLUMNS)]) != COLUMNS:
            raise ValueError(f"{path}: header {header[:len(COLUMNS)]} is not {list(COLUMNS)}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
            rows.append([float(field) for field in fields[:len(COLUMNS)]])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    if numpy.any(numpy.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def plot(columns, png, title):
    time_us = columns["time"] * 1e6
    figure, axes = pyplot.subplots(4, 1, sharex=True, figsize=(7.0, 5.6), dpi=100)
    traces = (
        (columns["vid"] * 1e3, "vid (mV)"),
        (columns["op"] - columns["on"], "op - on (V)"),
        (columns["dout"], "dout (V)"),
        (columns["done"], "done (V)"),
    )
    for axis, (values, label) in zip(axes, traces):
        axis.plot(time_us, values, linewidth=0.7, color="tab:blue")
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)

    # phase boundaries
    phase = columns["phase"]
    starts = numpy.nonzero(numpy.diff(phase) != 0)[0] + 1
    edges = [time_us[0]] + [time_us[index] for index in starts] + [time_us[-1]]
    codes = [phase[0]] + [phase[index] for index in starts]
    for axis in axes:
        for edge in edges[1:-1]:
            axis.axvline(edge, color="grey", linewidth=0.5, linestyle="--")
    for left, right, code in zip(edges[:-1], edges[1:], codes):
        name = PHASE_NAMES.get(int(round(code)))
        if name:
            axes[0].text((left + right) / 2, 1.02, name, transform=axes[0].get_xaxis_transform(),
                         ha="center", va="bottom", fontsize=7)

    axes[-1].set_xlabel("time (us)", fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot a whole bench run.")
    parser.add_argument("whole_txt")
    parser.add_argument("png")
    parser.add_argument("--title", default="Siatrim whole circuit, schematic")
    arguments = parser.parse_args()
    try:
        columns = read_whole(arguments.whole_txt)
    except (OSError, ValueError) as error:
        print(f"plot_whole: {error}", file=sys.stderr)
        return 1
    plot(columns, arguments.png, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
