# ==============================================================================================
# test_model_simulators.py  the model in Verilator against Icarus
# ==============================================================================================

import os
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import model  # noqa: E402
import model_rssi  # noqa: E402
import model_sim  # noqa: E402

# Both simulators sample the same updates, so the duty may differ by a few of the 20000 samples
# in its window at most. The comparator's noise is left out: the two draw different sequences
# from $dist_normal.
DUTY_TOLERANCE_PP = 0.02
RSSI_TOLERANCE_V  = 10e-6


class Simulators(unittest.TestCase):

    def test_both_present(self):
        for simulator in model_sim.SIMULATORS:
            self.assertTrue(model_sim.present(simulator), f"{simulator} is not on PATH")

    def test_model_bench_case_agrees(self):
        step = 0.19e-3
        parameters = {"STAGE_GAIN": 2.45, "STAGE_POLE_HZ": 95e6, "TRIM_STEP": step,
                      "INPUT_OFFSET": model.untrimmed_offset(0.3e-3, 70, step),
                      "FOUND_CODE": 70, "VDD": 1.2}
        parameters.update(model.MODEL_FIXED)
        figures = {}
        with tempfile.TemporaryDirectory() as folder:
            for simulator in model_sim.SIMULATORS:
                output, samples = model.run_model(pathlib.Path(folder) / simulator, parameters,
                                                  simulator)
                figures[simulator] = (
                    model.figure("code_restored", output), model.figure("code_model", output),
                    100 * model.model_duty(samples, output, "dout_restored"),
                    100 * model.model_duty(samples, output, "dout_searched"))
        icarus, verilator = figures["icarus"], figures["verilator"]
        self.assertEqual(icarus[:2], verilator[:2])
        self.assertEqual(icarus[0], 70)
        for one, other in zip(icarus[2:], verilator[2:]):
            self.assertAlmostEqual(one, other, delta=DUTY_TOLERANCE_PP)
        self.assertLess(icarus[2], 48.5)

    def test_rssi_level_agrees(self):
        parameters = {"STAGE_GAIN": 2.505, "STAGE_POLE_HZ": 91.5e6, "STAGE_SWING": 0.38,
                      "STAGE_STARVE_V": 0.047, "STAGE1_SWING": 0.36, "STAGE1_STARVE_V": 0.040,
                      "DET_CURRENT": 1.25e-6, "DET_RATIO": 9.0, "DET_VT": 35e-3,
                      "ATT_CURRENT": 1.25e-6, "ATT_RATIO": 9.0, "ATT_VT": 88e-3,
                      "LOAD_OHM": 80e3, "LOAD_COMPRESSION_OHM": 0.0, "LOAD_TAU1_NS": 300.0, "LOAD_TAU2_NS": 300.0}
        with tempfile.TemporaryDirectory() as folder:
            rssi = {simulator: model_rssi.model_rssi(pathlib.Path(folder) / simulator,
                                                     parameters, [3e-3], 0.15e-3, simulator)[0]
                    for simulator in model_sim.SIMULATORS}
        self.assertAlmostEqual(rssi["icarus"], rssi["verilator"], delta=RSSI_TOLERANCE_V)
        self.assertGreater(rssi["icarus"], 0.2)

    def test_broken_source_fails_in_both(self):
        with tempfile.TemporaryDirectory() as folder:
            source = pathlib.Path(folder) / "broken.sv"
            source.write_text("module broken; initial begin $display(\"x\") $finish; end\n"
                              "endmodule\n")
            for simulator in model_sim.SIMULATORS:
                with self.assertRaises(model_sim.SimulationError):
                    model_sim.simulate(pathlib.Path(folder) / simulator, "broken", [source], {},
                                       simulator)

    def test_run_without_finish_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = pathlib.Path(folder) / "quiet.sv"
            source.write_text("module quiet; initial $display(\"x = 1\"); endmodule\n")
            for simulator in model_sim.SIMULATORS:
                with self.assertRaises(model_sim.SimulationError):
                    model_sim.simulate(pathlib.Path(folder) / simulator, "quiet", [source], {},
                                       simulator)


if __name__ == "__main__":
    unittest.main()
