#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_datasheet.py  datasheet plots from a sign-off run
# ------------------------------------------------------------------------
"""Draws the datasheet's curves from the data files that cell_rsnm, cell_vmin,
wlgen_trim and column_read leave in their run folders. Every file is read
before anything is drawn, and a missing or unreadable one stops the script
with a non-zero exit and no plot written.

    python3 scripts/plot_datasheet.py [--runs build/signoff/bomreadguard/spec] [--out doc]
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import trim_choice

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- run folders
BUTTERFLY_RUN = "cell_rsnm/fast"
VMIN_RUN = "cell_vmin/slow_temp_-40"
TRIM_CORNERS = ["typical", "slow", "fast", "sf_cold", "fs_hot"]
READ_RUN = "column_read/slow_temp_-40"
TRIM_SETTING = trim_choice.TRIM

# The butterfly file at VWL must give the RSNM that its run printed
RSNM_AGREEMENT_MV = 0.05

# cell_vmin writes q = 1 while its sweep runs from 0 to 1, then lowers VDD
VMIN_WRITE_END = 1.0

WIDTH_INCHES = 7.0
DPI = 100


class DataError(RuntimeError):
    """A run's data file that is missing or cannot be read."""


# ---------------------------------------------------------------- readers
def column_name(label):
    """v(xcell.q) -> xcell.q; other labels as written."""
    match = re.fullmatch(r"v\((.+)\)", label)
    return match.group(1) if match else label


def read_table(path, names, min_rows=2):
    """A wrdata file written with wr_vecnames and wr_singlescale.

    Returns the scale column and a dict of the named columns. The scale must
    rise strictly, and every value must be a finite number.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DataError(f"{path}: cannot be read ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty")
    header = [column_name(label) for label in lines[0].split()]
    if not header or _is_number(header[0]):
        raise DataError(f"{path}: no header line of vector names")
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)} (header: {' '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise DataError(f"{path}, line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}, line {number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}, line {number}: value not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise DataError(f"{path}: {len(rows)} rows, expected at least {min_rows}")

    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise DataError(f"{path}: {header[0]} does not rise from row to row")
    return scale, {name: data[:, header.index(name)] for name in names}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_figure(log, name):
    """The last value that a run's log prints as 'name = number'."""
    log = Path(log)
    try:
        text = log.read_text()
    except OSError as error:
        raise DataError(f"{log}: cannot be read ({error.strerror})") from None
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise DataError(f"{log}: no line '{name} = ...'")
    try:
        return float(found[-1])
    except ValueError:
        raise DataError(f"{log}: {name} = {found[-1]} is not a number") from None


def read_view(cells):
    """Which leaves a run simulated from their layouts, from its cells.spice."""
    cells = Path(cells)
    try:
        text = cells.read_text()
    except OSError as error:
        raise DataError(f"{cells}: cannot be read ({error.strerror})") from None
    extracted, schematic = [], []
    for line in text.splitlines():
        if line.startswith(".subckt"):
            continue
        match = re.fullmatch(r"\* (\w+), extracted by \w+", line.strip())
        if match:
            extracted.append(match.group(1))
        elif re.fullmatch(r"\* \w+", line.strip()):
            schematic.append(line.strip()[2:])
    if not extracted and not schematic:
        raise DataError(f"{cells}: names no cell")
    if not extracted:
        return "schematics only"
    if not schematic:
        return f"extracted {' and '.join(extracted)}"
    return f"extracted {' and '.join(extracted)}, other cells from schematics"


def read_trim_code(setting=TRIM_SETTING):
    """The chosen code of benches/lib/trim.spice."""
    try:
        return trim_choice.chosen_code(setting)
    except trim_choice.ChoiceError as error:
        raise DataError(str(error)) from None


def butterfly_squares(columns):
    """RSNM in mV and the largest square in each lobe, as cell_rsnm measures them.

    Curve A is (left_in, left_out), curve B (right_out, right_in), and each
    row holds one point of each on a line x - y = const. Half the diagonal
    distance between the two points is the side of the square with its
    corners on them. The lobes lie between the outer two sign changes.
    With the wordline at VDD the curves can cross twice more near the centre,
    which leaves two small inner lobes of a few mV, so any odd count of
    crossings is read and the largest square of either sign is taken.
    Returns (rsnm_mv, [(x, y, side), ...]) with each square's lower left corner.
    """
    xa, ya = columns["left_in"], columns["left_out"]
    xb, yb = columns["right_out"], columns["right_in"]
    gap = ((xa + ya) - (xb + yb)) / 2
    positive = gap > 0
    changes = np.flatnonzero(positive[1:] != positive[:-1])
    if len(changes) < 3 or len(changes) % 2 == 0:
        raise DataError(f"butterfly has {len(changes)} crossings, expected 3 or another odd count")
    first, last = changes[0], changes[-1] + 1
    lobe = gap[first:last + 1]
    high, low = first + np.argmax(lobe), first + np.argmin(lobe)
    squares = [(xb[high], yb[high], gap[high]), (xa[low], ya[low], -gap[low])]
    return 1000 * min(gap[high], -gap[low]), squares


