#!/usr/bin/env python3
# ==============================================================================================
# rssi.py  received-signal strength against the tone's level
# ==============================================================================================
"""A command bench, run once for each corner, nominal.

Block runs give the model's parameters (benches/rssi_blocks.sp: detector laws, a stage's limit,
the summing load) and the chain's centring input, gain, bandwidth and output noise
(benches/rssi_chain.sp), from which the floor is estimated. One transient (benches/rssi_sweep.sp)
steps the tone's level in 3 dB steps from below the floor to 300 mV peak; the model is run over
the same levels and compared.

With the argument steps, the same deck runs a short transient alone: a first hold at 300 mV peak,
then 20 dB steps down twice and up twice (30, 3, 30 and 300 mV), for the rssi's settling.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import rssi_measure as rm  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402
from model import (ERRORS, BenchError, defined_subckts, drop_subckts, expand, figure,  # noqa: E402
                   nominal, settings, stage_gain, stage_pole_hz)
from model_rssi import model_rssi  # noqa: E402

TONE_HZ      = 2e6
PERIOD       = 1 / TONE_HZ
DC_ABOVE_V   = 0.15e-3      # DC input above the chain's centre
TOP_V        = 0.3          # highest tone level, peak
STEP_DB      = 3.0
BIG_STEP_DB  = 20.0
SETTLE       = 5            # periods before the average at each level
AVERAGE      = 1            # periods averaged
FIRST_EXTRA  = 4            # more periods at the first level, for the start
BIG_HOLD     = 8            # periods at each level of the 20 dB steps
EDGE_S       = 10e-9        # the level's change, at a zero crossing of the tone
SETTLE_DELAY = 2e-6
DC_LINE      = f".csparam dc_above={DC_ABOVE_V:.6e}\n"


# ---- schedule ----------------------------------------------------------------------------------

def staircase(floor_v):
    """Tone levels in 3 dB steps from TOP_V down to a full step below floor_v, rising."""
    if not floor_v > 0 or floor_v >= TOP_V:
        raise BenchError(f"floor {floor_v} V is not between 0 and {TOP_V} V")
    levels, k = [], 0
    while True:
        level = TOP_V * 10 ** (-STEP_DB * k / 20)
        levels.append(level)
        if level <= floor_v * 10 ** (-STEP_DB / 20):
            break
        k += 1
    return list(reversed(levels))


def lay_out(plan):
    """Holds (start, end, level, kind) in seconds from (level, kind, periods) in order."""
    holds, time = [], 0.0
    for level, kind, periods in plan:
        holds.append((time, time + periods * PERIOD, level, kind))
        time += periods * PERIOD
    return holds


def stair_holds(levels):
    """Holds of the staircase, kind "stair"; the first is longer, for the start."""
    return lay_out([(level, "stair", SETTLE + AVERAGE + (FIRST_EXTRA if index == 0 else 0))
                    for index, level in enumerate(levels)])


def step_holds():
    """A first hold at TOP_V, then 20 dB steps down twice and back up twice.

    kind is "first", "down" or "up"; the first hold is longer, for the start.
    """
    factor = 10 ** (BIG_STEP_DB / 20)
    return lay_out([(TOP_V, "first", BIG_HOLD + FIRST_EXTRA),
                    (TOP_V / factor, "down", BIG_HOLD),
                    (TOP_V / factor ** 2, "down", BIG_HOLD),
                    (TOP_V / factor, "up", BIG_HOLD),
                    (TOP_V, "up", BIG_HOLD)])


def source_lines(holds):
    """vamp as a PWL of the holds, and tstop.

    The level starts from zero: in a DC sweep ngspice gives a B source's time the swept value,
    so a tone present at time zero would corrupt the centring sweeps.
    """
    points = [(0.0, 0.0), (EDGE_S, holds[0][2])]
    for start, _, level, _ in holds[1:]:
        points += [(start, points[-1][1]), (start + EDGE_S, level)]
    points.append((holds[-1][1], holds[-1][2]))
    pairs = " ".join(f"{time:.6e} {level:.6e}" for time, level in points)
    return f"vamp amp 0 pwl({pairs})\n.csparam tstop={holds[-1][1]:.6e}\n{DC_LINE}"


# ---- ngspice -----------------------------------------------------------------------------------

def simulate(folder, name, header, netlist, deck, temp, extra=""):
    """One ngspice session of deck, with extra netlist lines before it; its log and CPU time."""
    directory = folder / name
    directory.mkdir(parents=True, exist_ok=True)
    body = drop_subckts(expand(deck), defined_subckts(netlist.read_text()))
    (directory / "run.sp").write_text(f"* Siatrim rssi bench, {name}\n{header}"
                                      f".include \"{netlist}\"\n{extra}"
                                      + "\n".join(body) + "\n.end\n")
    before = os.times()
    with open(directory / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    after = os.times()
    cpu = (after.children_user - before.children_user
           + after.children_system - before.children_system)
    output = (directory / "run.log").read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice exited {status} in {name}; see {directory}/run.log")
    error = ERRORS.search(output)
    if error:
        raise BenchError(f"ngspice failed in {name} ({error.group(0).strip()}); "
                         f"see {directory}/run.log")
    used = set(re.findall(r"^Doing analysis at TEMP = ([-+0-9.eE]+)", output, re.MULTILINE))
    if not used or any(abs(float(value) - temp) > 0.01 for value in used):
        raise BenchError(f"{name} ran at {sorted(used)} C, not at {temp} C")
    return output, cpu


def table(folder, name, names):
    try:
        return read_table(folder / name, names)
    except MeasureError as error:
        raise BenchError(str(error))


# ---- block runs --------------------------------------------------------------------------------

def block_parameters(folder, header, netlist, temp):
    """The model's detector, stage and load parameters at the corner."""
    output, _ = simulate(folder, "blocks", header, netlist, ROOT / "benches/rssi_blocks.sp", temp)
    directory = folder / "blocks"
    values = {"det_drain_mv": figure("det_drain_mv", output)}
    # the stages' detector against the stage output that drives it, the attenuated one against
    # its differential input
    for prefix, file, columns in (("DET", "det.txt", ["v-sweep", "vout", "idet"]),
                                  ("ATT", "att.txt", ["v-sweep", "iatt"])):
        sweep = table(directory, file, columns)
        current, ratio, thermal, error = rm.fit_detector(sweep[columns[-2]], sweep[columns[-1]])
        values[f"{prefix}_CURRENT"], values[f"{prefix}_RATIO"] = current, ratio
        values[f"{prefix}_VT"] = thermal
        values[f"{prefix.lower()}_fit_err_pct"] = 100 * error

    stage = table(directory, "stage.txt", ["v-sweep", "vout"])
    values["STAGE_SWING"], values["STAGE_STARVE_V"] = rm.stage_law(stage["v-sweep"],
                                                                   stage["vout"])
    first = table(directory, "stage1.txt", ["v-sweep", "vout1"])
    values["STAGE1_SWING"], values["STAGE1_STARVE_V"] = rm.stage_law(first["v-sweep"],
                                                                     first["vout1"])

    load = table(directory, "load_dc.txt", ["i-sweep", "vload"])
    currents, volts = load["i-sweep"], load["vload"]
    if len(currents) < 3 or currents[0] != 0:
        raise BenchError("the load's DC sweep does not start at zero current")
    values["load_fit_top_ua"] = 1e6 * rm.load_fit_top(currents, volts)
    values["LOAD_OHM"], values["LOAD_COMPRESSION_OHM"] = rm.fit_load(
        currents, volts, high=1e-6 * values["load_fit_top_ua"])

    response = table(directory, "load_ac.txt", ["frequency", "re_z", "im_z"])
    # The poles are fitted against the small-signal transresistance at the lowest frequency,
    # since the mirror's copy ratio at the bias point is not the DC fit's, and up to 3 MHz
    # alone, where two poles describe the load: the mirror adds more above.
    kept = [k for k, frequency in enumerate(response["frequency"]) if frequency <= 3e6]
    tau1, tau2 = rm.load_time_constants([response["frequency"][k] for k in kept],
                                        [response["re_z"][k] for k in kept],
                                        [response["im_z"][k] for k in kept],
                                        response["re_z"][0])
    values["LOAD_TAU1_NS"], values["LOAD_TAU2_NS"] = 1e9 * tau1, 1e9 * tau2
    return values


