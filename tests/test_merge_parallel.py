# ==============================================================================================
# test_merge_parallel.py  tests of the extracted netlist's finger merging
# ==============================================================================================
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_parallel  # noqa: E402

NETLIST = """* extracted
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.3u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.3u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=2u l=0.3u pre_layout=0
X3 d g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=30u pre_layout=0
X4 vss g d vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=30u pre_layout=0
X5 vss g d vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=30u pre_layout=0
X6 d s vss vss sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.3u pre_layout=0
R0 d s rppd w=0.5u l=10u
C0 d vss 1.5f
C1 g s 0.2f
.ends cell
"""


def fields(line):
    parts = line.split()
    return parts[:6], dict(p.split("=", 1) for p in parts[6:])


class MergeParallel(unittest.TestCase):
    def merged(self, text=NETLIST):
        lines, count = merge_parallel.merge(text.splitlines(True))
        return [line for line in lines if line.startswith("X")], lines, count

    def test_short_fingers_become_copies_with_their_mean_junctions(self):
        devices, _, count = self.merged()
        self.assertEqual(count, 4)
        nets, params = fields(devices[0])
        self.assertEqual(nets, ["X0", "d", "g", "s", "vss", "sg13_lv_nmos"])
        self.assertEqual(params["m"], "2")
        self.assertAlmostEqual(merge_parallel.value(params["w"]), 1e-6)
        # X1 is drawn the other way round: its drain area joins X0's drain
        self.assertAlmostEqual(merge_parallel.value(params["ad"]), 0.2e-12)
        self.assertAlmostEqual(merge_parallel.value(params["as"]), 0.1e-12)
        self.assertAlmostEqual(merge_parallel.value(params["pd"]), 2e-6)

    def test_other_finger_width_stays_apart(self):
        devices, _, _ = self.merged()
        nets, params = fields(devices[1])
        self.assertEqual(nets[0], "X2")
        self.assertNotIn("m", params)
        self.assertEqual(params["ng"], "1")

    def test_long_units_become_fingers_of_one_device(self):
        devices, _, _ = self.merged()
        nets, params = fields(devices[2])
        self.assertEqual(nets[:5], ["X3", "d", "g", "vss", "vss"])
        self.assertEqual(params["ng"], "3")
        self.assertNotIn("m", params)
        self.assertAlmostEqual(merge_parallel.value(params["w"]), 0.9e-6)
        self.assertAlmostEqual(merge_parallel.value(params["ad"]), 0.3e-12)

    def test_other_gate_or_model_stays_apart(self):
        devices, _, _ = self.merged()
        self.assertEqual(fields(devices[3])[0][5], "sg13_lv_pmos")

    def test_capacitors_resistors_and_order_kept(self):
        _, lines, _ = self.merged()
        self.assertIn("C1 g s 0.2f\n", lines)
        self.assertIn("R0 d s rppd w=0.5u l=10u\n", lines)
        self.assertEqual(lines[-1], ".ends cell\n")

    def test_garbled_field_fails(self):
        with self.assertRaises(ValueError):
            self.merged(NETLIST.replace("w=2u", "w=2u junk"))
        with self.assertRaises(ValueError):
            self.merged(NETLIST.replace("w=2u", "w=two"))

    def test_finger_with_multiplier_fails(self):
        with self.assertRaises(ValueError):
            self.merged(NETLIST.replace("w=2u l=0.3u", "w=2u l=0.3u m=2"))

    def test_file_without_subcircuit_or_transistor_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "in.spice")
            with open(source, "w") as handle:
                handle.write("C0 a b 1f\n")
            with self.assertRaises(SystemExit):
                merge_parallel.main(source, os.path.join(folder, "out.spice"))
            with open(source, "w") as handle:
                handle.write(".subckt x a b\nC0 a b 1f\n.ends\n")
            with self.assertRaises(SystemExit):
                merge_parallel.main(source, os.path.join(folder, "out.spice"))


if __name__ == "__main__":
    unittest.main()
