# ==============================================================================================
# test_trim_mc.py  tests of the trim_mc bench's steps from stage 1's output
# ==============================================================================================

import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = "benches/trim_mc.sp"

# ---- stand-in chain ----------------------------------------------------------------------------
# The code is read back from the deck's own bit sources (tk and bk high when the source is low,
# as through the fixture's inverters). The DAC's weights are exact but for bit 0, and stage 1 is
# linear with its own gain and offset, so the centring input of a code is known.

SOURCES = """
vdd vdd 0 1.2
{bits}
vdp sp 0 0
vdn sn 0 0
bcode code 0 v = {unary} + {binary}
btrim trim 0 v = v(code) + ({lsb_weight} - 1) * (1 - v(nb0) / 1.2)
bop1 op1 0 v = 0.6 + 0.5 * {gain} * (v(sp) - v(sn) - {offset} + {lsb} * v(trim))
bon1 on1 0 v = 0.6 - 0.5 * {gain} * (v(sp) - v(sn) - {offset} + {lsb} * v(trim))
bop op 0 v = 0.6 + 0.2 * tanh(50 * (v(op1) - v(on1) - 0.002))
bon on 0 v = 0.6 - 0.2 * tanh(50 * (v(op1) - v(on1) - 0.002))
"""


def sources(lsb_weight=1.3, gain=5.0, lsb=-0.1e-3, offset=0.4e-3):
    bits = "\n".join([f"vt{k} nt{k} 0 1.2" for k in range(7)]
                     + [f"vb{k} nb{k} 0 1.2" for k in range(4)])
    unary = " + ".join(f"16 * (1 - v(nt{k}) / 1.2)" for k in range(7))
    binary = " + ".join(f"{2 ** k} * (1 - v(nb{k}) / 1.2)" for k in range(4))
    return SOURCES.format(bits=bits, unary=unary, binary=binary, lsb_weight=lsb_weight,
                          gain=gain, lsb=lsb, offset=offset)


def run(text):
    deck = (ROOT / DECK).read_text()
    control = deck[deck.index(".control"):]
    folder = tempfile.mkdtemp(prefix="trim_mc_test")
    try:
        path = pathlib.Path(folder) / "t.sp"
        path.write_text("* stand-in\n" + text + control)
        result = subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=120)
        return result.stdout + result.stderr
    finally:
        shutil.rmtree(folder)


def figure(name, log):
    found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    return float(found[-1]) if found else None


# ---- tests -------------------------------------------------------------------------------------
# Bit 0 weighs 1.3 units and the rest are exact: code 127 holds 127.3 units, so the mean step is
# 127.3 / 127 units, the largest step 1.3 units (0 to 1) and the smallest 0.7 (1 to 2).

MEAN = 127.3 / 127


class TrimSteps(unittest.TestCase):

    def test_known_steps(self):
        log = run(sources())
        self.assertAlmostEqual(figure("step_max_lsb", log), 1.3 / MEAN, places=4)
        self.assertAlmostEqual(figure("step_min_lsb", log), 0.7 / MEAN, places=4)
        self.assertAlmostEqual(figure("dnl_abs_lsb", log), 1 - 0.7 / MEAN, places=4)
        self.assertAlmostEqual(figure("lsb_mv", log), 0.1 * MEAN, places=4)

    def test_gain_and_sign_of_the_trim_cancel(self):
        log = run(sources(gain=-12.0, lsb=0.1e-3))
        self.assertAlmostEqual(figure("step_max_lsb", log), 1.3 / MEAN, places=4)
        self.assertAlmostEqual(figure("dnl_abs_lsb", log), 1 - 0.7 / MEAN, places=4)

    def test_small_bit_zero_reads_the_low_step(self):
        log = run(sources(lsb_weight=0.6))
        mean = 126.6 / 127
        self.assertAlmostEqual(figure("step_max_lsb", log), 1.4 / mean, places=4)
        self.assertAlmostEqual(figure("step_min_lsb", log), 0.6 / mean, places=4)
        self.assertAlmostEqual(figure("dnl_abs_lsb", log), 1.4 / mean - 1, places=4)

    def test_missing_stage_one_output_prints_no_figure(self):
        log = run(sources().replace("bop1 op1", "bop1 other"))
        self.assertIsNone(figure("step_max_lsb", log))
        self.assertIsNone(figure("dnl_abs_lsb", log))


if __name__ == "__main__":
    unittest.main()
