#!/usr/bin/env python3
# ------------------------------------------------------------------------
# gl2spice.py  gate-level Verilog to SPICE on the kit's cells
# ------------------------------------------------------------------------
"""Write a gate-level Verilog netlist as SPICE subcircuits of the kit's cells.

Yosys write_spice orders pins as the Liberty does and adds no supplies, so
the connections are read by name from the Verilog and placed in the order
of the kit's own .subckt lines. Each net's capacitance in a SPEF file can be
added, lumped to ground, and a kit cell that holds no device (fill) is left
out.
"""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS = {"VDD": "power", "VSS": "ground"}
BACKSLASH = "\\"

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = rf"{IDENTIFIER}(?:\s*\[\d+\])?"


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------- kit cells
def read_kit_ports(text):
    ports = {}
    lines = text.replace("\r", "").split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        while index + 1 < len(lines) and lines[index + 1].startswith("+"):
            index += 1
            words += lines[index][1:].split()
        ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError("the kit netlist holds no .subckt")
    return ports


def empty_kit_cells(text):
    """Kit subcircuits that hold no device, such as fill cells."""
    empty, current = set(), None
    for line in text.replace("\r", "").split("\n"):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            empty.add(current)
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            empty.discard(current)
    return empty


def read_directions(text):
    """Pin directions of every cell in a Liberty file."""
    directions, cell, pin = {}, None, None
    for line in text.split("\n"):
        if match := re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line):
            cell, pin = match[1], None
            directions[cell] = {}
        elif match := re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line):
            pin = match[1]
        elif (match := re.match(r'\s*direction\s*:\s*"?(\w+)"?\s*;', line)) and cell and pin:
            directions[cell][pin] = match[1]
    if not any(directions.values()):
        raise NetlistError("the Liberty file gives no pin directions")
    return directions


# ---------------------------------------------------------------- SPEF
SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


def read_spef(text):
    """Design name and each net's total capacitance (F), coupling included."""
    design = re.findall(r'^\*DESIGN\s+"([^"]*)"', text, re.MULTILINE)
    unit = re.findall(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if len(design) != 1 or len(unit) != 1:
        raise NetlistError("the SPEF file states no single design and capacitance unit")
    if unit[0][1].upper() not in SPEF_UNITS:
        raise NetlistError(f"the SPEF capacitance unit {unit[0][1]} is unknown")
    scale = float(unit[0][0]) * SPEF_UNITS[unit[0][1].upper()]

    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|POWER_NETS|GROUND_NETS|D_NET)\b", text,
                        re.MULTILINE | re.DOTALL)
    for line in (section[1] if section else "").split("\n"):
        if line.strip():
            index, _, name = line.strip().partition(" ")
            if not re.fullmatch(r"\*\d+", index) or not name.strip():
                raise NetlistError(f"SPEF name map: cannot read '{line.strip()}'")
            names[index] = name.strip()

    nets = {}
    for line in re.findall(r"^\*D_NET\b.*$", text, re.MULTILINE):
        words = line.split()
        if len(words) != 3:
            raise NetlistError(f"SPEF: cannot read '{line}'")
        if words[1].startswith("*") and words[1] not in names:
            raise NetlistError(f"SPEF: net {words[1]} is not in the name map")
        name = re.sub(r"\\(.)", r"\1", names.get(words[1], words[1]))
        try:
            value = float(words[2]) * scale
        except ValueError:
            raise NetlistError(f"SPEF: net {name} has the capacitance '{words[2]}'") from None
        if not value >= 0 or value == float("inf"):
            raise NetlistError(f"SPEF: net {name} has the capacitance {words[2]}")
        if name in nets:
            raise NetlistError(f"SPEF: net {name} is listed twice")
        nets[name] = value
    if not nets:
        raise NetlistError("the SPEF file holds no net")
    return design[0], nets


# ---------------------------------------------------------------- Verilog
def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def spice_name(net):
    """Bus bit step[3] becomes step_3, and any other odd character becomes _."""
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:]
    net = re.sub(r"\s*\[(\d+)\]$", r"_\1", net)
    net = re.sub(r"\W", "_", net)
    if not net[0].isalpha():
        net = "n" + net
    return net.lower()


def net_key(net):
    """A net's name as SPEF spells it once unescaped: step[3], count.reg[2]."""
    net = net.strip()
    return (net[1:] if net.startswith("\\") else re.sub(r"\s+", "", net)).strip()


