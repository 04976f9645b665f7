#!/usr/bin/env python3
# ==============================================================================================
# merge_parallel.py  extracted netlist with parallel fingers merged
# ==============================================================================================
# Usage: python3 scripts/merge_parallel.py EXTRACTED.spice MERGED.spice
#
# Magic extracts every finger of a drawn device as a transistor of its own; the trim DAC's 453
# units and the kick's 256 fingers then cost the simulator a model evaluation each. Fingers of one
# model, length and finger width between the same gate, bulk and pair of source and drain nets
# become one device. Every capacitor and every net is kept as extracted.
#
# A group becomes m copies of its mean finger, which keeps the junctions exactly: with ng the
# kit's PSP counts a given drain area's gate edge once, not once a finger, and a 4-finger device
# lost 10 % of its drain capacitance. m also shares one width draw among the copies, so a group
# of long units (l of 10 um or more, where the 4 nm width mismatch is as large as the threshold's)
# becomes ng fingers instead, as the schematic writes it; their junctions are a femtofarad against
# the tens on their drain lanes.
import re
import sys

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
LONG_UNIT = 10e-6
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_device(line):
    """(name, nets, model, params) of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "xX" or not MOS_MODEL.match(fields[5]):
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError(f"unparsed field {field!r} in: {line.strip()}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"no {key} in: {line.strip()}")
    return fields[0], fields[1:5], fields[5], params


def merge(lines):
    """The netlist's lines with each group of parallel fingers as one device."""
    groups = {}
    order = []
    out = []
    for line in lines:
        if line.startswith("+"):
            raise ValueError("continuation lines are not expected in an extracted netlist")
        device = parse_device(line)
        if device is None:
            out.append(("line", line))
            continue
        name, (drain, gate, source, bulk), model, params = device
        fingers = 1
        if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            raise ValueError(f"a finger with ng or m: {line.strip()}")
        finger_w = value(params["w"])
        rest = tuple(sorted((k, v) for k, v in params.items()
                            if k not in ("w", "ng", "m", "ad", "as", "pd", "ps")))
        key = (model, gate, bulk, tuple(sorted((drain, source))), round(finger_w * 1e12),
               value(params["l"]), rest)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate,
                           "bulk": bulk, "model": model, "rest": rest, "w": 0.0, "ng": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "l": params["l"]}
            order.append(key)
            out.append(("device", key))
        group = groups[key]
        swapped = drain != group["drain"]
        group["w"] += value(params["w"])
        group["ng"] += fingers
        for own, other in (("ad", "as"), ("pd", "ps")):
            group[other if swapped else own] += value(params.get(own, "0"))
            group[own if swapped else other] += value(params.get(other, "0"))
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        g = groups[item]
        extra = "".join(f" {k}={v}" for k, v in g["rest"] if k != "l")
        head = f"{g['name']} {g['drain']} {g['gate']} {g['source']} {g['bulk']} {g['model']}"
        if value(g["l"]) >= LONG_UNIT or g["ng"] == 1:
            text.append(f"{head} ad={g['ad']:.6g} pd={g['pd']:.6g} as={g['as']:.6g}"
                        f" ps={g['ps']:.6g} w={g['w']:.6g} l={g['l']} ng={g['ng']}{extra}\n")
        else:
            copies = g["ng"]
            text.append(f"{head} ad={g['ad'] / copies:.6g} pd={g['pd'] / copies:.6g}"
                        f" as={g['as'] / copies:.6g} ps={g['ps'] / copies:.6g}"
                        f" w={g['w'] / copies:.6g} l={g['l']} m={copies}{extra}\n")
    return text, len(order)


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_parallel: no .subckt in {source}")
    devices = sum(1 for line in lines if parse_device(line))
    if devices == 0:
        sys.exit(f"merge_parallel: no transistor in {source}")
    text, merged = merge(lines)
    with open(target, "w") as handle:
        handle.write(f"* {target}: written by scripts/merge_parallel.py from {source}\n")
        handle.writelines(text)
    print(f"merge_parallel: {devices} transistors in {source}, {merged} after merging")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED.spice MERGED.spice")
    main(sys.argv[1], sys.argv[2])
