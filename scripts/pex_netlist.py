#!/usr/bin/env python3
"""Simulation netlist of a drawn cell from Magic's flat extraction.

Magic writes every finger as a device of its own, which multiplies the device count of the OTA by
forty. Fingers that share their nets, model, length and finger width become one device with the
summed width, nf and summed junction areas, as the schematic writes it. Capacitors and resistors
stay one per drawn unit, so that each keeps its own mismatch draw.
"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

USAGE = "usage: pex_netlist.py CELL RAW.spice SCHEMATIC.spice OUTPUT.spice"
AREAS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unreadable number '{text}'")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def schematic_ports(path, cell):
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise NetlistError(f"{path}: no subcircuit {cell}")


def parse_device(line):
    words = line.split()
    params = OrderedDict()
    nodes = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = number(value)
        else:
            nodes.append(word)
    if len(nodes) < 3:
        raise NetlistError(f"unreadable device '{line}'")
    return words[0], nodes[:-1], nodes[-1], params


def merge(lines):
    """Group the MOS fingers and keep every other element as it is."""
    groups = OrderedDict()
    others = []
    for line in lines:
        kind = line[0].upper()
        if kind == "C":
            words = line.split()
            if len(words) != 4:
                raise NetlistError(f"unreadable capacitor '{line}'")
            others.append(f"{words[0]} {words[1]} {words[2]} {number(words[3]):.6g}")
        elif kind == "X":
            name, nodes, model, params = parse_device(line)
            if "fet" not in model:
                others.append(line)
                continue
            if len(nodes) != 4 or not {"w", "l"} <= set(params):
                raise NetlistError(f"unreadable transistor '{line}'")
            drain, gate, source, body = nodes
            first, second = sorted((drain, source))
            key = (first, gate, second, body, model, params["l"], params["w"])
            group = groups.setdefault(key, {"fingers": 0, "area": {first: [0.0, 0.0], second: [0.0, 0.0]}})
            group["fingers"] += 1
            for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                group["area"][terminal][0] += params.get(area, 0.0)
                group["area"][terminal][1] += params.get(perimeter, 0.0)
        elif line.lower().startswith((".subckt", ".ends", ".end")):
            continue
        else:
            raise NetlistError(f"unexpected line '{line}'")
    if not groups:
        raise NetlistError("no transistors")
    devices = []
    for index, (key, group) in enumerate(groups.items()):
        first, gate, second, body, model, length, width = key
        fingers = group["fingers"]
        if first == second:
            drain_area = source_area = [a / 2 for a in group["area"][first]]
        else:
            drain_area, source_area = group["area"][first], group["area"][second]
        devices.append(
            f"XM{index} {first} {gate} {second} {body} {model} w={width * fingers:.6g} l={length:.6g} "
            f"nf={fingers} ad={drain_area[0]:.6g} pd={drain_area[1]:.6g} as={source_area[0]:.6g} "
            f"ps={source_area[1]:.6g}")
    return devices, others


def write(cell, raw, schematic, output):
    lines = logical_lines(raw)
    ports = schematic_ports(schematic, cell)
    devices, others = merge(lines)
    nodes = {word for line in devices + others for word in line.split()[1:] if "=" not in word}
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise NetlistError(f"ports {', '.join(missing)} are on no device of the extraction")
    text = [f"* {cell}, extracted by Magic with capacitance, fingers merged by {Path(__file__).name}",
            f".subckt {cell} {' '.join(ports)}", *devices, *others, f".ends {cell}", ""]
    Path(output).write_text("\n".join(text))
    return len(devices), len(others)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        devices, others = write(*argv)
    except (NetlistError, OSError) as error:
        print(f"pex_netlist: {error}", file=sys.stderr)
        return 1
    print(f"pex_netlist: {argv[0]}: {devices} transistors and {others} other elements")
    return 0


if __name__ == "__main__":
    sys.exit(main())
