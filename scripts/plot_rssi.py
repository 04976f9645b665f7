#!/usr/bin/env python3
# ==============================================================================================
# plot_rssi.py  rssi against tone level over the corners
# ==============================================================================================
"""Reads the rssi bench's printed levels at each corner (command.log and model/run.log of a
`signoff sim` or `signoff run` folder, spec/rssi/CORNER/) and plots the transistors' rssi as
points and the model's as lines."""

import argparse
import math
import pathlib
import re
import sys

CORNERS = ("tt_27C_1v20", "ss_0C_1v08", "ss_85C_1v08", "ff_0C_1v32", "ff_85C_1v32")
COLOURS = ("tab:blue", "tab:orange", "tab:red", "tab:green", "tab:purple")
NUMBER  = r"([-+0-9.eE]+)"
LEVEL   = re.compile(rf"^level\s+{NUMBER} mV peak: rssi\s+{NUMBER} mV$")
MODEL   = re.compile(rf"^rssi (\d+) level {NUMBER} = {NUMBER}$")
FIGURES = ("range_low_mv", "range_top_mv", "slope_mv_db", "model_err_db")


class RssiLogError(ValueError):
    pass


def read_log(text):
    """The transistors' curve [(level mV, rssi mV)] and the range's figures, from command.log."""
    transistors, figures = [], {}
    for line in text.splitlines():
        line = line.strip()
        match = LEVEL.match(line)
        if match:
            transistors.append((float(match.group(1)), float(match.group(2))))
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            try:
                figures[name] = float(value)
            except ValueError:
                raise RssiLogError(f"{name} is not a number: {value!r}")
    if len(transistors) < 2:
        raise RssiLogError("fewer than two transistor levels")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RssiLogError(f"no {', '.join(missing)}")
    values = [value for _, value in transistors] + list(figures.values())
    if not all(math.isfinite(value) for value in values):
        raise RssiLogError("a figure is not a number")
    return transistors, figures


def read_model(text, transistors):
    """The model's curve [(level mV, rssi mV)] from its run.log, at the transistors' levels."""
    found = {}
    for line in text.splitlines():
        match = MODEL.match(line.strip())
        if match:
            found[int(match.group(1))] = (1e3 * float(match.group(2)), 1e3 * float(match.group(3)))
    model = [found.get(index) for index in range(len(transistors))]
    if None in model or len(found) != len(transistors):
        raise RssiLogError(f"the model gave {len(found)} of {len(transistors)} levels")
    for (level, value), (expected, _) in zip(model, transistors):
        if not math.isfinite(value) or abs(level - expected) > 1e-3 * expected:
            raise RssiLogError(f"the model's level {level} mV is not the transistors' {expected} mV")
    return model


def read_folder(folder):
    """corner -> (transistors, model, figures); every corner must be there."""
    curves = {}
    for corner in CORNERS:
        path = pathlib.Path(folder) / corner / "command.log"
        try:
            transistors, figures = read_log(path.read_text())
            path = pathlib.Path(folder) / corner / "model" / "run.log"
            curves[corner] = (transistors, read_model(path.read_text(), transistors), figures)
        except OSError as error:
            raise RssiLogError(f"{path}: {error.strerror}")
        except RssiLogError as error:
            raise RssiLogError(f"{path}: {error}")
    return curves


def plot(curves, png, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axis = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, colour in zip(CORNERS, COLOURS):
        transistors, model, figures = curves[corner]
        axis.plot([level for level, _ in model], [value / 1e3 for _, value in model],
                  color=colour, linewidth=1.0)
        axis.plot([level for level, _ in transistors], [value / 1e3 for _, value in transistors],
                  "o", color=colour, markersize=3,
                  label=f"{corner}: {figures['slope_mv_db']:.2f} mV/dB, "
                        f"range {figures['range_low_mv']:.2g} to {figures['range_top_mv']:.3g} mV, "
                        f"model within {figures['model_err_db']:.1f} dB")
    axis.set_xscale("log")
    axis.set_xlabel("tone level at the input (mV peak, differential)", fontsize=8)
    axis.set_ylabel("rssi (V)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, loc="upper left")
    axis.set_title(f"rssi, transistors (points) and model (lines), {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the rssi bench's folder, with one folder a corner")
    parser.add_argument("png")
    parser.add_argument("--run", default="nominal", help="the run named in the title")
    args = parser.parse_args()
    try:
        curves = read_folder(args.folder)
    except RssiLogError as error:
        sys.exit(f"plot_rssi: {error}")
    plot(curves, args.png, args.run)
    for corner in CORNERS:
        figures = curves[corner][2]
        print(f"{corner}: range {figures['range_low_mv']:.3g} to {figures['range_top_mv']:.4g} mV, "
              f"slope {figures['slope_mv_db']:.2f} mV/dB, model {figures['model_err_db']:.2f} dB")


if __name__ == "__main__":
    main()
