# ==============================================================================================
# test_net_wiring.py  tests of the per-net wiring capacitance script
# ==============================================================================================

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import net_wiring

HERE   = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "net_wiring.py")

NETLIST = """* cell, extracted by Magic
.subckt cell vss op1 on1
X0 du3 vg vss vss sg13_lv_nmos w=0.3u l=30u
Cw0 du3 vss 10e-15
Cw1 du2 du3 4e-15
Cw2 du3 op1 1.5e-15
Cw3 op1 vss 2e-15
Cw4 du3 vss 5e-15
.ends cell
"""


class NetWiringTest(unittest.TestCase):

    def test_sums_both_sides_and_ground(self):
        total, ground, neighbours = net_wiring.net_wiring(net_wiring.read_capacitors(NETLIST), "du3")
        self.assertAlmostEqual(total * 1e15, 20.5, places=6)
        self.assertAlmostEqual(ground * 1e15, 15.0, places=6)
        self.assertAlmostEqual(neighbours["du2"] * 1e15, 4.0, places=6)

    def test_net_on_second_terminal(self):
        total, ground, _ = net_wiring.net_wiring(net_wiring.read_capacitors(NETLIST), "op1")
        self.assertAlmostEqual(total * 1e15, 3.5, places=6)
        self.assertAlmostEqual(ground * 1e15, 2.0, places=6)

    def test_missing_net_fails(self):
        with self.assertRaises(net_wiring.WiringError):
            net_wiring.net_wiring(net_wiring.read_capacitors(NETLIST), "du9")

    def test_garbled_card_fails(self):
        with self.assertRaises(net_wiring.WiringError):
            net_wiring.read_capacitors(NETLIST.replace("5e-15", "5f"))
        with self.assertRaises(net_wiring.WiringError):
            net_wiring.read_capacitors(NETLIST.replace("Cw2 du3 op1 1.5e-15", "Cw2 du3 1.5e-15"))

    def test_netlist_without_capacitors_fails(self):
        with self.assertRaises(net_wiring.WiringError):
            net_wiring.read_capacitors("* empty\n.subckt cell a\n.ends\n")

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cell.spice")
            with open(path, "w") as handle:
                handle.write(NETLIST)
            done = subprocess.run([sys.executable, SCRIPT, path, "du3"], capture_output=True, text=True)
            self.assertEqual(done.returncode, 0)
            self.assertIn("total   20.50 fF", done.stdout)
            done = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, "none.spice"), "du3"],
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
