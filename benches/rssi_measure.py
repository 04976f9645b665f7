# ==============================================================================================
# rssi_measure.py  received-signal strength figures from sampled waveforms
# ==============================================================================================

import math

from measure import MeasureError

NOISE_RISE_DB = 1.0


# ---- checks ------------------------------------------------------------------------------------

def _series(t, v, name="v"):
    """t and v as lists of floats of equal length, t strictly rising, every value finite."""
    try:
        t, v = [float(value) for value in t], [float(value) for value in v]
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a series of numbers")
    if len(t) != len(v):
        raise MeasureError(f"{name}: {len(t)} times against {len(v)} values")
    if len(t) < 2:
        raise MeasureError(f"{name}: fewer than two samples")
    if not all(math.isfinite(value) for value in t + v):
        raise MeasureError(f"{name}: a value is not finite")
    if any(later <= earlier for earlier, later in zip(t, t[1:])):
        raise MeasureError(f"{name}: time does not rise")
    return t, v


def _covers(t, start, stop, what):
    if not stop > start:
        raise MeasureError(f"{what}: empty window")
    if t[0] > start or t[-1] < stop:
        raise MeasureError(f"{what}: samples span {t[0]:.4g}..{t[-1]:.4g} s, window "
                           f"{start:.4g}..{stop:.4g} s")


def _at(t, v, time):
    """v linearly interpolated at time, which lies within t."""
    low, high = 0, len(t) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if t[middle] <= time:
            low = middle
        else:
            high = middle
    t0, t1 = t[low], t[high]
    return v[low] + (v[high] - v[low]) * (time - t0) / (t1 - t0)


# ---- averages over tone periods ----------------------------------------------------------------

