#!/usr/bin/env python3
# ------------------------------------------------------------------------
# spice_run.py  one ngspice run of a command bench
# ------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIME_LIMIT_S = 600
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SpiceRunError(RuntimeError):
    """A run that failed or timed out."""


def absolute_includes(text):
    """The deck's project includes, reachable from any run folder.

    Cells that signoff puts in the netlist are not included by decks; the
    ones they do include (the periphery) sit under cells/.
    """
    return text.replace(".include benches/", f".include {ROOT}/benches/").replace(
        ".include cells/", f".include {ROOT}/cells/")


def run(workdir, name, title, header, netlist, body):
    """Writes NAME.sp from the signoff header, netlist and body, runs it, keeps NAME.log."""
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(f"{title}\n{header}\n.include {netlist}\n{body}\n")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True,
                                timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise SpiceRunError(f"{name}: ngspice took over {TIME_LIMIT_S} s") from None
    log = result.stdout + result.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|error)\b", log, re.M):
        raise SpiceRunError(f"{name}: ngspice failed, see {name}.log")
    return log


def number(text, name, source, error=SpiceRunError):
    """A finite number that a run printed; anything else raises error."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{source}: {name} is not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise error(f"{source}: {name} is not finite: {text!r}")
    return value


def figures(text, names, source, error=SpiceRunError):
    """Named values that a run printed as 'name = number'; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = number(match.group(2), match.group(1), source, error)
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"{source}: no value for {', '.join(missing)}")
    return found


def wrdata(path, count, error=SpiceRunError):
    """Time and count signals from an ngspice wrdata file of count vectors, on one time axis."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise error(f"{path}: no waveform written") from None
    times, signals = [], [[] for _ in range(count)]
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise error(f"{path}:{number}: expected {2 * count} columns, got {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise error(f"{path}:{number}: not a number in {line!r}") from None
        if any(values[2 * index] != values[0] for index in range(count)):
            raise error(f"{path}:{number}: the signals are not on one time axis")
        times.append(values[0])
        for index in range(count):
            signals[index].append(values[2 * index + 1])
    if len(times) < 2:
        raise error(f"{path}: fewer than two samples")
    return times, signals


def environment():
    """Run folder, header text, netlist path and supply that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SpiceRunError(f"{missing} is not set; run it as a signoff command bench") from None
    except ValueError as error:
        raise SpiceRunError(f"SIGNOFF_VDD is not a number ({error})") from None
