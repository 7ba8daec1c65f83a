#!/usr/bin/env python3
# ------------------------------------------------------------------------
# datasheet_tables.py  characteristics tables from a signoff run
# ------------------------------------------------------------------------
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import spice_run

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = (ROOT / "signoff" / "bomreadguard.limits.toml", ROOT / "signoff" / "bomreadguard.toml")
CORNERS = ("typical", "slow", "fast", "sf_cold", "fs_hot")

# What each bench simulates: the drawn leaves run from their extraction
VIEWS = {
    "macro_rw": "extracted column and generator",
    "macro_short": "extracted column and generator",
    "macro_power": "extracted column and generator",
    "macro_leakage": "extracted column and generator",
    "macro_wakeup": "extracted column and generator",
    "column_read": "extracted column and generator",
    "column_split": "extracted column and generator",
    "cell_rsnm": "extracted generator",
    "cell_wm": "extracted generator",
    "cell_vmin": "extracted generator",
    "wlgen_trim": "extracted generator",
    "wlgen_loop": "extracted generator",
    "wlgen_startup": "extracted generator",
    "power_switch_droop": "schematic",
    "sense_offset": "schematic",
    "trim_model": "margin model",
    "model_bitline": "model against the extracted column",
    "sequencer_sim": "RTL in Icarus",
    "sequencer_flow": "routed sequencer in OpenROAD",
}
_WHERE = re.compile(r"^(?P<corner>[a-z_]+)(?: temp=(?P<temp>-?\d+))?(?P<samples>, (?:3sigma|sigma) of \d+ samples)?$")
MODEL_FIGURES = ("bl_diff_model_mv", "bl_diff_extracted_mv", "bl_diff_error_pct")


class TableError(RuntimeError):
    """A run or a configuration that the tables cannot use."""


# ------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------
def load_rows(paths=CONFIGS):
    """Every [[spec]] row of the configuration, in order."""
    rows = []
    for path in paths:
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    return rows


def load_values(path):
    """Values of a run by row and corner; a temperature or sample set is kept in the key."""
    try:
        handle = Path(path).open(newline="")
    except FileNotFoundError:
        raise TableError(f"{path}: no values of a run") from None
    values = {}
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table of signoff")
        for line in reader:
            match = _WHERE.match(line["where"])
            if not match:
                raise TableError(f"{path}: unknown place {line['where']!r} of row {line['row']}")
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: value of {line['row']} is not a number: {line['value']!r}") from None
            key = (line["row"], match.group("corner"), match.group("temp"))
            values.setdefault(key, []).append(value)
    if not values:
        raise TableError(f"{path}: no values")
    return values


def judged(row, found):
    """The value that the row judges: the lower of a 3-sigma pair for a minimum, else the higher."""
    if len(found) == 1:
        return found[0]
    return min(found) if "min" in row else max(found)


def model_figures(spec_dir):
    """Model, extracted and error of model_bitline at each corner that ran."""
    table = {}
    for corner in CORNERS:
        log = Path(spec_dir) / "model_bitline" / corner / "command.log"
        if not log.exists():
            continue
        table[corner] = spice_run.figures(log.read_text(), MODEL_FIGURES, log, TableError)
    return table


# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------
def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def cell_text(row, values, corner):
    found = sorted((temp, judged(row, numbers)) for (name, place, temp), numbers in values.items()
                   if name == row["name"] and place == corner)
    if not found:
        return ""
    if len(found) == 1 and found[0][0] is None:
        return f"{found[0][1]:.4g}"
    return ", ".join(f"{value:.4g} ({temp} C)" for temp, value in found)


def characteristics(rows, values):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - parameter", "     - unit", "     - limit", *[f"     - {corner}" for corner in CORNERS],
             "     - view"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in VIEWS:
            raise TableError(f"row {row['name']}: no view known for bench {bench}")
        limit = limit_text(row) + (" (stretch)" if row.get("stretch") else "")
        if "samples" in row:
            statistic = "sigma" if row.get("statistic") == "sigma" else "mean - 3 sigma"
            limit += f", {statistic} of {row['samples']} samples"
        lines += [f"   * - {row['name']}", f"     - {row.get('unit', '')}", f"     - {limit}",
                  *[f"     - {cell_text(row, values, corner)}" for corner in CORNERS],
                  f"     - {VIEWS[bench]}"]
    return lines


def model_table(figures):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - model (mV)", "     - extracted column (mV)", "     - error (%)"]
    for corner, values in figures.items():
        lines += [f"   * - {corner}", f"     - {values['bl_diff_model_mv']:.1f}",
                  f"     - {values['bl_diff_extracted_mv']:.1f}", f"     - {values['bl_diff_error_pct']:.2f}"]
    return lines


def document(rows, values, figures, run):
    lines = [f".. Generated by scripts/datasheet_tables.py from {run}.", "",
             "The table gives every row of the specification and of the project at each corner",
             "where it is judged. A mismatch row gives the mean minus three sigma of its samples,",
             "and the offset row their sigma.", "",
             *characteristics(rows, values), "",
             "The table gives the bitline model's differential at SAE against the extracted",
             "column's read of row 14 at each corner (model_bitline). Row 14 is the interior row",
             "with the most wordline wiring, so its split at SAE is the smallest; rows 0 and 15",
             "carry about half that wiring and reach SAE with a larger split.", "",
             *model_table(figures), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's characteristics from a signoff run")
    parser.add_argument("spec_dir", help="the run's spec folder, such as build/signoff/bomreadguard/spec")
    parser.add_argument("output")
    parser.add_argument("--run", required=True, help="words that name the run, for the file's first line")
    args = parser.parse_args(argv)
    try:
        rows = load_rows()
        values = load_values(Path(args.spec_dir) / "values.csv")
        figures = model_figures(args.spec_dir)
        if len(figures) != len(CORNERS):
            raise TableError(f"model_bitline ran at {len(figures)} of {len(CORNERS)} corners")
        text = document(rows, values, figures, args.run)
    except (TableError, tomllib.TOMLDecodeError, OSError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
