#!/usr/bin/env python3
# ------------------------------------------------------------------------
# array_loads.py  typed array loads against the drawn column
# ------------------------------------------------------------------------
"""Compare the wiring typed in benches/lib/array_loads.spice with the
capacitance-only extractions of the drawn column and replica column and the
column's cell width.

    python3 scripts/array_loads.py [PARAMS] [EXTRACTED_FOLDER] [GDS]

Prints each figure beside the extraction's, and exits 1 on a difference
over TOLERANCE or on any input that cannot be read.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from bitline import ModelError, spice_number, wire_capacitance  # noqa: E402

PARAMS = ROOT / "benches/lib/array_loads.spice"
EXTRACTED = ROOT / "build/extracted"
GDS = ROOT / "build/gds/column.gds"
TOLERANCE = 0.10
CELL = "column"
WORDS = 16

# ---------------------------------------------------------------- parameter to nets
# A parameter stands for every net listed in its cell, each within the
# tolerance.
NETS = {
    "c_wl_inner": (CELL, [f"wl{row}" for row in range(1, WORDS - 1)]),
    "c_wl_edge": (CELL, ["wl0", f"wl{WORDS - 1}"]),
    "c_bl_wire": (CELL, ["bl"]),
    "c_blb_wire": (CELL, ["blb"]),
    "c_sae_column": (CELL, ["sae"]),
    "c_pre_column": (CELL, ["pre_n"]),
    "c_wden_column": (CELL, ["wden"]),
    "c_latch_column": (CELL, ["latch"]),
    "c_rwl_replica": ("replica_column", ["rwl"]),
}
WIDTH = "column_pitch"

_PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*\$\s*extraction:", re.I)


class LoadError(ValueError):
    """An input that cannot be read or compared."""


def extraction_params(text):
    """Parameters marked as taken from the extraction, with their values."""
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _PARAM.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            params[name] = spice_number(value)
        except ModelError:
            raise LoadError(f"line {number}: {name} is not a number: {value!r}") from None
    if not params:
        raise LoadError("no parameter is marked as taken from the extraction")
    return params


def cell_width(gds):
    """Width of the top cell of a GDS file, in um."""
    import klayout.db as db

    if not Path(gds).is_file():
        raise LoadError(f"{gds}: no layout; run make layout")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LoadError(f"{gds}: expected one top cell, found {len(tops)}")
    return tops[0].dbbox().width()


def compare(params, netlists, width=None):
    """Rows of (parameter, net, typed, extracted, relative error), every marked parameter covered.

    netlists maps each cell to its extracted netlist text.
    """
    unknown = sorted(set(params) - set(NETS) - {WIDTH})
    if unknown:
        raise LoadError(f"no extracted net is known for {', '.join(unknown)}")
    missing = sorted(set(NETS) - set(params))
    if missing:
        raise LoadError(f"not typed: {', '.join(missing)}")
    rows = []
    for name, (cell, nets) in NETS.items():
        if cell not in netlists:
            raise LoadError(f"{name}: no extraction of {cell}")
        for net in nets:
            try:
                extracted = wire_capacitance(netlists[cell], cell, net)
            except ModelError as error:
                raise LoadError(f"{cell} {net}: {error}") from None
            rows.append((name, net, params[name], extracted, abs(params[name] - extracted) / extracted))
    if WIDTH in params:
        if width is None:
            raise LoadError(f"{WIDTH} is typed but no layout width was given")
        rows.append((WIDTH, "cell width", params[WIDTH], width, abs(params[WIDTH] - width) / width))
    return rows


def read_extractions(folder):
    """Extracted netlist text of every cell that a parameter names, from folder/CELL.spice."""
    texts = {}
    for cell in sorted({cell for cell, _ in NETS.values()}):
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise LoadError(f"{path}: no extraction; run make build")
        texts[cell] = path.read_text()
    return texts


def heaviest_rows(netlist, share=0.01):
    """Rows whose wordline wiring is within share of the heaviest."""
    loads = [wire_capacitance(netlist, CELL, f"wl{row}") for row in range(WORDS)]
    top = max(loads)
    return [row for row, load in enumerate(loads) if load >= top * (1 - share)]


def main(argv):
    params_path, extracted, gds = (list(map(Path, argv)) + [PARAMS, EXTRACTED, GDS][len(argv):])[:3]
    try:
        params = extraction_params(params_path.read_text())
        rows = compare(params, read_extractions(extracted), cell_width(gds))
    except (LoadError, OSError) as error:
        print(f"array_loads: {error}", file=sys.stderr)
        return 1
    worst = 0.0
    for name, net, typed, extracted_value, error in rows:
        scale = 1 if name == WIDTH else 1e15
        print(f"{name:16s} {net:12s} typed {typed * scale:8.3f}  extracted {extracted_value * scale:8.3f}  {error:6.1%}")
        worst = max(worst, error)
    print(f"array_loads_worst_error_pct = {worst * 100:.2f}")
    return 0 if worst <= TOLERANCE else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
