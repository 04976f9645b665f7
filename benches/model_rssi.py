# ==============================================================================================
# model_rssi.py  the real-number model's rssi against tone level
# ==============================================================================================

import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from model import MODEL_FIXED, BenchError, figure, untrimmed_offset  # noqa: E402
from model_sim import SimulationError, preferred, simulate  # noqa: E402

PARAMETERS = ("STAGE_GAIN", "STAGE_POLE_HZ", "STAGE_SWING", "STAGE_STARVE_V", "STAGE1_SWING",
              "STAGE1_STARVE_V",
              "DET_CURRENT", "DET_RATIO", "DET_VT",
              "ATT_CURRENT", "ATT_RATIO", "ATT_VT", "LOAD_OHM", "LOAD_COMPRESSION_OHM", "LOAD_TAU1_NS",
              "LOAD_TAU2_NS")
SOURCES = ["benches/model_rssi_tb.sv", "model/siatrim.sv", "rtl/sar_cal.sv"]

TONE_HZ         = 2.0e6
AVERAGE_PERIODS = 4
SETTLED         = 1.0e-4     # share of a level's step left when its average starts
FOUND_CODE      = 64
TRIM_STEP       = 0.19e-3    # any step: the offset is set so that the code centres the chain
STAGES          = 6


# ---- the law and the load ----------------------------------------------------------------------

def detector_current(v, current, ratio, vt):
    """Output current of a detector of two unbalanced pairs of ratio K:1 at a differential v."""
    return current * (1 / (1 + ratio * math.exp(v / vt)) + 1 / (1 + ratio * math.exp(-v / vt)))


def stage_output(v, gain, swing, starve):
    """Differential output of a stage whose load starves at an input starve: S tanh(G X atanh(v /
    X) / S), and +-S beyond +-X."""
    if v >= starve:
        return swing
    if v <= -starve:
        return -swing
    return swing * math.tanh(gain * starve * math.atanh(v / starve) / swing)


def step_left(t_ns, tau1_ns, tau2_ns):
    """Share of a step not yet passed by two real poles t_ns after the step."""
    if math.isclose(tau1_ns, tau2_ns, rel_tol=1e-9):
        x = t_ns / tau1_ns
        return (1 + x) * math.exp(-x)
    return (tau1_ns * math.exp(-t_ns / tau1_ns)
            - tau2_ns * math.exp(-t_ns / tau2_ns)) / (tau1_ns - tau2_ns)


def settle_periods(tau1_ns, tau2_ns, tone_hz=TONE_HZ, settled=SETTLED):
    """Whole tone periods after which the load has passed all but a share `settled` of a step."""
    period_ns = 1e9 / tone_hz
    periods = 1
    while step_left(periods * period_ns, tau1_ns, tau2_ns) > settled:
        periods += 1
        if periods > 10000:
            raise BenchError(f"the load's poles {tau1_ns} and {tau2_ns} ns do not settle")
    return periods


# ---- inputs ----------------------------------------------------------------------------------

def checked_parameters(parameters):
    """The model's parameters, every one named, finite and positive, and no other."""
    missing = [name for name in PARAMETERS if name not in parameters]
    unknown = [name for name in parameters if name not in PARAMETERS]
    if missing or unknown:
        raise BenchError("model_rssi parameters: " + "; ".join(
            part for part in (f"missing {', '.join(missing)}" if missing else "",
                              f"unknown {', '.join(unknown)}" if unknown else "") if part))
    values = {}
    for name in PARAMETERS:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchError(f"model_rssi parameter {name} = {value!r} is not a number")
        if not math.isfinite(value):
            raise BenchError(f"model_rssi parameter {name} = {value!r} is not finite")
        # the load's compression may take either sign; every other parameter is a size
        if value <= 0 and name != "LOAD_COMPRESSION_OHM":
            raise BenchError(f"model_rssi parameter {name} = {value!r} is not positive")
        values[name] = float(value)
    return values


