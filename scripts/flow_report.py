#!/usr/bin/env python3
# ------------------------------------------------------------------------
# flow_report.py  slack and route violations of the sequencer's flow
# ------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
SLACK = re.compile(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*$")
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
BORROW = re.compile(rf"^\s*(max|actual) time borrow\s+{NUMBER}\s*$")
ROUND = 1.5e-4

# Lines that flow/corner_timing.tcl prints around check_setup
CHECK_BEGIN = "==== check_setup"
CHECK_END = "==== end of check_setup"

# Synthesis marks the retyped gates of rtl/sequencer.sv (flow/kit_cells.tcl)
KIT_CELL = re.compile(r"\(\*\s*kit_cell\s*=[^*]*\*\)\s*(?:\(\*[^*]*\*\)\s*)*(\w+)\s+\\?([\w$\[\]]+)\s*\(")


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{what}: '{text}' is not a finite number")
    return value


# ---------------------------------------------------------------- timing
def path_blocks(text):
    blocks, current = [], None
    for line in text.splitlines():
        if line.startswith("Startpoint:"):
            current = []
            blocks.append(current)
        if current is not None:
            current.append(line)
    return blocks


def parse_path(lines):
    endpoint, kind, slack, borrow = None, None, [], {}
    for line in lines:
        if line.startswith("Endpoint:"):
            parts = line.split()
            endpoint = parts[1] if len(parts) > 1 else None
        elif line.startswith("Path Type:"):
            kind = line.split(":", 1)[1].strip()
        elif match := SLACK.match(line):
            value = number(match.group(1), "slack")
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"slack {value} is marked {match.group(2)}")
            slack.append(value)
        elif match := BORROW.match(line):
            borrow[match.group(1)] = number(match.group(2), "time borrow")
    if endpoint is None or kind not in ("max", "min") or len(slack) != 1:
        raise ReportError(f"path to {endpoint or 'an unnamed endpoint'} is garbled")
    if len(borrow) == 1:
        raise ReportError(f"path to {endpoint} gives only part of its time borrowing")
    return endpoint, kind, slack[0], borrow


def parse_timing(text):
    """Worst setup and hold slack (ns) of one corner's report.

    A latch that borrows shows zero slack at its D pin, so its margin is
    taken against the closing edge: the slack plus the borrow still unused.
    """
    worst, stated = {"max": [], "min": []}, {}
    for lines in path_blocks(text):
        endpoint, kind, slack, borrow = parse_path(lines)
        margin = slack + borrow["max"] - borrow["actual"] if borrow else slack
        worst[kind].append((slack, margin, endpoint))
    for kind, name in (("max", "setup"), ("min", "hold")):
        if not worst[kind]:
            raise ReportError(f"no {name} paths in the report")
    for line in text.splitlines():
        if match := WORST.match(line):
            if match.group(1) in stated:
                raise ReportError(f"worst slack {match.group(1)} is stated twice")
            stated[match.group(1)] = number(match.group(2), f"worst slack {match.group(1)}")
    result = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        if kind not in stated:
            raise ReportError(f"the report states no worst slack {kind}")
        lowest = min(slack for slack, _, _ in worst[kind])
        if abs(lowest - stated[kind]) > ROUND:
            raise ReportError(f"the {name} paths reach {lowest}, the report states {stated[kind]}")
        margin, endpoint = min((margin, endpoint) for _, margin, endpoint in worst[kind])
        result[name] = (margin, endpoint)
    return result


def check_setup(text):
    """Refuse every warning that check_setup printed, each with its list of pins or ports."""
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == CHECK_BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == CHECK_END]
    if not begins or not ends:
        raise ReportError("the report holds no check_setup section")
    if len(begins) > 1 or len(ends) > 1 or ends[0] < begins[0]:
        raise ReportError("the report's check_setup section is garbled")
    warnings = []
    for line in lines[begins[0] + 1:ends[0]]:
        if not line.strip():
            continue
        if re.match(r"(Warning|Error)\b|\[(WARNING|ERROR)\b", line):
            warnings.append([line.strip()])
        elif line[0] in " \t" and warnings:
            warnings[-1].append(line.strip())
        else:
            raise ReportError(f"check_setup: unread line '{line.strip()}'")
    if warnings:
        raise ReportError("check_setup: " + "; ".join(
            f"{first} ({', '.join(items)})" if items else first for first, *items in warnings))


# ---------------------------------------------------------------- routing
def parse_drc(report, log):
    """Detailed-route violations in the router's report, checked against its log."""
    kinds = {"violation type:": 0, "srcs:": 0, "bbox = ": 0}
    for line in report.splitlines():
        if not line.strip():
            continue
        for start in kinds:
            if line.strip().startswith(start):
                kinds[start] += 1
                break
        else:
            raise ReportError(f"route DRC report: unread line '{line.strip()}'")
    count = kinds["violation type:"]
    if len(set(kinds.values())) != 1:
        raise ReportError("route DRC report: a violation lacks its sources or box")
    stated = re.findall(r"Number of violations = (\d+)\.", log)
    if not stated:
        raise ReportError("route log: no violation count")
    if int(stated[-1]) != count:
        raise ReportError(f"route log states {stated[-1]} violations, its report lists {count}")
    return count