def chain_figures(folder, header, netlist, temp):
    """Centring input, gain, bandwidth and the floor from the chain's output noise."""
    output, _ = simulate(folder, "chain", header, netlist, ROOT / "benches/rssi_chain.sp",
                         temp, DC_LINE)
    values = {name: figure(name, output) for name in
              ("vin_centre_mv", "gain_db", "gain_tone_db", "bw_hz", "out_noise_uv")}
    rms = 1e-6 * values["out_noise_uv"] / 10 ** (values["gain_tone_db"] / 20)
    values["noise_rms_uv"] = 1e6 * rms
    values["floor_v"] = rm.noise_floor(rms)
    return values


# ---- transients -------------------------------------------------------------------------------

def transient(folder, name, header, netlist, temp, holds):
    """The sweep deck over holds: its samples (time, rssi, amp), log and CPU time.

    The run must reach the last hold's end, and the source must hold every level over the last
    period of its hold.
    """
    output, cpu = simulate(folder, name, header, netlist, ROOT / "benches/rssi_sweep.sp", temp,
                           source_lines(holds))
    data = table(folder / name, "sweep.txt", ["time", "rssi", "amp"])
    if data["time"][-1] < holds[-1][1] * (1 - 1e-6):
        raise BenchError(f"{name} ended at {data['time'][-1]:.4g} s, before "
                         f"{holds[-1][1]:.4g} s")
    for _, end, level, _ in holds:
        held = rm.period_mean(data["time"], data["amp"], end, PERIOD, AVERAGE)
        if abs(held - level) > 1e-3 * level:
            raise BenchError(f"the source held {held:.4g} V for a level of {level:.4g} V")
    return data, output, cpu