def checked_levels(levels_v, dc_v):
    if not levels_v:
        raise BenchError("model_rssi: no levels")
    for level in list(levels_v) + [dc_v]:
        if isinstance(level, bool) or not isinstance(level, (int, float)) \
                or not math.isfinite(level):
            raise BenchError(f"model_rssi: level {level!r} is not a number")
    if any(level < 0 for level in levels_v):
        raise BenchError("model_rssi: a peak level is negative")
    return [float(level) for level in levels_v]


# ---- parameters as printed figures -------------------------------------------------------------

def printed_parameters(parameters):
    """The model's rssi parameters as 'param_name = value' lines, each in its own unit."""
    values = checked_parameters(parameters)
    return [f"param_{name.lower()} = {values[name]:.6g}" for name in PARAMETERS]


def parameters_from_figures(text, names=PARAMETERS):
    """The parameters named, read back from printed 'param_name' figures; a missing one fails."""
    return {name: figure(f"param_{name.lower()}", text) for name in names}


# ---- output ----------------------------------------------------------------------------------

def read_rssi(output, levels_v):
    """rssi (V) of each level from the testbench's lines 'rssi K level L = V'."""
    if figure("done_restored", output) != 1:
        raise BenchError("the model's restore was not done when the first level started")
    if figure("code_restored", output) != FOUND_CODE:
        raise BenchError("the model did not restore its code")
    if figure("levels", output) != len(levels_v):
        raise BenchError(f"the testbench read {figure('levels', output):g} levels, "
                         f"not {len(levels_v)}")
    found = {}
    for index, level, value in re.findall(r"^rssi (\d+) level (\S+) = (\S+)\s*$", output,
                                          re.MULTILINE):
        try:
            level, value = float(level), float(value)
        except ValueError:
            raise BenchError(f"rssi of level {index} is not a number: {value}")
        if not math.isfinite(value):
            raise BenchError(f"rssi of level {index} is not finite")
        found[int(index)] = (level, value)
    if sorted(found) != list(range(len(levels_v))):
        raise BenchError(f"rssi printed for {len(found)} of {len(levels_v)} levels")
    for index, expected in enumerate(levels_v):
        if not math.isclose(found[index][0], expected, rel_tol=1e-6, abs_tol=1e-12):
            raise BenchError(f"level {index} ran at {found[index][0]} V, not {expected} V")
    return [found[index][1] for index in range(len(levels_v))]


# ---- run -------------------------------------------------------------------------------------

def model_rssi(folder, parameters, levels_v, dc_v, simulator=None):
    """rssi (V) of the model, restored and centred, for a 2 MHz tone of each peak level in turn
    on a DC input dc_v (from the input that centres the chain).

    Runs in Verilator where it is present, else Icarus, unless a simulator is named; the run
    folder's simulator.txt names the one that ran.
    """
    values = checked_parameters(parameters)
    levels_v = checked_levels(levels_v, dc_v)
    simulator = simulator or preferred()
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "simulator.txt").write_text(simulator + "\n")
    (folder / "levels.txt").write_text("".join(f"{level!r}\n" for level in levels_v))

    values.update({
        "INPUT_OFFSET":    untrimmed_offset(0.0, FOUND_CODE, TRIM_STEP),
        "TRIM_STEP":       TRIM_STEP,
        "FOUND_CODE":      FOUND_CODE,
        "TIME_STEP_NS":    MODEL_FIXED["TIME_STEP_NS"],
        "DC_V":            float(dc_v),
        "TONE_HZ":         TONE_HZ,
        "SETTLE_PERIODS":  settle_periods(values["LOAD_TAU1_NS"], values["LOAD_TAU2_NS"]),
        "AVERAGE_PERIODS": AVERAGE_PERIODS,
    })
    try:
        output = simulate(folder, "model_rssi_tb", [ROOT / source for source in SOURCES], values,
                          simulator)
    except SimulationError as error:
        raise BenchError(f"model_rssi: {error}")
    return read_rssi(output, levels_v)
