# ==============================================================================================
# test_measure.py  tests of the shared waveform measurements
# ==============================================================================================

import os
import unittest

import waves
from measure import (MeasureError, centre, clean_periods, crossings, high_share, read_table,
                     trim_dnl, trim_span, trim_step, window)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VDD = 1.2
PERIOD = 500e-9


# ---- crossings ---------------------------------------------------------------------------------

class Crossings(unittest.TestCase):

    def test_ramp_interpolated(self):
        x = [0.0, 1.0, 2.0, 3.0]
        y = [0.0, 0.2, 0.8, 1.0]
        self.assertEqual(len(crossings(x, y, 0.5)), 1)
        self.assertAlmostEqual(crossings(x, y, 0.5)[0], 1.5)

    def test_edges_kept_apart(self):
        times = waves.grid(0, 2e-6, 0.25e-9)
        wave = waves.square(times, VDD, PERIOD, 0.3, delay=100e-9)
        rises = crossings(times, wave, VDD / 2, "rise")
        falls = crossings(times, wave, VDD / 2, "fall")
        self.assertEqual(len(rises), 4)
        self.assertEqual(len(falls), 4)
        self.assertAlmostEqual(rises[0], 100e-9, delta=0.1e-9)
        self.assertAlmostEqual(falls[0], 250e-9, delta=0.1e-9)

    def test_both(self):
        x = [0, 1, 2, 3, 4]
        y = [-1, 1, 1, -1, -1]
        self.assertEqual(crossings(x, y, 0.0), [0.5, 2.5])


# ---- duty --------------------------------------------------------------------------------------

class HighShare(unittest.TestCase):

    def test_thirty_percent(self):
        times = waves.grid(0, 2e-6, 0.5e-9)
        wave = waves.square(times, VDD, PERIOD, 0.30, delay=20e-9)
        self.assertAlmostEqual(high_share(times, wave, VDD / 2, 0, 2e-6), 0.30, delta=0.002)

    def test_seventy_percent(self):
        times = waves.grid(0, 2e-6, 0.5e-9)
        wave = waves.square(times, VDD, PERIOD, 0.70, delay=20e-9)
        self.assertAlmostEqual(high_share(times, wave, VDD / 2, 0, 2e-6), 0.70, delta=0.002)

    def test_uneven_samples(self):
        times = [0.0, 1.0, 1.5, 4.0]
        values = [0.0, 1.0, 1.0, 0.0]
        # above 0.5 from 0.5 to 2.75 of the 4 units
        self.assertAlmostEqual(high_share(times, values, 0.5, 0.0, 4.0), 2.25 / 4)

    def test_window_outside_samples(self):
        with self.assertRaises(MeasureError):
            high_share([0.0, 1.0], [0.0, 1.0], 0.5, 0.0, 2.0)

    def test_empty_window(self):
        with self.assertRaises(MeasureError):
            high_share([0.0, 1.0], [0.0, 1.0], 0.5, 0.5, 0.5)


# ---- clean periods -----------------------------------------------------------------------------

class CleanPeriods(unittest.TestCase):

    def setUp(self):
        self.times = waves.grid(0, 2e-6, 0.5e-9)
        self.wave = waves.square(self.times, VDD, PERIOD, 0.5, delay=15e-9)

    def count(self, wave):
        return clean_periods(self.times, wave, VDD, 0.0, PERIOD, 4)

    def test_all_clean(self):
        self.assertEqual(self.count(self.wave), 4)

    def spoil(self, low, high, value):
        return [value if low <= time <= high else level
                for time, level in zip(self.times, self.wave)]

    def test_glitch_first(self):
        self.assertEqual(self.count(self.spoil(350e-9, 360e-9, VDD)), 3)

    def test_glitch_last(self):
        self.assertEqual(self.count(self.spoil(1850e-9, 1860e-9, VDD)), 3)

    def test_short_of_the_rail(self):
        wave = [min(level, 0.85 * VDD) if 1.0e-6 <= time < 1.5e-6 else level
                for time, level in zip(self.times, self.wave)]
        self.assertEqual(self.count(wave), 3)

    def test_stuck_high(self):
        self.assertEqual(self.count(self.spoil(0.6e-6, 2e-6, VDD)), 1)

    def test_late_edges_stay_in_their_period(self):
        wave = waves.square(self.times, VDD, PERIOD, 0.5, delay=-30e-9)
        self.assertEqual(self.count(wave), 4)


# ---- centring input ----------------------------------------------------------------------------

class Centre(unittest.TestCase):

    def sweep(self, offset, rising=True):
        vid = waves.grid(-2e-3, 2e-3, 25e-6)
        if not rising:
            vid = vid[::-1]
        return vid, [waves.limiter(value, offset) for value in vid]

    def test_positive(self):
        self.assertAlmostEqual(centre(*self.sweep(0.3e-3)), 0.3e-3, delta=2e-6)

    def test_negative(self):
        self.assertAlmostEqual(centre(*self.sweep(-0.3e-3)), -0.3e-3, delta=2e-6)

    def test_falling_sweep(self):
        self.assertAlmostEqual(centre(*self.sweep(0.3e-3, rising=False)), 0.3e-3, delta=2e-6)

    def test_no_crossing(self):
        with self.assertRaises(MeasureError):
            centre(*self.sweep(5e-3))


# ---- trim step and span ------------------------------------------------------------------------