def final_means(data, holds):
    """rssi's mean over the last AVERAGE periods of each hold."""
    return [rm.period_mean(data["time"], data["rssi"], end, PERIOD, AVERAGE)
            for _, end, _, _ in holds]


def sweep_figures(folder, header, netlist, temp, floor_v, vdd):
    levels = staircase(floor_v)
    holds = stair_holds(levels)
    data, _, cpu = transient(folder, "sweep", header, netlist, temp, holds)
    means = final_means(data, holds)
    levels_db = [rm.level_db(level) for level in levels]

    span, first, last, slope, offset = rm.rssi_range(levels_db, means, rm.level_db(floor_v))
    bottom_end = holds[first][1]
    low, high = rm.output_window_pct(means[first:last + 1], vdd)

    values = {
        "range_db":     span,
        "range_low_mv": 1e3 * levels[first],
        "range_top_mv": 1e3 * levels[last],
        "slope_mv_db":  1e3 * slope,
        "intercept_mv": 1e3 * 10 ** (rm.intercept_db(slope, offset) / 20),
        "ripple_db":    rm.ripple_db(data["time"], data["rssi"], bottom_end - AVERAGE * PERIOD,
                                     bottom_end, slope),
        "out_low_pct":  low,
        "out_high_pct": high,
        "sweep_us":     1e6 * holds[-1][1],
        "sweep_cpu_s":  cpu,
    }
    return values, levels, means, (first, last, slope)


def step_slope(holds, finals):
    """Volts per dB of rssi over the levels below TOP_V (3 and 30 mV), from the holds' finals.

    A line is fitted to every such hold's final value against its level in dB, so that the two
    holds at 30 mV (after a step down and after a step up) count alike.
    """
    if len(holds) != len(finals):
        raise BenchError(f"{len(finals)} final values for {len(holds)} holds")
    pairs = [(rm.level_db(level), final) for (_, _, level, _), final in zip(holds, finals)
             if level < TOP_V * (1 - 1e-6)]
    try:
        slope, _ = rm.fit_line([x for x, _ in pairs], [y for _, y in pairs])
    except MeasureError as error:
        raise BenchError(f"step slope: {error}")
    if not slope > 0:
        raise BenchError(f"rssi does not rise from 3 to 30 mV (slope {slope:.4g} V/dB)")
    return slope


