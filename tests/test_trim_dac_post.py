# ==============================================================================================
# test_trim_dac_post.py  tests of the trim DAC bench's post script
# ==============================================================================================

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import trim_dac_post
from measure import MeasureError

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "trim_dac_post.py")


# ---- synthetic logs --------------------------------------------------------------------------

def dac_log(unit=31e-9, ib=10e-6, swap=False, lsb=1.0, element3=16.0):
    """The deck's lines for a DAC of 127 units and a half unit on on1 at cal = 0; lsb is bit 0's
    weight and element3 the fourth unary element's, in units."""
    lines = ["ngspice banner", "trim_dac_cell: a line of the deck's own"]
    weights = [lsb, 2, 4, 8] + [16, 16, 16, element3, 16, 16, 16]
    for code in sorted(set(trim_dac_post.CODES + trim_dac_post.STEP_CODES)):
        on = [code >> bit & 1 for bit in range(4)] + [code // 16 > k for k in range(7)]
        units_on = sum(weight for weight, set_ in zip(weights, on) if set_)
        on1 = (units_on + 0.5) * unit
        op1 = (sum(weights) - units_on) * unit
        if swap:
            on1, op1 = op1, on1
        lines.append(f"trim_dac: code {code} on1 {on1:.6e} op1 {op1:.6e} ib {ib:.6e} vg 3.0e-01")
    return "\n".join(lines) + "\n"


def run_script(text):
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write(text)
        env = dict(os.environ, SIGNOFF_DIR=folder)
        done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    printed = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return done.returncode, printed


# ---- tests -----------------------------------------------------------------------------------

class MirrorGain(unittest.TestCase):

    def test_known_gain(self):
        values = trim_dac_post.figures(trim_dac_post.read_codes(dac_log(unit=10e-6 / 324)))
        self.assertAlmostEqual(values["mirror_gain"], 1.0, places=4)
        self.assertAlmostEqual(values["step_na"], 1e4 / 324, places=2)

    def test_half_gain(self):
        values = trim_dac_post.figures(trim_dac_post.read_codes(dac_log(unit=5e-6 / 324)))
        self.assertAlmostEqual(values["mirror_gain"], 0.5, places=4)

    def test_swapped_outputs_are_negative(self):
        values = trim_dac_post.figures(trim_dac_post.read_codes(dac_log(swap=True)))
        self.assertLess(values["mirror_gain"], -0.9)

    def test_script_prints_figures(self):
        status, printed = run_script(dac_log(unit=31e-9, ib=10e-6))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(printed["mirror_gain"], 31e-9 * 324 / 10e-6, places=4)
        self.assertAlmostEqual(printed["total_ua"], 127.5 * 0.031, places=4)


class Steps(unittest.TestCase):

    def test_equal_units_step_by_one(self):
        values = trim_dac_post.figures(trim_dac_post.read_codes(dac_log()))
        self.assertAlmostEqual(values["step_max_lsb"], 1.0, places=6)
        self.assertAlmostEqual(values["step_min_lsb"], 1.0, places=6)

    def test_doubled_lsb_is_the_largest_step(self):
        values = trim_dac_post.figures(trim_dac_post.read_codes(dac_log(lsb=2.0)))
        # the mean step is 128 / 127 units; codes 0 to 1 take two
        self.assertAlmostEqual(values["step_max_lsb"], 2.0 * 127 / 128, places=4)

    def test_short_unary_element_is_the_least_step(self):
        values = trim_dac_post.figures(trim_dac_post.read_codes(dac_log(element3=14.0)))
        # codes 63 to 64 add element 3 and drop the 15 binary units: -1 unit, mean 125 / 127
        self.assertAlmostEqual(values["step_min_lsb"], -1.0 * 127 / 125, places=4)
        self.assertAlmostEqual(values["step_max_lsb"], 1.0 * 127 / 125, places=4)

    def test_missing_step_code(self):
        text = "\n".join(line for line in dac_log().splitlines() if "code 48 " not in line)
        with self.assertRaises(MeasureError):
            trim_dac_post.read_codes(text)


class BadInput(unittest.TestCase):

    def test_missing_code(self):
        text = "\n".join(line for line in dac_log().splitlines() if "code 127" not in line)
        with self.assertRaises(MeasureError):
            trim_dac_post.read_codes(text)

    def test_garbled_number(self):
        with self.assertRaises(MeasureError):
            trim_dac_post.read_codes(dac_log().replace("op1 3.937", "op1 x3.937"))

    def test_nan(self):
        text = dac_log().replace("vg 3.0e-01", "vg nan")
        with self.assertRaises(MeasureError):
            trim_dac_post.read_codes(text)

    def test_no_log_fails(self):
        status, printed = run_script(None)
        self.assertNotEqual(status, 0)
        self.assertEqual(printed, {})

    def test_empty_log_fails(self):
        status, printed = run_script("")
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
