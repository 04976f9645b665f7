#!/usr/bin/env python3
# ==============================================================================================
# model_records.py  long records of the real-number model
# ==============================================================================================
"""Usage: model_records.py BLOCKS OUT [CORNER]

BLOCKS is the out folder of a nominal signoff sim run of the model_params and rssi benches at the
five corners, whose block runs give the model's parameters; OUT is a build folder. Writes
doc/records/duty_vs_level.md, doc/records/calibration.md, doc/records/calibration.png,
doc/records/rssi_vs_level.md and doc/records/rssi_vs_level.png, and exits non-zero when a run
fails or the residual offset's worst or 3 sigma exceeds 0.4 mV (the tables are written then
too). With a CORNER, only that corner is run and the records go to OUT/records.
"""

import concurrent.futures
import math
import pathlib
import random
import re
import statistics
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, high_share, read_table  # noqa: E402
from model import (MODEL_SOURCES, BenchError, figure, stage_gain, stage_pole_hz,  # noqa: E402
                   trim_after_cal, untrimmed_offset)
from model_rssi import PARAMETERS as RSSI_PARAMETERS  # noqa: E402
from model_rssi import model_rssi, parameters_from_figures  # noqa: E402
from model_sim import SimulationError, build, preferred, run, simulate, version  # noqa: E402

CORNERS = ["tt_27C_1v20", "ss_0C_1v08", "ss_85C_1v08", "ff_0C_1v32", "ff_85C_1v32"]
LEVELS_MV = [0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0, 20.0, 50.0]
DRAWS = 1000
SEED = 20261222
OFFSET_SIGMA_MV = 1.0        # untrimmed input offset, see OFFSET_SOURCE
CMP_OFFSET_SIGMA_MV = 2.0    # at the comparator's inputs
LIMIT_MV = 0.4
WORKERS = 3                  # calibration runs at once
RECORDS = ROOT / "doc" / "records"

RSSI_LEVELS_MV = [0.1 * 10 ** (2 * k / 20) for k in range(36)]   # 2 dB steps to 316 mV
RSSI_DC_MV = 0.15            # from the centring input, above the largest residual measured
FIT_MV = (1.0, 200.0)        # levels over which the rssi's line is fitted

OFFSET_SOURCE = ("the whole bench's found codes over its 30 samples lie between 54 and 70, "
                 "untrimmed offsets of about -1.8 to +1.2 mV, and the model bench derives "
                 "-0.33 to -0.20 mV for its two samples at the five corners; a normal spread of "
                 "1.0 mV sigma is drawn")


# ---- inputs ----------------------------------------------------------------------------------

def block_figures(blocks, corner):
    """Chain gain (dB), bandwidth (Hz) and mean trim step (V) that the model_params bench took
    from its nominal block runs at a corner."""
    path = blocks / "spec" / "model_params" / corner / "command.log"
    try:
        text = path.read_text()
    except OSError:
        raise BenchError(f"can't read {path}")
    return (figure("chain_gain_db", text), 1e6 * figure("chain_bw_mhz", text),
            1e-3 * figure("lsb_mv", text))


def rssi_parameters(blocks, corner):
    """The model's rssi parameters at a corner: from the model_params bench's block runs where it
    prints them, else from the figures that the rssi bench printed there."""
    texts = []
    for bench in ("model_params", "rssi"):
        path = blocks / "spec" / bench / corner / "command.log"
        try:
            texts.append(path.read_text())
        except OSError:
            pass
    wanted = [name for name in RSSI_PARAMETERS if name not in ("STAGE_GAIN", "STAGE_POLE_HZ")]
    values = {}
    for name in wanted:
        for text in texts:
            try:
                values.update(parameters_from_figures(text, [name]))
                break
            except BenchError:
                continue
        else:
            raise BenchError(f"no figure gives {name} at {corner} in {blocks}/spec "
                             "(model_params or rssi)")
    return values


