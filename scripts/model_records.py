#!/usr/bin/env python3
# ==============================================================================================
# model_records.py  long records of the real-number model
# ==============================================================================================
"""Usage: model_records.py BLOCKS OUT

BLOCKS is the out folder of a nominal signoff sim run of the model bench at the five corners,
whose block runs give the model's parameters; OUT is a build folder. Writes doc/records/duty_vs_level.md, doc/records/calibration.md and
doc/records/calibration.png, and exits non-zero when a run fails or the residual offset's
worst or 3 sigma exceeds 0.4 mV (the tables are written then too).
"""

import concurrent.futures
import math
import pathlib
import random
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, high_share, read_table  # noqa: E402
from model import (BenchError, figure, stage_gain, stage_pole_hz, trim_after_cal,  # noqa: E402
                   untrimmed_offset)

CORNERS = ["tt_27C_1v20", "ss_0C_1v08", "ss_85C_1v08", "ff_0C_1v32", "ff_85C_1v32"]
LEVELS_MV = [0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0, 20.0, 50.0]
DRAWS = 1000
SEED = 20261222
OFFSET_SIGMA_MV = 1.0        # untrimmed input offset, see OFFSET_SOURCE
CMP_OFFSET_SIGMA_MV = 2.0    # at the comparator's inputs
LIMIT_MV = 0.4
WORKERS = 3                  # Icarus runs at once
RECORDS = ROOT / "doc" / "records"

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


# ---- model runs ------------------------------------------------------------------------------

def icarus(folder, sources, overrides=()):
    folder.mkdir(parents=True, exist_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp")]
                           + [f"-P{name}={value!r}" for name, value in overrides]
                           + [str(source) for source in sources],
                           capture_output=True, text=True)
    if build.returncode != 0 or build.stderr.strip():
        raise BenchError(f"iverilog in {folder}: {build.stderr.strip() or 'failed'}")
    run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited {run.returncode} in {folder}")
    return run.stdout


def duty_at_level(folder, gain, pole, step, level):
    """Duty (%) of a die that restores code 64 with its residual at half a step."""
    code = 64
    parameters = [("model_tb.STAGE_GAIN", gain), ("model_tb.STAGE_POLE_HZ", pole),
                  ("model_tb.TRIM_STEP", step), ("model_tb.FOUND_CODE", code),
                  ("model_tb.INPUT_OFFSET", untrimmed_offset(step / 2, code, step)),
                  ("model_tb.TONE_V", level)]
    sources = [ROOT / "benches/model_tb.sv", ROOT / "model/siatrim.sv", ROOT / "rtl/sar_cal.sv"]
    output = icarus(folder, sources, parameters)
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
    output = icarus(folder, [folder / "cal_tb.sv", ROOT / "model/siatrim.sv",
                             ROOT / "rtl/sar_cal.sv"])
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
    for corner in CORNERS:
        axes.hist(residuals_mv[corner], bins=bins, histtype="step", label=corner)
    axes.axvline(-LIMIT_MV, color="k", linestyle="--", linewidth=0.8)
    axes.axvline(LIMIT_MV, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("residual offset (mV), model")
    axes.set_ylabel(f"draws of {DRAWS}")
    axes.legend(fontsize=6)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    blocks, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    RECORDS.mkdir(parents=True, exist_ok=True)
    generated = ("Generated by `make model-records` (scripts/model_records.py on the real-number "
                 "model, model/siatrim.sv); do not edit. Every figure comes from the model. Each "
                 "corner's chain gain, bandwidth and mean trim step come from the model_params bench's "
                 "nominal block runs there (chain_ac and model_trim, the chain extracted, the "
                 "other blocks on the schematic).")
    status = 0

    # ---- duty against input level ----
    try:
        corners = {corner: block_figures(blocks, corner) for corner in CORNERS}
    except BenchError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    duty_rows, failures = [], []
    for corner, (gain_db, bw_hz, step) in corners.items():
        row = []
        for level in LEVELS_MV:
            folder = out / "duty" / corner / f"{level:g}mV"
            try:
                duty = duty_at_level(folder, stage_gain(gain_db), stage_pole_hz(bw_hz), step,
                                     1e-3 * level)
                row.append(f"{duty:.2f}")
            except (BenchError, MeasureError) as error:
                row.append("failed")
                failures.append(f"duty {corner} {level} mV: {error}")
        duty_rows.append(f"| {corner} | {1e3 * step / 2:.3f} | " + " | ".join(row) + " |")
    text = [
        "# Duty cycle against input level", "", generated, "",
        "Each die restores code 64 with its untrimmed offset set so that the residual offset is "
        "exactly half a trim step, the most that rounding leaves. The tone is 2 MHz, and the "
        "duty is taken over four periods, as in the whole-circuit bench.", "",
        "| corner | residual (mV) | " + " | ".join(f"{level:g} mV" for level in LEVELS_MV)
        + " |",
        "|---|---|" + "---|" * len(LEVELS_MV), *duty_rows, ""]
    text += [f"Failed: {failure}" for failure in failures]
    (RECORDS / "duty_vs_level.md").write_text("\n".join(text) + "\n")
    if failures:
        status = 1

    # ---- calibration over mismatch draws ----
    rng = random.Random(SEED)
    draws = [(rng.gauss(0, 1e-3 * OFFSET_SIGMA_MV), rng.gauss(0, 1e-3 * CMP_OFFSET_SIGMA_MV))
             for _ in range(DRAWS)]
    cal_rows, residuals_mv = [], {}

    def search(corner):
        gain_db, bw_hz, step = corners[corner]
        noise, tau = decision_noise(corner)
        return calibrate(out / "cal" / corner, stage_gain(gain_db), stage_pole_hz(bw_hz), step,
                         noise, tau, draws), noise, tau

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        searches = {corner: pool.submit(search, corner) for corner in CORNERS}
    for corner in CORNERS:
        step = corners[corner][2]
        try:
            codes, noise, tau = searches[corner].result()
        except BenchError as error:
            cal_rows.append(f"| {corner} | failed: {error} | | | | | | | |")
            status = 1
            continue
        values = [1e3 * residual(offset, code, step) for (offset, _), code in zip(draws, codes)]
        residuals_mv[corner] = values
        big = worst(values)
        spread = three_sigma(values)
        verdict = "met" if abs(big) <= LIMIT_MV and spread <= LIMIT_MV else "missed"
        if verdict == "missed":
            status = 1
        cal_rows.append(f"| {corner} | {1e3 * step:.4f} | {1e6 * noise:.1f} | {tau:.0f} | "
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
        "|---|---|---|---|---|---|---|---|---|", *cal_rows, "",
        "The histogram is doc/records/calibration.png."]
    (RECORDS / "calibration.md").write_text("\n".join(text) + "\n")
    if residuals_mv:
        histogram_png(RECORDS / "calibration.png", residuals_mv)
    return status


if __name__ == "__main__":
    sys.exit(main())
