#!/usr/bin/env python3
# ==============================================================================================
# whole_post.py  calibration time, duty, clean periods, residual offset
# ==============================================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, centre, clean_periods, crossings, high_share, read_table, window

COLUMNS = ["time", "en", "done", "dout", "op", "on", "vid", "phase"]
TONE_HZ = 2e6


# ---- figures -----------------------------------------------------------------------------------

def calibration_time(data, vdd):
    dones = crossings(data["time"], data["done"], vdd / 2, "rise")
    if not dones:
        raise MeasureError("done never rises")
    enables = [time for time in crossings(data["time"], data["en"], vdd / 2, "rise")
               if time < dones[0]]
    if not enables:
        raise MeasureError("no rising en before done")
    return dones[0] - enables[-1]


def tone_window(data):
    times = window(data, "phase", 1)["time"]
    if len(times) < 2:
        raise MeasureError("no tone window (phase 1)")
    return times[0], times[-1]


def duty(data, vdd):
    start, stop = tone_window(data)
    return high_share(data["time"], data["dout"], vdd / 2, start, stop)


def clean_share(data, vdd):
    start, stop = tone_window(data)
    count = round((stop - start) * TONE_HZ)
    clean = clean_periods(data["time"], data["dout"], vdd, start, 1 / TONE_HZ, count)
    return clean / count


def residual_offset(data):
    found = []
    for phase, name in ((2, "ramp up"), (3, "ramp down")):
        ramp = window(data, "phase", phase)
        if len(ramp["time"]) < 2:
            raise MeasureError(f"no {name} (phase {phase})")
        diff = [p - n for p, n in zip(ramp["op"], ramp["on"])]
        try:
            found.append(centre(ramp["vid"], diff))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}")
    return sum(found) / 2


def figures(data, vdd):
    """Each figure that can be taken, and the reason for each that can't."""
    measures = [
        ("t_cal_us",  lambda: 1e6 * calibration_time(data, vdd)),
        ("duty_pct",  lambda: 100 * duty(data, vdd)),
        ("clean_pct", lambda: 100 * clean_share(data, vdd)),
        ("offset_mv", lambda: 1e3 * residual_offset(data)),
    ]
    values, failures = {}, []
    for name, measure in measures:
        try:
            values[name] = measure()
        except MeasureError as error:
            failures.append(f"{name}: {error}")
    return values, failures


# ---- main --------------------------------------------------------------------------------------

def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"whole_post: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError:
        print("whole_post: SIGNOFF_VDD is not a number", file=sys.stderr)
        return 1

    try:
        data = read_table(os.path.join(folder, "whole.txt"), COLUMNS)
    except MeasureError as error:
        print(f"whole_post: {error}", file=sys.stderr)
        return 1

    values, failures = figures(data, vdd)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"whole_post: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
