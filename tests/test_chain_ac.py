# ==============================================================================================
# test_chain_ac.py  tests of the chain benches' centring search
# ==============================================================================================

import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ["benches/chain_ac.sp", "benches/lim_chain_ac.sp"]

# A linear stand-in for the chain: 40 dB from the differential input less an offset, one pole at
# 10 MHz on op, on at ground. The decks' own control sections run on it.
STAND_IN = """* stand-in chain for the centring search
vdp sp 0 dc 0 ac 0.5
vdn sn 0 dc 0 ac -0.5
bamp x 0 v = {gain} * (v(sp) - v(sn) - {offset})
rpole x op 1k
cpole op 0 15.9155p
ron on 0 1k
"""


def control(deck):
    text = (ROOT / deck).read_text()
    start = text.index(".control")
    return text[start:]


def run(deck, offset, gain=100.0):
    folder = tempfile.mkdtemp(prefix="chain_ac_test")
    try:
        path = pathlib.Path(folder) / "t.sp"
        path.write_text(STAND_IN.format(offset=offset, gain=gain) + control(deck))
        result = subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=60)
        return result.stdout + result.stderr
    finally:
        shutil.rmtree(folder)


def figure(name, log):
    found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    return float(found[-1]) if found else None


class CentringSearch(unittest.TestCase):

    def test_positive_offset_found_with_its_sign(self):
        for deck in DECKS:
            log = run(deck, "2.3m")
            self.assertAlmostEqual(figure("vin_centre_mv", log), 2.3, delta=0.01, msg=deck)
            self.assertAlmostEqual(figure("gain_db", log), 40.0, delta=0.05, msg=deck)
            self.assertAlmostEqual(figure("bw_mhz", log), 10.0, delta=0.3, msg=deck)

    def test_negative_offset_found_with_its_sign(self):
        for deck in DECKS:
            log = run(deck, "-7.1m")
            self.assertAlmostEqual(figure("vin_centre_mv", log), -7.1, delta=0.01, msg=deck)

    def test_offset_outside_the_window_prints_no_figure(self):
        for deck in DECKS:
            log = run(deck, "45m")
            self.assertIn("Error: ", log, msg=deck)
            self.assertIsNone(figure("gain_db", log), msg=deck)
            self.assertIsNone(figure("vin_centre_mv", log), msg=deck)

    def test_sign_of_the_gain_does_not_matter(self):
        for deck in DECKS:
            log = run(deck, "1.5m", gain=-100.0)
            self.assertAlmostEqual(figure("vin_centre_mv", log), 1.5, delta=0.01, msg=deck)


if __name__ == "__main__":
    unittest.main()
