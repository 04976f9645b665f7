#!/usr/bin/env python3
# ==============================================================================================
# chain_op.py  headroom of the chain's pairs and tails
# ==============================================================================================
"""Operating point of the six stages at zero input, trim DAC at mid code.

A command bench: the chain may come as the schematic (stages as subcircuits) or extracted (flat,
devices numbered), so the devices are found by their nets in $SIGNOFF_NETLIST. A pair or tail
device is a PMOS whose source or drain is a stage's common source (a net named cs, or ending in
_cs) and whose source and drain differ; the dummies, drawn wholly on cs, drop out. The stage-1
pair is the devices whose gate is the chain's input ip and whose drain is on1; the bleed-share
finger on ip, which drains into the bleed reference, is judged for headroom but is not the pair.

Prints sat_margin_mv (least |Vds| - |Vdsat|, PSP's own saturation voltage), the device that sets
it, and gm1_us, id1_ua and gm_id_pair1 of the stage-1 pair side on ip.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "fixture_chain.inc"
CHAIN = "lim_chain"
PMOS = "sg13_lv_pmos"
DEVICES = ("sg13_lv_pmos", "sg13_lv_nmos")
COMMON_SOURCE = re.compile(r"(^|[._])cs$")


class NetlistError(Exception):
    pass


# ---- netlist ---------------------------------------------------------------------------------

def read_subckts(text):
    """Subcircuits of a SPICE text: name -> (ports, instance lines), continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if "$" in raw else raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"unexpected .subckt line: {line}")
            current = words[1].lower()
            subckts[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and head.startswith("x"):
            subckts[current][1].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subckts


def flatten(subckts, name, path, nets):
    """Yield (device path, model, drain, gate, source) for every kit MOS below subckt name."""
    ports, body = subckts[name]
    for words in body:
        args = [w.lower() for w in words[1:] if "=" not in w]
        if not args:
            raise NetlistError(f"instance without nets in {name}: {' '.join(words)}")
        model, pins = args[-1], args[:-1]
        instance = path + [words[0].lower()]

        def net(local):
            return nets.get(local, ".".join(path + [local]) if path else local)

        if model in DEVICES:
            if len(pins) != 4:
                raise NetlistError(f"{words[0]} in {name} has {len(pins)} nets, not 4")
            yield ".".join(instance), model, net(pins[0]), net(pins[1]), net(pins[2])
        elif model in subckts:
            inner_ports = subckts[model][0]
            if len(pins) != len(inner_ports):
                raise NetlistError(f"{words[0]} in {name}: {len(pins)} nets for {model}'s "
                                   f"{len(inner_ports)} ports")
            yield from flatten(subckts, model, instance,
                               {p: net(q) for p, q in zip(inner_ports, pins)})


def chain_devices(text, instance="xchain"):
    """Pair and tail devices of the chain, and the stage-1 pair side on ip, as ngspice paths."""
    subckts = read_subckts(text)
    if CHAIN not in subckts:
        raise NetlistError(f"no subcircuit {CHAIN} in the netlist")
    ports = subckts[CHAIN][0]
    selected, pair1 = [], []
    for path, model, drain, gate, source in flatten(subckts, CHAIN, [], {p: p for p in ports}):
        if model != PMOS or drain == source:
            continue
        local = [n.split(".")[-1] for n in (drain, source)]
        if not any(COMMON_SOURCE.search(n) for n in local):
            continue
        device = f"n.{instance}.{path}.n{model}"
        selected.append(device)
        if gate == "ip" and "on1" in (drain, source):
            pair1.append(device)
    if not selected:
        raise NetlistError("no pair or tail device found in the chain")
    if not pair1:
        raise NetlistError("no stage-1 pair device on ip found in the chain")
    return selected, pair1


# ---- figures ---------------------------------------------------------------------------------

LINE = re.compile(r"^dev (\S+) vds ([-+0-9.eE]+) vdss ([-+0-9.eE]+) gm ([-+0-9.eE]+) "
                  r"ids ([-+0-9.eE]+)\s*$")


def figures(log, selected, pair1):
    """Headroom and the stage-1 pair's figures from the deck's 'dev' lines."""
    values = {}
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if match:
            values[match.group(1)] = [float(v) for v in match.groups()[1:]]
    missing = [d for d in selected if d not in values]
    if missing:
        raise NetlistError(f"no operating point printed for {len(missing)} devices, "
                           f"first {missing[0]}")
    margins = {d: abs(values[d][0]) - abs(values[d][1]) for d in selected}
    worst = min(margins, key=margins.get)
    gm = sum(values[d][2] for d in pair1)
    ids = sum(abs(values[d][3]) for d in pair1)
    if ids <= 0:
        raise NetlistError("the stage-1 pair carries no current")
    return {"sat_margin_mv": 1e3 * margins[worst], "worst": worst,
            "gm1_us": 1e6 * gm, "id1_ua": 1e6 * ids, "gm_id_pair1": gm / ids}


def deck(header, cells, selected):
    lines = ["* Siatrim chain operating-point bench (written by benches/chain_op.py)",
             f'.include "{header}"', f'.include "{cells}"', f'.include "{FIXTURE}"',
             ".control", "set noaskquit", "op"]
    for device in selected:
        lines += [f"let vds = @{device}[vds]", f"let vdss = @{device}[vdss]",
                  f"let gm = @{device}[gm]", f"let ids = @{device}[ids]",
                  f'echo "dev {device} vds $&vds vdss $&vdss gm $&gm ids $&ids"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as missing:
        sys.exit(f"chain_op: {missing.args[0]} is not set")
    try:
        selected, pair1 = chain_devices(cells.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"chain_op: {error}")

    (folder / "chain_op.sp").write_text(deck(header, cells, selected))
    with open(folder / "run.log", "w") as out:
        status = subprocess.call(["ngspice", "-b", "chain_op.sp"], cwd=folder, stdout=out,
                                 stderr=subprocess.STDOUT)
    log = (folder / "run.log").read_text(errors="replace")
    if status != 0 or re.search(r"^\s*(Error|ERROR|Fatal)|simulation\(s\) aborted", log, re.M):
        sys.exit(f"chain_op: ngspice failed (exit {status}); see {folder / 'run.log'}")
    try:
        result = figures(log, selected, pair1)
    except NetlistError as error:
        sys.exit(f"chain_op: {error}")

    print(f"devices judged: {len(selected)} (pair and tail), stage-1 pair side: {len(pair1)}")
    print(f"least margin: {result['worst']}")
    for name in ("sat_margin_mv", "gm1_us", "id1_ua", "gm_id_pair1"):
        print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    main()