def decision_noise(corner, path=ROOT / "doc" / "decision_noise.md"):
    """Window noise (V rms) and filter time constant (ns) of a corner, from the .noise table."""
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise BenchError(f"can't read {path}")
    header = next((line for line in lines if line.startswith("| corner")), None)
    row = next((line for line in lines if line.startswith(f"| {corner} ")), None)
    if header is None or row is None:
        raise BenchError(f"no row for {corner} in {path}")
    names = [cell.strip() for cell in header.strip("|").split("|")]
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    table = dict(zip(names, cells))
    try:
        return 1e-6 * float(table["window (uV rms)"]), float(table["tau (ns)"])
    except (KeyError, ValueError):
        raise BenchError(f"garbled row for {corner} in {path}")


# ---- statistics ------------------------------------------------------------------------------

def worst(values):
    """The value of largest magnitude."""
    if not values:
        raise BenchError("no values")
    return max(values, key=abs)


def three_sigma(values):
    """|mean| + 3 sigma of values (sample standard deviation)."""
    if len(values) < 2:
        raise BenchError("fewer than two values")
    return abs(statistics.fmean(values)) + 3 * statistics.stdev(values)


def line_fit(xs, ys):
    """Least-squares line y = slope x + offset; slope and offset."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise BenchError("a line needs two or more points")
    mean_x, mean_y = statistics.fmean(xs), statistics.fmean(ys)
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise BenchError("a line needs two or more distinct levels")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    return slope, mean_y - slope * mean_x


def rssi_line(levels_mv, rssi_v, low_mv, high_mv):
    """Slope (mV/dB), intercept (mV peak, where the line crosses 0 V) and the largest deviation
    (dB, signed) of a line fitted to rssi against level from low_mv to high_mv."""
    if len(levels_mv) != len(rssi_v):
        raise BenchError(f"{len(levels_mv)} levels but {len(rssi_v)} rssi values")
    points = [(20 * math.log10(level), value) for level, value in zip(levels_mv, rssi_v)
              if low_mv <= level <= high_mv]
    slope, offset = line_fit([x for x, _ in points], [y for _, y in points])
    if not slope > 0:
        raise BenchError("rssi does not rise with the level")
    deviation = worst([(y - slope * x - offset) / slope for x, y in points])
    return 1e3 * slope, 10 ** (-offset / slope / 20), deviation


# ---- model runs ------------------------------------------------------------------------------

def duty_build(folder, gain, pole, step, simulator):
    """The model bench built for a die that restores code 64 with its residual at half a step;
    the command that runs it, the tone's peak given at run time."""
    code = 64
    parameters = {"STAGE_GAIN": gain, "STAGE_POLE_HZ": pole, "TRIM_STEP": step,
                  "FOUND_CODE": code, "INPUT_OFFSET": untrimmed_offset(step / 2, code, step)}
    try:
        return build(folder, "model_tb", [ROOT / source for source in MODEL_SOURCES],
                     parameters, simulator)
    except SimulationError as error:
        raise BenchError(str(error))


def duty_at_level(folder, runner, level):
    """Duty (%) of that die at a tone's peak level (V)."""
    try:
        output = run(folder, runner, [f"+tone_v={level!r}"])
    except SimulationError as error:
        raise BenchError(str(error))
    data = read_table(folder / "model.txt", ["time", "dout_restored", "dout_searched"])
    start, stop = 1e-6 * figure("t_tone_us", output), 1e-6 * figure("t_end_us", output)
    return 100 * high_share(data["time"], data["dout_restored"], 0.5, start, stop)


def calibration_bench(path, gain, pole, step, noise, tau, draws):
    """A testbench of one die a draw, each searching its own code; prints 'code K = N'."""
    lines = ["`timescale 1ns/1ps", "module cal_tb;",
             "  real vdd = 1.2, vss = 0.0, iref = 10.0e-6, inp = 0.4, inn = 0.4;",
             "  logic en = 1'b0, rst_n = 1'b1, clk = 1'b0;",
             f"  logic [6:0] code [{len(draws)}];",
             f"  logic done [{len(draws)}];",
             "  initial #225.0 en = 1'b1;",
             "  initial begin #100.0; repeat (20) begin clk = 1'b1; #250.0 clk = 1'b0; #250.0; "
             "end end"]
    for index, (offset, cmp_offset) in enumerate(draws):
        lines.append(
            f"  siatrim #(.STAGE_GAIN({gain!r}), .STAGE_POLE_HZ({pole!r}), "
            f".INPUT_OFFSET({offset!r}), .TRIM_STEP({step!r}), .FILTER_TAU_NS({tau!r}), "
            f".CMP_OFFSET({cmp_offset!r}), .CMP_NOISE({noise!r}), .NOISE_SEED({index + 1})) "
            f"die{index} (.vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .iref(iref), .en(en), "
            f".rst_n(rst_n), .clk(clk), .load(1'b0), .code_in(7'd0), .dout(), "
            f".done(done[{index}]), .code(code[{index}]), .cmp(), .op(), .on(), .op1(), "
            f".on1(), .vcm(), .rssi());")
    lines += ["  initial begin",
              "    #10200.0;",
              f"    for (int k = 0; k < {len(draws)}; k++)",
              "      $display(\"code %0d = %0d done %0d\", k, code[k], done[k]);",
              "    $finish;",
              "  end",
              "endmodule"]
    path.write_text("\n".join(lines) + "\n")


