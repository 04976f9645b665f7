# ==============================================================================================
# test_model.py  tests of the model bench's and records' measurement code
# ==============================================================================================

import math
import os
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import model  # noqa: E402
import model_records  # noqa: E402
import model_rssi  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ---- printed figures ---------------------------------------------------------------------------

class Figure(unittest.TestCase):

    def test_last_printed_wins(self):
        self.assertEqual(model.figure("code", "code = 12\nother = 1\ncode = 64\n"), 64.0)

    def test_missing(self):
        with self.assertRaises(model.BenchError):
            model.figure("lsb_mv", "gain_db = 46.7\n")

    def test_garbled(self):
        text = (CASES / "model_run_garbled.log").read_text()
        for name in ("code", "lsb_mv"):
            with self.assertRaises(model.BenchError):
                model.figure(name, text)
        self.assertAlmostEqual(model.figure("param_stage_gain", text), 2.45)


# ---- chain and trim to model parameters --------------------------------------------------------

class Parameters(unittest.TestCase):

    def test_stage_gain_makes_the_chain_gain(self):
        gain = model.stage_gain(46.689)
        self.assertAlmostEqual(20 * math.log10(gain ** 6), 46.689, places=6)
        self.assertAlmostEqual(gain, 2.4495, places=3)

    def test_six_poles_give_the_bandwidth(self):
        bandwidth = 33.44e6
        pole = model.stage_pole_hz(bandwidth)
        magnitude = (1 + (bandwidth / pole) ** 2) ** -3
        self.assertAlmostEqual(magnitude, 1 / math.sqrt(2), places=9)
        self.assertAlmostEqual(pole / bandwidth, 2.858, places=3)

    def test_untrimmed_offset_known_answers(self):
        step = 0.2e-3
        self.assertAlmostEqual(model.untrimmed_offset(0.0, 64, step), -0.15e-3, places=12)
        self.assertAlmostEqual(model.untrimmed_offset(0.1e-3, 64, step), -0.25e-3, places=12)
        self.assertAlmostEqual(model.untrimmed_offset(0.0, 40, step), 4.65e-3, places=12)

    def test_offset_and_residual_round_trip(self):
        for residual in (-0.3e-3, 0.0, 0.07e-3):
            offset = model.untrimmed_offset(residual, 57, 0.19e-3)
            self.assertAlmostEqual(model_records.residual(offset, 57, 0.19e-3), residual,
                                   places=12)


# ---- netlists ----------------------------------------------------------------------------------

class Netlists(unittest.TestCase):

    def test_drop_named_subckts(self):
        lines = [".subckt lim_chain a b", "x1 a b s", ".ends", ".subckt keep a", "r1 a 0 1",
                 ".ends", "xtop n1 n2 lim_chain"]
        kept = model.drop_subckts(lines, {"lim_chain"})
        self.assertEqual(kept, [".subckt keep a", "r1 a 0 1", ".ends", "xtop n1 n2 lim_chain"])

    def test_unended_subckt_fails(self):
        with self.assertRaises(model.BenchError):
            model.drop_subckts([".subckt lim_chain a", "x1 a s"], {"lim_chain"})

    def test_defined_subckts(self):
        text = ".SUBCKT Lim_Chain a b\n.ends\n* .subckt no a\n.subckt slicer x\n.ends\n"
        self.assertEqual(model.defined_subckts(text), {"lim_chain", "slicer"})

    def test_nominal_header(self):
        header = (".lib /k/cornerMOSlv.lib mos_ss_mismatch\n.lib /k/cornerRES.lib res_wcs_mismatch\n"
                  ".option seed=2\n* mos_tt_mismatch stays in a comment\n")
        text = model.nominal(header)
        self.assertIn(".lib /k/cornerMOSlv.lib mos_ss\n", text)
        self.assertIn(".lib /k/cornerRES.lib res_wcs\n", text)
        self.assertIn("* mos_tt_mismatch stays in a comment", text)

    def test_include_of_a_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = pathlib.Path(folder) / "deck.sp"
            deck.write_text("* title\n.include nothing.inc\n.end\n")
            with self.assertRaises(model.BenchError):
                model.expand(deck)

    def test_include_expanded_and_end_dropped(self):
        with tempfile.TemporaryDirectory() as folder:
            (pathlib.Path(folder) / "part.inc").write_text("r1 a 0 1k\n")
            deck = pathlib.Path(folder) / "deck.sp"
            deck.write_text("* title\n.include part.inc\nv1 a 0 1\n.end\n")
            self.assertEqual(model.expand(deck), ["* title", "r1 a 0 1k", "v1 a 0 1"])


