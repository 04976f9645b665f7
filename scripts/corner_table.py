#!/usr/bin/env python3
# ==============================================================================================
# corner_table.py  results by corner from a sign-off run
# ==============================================================================================
"""Reads spec/values.csv of a `signoff run` and prints a Markdown table of each row's worst
figure at each corner (over its samples), against the limit, with the margin."""

import argparse
import csv
import math
import sys

CORNERS = ("tt_27C_1v20", "ss_0C_1v08", "ss_85C_1v08", "ff_0C_1v32", "ff_85C_1v32")

# row: (limit text, low, high, unit); rows judged at every corner
ROWS = {
    "gain":            ("at least 40", 40.0, None, "dB"),
    "bandwidth":       ("at least 25", 25.0, None, "MHz"),
    "headroom":        ("at least 0", 0.0, None, "mV"),
    "trim_span":       ("at least 10", 10.0, None, "mV"),
    "trim_step":       ("at most 0.25", None, 0.25, "mV"),
    "residual_offset": ("-0.4 to 0.4", -0.4, 0.4, "mV"),
    "cal_time":        ("at most 10", None, 10.0, "us"),
    "duty":            ("46 to 54", 46.0, 54.0, "%"),
    "function_all":    ("100", 100.0, None, "%"),
}


def corner_of(where):
    for corner in CORNERS:
        if where == corner or where.startswith(corner + " "):
            return corner
    return None


def margin(value, low, high):
    """Distance to the nearer bound; negative when outside."""
    return min(value - low if low is not None else math.inf,
               high - value if high is not None else math.inf)


def read(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: columns {reader.fieldnames} lack row, where, value")
        for record in reader:
            if record["row"] not in ROWS:
                continue
            corner = corner_of(record["where"])
            if corner is None:
                raise ValueError(f"{path}: row {record['row']} at unknown place {record['where']}")
            values.setdefault((record["row"], corner), []).append(float(record["value"]))
    return values


def table(values):
    lines = ["| row | limit | unit | " + " | ".join(CORNERS) + " | least margin |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row, (text, low, high, unit) in ROWS.items():
        cells, margins = [], []
        for corner in CORNERS:
            found = values.get((row, corner))
            if not found:
                raise ValueError(f"no figure of {row} at {corner}")
            worst = min(found, key=lambda v: margin(v, low, high))
            margins.append(margin(worst, low, high))
            cells.append(f"{worst:.4g}")
        lines.append(f"| {row} | {text} | {unit} | " + " | ".join(cells) + f" | {min(margins):.4g} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values_csv")
    args = parser.parse_args()
    try:
        print(table(read(args.values_csv)))
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"corner_table: {error}")


if __name__ == "__main__":
    main()
