# ==============================================================================================
# test_rssi.py  tests of the received-signal strength measurements
# ==============================================================================================

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import rssi  # noqa: E402
import rssi_measure as rm  # noqa: E402
from model_rssi import stage_output  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import BenchError  # noqa: E402

PERIOD = 0.5e-6
SLOPE  = 0.012
ZERO   = -80.0        # dBV at which the ideal rssi crosses 0 V
VDD    = 1.2


# ---- synthetic waveforms -----------------------------------------------------------------------

def ideal(level):
    return SLOPE * (level - ZERO)


def two_pole(times, targets, tau):
    """A target stepped at given times through two equal first-order sections."""
    out, first, second, previous = [], targets[0][1], targets[0][1], times[0]
    for time in times:
        goal = [value for start, value in targets if start <= time][-1]
        step = time - previous
        first += (goal - first) * step / tau
        second += (first - second) * step / tau
        out.append(second)
        previous = time
    return out


def grid(stop, step):
    return [index * step for index in range(int(round(stop / step)) + 1)]


def two_pole_rest(change_db, tau):
    """Signed error, in dB, 2 us after a step through two equal sections.

    The rest of a step after t is exp(-x) (1 + x), x = t / tau, here averaged over one period
    about 2 us.
    """
    rest = 0.0
    for k in range(100):
        x = (2e-6 - PERIOD / 2 + PERIOD * (k + 0.5) / 100) / tau
        rest += math.exp(-x) * (1 + x) / 100
    return -change_db * rest


def with_ripple(times, values, amplitude):
    return [value + amplitude * math.sin(4 * math.pi * time / PERIOD)
            for time, value in zip(times, values)]


# ---- period mean and peak to peak --------------------------------------------------------------

class PeriodMean(unittest.TestCase):

    def test_sine_over_whole_periods(self):
        times = grid(3e-6, 1e-9)
        values = [0.4 + 0.1 * math.sin(2 * math.pi * time / PERIOD) for time in times]
        self.assertAlmostEqual(rm.period_mean(times, values, 2.9e-6, PERIOD, 2), 0.4, places=6)

    def test_uneven_samples_and_a_ramp(self):
        times = [0.0, 0.1e-6, 0.15e-6, 0.9e-6, 1.2e-6]
        values = [2 * time / 1e-6 for time in times]
        self.assertAlmostEqual(rm.period_mean(times, values, 1.0e-6, PERIOD, 1), 1.5, places=9)

    def test_half_period_is_not_whole(self):
        times = grid(3e-6, 1e-9)
        values = [math.sin(2 * math.pi * time / PERIOD) for time in times]
        self.assertNotAlmostEqual(rm.period_mean(times, values, 0.25e-6, PERIOD / 2, 1), 0.0,
                                  places=2)
        with self.assertRaises(MeasureError):
            rm.period_mean(times, values, 2e-6, PERIOD, 1.5)

    def test_window_outside_samples(self):
        with self.assertRaises(MeasureError):
            rm.period_mean([0.0, 1e-6], [0.0, 1.0], 1.2e-6, PERIOD, 1)

    def test_garbled_inputs(self):
        for times, values in (([0.0, 1e-6], [0.0]), ([0.0, 1e-6, 0.5e-6], [0, 1, 2]),
                              ([0.0, 1e-6], [0.0, float("nan")]), ([0.0, 1e-6], ["a", 1.0]),
                              ([], [])):
            with self.assertRaises(MeasureError):
                rm.period_mean(times, values, 1e-6, PERIOD, 1)

    def test_peak_to_peak(self):
        times = grid(2e-6, 1e-9)
        values = with_ripple(times, [0.3] * len(times), 0.002)
        self.assertAlmostEqual(rm.peak_to_peak(times, values, 1e-6, 1.5e-6), 0.004, places=6)


# ---- levels and floor --------------------------------------------------------------------------

