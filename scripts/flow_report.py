#!/usr/bin/env python3
# ------------------------------------------------------------------------
# flow_report.py  slack and route violations of the sequencer's flow
# ------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

# The retyped gates of rtl/sequencer.sv and their kit cells (synth/sequencer.ys)
KIT_CELLS = {
    "wake_gate": "sg13g2_and2_1",
    "sense_gate": "sg13g2_nor3_1",
    "step2": "sg13g2_dfrbp_1",
    "wordline_gate": "sg13g2_nand2_1",
}

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
SLACK = re.compile(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*$")
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
BORROW = re.compile(rf"^\s*(max|actual) time borrow\s+{NUMBER}\s*$")
ROUND = 1.5e-4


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
def check_cells(netlist, expected=KIT_CELLS):
    found = dict((name, cell) for cell, name in
                 re.findall(r"^\s*(\w+)\s+\\?([\w$\[\]]+)\s*\(", netlist, re.MULTILINE))
    for name, cell in expected.items():
        if found.get(name) != cell:
            raise ReportError(f"{name} is {found.get(name, 'missing')}, not {cell}")


# ---------------------------------------------------------------- main
def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--timing", action="append", required=True, metavar="CORNER=REPORT")
    parser.add_argument("--drc", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--netlist", required=True)
    args = parser.parse_args(argv)

    try:
        check_cells(read(args.netlist))
        worst = []
        for entry in args.timing:
            corner, _, path = entry.partition("=")
            if not corner or not path:
                raise ReportError(f"--timing {entry}: give CORNER=REPORT")
            for check, (slack, endpoint) in parse_timing(read(path)).items():
                print(f"{corner:5s} {check:5s} {slack:8.4f} ns at {endpoint}")
                worst.append(slack)
        log = read(args.route_log)
        drc, antennas = parse_drc(read(args.drc), log), parse_antennas(log)
        print(f"detailed route: {drc} DRC, antenna: {antennas} nets")
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"worst_slack_ns = {min(worst):.4f}")
    print(f"route_violations = {drc + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
