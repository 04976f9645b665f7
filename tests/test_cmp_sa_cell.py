# ==============================================================================================
# test_cmp_sa_cell.py  tests of the comparator bench's offset bisection
# ==============================================================================================

import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = "benches/cmp_sa_cell.sp"

# Stand-ins for the kit cells, lim_bias and cmp_sa: a clocked comparator whose q follows
# ip - in - offset at each rising clk and holds it, as the set-reset latch does. The deck's own
# sources, loads and control section run on them.
STAND_IN = """* stand-in comparator for the offset bisection
.param vdd=1.2
.subckt lim_bias vdd vss iref pd ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibdac ibsl vcm
vcm vcm vss 0.4
.ends
.subckt sg13g2_buf_4 X A VDD VSS
bx X VSS v = v(A)
.ends
.subckt sg13g2_buf_2 X A VDD VSS
bx X VSS v = v(A)
.ends
.subckt sg13g2_buf_1 X A VDD VSS
bx X VSS v = v(A)
.ends
.subckt cmp_sa vdd vss ip in clk cal q
bd d vss v = (v(ip) - v(in) > {offset}) ? v(vdd) : 0
bs s vss v = (v(clk) > 0.6) ? v(d) : v(h)
rs s h 1k
ch h vss 1p
bq q vss v = {stuck} ? v(vdd) : v(h)
.ends
"""


def body(deck):
    """The deck without its title and includes: sources, loads and control section."""
    lines = (ROOT / deck).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def run(offset, stuck=0):
    folder = tempfile.mkdtemp(prefix="cmp_sa_cell_test")
    try:
        path = pathlib.Path(folder) / "t.sp"
        path.write_text("* cmp_sa_cell test\n" + STAND_IN.format(offset=offset, stuck=stuck)
                        + body(DECK))
        result = subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=120)
        return result.stdout + result.stderr
    finally:
        shutil.rmtree(folder)


def figure(name, log):
    found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    return float(found[-1]) if found else None


class OffsetBisection(unittest.TestCase):

    def test_positive_offset_found_with_its_sign(self):
        log = run("3.1m")
        self.assertAlmostEqual(figure("offset_mv", log), 3.1, delta=0.04, msg=log[-2000:])
        self.assertAlmostEqual(figure("common_mode_mv", log), 400.0, delta=0.5)

    def test_negative_offset_found_with_its_sign(self):
        log = run("-5.7m")
        self.assertAlmostEqual(figure("offset_mv", log), -5.7, delta=0.04, msg=log[-2000:])

    def test_no_threshold_in_range_gives_no_figure(self):
        log = run("0", stuck=1)
        self.assertIsNone(figure("offset_mv", log))
        self.assertIn("Error: cmp_sa_cell", log)

    def test_offset_beyond_range_gives_no_figure(self):
        log = run("20m")
        self.assertIsNone(figure("offset_mv", log))


if __name__ == "__main__":
    unittest.main()