class Levels(unittest.TestCase):

    def test_level_db(self):
        self.assertAlmostEqual(rm.level_db(0.1), -20.0)
        for bad in (0.0, -1e-3, float("nan")):
            with self.assertRaises(MeasureError):
                rm.level_db(bad)

    def test_floor_adds_one_db(self):
        rms = 115e-6
        floor = rm.noise_floor(rms)
        self.assertAlmostEqual(floor / rms, 2.779, places=3)
        rise = 10 * math.log10((floor ** 2 / 2 + rms ** 2) / (floor ** 2 / 2))
        self.assertAlmostEqual(rise, 1.0, places=9)
        with self.assertRaises(MeasureError):
            rm.noise_floor(0.0)


# ---- line and range ----------------------------------------------------------------------------

class Range(unittest.TestCase):

    def setUp(self):
        self.levels = [-73.0 + 3 * k for k in range(23)]         # -73 .. -7 dBV

    def test_fit_line_known(self):
        slope, offset = rm.fit_line([0, 1, 2, 3], [1, 3, 5, 7])
        self.assertAlmostEqual(slope, 2.0)
        self.assertAlmostEqual(offset, 1.0)
        with self.assertRaises(MeasureError):
            rm.fit_line([1, 1], [0, 1])
        with self.assertRaises(MeasureError):
            rm.fit_line([1, 2], [0])

    def test_whole_line_from_the_floor(self):
        values = [ideal(level) for level in self.levels]
        span, first, last, slope, offset = rm.rssi_range(self.levels, values, -70.5)
        self.assertEqual((first, last), (1, 22))
        self.assertAlmostEqual(span, 63.0)
        self.assertAlmostEqual(slope, SLOPE)
        self.assertAlmostEqual(rm.intercept_db(slope, offset), ZERO)

    def test_double_slope_read_as_double(self):
        values = [2 * ideal(level) for level in self.levels]
        slope = rm.rssi_range(self.levels, values, -75)[3]
        self.assertAlmostEqual(slope / SLOPE, 2.0)

    def test_compressed_top_ends_the_range(self):
        # flat from -25 dBV up: a line through the first flat level leaves it 1 dB out
        values = [ideal(min(level, -25.0)) for level in self.levels]
        span, first, last, slope, _ = rm.rssi_range(self.levels, values, -75)
        self.assertEqual((first, self.levels[last]), (0, -25.0))
        self.assertAlmostEqual(span, 48.0)
        self.assertAlmostEqual(slope, SLOPE)

    def test_floor_effect_below_the_floor_is_not_counted(self):
        # below -64 dBV the noise holds the output up; the floor at -64 keeps it out
        values = [ideal(max(level, -64.0)) for level in self.levels]
        span, first, last, _, _ = rm.rssi_range(self.levels, values, -64.0)
        self.assertEqual(self.levels[first], -64.0)
        self.assertEqual(last, 22)
        self.assertAlmostEqual(span, 57.0)

    def test_falling_output_fails(self):
        values = [-ideal(level) for level in self.levels]
        with self.assertRaises(MeasureError):
            rm.rssi_range(self.levels, values, -75)

    def test_floor_above_every_level_fails(self):
        with self.assertRaises(MeasureError):
            rm.rssi_range(self.levels, [ideal(x) for x in self.levels], 0.0)

    def test_levels_out_of_order_fail(self):
        levels = list(reversed(self.levels))
        with self.assertRaises(MeasureError):
            rm.rssi_range(levels, [ideal(x) for x in levels], -75)


# ---- ripple and settling -----------------------------------------------------------------------