def calibrate(folder, gain, pole, step, noise, tau, draws):
    """Found code of each draw."""
    folder.mkdir(parents=True, exist_ok=True)
    calibration_bench(folder / "cal_tb.sv", gain, pole, step, noise, tau, draws)

    # Icarus: each die has its own parameters, so Verilator would build a module a die (minutes
    # for 1000), and its $dist_normal draws another noise sequence than the records so far.
    try:
        output = simulate(folder, "cal_tb", [folder / "cal_tb.sv", ROOT / "model/siatrim.sv",
                                             ROOT / "rtl/sar_cal.sv"], {}, "icarus")
    except SimulationError as error:
        raise BenchError(str(error))
    found = {int(k): (int(c), int(d))
             for k, c, d in re.findall(r"^code (\d+) = (\d+) done (\d+)$", output, re.MULTILINE)}
    if sorted(found) != list(range(len(draws))):
        raise BenchError(f"{len(found)} of {len(draws)} codes printed in {folder}")
    if any(done != 1 for _, done in found.values()):
        raise BenchError(f"a search did not finish in {folder}")
    return [found[k][0] for k in range(len(draws))]


def residual(offset, code, step):
    """The model's centring input at a code in operation (its own DC equation)."""
    return -(offset + trim_after_cal(code, step))


# ---- records ---------------------------------------------------------------------------------

