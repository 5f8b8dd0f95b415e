#!/usr/bin/env python3
"""Merge parallel unit transistors of an extracted netlist into multi-finger devices.

    python3 tools/merge_parallel.py EXTRACTED.spice MERGED.spice

Magic writes each finger of a drawn array as its own instance (M2 of the core becomes 20
instances of 8 um / 2 um). Instances with the same model, length and finger width on the same
gate and bulk, with the same two diffusion nets in either order, become one instance with the
summed width, finger count, junction areas and perimeters, as the schematic writes them.
A dummy with all four terminals on one net is dropped, as LVS drops it: Magic books the whole
diffusion of its net on it, tie strips included (up to 480 um2 and 2.3 mm of perimeter here),
and that junction, although it has no voltage across it, took the kit's PSP103 to NaN in the
operating point at ss, -40 C and 1.32 V. Every other line is copied unchanged.
"""

import re
import sys
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def parse_device(line):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"short device line: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"unreadable parameter {item!r} in: {line}")
        key, text = item.split("=", 1)
        params[key] = text
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise NetlistError(f"no {key} in: {line}")
    fingers = int(params.get("ng", "1"))
    numbers = {key: value(params[key]) for key in ("w", "ad", "as", "pd", "ps")}

    # diffusion nets in a fixed order; the areas follow their nets
    if drain > source:
        drain, source = source, drain
        numbers["ad"], numbers["as"] = numbers["as"], numbers["ad"]
        numbers["pd"], numbers["ps"] = numbers["ps"], numbers["pd"]
    key = (model, drain, gate, source, bulk, params["l"], round(numbers["w"] / fingers, 12))
    extra = {k: v for k, v in params.items() if k not in ("w", "l", "ng", "ad", "as", "pd", "ps")}
    return name, key, fingers, numbers, extra


def merge(lines):
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt")
    groups = {}
    output = []
    dummies = 0
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and line[:1] in "Xx" and fields[5] in MODELS:
            name, key, fingers, numbers, extra = parse_device(line)
            if len(set(fields[1:5])) == 1:
                dummies += fingers
                continue
            if key not in groups:
                groups[key] = {"name": name, "ng": 0, "extra": extra,
                               "sums": dict.fromkeys(numbers, 0.0)}
                output.append(key)
            group = groups[key]
            group["ng"] += fingers
            for item, number in numbers.items():
                group["sums"][item] += number
        elif line[:1] in "Mm":
            raise NetlistError(f"bare MOS element, not a kit subcircuit: {line}")
        else:
            output.append(line)
    if not groups:
        raise NetlistError("no transistors of the kit")

    merged = []
    for entry in output:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        model, drain, gate, source, bulk, length, _ = entry
        group = groups[entry]
        sums = group["sums"]
        text = (f"{group['name']} {drain} {gate} {source} {bulk} {model} w={sums['w']:.6g} l={length} "
                f"ng={group['ng']} ad={sums['ad']:.6g} as={sums['as']:.6g} "
                f"pd={sums['pd']:.6g} ps={sums['ps']:.6g}")
        text += "".join(f" {key}={item}" for key, item in group["extra"].items())
        merged.append(text)
    return merged, sum(group["ng"] for group in groups.values()), len(groups), dummies


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED.spice MERGED.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        lines = source.read_text().splitlines()
        merged, fingers, devices, dummies = merge(lines)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        sys.exit(f"merge_parallel: {source}: {error}")
    target.write_text("* Parallel fingers merged by tools/merge_parallel.py\n" + "\n".join(merged) + "\n")
    print(f"{target}: {fingers} fingers as {devices} devices, {dummies} shorted dummy fingers dropped")


if __name__ == "__main__":
    main()