def after_write(sweep, columns, end=VMIN_WRITE_END):
    """The points of the Vmin sweep after the write, where VDD falls."""
    keep = sweep >= end
    if keep.sum() < 2:
        raise DataError(f"the Vmin sweep holds no points past s = {end}")
    return {name: values[keep] for name, values in columns.items()}


# ---------------------------------------------------------------- loading
def shown(folder):
    folder = Path(folder).resolve()
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        return str(folder)


def load_butterfly(runs):
    folder = runs / BUTTERFLY_RUN
    names = ["left_in", "left_out", "right_in", "right_out", "wl"]
    _, rail = read_table(folder / "cell_rsnm_butterfly.txt", names, min_rows=50)
    _, full = read_table(folder / "cell_rsnm_butterfly_vdd.txt", names, min_rows=50)
    printed = read_figure(folder / "run.log", "rsnm_mv")
    rail["rsnm_mv"], rail["squares"] = butterfly_squares(rail)
    full["rsnm_mv"], full["squares"] = butterfly_squares(full)
    if abs(rail["rsnm_mv"] - printed) > RSNM_AGREEMENT_MV:
        raise DataError(f"{folder}: the butterfly gives {rail['rsnm_mv']:.2f} mV, the run printed rsnm_mv = {printed}")
    return {"rail": rail, "full": full, "view": read_view(folder / "cells.spice"), "folder": shown(folder)}


def load_vmin(runs):
    folder = runs / VMIN_RUN
    sweep, columns = read_table(folder / "cell_vmin_sweep.txt", ["vdd", "vwl", "xgen.tap", "xcell.q", "xcell.qb"],
                                min_rows=50)
    return {"sweep": after_write(sweep, columns), "vmin_v": read_figure(folder / "run.log", "vmin_v"),
            "view": read_view(folder / "cells.spice"), "folder": shown(folder)}


def load_trim(runs):
    corners = {}
    for corner in TRIM_CORNERS:
        folder = runs / "wlgen_trim" / corner
        code, columns = read_table(folder / "wlgen_trim_rail.txt", ["vwl"], min_rows=8)
        if not np.array_equal(code, np.arange(8)):
            raise DataError(f"{folder / 'wlgen_trim_rail.txt'}: codes {code.tolist()}, expected 0 to 7")
        corners[corner] = columns["vwl"]
    folder = runs / "wlgen_trim"
    return {"corners": corners, "code": read_trim_code(), "view": read_view(folder / TRIM_CORNERS[0] / "cells.spice"),
            "folder": shown(folder)}


def load_read(runs):
    folder = runs / READ_RUN
    time, columns = read_table(folder / "column_read_wave.txt", ["clk", "wordline", "vwl", "bl", "blb", "sae", "q15"],
                               min_rows=100)
    return {"time_ns": time * 1e9, "wave": columns, "access_ns": read_figure(folder / "run.log", "t_access_rise_ns"),
            "view": read_view(folder / "cells.spice"), "folder": shown(folder)}


# ---------------------------------------------------------------- drawing
def caption(figure, data):
    figure.text(0.01, 0.005, f"run {data['folder']}\nview: {data['view']}", fontsize=7, color="0.35",
                ha="left", va="bottom", linespacing=1.3)


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    width, height = (figure.get_size_inches() * DPI).round().astype(int)
    print(f"{shown(path)}: {width} x {height} px, {path.stat().st_size / 1024:.0f} kB")


def draw_butterfly(plt, data, path):
    from matplotlib.patches import Rectangle

    figure, axis = plt.subplots(figsize=(WIDTH_INCHES, 6.8))
    vdd = np.median(data["full"]["wl"])
    for key, colour, style in (("rail", "tab:blue", "-"), ("full", "tab:red", "--")):
        curves = data[key]
        label = (f"wordline at {'VWL' if key == 'rail' else 'VDD'} ({np.median(curves['wl']):.3f} V), "
                 f"RSNM {curves['rsnm_mv']:.1f} mV")
        axis.plot(curves["left_in"], curves["left_out"], color=colour, ls=style, lw=1.4, label=label)
        axis.plot(curves["right_out"], curves["right_in"], color=colour, ls=style, lw=1.4)
        for x, y, side in curves["squares"]:
            axis.add_patch(Rectangle((x, y), side, side, facecolor=colour, alpha=0.18, edgecolor=colour, lw=0.8))
    axis.plot([0, vdd], [0, vdd], color="0.6", lw=0.5)
    axis.set_xlim(-0.02, vdd + 0.02)
    axis.set_ylim(-0.02, vdd + 0.02)
    axis.set_aspect("equal")
    axis.set_xlabel("V(Q) (V)")
    axis.set_ylabel("V(QB) (V)")
    axis.grid(True, lw=0.3)
    axis.legend(loc="upper right", fontsize=8)
    axis.text(0.02, 0.02, "shaded: largest square in each lobe", transform=axis.transAxes, fontsize=8)
    axis.set_title("Read butterfly at fast, wordline at the underdriven rail VWL and at VDD", fontsize=10)
    caption(figure, data)
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    save(figure, path)


