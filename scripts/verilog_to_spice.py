#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

POWER_NETS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
SUPPLY_PORTS = ["vdd", "vss"]
TIE_CELL = "sky130_fd_sc_hd__conb_1"
TIE_PINS = {"1": "HI", "0": "LO"}
USAGE = "usage: verilog_to_spice.py NETLIST.json CELLS.spice CELLS.lib OUTPUT.spice"

# The kit's cells carry no junction areas. Each drain and source gets the area and perimeter of a
# single-finger diffusion 0.29 um long, the rule of the kit's xschem symbols. Sizes are in um, as the
# kit's models take them (its cells write 0.42 um as 420000u), and a width under 1e-3 is taken as metres.
DIFFUSION_LENGTH = 0.29
MOS_MODEL = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+", re.I)
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
SCALES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}


class NetlistError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match[1]) * SCALES[match[2]]


# CELL LIBRARY
def read_library(spice_path):
    """Return {cell name: (pins, body lines)} from the .subckt blocks of a SPICE library."""
    cells = {}
    lines = []
    for line in Path(spice_path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    name = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = ([w for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(" ".join(words))
    return cells


def with_junctions(line):
    """A MOS line of a kit cell with the junction areas of one finger added; other lines as they are."""
    words = line.split()
    if len(words) < 6 or not MOS_MODEL.fullmatch(words[5]):
        return line
    values = {w.split("=", 1)[0].lower(): w.split("=", 1)[1] for w in words[6:] if "=" in w}
    if any(key in values for key in JUNCTION_KEYS):
        return line
    if "w" not in values:
        raise NetlistError(f"device {words[0]} has no width")
    width = spice_number(values["w"])
    if width < 1e-3:
        width *= 1e6
    if width <= 0:
        raise NetlistError(f"device {words[0]} has width {values['w']}")
    area = width * DIFFUSION_LENGTH
    perimeter = 2 * (width + DIFFUSION_LENGTH)
    return f"{line} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def local_name(module_name, cell):
    return f"{module_name}__{cell.split('__', 1)[-1]}"


def cell_definitions(module_name, used, library):
    """Copies of the used kit cells, and of any cell they hold, renamed and with junction areas."""
    names = {}
    pending = list(used)
    while pending:
        cell = pending.pop(0)
        if cell in names:
            continue
        names[cell] = local_name(module_name, cell)
        for line in library[cell][1]:
            inner = line.split()
            if inner[0][0] in "Xx" and inner[-1] in library:
                pending.append(inner[-1])

    text = []
    for cell, name in names.items():
        pins, body = library[cell]
        text.append(f".subckt {name} {' '.join(pins)}")
        for line in body:
            words = line.split()
            if words[0][0] in "Xx" and words[-1] in names:
                line = " ".join(words[:-1] + [names[words[-1]]])
            text.append(with_junctions(line))
        text.append(".ends")
    return text


# WIRE LOADS
def read_wire_load(liberty_path):
    """The liberty's default wire-load model as (capacitance per unit length in F, {fanout: length}, slope)."""
    text = Path(liberty_path).read_text()
    default = re.search(r'default_wire_load\s*:\s*"?([\w.]+)"?\s*;', text)
    if not default:
        raise NetlistError(f"{liberty_path} names no default_wire_load")
    unit = re.search(r'capacitive_load_unit\s*\(\s*([\d.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', text)
    if not unit or unit[2].lower() not in ("ff", "pf"):
        raise NetlistError(f"{liberty_path} has no capacitive_load_unit in ff or pf")
    farads = float(unit[1]) * {"ff": 1e-15, "pf": 1e-12}[unit[2].lower()]

    table = re.search(r'wire_load\s*\(\s*"?' + re.escape(default[1]) + r'"?\s*\)\s*\{([^}]*)\}', text)
    if not table:
        raise NetlistError(f"{liberty_path} has no wire_load table {default[1]}")
    body = table[1]
    capacitance = re.search(r"\bcapacitance\s*:\s*([\d.eE+-]+)\s*;", body)
    slope = re.search(r"\bslope\s*:\s*([\d.eE+-]+)\s*;", body)
    lengths = {int(n): float(length) for n, length in
               re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([\d.eE+-]+)\s*\)", body)}
    if not capacitance or not slope or not lengths:
        raise NetlistError(f"wire_load {default[1]} of {liberty_path} lacks capacitance, slope or fanout_length")
    return float(capacitance[1]) * farads, lengths, float(slope[1])


def wire_capacitance(fanout, wire_load):
    """Estimated capacitance of a net with this many loads; past the table the length grows by the slope."""
    per_length, lengths, slope = wire_load
    fanout = max(fanout, 1)
    longest = max(lengths)
    if fanout > longest:
        return per_length * (lengths[longest] + slope * (fanout - longest))
    if fanout not in lengths:
        raise NetlistError(f"the wire-load table has no length for fanout {fanout}")
    return per_length * lengths[fanout]


# GATE NETLIST
def top_module(netlist):
    modules = netlist["modules"]
    for name, module in modules.items():
        if int(module.get("attributes", {}).get("top", "0"), 2):
            return name, module
    designs = [n for n, m in modules.items() if not int(m.get("attributes", {}).get("blackbox", "0"), 2)]
    if len(designs) != 1:
        raise NetlistError(f"cannot tell the top module among {', '.join(sorted(designs))}")
    return designs[0], modules[designs[0]]


def node_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def name_nets(module):
    """Map every bit of the module to a SPICE node name, ports first."""
    names = {}
    ports = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            label = port if len(bits) == 1 else f"{port}_{index}"
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to constant {bit}; drive it from a cell")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {label} share one net; insert a buffer")
            names[bit] = label
            ports.append(label)

    taken = set(names.values()) | set(SUPPLY_PORTS)
    netnames = sorted(module.get("netnames", {}).items(), key=lambda item: item[1].get("hide_name", 0))
    for net, info in netnames:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            label = node_name(net if len(bits) == 1 else f"{net}_{index}")
            if info.get("hide_name", 0) or label in taken:
                label = f"n{bit}"
            names[bit] = label
            taken.add(label)
    return names, ports


def instance_lines(module_name, module, cell_pins, names):
    """Cell instances, the cells they use, and the number of input pins on each node."""
    lines = []
    constants = set()
    loads = {}

    def net(bit, where):
        if isinstance(bit, int):
            return names.setdefault(bit, f"n{bit}")
        if bit in TIE_PINS:
            constants.add(bit)
            return f"tie_{TIE_PINS[bit].lower()}"
        raise NetlistError(f"{where} is driven by undefined value '{bit}'")

    for index, (cell, info) in enumerate(module["cells"].items(), start=1):
        kind = info["type"]
        if kind not in cell_pins:
            raise NetlistError(f"cell {cell} has type {kind}, which is not in the cell library")
        connections = info["connections"]
        unknown = sorted(set(connections) - set(cell_pins[kind]))
        if unknown:
            raise NetlistError(f"cell {cell} ({kind}) has pins {', '.join(unknown)} that the library lacks")
        directions = info.get("port_directions", {})
        undirected = sorted(set(connections) - set(directions))
        if undirected:
            raise NetlistError(f"cell {cell} ({kind}) gives no direction for pins {', '.join(undirected)}")

        nodes = []
        for pin in cell_pins[kind]:
            if pin in POWER_NETS:
                nodes.append(POWER_NETS[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of cell {cell} has {len(bits)} bits")
                node = net(bits[0], f"pin {pin} of cell {cell}")
                nodes.append(node)
                loads.setdefault(node, 0)
                if directions[pin] != "output":
                    loads[node] += 1
            else:
                raise NetlistError(f"pin {pin} of cell {cell} ({kind}) is not connected")
        lines.append(f"X{index} {' '.join(nodes)} {local_name(module_name, kind)}")

    # TIE CELLS
    if constants:
        if TIE_CELL not in cell_pins:
            raise NetlistError(f"the cell library has no {TIE_CELL} for constants")
        nodes = []
        for pin in cell_pins[TIE_CELL]:
            nodes.append(POWER_NETS.get(pin) or f"tie_{pin.lower()}")
        lines.append(f"Xtie {' '.join(nodes)} {local_name(module_name, TIE_CELL)}")
    used = {info["type"] for info in module["cells"].values()} | ({TIE_CELL} if constants else set())
    return lines, loads, sorted(used)


def wire_lines(module, names, loads, wire_load):
    for info in module["ports"].values():
        for bit in info["bits"]:
            loads.setdefault(names[bit], 0)
            if info.get("direction") != "input":
                loads[names[bit]] += 1
    return [f"Cwire{index} {node} vss {wire_capacitance(count, wire_load):.4g}"
            for index, (node, count) in enumerate(sorted(loads.items()), start=1)]


def convert(json_path, spice_path, liberty_path, output_path):
    netlist = json.loads(Path(json_path).read_text())
    library = read_library(spice_path)
    wire_load = read_wire_load(liberty_path)
    name, module = top_module(netlist)
    names, ports = name_nets(module)

    cell_pins = {cell: pins for cell, (pins, _) in library.items()}
    lines, loads, used = instance_lines(name, module, cell_pins, names)
    wires = wire_lines(module, names, loads, wire_load)
    definitions = cell_definitions(name, used, library)

    text = [
        f"* Generated by scripts/verilog_to_spice.py from {json_path}, do not edit",
        f".subckt {name} {' '.join(ports + SUPPLY_PORTS)}",
        *lines,
        "* estimated wiring capacitance, from the liberty's default wire-load model by fanout",
        *wires,
        f".ends {name}",
        "",
        "* CELLS",
        "* the kit's cells, renamed, with junction areas added",
        *definitions,
    ]
    Path(output_path).write_text("\n".join(text) + "\n")
    return len(lines), len(wires)


def main(argv):
    if len(argv) != 5:
        sys.exit(USAGE)
    try:
        cells, wires = convert(*argv[1:])
    except (NetlistError, OSError, json.JSONDecodeError, KeyError) as error:
        sys.exit(f"verilog_to_spice: {error}")
    print(f"verilog_to_spice: {cells} cells and {wires} wire loads written to {argv[4]}")


if __name__ == "__main__":
    main(sys.argv)