# ---- the model's duty --------------------------------------------------------------------------

class ModelDuty(unittest.TestCase):
    """The model in Icarus: a residual offset of +-0.5 mV at 5 mV peak moves the duty by
    asin(0.1) / pi, down for a positive centring input."""

    def duty(self, residual):
        step = 0.19e-3
        parameters = {"STAGE_GAIN": 2.45, "STAGE_POLE_HZ": 95e6, "TRIM_STEP": step,
                      "INPUT_OFFSET": model.untrimmed_offset(residual, 70, step),
                      "FOUND_CODE": 70, "VDD": 1.2}
        parameters.update(model.MODEL_FIXED)
        with tempfile.TemporaryDirectory() as folder:
            output, samples = model.run_model(pathlib.Path(folder), parameters)
            self.assertEqual(model.figure("code_restored", output), 70)
            return 100 * model.model_duty(samples, output, "dout_restored")

    def test_sign_and_size(self):
        shift = 100 * math.asin(0.1) / math.pi
        self.assertAlmostEqual(self.duty(0.5e-3), 50 - shift, delta=0.15)
        self.assertAlmostEqual(self.duty(-0.5e-3), 50 + shift, delta=0.15)

    def test_garbled_samples_fail(self):
        with self.assertRaises(MeasureError):
            model.model_duty(CASES / "model_dout_garbled.txt", "t_tone_us = 10.12\n"
                             "t_end_us = 12.12\n", "dout_restored")

    def test_missing_samples_fail(self):
        with self.assertRaises(MeasureError):
            model.model_duty(CASES / "no_such_file.txt", "t_tone_us = 10.12\n"
                             "t_end_us = 12.12\n", "dout_restored")


# ---- records -----------------------------------------------------------------------------------

class Records(unittest.TestCase):

    def test_worst_in_both_orders(self):
        self.assertEqual(model_records.worst([0.1, -0.3, 0.2]), -0.3)
        self.assertEqual(model_records.worst([0.2, -0.3, 0.1][::-1]), -0.3)
        self.assertEqual(model_records.worst([-0.1, 0.35]), 0.35)
        self.assertEqual(model_records.worst([0.35, -0.1]), 0.35)

    def test_three_sigma_known_answer(self):
        self.assertAlmostEqual(model_records.three_sigma([1.0, -1.0]), 3 * math.sqrt(2))
        self.assertAlmostEqual(model_records.three_sigma([2.0, 2.0, 2.0]), 2.0)
        self.assertAlmostEqual(model_records.three_sigma([-2.0, -2.0]), 2.0)

    def test_too_few_values_fail(self):
        with self.assertRaises(model.BenchError):
            model_records.three_sigma([0.1])
        with self.assertRaises(model.BenchError):
            model_records.worst([])

    def test_decision_noise_row(self):
        noise, tau = model_records.decision_noise("tt_27C_1v20",
                                                  CASES / "model_decision_noise.md")
        self.assertAlmostEqual(noise, 36.6e-6)
        self.assertAlmostEqual(tau, 207.0)

    def test_decision_noise_garbled_and_missing(self):
        table = CASES / "model_decision_noise.md"
        with self.assertRaises(model.BenchError):
            model_records.decision_noise("ss_0C_1v08", table)
        with self.assertRaises(model.BenchError):
            model_records.decision_noise("ff_85C_1v32", table)
        with self.assertRaises(model.BenchError):
            model_records.decision_noise("tt_27C_1v20", CASES / "no_such_table.md")

    def test_block_figures_in_their_units(self):
        gain_db, bw_hz, step = model_records.block_figures(CASES / "model_params", "tt_27C_1v20")
        self.assertAlmostEqual(gain_db, 46.689)
        self.assertAlmostEqual(bw_hz, 33.442e6)
        self.assertAlmostEqual(step, 0.18672e-3)

    def test_missing_block_runs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model.BenchError):
                model_records.block_figures(pathlib.Path(folder), "tt_27C_1v20")


# ---- rssi records --------------------------------------------------------------------------------

