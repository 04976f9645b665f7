# ==============================================================================================
# test_model_rssi.py  tests of the model's rssi run and its pure parts
# ==============================================================================================

import math
import os
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import model_rssi  # noqa: E402
from model import MODEL_FIXED, BenchError  # noqa: E402

PARAMETERS = {
    "STAGE_GAIN":    2.505,
    "STAGE_POLE_HZ": 91.5e6,
    "STAGE_SWING":   0.38,
    "STAGE_STARVE_V": 0.047,
    "STAGE1_SWING":  0.30,
    "STAGE1_STARVE_V": 0.025,
    "DET_CURRENT":   1.25e-6,
    "DET_RATIO":     9.0,
    "DET_VT":        35e-3,
    "ATT_CURRENT":   1.5e-6,
    "ATT_RATIO":     8.0,
    "ATT_VT":        88e-3,
    "LOAD_OHM":      80e3,
    "LOAD_COMPRESSION_OHM": 0.0,
    "LOAD_TAU1_NS":  300.0,
    "LOAD_TAU2_NS":  250.0,
}


def good_output(levels, values):
    lines = ["code_restored = 64", "done_restored = 1", f"levels = {len(levels)}"]
    lines += [f"rssi {k} level {level:.9e} = {value:.9e}"
              for k, (level, value) in enumerate(zip(levels, values))]
    return "\n".join(lines) + "\n"


def stepped_rssi(parameters, level, dc, periods=3):
    """rssi of the model's equations, stepped as the model steps them, each stage a single pole
    towards its law; the mean over the tone period after `periods` periods."""
    p = parameters
    step_ns = MODEL_FIXED["TIME_STEP_NS"]
    settle = 1 - math.exp(-2 * math.pi * p["STAGE_POLE_HZ"] * step_ns * 1e-9)
    steps = int(round(1e9 / model_rssi.TONE_HZ / step_ns))
    stage = [0.0] * model_rssi.STAGES
    total = 0.0
    for index in range((periods + 1) * steps):
        vin = dc + level * math.sin(2 * math.pi * index / steps)
        for k in range(model_rssi.STAGES - 1, 0, -1):
            stage[k] += settle * (model_rssi.stage_output(stage[k - 1], p["STAGE_GAIN"],
                                                          p["STAGE_SWING"], p["STAGE_STARVE_V"])
                                  - stage[k])
        stage[0] += settle * (model_rssi.stage_output(vin, p["STAGE_GAIN"], p["STAGE1_SWING"],
                                                      p["STAGE1_STARVE_V"]) - stage[0])
        if index < periods * steps:
            continue
        total += (model_rssi.detector_current(vin, p["DET_CURRENT"], p["DET_RATIO"], p["DET_VT"])
                  + model_rssi.detector_current(vin, p["ATT_CURRENT"], p["ATT_RATIO"],
                                                p["ATT_VT"]))
        for value in stage:
            total += model_rssi.detector_current(value, p["DET_CURRENT"], p["DET_RATIO"],
                                                 p["DET_VT"])
    return p["LOAD_OHM"] * total / steps


# ---- the detector's law ----------------------------------------------------------------------

class DetectorLaw(unittest.TestCase):

    def test_zero_input(self):
        self.assertAlmostEqual(model_rssi.detector_current(0.0, 1.25e-6, 9.0, 35e-3),
                               2 * 1.25e-6 / 10, delta=1e-15)

    def test_large_input_either_sign(self):
        for v in (0.6, -0.6):
            self.assertAlmostEqual(model_rssi.detector_current(v, 1.25e-6, 9.0, 35e-3), 1.25e-6,
                                   delta=1e-12)

    def test_even_and_rising(self):
        law = [model_rssi.detector_current(v, 1e-6, 9.0, 35e-3) for v in (0.01, 0.02, 0.05)]
        self.assertEqual(law, sorted(law))
        self.assertAlmostEqual(model_rssi.detector_current(-0.02, 1e-6, 9.0, 35e-3), law[1],
                               delta=1e-18)

    def test_slope_voltage_known_answer(self):
        # at v = VT ln K the second pair is balanced (It/2) and the first gives It/(1 + K^2)
        vt, ratio = 35e-3, 9.0
        expected = 1e-6 * (0.5 + 1 / (1 + ratio ** 2))
        self.assertAlmostEqual(model_rssi.detector_current(vt * math.log(ratio), 1e-6, ratio, vt),
                               expected, delta=1e-15)


# ---- the stage's law -------------------------------------------------------------------------

class StageLaw(unittest.TestCase):

    def test_small_signal_gain(self):
        self.assertAlmostEqual(model_rssi.stage_output(1e-5, 2.5, 0.45, 0.05) / 1e-5, 2.5,
                               places=4)

    def test_known_answer_and_odd(self):
        # atanh(0.6) = ln 2, so the output is S tanh(G X ln 2 / S)
        expected = 0.45 * math.tanh(2.5 * 0.05 * math.log(2) / 0.45)
        self.assertAlmostEqual(model_rssi.stage_output(0.03, 2.5, 0.45, 0.05), expected,
                               delta=1e-12)
        self.assertAlmostEqual(model_rssi.stage_output(-0.03, 2.5, 0.45, 0.05), -expected,
                               delta=1e-12)

    def test_limits_beyond_the_starving_input(self):
        self.assertEqual(model_rssi.stage_output(0.05, 2.5, 0.45, 0.05), 0.45)
        self.assertEqual(model_rssi.stage_output(-0.2, 2.5, 0.45, 0.05), -0.45)

    def test_far_starving_input_is_a_tanh(self):
        self.assertAlmostEqual(model_rssi.stage_output(0.1, 2.5, 0.45, 1e3),
                               0.45 * math.tanh(2.5 * 0.1 / 0.45), delta=1e-9)