class Settling(unittest.TestCase):
    TAU = 0.42e-6

    def run_steps(self, order):
        """Holds of 6 us at each level of order, with a small ripple; times of the steps."""
        targets = [(6e-6 * k, ideal(level)) for k, level in enumerate(order)]
        times = grid(6e-6 * len(order), 2e-9)
        values = with_ripple(times, two_pole(times, targets, self.TAU), 0.0005)
        steps = [(6e-6 * k, 6e-6 * (k + 1)) for k in range(1, len(order))]
        return times, values, steps

    def expected(self, change_db):
        return two_pole_rest(change_db, self.TAU)

    def test_up_then_down(self):
        times, values, steps = self.run_steps([-60.0, -40.0, -60.0])
        up, down = rm.settle_errors_db(times, values, steps, PERIOD, SLOPE)
        self.assertAlmostEqual(up, self.expected(20.0), delta=0.02)
        self.assertAlmostEqual(down, self.expected(-20.0), delta=0.02)
        self.assertGreater(abs(up), 0.3)

    def test_worst_in_both_orders(self):
        times, values, steps = self.run_steps([-60.0, -40.0, -50.0])
        errors = rm.settle_errors_db(times, values, steps, PERIOD, SLOPE)
        self.assertEqual(rm.worst(errors), errors[0])
        times, values, steps = self.run_steps([-40.0, -50.0, -30.0])
        errors = rm.settle_errors_db(times, values, steps, PERIOD, SLOPE)
        self.assertEqual(rm.worst(errors), errors[1])
        self.assertLess(rm.worst(errors), 0)
        times, values, steps = self.run_steps([-40.0, -60.0, -50.0])
        errors = rm.settle_errors_db(times, values, steps, PERIOD, SLOPE)
        self.assertEqual(rm.worst(errors), errors[0])
        self.assertGreater(rm.worst(errors), 0)
        self.assertEqual(rm.worst([0.2, -0.7, 0.5]), -0.7)
        self.assertEqual(rm.worst([-0.2, 0.7, -0.5]), 0.7)

    def test_slow_load_is_caught(self):
        self.TAU = 0.84e-6
        times, values, steps = self.run_steps([-60.0, -40.0])
        self.assertGreater(abs(rm.worst(rm.settle_errors_db(times, values, steps, PERIOD,
                                                            SLOPE))), 1.0)

    def test_hold_too_short_fails(self):
        times, values, _ = self.run_steps([-60.0, -40.0])
        with self.assertRaises(MeasureError):
            rm.settle_errors_db(times, values, [(6e-6, 8.2e-6)], PERIOD, SLOPE)
        with self.assertRaises(MeasureError):
            rm.settle_errors_db(times, values, [], PERIOD, SLOPE)

    def test_ripple_in_db(self):
        times, values, _ = self.run_steps([-60.0, -40.0])
        self.assertAlmostEqual(rm.ripple_db(times, values, 11e-6, 11.5e-6, SLOPE),
                               0.001 / SLOPE, delta=0.002)
        self.assertAlmostEqual(rm.ripple_db(times, values, 11e-6, 11.5e-6, 2 * SLOPE),
                               0.0005 / SLOPE, delta=0.002)
        with self.assertRaises(MeasureError):
            rm.ripple_db(times, values, 11e-6, 11.5e-6, -SLOPE)


# ---- output window and model -------------------------------------------------------------------

class Window(unittest.TestCase):

    def test_window(self):
        low, high = rm.output_window_pct([0.3, 0.15, 0.9, 0.6], VDD)
        self.assertAlmostEqual(low, 12.5)
        self.assertAlmostEqual(high, 75.0)
        with self.assertRaises(MeasureError):
            rm.output_window_pct([], VDD)
        with self.assertRaises(MeasureError):
            rm.output_window_pct([0.2, float("nan")], VDD)

    def test_model_error_both_orders(self):
        measured = [0.2, 0.4, 0.6]
        self.assertAlmostEqual(rm.model_error_db([0.206, 0.4, 0.57], measured, SLOPE), 2.5)
        self.assertAlmostEqual(rm.model_error_db([0.23, 0.4, 0.594], measured, SLOPE), 2.5)
        with self.assertRaises(MeasureError):
            rm.model_error_db([0.2, 0.4], measured, SLOPE)
        with self.assertRaises(MeasureError):
            rm.model_error_db([0.2, 0.4, float("inf")], measured, SLOPE)


# ---- load --------------------------------------------------------------------------------------

