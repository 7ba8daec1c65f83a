# ------------------------------------------------------------------------
# test_array_loads.py  typed array loads against the extraction
# ------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import array_loads as loads  # noqa: E402
import gen_macro  # noqa: E402


def netlist(values, cell="column"):
    """A subcircuit with one capacitor to vss on each named net."""
    body = "".join(f"C{index} {net} vss {value}\n" for index, (net, value) in enumerate(values.items()))
    return f".subckt {cell} a b\n{body}.ends {cell}\n"


def netlists(values, replica=None):
    return {"column": netlist(values), "replica_column": netlist(replica or {"rwl": "37f"}, "replica_column")}


def typed(**values):
    return "".join(f".param {name} = {value} $ extraction: test\n" for name, value in values.items())


WIRES = {f"wl{row}": "2.8f" for row in range(1, 15)} | {"wl0": "1.5f", "wl15": "1.5f", "bl": "7f", "blb": "7f",
                                                         "sae": "2f", "pre_n": "0.4f", "wden": "0.4f",
                                                         "latch": "1.7f"}
TYPED = dict(c_wl_inner="2.8f", c_wl_edge="1.5f", c_bl_wire="7f", c_blb_wire="7f", c_sae_column="2f",
             c_pre_column="0.4f", c_wden_column="0.4f", c_latch_column="1.7f", c_rwl_replica="37f")


# ---------------------------------------------------------------- the drawn column
def test_typed_loads_match_the_current_extraction():
    """Fails, never skips, when the extraction or the layout is missing (make build)."""
    assert loads.main([]) == 0


def test_read_row_is_among_the_heaviest_interior_rows():
    text = (loads.EXTRACTED / "column.spice").read_text()
    assert gen_macro.READ_ROW in loads.heaviest_rows(text)
    assert gen_macro.READ_ROW not in (0, loads.WORDS - 1)


def test_single_read_bench_reads_the_same_row():
    text = (ROOT / "benches/lib/single_read.spice").read_text()
    pins = dict(re.findall(r"^va(\d)\s+a\d_src\s+0\s+(\S+)\s*$", text, re.M))
    assert sorted(pins) == ["0", "1", "2", "3"]
    assert sum((pins[str(bit)] == "{vdd}") << bit for bit in range(4)) == gen_macro.READ_ROW
    assert all(pins[str(bit)] in ("0", "{vdd}") for bit in range(4))


# ---------------------------------------------------------------- comparison
def test_matching_loads_pass():
    rows = loads.compare(loads.extraction_params(typed(**TYPED)), netlists(WIRES))
    assert max(error for *_, error in rows) < 1e-9


@pytest.mark.parametrize("value", ["3.2f", "2.4f"])
def test_a_load_off_by_more_than_the_tolerance_shows(value):
    rows = loads.compare(loads.extraction_params(typed(**(TYPED | {"c_wl_inner": value}))), netlists(WIRES))
    worst = max(rows, key=lambda row: row[-1])
    assert worst[0] == "c_wl_inner" and worst[-1] > loads.TOLERANCE


def test_a_factor_of_five_shows():
    rows = loads.compare(loads.extraction_params(typed(**(TYPED | {"c_sae_column": "0.4f"}))), netlists(WIRES))
    assert max(error for *_, error in rows) == pytest.approx(0.8)


def test_garbled_value_fails():
    with pytest.raises(loads.LoadError, match="not a number"):
        loads.extraction_params(typed(**(TYPED | {"c_bl_wire": "seven"})))


def test_file_without_marked_figures_fails():
    with pytest.raises(loads.LoadError, match="no parameter"):
        loads.extraction_params(".param c_bl_wire = 7f\n")


def test_untyped_net_fails():
    params = loads.extraction_params(typed(**{name: value for name, value in TYPED.items() if name != "c_sae_column"}))
    with pytest.raises(loads.LoadError, match="not typed: c_sae_column"):
        loads.compare(params, netlists(WIRES))


def test_net_missing_from_the_extraction_fails():
    wires = {net: value for net, value in WIRES.items() if net != "latch"}
    with pytest.raises(loads.LoadError, match="latch"):
        loads.compare(loads.extraction_params(typed(**TYPED)), netlists(wires))


def test_unknown_parameter_fails():
    with pytest.raises(loads.LoadError, match="c_extra"):
        loads.compare(loads.extraction_params(typed(**(TYPED | {"c_extra": "1f"}))), netlists(WIRES))


def test_width_without_a_layout_fails():
    with pytest.raises(loads.LoadError, match="no layout width"):
        loads.compare(loads.extraction_params(typed(**(TYPED | {"column_pitch": "7.065"}))), netlists(WIRES))


def test_missing_extraction_fails(tmp_path):
    assert loads.main([str(loads.PARAMS), str(tmp_path), str(loads.GDS)]) == 1


def test_replica_row_wiring_is_compared_in_its_own_cell():
    rows = loads.compare(loads.extraction_params(typed(**TYPED)), netlists(WIRES, {"rwl": "50f"}))
    worst = max(rows, key=lambda row: row[-1])
    assert worst[0] == "c_rwl_replica" and worst[-1] == pytest.approx(0.26)


def test_missing_replica_extraction_fails():
    with pytest.raises(loads.LoadError, match="replica_column"):
        loads.compare(loads.extraction_params(typed(**TYPED)), {"column": netlist(WIRES)})


# ---------------------------------------------------------------- heaviest row
def test_heaviest_rows_in_both_orders():
    wires = {f"wl{row}": "1f" for row in range(16)}
    assert loads.heaviest_rows(netlist(wires | {"wl3": "2f"})) == [3]
    assert loads.heaviest_rows(netlist(wires | {"wl12": "2f", "wl3": "1.5f"})) == [12]