def parse_antennas(log):
    """Nets that break the antenna rule at the router's last check."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise ReportError("route log: no antenna check")
    if (int(nets[-1]) == 0) != (int(pins[-1]) == 0):
        raise ReportError(f"antenna check: {nets[-1]} nets against {pins[-1]} pins")
    return int(nets[-1])


# ---------------------------------------------------------------- netlist
def listed_cells(script):
    """The kit cells that flow/kit_cells.tcl retypes its modules to."""
    found = re.findall(r"foreach\s*\{module cell\}\s*\{([^{}]*)\}", script)
    if len(found) != 1:
        raise ReportError("the kit cell script holds no single module list")
    words = found[0].split()
    if not words or len(words) % 2:
        raise ReportError("the kit cell script's module list is garbled")
    return set(words[1::2])


def kit_cells(synthesised):
    """The retyped gates and their kit cells, as synthesis marked them."""
    expected = {}
    for cell, name in KIT_CELL.findall(synthesised):
        if name in expected:
            raise ReportError(f"the synthesised netlist marks {name} twice")
        expected[name] = cell
    if not expected:
        raise ReportError("the synthesised netlist marks no kit cell")
    return expected


def check_cells(netlist, expected, listed):
    """Every listed kit cell marked in synthesis, and every marked gate routed as marked."""
    unmarked = listed - set(expected.values())
    if unmarked:
        raise ReportError(f"synthesis marks no gate as {', '.join(sorted(unmarked))}")
    found = dict((name, cell) for cell, name in
                 re.findall(r"^\s*(\w+)\s+\\?([\w$\[\]]+)\s*\(", netlist, re.MULTILINE))
    for name, cell in expected.items():
        if found.get(name) != cell:
            raise ReportError(f"{name} is {found.get(name, 'missing')}, not {cell}")


# ---------------------------------------------------------------- clock pin
def parse_clock_load(text, net="clk"):
    """Pin and wire capacitance (fF) on one net, as report_net gives them.

    Each is a (low, high) pair over the rising and falling pin values.
    """
    if not re.search(r"^\s*capacitance 1fF\s*$", text, re.MULTILINE):
        raise ReportError("clock load report: capacitance is not in fF")
    starts = [match.end() for match in re.finditer(rf"^Net {re.escape(net)}\s*$", text, re.MULTILINE)]
    if len(starts) != 1:
        raise ReportError(f"clock load report: {len(starts)} reports of net {net}")
    body = text[starts[0]:].split("\n\n")[0]
    figures = {}
    for kind in ("Pin", "Wire"):
        found = re.findall(rf"^\s*{kind} capacitance:\s*(\S+?)(?:-(\S+))?\s*$", body, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"clock load report: no single {kind.lower()} capacitance of {net}")
        low, high = found[0]
        low = number(low, f"{kind.lower()} capacitance")
        high = number(high, f"{kind.lower()} capacitance") if high else low
        if low < 0 or high < low:
            raise ReportError(f"clock load report: {kind.lower()} capacitance {low} to {high}")
        figures[kind.lower()] = (low, high)
    return figures


# ---------------------------------------------------------------- main
def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def named(entries, option):
    """NAME=PATH entries of one option, at most one for each name."""
    found = {}
    for entry in entries or []:
        name, _, path = entry.partition("=")
        if not name or not path:
            raise ReportError(f"{option} {entry}: give NAME=PATH")
        if name in found:
            raise ReportError(f"{option} names {name} twice")
        found[name] = path
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--timing", action="append", required=True, metavar="NAME:CORNER=REPORT")
    parser.add_argument("--drc", action="append", required=True, metavar="NAME=REPORT")
    parser.add_argument("--route-log", action="append", required=True, metavar="NAME=LOG")
    parser.add_argument("--netlist", action="append", required=True, metavar="NAME=NETLIST")
    parser.add_argument("--synthesised", action="append", required=True, metavar="NAME=NETLIST")
    parser.add_argument("--clock-load", required=True, metavar="REPORT")
    parser.add_argument("--kit-cells", required=True, metavar="SCRIPT")
    args = parser.parse_args(argv)

    try:
        timing = {}
        for key, path in named(args.timing, "--timing").items():
            name, _, corner = key.partition(":")
            if not name or not corner:
                raise ReportError(f"--timing {key}={path}: give NAME:CORNER=REPORT")
            timing.setdefault(name, {})[corner] = path
        files = {option: named(getattr(args, option.replace("-", "_")), f"--{option}")
                 for option in ("drc", "route-log", "netlist", "synthesised")}
        for option, paths in files.items():
            if set(paths) != set(timing):
                raise ReportError(f"--{option} names {', '.join(sorted(paths)) or 'nothing'}, "
                                  f"--timing {', '.join(sorted(timing))}")

        listed = listed_cells(read(args.kit_cells))
        worst, violations = [], 0
        for name in sorted(timing):
            check_cells(read(files["netlist"][name]), kit_cells(read(files["synthesised"][name])), listed)
            for corner, path in timing[name].items():
                text = read(path)
                check_setup(text)
                for check, (slack, endpoint) in parse_timing(text).items():
                    print(f"{name:18s} {corner:5s} {check:5s} {slack:8.4f} ns at {endpoint}")
                    worst.append(slack)
            log = read(files["route-log"][name])
            drc, antennas = parse_drc(read(files["drc"][name]), log), parse_antennas(log)
            print(f"{name:18s} detailed route: {drc} DRC, antenna: {antennas} nets")
            violations += drc + antennas
        clock = parse_clock_load(read(args.clock_load))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    pins, wire = clock["pin"], clock["wire"]
    print(f"clk pin: {pins[0]:.2f} to {pins[1]:.2f} fF of pins and {wire[1]:.2f} fF of wire at typical Liberty")
    print(f"worst_slack_ns = {min(worst):.4f}")
    print(f"route_violations = {violations}")
    print(f"clk_pin_cap_ff = {pins[1] + wire[1]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
