# ------------------------------------------------------------------------
# test_model_bitline.py  parsing and comparison of the bitline bench
# ------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bitline as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------- figures
def test_figures_reads_named_values():
    log = "Doing analysis at TEMP = -40\nrail_v = 0.893443\ni_top = 2.89141E-05\nother = 3\n"
    assert bench.figures(log, ("rail_v", "i_top"), "devices") == {"rail_v": 0.893443, "i_top": 2.89141e-05}


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="i_top"):
        bench.figures("rail_v = 0.89\n", ("rail_v", "i_top"), "devices")


def test_garbled_figure_fails():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.figures("rail_v = nope\n", ("rail_v",), "devices")


def test_non_finite_figure_fails():
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.figures("rail_v = nan\n", ("rail_v",), "devices")


# ---------------------------------------------------------------- waveform
def test_waveform_is_read():
    times, volts = bench.read_waveform(CASES / "wordline_good.txt")
    assert times == [0.0, 2e-12, 4e-12]
    assert volts == [0.0, 0.1, 0.3]


@pytest.mark.parametrize("name", ["wordline_garbled.txt", "no_such_wordline.txt"])
def test_bad_waveform_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_waveform(CASES / name)


# ---------------------------------------------------------------- comparison
@pytest.mark.parametrize("model, reference, error", [(212.29, 206.77, 2.67), (180.0, 200.0, 10.0),
                                                     (220.0, 200.0, 10.0), (400.0, 200.0, 100.0)])
def test_error_in_per_cent_of_the_transistors(model, reference, error):
    assert bench.error_pct(model, reference) == pytest.approx(error, abs=0.01)


@pytest.mark.parametrize("reference", [0.0, -50.0])
def test_no_error_without_a_split(reference):
    with pytest.raises(bench.BenchError):
        bench.error_pct(100.0, reference)


# ---------------------------------------------------------------- decks
def test_probes_follow_the_extracted_names():
    text = ".ic v(xcol.xcell15.q)=0\n.save v(xcol.bl) v(wl15)\n"
    assert bench.extracted_names(text) == ".ic v(xcol.xcell15_q)=0\n.save v(xcol.bl) v(wl15)\n"


def test_load_deck_drives_bl_and_drops_wire_capacitors():
    netlist = (CASES / "column_extracted_small.spice").read_text()
    deck = bench.load_deck(netlist, [True, False])
    assert ".subckt column_probe wl0 wl1 pre_n sae wden latch d q vdd vddp vss bl blb" in deck
    assert "Cw" not in deck
    assert "vbl  bl  0 dc {vdd} ac 1" in deck
    assert ".nodeset v(xprobe.xcell0_q)={vdd} v(xprobe.xcell0_qb)={0}" in deck
    assert ".nodeset v(xprobe.xcell1_q)={0} v(xprobe.xcell1_qb)={vdd}" in deck


def test_load_deck_refuses_an_unknown_port():
    netlist = ".subckt column wl0 pre_n extra vdd vss\nX0 bl wl0 n vss sg13_lv_nmos\n.ends column\n"
    with pytest.raises(bench.BenchError, match="extra"):
        bench.load_deck(netlist, [True])


# ---------------------------------------------------------------- replica
REPLICA = """.subckt replica_column rwl pre_n rbl vdd vss
xcell0 rbl rblb rwl vdd vss replica_cell
xcell1 rbl rblb rwl vdd vss replica_cell
xcell2 rbl rblb vss vdd vss replica_cell
xprecharge rbl rblb pre_n vdd precharge
Cw0 rbl vss 5f
.ends replica_column
"""


def test_replica_cells_on_the_replica_row_are_counted():
    assert bench.replica_cells(REPLICA) == 2
    assert bench.replica_cells(REPLICA.replace("rblb vss vdd", "rblb rwl vdd")) == 3


def test_project_replica_column_puts_every_cell_on_the_row():
    assert bench.replica_cells(bench.REPLICA_SCHEMATIC.read_text()) == 16


@pytest.mark.parametrize("text", [REPLICA.replace(" rwl vdd vss replica_cell", " vss vdd vss replica_cell"),
                                  REPLICA.replace("xcell1 rbl rblb rwl vdd vss", "xcell1 rbl rwl vdd vss")])
def test_replica_without_cells_on_the_row_or_garbled_fails(text):
    with pytest.raises(bench.BenchError):
        bench.replica_cells(text)


def test_replica_load_deck_drives_rbl_with_the_trip_inverter_and_no_wire():
    deck = bench.replica_load_deck(REPLICA)
    assert ".subckt replica_probe rwl pre_n rbl vdd vss" in deck
    assert "Cw0" not in deck
    assert "xprobe pin_rwl pin_pre_n rbl pin_vdd pin_vss replica_probe" in deck
    assert "xtimer rbl 0 sae sae_n vddp 0 sense_timer" in deck
    assert "vrbl rbl 0 dc {vdd} ac 1" in deck