def header_ports(text):
    """Port order of the first module in a Verilog file."""
    match = re.search(r"\bmodule\s+\S+?\s*\((.*?)\)\s*;", strip_comments(text), flags=re.S)
    if not match:
        raise NetlistError("the port order file holds no module header")
    return [port.strip() for port in match[1].split(",") if port.strip()]


def instance_name(instance):
    return "x" + re.sub(r"\W", "_", instance.lstrip("\\")).lower()


def parse_connections(body, instance):
    connections = {}
    for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", body):
        net = net.strip()
        if pin in connections:
            raise NetlistError(f"{instance}: pin {pin} is connected twice")
        if net and not re.fullmatch(NET, net):
            raise NetlistError(f"{instance}: pin {pin} has the connection '{net}', which is not a single net")
        connections[pin] = net
    leftover = re.sub(r"\.(\w+)\s*\(([^()]*)\)", "", body).replace(",", "").strip()
    if leftover:
        raise NetlistError(f"{instance}: cannot read the connections '{leftover}'")
    return connections


def parse_modules(text):
    text = strip_comments(text)
    modules = []
    found = list(re.finditer(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S))
    if not found:
        raise NetlistError("no complete module in the netlist")
    if re.sub(r"\bmodule\b.*?\bendmodule\b", "", text, flags=re.S).strip():
        raise NetlistError("text outside any module")
    for match in found:
        name, header, body = match[1], match[2], match[3]
        ports = [port.strip() for port in header.split(",") if port.strip()]
        cells = []
        for statement in re.split(r";", body):
            statement = " ".join(statement.split())
            if not statement:
                continue
            keyword = statement.split()[0]
            if keyword in ("input", "output", "inout", "wire"):
                continue
            if keyword == "assign":
                raise NetlistError(f"{name}: '{statement}' joins two nets, which needs a buffer cell (insbuf)")
            cell = re.fullmatch(rf"(\w+)\s+({IDENTIFIER})\s*\((.*)\)", statement)
            if not cell:
                raise NetlistError(f"{name}: cannot read '{statement}'")
            cells.append((cell[1], cell[2], parse_connections(cell[3], cell[2])))
        modules.append((name, ports, cells))
    return modules


