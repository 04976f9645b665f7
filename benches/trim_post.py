#!/usr/bin/env python3
# ==============================================================================================
# trim_post.py  trim span and step from the centring inputs
# ==============================================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, centre, read_table, trim_dnl, trim_span, trim_step

COLUMNS = ["v-sweep", "code", "vid", "vout"]
CODES   = 128


# ---- figures -----------------------------------------------------------------------------------

def centres(data):
    """Centring input of every code, in code order."""
    sweeps = {}
    for code, vid, vout in zip(data["code"], data["vid"], data["vout"]):
        if code != round(code):
            raise MeasureError(f"code {code} is not a whole number")
        sweeps.setdefault(round(code), ([], []))
        sweeps[round(code)][0].append(vid)
        sweeps[round(code)][1].append(vout)
    if sorted(sweeps) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(sweeps))
        extra = sorted(set(sweeps) - set(range(CODES)))
        raise MeasureError(f"codes missing {missing[:8]}, unexpected {extra[:8]}")

    found = []
    for code in range(CODES):
        try:
            found.append(centre(*sweeps[code]))
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error} in its sweep")
    return found


def figures(data):
    values = {}
    found = centres(data)
    span, mid = trim_span(found)
    step, lower = trim_step(found)
    dnl, dnl_lower = trim_dnl(found)
    values["span_mv"]   = 1e3 * span
    values["step_mv"]   = 1e3 * step
    values["step_code"] = lower
    values["lsb_mv"]    = 1e3 * abs(found[0] - found[-1]) / (CODES - 1)
    values["mid_mv"]    = 1e3 * mid
    values["dnl_lsb"]   = dnl
    values["dnl_code"]  = dnl_lower
    return values


# ---- main --------------------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trim_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values = figures(read_table(os.path.join(folder, "trim.txt"), COLUMNS))
    except MeasureError as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
