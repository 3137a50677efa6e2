"""Merge the parallel fingers of an extracted netlist into one device each.

Magic lists every finger of a multi-finger MOS as a device of its own, which multiplies the devices that a
transient evaluates (350 in place of 29 in the stage-1 OTA). Fingers with the same gate, bulk, model and
length between the same two nets are one device with the summed width, ng equal to their count, and the
summed junction areas and perimeters. A dummy with all four terminals on one net carries no current and holds
no charge between two nodes, so it is left out. Wiring capacitances and every other line pass through unchanged.

With the cell's schematic given, a device whose model and nets match exactly one schematic device, and no
other extracted device, takes that device's name, so that a testbench can reach it as in the schematic.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZE = re.compile(r"^(?P<value>[-+0-9.eE]+)(?P<unit>[a-zA-Z]*)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def number(text, where):
    found = SIZE.match(text)
    unit = found.group("unit").lower() if found else None
    if not found or unit not in SCALE:
        raise NetlistError(f"{where}: '{text}' is not a size")
    return float(found.group("value")) * SCALE[unit]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line, number_of_line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    where = f"line {number_of_line}"
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{where}: '{field}' is not name=value")
        name, value = field.split("=", 1)
        parameters[name.lower()] = value
    for name in ("w", "l"):
        if name not in parameters:
            raise NetlistError(f"{where}: the device has no {name}")
    if "ng" in parameters and parameters["ng"] not in ("1",):
        raise NetlistError(f"{where}: the device already has ng={parameters['ng']}")
    return {"name": fields[0], "drain": fields[1], "gate": fields[2], "source": fields[3], "bulk": fields[4],
            "model": fields[5], "parameters": parameters, "where": where}


def merge(text):
    lines = joined_lines(text)
    groups = {}
    order = []
    for index, line in enumerate(lines, start=1):
        device = parse_device(line, index) if line[:1] in "xX" else None
        if device is None:
            order.append(line)
            continue
        if len({device["drain"], device["gate"], device["source"], device["bulk"]}) == 1:
            continue
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (device["gate"], device["bulk"], device["model"], device["parameters"]["l"]) + ends
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)

    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        drain, source = first["drain"], first["source"]
        totals = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger in fingers:
            values = {name: number(finger["parameters"].get(name, "0"), finger["where"]) for name in totals}
            if finger["drain"] != drain:
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            for name in totals:
                totals[name] += values[name]
        rest = {name: value for name, value in first["parameters"].items() if name not in totals and name not in ("ng", "l")}
        sizes = f"w={totals['w']:.6g} l={first['parameters']['l']} ng={len(fingers)} ad={totals['ad']:.6g} " \
                f"as={totals['as']:.6g} pd={totals['pd']:.6g} ps={totals['ps']:.6g}"
        extra = " ".join(f"{name}={value}" for name, value in rest.items())
        merged.append(f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} {first['model']} {sizes}"
                      + (f" {extra}" if extra else ""))
    return "\n".join(merged) + "\n"


def signature(fields):
    """Model and nets of a device line, drain and source unordered, or None for other lines."""
    if len(fields) < 4 or fields[0][:1] not in "xX":
        return None
    if len(fields) >= 6 and fields[5] in MOS_MODELS:
        return (fields[5], fields[2], fields[4], frozenset((fields[1], fields[3])))
    if fields[3] == "cap_cmim":
        return ("cap_cmim", fields[1], fields[2])
    return None


def schematic_names(merged, schematic):
    """Rename devices that match exactly one device of the schematic and are matched by no other."""
    wanted = {}
    for line in joined_lines(schematic):
        found = signature(line.split())
        if found:
            wanted.setdefault(found, []).append(line.split()[0])
    lines = merged.splitlines()
    found = {}
    for index, line in enumerate(lines):
        key = signature(line.split())
        if key:
            found.setdefault(key, []).append(index)
    taken = {line.split()[0].lower() for line in lines if line[:1] in "xX"}
    for key, indices in found.items():
        names = wanted.get(key, [])
        if len(indices) == 1 and len(names) == 1 and names[0].lower() not in taken:
            fields = lines[indices[0]].split()
            taken.discard(fields[0].lower())
            taken.add(names[0].lower())
            lines[indices[0]] = " ".join([names[0]] + fields[1:])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--schematic", type=Path, help="the cell's SPICE file, whose device names are taken over")
    arguments = parser.parse_args(argv)
    if not arguments.source.is_file():
        raise SystemExit(f"merge_fingers: {arguments.source}: file not found")
    try:
        text = merge(arguments.source.read_text())
        if arguments.schematic:
            if not arguments.schematic.is_file():
                raise SystemExit(f"merge_fingers: {arguments.schematic}: file not found")
            text = schematic_names(text, arguments.schematic.read_text())
    except NetlistError as error:
        raise SystemExit(f"merge_fingers: {arguments.source}: {error}")
    if ".subckt" not in text.lower() or ".ends" not in text.lower():
        raise SystemExit(f"merge_fingers: {arguments.source}: no subcircuit")
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text("* generated by scripts/merge_fingers.py from " + arguments.source.name + "\n" + text)


if __name__ == "__main__":
    sys.exit(main())
