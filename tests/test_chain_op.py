# ==============================================================================================
# test_chain_op.py  tests of the chain operating-point bench's device search
# ==============================================================================================

import os
import unittest

import waves  # noqa: F401  (puts benches/ on the path)
import chain_op
from chain_op import NetlistError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "chain_op")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def dev_line(device, vds, vdss, gm=0.0, ids=0.0):
    return f"dev {device} vds {vds} vdss {vdss} gm {gm} ids {ids}"


# ---- device search -----------------------------------------------------------------------------

class DeviceSearch(unittest.TestCase):

    def test_schematic_finds_pairs_and_tails_by_hierarchy(self):
        selected, pair1 = chain_op.chain_devices(case("schematic.spice"))
        self.assertEqual(sorted(selected), sorted([
            "n.xchain.x1.xmt.nsg13_lv_pmos", "n.xchain.x1.xm1.nsg13_lv_pmos",
            "n.xchain.x1.xm2.nsg13_lv_pmos", "n.xchain.x1.xm3a.nsg13_lv_pmos",
            "n.xchain.x2.xmt.nsg13_lv_pmos",
            "n.xchain.x2.xm1.nsg13_lv_pmos", "n.xchain.x2.xm2.nsg13_lv_pmos"]))
        self.assertEqual(pair1, ["n.xchain.x1.xm1.nsg13_lv_pmos"])

    def test_extracted_drops_dummy_load_and_bleed(self):
        selected, pair1 = chain_op.chain_devices(case("extracted.spice"))
        self.assertEqual(selected, [f"n.xchain.x{k}.nsg13_lv_pmos" for k in (0, 1, 2, 3, 7, 8)])
        self.assertEqual(pair1, ["n.xchain.x1.nsg13_lv_pmos", "n.xchain.x2.nsg13_lv_pmos"])

    def test_unended_subcircuit_fails(self):
        with self.assertRaises(NetlistError):
            chain_op.chain_devices(case("unended.spice"))

    def test_missing_chain_fails(self):
        with self.assertRaises(NetlistError):
            chain_op.chain_devices(".subckt other a b\nX0 a b a a sg13_lv_pmos w=1u l=1u\n.ends\n")

    def test_empty_netlist_fails(self):
        with self.assertRaises(NetlistError):
            chain_op.chain_devices("")


# ---- figures -----------------------------------------------------------------------------------

class Figures(unittest.TestCase):

    def test_known_margin_and_pair(self):
        log = "\n".join([dev_line("a", -0.30, -0.10, 1e-4, -5e-6),
                         dev_line("b", -0.15, 0.11, 2e-4, 4e-6)])
        result = chain_op.figures(log, ["a", "b"], ["a", "b"])
        self.assertAlmostEqual(result["sat_margin_mv"], 40.0, places=6)
        self.assertEqual(result["worst"], "b")
        self.assertAlmostEqual(result["gm1_us"], 300.0, places=6)
        self.assertAlmostEqual(result["id1_ua"], 9.0, places=6)
        self.assertAlmostEqual(result["gm_id_pair1"], 300.0 / 9.0, places=6)

    def test_worst_in_both_orders(self):
        lines = [dev_line("a", 0.5, 0.1, 1e-4, 1e-6), dev_line("b", 0.2, 0.15, 1e-4, 1e-6)]
        for order in (lines, lines[::-1]):
            result = chain_op.figures("\n".join(order), ["a", "b"], ["a"])
            self.assertEqual(result["worst"], "b")
            self.assertAlmostEqual(result["sat_margin_mv"], 50.0, places=6)

    def test_negative_margin_kept(self):
        result = chain_op.figures(dev_line("a", 0.05, 0.12, 1e-4, 1e-6), ["a"], ["a"])
        self.assertAlmostEqual(result["sat_margin_mv"], -70.0, places=6)

    def test_missing_device_fails(self):
        with self.assertRaises(NetlistError):
            chain_op.figures(dev_line("a", 0.3, 0.1, 1e-4, 1e-6), ["a", "b"], ["a"])

    def test_garbled_line_is_not_read(self):
        with self.assertRaises(NetlistError):
            chain_op.figures("dev a vds 0.3 vdss nan-ish gm 1 ids 1", ["a"], ["a"])

    def test_pair_without_current_fails(self):
        with self.assertRaises(NetlistError):
            chain_op.figures(dev_line("a", 0.3, 0.1, 1e-4, 0.0), ["a"], ["a"])


if __name__ == "__main__":
    unittest.main()
