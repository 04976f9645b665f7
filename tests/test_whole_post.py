# ==============================================================================================
# test_whole_post.py  tests of the whole bench's post script
# ==============================================================================================

import os
import subprocess
import sys
import tempfile
import unittest

import waves
import whole_post

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "whole_post.py")
CASES = os.path.join(HERE, "cases")
VDD = 1.2
PERIOD = 500e-9


# ---- a synthetic run ---------------------------------------------------------------------------

def ramp(time, start, stop, low, high):
    return low + (high - low) * (time - start) / (stop - start)


def run_data(duty=0.3, offset=0.3e-3, lag=0.1e-3, done_at=7.0e-6, tone=(8e-6, 10e-6),
             spoil=None):
    """Columns of a whole run: en pulses, done, a tone window, then the ramp up and down.

    The ramps' crossings lag by lag on either side of offset, so their mean is offset.
    """
    times = waves.grid(0, 20e-6, 1e-9)
    en = [VDD if 0.1e-6 <= t < 0.2e-6 or 0.5e-6 <= t < 19e-6 or t >= 19.5e-6 else 0.0
          for t in times]
    done = [VDD if done_at is not None and done_at <= t < 19e-6 else 0.0 for t in times]
    dout = waves.square(times, VDD, PERIOD, duty, delay=tone[0] + 15e-9)
    data = {name: [] for name in whole_post.COLUMNS}
    for index, t in enumerate(times):
        if t < tone[0]:
            phase, vid, diff, out = 0, 2e-3, 0.35, VDD
        elif t <= tone[1]:
            phase, vid, diff, out = 1, 0.0, 0.0, dout[index]
        elif t <= 14e-6:
            phase, vid = 2, ramp(t, 10e-6, 14e-6, -2e-3, 2e-3)
            diff, out = waves.limiter(vid, offset + lag), 0.0
        elif t <= 18e-6:
            phase, vid = 3, ramp(t, 14e-6, 18e-6, 2e-3, -2e-3)
            diff, out = waves.limiter(vid, offset - lag), 0.0
        else:
            phase, vid, diff, out = 4, -2e-3, -0.35, 0.0
        if spoil and spoil[0] <= t <= spoil[1]:
            out = VDD
        for name, value in (("time", t), ("en", en[index]), ("done", done[index]),
                            ("dout", out), ("op", 0.37 + diff / 2), ("on", 0.37 - diff / 2),
                            ("vid", vid), ("phase", phase)):
            data[name].append(value)
    return data


def write_run(folder, data):
    rows = zip(*(data[name] for name in whole_post.COLUMNS))
    waves.write_table(os.path.join(folder, "whole.txt"), whole_post.COLUMNS, [rows])


def run_script(folder, vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=folder)
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    printed = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    return done.returncode, printed, done.stderr


# ---- figures -----------------------------------------------------------------------------------

class Figures(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.values, cls.failures = whole_post.figures(run_data(), VDD)

    def test_nothing_failed(self):
        self.assertEqual(self.failures, [])

    def test_calibration_time(self):
        self.assertAlmostEqual(self.values["t_cal_us"], 6.5, delta=0.005)

    def test_duty(self):
        self.assertAlmostEqual(self.values["duty_pct"], 30.0, delta=0.2)

    def test_clean(self):
        self.assertEqual(self.values["clean_pct"], 100.0)

    def test_offset(self):
        self.assertAlmostEqual(self.values["offset_mv"], 0.3, delta=0.005)


class OtherRuns(unittest.TestCase):

    def test_duty_seventy(self):
        values, _ = whole_post.figures(run_data(duty=0.7), VDD)
        self.assertAlmostEqual(values["duty_pct"], 70.0, delta=0.2)

    def test_negative_offset(self):
        values, _ = whole_post.figures(run_data(offset=-0.3e-3), VDD)
        self.assertAlmostEqual(values["offset_mv"], -0.3, delta=0.005)

    def test_lag_cancels(self):
        values, _ = whole_post.figures(run_data(offset=0.3e-3, lag=0.4e-3), VDD)
        self.assertAlmostEqual(values["offset_mv"], 0.3, delta=0.005)

    def test_one_spoilt_period(self):
        values, failures = whole_post.figures(run_data(spoil=(9.3e-6, 9.31e-6)), VDD)
        self.assertEqual(values["clean_pct"], 75.0)
        self.assertEqual(failures, [])

    def test_late_done(self):
        values, _ = whole_post.figures(run_data(done_at=7.8e-6), VDD)
        self.assertAlmostEqual(values["t_cal_us"], 7.3, delta=0.005)

    def test_no_done(self):
        values, failures = whole_post.figures(run_data(done_at=None), VDD)
        self.assertNotIn("t_cal_us", values)
        self.assertIn("duty_pct", values)
        self.assertEqual(len(failures), 1)

    def test_no_tone_window(self):
        data = run_data()
        data["phase"] = [0 if phase == 1 else phase for phase in data["phase"]]
        values, failures = whole_post.figures(data, VDD)
        self.assertNotIn("duty_pct", values)
        self.assertNotIn("clean_pct", values)
        self.assertIn("offset_mv", values)

    def test_no_crossing_in_ramp(self):
        values, failures = whole_post.figures(run_data(offset=3e-3), VDD)
        self.assertNotIn("offset_mv", values)
        self.assertEqual(len(failures), 1)


# ---- the script --------------------------------------------------------------------------------

class Script(unittest.TestCase):

    def test_good_run(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, run_data())
            code, printed, _ = run_script(folder)
        self.assertEqual(code, 0)
        self.assertEqual(sorted(printed), ["clean_pct", "duty_pct", "offset_mv", "t_cal_us"])
        self.assertAlmostEqual(printed["offset_mv"], 0.3, delta=0.005)

    def test_unmeasurable_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, run_data(done_at=None))
            code, printed, errors = run_script(folder)
        self.assertNotEqual(code, 0)
        self.assertNotIn("t_cal_us", printed)
        self.assertIn("done", errors)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            code, printed, _ = run_script(folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(printed, {})

    def test_garbled_file(self):
        code, printed, _ = run_script(os.path.join(CASES, "garbled"))
        self.assertNotEqual(code, 0)
        self.assertEqual(printed, {})

    def test_no_supply(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, run_data())
            code, printed, _ = run_script(folder, vdd=None)
        self.assertNotEqual(code, 0)
        self.assertEqual(printed, {})


if __name__ == "__main__":
    unittest.main()
