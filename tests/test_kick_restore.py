# ==============================================================================================
# test_kick_restore.py  DAC figures of the kick, restore and whole benches
# ==============================================================================================

import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
GATE = re.compile(r"\b(?:\w+\.)*xdac\.vg\b")
LAW_PER_VOLT = 20.0


def stand_in(deck, sources):
    """The deck's parameters and control section around stand-in sources.

    The full scale is given as the voltage of node ie (1 V for 1 A); node vg stands for the
    units' gate, which follows it through a law of 20 per volt, and vref feeds the bias's input
    current. The deck's own measurements then run on waveforms with a known answer.
    """
    text = (ROOT / deck).read_text()
    params = [line for line in text.splitlines()
              if re.match(r"^\.(cs)?param\s", line)]
    control = GATE.sub("vg", text[text.index(".control"):]).replace("xtop.cmp_clk", "cmpclk")
    # tight tolerances, so that vg's logarithm is solved to well below the tests' places
    header = "* stand-in\n.options reltol=1e-7 vntol=1e-12\n.param vdd = 1.2\n"
    return header + "\n".join(params) + "\n" + sources + control


def gate(law=LAW_PER_VOLT):
    return f"bvg vg 0 v = 0.5 + ln(v(ie) / 0.52) / {law}\n"


def reference(step_at, current=10.5e-6, ratio=1.02):
    """vref and a bias input current that rises by ratio at step_at."""
    return (f"vref vref 0 1.2\n"
            f"iin vref 0 pwl(0 {current} {step_at} {current} {step_at + 10e-9} "
            f"{current * ratio})\n")


def run(deck, sources):
    folder = tempfile.mkdtemp(prefix="kick_restore_test")
    try:
        path = pathlib.Path(folder) / "t.sp"
        path.write_text(stand_in(deck, sources))
        result = subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=60)
        return result.stdout + result.stderr
    finally:
        shutil.rmtree(folder)


def figure(name, log):
    found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    return float(found[-1]) if found else None


# ---- kick_step --------------------------------------------------------------------------------
# Timeline of the deck: step at 0.8 us, release at 1.3 us, done at 2.3 us, end at 3.3 us.

KICK = "benches/kick_step.sp"


def kick_sources(peak, release_to, past, held=0.50, law=LAW_PER_VOLT, ratio=1.02):
    """Full scale 0.48 before the step, held after it with a peak, then the release to
    release_to, a swing to past and the final 0.52; 2 % more from 3.3 us on, with the input
    current."""
    return (f"vie ie 0 pwl(0 0.48 0.8u 0.48 0.81u {held} 0.9u {peak} 1.0u {held} 1.3u {held} "
            f"1.31u {release_to} 1.6u {past} 2.3u 0.519 3.0u 0.52 3.3u 0.52 3.31u 0.5304 "
            f"4.3u 0.5304)\n" + gate(law) + reference(3.3e-6, ratio=ratio))


class KickStep(unittest.TestCase):

    def test_known_step_overshoot_and_release(self):
        log = run(KICK, kick_sources(0.505, 0.49, 0.523))
        self.assertAlmostEqual(figure("step_units", log), 127 * 0.02 / 0.48, places=3)
        self.assertAlmostEqual(figure("overshoot_units", log), 127 * 0.005 / 0.48, places=3)
        self.assertAlmostEqual(figure("release_units", log), 127 * -0.02 / 0.52, places=3)
        self.assertAlmostEqual(figure("done_units", log), 127 * -0.001 / 0.52, places=3)
        self.assertAlmostEqual(figure("release_past_units", log), 127 * 0.003 / 0.52, places=3)

    def test_release_from_above_reads_the_swing_below(self):
        log = run(KICK, kick_sources(0.555, 0.56, 0.516, held=0.55))
        self.assertAlmostEqual(figure("release_units", log), 127 * 0.03 / 0.52, places=3)
        self.assertAlmostEqual(figure("release_past_units", log), 127 * 0.004 / 0.52, places=3)

    def test_no_overshoot_reads_zero(self):
        log = run(KICK, kick_sources(0.50, 0.49, 0.515))
        self.assertEqual(figure("overshoot_units", log), 0.0)

    def test_law_from_the_gate_not_a_constant(self):
        # a gate twice as steep reads the same currents: the deck takes its law from vg
        log = run(KICK, kick_sources(0.505, 0.49, 0.523, law=2 * LAW_PER_VOLT))
        self.assertAlmostEqual(figure("gm_id", log), 2 * LAW_PER_VOLT, places=2)
        self.assertAlmostEqual(figure("overshoot_units", log), 127 * 0.005 / 0.48, places=3)

    def test_missing_gate_prints_no_figure(self):
        log = run(KICK, "vother other 0 0.5\n" + reference(3.3e-6))
        self.assertIsNone(figure("overshoot_units", log))

    def test_no_reference_step_prints_no_figure(self):
        log = run(KICK, kick_sources(0.505, 0.49, 0.523, ratio=1.0))
        self.assertIsNone(figure("overshoot_units", log))


# ---- whole_restore ----------------------------------------------------------------------------
# The deck ends at 6.1 us; en rises at 0.225 us.

RESTORE = "benches/cases/whole_restore.sp"

CODE_83 = "".join(f"vc{bit} code{bit} 0 {1.2 if (83 >> bit) & 1 else 0}\n" for bit in range(7))


def restore_sources(done_at, current_at_done, code=CODE_83):
    return (f"ven en 0 pwl(0 0 0.225u 0 0.227u 1.2)\n"
            f"vdone done 0 pwl(0 0 {done_at} 0 {done_at + 2e-9} 1.2)\n"
            f"vie ie 0 pwl(0 0.3 1u 0.3 {done_at} {current_at_done} 4u 0.52 6.1u 0.52 "
            f"6.11u 0.5304 7.1u 0.5304)\n"
            + "vrs rssi 0 pwl(0 0 2.1u 0.2 2.6u 0.33 3.1u 0.35 6.1u 0.35)\n"
            + gate() + reference(6.1e-6) + code)


