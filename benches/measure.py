# ==============================================================================================
# measure.py  waveform measurements shared by the bench post scripts
# ==============================================================================================

import math


class MeasureError(Exception):
    pass


# ---- data files --------------------------------------------------------------------------------

def read_table(path, names):
    """Columns of a wrdata file whose header starts with names, as lists of floats.

    The header may repeat (wrdata with appendwrite writes it before every block); columns after
    names are read and ignored.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}")

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")

    header = rows[0][1]
    if header[:len(names)] != list(names):
        raise MeasureError(f"{path}: header {' '.join(header[:len(names)])!r}, expected "
                           f"{' '.join(names)!r}")

    columns = {name: [] for name in names}
    for number, fields in rows[1:]:
        if fields == header:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has "
                               f"{len(header)}")
        try:
            values = [float(field) for field in fields[:len(names)]]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number: {' '.join(fields)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number}: not finite: {' '.join(fields)}")
        for name, value in zip(names, values):
            columns[name].append(value)

    if not columns[names[0]]:
        raise MeasureError(f"{path} has a header and no data")
    return columns


def window(columns, key, value):
    """The rows of columns whose column key equals value, as a new set of columns."""
    keep = [index for index, marker in enumerate(columns[key]) if round(marker) == value]
    return {name: [column[index] for index in keep] for name, column in columns.items()}


# ---- crossings ---------------------------------------------------------------------------------

def crossings(x, y, level, edge="both"):
    """Positions in x where y crosses level, linearly interpolated.

    A rising crossing goes from below level to at or above it, a falling one from above to at or
    below; edge is "rise", "fall" or "both".
    """
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge {edge!r}")
    found = []
    for index in range(1, len(x)):
        y0, y1 = y[index - 1], y[index]
        rising = y0 < level <= y1
        falling = y0 > level >= y1
        if (rising and edge != "fall") or (falling and edge != "rise"):
            x0, x1 = x[index - 1], x[index]
            found.append(x0 + (level - y0) * (x1 - x0) / (y1 - y0))
    return found


def high_share(t, v, level, start, stop):
    """Share of [start, stop] in which v is above level, v linear between samples."""
    if not stop > start:
        raise MeasureError("empty window")
    if t[0] > start or t[-1] < stop:
        raise MeasureError(f"samples span {t[0]:.4g}..{t[-1]:.4g} s, window {start:.4g}.."
                           f"{stop:.4g} s")
    high = 0.0
    for index in range(1, len(t)):
        t0, t1 = t[index - 1], t[index]
        a, b = max(t0, start), min(t1, stop)
        if b <= a:
            continue
        va = _at(t0, t1, v[index - 1], v[index], a)
        vb = _at(t0, t1, v[index - 1], v[index], b)
        high += _above(a, b, va, vb, level)
    return high / (stop - start)


def _at(t0, t1, v0, v1, time):
    return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def _above(a, b, va, vb, level):
    if va > level and vb > level:
        return b - a
    if va <= level and vb <= level:
        return 0.0
    cross = a + (level - va) * (b - a) / (vb - va)
    return b - cross if vb > level else cross - a


# ---- periods of a square wave ------------------------------------------------------------------

def clean_periods(t, v, vdd, start, period, count):
    """Number of the count periods from start in which v is one clean rail-to-rail pulse.

    Clean: exactly one rising and one falling crossing of vdd/2, a sample above 0.9 vdd and one
    below 0.1 vdd.
    """
    if count < 1:
        raise MeasureError("no whole period in the window")
    rises = crossings(t, v, vdd / 2, "rise")
    falls = crossings(t, v, vdd / 2, "fall")
    clean = 0
    for k in range(count):
        low, high = start + k * period, start + (k + 1) * period
        inside = [value for time, value in zip(t, v) if low <= time <= high]
        if not inside:
            continue
        one_rise = sum(low <= time < high for time in rises) == 1
        one_fall = sum(low <= time < high for time in falls) == 1
        if one_rise and one_fall and max(inside) > 0.9 * vdd and min(inside) < 0.1 * vdd:
            clean += 1
    return clean


# ---- centring input ----------------------------------------------------------------------------

def centre(vid, diff):
    """The input vid at which diff crosses zero, in either direction; several crossings average."""
    found = crossings(vid, diff, 0.0)
    if not found:
        raise MeasureError("op - on does not cross zero")
    return sum(found) / len(found)


# ---- trim DAC ----------------------------------------------------------------------------------

def trim_step(centres):
    """Largest step between the centring inputs of adjacent codes, and the lower code of it."""
    if len(centres) < 2:
        raise MeasureError("fewer than two codes")
    steps = [abs(centres[code + 1] - centres[code]) for code in range(len(centres) - 1)]
    largest = max(steps)
    return largest, steps.index(largest)


def trim_dnl(centres):
    """Step between adjacent codes less the mean step, in mean steps, where it is largest in size.

    Signed: -1 is a missing code, below -1 a reversal.
    """
    if len(centres) < 3:
        raise MeasureError("fewer than three codes")
    mean = (centres[0] - centres[-1]) / (len(centres) - 1)
    if mean == 0:
        raise MeasureError("the trim does not move")
    errors = [(centres[code] - centres[code + 1]) / mean - 1 for code in range(len(centres) - 1)]
    worst = max(errors, key=abs)
    return worst, errors.index(worst)


def trim_span(centres):
    """Smaller of the two full-scale trims from the mid-scale centre, as a positive reach.

    Mid scale is the mean of the two middle codes' centres. The trim's own direction is that from
    the first code to the last, so an end that lies on the wrong side of mid scale gives a
    negative reach.
    """
    if len(centres) < 4 or len(centres) % 2:
        raise MeasureError(f"{len(centres)} codes, expected an even number of at least 4")
    middle = len(centres) // 2
    mid = (centres[middle - 1] + centres[middle]) / 2
    direction = 1.0 if centres[0] >= centres[-1] else -1.0
    first = direction * (centres[0] - mid)
    last = direction * (mid - centres[-1])
    return min(first, last), mid