class Load(unittest.TestCase):

    def response(self, resistance, tau1, tau2, frequencies):
        out = [resistance / ((1 + 2j * math.pi * f * tau1) * (1 + 2j * math.pi * f * tau2))
               for f in frequencies]
        return [z.real for z in out], [z.imag for z in out]

    def test_two_poles_recovered(self):
        frequencies = [1e4, 1e5, 3e5, 1e6]
        real, imaginary = self.response(60e3, 0.4e-6, 0.1e-6, frequencies)
        tau1, tau2 = rm.load_time_constants(frequencies, real, imaginary, 60e3)
        self.assertAlmostEqual(tau1 / 0.4e-6, 1.0, places=6)
        self.assertAlmostEqual(tau2 / 0.1e-6, 1.0, places=6)

    def test_two_frequencies_suffice(self):
        frequencies = [2e5, 6e5]
        real, imaginary = self.response(1e4, 0.3e-6, 0.3e-6, frequencies)
        tau1, tau2 = rm.load_time_constants(frequencies, real, imaginary, 1e4)
        self.assertAlmostEqual(tau1 / 0.3e-6, 1.0, places=3)
        self.assertAlmostEqual(tau2 / 0.3e-6, 1.0, places=3)

    def test_compressing_load_recovered(self):
        currents = [k * 0.5e-6 for k in range(25)]
        volts = [i * (110e3 - 12e3 * math.log(i / 1e-6)) if i > 0 else 0.0 for i in currents]
        resistance, compression = rm.fit_load(currents, volts)
        self.assertAlmostEqual(resistance / 110e3, 1.0, places=6)
        self.assertAlmostEqual(compression / 12e3, 1.0, places=6)

    def test_expanding_load_reads_negative_compression(self):
        currents = [1e-6, 2e-6, 4e-6, 8e-6]
        volts = [i * (50e3 + 5e3 * math.log(i / 1e-6)) for i in currents]
        self.assertAlmostEqual(rm.fit_load(currents, volts)[1], -5e3, places=3)

    def test_load_with_too_few_points_fails(self):
        with self.assertRaises(MeasureError):
            rm.fit_load([0.0, 1e-6, 20e-6], [0.0, 0.1, 1.0])
        with self.assertRaises(MeasureError):
            rm.fit_load([1e-6, 2e-6], [0.1])

    def kneed(self, knee, upper):
        currents = [k * 0.5e-6 for k in range(25)]
        volts = [100e3 * i if i <= knee else 100e3 * knee + upper * (i - knee) for i in currents]
        return currents, volts

    def test_fit_stops_at_the_knee(self):
        self.assertAlmostEqual(rm.load_fit_top(*self.kneed(6e-6, 50e3)) / 6e-6, 1.0, places=9)
        self.assertAlmostEqual(rm.load_fit_top(*self.kneed(4e-6, 70e3)) / 4e-6, 1.0, places=9)

    def test_mild_knee_keeps_the_ceiling(self):
        self.assertEqual(rm.load_fit_top(*self.kneed(4e-6, 80e3)), 10e-6)
        self.assertEqual(rm.load_fit_top(*self.kneed(11e-6, 20e3)), 10e-6)
        self.assertEqual(rm.load_fit_top(*self.kneed(6e-6, 50e3), ceiling=5e-6), 5e-6)

    def test_load_fit_top_bad_input_fails(self):
        currents, volts = self.kneed(6e-6, 50e3)
        with self.assertRaises(MeasureError):
            rm.load_fit_top(currents, volts[:-1])
        with self.assertRaises(MeasureError):
            rm.load_fit_top(currents, volts[:-1] + ["x"])
        with self.assertRaises(MeasureError):
            rm.load_fit_top(currents, volts[:-1] + [float("nan")])
        with self.assertRaises(MeasureError):
            rm.load_fit_top(currents, [-v for v in volts])
        with self.assertRaises(MeasureError):
            rm.load_fit_top([0.0, 0.5e-6, 0.9e-6], [0.0, 0.05, 0.09])

    def test_swapped_phase_fails(self):
        frequencies = [1e5, 1e6]
        real, imaginary = self.response(60e3, 0.4e-6, 0.1e-6, frequencies)
        with self.assertRaises(MeasureError):
            rm.load_time_constants(frequencies, real, [-b for b in imaginary], 60e3)

    def test_missing_input_fails(self):
        with self.assertRaises(MeasureError):
            rm.load_time_constants([1e5], [1.0], [0.0], 1.0)
        with self.assertRaises(MeasureError):
            rm.load_time_constants([1e5, 1e6], [1.0, 0.5], [0.0], 1.0)


