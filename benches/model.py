#!/usr/bin/env python3
# ==============================================================================================
# model.py  the real-number model's duty against the transistors'
# ==============================================================================================
"""A command bench, run once for each corner and mismatch sample.

Block runs at the corner, nominal, give the chain's gain and bandwidth (benches/chain_ac.sp) and
the mean trim step (benches/model_trim.sp). The whole-circuit transient of the sample
(benches/whole.sp, one ngspice session) gives the found code, the residual offset and the duty.
The model restores that code with the untrimmed offset that the residual, the code and the step
imply, and its duty is compared; a second model die runs its own search, whose code is printed
beside the transistors' and compared apart.

With the argument `parameters`, the bench makes the block runs alone and prints the model's
parameters at the corner (the model_params bench).
"""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, high_share, read_table  # noqa: E402
from model_sim import SimulationError, simulate  # noqa: E402

STAGES = 6
MID    = 63.5          # the model's zero-trim code
ROUND  = 0.25          # the rounding cell's share of a step after calibration
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)|error:|Timestep too small|simulation\(s\) aborted"
                    r"|mismatched XSPICE", re.MULTILINE)
MODEL_SOURCES = ["benches/model_tb.sv", "model/siatrim.sv", "rtl/sar_cal.sv"]

# Held at the model's own values: the search here is noiseless and the slicer ideal, so that the
# duty compared follows from the chain alone.
MODEL_FIXED = {
    "STAGE_SWING":   0.38,
    "FILTER_TAU_NS": 200.0,
    "CMP_OFFSET":    0.0,
    "CMP_NOISE":     0.0,
    "SLICER_OFFSET": 0.0,
    "TIME_STEP_NS":  0.1,
}


class BenchError(Exception):
    pass


# ---- printed figures -------------------------------------------------------------------------

def figure(name, text):
    """The number printed last as 'name = number' in text."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not found:
        raise BenchError(f"no figure {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"figure {name} is not a number: {found[-1]}")
    if not math.isfinite(value):
        raise BenchError(f"figure {name} is not finite: {found[-1]}")
    return value


# ---- chain and trim to model parameters ------------------------------------------------------

def stage_gain(chain_gain_db):
    """Gain of one of six equal stages (V/V) from the chain's gain."""
    return 10 ** (chain_gain_db / (20 * STAGES))


def stage_pole_hz(chain_bw_hz):
    """Pole of one of six equal single-pole stages from the chain's -3 dB bandwidth."""
    return chain_bw_hz / math.sqrt(2 ** (1 / STAGES) - 1)


def trim_after_cal(code, step):
    """The model's trim in operation, input-referred, at a code."""
    return step * (code - MID + ROUND)


def untrimmed_offset(residual, code, step):
    """The model's input offset that leaves residual as the centring input at code.

    The centring input is the input that cancels offset and trim together.
    """
    return -residual - trim_after_cal(code, step)


# ---- netlists --------------------------------------------------------------------------------

def expand(path, seen=()):
    """The deck's lines with each .include replaced by the file that it names, .end dropped."""
    path = pathlib.Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}")
    out = []
    for line in lines:
        match = re.match(r"^\.include\s+\"?([^\"\s]+)", line, re.IGNORECASE)
        if match:
            out += expand(path.parent / match.group(1), seen + (path,))
        elif not re.match(r"^\.end\s*$", line, re.IGNORECASE):
            out.append(line)
    return out


def defined_subckts(text):
    return {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", text,
                                                   re.MULTILINE | re.IGNORECASE)}


def drop_subckts(lines, names):
    """lines without the definitions of the subcircuits named (the netlist's own copies win)."""
    out, skipping = [], False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        elif skipping and head == ".ends":
            skipping = False
        elif not skipping:
            out.append(line)
    if skipping:
        raise BenchError("a subcircuit has no .ends")
    return out


