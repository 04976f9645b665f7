#!/usr/bin/env python3
# ==============================================================================================
# run.py  block benches at the crossing corners
# ==============================================================================================
"""Runs each block's shortest bench at the crossing corners and writes doc/crossings.md.

Usage: python3 benches/crossings/run.py [-j N]   (from the project root, after make all)
"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = "benches/crossings/crossings.toml"
BUILD = ROOT / "build" / "crossings"
TABLE = ROOT / "doc" / "crossings.md"

# ---- corners ---------------------------------------------------------------------------------
# name: (process, temperature, vdd, res and cap)
CORNERS = {
    "ss_0C_1v08":        ("ss", 0,  1.08, "wcs"),
    "ff_85C_1v08":       ("ff", 85, 1.08, "bcs"),
    "ff_85C_1v32_rcwcs": ("ff", 85, 1.32, "wcs"),
    "ss_85C_1v08_rcbcs": ("ss", 85, 1.08, "bcs"),
}

# ---- benches and the figures judged ----------------------------------------------------------
# Signoff benches are judged by their rows; cell benches by the block budgets below. cmp_sa's
# release must come after the chain's overload recovery (15 ns) and leave the filter a window of
# at least 210 ns before the decision (40 ns).
SIGNOFF_BENCHES = ["chain_ac", "chain_op", "trim", "filter_memory", "first_decision", "kick_step"]

CELL_BUDGETS = {
    "lim_bias_tb": {"max_spread_pct": (None, 5.0)},
    "in_sw_tb":    {"series_ron_max_ohm": (None, 2000.0)},
    "cmp_sa_tb":   {"decision_delay_ns": (None, 50.0), "wrong_or_missing": (None, 0.0),
                    "release_delay_ns": (15.0, 40.0)},
    "slicer_tb":   {"duty_error_pp": (-1.0, 1.0), "supply_current_uA": (None, 20.0)},
}

FIGURE = re.compile(r"\b([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
ROW = re.compile(r"^row ([^,\s]+), (met|missed)[^:]*: ([-+0-9.eE]+)")
UNMEASURED = re.compile(r"^row ([^,\s]+), not measured")


def model_block(corner):
    process, temp, vdd, rc = CORNERS[corner]
    lib = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        f".lib {lib}/cornerMOSlv.lib mos_{process}",
        f".lib {lib}/cornerRES.lib res_{rc}",
        f".lib {lib}/cornerCAP.lib cap_{rc}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def run_cell(bench, corner):
    """One cell bench with its model block replaced; returns (status, figures, log path)."""
    folder = BUILD / corner / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "benches" / "cells" / f"{bench}.sp").read_text()
    begin, end = text.find("* models begin"), text.find("* models end")
    if begin < 0 or end < 0:
        return "no model block", {}, None
    text = text[:begin] + "* models begin\n" + model_block(corner) + "\n" + text[end:]
    text = text.replace("../../build/", f"{ROOT}/build/")
    (folder / f"{bench}.sp").write_text(text)
    (folder / ".spiceinit").write_text((ROOT / "benches" / "cells" / ".spiceinit").read_text())
    log = folder / f"{bench}.log"
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", f"{bench}.sp"], cwd=folder, stdout=out,
                               stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    if code != 0 or re.search(r"^Error|Error:|Simulation interrupted|aborted", body, re.M):
        return f"ngspice failed (exit {code})", {}, log
    figures = {}
    for line in body.splitlines():
        for name, value in FIGURE.findall(line):
            figures.setdefault(name, []).append(float(value))
    return "ran", figures, log


def run_signoff(bench, corner):
    out = BUILD / corner / "signoff" / bench
    log = BUILD / corner / "signoff" / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        code = subprocess.call(["signoff", "sim", CONFIG, bench, "--corner", corner,
                                "--out", str(out), "-j", "1"], cwd=ROOT, stdout=handle,
                               stderr=subprocess.STDOUT)
    rows = []
    for line in log.read_text(errors="replace").splitlines():
        match = ROW.match(line)
        if match:
            rows.append((match.group(1), match.group(2), float(match.group(3))))
        elif UNMEASURED.match(line):
            rows.append((UNMEASURED.match(line).group(1), "missed", float("nan")))
    status = "ran" if code == 0 and rows else f"failed (exit {code}, {len(rows)} rows)"
    return status, rows, log


def judge_cell(bench, status, figures):
    """Rows of (figure, value, bound, verdict) for one cell bench."""
    lines = []
    if status != "ran":
        return [("run", status, "", "FAILED")]
    for name, (low, high) in CELL_BUDGETS[bench].items():
        if name not in figures:
            lines.append((name, "not printed", "", "FAILED"))
            continue
        values = figures[name]
        worst = max(values, key=lambda v: max((low - v) if low is not None else -1e99,
                                              (v - high) if high is not None else -1e99))
        ok = (low is None or worst >= low) and (high is None or worst <= high)
        bound = f"{'' if low is None else low} .. {'' if high is None else high}"
        lines.append((name, f"{worst:.4g}", bound, "met" if ok else "MISSED"))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()
    os.environ.setdefault("HOME", str(BUILD / "home"))

    jobs = [("cell", b, c) for c in CORNERS for b in CELL_BUDGETS]
    jobs += [("signoff", b, c) for c in CORNERS for b in SIGNOFF_BENCHES]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.j) as pool:
        futures = {pool.submit(run_cell if kind == "cell" else run_signoff, b, c): (kind, b, c)
                   for kind, b, c in jobs}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()

    lines = ["# Crossing corners",
             "",
             "Generated by benches/crossings/run.py (`make crossings`); do not edit. Schematic",
             "blocks with the drawn chain extracted, nominal (no mismatch). Each block's shortest",
             "bench at corners outside the locked five (ss_0C_1v08 is locked, but its cell benches",
             "run only here):",
             "slow devices cold at low supply, fast devices hot at low supply, and the passives",
             "against the transistors (fast devices with worst-case resistors and capacitors, slow",
             "devices with best-case ones). Cell benches are judged against their block budgets,",
             "signoff benches by their rows.",
             "",
             "| corner | bench | figure | value | bound | verdict |",
             "|---|---|---|---|---|---|"]
    failures = 0
    for corner in CORNERS:
        for bench in CELL_BUDGETS:
            status, figures, _ = results[("cell", bench, corner)]
            for name, value, bound, verdict in judge_cell(bench, status, figures):
                failures += verdict != "met"
                lines.append(f"| {corner} | {bench} | {name} | {value} | {bound} | {verdict} |")
        for bench in SIGNOFF_BENCHES:
            status, rows, _ = results[("signoff", bench, corner)]
            if status != "ran":
                failures += 1
                lines.append(f"| {corner} | {bench} | run | {status} | | FAILED |")
            for name, verdict, value in rows:
                failures += verdict != "met"
                lines.append(f"| {corner} | {bench} | {name} | {value:.4g} | row | "
                             f"{'met' if verdict == 'met' else 'MISSED'} |")
    lines += ["", f"Items not met: {failures}.", ""]
    TABLE.write_text("\n".join(lines))
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
