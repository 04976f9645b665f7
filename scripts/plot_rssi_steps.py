#!/usr/bin/env python3
# ==============================================================================================
# plot_rssi_steps.py  rssi through the 20 dB steps at each corner
# ==============================================================================================
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import rssi  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

CORNERS = ("tt_27C_1v20", "ss_0C_1v08", "ss_85C_1v08", "ff_0C_1v32", "ff_85C_1v32")


def plot(folder, png, title):
    holds = rssi.step_holds()
    figure, axes = pyplot.subplots(figsize=(7.0, 3.6), dpi=100)
    for corner in CORNERS:
        data = read_table(folder / corner / "steps" / "sweep.txt", ["time", "rssi", "amp"])
        if data["time"][-1] < holds[-1][1] * (1 - 1e-6):
            raise MeasureError(f"{corner}: the run ended at {data['time'][-1]:.4g} s")
        axes.plot([1e6 * time for time in data["time"]], data["rssi"], linewidth=0.7,
                  label=corner)

    # the reading 2 us after each step
    for start, _, level, _ in holds[1:]:
        axes.axvline(1e6 * (start + rssi.SETTLE_DELAY), color="tab:grey", linewidth=0.5,
                     linestyle=":")
        axes.text(1e6 * start + 0.1, 0.82, f"{1e3 * level:.0f} mV", fontsize=7)

    axes.set_xlabel("time (us)", fontsize=8)
    axes.set_ylabel("rssi (V)", fontsize=8)
    axes.set_xlim(0, 1e6 * holds[-1][1])
    axes.set_ylim(0, 0.86)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=pathlib.Path, help="spec/rssi_steps of a signoff sim run")
    parser.add_argument("png")
    parser.add_argument("--title", default="rssi_steps at the five corners: extracted chain, "
                                           "schematic load; dotted: 2 us after each step")
    arguments = parser.parse_args()
    try:
        plot(arguments.folder, arguments.png, arguments.title)
    except MeasureError as error:
        sys.exit(f"plot_rssi_steps: {error}")


if __name__ == "__main__":
    main()
