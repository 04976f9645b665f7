# ==============================================================================================
# test_plot_rssi.py  tests of the rssi plot's log reader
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


class ReadLog(unittest.TestCase):

    def test_curves_and_figures(self):
        transistors, model, figures = plot_rssi.read_log((CASES / "good.log").read_text())
        self.assertEqual(transistors[0], (0.4238, 200.72))
        self.assertEqual(transistors[-1], (300.0, 718.49))
        self.assertEqual(model[-1], (300.0, 730.5))
        self.assertAlmostEqual(figures["slope_mv_db"], 9.29953)
        self.assertAlmostEqual(figures["range_low_mv"], 0.423761)
        self.assertAlmostEqual(figures["model_err_db"], 2.97552)

    def test_model_missing_a_level_fails(self):
        with self.assertRaisesRegex(plot_rssi.RssiLogError, "levels"):
            plot_rssi.read_log((CASES / "model_short.log").read_text())

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(plot_rssi.RssiLogError, "slope_mv_db"):
            plot_rssi.read_log((CASES / "no_slope.log").read_text())

    def test_garbled_figure_fails(self):
        with self.assertRaises(plot_rssi.RssiLogError):
            plot_rssi.read_log((CASES / "garbled.log").read_text())

    def test_unparsed_figure_fails(self):
        text = (CASES / "good.log").read_text().replace("slope_mv_db = 9.29953", "slope_mv_db = 9,3")
        with self.assertRaisesRegex(plot_rssi.RssiLogError, "slope_mv_db"):
            plot_rssi.read_log(text)

    def test_empty_log_fails(self):
        with self.assertRaises(plot_rssi.RssiLogError):
            plot_rssi.read_log("")


class ReadFolder(unittest.TestCase):

    def test_missing_corner_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        try:
            for corner in plot_rssi.CORNERS[:-1]:
                (folder / corner).mkdir()
                shutil.copy(CASES / "good.log", folder / corner / "command.log")
            with self.assertRaisesRegex(plot_rssi.RssiLogError, plot_rssi.CORNERS[-1]):
                plot_rssi.read_folder(folder)
            (folder / plot_rssi.CORNERS[-1]).mkdir()
            shutil.copy(CASES / "good.log", folder / plot_rssi.CORNERS[-1] / "command.log")
            self.assertEqual(len(plot_rssi.read_folder(folder)), 5)
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()
