# ==============================================================================================
# test_corner_table.py  tests of the results-by-corner table
# ==============================================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import corner_table  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "corner_table")


def line_of(text, row):
    return [cell.strip() for cell in text.splitlines()
            if cell.startswith(f"| {row} |")][0].split("|")


class CornerTable(unittest.TestCase):

    def test_worst_of_two_sided_rows(self):
        text = corner_table.table(corner_table.read(os.path.join(CASES, "values.csv")))
        offset = line_of(text, "residual_offset")
        self.assertEqual(offset[4].strip(), "-0.3")
        self.assertAlmostEqual(float(offset[9]), 0.1, places=6)
        duty = line_of(text, "duty")
        self.assertEqual(duty[4].strip(), "47")
        self.assertAlmostEqual(float(duty[9]), 1.0, places=6)

    def test_margin_in_both_directions(self):
        self.assertAlmostEqual(corner_table.margin(0.3, -0.4, 0.4), 0.1)
        self.assertAlmostEqual(corner_table.margin(-0.3, -0.4, 0.4), 0.1)
        self.assertAlmostEqual(corner_table.margin(0.5, None, 0.25), -0.25)
        self.assertAlmostEqual(corner_table.margin(20.0, 40.0, None), -20.0)

    def test_missing_corner_fails(self):
        with self.assertRaises(ValueError):
            corner_table.table(corner_table.read(os.path.join(CASES, "short.csv")))

    def test_garbled_file_fails(self):
        with self.assertRaises(ValueError):
            corner_table.read(os.path.join(os.path.dirname(CASES), "empty.txt"))


if __name__ == "__main__":
    unittest.main()
