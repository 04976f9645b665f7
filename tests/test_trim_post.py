# ==============================================================================================
# test_trim_post.py  tests of the trim bench's post script
# ==============================================================================================

import os
import subprocess
import sys
import tempfile
import unittest

import waves
import trim_post
from measure import MeasureError

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "trim_post.py")
CASES = os.path.join(HERE, "cases")


# ---- synthetic sweeps --------------------------------------------------------------------------

def ideal_centres(step=0.2e-3, offset=0.0):
    return [offset + step * (63.5 - code) for code in range(128)]


def sweeps(centres, codes=None):
    """One block of rows a code, as the deck writes them: a window of 0.8 mV about each centre."""
    blocks = []
    for code in (range(len(centres)) if codes is None else codes):
        rows = []
        for vid in waves.grid(centres[code] - 0.4e-3, centres[code] + 0.4e-3, 25e-6):
            rows.append((vid / 2, code, vid + 7e-6, waves.limiter(vid, centres[code])))
        blocks.append(rows)
    return blocks


def data_of(blocks):
    data = {name: [] for name in trim_post.COLUMNS}
    for block in blocks:
        for row in block:
            for name, value in zip(trim_post.COLUMNS, row):
                data[name].append(value)
    return data


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=folder)
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    printed = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    return done.returncode, printed


# ---- figures -----------------------------------------------------------------------------------

class Figures(unittest.TestCase):

    def test_ideal(self):
        values = trim_post.figures(data_of(sweeps(ideal_centres())))
        self.assertAlmostEqual(values["span_mv"], 12.7, delta=0.002)
        self.assertAlmostEqual(values["step_mv"], 0.2, delta=0.0005)
        self.assertAlmostEqual(values["lsb_mv"], 0.2, delta=0.0005)

    def test_vid_column_is_the_input(self):
        values = trim_post.figures(data_of(sweeps(ideal_centres(offset=0.3e-3))))
        self.assertAlmostEqual(values["mid_mv"], 0.3 + 0.007, delta=0.001)

    def test_largest_step_first(self):
        centres = ideal_centres()
        centres[0] += 0.1e-3
        values = trim_post.figures(data_of(sweeps(centres)))
        self.assertAlmostEqual(values["step_mv"], 0.3, delta=0.0005)
        self.assertEqual(values["step_code"], 0)

    def test_largest_step_last(self):
        centres = ideal_centres()
        centres[127] -= 0.1e-3
        values = trim_post.figures(data_of(sweeps(centres)))
        self.assertAlmostEqual(values["step_mv"], 0.3, delta=0.0005)
        self.assertEqual(values["step_code"], 126)

    def test_smaller_span_at_code_0(self):
        centres = ideal_centres()
        centres[0] = 10e-3
        values = trim_post.figures(data_of(sweeps(centres)))
        self.assertAlmostEqual(values["span_mv"], 10.0, delta=0.002)

    def test_smaller_span_at_code_127(self):
        centres = ideal_centres()
        centres[127] = -11e-3
        values = trim_post.figures(data_of(sweeps(centres)))
        self.assertAlmostEqual(values["span_mv"], 11.0, delta=0.002)

    def test_code_missing(self):
        with self.assertRaises(MeasureError):
            trim_post.figures(data_of(sweeps(ideal_centres(), codes=range(127))))

    def test_centre_outside_window(self):
        centres = ideal_centres()
        blocks = sweeps(centres)
        blocks[40] = [row[:3] + (waves.limiter(row[2], centres[40] + 1e-3),) for row in blocks[40]]
        with self.assertRaises(MeasureError):
            trim_post.figures(data_of(blocks))


# ---- the script --------------------------------------------------------------------------------

class Script(unittest.TestCase):

    def test_good_run(self):
        with tempfile.TemporaryDirectory() as folder:
            waves.write_table(os.path.join(folder, "trim.txt"), trim_post.COLUMNS,
                              sweeps(ideal_centres()))
            code, printed = run_script(folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(printed["span_mv"], 12.7, delta=0.002)
        self.assertAlmostEqual(printed["step_mv"], 0.2, delta=0.0005)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            code, printed = run_script(folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(printed, {})

    def test_garbled_file(self):
        code, printed = run_script(os.path.join(CASES, "garbled"))
        self.assertNotEqual(code, 0)
        self.assertEqual(printed, {})

    def test_cut_short(self):
        code, printed = run_script(os.path.join(CASES, "trim_cut_short"))
        self.assertNotEqual(code, 0)
        self.assertEqual(printed, {})


if __name__ == "__main__":
    unittest.main()
