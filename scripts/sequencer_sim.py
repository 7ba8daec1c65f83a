#!/usr/bin/env python3
# ------------------------------------------------------------------------
# sequencer_sim.py  compile and run the sequencer testbench
# ------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "benches" / "sequencer_tb.sv"]
TOP = "sequencer_tb"
FIGURES = ("failures", "cycles_checked", "unknown_outputs")
TIME_LIMIT_S = 120


class BenchError(RuntimeError):
    """A run that gave no trustworthy figures."""


# ---------------------------------------------------------------- summary
def summary(text):
    """Each figure of the bench's summary, which must appear exactly once."""
    figures = {}
    for name in FIGURES:
        values = re.findall(rf"^\s*{name}\s*=\s*(.*?)\s*$", text, re.M)
        if not values:
            raise BenchError(f"the run printed no {name} line")
        if len(values) > 1:
            raise BenchError(f"the run printed {name} {len(values)} times")
        if not re.fullmatch(r"\d+", values[0]):
            raise BenchError(f"{name} is not a count: {values[0]!r}")
        figures[name] = int(values[0])
    return figures


# ---------------------------------------------------------------- run
def run(workdir, sources=SOURCES, top=TOP):
    """Compiles the sources into workdir, runs them and returns the figures."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / f"{top}.vvp"
    image.unlink(missing_ok=True)

    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [str(source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed with exit status {compiled.returncode}")

    # -n turns $stop into $finish, so that a stopped run cannot wait for input
    try:
        simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                   cwd=workdir, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran longer than {TIME_LIMIT_S} s")
    sys.stdout.write(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed with exit status {simulated.returncode}")
    return summary(simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sequencer testbench in Icarus")
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("sources", nargs="*", help="sources in place of the RTL and the bench")
    args = parser.parse_args(argv)

    workdir = args.out or os.environ.get("SIGNOFF_DIR")
    if not workdir:
        print("sequencer_sim: no --out and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        run(workdir, [Path(source) for source in args.sources] or SOURCES)
    except (BenchError, OSError) as error:
        print(f"sequencer_sim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