class WholeRestore(unittest.TestCase):

    def test_known_time_error_and_code(self):
        log = run(RESTORE, restore_sources(2.1e-6, 0.519))
        self.assertAlmostEqual(figure("t_done_us", log), 1.876, places=2)
        self.assertAlmostEqual(figure("fs_done_units", log), 127 * -0.001 / 0.52, places=3)
        self.assertAlmostEqual(figure("fs_err_units", log), 127 * 0.001 / 0.52, places=3)
        self.assertEqual(figure("code_err", log), 0.0)

    def test_error_above_final_reads_positive_and_its_size(self):
        log = run(RESTORE, restore_sources(2.1e-6, 0.5226))
        self.assertAlmostEqual(figure("fs_done_units", log), 127 * 0.0026 / 0.52, places=3)
        self.assertAlmostEqual(figure("fs_err_units", log), 127 * 0.0026 / 0.52, places=3)

    def test_wrong_code_counts(self):
        code_81 = CODE_83.replace("vc1 code1 0 1.2", "vc1 code1 0 0")
        log = run(RESTORE, restore_sources(2.1e-6, 0.519, code_81))
        self.assertEqual(figure("code_err", log), 2.0)

    def test_rssi_at_done_and_at_the_end(self):
        # rssi 0.2 V at done (done crosses vh at 2.101 us), 0.35 V from 3.1 us on
        log = run(RESTORE, restore_sources(2.1e-6, 0.519))
        self.assertAlmostEqual(figure("rssi_done_mv", log), 200.26, delta=0.05)
        self.assertAlmostEqual(figure("rssi_end_mv", log), 350.0, delta=0.05)
        self.assertAlmostEqual(figure("rssi_done_err_mv", log), -149.74, delta=0.05)

    def test_rssi_ripple_at_one_phase_reads_no_error(self):
        # a settled rssi with a 2 MHz ripple: done and the end see it at one phase
        sources = restore_sources(2.1e-6, 0.519).replace(
            "vrs rssi 0 pwl(0 0 2.1u 0.2 2.6u 0.33 3.1u 0.35 6.1u 0.35)",
            "brs rssi 0 v = 0.35 + 0.01 * sin(2 * pi * 2e6 * (time - 0.1e-6))")
        log = run(RESTORE, sources)
        self.assertLess(abs(figure("rssi_done_err_mv", log)), 0.2)

    def test_tone_on_the_element_reads_no_error(self):
        # A 2 MHz ripple on a settled element: the two values sit a whole number of periods
        # apart, so the ripple cancels; at the old end of run it would read up to 2.4 units.
        sources = restore_sources(2.1e-6, 0.519).replace(
            "vie ie 0 pwl(0 0.3 1u 0.3 2.1e-06 0.519 4u 0.52 6.1u 0.52 6.11u 0.5304 7.1u 0.5304)",
            "bie ie 0 v = (0.52 + 0.005 * sin(2 * pi * 2e6 * (time - 0.1e-6)))"
            " * (1 + 0.02 * u(time - 6.1e-6))")
        log = run(RESTORE, sources)
        self.assertLess(abs(figure("fs_done_units", log)), 0.02)

    def test_done_never_rising_prints_no_time(self):
        sources = restore_sources(2.1e-6, 0.519).replace(
            "vdone done 0 pwl(0 0 2.1e-06 0 2.102e-06 1.2)", "vdone done 0 0")
        log = run(RESTORE, sources)
        self.assertIsNone(figure("t_done_us", log))
        self.assertIsNone(figure("fs_err_units", log))


# ---- whole ------------------------------------------------------------------------------------
# Decisions at 3.85 us + k 0.5 us, the final value at 12.12 us, the law's step at 16.13 us.

WHOLE = "benches/whole.sp"

LOGIC = "".join(f"v{name} {name} 0 0\n" for name in
                ["en", "done", "dout", "op", "on", "vid", "cmp", "cmpclk"]
                + [f"code{bit}" for bit in range(7)])


def whole_sources(at_msb, later, ratio=1.02):
    """Full scale at_msb at the MSB's decision, later at decision 3, 0.52 from decision 5 on."""
    return (f"vie ie 0 pwl(0 0.4 3.85u 0.45 4.35u {at_msb} 4.85u 0.52 5.35u {later} 5.85u 0.52 "
            f"16.13u 0.52 16.14u {0.52 * ratio} 17.13u {0.52 * ratio})\n"
            + gate() + reference(16.13e-6, ratio=ratio) + LOGIC)


class Whole(unittest.TestCase):

    def test_known_error_at_the_msb_and_later(self):
        log = run(WHOLE, whole_sources(0.5187, 0.5226))
        self.assertAlmostEqual(figure("dac_fs_err_lsb", log), 127 * 0.0013 / 0.52, places=3)
        self.assertAlmostEqual(figure("dac_fs_later_lsb", log), 127 * 0.0026 / 0.52, places=3)

    def test_error_above_final_reads_its_size(self):
        log = run(WHOLE, whole_sources(0.5213, 0.52))
        self.assertAlmostEqual(figure("dac_fs_err_lsb", log), 127 * 0.0013 / 0.52, places=3)

    def test_no_reference_step_prints_no_figure(self):
        log = run(WHOLE, whole_sources(0.5187, 0.5226, ratio=1.0))
        self.assertIsNone(figure("dac_fs_err_lsb", log))


if __name__ == "__main__":
    unittest.main()