def nominal(header):
    """The corner's header with the kit's mismatch sections swapped for the nominal ones."""
    lines = []
    for line in header.splitlines():
        if line.lower().startswith(".lib"):
            line = re.sub(r"_mismatch(\s*)$", r"\1", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


# ---- ngspice ---------------------------------------------------------------------------------

def run_ngspice(folder, name, header, netlist, deck, temp):
    """One ngspice session of deck in folder/name; its log."""
    directory = folder / name
    directory.mkdir(parents=True, exist_ok=True)
    cells = netlist.read_text()
    body = drop_subckts(expand(deck), defined_subckts(cells))

    # The co-simulated logic is named as $ROOT/path; ngspice lowers the case of that path, so
    # the run folder holds a link of a lower-case name and the deck names the link.
    text = "\n".join(body)
    for target in sorted(set(re.findall(r"\$ROOT/([^\"\]\s]+)", text))):
        source = ROOT / target
        if not source.is_file():
            raise BenchError(f"no {target} (make rtl builds it)")
        link = directory / pathlib.Path(target).name.lower()
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(source)
        text = text.replace(f"$ROOT/{target}", f"./{link.name}")

    (directory / "run.sp").write_text(
        f"* Siatrim model bench, {name}\n{header}.include \"{netlist}\"\n{text}\n.end\n")
    with open(directory / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, stdout=log,
                                stderr=subprocess.STDOUT).returncode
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
    return output


# ---- model -----------------------------------------------------------------------------------

def run_model(folder, parameters, simulator="icarus"):
    """The model bench; its printed lines and its tone window's samples."""
    directory = folder / "model"
    try:
        output = simulate(directory, "model_tb", [ROOT / source for source in MODEL_SOURCES],
                          parameters, simulator)
    except SimulationError as error:
        raise BenchError(f"model: {error}")
    return output, directory / "model.txt"


def model_duty(samples_path, output, column):
    data = read_table(samples_path, ["time", "dout_restored", "dout_searched"])
    start = 1e-6 * figure("t_tone_us", output)
    stop = 1e-6 * figure("t_end_us", output)
    return high_share(data["time"], data[column], 0.5, start, stop)


# ---- main ------------------------------------------------------------------------------------

def settings():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no {path}")
    return folder, header.read_text(), netlist, vdd, temp


def block_runs(folder, header, netlist, temp):
    """Chain gain (dB) and bandwidth (MHz) and the mean trim step (mV), nominal at the corner."""
    values = {}
    chain = run_ngspice(folder, "chain_ac", nominal(header), netlist,
                        ROOT / "benches/chain_ac.sp", temp)
    values["chain_gain_db"] = figure("gain_db", chain)
    values["chain_bw_mhz"] = 1e-6 * figure("bw_hz", chain)
    trim = run_ngspice(folder, "trim", nominal(header), netlist,
                       ROOT / "benches/model_trim.sp", temp)
    values["lsb_mv"] = figure("lsb_mv", trim)
    if not values["lsb_mv"] > 0:
        raise BenchError(f"the trim step {values['lsb_mv']} mV is not positive")
    return values


def parameters_bench():
    """The model's parameters at the corner alone, from the block runs."""
    folder, header, netlist, _, temp = settings()
    values = block_runs(folder, header, netlist, temp)
    print(f"param_stage_gain = {stage_gain(values['chain_gain_db']):.6g}")
    print(f"param_stage_pole_mhz = {stage_pole_hz(values['chain_bw_mhz']):.6g}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def bench():
    folder, header, netlist, vdd, temp = settings()

    # ---- block runs at the corner, nominal ----
    values = block_runs(folder, header, netlist, temp)

    # ---- the sample's whole-circuit transient ----
    whole = run_ngspice(folder, "whole", header, netlist, ROOT / "benches/whole.sp", temp)
    code = figure("code", whole)
    if code != round(code) or not 0 <= code <= 127:
        raise BenchError(f"found code {code} is not 0..127")
    values["code"] = code = int(code)
    post = subprocess.run([sys.executable, str(ROOT / "benches/whole_post.py")],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder / "whole")),
                          capture_output=True, text=True)
    (folder / "whole" / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise BenchError(f"whole_post.py: {post.stderr.strip()}")
    values["offset_mv"] = figure("offset_mv", post.stdout)
    values["duty_pct"] = figure("duty_pct", post.stdout)

    # ---- the model with that code and offset ----
    step = 1e-3 * values["lsb_mv"]
    parameters = {
        "STAGE_GAIN":    stage_gain(values["chain_gain_db"]),
        "STAGE_POLE_HZ": stage_pole_hz(1e6 * values["chain_bw_mhz"]),
        "INPUT_OFFSET":  untrimmed_offset(1e-3 * values["offset_mv"], code, step),
        "TRIM_STEP":     step,
        "FOUND_CODE":    code,
        "VDD":           vdd,
    }
    parameters.update(MODEL_FIXED)
    output, samples = run_model(folder, parameters)
    if figure("code_restored", output) != code:
        raise BenchError("the model did not restore the found code")
    if figure("done_model", output) != 1:
        raise BenchError("the model's own search did not finish")
    try:
        values["duty_model_pct"] = 100 * model_duty(samples, output, "dout_restored")
        values["duty_model_search_pct"] = 100 * model_duty(samples, output, "dout_searched")
    except MeasureError as error:
        raise BenchError(f"model duty: {error}")
    values["code_model"] = int(figure("code_model", output))
    values["code_diff"] = values["code_model"] - code
    values["duty_err_pp"] = abs(values["duty_model_pct"] - values["duty_pct"])

    print_figures(parameters, values)


def print_figures(parameters, values):
    """Every model parameter in its reading unit, then the figures."""
    scaled = [("param_stage_gain",       parameters["STAGE_GAIN"],    1),
              ("param_stage_pole_mhz",   parameters["STAGE_POLE_HZ"], 1e-6),
              ("param_input_offset_mv",  parameters["INPUT_OFFSET"],  1e3),
              ("param_trim_step_mv",     parameters["TRIM_STEP"],     1e3),
              ("param_stage_swing_mv",   MODEL_FIXED["STAGE_SWING"],   1e3),
              ("param_filter_tau_ns",    MODEL_FIXED["FILTER_TAU_NS"], 1),
              ("param_cmp_offset_mv",    MODEL_FIXED["CMP_OFFSET"],    1e3),
              ("param_cmp_noise_uv",     MODEL_FIXED["CMP_NOISE"],     1e6),
              ("param_slicer_offset_mv", MODEL_FIXED["SLICER_OFFSET"], 1e3),
              ("param_time_step_ns",     MODEL_FIXED["TIME_STEP_NS"],  1)]
    for name, value, scale in scaled:
        print(f"{name} = {value * scale:.6g}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    if sys.argv[1:] not in ([], ["parameters"]):
        print("usage: model.py [parameters]", file=sys.stderr)
        return 2
    try:
        parameters_bench() if sys.argv[1:] else bench()
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