def period_mean(t, v, stop, period, count):
    """Mean of v over the count whole periods that end at stop, v linear between samples."""
    t, v = _series(t, v)
    if not period > 0 or count < 1 or count != int(count):
        raise MeasureError(f"period {period} s, count {count}: not a whole number of periods")
    start = stop - count * period
    _covers(t, start, stop, "period mean")
    points = [(start, _at(t, v, start))]
    points += [(time, value) for time, value in zip(t, v) if start < time < stop]
    points.append((stop, _at(t, v, stop)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (stop - start)


def peak_to_peak(t, v, start, stop):
    """Largest less smallest value of v within [start, stop]."""
    t, v = _series(t, v)
    _covers(t, start, stop, "peak to peak")
    inside = [_at(t, v, start), _at(t, v, stop)]
    inside += [value for time, value in zip(t, v) if start < time < stop]
    return max(inside) - min(inside)


# ---- levels ------------------------------------------------------------------------------------

def level_db(volts):
    """A peak level in dB relative to 1 V."""
    if not volts > 0 or not math.isfinite(volts):
        raise MeasureError(f"level {volts} V is not a positive number")
    return 20 * math.log10(volts)


def noise_floor(rms):
    """Peak level of a tone whose power the noise rms raises by NOISE_RISE_DB (about 2.8 rms)."""
    if not rms > 0 or not math.isfinite(rms):
        raise MeasureError(f"noise {rms} V rms is not a positive number")
    return rms * math.sqrt(2 / (10 ** (NOISE_RISE_DB / 10) - 1))


# ---- straight line and range -------------------------------------------------------------------

def fit_load(currents, volts, low=0.5e-6, high=10e-6):
    """Transresistance at 1 uA and its fall for each neper of current: v = I (R - c ln(I / 1 uA)).

    The summing mirror's copy ratio falls as its diode takes more current, so the load is fitted
    over the summed currents of the range (low to high) rather than as one line.
    """
    if len(currents) != len(volts):
        raise MeasureError("load: columns of unequal length")
    kept = [(math.log(i / 1e-6), v / i) for i, v in zip(currents, volts) if low <= i <= high]
    if len(kept) < 3:
        raise MeasureError(f"load: {len(kept)} points between {low} and {high} A, three needed")
    slope, offset = fit_line([k[0] for k in kept], [k[1] for k in kept])
    if not offset > 0:
        raise MeasureError(f"load: transresistance {offset} ohm at 1 uA is not positive")
    return offset, -slope


def load_fit_top(currents, volts, share=0.75, ceiling=10e-6):
    """Highest summed current over which the load is fitted: the ceiling, or lower where the
    load's incremental transresistance first falls below a share of its value at 1 uA.

    At a low supply the load's output stage runs out of headroom near the top of the currents,
    and a fit that takes those points in bends the law low across the middle of the range.
    """
    if len(currents) != len(volts):
        raise MeasureError("load: columns of unequal length")
    currents, volts = _series(currents, volts, "load sweep")
    steps = [((volts[k + 1] - volts[k]) / (currents[k + 1] - currents[k]), currents[k])
             for k in range(len(currents) - 1)]
    reference = next((step for step, start in steps if start >= 1e-6), None)
    if reference is None or not reference > 0:
        raise MeasureError("load: no rising step at or above 1 uA")
    for step, start in steps:
        if start >= 1e-6 and step < share * reference:
            return min(start, ceiling)
    return ceiling


def fit_line(x, y):
    """Least-squares slope and offset of y = slope x + offset."""
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError(f"line: {len(x)} levels against {len(y)} values, two needed")
    if not all(math.isfinite(value) for value in list(x) + list(y)):
        raise MeasureError("line: a value is not finite")
    count = len(x)
    mean_x, mean_y = sum(x) / count, sum(y) / count
    spread = sum((value - mean_x) ** 2 for value in x)
    if not spread > 0:
        raise MeasureError("line: every level is the same")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return slope, mean_y - slope * mean_x


def line_error_db(x, y, slope, offset):
    """Largest distance of y from the line, in dB of x; a line that does not rise has none."""
    if not slope > 0:
        return math.inf
    return max(abs(b - (slope * a + offset)) for a, b in zip(x, y)) / slope


def rssi_range(levels_db, values, floor_db, tolerance_db=1.0):
    """The longest run of levels from the first at or above the floor that fits a line.

    Every level of the run lies within tolerance_db of the line fitted to the run. Returns the
    run's span in dB, its first and last index, and the line's slope (per dB) and offset.
    """
    levels_db, values = _series(levels_db, values, "levels")
    first = next((index for index, level in enumerate(levels_db) if level >= floor_db), None)
    if first is None or first > len(levels_db) - 2:
        raise MeasureError(f"fewer than two levels at or above the floor {floor_db:.2f} dBV")

    best = None
    for last in range(first + 1, len(levels_db)):
        x, y = levels_db[first:last + 1], values[first:last + 1]
        slope, offset = fit_line(x, y)
        if line_error_db(x, y, slope, offset) <= tolerance_db:
            best = (levels_db[last] - levels_db[first], first, last, slope, offset)
    if best is None:
        raise MeasureError("rssi does not rise over the two levels above the floor")
    return best


def intercept_db(slope, offset):
    """Level at which the line crosses zero."""
    if not slope > 0:
        raise MeasureError(f"slope {slope} does not rise")
    return -offset / slope


# ---- ripple and settling -----------------------------------------------------------------------

def ripple_db(t, v, start, stop, slope):
    """Peak-to-peak ripple within [start, stop] in dB of level."""
    if not slope > 0:
        raise MeasureError(f"slope {slope} does not rise")
    return peak_to_peak(t, v, start, stop) / slope


def settle_errors_db(t, v, steps, period, slope, delay=2e-6):
    """Error of v, in dB, a delay after each level step, against its value at the step's end.

    steps holds (time of the step, end of its hold). The value after the delay is the mean over
    one period centred on it, so that the ripple does not count; the final value is the mean over
    the last whole period of the hold. Signed: negative when v is still below its final value.
    """
    if not slope > 0:
        raise MeasureError(f"slope {slope} does not rise")
    if not steps:
        raise MeasureError("no level step")
    errors = []
    for step, end in steps:
        if not end >= step + delay + period:
            raise MeasureError(f"the step at {step:.4g} s is held for less than the delay and "
                               f"a period")
        early = period_mean(t, v, step + delay + period / 2, period, 1)
        final = period_mean(t, v, end, period, 1)
        errors.append((early - final) / slope)
    return errors


def worst(errors):
    """The error of largest size, with its sign."""
    if not errors:
        raise MeasureError("no error to pick from")
    return max(errors, key=abs)


# ---- output window and model -------------------------------------------------------------------

def output_window_pct(values, vdd):
    """Lowest and highest value as a share of vdd, in per cent."""
    if not vdd > 0:
        raise MeasureError(f"vdd {vdd} V is not positive")
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite output value")
    return 100 * min(values) / vdd, 100 * max(values) / vdd


def model_error_db(model, measured, slope):
    """Largest distance of the model's rssi from the measured one at the same levels, in dB."""
    if len(model) != len(measured) or not model:
        raise MeasureError(f"{len(model)} model values against {len(measured)} measured")
    if not slope > 0:
        raise MeasureError(f"slope {slope} does not rise")
    if not all(math.isfinite(value) for value in list(model) + list(measured)):
        raise MeasureError("a model or measured value is not finite")
    return max(abs(a - b) for a, b in zip(model, measured)) / slope


# ---- load: DC transresistance and two time constants -------------------------------------------

def load_time_constants(frequencies, real, imaginary, resistance):
    """Two time constants of an all-pole transresistance R / ((1 + s tau1)(1 + s tau2)).

    R / Z(jw) = 1 - w^2 tau1 tau2 + j w (tau1 + tau2); the sum and the product are fitted by
    least squares over every frequency given, then split. The larger comes first.
    """
    if not (len(frequencies) == len(real) == len(imaginary)) or len(frequencies) < 2:
        raise MeasureError("fewer than two frequencies, or columns of unequal length")
    if not resistance > 0:
        raise MeasureError(f"DC transresistance {resistance} ohm is not positive")
    sum_num = sum_den = product_num = product_den = 0.0
    for frequency, a, b in zip(frequencies, real, imaginary):
        magnitude = a * a + b * b
        if not frequency > 0 or not magnitude > 0:
            raise MeasureError(f"no response at {frequency} Hz")
        omega = 2 * math.pi * frequency
        inverse_real, inverse_imaginary = resistance * a / magnitude, -resistance * b / magnitude
        sum_num += omega * inverse_imaginary
        sum_den += omega * omega
        product_num += omega * omega * (1 - inverse_real)
        product_den += omega ** 4
    total, product = sum_num / sum_den, product_num / product_den
    discriminant = total * total - 4 * product
    if not total > 0 or not product > 0 or discriminant < -1e-6 * total * total:
        raise MeasureError(f"no two real poles (sum {total:.4g} s, product {product:.4g} s2)")
    root = math.sqrt(max(discriminant, 0.0))
    return (total + root) / 2, (total - root) / 2


# ---- stage limit ------------------------------------------------------------------------------

def stage_law(v, out, flat=0.05, iterations=200):
    """The limit S and the starving input X of S tanh(G X atanh(v / X) / S), G the slope at zero.

    A stage whose loads carry the pair's current less a fixed bleed gains more as one load's
    current runs out near v = X, which a tanh of the small-signal gain misses. S is the output at
    the sweep's flat ends; X is solved so that the law passes through the input at which the
    output reaches half its limit (the mean of both signs). The output is +-S beyond +-X. A stage
    that reaches half its limit less than 10 % sooner than a tanh of its gain has no such X.
    """
    if len(v) != len(out):
        raise MeasureError(f"stage sweep: {len(v)} inputs against {len(out)} outputs")
    v, out = _series(v, out, "stage sweep")
    if len(v) < 20 or v[0] > -1e-3 or v[-1] < 1e-3:
        raise MeasureError("stage sweep: fewer than 20 points, or it does not cross zero")
    middle = min(range(1, len(v) - 1), key=lambda index: abs(v[index]))
    gain = (out[middle + 1] - out[middle - 1]) / (v[middle + 1] - v[middle - 1])
    if not gain > 0:
        raise MeasureError(f"stage gain {gain:.4g} at zero input does not rise")
    tenth = len(v) // 10
    for low, high in ((0, tenth), (len(v) - 1 - tenth, len(v) - 1)):
        end_slope = (out[high] - out[low]) / (v[high] - v[low])
        if abs(end_slope) > flat * gain:
            raise MeasureError(f"stage sweep: the output still moves at {v[low]:.3g} V "
                               f"({end_slope:.3g} against {gain:.3g} at zero)")
    swing = (out[-1] - out[0]) / 2
    centre = (out[-1] + out[0]) / 2

    # half the limit on either side, each crossing interpolated
    def crossing(level):
        for k in range(len(v) - 1):
            if (out[k] - level) * (out[k + 1] - level) <= 0 and out[k] != out[k + 1]:
                return v[k] + (level - out[k]) * (v[k + 1] - v[k]) / (out[k + 1] - out[k])
        raise MeasureError(f"stage sweep: the output never reaches {level:.4g} V")
    half = (crossing(centre + swing / 2) - crossing(centre - swing / 2)) / 2
    target = swing * math.atanh(0.5)
    if not half > 0 or not gain * half < 0.9 * target:
        raise MeasureError(f"stage sweep: half the limit at {half:.4g} V, no sooner than a tanh "
                           f"of gain {gain:.4g} reaches it; no starving input")

    # G X atanh(half / X) falls from infinity towards G half as X grows
    low, high = half, 2 * half
    while gain * high * math.atanh(half / high) > target:
        high *= 2
    for _ in range(iterations):
        starve = (low + high) / 2
        if gain * starve * math.atanh(half / starve) > target:
            low = starve
        else:
            high = starve
    return swing, (low + high) / 2


# ---- detector law ------------------------------------------------------------------------------

def detector_law(v, current, ratio, thermal):
    """It [1 / (1 + K exp(v / VT)) + 1 / (1 + K exp(-v / VT))]."""
    def share(x):
        x = max(-500.0, min(500.0, x))
        return 1 / (1 + ratio * math.exp(x))
    return current * (share(v / thermal) + share(-v / thermal))


def _best_current(v, i, ratio, thermal):
    shape = [detector_law(x, 1.0, ratio, thermal) for x in v]
    current = sum(a * b for a, b in zip(shape, i)) / sum(a * a for a in shape)
    error = sum((current * a - b) ** 2 for a, b in zip(shape, i))
    return current, error


def fit_detector(v, i, iterations=400):
    """It, K and VT of the detector law fitted to a DC sweep by least squares.

    It is solved for exactly at each (K, VT); log K and log VT are searched by a fixed number of
    Nelder-Mead steps from a start read off the sweep. Returns It, K, VT and the rms error as a
    share of It.
    """
    if len(v) != len(i):
        raise MeasureError(f"detector sweep: {len(v)} inputs against {len(i)} currents")
    try:
        pairs = sorted(zip(v, i))
    except TypeError:
        raise MeasureError("detector sweep: not a series of numbers")
    v, i = _series([x for x, _ in pairs], [y for _, y in pairs], "detector sweep")
    if len(v) < 8:
        raise MeasureError("fewer than eight points in the detector sweep")
    top = max(i)
    rest = i[min(range(len(v)), key=lambda index: abs(v[index]))]
    if not top > 0 or not rest > 0 or not top > 1.2 * rest:
        raise MeasureError("the detector's current does not rise with the input")
    if v[0] > -1e-3 or v[-1] < 1e-3:
        raise MeasureError("the sweep does not cross zero input")

    # start: K from the current at zero input, VT from where half the rise is reached
    ratio = max(2 * top / rest - 1, 1.01)
    half = rest + (top - rest) / 2
    reach = min((abs(x) for x, y in zip(v, i) if y >= half), default=max(-v[0], v[-1]) / 2)
    thermal = max(reach / max(math.log(ratio), 0.5), 1e-3)

    def cost(point):
        return _best_current(v, i, math.exp(point[0]), math.exp(point[1]))[1]

    simplex = [[math.log(ratio), math.log(thermal)], [math.log(ratio) + 0.5, math.log(thermal)],
               [math.log(ratio), math.log(thermal) + 0.5]]
    costs = [cost(point) for point in simplex]
    for _ in range(iterations):
        order = sorted(range(3), key=lambda index: costs[index])
        simplex, costs = [simplex[k] for k in order], [costs[k] for k in order]
        centre = [(simplex[0][k] + simplex[1][k]) / 2 for k in range(2)]
        reflected = [2 * centre[k] - simplex[2][k] for k in range(2)]
        reflected_cost = cost(reflected)
        if reflected_cost < costs[0]:
            expanded = [3 * centre[k] - 2 * simplex[2][k] for k in range(2)]
            expanded_cost = cost(expanded)
            simplex[2], costs[2] = ((expanded, expanded_cost) if expanded_cost < reflected_cost
                                    else (reflected, reflected_cost))
        elif reflected_cost < costs[1]:
            simplex[2], costs[2] = reflected, reflected_cost
        else:
            contracted = [(centre[k] + simplex[2][k]) / 2 for k in range(2)]
            contracted_cost = cost(contracted)
            if contracted_cost < costs[2]:
                simplex[2], costs[2] = contracted, contracted_cost
            else:
                for index in (1, 2):
                    simplex[index] = [(simplex[0][k] + simplex[index][k]) / 2 for k in range(2)]
                    costs[index] = cost(simplex[index])

    best = min(range(3), key=lambda index: costs[index])
    ratio, thermal = math.exp(simplex[best][0]), math.exp(simplex[best][1])
    current, error = _best_current(v, i, ratio, thermal)
    if not current > 0 or not ratio > 1:
        raise MeasureError(f"fit gives It {current:.4g} A, K {ratio:.4g}: not a detector")
    return current, ratio, thermal, math.sqrt(error / len(v)) / current