def histogram_png(path, residuals_mv):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure_, axes = plt.subplots(figsize=(5, 3), dpi=80)
    bins = [x / 100 for x in range(-40, 41, 2)]
    for corner, values in residuals_mv.items():
        axes.hist(values, bins=bins, histtype="step", label=corner)
    axes.axvline(-LIMIT_MV, color="k", linestyle="--", linewidth=0.8)
    axes.axvline(LIMIT_MV, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("residual offset (mV), model")
    axes.set_ylabel(f"draws of {DRAWS}")
    axes.legend(fontsize=6)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


def rssi_png(path, curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure_, axes = plt.subplots(figsize=(5, 3), dpi=80)
    for corner, values in curves.items():
        axes.semilogx(RSSI_LEVELS_MV, [1e3 * value for value in values], label=corner)
    axes.set_xlabel("input level (mV peak, 2 MHz)")
    axes.set_ylabel("rssi (mV), model")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


# ---- records ---------------------------------------------------------------------------------

def duty_records(records, out, corners, simulator, generated):
    rows, failures = [], []
    for corner, (gain_db, bw_hz, step) in corners.items():
        row = []
        try:
            runner = duty_build(out / "duty" / corner / "build", stage_gain(gain_db),
                                stage_pole_hz(bw_hz), step, simulator)
        except BenchError as error:
            runner = None
            failures.append(f"duty {corner}: {error}")
        for level in LEVELS_MV:
            if runner is None:
                row.append("failed")
                continue
            try:
                duty = duty_at_level(out / "duty" / corner / f"{level:g}mV", runner, 1e-3 * level)
                row.append(f"{duty:.2f}")
            except (BenchError, MeasureError) as error:
                row.append("failed")
                failures.append(f"duty {corner} {level} mV: {error}")
        rows.append(f"| {corner} | {1e3 * step / 2:.3f} | " + " | ".join(row) + " |")
    text = [
        "# Duty cycle against input level", "", generated, "",
        "Each die restores code 64 with its untrimmed offset set so that the residual offset is "
        "exactly half a trim step, the most that rounding leaves. The tone is 2 MHz, and the "
        "duty is taken over four periods, as in the whole-circuit bench.", "",
        "| corner | residual (mV) | " + " | ".join(f"{level:g} mV" for level in LEVELS_MV)
        + " |",
        "|---|---|" + "---|" * len(LEVELS_MV), *rows, ""]
    text += [f"Failed: {failure}" for failure in failures]
    (records / "duty_vs_level.md").write_text("\n".join(text) + "\n")
    return 1 if failures else 0


def calibration_records(records, out, corners, generated):
    status = 0
    rng = random.Random(SEED)
    draws = [(rng.gauss(0, 1e-3 * OFFSET_SIGMA_MV), rng.gauss(0, 1e-3 * CMP_OFFSET_SIGMA_MV))
             for _ in range(DRAWS)]
    rows, residuals_mv = [], {}

    def search(corner):
        gain_db, bw_hz, step = corners[corner]
        noise, tau = decision_noise(corner)
        return calibrate(out / "cal" / corner, stage_gain(gain_db), stage_pole_hz(bw_hz), step,
                         noise, tau, draws), noise, tau

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        searches = {corner: pool.submit(search, corner) for corner in corners}
    for corner in corners:
        step = corners[corner][2]
        try:
            codes, noise, tau = searches[corner].result()
        except BenchError as error:
            rows.append(f"| {corner} | failed: {error} | | | | | | | |")
            status = 1
            continue
        values = [1e3 * residual(offset, code, step) for (offset, _), code in zip(draws, codes)]
        residuals_mv[corner] = values
        big = worst(values)
        spread = three_sigma(values)
        verdict = "met" if abs(big) <= LIMIT_MV and spread <= LIMIT_MV else "missed"
        if verdict == "missed":
            status = 1
        rows.append(f"| {corner} | {1e3 * step:.4f} | {1e6 * noise:.1f} | {tau:.0f} | "
                    f"{statistics.fmean(values):+.4f} | {statistics.stdev(values):.4f} | "
                    f"{big:+.4f} | {spread:.4f} | {verdict} |")
    text = [
        "# Calibration over mismatch draws", "", generated, "",
        f"Each of {DRAWS} draws (seed {SEED}) is one die that runs its own search with the "
        "inputs shorted, then its residual offset is the model's centring input with the found "
        f"code held. Untrimmed offsets: {OFFSET_SOURCE}. The comparator's offset is drawn with "
        f"{CMP_OFFSET_SIGMA_MV:g} mV sigma at its inputs (a third of its 6 mV budget). Decision "
        "noise is the window column of the .noise estimate (doc/decision_noise.md), drawn "
        "afresh at every decision with the die's own seed. The DAC is ideal (no DNL).", "",
        "| corner | step (mV) | decision noise (uV rms) | filter tau (ns) | mean (mV) | "
        "sigma (mV) | worst (mV) | mean + 3 sigma (mV) | against 0.4 mV |",
        "|---|---|---|---|---|---|---|---|---|", *rows, "",
        "The histogram is doc/records/calibration.png."]
    (records / "calibration.md").write_text("\n".join(text) + "\n")
    if residuals_mv:
        histogram_png(records / "calibration.png", residuals_mv)
    return status


def rssi_records(records, out, blocks, corners, simulator, generated):
    parameter_rows, line_rows, curves, failures = [], [], {}, []
    for corner, (gain_db, bw_hz, _) in corners.items():
        try:
            parameters = rssi_parameters(blocks, corner)
            parameters.update(STAGE_GAIN=stage_gain(gain_db), STAGE_POLE_HZ=stage_pole_hz(bw_hz))
            values = model_rssi(out / "rssi" / corner, parameters,
                                [1e-3 * level for level in RSSI_LEVELS_MV], 1e-3 * RSSI_DC_MV,
                                simulator)
            slope, intercept, deviation = rssi_line(RSSI_LEVELS_MV, values, *FIT_MV)
        except BenchError as error:
            failures.append(f"rssi {corner}: {error}")
            continue
        curves[corner] = values
        p = parameters
        parameter_rows.append(
            f"| {corner} | {1e3 * p['STAGE_SWING']:.0f} | {1e6 * p['DET_CURRENT']:.3f} | "
            f"{p['DET_RATIO']:.2f} | {1e3 * p['DET_VT']:.1f} | {1e6 * p['ATT_CURRENT']:.3f} | "
            f"{p['ATT_RATIO']:.2f} | {1e3 * p['ATT_VT']:.1f} | {1e-3 * p['LOAD_OHM']:.1f} | "
            f"{p['LOAD_TAU1_NS']:.0f} | {p['LOAD_TAU2_NS']:.0f} |")
        line_rows.append(f"| {corner} | {slope:.2f} | {intercept:.4f} | {deviation:+.2f} | "
                         f"{1e3 * values[0]:.1f} | {1e3 * values[-1]:.1f} |")
    level_rows = [f"| {level:.3g} | " + " | ".join(f"{1e3 * curves[corner][index]:.1f}"
                                                   for corner in curves) + " |"
                  for index, level in enumerate(RSSI_LEVELS_MV)]
    text = [
        "# Received-signal strength against input level", "", generated, "",
        "Each die restores code 64 with its untrimmed offset set so that the chain is centred "
        f"at zero input, and the input carries a DC of {RSSI_DC_MV:g} mV from that centre with "
        "a 2 MHz tone whose peak steps through the levels below. Each level is held until the "
        "load's two sections have passed all but 1e-4 of its step, and rssi is the mean over "
        "the next four tone periods. The rssi's parameters come from the figures that the rssi "
        "bench printed at the corner from its own nominal block runs, except the stage gain and "
        "pole, which are the chain's as above. They are these.", "",
        "| corner | stage swing (mV) | detector It (uA) | K | VT (mV) | attenuated It (uA) | "
        "K | VT (mV) | load (kohm) | tau 1 (ns) | tau 2 (ns) |",
        "|---|---|---|---|---|---|---|---|---|---|---|", *parameter_rows, "",
        f"A line is fitted to rssi against level in dB over {FIT_MV[0]:g} to {FIT_MV[1]:g} mV "
        "peak. Its intercept is the level at which it crosses 0 V, and its deviation is the "
        "largest distance of a level from it, in dB of input.", "",
        "| corner | slope (mV/dB) | intercept (mV) | worst deviation (dB) | "
        f"rssi at {RSSI_LEVELS_MV[0]:.3g} mV (mV) | rssi at {RSSI_LEVELS_MV[-1]:.3g} mV (mV) |",
        "|---|---|---|---|---|---|", *line_rows, "",
        "The rssi at each level (mV) is given in the following table and plotted in "
        "doc/records/rssi_vs_level.png.", "",
        "| level (mV peak) | " + " | ".join(curves) + " |",
        "|---|" + "---|" * len(curves), *level_rows, ""]
    text += [f"Failed: {failure}" for failure in failures]
    (records / "rssi_vs_level.md").write_text("\n".join(text) + "\n")
    if curves:
        rssi_png(records / "rssi_vs_level.png", curves)
    return 1 if failures else 0


def main():
    if len(sys.argv) not in (3, 4) or (len(sys.argv) == 4 and sys.argv[3] not in CORNERS):
        print(__doc__, file=sys.stderr)
        return 2
    blocks, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    selected = CORNERS if len(sys.argv) == 3 else [sys.argv[3]]
    records = RECORDS if len(sys.argv) == 3 else out / "records"
    records.mkdir(parents=True, exist_ok=True)
    try:
        simulator = preferred()
        names = f"{version(simulator)} for the duty and the rssi, {version('icarus')} for the " \
                "calibration"
        corners = {corner: block_figures(blocks, corner) for corner in selected}
    except (BenchError, SimulationError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    generated = ("Generated by `make model-records` (scripts/model_records.py on the real-number "
                 f"model, model/siatrim.sv, in {names}); do not edit. Every figure comes from the "
                 "model. Each corner's chain gain, bandwidth and mean trim step come from the "
                 "model_params bench's nominal block runs there (chain_ac and model_trim, the "
                 "chain extracted, the other blocks on the schematic).")

    status = duty_records(records, out, corners, simulator, generated)
    status |= rssi_records(records, out, blocks, corners, simulator, generated)
    status |= calibration_records(records, out, corners, generated)
    return status


if __name__ == "__main__":
    sys.exit(main())