def draw_vmin(plt, data, path):
    sweep = data["sweep"]
    figure, axis = plt.subplots(figsize=(WIDTH_INCHES, 4.6))
    axis.plot(sweep["vdd"], sweep["xcell.q"], lw=1.3, label="Q (stores 1)")
    axis.plot(sweep["vdd"], sweep["xcell.qb"], lw=1.3, label="QB")
    axis.plot(sweep["vdd"], sweep["vwl"], lw=1.3, label="VWL (wordline)")
    axis.plot(sweep["vdd"], sweep["xgen.tap"], "k:", lw=1.0, label="VWL target (tap)")
    axis.axvline(data["vmin_v"], color="0.4", ls="--", lw=0.9)
    axis.annotate(f"read Vmin {data['vmin_v']:.3f} V", (data["vmin_v"], 1.0), xytext=(6, 0),
                  textcoords="offset points", fontsize=8)
    axis.set_xlim(sweep["vdd"].min(), sweep["vdd"].max())
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("V")
    axis.grid(True, lw=0.3)
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title("Read Vmin sweep at slow, -40 C, wordline open, bitlines at VDD", fontsize=10)
    caption(figure, data)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, path)


def draw_trim(plt, data, path):
    figure, axis = plt.subplots(figsize=(WIDTH_INCHES, 4.6))
    codes = np.arange(8)
    for corner, rail in data["corners"].items():
        axis.plot(codes, rail, marker="o", ms=3.5, lw=1.1, label=corner)
    axis.axvline(data["code"], color="0.4", ls="--", lw=0.9)
    axis.annotate(f"chosen code {data['code']}", (data["code"], 0.99), xycoords=("data", "axes fraction"),
                  xytext=(5, -12), textcoords="offset points", fontsize=8)
    axis.set_xticks(codes)
    axis.set_xlabel("trim code")
    axis.set_ylabel("VWL (V)")
    axis.grid(True, lw=0.3)
    axis.legend(loc="upper right", fontsize=8, title="corner", title_fontsize=8)
    axis.set_title("Wordline rail VWL against trim code at the five corners, one row open", fontsize=10)
    caption(figure, data)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, path)


def draw_read(plt, data, path):
    time, wave = data["time_ns"], data["wave"]
    figure, axes = plt.subplots(4, 1, figsize=(WIDTH_INCHES, 6.8), sharex=True)
    axes[0].plot(time, wave["clk"], lw=1.0, label="CLK")
    axes[0].plot(time, wave["sae"], lw=1.0, label="SAE")
    axes[1].plot(time, wave["wordline"], lw=1.0, label="WL")
    axes[1].plot(time, wave["vwl"], "k:", lw=1.0, label="VWL")
    axes[2].plot(time, wave["bl"], lw=1.0, label="BL")
    axes[2].plot(time, wave["blb"], lw=1.0, label="BLB")
    axes[3].plot(time, wave["q15"], lw=1.0, label="Q15")
    axes[3].axvline(data["access_ns"], color="0.4", ls="--", lw=0.9)
    axes[3].annotate(f"access {data['access_ns']:.3f} ns", (data["access_ns"], 0.5),
                     xycoords=("data", "axes fraction"), xytext=(5, 0), textcoords="offset points", fontsize=8)
    top = max(values.max() for values in wave.values())
    for axis in axes:
        axis.set_ylim(-0.1, top + 0.15)
        axis.set_ylabel("V")
        axis.grid(True, lw=0.3)
        axis.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=8, frameon=False)
        axis.axvline(0, color="0.6", lw=0.6)
    axes[-1].set_xlabel("time from the launching CLK edge (ns)")
    axes[-1].set_xlim(time[0], time[-1])
    axes[0].set_title("Read of a 1 on the critical column at slow, -40 C, after ten back-to-back accesses",
                      fontsize=10)
    caption(figure, data)
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    save(figure, path)


# ---------------------------------------------------------------- main
PLOTS = [("rsnm_butterfly.png", load_butterfly, draw_butterfly),
         ("vmin_sweep.png", load_vmin, draw_vmin),
         ("vwl_trim.png", load_trim, draw_trim),
         ("column_read_wave.png", load_read, draw_read)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff/bomreadguard/spec",
                        help="folder that holds one folder for each bench")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    loaded, errors = [], []
    for name, load, draw in PLOTS:
        try:
            loaded.append((name, load(args.runs), draw))
        except DataError as error:
            errors.append(str(error))
    if errors:
        for error in errors:
            print(f"plot_datasheet: {error}", file=sys.stderr)
        print("plot_datasheet: no plot written", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    for name, data, draw in loaded:
        draw(plt, data, args.out / name)
        plt.close("all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