# ---- stage limit ------------------------------------------------------------------------------

class StageLaw(unittest.TestCase):

    def sweep(self, swing, starve, gain=2.5, top=0.4, step=1e-3, offset=0.0):
        inputs = [-top + step * k for k in range(int(round(2 * top / step)) + 1)]
        return inputs, [offset + stage_output(v, gain, swing, starve) for v in inputs]

    def test_law_recovered(self):
        for swing, starve in ((0.47, 0.047), (0.38, 0.08)):
            inputs, outputs = self.sweep(swing, starve)
            found = rm.stage_law(inputs, outputs)
            self.assertAlmostEqual(found[0], swing, delta=1e-6)
            self.assertAlmostEqual(found[1] / starve, 1.0, delta=0.01)

    def test_output_offset_ignored(self):
        inputs, outputs = self.sweep(0.47, 0.047, offset=0.02)
        self.assertAlmostEqual(rm.stage_law(inputs, outputs)[1] / 0.047, 1.0, delta=0.01)

    def test_tanh_has_no_starving_input(self):
        inputs = [-0.5 + 5e-3 * k for k in range(201)]
        outputs = [0.38 * math.tanh(2.5 * v / 0.38) for v in inputs]
        with self.assertRaises(MeasureError):
            rm.stage_law(inputs, outputs)

    def test_unsaturated_or_swapped_fails(self):
        inputs, outputs = self.sweep(0.47, 0.047, top=0.04)
        with self.assertRaises(MeasureError):
            rm.stage_law(inputs, outputs)
        inputs, outputs = self.sweep(0.47, 0.047)
        with self.assertRaises(MeasureError):
            rm.stage_law(inputs, [-value for value in outputs])

    def test_garbled_input_fails(self):
        inputs, outputs = self.sweep(0.47, 0.047)
        with self.assertRaises(MeasureError):
            rm.stage_law(inputs, outputs[:-1])
        with self.assertRaises(MeasureError):
            rm.stage_law(inputs, outputs[:-1] + ["x"])
        with self.assertRaises(MeasureError):
            rm.stage_law(inputs, outputs[:-1] + [float("nan")])


# ---- detector law ------------------------------------------------------------------------------