# ---------------------------------------------------------------- SPICE
def convert(verilog, kit_text, power="vddp", ground="vss", source="netlist", name=None, ports=None,
            directions=None, spef=None, title=None, spef_source="the SPEF"):
    """SPICE text of every module in the Verilog.

    name and ports rename a single module and set its port order. With
    directions (read_directions), an output that the Verilog leaves open gets
    a node of its own, and an input left open is refused. With spef
    (read_spef), every net gets its SPEF capacitance to ground.
    """
    kit = read_kit_ports(kit_text)
    empty = empty_kit_cells(kit_text)
    supplies = {"power": power, "ground": ground}
    modules = parse_modules(verilog)
    if (name or ports or spef) and len(modules) != 1:
        raise NetlistError(f"a new name, a port order or a SPEF needs one module, the netlist holds {len(modules)}")
    out, notes = [], []
    for module, module_ports, cells in modules:
        if ports is not None:
            if sorted(ports) != sorted(module_ports) or len(set(ports)) != len(ports):
                raise NetlistError(f"{module}: the port order {' '.join(ports)} does not list its ports "
                                   f"{' '.join(module_ports)}")
            module_ports = ports
        subckt = name or module
        pins = [spice_name(port) for port in module_ports] + [power, ground]
        if len(set(pins)) != len(pins):
            raise NetlistError(f"{module}: two ports share the SPICE name of a port or supply")
        out += [f".subckt {subckt} {' '.join(pins)}"]
        owners, left_out, open_outputs = {}, {}, []
        connections_of = {net_key(port): 1 for port in module_ports}
        for cell_type, instance, connections in cells:
            if cell_type not in kit:
                raise NetlistError(f"{module}: {instance} is a {cell_type}, which the kit netlist does not hold")
            unknown = sorted(set(connections) - set(kit[cell_type]))
            if unknown:
                raise NetlistError(f"{module}: {instance} ({cell_type}) has no pin {', '.join(unknown)}")
            if cell_type in empty:
                left_out[cell_type] = left_out.get(cell_type, 0) + 1
                continue
            nodes = []
            for pin in kit[cell_type]:
                direction = directions.get(cell_type, {}).get(pin) if directions is not None else None
                if pin in SUPPLY_PINS:
                    nodes.append(supplies[SUPPLY_PINS[pin]])
                elif connections.get(pin):
                    nodes.append(spice_name(connections[pin]))
                elif directions is not None and direction != "output":
                    raise NetlistError(f"{module}: {instance} ({cell_type}) leaves its {direction or 'unknown'} "
                                       f"pin {pin} open")
                elif pin not in connections and directions is None:
                    raise NetlistError(f"{module}: {instance} ({cell_type}) leaves pin {pin} out")
                else:
                    nodes.append(spice_name(f"nc_{instance}_{pin}"))
                    if pin not in connections:
                        open_outputs.append(f"{instance.lstrip(BACKSLASH)}/{pin}")
            for pin, net in connections.items():
                if net:
                    node = spice_name(net)
                    if owners.setdefault(node, net.replace(" ", "")) != net.replace(" ", ""):
                        raise NetlistError(f"{module}: {owners[node]} and {net} both become the node {node}")
                    connections_of[net_key(net)] = connections_of.get(net_key(net), 0) + 1
            out.append(f"{instance_name(instance)} {' '.join(nodes)} {cell_type}")

        if left_out:
            notes.append(f"{subckt}: kit cells with no device are left out: "
                         + ", ".join(f"{count} {cell}" for cell, count in sorted(left_out.items())))
        if open_outputs:
            notes.append(f"{subckt}: open outputs, each on a node of its own: {', '.join(open_outputs)}")

        if spef is not None:
            design, capacitance = spef
            if design != module:
                raise NetlistError(f"the SPEF file is of {design}, the netlist of {module}")
            unknown = sorted(set(capacitance) - set(connections_of))
            if unknown:
                raise NetlistError(f"{module}: SPEF nets {', '.join(unknown)} are not in the netlist")
            missing = sorted(net for net, count in connections_of.items() if count > 1 and net not in capacitance)
            if missing:
                raise NetlistError(f"{module}: nets {', '.join(missing)} have no SPEF capacitance")
            out += ["* ---------------------------------------------------------------- wire capacitance",
                    "* each net's total in the SPEF, coupling lumped to ground"]
            for net in sorted(capacitance, key=spice_name):
                if capacitance[net] > 0:
                    node = spice_name(net)
                    out.append(f"cspef_{node} {node} {ground} {capacitance[net] * 1e15:.4f}f")
        out += [f".ends {subckt}", ""]

    banner = "* " + "-" * 72
    head = [banner, f"* {title or Path(source).stem + '.spice'}  gate-level netlist on kit cells", banner,
            f"* Generated by scripts/gl2spice.py from {source}"]
    if spef is not None:
        head.append(f"* and the wire capacitance in {spef_source}")
    return "\n".join([*head, *(f"* {note}" for note in notes), *out])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spice", type=Path)
    parser.add_argument("--kit", type=Path, help="kit stdcell SPICE (default: under $PDK_ROOT)")
    parser.add_argument("--power", default="vddp")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--name", help="subcircuit name of the single module")
    parser.add_argument("--ports-from", type=Path, help="Verilog whose first module header gives the port order")
    parser.add_argument("--liberty", type=Path, help="Liberty file giving the pin directions")
    parser.add_argument("--spef", type=Path, help="SPEF file giving each net's capacitance")
    args = parser.parse_args(argv)

    kit = args.kit
    if kit is None:
        if "PDK_ROOT" not in os.environ:
            parser.error("PDK_ROOT is not set and --kit is not given")
        kit = Path(os.environ["PDK_ROOT"]) / KIT_SPICE
    try:
        ports = header_ports(args.ports_from.read_text()) if args.ports_from else None
        directions = read_directions(args.liberty.read_text()) if args.liberty else None
        spef = read_spef(args.spef.read_text()) if args.spef else None
        text = convert(args.verilog.read_text(), kit.read_text(), args.power, args.ground, args.verilog,
                       args.name, ports, directions, spef, args.spice.name, args.spef)
    except (OSError, NetlistError) as error:
        print(f"gl2spice: {error}", file=sys.stderr)
        return 1
    args.spice.parent.mkdir(parents=True, exist_ok=True)
    args.spice.write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
