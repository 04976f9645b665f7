#!/usr/bin/env python3
# ==============================================================================================
# plot_chain.py  chain gain and bandwidth over the corners
# ==============================================================================================
"""Reads the logs of two `signoff sim ... chain_ac` runs over the corners (the chain's schematic
and the drawn chain extracted) and plots gain and bandwidth side by side."""

import argparse
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

CORNERS = ("tt_27C_1v20", "ss_0C_1v08", "ss_85C_1v08", "ff_0C_1v32", "ff_85C_1v32")
LINE = re.compile(r"^chain_ac (\S+): .*?\bgain_db=([-+0-9.eE]+).*?\bbw_mhz=([-+0-9.eE]+)")


def read_log(path):
    """corner -> (gain dB, bandwidth MHz); every corner must be there exactly once."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if match:
                if match.group(1) in figures:
                    raise ValueError(f"{path}: corner {match.group(1)} twice")
                figures[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    missing = [c for c in CORNERS if c not in figures]
    if missing:
        raise ValueError(f"{path}: no chain_ac figures for {', '.join(missing)}")
    return figures


def plot(schematic, extracted, png):
    figure, axes = pyplot.subplots(1, 2, figsize=(7.0, 2.8), dpi=100)
    positions = range(len(CORNERS))
    for axis, index, label, limit in ((axes[0], 0, "gain (dB)", 40), (axes[1], 1, "bandwidth (MHz)", 25)):
        axis.bar([p - 0.2 for p in positions], [schematic[c][index] for c in CORNERS], 0.4,
                 label="schematic, no wire loads", color="tab:grey")
        axis.bar([p + 0.2 for p in positions], [extracted[c][index] for c in CORNERS], 0.4,
                 label="drawn, extracted (C)", color="tab:blue")
        axis.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--", label="limit")
        axis.set_xticks(list(positions))
        axis.set_xticklabels([c.replace("_", "\n", 1) for c in CORNERS], fontsize=6)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, axis="y", linewidth=0.3)
    axes[0].legend(fontsize=6, loc="lower left")
    figure.suptitle("lim_chain between its neighbours (chain_ac), nominal", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("schematic_log")
    parser.add_argument("extracted_log")
    parser.add_argument("png")
    args = parser.parse_args()
    try:
        schematic = read_log(args.schematic_log)
        extracted = read_log(args.extracted_log)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_chain: {error}")
    plot(schematic, extracted, args.png)
    for corner in CORNERS:
        print(f"{corner}: schematic {schematic[corner][0]:.2f} dB {schematic[corner][1]:.2f} MHz, "
              f"extracted {extracted[corner][0]:.2f} dB {extracted[corner][1]:.2f} MHz")


if __name__ == "__main__":
    main()