def ideal_trim(step=0.2e-3, codes=128):
    return [step * ((codes - 1) / 2 - code) for code in range(codes)]


class TrimStep(unittest.TestCase):

    def test_uniform(self):
        step, lower = trim_step(ideal_trim())
        self.assertAlmostEqual(step, 0.2e-3, delta=1e-9)

    def test_largest_first(self):
        found = ideal_trim()
        found[0] += 0.1e-3
        self.assertAlmostEqual(trim_step(found)[0], 0.3e-3, delta=1e-9)
        self.assertEqual(trim_step(found)[1], 0)

    def test_largest_last(self):
        found = ideal_trim()
        found[-1] -= 0.1e-3
        self.assertAlmostEqual(trim_step(found)[0], 0.3e-3, delta=1e-9)
        self.assertEqual(trim_step(found)[1], 126)

    def test_reversal_counts_by_size(self):
        found = ideal_trim()
        found[64] = found[63] + 0.05e-3
        self.assertAlmostEqual(trim_step(found)[0], found[64] - found[65], delta=1e-9)


class TrimDnl(unittest.TestCase):

    def test_uniform(self):
        self.assertAlmostEqual(trim_dnl(ideal_trim())[0], 0.0, delta=1e-9)

    def test_missing_code_first(self):
        found = ideal_trim()
        found[0] = found[1]
        dnl, lower = trim_dnl(found)
        self.assertAlmostEqual(dnl, -1.0, delta=0.02)
        self.assertEqual(lower, 0)

    def test_wide_step_last(self):
        found = ideal_trim()
        found[-1] -= 0.1e-3
        dnl, lower = trim_dnl(found)
        self.assertAlmostEqual(dnl, 0.5, delta=0.02)
        self.assertEqual(lower, 126)

    def test_reversal_at_mid_scale(self):
        found = ideal_trim()
        for code in range(64, 128):
            found[code] += 0.3e-3
        dnl, lower = trim_dnl(found)
        self.assertLess(dnl, -1.4)
        self.assertEqual(lower, 63)

    def test_rising_trim(self):
        found = ideal_trim()[::-1]
        found[0] = found[1]
        dnl, lower = trim_dnl(found)
        self.assertAlmostEqual(dnl, -1.0, delta=0.02)
        self.assertEqual(lower, 0)


class TrimSpan(unittest.TestCase):

    def test_ideal(self):
        span, mid = trim_span(ideal_trim())
        self.assertAlmostEqual(span, 12.7e-3, delta=1e-9)
        self.assertAlmostEqual(mid, 0.0, delta=1e-12)

    def test_smaller_at_first_code(self):
        found = ideal_trim()
        found[0] = 10e-3
        self.assertAlmostEqual(trim_span(found)[0], 10e-3, delta=1e-9)

    def test_smaller_at_last_code(self):
        found = ideal_trim()
        found[-1] = -11e-3
        self.assertAlmostEqual(trim_span(found)[0], 11e-3, delta=1e-9)

    def test_from_mid_scale_not_zero(self):
        found = [value + 2e-3 for value in ideal_trim()]
        span, mid = trim_span(found)
        self.assertAlmostEqual(span, 12.7e-3, delta=1e-9)
        self.assertAlmostEqual(mid, 2e-3, delta=1e-9)

    def test_rising_trim(self):
        found = ideal_trim()[::-1]
        self.assertAlmostEqual(trim_span(found)[0], 12.7e-3, delta=1e-9)

    def test_end_on_the_wrong_side(self):
        found = ideal_trim()
        found[-1] = 1e-3
        self.assertLess(trim_span(found)[0], 0)

    def test_odd_code_count(self):
        with self.assertRaises(MeasureError):
            trim_span(ideal_trim(codes=127))


# ---- data files --------------------------------------------------------------------------------

class ReadTable(unittest.TestCase):
    NAMES = ["time", "en", "done", "dout", "op", "on", "vid", "phase"]

    def test_good(self):
        data = read_table(os.path.join(CASES, "whole_four_rows.txt"), self.NAMES)
        self.assertEqual(len(data["time"]), 4)
        self.assertEqual(data["phase"], [0.0, 0.0, 1.0, 1.0])
        self.assertEqual(window(data, "phase", 1)["time"], [2e-9, 3e-9])

    def test_missing(self):
        with self.assertRaises(MeasureError):
            read_table(os.path.join(CASES, "no_such_file.txt"), self.NAMES)

    def test_garbled(self):
        with self.assertRaises(MeasureError):
            read_table(os.path.join(CASES, "garbled", "whole.txt"), self.NAMES)

    def test_short_row(self):
        with self.assertRaises(MeasureError):
            read_table(os.path.join(CASES, "whole_short_row.txt"), self.NAMES)

    def test_wrong_header(self):
        with self.assertRaises(MeasureError):
            read_table(os.path.join(CASES, "whole_swapped_header.txt"), self.NAMES)

    def test_header_alone(self):
        with self.assertRaises(MeasureError):
            read_table(os.path.join(CASES, "whole_header_alone.txt"), self.NAMES)

    def test_empty(self):
        with self.assertRaises(MeasureError):
            read_table(os.path.join(CASES, "empty.txt"), self.NAMES)

    def test_not_finite(self):
        with self.assertRaises(MeasureError):
            read_table(os.path.join(CASES, "whole_nan.txt"), self.NAMES)


if __name__ == "__main__":
    unittest.main()