class RssiRecords(unittest.TestCase):

    def test_line_known_answer(self):
        levels_mv = [1.0, 10.0, 100.0, 1000.0]
        rssi_v = [0.2 + 0.012 * 20 * math.log10(level) for level in levels_mv]
        slope, intercept, deviation = model_records.rssi_line(levels_mv, rssi_v, 1.0, 100.0)
        self.assertAlmostEqual(slope, 12.0)
        self.assertAlmostEqual(20 * math.log10(intercept), -0.2 / 0.012)
        self.assertAlmostEqual(deviation, 0.0)

    def test_double_slope_seen(self):
        levels_mv = [1.0, 2.0, 4.0]
        slope, _, _ = model_records.rssi_line(levels_mv, [0.1, 0.1 + 0.144, 0.1 + 0.288],
                                              1.0, 4.0)
        self.assertAlmostEqual(slope, 144.0 / (20 * math.log10(2)), places=6)

    def test_deviation_signed_worst_in_both_orders(self):
        levels_mv = [1.0, 10.0, 100.0, 1000.0, 10000.0]
        line = [0.012 * 20 * k for k in range(5)]
        low = list(line)
        low[2] -= 0.012 * 3.0
        high = list(line)
        high[2] += 0.012 * 3.0
        _, _, below = model_records.rssi_line(levels_mv, low, 1.0, 10000.0)
        _, _, above = model_records.rssi_line(levels_mv, high, 1.0, 10000.0)
        self.assertLess(below, -1.5)
        self.assertAlmostEqual(above, -below)
        _, _, reversed_ = model_records.rssi_line(levels_mv[::-1], low[::-1], 1.0, 10000.0)
        self.assertAlmostEqual(reversed_, below)

    def test_falling_or_short_fails(self):
        with self.assertRaises(model.BenchError):
            model_records.rssi_line([1.0, 10.0], [0.3, 0.2], 1.0, 10.0)
        with self.assertRaises(model.BenchError):
            model_records.rssi_line([1.0, 10.0, 100.0], [0.1, 0.2, 0.3], 5.0, 50.0)
        with self.assertRaises(model.BenchError):
            model_records.rssi_line([1.0, 10.0], [0.1], 1.0, 10.0)

    def test_parameters_from_the_rssi_bench(self):
        values = model_records.rssi_parameters(CASES / "model_params", "tt_27C_1v20")
        self.assertEqual(set(values), set(model_rssi.PARAMETERS) - {"STAGE_GAIN",
                                                                     "STAGE_POLE_HZ"})
        self.assertAlmostEqual(values["LOAD_OHM"], 80e3)
        self.assertAlmostEqual(values["DET_CURRENT"], 1.25e-6)
        self.assertAlmostEqual(values["ATT_VT"], 88e-3)
        self.assertAlmostEqual(values["LOAD_TAU2_NS"], 250.0)
        self.assertAlmostEqual(values["STAGE1_STARVE_V"], 0.04)

    def test_a_block_run_wins(self):
        values = model_records.rssi_parameters(CASES / "model_params", "ff_0C_1v32")
        self.assertAlmostEqual(values["STAGE_SWING"], 0.350)
        self.assertAlmostEqual(values["ATT_RATIO"], 8.5)

    def test_missing_parameter_fails(self):
        with self.assertRaises(model.BenchError):
            model_records.rssi_parameters(CASES / "model_params", "ss_0C_1v08")
        with self.assertRaises(model.BenchError):
            model_records.rssi_parameters(CASES / "model_params", "ss_85C_1v08")

    def test_printed_parameters_read_back(self):
        parameters = {"STAGE_GAIN": 2.5, "STAGE_POLE_HZ": 91.5e6, "STAGE_SWING": 0.38,
                      "STAGE_STARVE_V": 0.047, "STAGE1_SWING": 0.36, "STAGE1_STARVE_V": 0.04,
                      "DET_CURRENT": 1.25e-6, "DET_RATIO": 9.0, "DET_VT": 35e-3,
                      "ATT_CURRENT": 1.5e-6, "ATT_RATIO": 8.0, "ATT_VT": 88e-3,
                      "LOAD_OHM": 80e3, "LOAD_COMPRESSION_OHM": 12e3, "LOAD_TAU1_NS": 300.0,
                      "LOAD_TAU2_NS": 250.0}
        text = "\n".join(model_rssi.printed_parameters(parameters)) + "\n"
        self.assertIn("param_load_ohm = 80000\n", text)
        read = model_rssi.parameters_from_figures(text)
        for name, value in parameters.items():
            self.assertAlmostEqual(read[name] / value, 1.0, places=5)


if __name__ == "__main__":
    unittest.main()