def steps_figures(folder, header, netlist, temp):
    """Settling after each 20 dB step, in dB of the step slope, and the worst of them."""
    holds = step_holds()
    data, output, cpu = transient(folder, "steps", header, netlist, temp, holds)
    slope = step_slope(holds, final_means(data, holds))
    errors = rm.settle_errors_db(data["time"], data["rssi"],
                                 [(start, end) for start, end, _, _ in holds[1:]], PERIOD, slope,
                                 SETTLE_DELAY)
    values = {
        "settle_db":        abs(rm.worst(errors)),
        "step_slope_mv_db": 1e3 * slope,
    }
    for (_, _, level, kind), error in zip(holds[1:], errors):
        values[f"settle_{kind}_{1e3 * level:.0f}mv_db"] = error
    values["vin_centre_mv"] = figure("vin_centre_mv", output)
    values["steps_us"] = 1e6 * holds[-1][1]
    values["steps_cpu_s"] = cpu
    return values


# ---- main --------------------------------------------------------------------------------------

def bench():
    folder, header, netlist, vdd, temp = settings()
    header = nominal(header)

    blocks = block_parameters(folder, header, netlist, temp)
    chain = chain_figures(folder, header, netlist, temp)
    sweep, levels, means, (first, last, slope) = sweep_figures(folder, header, netlist, temp,
                                                               chain["floor_v"], vdd)

    parameters = {
        "STAGE_GAIN":    stage_gain(chain["gain_db"]),
        "STAGE_POLE_HZ": stage_pole_hz(chain["bw_hz"]),
    }
    parameters.update({name: value for name, value in blocks.items() if name.isupper()})

    # ---- figures of the transistors ----
    print(f"floor_mv = {1e3 * chain['floor_v']:.6g}")
    for name, value in sweep.items():
        print(f"{name} = {value:.6g}")
    for name in ("vin_centre_mv", "gain_db", "bw_hz", "noise_rms_uv"):
        print(f"{name} = {chain[name]:.6g}")
    for name, value in blocks.items():
        if not name.isupper():
            print(f"{name} = {value:.6g}")
    for name, value in parameters.items():
        print(f"param_{name.lower()} = {value:.6g}")
    for level, mean in zip(levels, means):
        print(f"level {1e3 * level:9.4f} mV peak: rssi {1e3 * mean:8.2f} mV")
    sys.stdout.flush()

    # ---- the model over the same levels ----
    error = model_error(folder / "model", parameters, levels, means, first, last, slope)
    print(f"model_err_db = {error:.6g}")


def model_error(folder, parameters, levels, means, first, last, slope):
    """The model's largest distance from the transistors' rssi over the range, in dB."""
    try:
        model = model_rssi(folder, parameters, levels, DC_ABOVE_V)
    except NotImplementedError as error:
        raise BenchError(f"model: {error}")
    if len(model) != len(levels):
        raise BenchError(f"the model gave {len(model)} values for {len(levels)} levels")
    try:
        return rm.model_error_db(model[first:last + 1], means[first:last + 1], slope)
    except MeasureError as failure:
        raise BenchError(f"model: {failure}")


def steps_bench():
    folder, header, netlist, _, temp = settings()
    for name, value in steps_figures(folder, nominal(header), netlist, temp).items():
        print(f"{name} = {value:.6g}")


def main():
    if sys.argv[1:] not in ([], ["steps"]):
        print("usage: rssi.py [steps]", file=sys.stderr)
        return 2
    try:
        steps_bench() if sys.argv[1:] else bench()
    except (BenchError, MeasureError) as error:
        print(f"rssi: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
