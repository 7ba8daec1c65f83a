# ------------------------------------------------------------------------
# test_routed_cells.py  simulated sequencer cells against the routed layout
# ------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VARIANTS = ["sequencer", "sequencer_fastwake"]


# ---------------------------------------------------------------- readers
def fill_cells(config):
    """The flow's FILL_CELLS, which hold no devices and are not simulated."""
    found = re.findall(r"^export\s+FILL_CELLS\s*=\s*(.+)$", config, re.MULTILINE)
    if len(found) != 1 or not found[0].split():
        raise ValueError("the flow configuration names no fill cells")
    return set(found[0].split())


def spice_form(instance):
    """The instance's name as gl2spice writes it: step[2] becomes xstep_2_."""
    return "x" + re.sub(r"\W", "_", instance).lower()


def layout_cells(text):
    """Every placed instance of a DEF and its kit cell."""
    section = re.search(r"^COMPONENTS (\d+) ;$(.*?)^END COMPONENTS$", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise ValueError("the DEF holds no COMPONENTS section")
    cells = {}
    for line in section[2].strip().split("\n"):
        match = re.fullmatch(r"\s*- (\S+) (\w+) (?:\+ .*)?;", line)
        if not match:
            raise ValueError(f"DEF: cannot read '{line.strip()}'")
        cells[re.sub(r"\\(.)", r"\1", match[1])] = match[2]
    if len(cells) != int(section[1]):
        raise ValueError(f"the DEF states {section[1]} components and lists {len(cells)}")
    return cells


def netlist_cells(text):
    """Every instance of a flat Verilog netlist and its kit cell."""
    found = re.findall(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\(", text, re.MULTILINE)
    return {name.lstrip("\\"): cell for cell, name in found if cell != "module"}


def spice_cells(text, subckt):
    """Every subcircuit instance inside one .subckt and its kit cell."""
    body = re.search(rf"^\.subckt {subckt} .*?$(.*?)^\.ends {subckt}$", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError(f"the SPICE holds no subcircuit {subckt}")
    cells = {}
    for line in body[1].strip().split("\n"):
        if line.lower().startswith("x"):
            words = line.split()
            if words[0] in cells:
                raise ValueError(f"SPICE: {words[0]} is placed twice")
            cells[words[0]] = words[-1]
    return cells


def differences(routed, simulated, fill):
    """What the simulated cells lack, add or change against the routed ones, fill excepted."""
    placed = {}
    for name, cell in routed.items():
        if cell in fill:
            continue
        if spice_form(name) in placed:
            raise ValueError(f"two routed instances share the SPICE name {spice_form(name)}")
        placed[spice_form(name)] = cell
    found = [f"missing {name} ({cell})" for name, cell in sorted(placed.items()) if name not in simulated]
    found += [f"extra {name} ({cell})" for name, cell in sorted(simulated.items()) if name not in placed]
    found += [f"{name} is {simulated[name]}, routed as {cell}"
              for name, cell in sorted(placed.items()) if name in simulated and simulated[name] != cell]
    return found


FILL = fill_cells((ROOT / "flow" / "config.mk").read_text())


# ---------------------------------------------------------------- cases
def case(name):
    return (CASES / name).read_text()


def test_fill_cells_of_the_flow():
    assert FILL == {"sg13g2_fill_1", "sg13g2_fill_2"}


def test_missing_fill_rule_fails():
    with pytest.raises(ValueError, match="no fill cells"):
        fill_cells("export FILL_CELLS =\n")


def test_layout_cells_read_escapes():
    cells = layout_cells(case("routed_cells.def"))
    assert cells["wake_count[0]$_DFF_PN0_"] == "sg13g2_dfrbpq_1"
    assert len(cells) == 7


def test_matching_pair():
    routed = layout_cells(case("routed_cells.def"))
    assert differences(routed, spice_cells(case("routed_cells.spice"), "sequencer"), FILL) == []


@pytest.mark.parametrize("spice, found", [
    ("routed_cells_missing.spice", ["missing xantenna_1 (sg13g2_antennanp)"]),
    ("routed_cells_retyped.spice", ["xwordline_gate is sg13g2_nor3_1, routed as sg13g2_nor3_2"]),
    ("routed_cells_extra.spice", ["extra xclkbuf_0_clk (sg13g2_buf_2)"]),
])
def test_differences_are_found(spice, found):
    routed = layout_cells(case("routed_cells.def"))
    assert differences(routed, spice_cells(case(spice), "sequencer"), FILL) == found


def test_fill_cell_counts_without_the_rule():
    routed = layout_cells(case("routed_cells.def"))
    found = differences(routed, spice_cells(case("routed_cells.spice"), "sequencer"), set())
    assert found == ["missing xfiller_0_0 (sg13g2_fill_2)", "missing xfiller_0_2 (sg13g2_fill_1)"]


def test_netlist_cells_are_routed_cells():
    routed = layout_cells(case("routed_cells.def"))
    cells = netlist_cells(case("routed_cells.v"))
    assert cells == {name: cell for name, cell in routed.items()
                     if cell not in FILL and cell != "sg13g2_antennanp"}


def test_other_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit sequencer_fastwake"):
        spice_cells(case("routed_cells.spice"), "sequencer_fastwake")


def test_garbled_def_fails():
    with pytest.raises(ValueError, match="cannot read"):
        layout_cells(case("routed_cells.def").replace("    - _15_ sg13g2_a21oi_2 +", "    - _15_ +"))


def test_short_def_fails():
    with pytest.raises(ValueError, match="states 8 components and lists 7"):
        layout_cells(case("routed_cells.def").replace("COMPONENTS 7 ;", "COMPONENTS 8 ;"))


# ---------------------------------------------------------------- built views
@pytest.mark.parametrize("variant", VARIANTS)
def test_simulated_view_is_the_routed_layout(variant):
    results = ROOT / "build" / "flow" / variant / "orfs" / "results" / "ihp-sg13g2" / "sequencer" / "base"
    routed = layout_cells((results / "6_final.def").read_text())
    simulated = spice_cells((ROOT / "build" / "gl" / f"{variant}.spice").read_text(), variant)
    assert differences(routed, simulated, FILL) == []

    netlist = netlist_cells((results / "6_final.v").read_text())
    assert netlist and all(routed.get(name) == cell for name, cell in netlist.items())
