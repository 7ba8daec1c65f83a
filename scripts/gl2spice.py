#!/usr/bin/env python3
# ------------------------------------------------------------------------
# gl2spice.py  gate-level Verilog to SPICE on the kit's cells
# ------------------------------------------------------------------------
"""Write a Yosys gate-level netlist as SPICE subcircuits of the kit's cells.

Yosys write_spice orders pins as the Liberty does and adds no supplies, so
the connections are read by name from write_verilog and placed in the order
of the kit's own .subckt lines.
"""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS = {"VDD": "power", "VSS": "ground"}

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
def convert(verilog, kit_text, power="vddp", ground="vss", source="netlist"):
    kit = read_kit_ports(kit_text)
    supplies = {"power": power, "ground": ground}
    out = []
    for name, ports, cells in parse_modules(verilog):
        pins = [spice_name(port) for port in ports] + [power, ground]
        if len(set(pins)) != len(pins):
            raise NetlistError(f"{name}: two ports share the SPICE name of a port or supply")
        out += [f".subckt {name} {' '.join(pins)}"]
        owners = {}
        for cell_type, instance, connections in cells:
            if cell_type not in kit:
                raise NetlistError(f"{name}: {instance} is a {cell_type}, which the kit netlist does not hold")
            unknown = sorted(set(connections) - set(kit[cell_type]))
            if unknown:
                raise NetlistError(f"{name}: {instance} ({cell_type}) has no pin {', '.join(unknown)}")
            nodes = []
            for pin in kit[cell_type]:
                if pin in SUPPLY_PINS:
                    nodes.append(supplies[SUPPLY_PINS[pin]])
                elif pin not in connections:
                    raise NetlistError(f"{name}: {instance} ({cell_type}) leaves pin {pin} out")
                elif not connections[pin]:
                    nodes.append(spice_name(f"nc_{instance}_{pin}"))
                else:
                    nodes.append(spice_name(connections[pin]))
            for pin, net in connections.items():
                if net:
                    node = spice_name(net)
                    if owners.setdefault(node, net.replace(" ", "")) != net.replace(" ", ""):
                        raise NetlistError(f"{name}: {owners[node]} and {net} both become the node {node}")
            out.append(f"{instance_name(instance)} {' '.join(nodes)} {cell_type}")
        out += [f".ends {name}", ""]
    banner = "* " + "-" * 72
    title = f"* {Path(source).stem}.spice  gate-level netlist from {Path(source).name}"
    return "\n".join([banner, title, banner, *out])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spice", type=Path)
    parser.add_argument("--kit", type=Path, help="kit stdcell SPICE (default: under $PDK_ROOT)")
    parser.add_argument("--power", default="vddp")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args(argv)

    kit = args.kit
    if kit is None:
        if "PDK_ROOT" not in os.environ:
            parser.error("PDK_ROOT is not set and --kit is not given")
        kit = Path(os.environ["PDK_ROOT"]) / KIT_SPICE
    try:
        text = convert(args.verilog.read_text(), kit.read_text(), args.power, args.ground, args.verilog)
    except (OSError, NetlistError) as error:
        print(f"gl2spice: {error}", file=sys.stderr)
        return 1
    args.spice.parent.mkdir(parents=True, exist_ok=True)
    args.spice.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
