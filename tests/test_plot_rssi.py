# ==============================================================================================
# test_plot_rssi.py  tests of the rssi plot's log readers
# ==============================================================================================

import os
import pathlib
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import plot_rssi  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "plot_rssi"


def text(name):
    return (CASES / name).read_text()


class ReadLog(unittest.TestCase):

    def test_curve_and_figures(self):
        transistors, figures = plot_rssi.read_log(text("command.log"))
        self.assertEqual(transistors[0], (0.4238, 200.72))
        self.assertEqual(transistors[-1], (300.0, 718.49))
        self.assertAlmostEqual(figures["slope_mv_db"], 9.29953)
        self.assertAlmostEqual(figures["range_low_mv"], 0.423761)
        self.assertAlmostEqual(figures["model_err_db"], 2.97552)

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(plot_rssi.RssiLogError, "slope_mv_db"):
            plot_rssi.read_log(text("no_slope.log"))

    def test_garbled_figure_fails(self):
        with self.assertRaises(plot_rssi.RssiLogError):
            plot_rssi.read_log(text("garbled.log"))

    def test_unparsed_figure_fails(self):
        garbled = text("command.log").replace("slope_mv_db = 9.29953", "slope_mv_db = 9,3")
        with self.assertRaisesRegex(plot_rssi.RssiLogError, "slope_mv_db"):
            plot_rssi.read_log(garbled)

    def test_empty_log_fails(self):
        with self.assertRaises(plot_rssi.RssiLogError):
            plot_rssi.read_log("")


class ReadModel(unittest.TestCase):

    def setUp(self):
        self.transistors, _ = plot_rssi.read_log(text("command.log"))

    def test_model_in_millivolts(self):
        model = plot_rssi.read_model(text("model_run.log"), self.transistors)
        self.assertAlmostEqual(model[0][0], 0.4237612634)
        self.assertAlmostEqual(model[0][1], 190.0)
        self.assertAlmostEqual(model[-1][1], 730.5)

    def test_missing_level_fails(self):
        with self.assertRaisesRegex(plot_rssi.RssiLogError, "2 of 3"):
            plot_rssi.read_model(text("model_short.log"), self.transistors)

    def test_level_not_the_transistors_fails(self):
        with self.assertRaisesRegex(plot_rssi.RssiLogError, "not the transistors"):
            plot_rssi.read_model(text("model_wrong_level.log"), self.transistors)


class ReadFolder(unittest.TestCase):

    def test_missing_corner_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        try:
            for corner in plot_rssi.CORNERS:
                (folder / corner / "model").mkdir(parents=True)
                shutil.copy(CASES / "command.log", folder / corner / "command.log")
                shutil.copy(CASES / "model_run.log", folder / corner / "model" / "run.log")
            self.assertEqual(len(plot_rssi.read_folder(folder)), 5)
            shutil.rmtree(folder / plot_rssi.CORNERS[-1])
            with self.assertRaisesRegex(plot_rssi.RssiLogError, plot_rssi.CORNERS[-1]):
                plot_rssi.read_folder(folder)
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()
