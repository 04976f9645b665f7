#!/usr/bin/env python3
# ==============================================================================================
# trim_dac_post.py  mirror gain and steps of the trim DAC
# ==============================================================================================

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError

CODES     = (0, 127)
STEP_CODES = tuple(range(17)) + (31, 32, 47, 48, 63, 64, 79, 80, 95, 96, 111, 112)
REFERENCE = 324
LINE = re.compile(r"^trim_dac: code (\S+) on1 (\S+) op1 (\S+) ib (\S+) vg (\S+)\s*$")


# ---- log -------------------------------------------------------------------------------------

def read_codes(text):
    """code -> (into on1, into op1, into ib, vg) from the deck's trim_dac lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("trim_dac:"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasureError(f"unreadable line {line.strip()!r}")
        try:
            code = int(match.group(1))
            values = tuple(float(field) for field in match.group(2, 3, 4, 5))
        except ValueError:
            raise MeasureError(f"unreadable number in {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"code {code}: a value is not finite")
        if code in found:
            raise MeasureError(f"code {code} printed twice")
        found[code] = values
    missing = [code for code in sorted(set(CODES + STEP_CODES)) if code not in found]
    if missing:
        raise MeasureError(f"no line for code {missing}")
    return found


# ---- figures ---------------------------------------------------------------------------------

# The differential current moves by two units a code, one leaving op1 and one reaching on1.
def figures(found):
    on_low, op_low, ib_low, _ = found[CODES[0]]
    on_high, op_high, ib_high, vg = found[CODES[1]]
    if ib_high <= 0:
        raise MeasureError(f"ib of {ib_high:g} A")
    span = CODES[1] - CODES[0]
    unit = ((on_high - op_high) - (on_low - op_low)) / (2 * span)
    reference = ib_high / REFERENCE
    steps = []
    for code in STEP_CODES[1:]:
        if code - 1 in found:
            on_now, op_now, _, _ = found[code]
            on_before, op_before, _, _ = found[code - 1]
            steps.append(((on_now - op_now) - (on_before - op_before)) / (2 * unit))
    return {
        "step_na":     1e9 * unit,
        "ib_ua":       1e6 * ib_high,
        "mirror_gain": unit / reference,
        "total_ua":    1e6 * (on_high + op_high),
        "vg_mv":       1e3 * vg,
        "step_max_lsb": max(steps),
        "step_min_lsb": min(steps),
    }


# ---- main ------------------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trim_dac_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = os.path.join(folder, "run.log")
    try:
        with open(path, errors="replace") as handle:
            values = figures(read_codes(handle.read()))
    except OSError as error:
        print(f"trim_dac_post: can't read {path}: {error.strerror}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"trim_dac_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