# ---- the load's settling -----------------------------------------------------------------------

class Settling(unittest.TestCase):

    def test_equal_poles_known_answer(self):
        self.assertAlmostEqual(model_rssi.step_left(300.0, 300.0, 300.0), 2 / math.e)

    def test_unequal_poles_in_both_orders(self):
        expected = 2 / math.e - math.exp(-2)
        self.assertAlmostEqual(model_rssi.step_left(300.0, 300.0, 150.0), expected)
        self.assertAlmostEqual(model_rssi.step_left(300.0, 150.0, 300.0), expected)
        self.assertAlmostEqual(model_rssi.step_left(0.0, 150.0, 300.0), 1.0)

    def test_periods(self):
        self.assertEqual(model_rssi.settle_periods(300.0, 300.0), 8)
        self.assertEqual(model_rssi.settle_periods(420.0, 200.0),
                         model_rssi.settle_periods(200.0, 420.0))
        self.assertGreater(model_rssi.settle_periods(600.0, 600.0),
                           model_rssi.settle_periods(300.0, 300.0))


# ---- inputs ----------------------------------------------------------------------------------

class Inputs(unittest.TestCase):

    def test_every_parameter_taken(self):
        self.assertEqual(set(model_rssi.checked_parameters(PARAMETERS)), set(PARAMETERS))

    def test_missing_or_misspelt_parameter_fails(self):
        parameters = dict(PARAMETERS)
        del parameters["LOAD_OHM"]
        with self.assertRaises(BenchError):
            model_rssi.checked_parameters(parameters)
        parameters["LOAD_OHMS"] = 80e3
        with self.assertRaises(BenchError):
            model_rssi.checked_parameters(parameters)

    def test_bad_values_fail(self):
        for value in (0.0, -80e3, float("nan"), float("inf"), "80k", True):
            with self.assertRaises(BenchError):
                model_rssi.checked_parameters(dict(PARAMETERS, LOAD_OHM=value))

    def test_bad_levels_fail(self):
        for levels, dc in (([], 0.0), ([1e-3, float("nan")], 0.0), ([-1e-3], 0.0),
                           ([1e-3], float("inf"))):
            with self.assertRaises(BenchError):
                model_rssi.checked_levels(levels, dc)


# ---- output ----------------------------------------------------------------------------------

class Output(unittest.TestCase):
    levels = [1e-3, 2e-3, 4e-3]
    values = [0.25, 0.28, 0.31]

    def test_values_in_order(self):
        self.assertEqual(model_rssi.read_rssi(good_output(self.levels, self.values), self.levels),
                         self.values)

    def test_missing_level_fails(self):
        text = good_output(self.levels, self.values)
        text = "\n".join(line for line in text.splitlines() if not line.startswith("rssi 1 "))
        with self.assertRaises(BenchError):
            model_rssi.read_rssi(text, self.levels)

    def test_garbled_and_nan_fail(self):
        text = good_output(self.levels, self.values)
        for bad in (text.replace("= 2.8", "= x2.8"), text.replace("= 2.8", "= nan")):
            with self.assertRaises(BenchError):
                model_rssi.read_rssi(bad, self.levels)

    def test_other_level_fails(self):
        with self.assertRaises(BenchError):
            model_rssi.read_rssi(good_output([1e-3, 2.5e-3, 4e-3], self.values), self.levels)

    def test_unfinished_restore_fails(self):
        text = good_output(self.levels, self.values).replace("done_restored = 1",
                                                             "done_restored = 0")
        with self.assertRaises(BenchError):
            model_rssi.read_rssi(text, self.levels)

    def test_empty_output_fails(self):
        with self.assertRaises(BenchError):
            model_rssi.read_rssi("", self.levels)


# ---- the model's run -----------------------------------------------------------------------------

class ModelRun(unittest.TestCase):
    """One run of the model (Verilator where present): with no tone the rssi is LOAD_OHM times
    the detectors' DC currents, which a factor of 2 in the load would miss; with a tone it
    follows the model's equations. Left out, the stages' starving input would move the levels by
    10 to 20 mV, and stage 1's own law the 30 mV level by 23 mV."""

    def test_known_answers(self):
        levels, dc = [0.0, 1e-3, 10e-3, 30e-3], 0.15e-3
        with tempfile.TemporaryDirectory() as folder:
            rssi = model_rssi.model_rssi(pathlib.Path(folder), PARAMETERS, levels, dc)
        self.assertAlmostEqual(rssi[0], stepped_rssi(PARAMETERS, 0.0, dc), delta=1e-6)
        for level, value in zip(levels[1:], rssi[1:]):
            self.assertAlmostEqual(value, stepped_rssi(PARAMETERS, level, dc), delta=0.5e-3)
        self.assertGreater(rssi[2] - rssi[1], 0.1)

    def test_build_failure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = pathlib.Path(folder) / "broken.sv"
            broken.write_text("module model_rssi_tb; initial begin $finish end\n")
            saved = model_rssi.SOURCES
            model_rssi.SOURCES = [str(broken)]
            try:
                with self.assertRaises(BenchError):
                    model_rssi.model_rssi(pathlib.Path(folder) / "run", PARAMETERS, [1e-3], 0.0)
            finally:
                model_rssi.SOURCES = saved


if __name__ == "__main__":
    unittest.main()