class Detector(unittest.TestCase):

    def sweep(self, current, ratio, thermal, top=0.3, step=4e-3):
        inputs = [-top + step * k for k in range(int(round(2 * top / step)) + 1)]
        return inputs, [rm.detector_law(v, current, ratio, thermal) for v in inputs]

    def test_law_limits(self):
        self.assertAlmostEqual(rm.detector_law(0.0, 2e-6, 4.0, 0.03), 0.8e-6)
        self.assertAlmostEqual(rm.detector_law(1.0, 2e-6, 4.0, 0.03), 2e-6)
        self.assertAlmostEqual(rm.detector_law(-1.0, 2e-6, 4.0, 0.03), 2e-6)

    def test_fit_recovers_law(self):
        for current, ratio, thermal in ((2e-6, 6.0, 0.035), (4e-6, 20.0, 0.08)):
            inputs, currents = self.sweep(current, ratio, thermal)
            found = rm.fit_detector(inputs, currents)
            self.assertAlmostEqual(found[0] / current, 1.0, places=3)
            self.assertAlmostEqual(found[1] / ratio, 1.0, places=2)
            self.assertAlmostEqual(found[2] / thermal, 1.0, places=2)
            self.assertLess(found[3], 1e-3)

    def test_factor_two_in_current_caught(self):
        inputs, currents = self.sweep(2e-6, 6.0, 0.035)
        found = rm.fit_detector(inputs, [2 * i for i in currents])
        self.assertAlmostEqual(found[0] / 4e-6, 1.0, places=3)

    def test_flat_or_falling_current_fails(self):
        inputs, currents = self.sweep(2e-6, 6.0, 0.035)
        with self.assertRaises(MeasureError):
            rm.fit_detector(inputs, [1e-6] * len(inputs))
        with self.assertRaises(MeasureError):
            rm.fit_detector(inputs, [3e-6 - i for i in currents])

    def test_garbled_sweep_fails(self):
        inputs, currents = self.sweep(2e-6, 6.0, 0.035)
        with self.assertRaises(MeasureError):
            rm.fit_detector(inputs[:5], currents[:5])
        with self.assertRaises(MeasureError):
            rm.fit_detector(inputs, currents[:-1])
        with self.assertRaises(MeasureError):
            rm.fit_detector(inputs[len(inputs) // 2 + 2:], currents[len(inputs) // 2 + 2:])


# ---- the bench's schedule and model ------------------------------------------------------------

class Schedule(unittest.TestCase):

    def test_staircase_from_below_the_floor(self):
        levels = rssi.staircase(0.34e-3)
        self.assertAlmostEqual(levels[-1], 0.3)
        self.assertLess(levels[0], 0.34e-3 * 10 ** (-3 / 20))
        self.assertGreaterEqual(levels[1], 0.34e-3 * 10 ** (-3 / 20))
        for low, high in zip(levels, levels[1:]):
            self.assertAlmostEqual(20 * math.log10(high / low), 3.0)
        with self.assertRaises(BenchError):
            rssi.staircase(0.0)

    def assert_whole_periods(self, holds):
        for start, end, _, _ in holds:
            self.assertAlmostEqual(start / rssi.PERIOD, round(start / rssi.PERIOD), places=6)
            self.assertAlmostEqual(end / rssi.PERIOD, round(end / rssi.PERIOD), places=6)
        self.assertEqual(holds[0][0], 0.0)
        for before, after in zip(holds, holds[1:]):
            self.assertEqual(before[1], after[0])

    def test_staircase_holds_alone(self):
        levels = rssi.staircase(0.34e-3)
        holds = rssi.stair_holds(levels)
        self.assert_whole_periods(holds)
        self.assertEqual([level for _, _, level, _ in holds], levels)
        self.assertEqual({kind for _, _, _, kind in holds}, {"stair"})
        self.assertAlmostEqual(holds[0][1] / rssi.PERIOD, 10)
        self.assertAlmostEqual((holds[1][1] - holds[1][0]) / rssi.PERIOD, 6)

    def test_step_holds(self):
        holds = rssi.step_holds()
        self.assert_whole_periods(holds)
        self.assertEqual([kind for _, _, _, kind in holds], ["first", "down", "down", "up", "up"])
        levels = [level for _, _, level, _ in holds]
        for level, expected in zip(levels, (0.3, 0.03, 0.003, 0.03, 0.3)):
            self.assertAlmostEqual(level / expected, 1.0, places=9)
        lengths = [(end - start) / rssi.PERIOD for start, end, _, _ in holds]
        for length, expected in zip(lengths, (12, 8, 8, 8, 8)):
            self.assertAlmostEqual(length, expected, places=6)
        self.assertAlmostEqual(holds[-1][1], 22e-6, places=12)
        for start, end, _, _ in holds[1:]:
            self.assertGreaterEqual(end - start, rssi.SETTLE_DELAY + rssi.PERIOD)

    def test_source_starts_from_zero(self):
        holds = rssi.stair_holds([1e-3, 0.3])
        lines = rssi.source_lines(holds)
        values = [float(word) for word in lines.split("pwl(")[1].split(")")[0].split()]
        self.assertEqual(values[:2], [0.0, 0.0])
        self.assertEqual(values[3], 1e-3)
        self.assertIn(f"tstop={holds[-1][1]:.6e}", lines)
        self.assertIn("dc_above=1.5", lines)


class StepSlope(unittest.TestCase):

    def finals(self, holds, slope=SLOPE):
        return [slope * (rm.level_db(level) - ZERO) for _, _, level, _ in holds]

    def test_slope_between_three_and_thirty_mv(self):
        holds = rssi.step_holds()
        finals = self.finals(holds)
        finals[0] = finals[-1] = 0.5                   # a compressed top is left out
        self.assertAlmostEqual(rssi.step_slope(holds, finals) / SLOPE, 1.0, places=9)
        self.assertAlmostEqual(rssi.step_slope(holds, self.finals(holds, 2 * SLOPE)) / SLOPE,
                               2.0, places=9)

    def test_thirty_mv_holds_count_alike(self):
        holds = rssi.step_holds()
        for low, high in ((0.30, 0.02), (0.02, 0.30)):
            finals = self.finals(holds)
            finals[1] += low
            finals[3] += high
            # the mean of the two 30 mV holds sits 0.16 V above the line
            self.assertAlmostEqual(rssi.step_slope(holds, finals), SLOPE + 0.16 / 20, places=9)

    def test_falling_rssi_fails(self):
        holds = rssi.step_holds()
        with self.assertRaises(BenchError):
            rssi.step_slope(holds, [-value for value in self.finals(holds)])

    def test_missing_or_garbled_finals_fail(self):
        holds = rssi.step_holds()
        finals = self.finals(holds)
        with self.assertRaises(BenchError):
            rssi.step_slope(holds, finals[:-1])
        with self.assertRaises(BenchError):
            rssi.step_slope(holds[:2], finals[:2])           # one level below the top
        with self.assertRaises(BenchError):
            rssi.step_slope(holds, finals[:2] + [float("nan")] + finals[3:])

    def test_settling_of_the_steps(self):
        # the bench's own schedule through two sections of 0.42 us: about 1.0 dB after 2 us
        holds = rssi.step_holds()
        targets = [(start, ideal(rm.level_db(level))) for start, _, level, _ in holds]
        times = grid(holds[-1][1], 2e-9)
        values = with_ripple(times, two_pole(times, targets, Settling.TAU), 0.0005)
        finals = [rm.period_mean(times, values, end, PERIOD, 1) for _, end, _, _ in holds]
        slope = rssi.step_slope(holds, finals)
        self.assertAlmostEqual(slope / SLOPE, 1.0, delta=0.005)
        errors = rm.settle_errors_db(times, values, [(start, end) for start, end, _, _ in
                                                     holds[1:]], PERIOD, slope)
        expected = two_pole_rest(20.0, Settling.TAU)
        self.assertAlmostEqual(expected, -1.02, delta=0.01)
        # The 4 us hold's own last period, the final value, is itself 0.03 dB short.
        for error, sign in zip(errors, (1, 1, -1, -1)):
            self.assertAlmostEqual(error, -sign * (expected + 0.03), delta=0.02)


class Model(unittest.TestCase):

    def setUp(self):
        self.original = rssi.model_rssi

    def tearDown(self):
        rssi.model_rssi = self.original

    def test_stub_fails_the_bench(self):
        with self.assertRaises(BenchError):
            rssi.model_error(None, {}, [1e-3, 1e-2], [0.2, 0.4], 0, 1, SLOPE)

    def test_model_compared_over_the_range(self):
        rssi.model_rssi = lambda folder, parameters, levels, dc: [0.0, 0.2, 0.43]
        error = rssi.model_error(None, {}, [1e-4, 1e-3, 1e-2], [0.5, 0.2, 0.4], 1, 2, SLOPE)
        self.assertAlmostEqual(error, 2.5)

    def test_model_short_of_levels_fails(self):
        rssi.model_rssi = lambda folder, parameters, levels, dc: [0.2]
        with self.assertRaises(BenchError):
            rssi.model_error(None, {}, [1e-3, 1e-2], [0.2, 0.4], 0, 1, SLOPE)


if __name__ == "__main__":
    unittest.main()
