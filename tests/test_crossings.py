# ==============================================================================================
# test_crossings.py  tests of the crossing-corner runner's judging
# ==============================================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches",
                                "crossings"))
import run as crossings  # noqa: E402


class Judge(unittest.TestCase):

    def test_worst_of_two_sided_bound_in_both_orders(self):
        for values in ([0.2, -1.4, 0.9], [0.9, -1.4, 0.2]):
            rows = crossings.judge_cell("slicer_tb", "ran", {"duty_error_pp": values,
                                                             "supply_current_uA": [8.0]})
            duty = [r for r in rows if r[0] == "duty_error_pp"][0]
            self.assertEqual(duty[1], "-1.4")
            self.assertEqual(duty[3], "MISSED")

    def test_known_pass(self):
        rows = crossings.judge_cell("in_sw_tb", "ran", {"series_ron_max_ohm": [1200.0, 1900.0]})
        self.assertEqual(rows, [("series_ron_max_ohm", "1900", " .. 2000.0", "met")])

    def test_upper_bound_catches_a_factor_of_two(self):
        rows = crossings.judge_cell("cmp_sa_tb", "ran", {"decision_delay_ns": [60.0],
                                                         "wrong_or_missing": [0.0],
                                                         "release_delay_ns": [25.0]})
        self.assertEqual(rows[0][3], "MISSED")
        self.assertEqual(rows[1][3], "met")
        self.assertEqual(rows[2][3], "met")

    def test_release_delay_halved_or_doubled_is_caught(self):
        for values, worst in (([25.0, 12.5], "12.5"), ([50.0, 25.0], "50")):
            rows = crossings.judge_cell("cmp_sa_tb", "ran", {"decision_delay_ns": [5.0],
                                                             "wrong_or_missing": [0.0],
                                                             "release_delay_ns": values})
            release = [r for r in rows if r[0] == "release_delay_ns"][0]
            self.assertEqual((release[1], release[3]), (worst, "MISSED"))

    def test_missing_release_delay_fails(self):
        rows = crossings.judge_cell("cmp_sa_tb", "ran", {"decision_delay_ns": [5.0],
                                                         "wrong_or_missing": [0.0]})
        self.assertEqual(rows[2], ("release_delay_ns", "not printed", "", "FAILED"))

    def test_missing_figure_fails(self):
        rows = crossings.judge_cell("lim_bias_tb", "ran", {"other": [1.0]})
        self.assertEqual(rows, [("max_spread_pct", "not printed", "", "FAILED")])

    def test_failed_run_fails(self):
        rows = crossings.judge_cell("lim_bias_tb", "ngspice failed (exit 1)", {})
        self.assertEqual(rows[0][3], "FAILED")


class RowLine(unittest.TestCase):

    def test_met_and_missed_lines(self):
        met = crossings.ROW.match("row gain, met on the schematic: 42.68713 dB (at least 40) at x")
        self.assertEqual((met.group(1), met.group(2), float(met.group(3))), ("gain", "met", 42.68713))
        missed = crossings.ROW.match("row filter_memory_margin, missed on the schematic: 2.545 mV")
        self.assertEqual(missed.group(2), "missed")

    def test_unmeasured_line_is_not_read(self):
        self.assertIsNone(crossings.ROW.match("row gain, not measured: 1 of 1 runs gave no value"))


if __name__ == "__main__":
    unittest.main()
