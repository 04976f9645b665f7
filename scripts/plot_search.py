#!/usr/bin/env python3
# ==============================================================================================
# plot_search.py  trim code and comparator through the search
# ==============================================================================================
import argparse
import sys

import numpy

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

COLUMNS = ("time", "code6", "code5", "code4", "code3", "code2", "code1", "code0", "cmp",
           "xtop.cmp_clk")


def read_search(path):
    """Columns of the whole bench's search file by name; ValueError when it can't be read."""
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(header) != COLUMNS:
            raise ValueError(f"{path}: header {header} is not {list(COLUMNS)}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(COLUMNS):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
            rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def code_of(columns, threshold):
    """The code as a number at every time point, each line read against the threshold."""
    code = numpy.zeros_like(columns["time"])
    for bit in range(7):
        code += (columns[f"code{bit}"] > threshold) * (1 << bit)
    return code


def plot(columns, png, title, threshold, t_end):
    keep = columns["time"] <= t_end
    time_us = columns["time"][keep] * 1e6
    code = code_of(columns, threshold)[keep]
    figure, axes = pyplot.subplots(3, 1, sharex=True, figsize=(7.0, 4.4), dpi=100,
                                   gridspec_kw={"height_ratios": [2, 1, 1]})
    axes[0].step(time_us, code, where="post", linewidth=0.8, color="tab:blue")
    axes[0].set_ylabel("code", fontsize=8)
    axes[0].set_ylim(-4, 131)
    axes[1].plot(time_us, columns["xtop.cmp_clk"][keep], linewidth=0.6, color="tab:grey")
    axes[1].set_ylabel("cmp_clk (V)", fontsize=8)
    axes[2].plot(time_us, columns["cmp"][keep], linewidth=0.7, color="tab:red")
    axes[2].set_ylabel("cmp (V)", fontsize=8)
    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)", fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the search of a whole bench run.")
    parser.add_argument("data", help="search.txt written by benches/whole.sp")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply, for the logic threshold")
    parser.add_argument("--until-us", type=float, default=10.0, help="end of the plot")
    args = parser.parse_args()
    try:
        columns = read_search(args.data)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_search: {error}")
    plot(columns, args.png, args.title, args.vdd / 2, args.until_us * 1e-6)


if __name__ == "__main__":
    main()
