#!/usr/bin/env python3
# ------------------------------------------------------------------------
# ihp_rules.py  substrate-tie distance and wide-metal spacing
# ------------------------------------------------------------------------
"""Measure LU.b and the wide-metal spacing rules on flat GDS layouts.

The derivations follow the kit's KLayout deck in
libs.tech/klayout/tech/drc: ihp-sg13g2.drc (PWell, N+ and P+ Activ, ptap),
rule_decks/feol/7_2_latchup.drc (LU.b), rule_decks/beol/5_16_metal1.drc
(M1.e, M1.f), rule_decks/beol/5_17_metaln.drc (Mn.e, Mn.f) and
rule_decks/beol/5_25_topmetal2.drc (TM2.bR), with the values of
rule_decks/sg13g2_tech_default.json. The kit's deck remains the authority.

The exit status is 0 when every count is zero, 1 on a violation and 2 when
a file cannot be checked.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------- layers
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

# ---------------------------------------------------------------- rules
LU_B_DISTANCE = 20.0
LU_B_STEP     = 0.5

# The kit adds 1 nm to every parallel-run limit, so a run must exceed it.
RUN_MARGIN = 0.001

# name, layer, IND excluded, then (kit rule, width above, run above, space)
WIDE_SPACE = (
    ("metal1_wide_space",    (8, 0),   False, (("M1.e", 0.30, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.60))),
    ("metal2_wide_space",    (10, 0),  False, (("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.60))),
    ("metal3_wide_space",    (30, 0),  False, (("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.60))),
    ("metal4_wide_space",    (50, 0),  False, (("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.60))),
    ("metal5_wide_space",    (67, 0),  False, (("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.60))),
    ("topmetal2_wide_space", (134, 0), True,  (("TM2.bR", 5.0, 50.0, 5.0),)),
)

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    """A layout that cannot be checked."""


# ---------------------------------------------------------------- reading
def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS file (no GDSII header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS: {error}") from None

    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def dbu_of(layout, microns):
    return int(round(microns / layout.dbu))


# ---------------------------------------------------------------- LU.b
def lu_b(layout, top):
    """Parts of N+ Activ in PWell that no ptap reaches, each with its nearest tie (um)."""
    activ = shapes(layout, top, ACTIV)
    if activ.is_empty():
        raise CheckError("no Activ (1/0) in the layout, so LU.b cannot be measured")
    psd = shapes(layout, top, PSD)
    digisub = shapes(layout, top, DIGISUB)

    # PWell as the kit derives it, with a 1 nm cut along every DigiSub border
    not_pwell = shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK)
    not_pwell += digisub - digisub.sized(-max(1, dbu_of(layout, 0.001)))

    n_active = (activ - psd - shapes(layout, top, NSD_BLOCK)) - not_pwell
    ptap = (activ & psd) - not_pwell

    # Grown in 0.5 um octagon steps as the kit's deck does, so the corners
    # of the reach come out the same.
    reach = ptap.dup()
    step = dbu_of(layout, LU_B_STEP)
    for _ in range(math.ceil(LU_B_DISTANCE / LU_B_STEP)):
        reach = reach.sized(step, step, 1)

    # Every part of an N+ area must lie within reach, so the parts beyond it
    # are the places, not only the areas that no part of the reach touches.
    places = []
    for polygon in (n_active - reach).each():
        places.append((polygon.bbox().to_dtype(layout.dbu), nearest(layout, polygon, ptap)))
    return sorted(places, key=lambda place: (place[0].left, place[0].bottom))


def nearest(layout, polygon, ptap):
    if ptap.is_empty():
        return None
    span = ptap.bbox() + polygon.bbox()
    pairs = db.Region(polygon).separation_check(ptap, span.width() + span.height() + 1, False,
                                                db.Region.Euclidian, None, None, None, False)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) * layout.dbu if distances else None


# ---------------------------------------------------------------- wide-metal spacing
def wide_space(layout, top, layer, ind_excluded, rules):
    """Kit rule, space (um) and marker box of every wide-line violation."""
    metal = shapes(layout, top, layer)
    base = metal - shapes(layout, top, IND) if ind_excluded else metal
    places = []
    for rule, width, run, space in rules:
        half = dbu_of(layout, width / 2)
        wide = base.sized(-half).sized(half)
        run_limit = dbu_of(layout, run + RUN_MARGIN)
        limits = (dbu_of(layout, space), False, db.Region.Euclidian, None, run_limit, None)
        beside = metal.separation_check(wide, *limits)

        # The kit's two-layer check misses two wide lines facing each other,
        # because the edges a wide line has on both inputs shield each other.
        # Their space is measured again on the wide parts alone.
        facing = wide.space_check(*limits)

        found = {}
        for pair in list(beside.each()) + list(facing.each()):
            found.setdefault(frozenset((forward(pair.first), forward(pair.second))), pair)
        for pair in found.values():
            places.append((rule, pair.distance() * layout.dbu, pair.bbox().to_dtype(layout.dbu)))
    return sorted(places, key=lambda place: (place[0], place[2].left, place[2].bottom))


def forward(edge):
    return edge if (edge.p1.x, edge.p1.y) <= (edge.p2.x, edge.p2.y) else edge.swapped_points()


# ---------------------------------------------------------------- report
def check(path):
    """Top cell name and the places of every rule, in print order."""
    layout, top = load(path)
    try:
        results = {"lu_b": lu_b(layout, top)}
    except CheckError as error:
        raise CheckError(f"{path}: {error}") from None
    for name, layer, ind_excluded, rules in WIDE_SPACE:
        results[name] = wide_space(layout, top, layer, ind_excluded, rules)
    return top.name, results


def box_text(box):
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


def report(path, top_name, results):
    lines = [f"{path} (top cell {top_name})"]
    for name, places in results.items():
        lines.append(f"{name} = {len(places)}")
        for place in places:
            if name == "lu_b":
                box, distance = place
                tie = "no ptap in the layout" if distance is None else f"nearest ptap {distance:.3f} um"
                lines.append(f"  LU.b N+ Activ {box_text(box)}, {tie}")
            else:
                rule, space, box = place
                lines.append(f"  {rule} space {space:.3f} um at {box_text(box)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of flat GDS layouts")
    parser.add_argument("layouts", nargs="+", help="GDS files, one top cell each")
    arguments = parser.parse_args(argv)

    status = 0
    for path in arguments.layouts:
        try:
            top_name, results = check(path)
        except CheckError as error:
            print(f"ihp_rules: {error}", file=sys.stderr)
            status = 2
            continue
        except (RuntimeError, OSError) as error:
            print(f"ihp_rules: {path}: check failed: {error}", file=sys.stderr)
            status = 2
            continue
        print(report(path, top_name, results))
        if any(results.values()) and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
