# ==============================================================================================
# waves.py  synthetic waveforms with known answers for the tests
# ==============================================================================================

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))


def square(times, vdd, period, duty, delay=0.0, edge=1e-9):
    """Rail-to-rail square wave: high from delay for duty of each period, linear edges."""
    values = []
    for time in times:
        phase = (time - delay) % period
        high = duty * period
        if phase < edge / 2:
            level = 0.5 + phase / edge
        elif phase < high - edge / 2:
            level = 1.0
        elif phase < high + edge / 2:
            level = 0.5 - (phase - high) / edge
        elif phase > period - edge / 2:
            level = 0.5 - (period - phase) / edge
        else:
            level = 0.0
        values.append(vdd * min(1.0, max(0.0, level)))
    return values


def grid(start, stop, step):
    count = int(round((stop - start) / step))
    return [start + index * step for index in range(count + 1)]


def limiter(vid, offset, gain=180.0, swing=0.35):
    """op - on of a limiting chain centred at vid = offset."""
    return swing * math.tanh(gain * (vid - offset) / swing)


def write_table(path, names, blocks):
    """A wrdata-like file: the header, then each block of rows with the header again before it."""
    header = " ".join(names) + "\n"
    with open(path, "w") as handle:
        for block in blocks:
            handle.write(header)
            for row in block:
                handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
