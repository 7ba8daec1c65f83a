# ------------------------------------------------------------------------
# test_plot_datasheet.py  readers of the datasheet plots
# ------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_datasheet  # noqa: E402
from plot_datasheet import DataError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["left_in", "left_out", "right_in", "right_out", "wl"]


# ---------------------------------------------------------------- tables
def test_table_known_answer():
    scale, columns = plot_datasheet.read_table(CASES / "datasheet_table.txt", NAMES)
    assert scale.tolist() == [-0.6, -0.3, 0.0, 0.3]
    assert columns["left_in"].tolist() == [0.0, 0.15, 0.6, 1.05]
    assert columns["right_out"].tolist() == [0.25, 0.28, 0.6, 1.12]
    assert columns["wl"].tolist() == [0.9] * 4


def test_table_columns_by_name_not_position():
    _, columns = plot_datasheet.read_table(CASES / "datasheet_table.txt", ["right_in", "left_out"])
    assert list(columns) == ["right_in", "left_out"]
    assert columns["right_in"][1] == pytest.approx(0.7)
    assert columns["left_out"][1] == pytest.approx(1.15)


@pytest.mark.parametrize("case, names, message", [
    ("datasheet_table_short_row.txt", NAMES, "line 3: 5 fields, expected 6"),
    ("datasheet_table_text.txt", ["vwl"], "line 3: not a number"),
    ("datasheet_table_nan.txt", ["vwl"], "line 3: value not finite"),
    ("datasheet_table_falling.txt", ["clk"], "time does not rise"),
    ("datasheet_table_headless.txt", ["clk"], "no header line"),
])
def test_table_garbled(case, names, message):
    with pytest.raises(DataError, match=message):
        plot_datasheet.read_table(CASES / case, names)


def test_table_missing_column():
    with pytest.raises(DataError, match="no column vwl_tap"):
        plot_datasheet.read_table(CASES / "datasheet_table.txt", ["left_in", "vwl_tap"])


def test_table_too_short():
    with pytest.raises(DataError, match="4 rows, expected at least 50"):
        plot_datasheet.read_table(CASES / "datasheet_table.txt", NAMES, min_rows=50)


def test_table_missing_and_empty(tmp_path):
    with pytest.raises(DataError, match="cannot be read"):
        plot_datasheet.read_table(tmp_path / "absent.txt", NAMES)
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(DataError, match="empty"):
        plot_datasheet.read_table(tmp_path / "empty.txt", NAMES)


# ---------------------------------------------------------------- run logs and cells
def test_figure_known_answer():
    assert plot_datasheet.read_figure(CASES / "datasheet_run.log", "rsnm_mv") == pytest.approx(130.242)
    assert plot_datasheet.read_figure(CASES / "datasheet_run.log", "rsnm_mv_idle") == pytest.approx(99.5)


def test_figure_missing_or_not_a_number(tmp_path):
    with pytest.raises(DataError, match="no line 't_access_rise_ns = ...'"):
        plot_datasheet.read_figure(CASES / "datasheet_run.log", "t_access_rise_ns")
    with pytest.raises(DataError, match="vmin_v = low is not a number"):
        plot_datasheet.read_figure(CASES / "datasheet_run.log", "vmin_v")
    with pytest.raises(DataError, match="cannot be read"):
        plot_datasheet.read_figure(tmp_path / "run.log", "rsnm_mv")


def test_view_known_answer(tmp_path):
    assert plot_datasheet.read_view(CASES / "datasheet_cells.spice") == \
        "extracted wl_generator, other cells from schematics"
    schematic = tmp_path / "cells.spice"
    schematic.write_text("* The cells of bench x\n* wl_driver\n.subckt wl_driver in wl vwl vss\n.ends\n")
    assert plot_datasheet.read_view(schematic) == "schematics only"
    schematic.write_text("* The cells of bench x\n")
    with pytest.raises(DataError, match="names no cell"):
        plot_datasheet.read_view(schematic)
    with pytest.raises(DataError, match="cannot be read"):
        plot_datasheet.read_view(tmp_path / "absent.spice")


def test_trim_code(tmp_path):
    assert plot_datasheet.read_trim_code(CASES / "datasheet_trim.spice") == 5
    twice = tmp_path / "trim.spice"
    twice.write_text(".param trim_code = 3\n.param trim_code = 4\n")
    with pytest.raises(DataError, match="found 2"):
        plot_datasheet.read_trim_code(twice)


def test_after_write_keeps_the_falling_supply():
    sweep = np.array([0.0, 0.5, 0.995, 1.0, 1.5, 1.9])
    vdd = np.array([1.32, 1.32, 1.32, 1.32, 0.82, 0.42])
    kept = plot_datasheet.after_write(sweep, {"vdd": vdd})
    assert kept["vdd"].tolist() == [1.32, 0.82, 0.42]
    with pytest.raises(DataError, match="no points past"):
        plot_datasheet.after_write(sweep[:4], {"vdd": vdd[:4]})


# ---------------------------------------------------------------- whole script
def test_missing_run_writes_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    assert plot_datasheet.main(["--runs", str(tmp_path / "spec"), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "cell_rsnm/fast/cell_rsnm_butterfly.txt: cannot be read" in error
    assert "wlgen_trim/typical/wlgen_trim_rail.txt: cannot be read" in error
    assert "no plot written" in error
    assert not out.exists()


def test_trim_codes_checked(tmp_path):
    folder = tmp_path / "wlgen_trim"
    for corner in plot_datasheet.TRIM_CORNERS:
        (folder / corner).mkdir(parents=True)
        rows = "".join(f" {code:.1f} {0.97 - 0.026 * code:.4f}\n" for code in (0, 1, 2, 3, 4, 5, 6, 8))
        (folder / corner / "wlgen_trim_rail.txt").write_text(" code vwl\n" + rows)
    with pytest.raises(DataError, match=r"codes \[0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0\], expected 0 to 7"):
        plot_datasheet.load_trim(tmp_path)


# ---------------------------------------------------------------- butterfly
# Gap profiles along the sweep: outside stretches larger than either lobe at
# both ends, a high lobe of 120 mV and a low lobe of 90 mV between them.
GAP = [-0.3, -0.01, 0.05, 0.12, 0.02, -0.03, -0.09, -0.01, 0.005, 0.2]
INNER = [-0.3, -0.01, 0.05, 0.12, 0.02, -0.004, 0.003, -0.03, -0.09, -0.01, 0.005, 0.2]


def butterfly(gap):
    """Curves whose rotated-axis gap is the given profile."""
    gap = np.asarray(gap, dtype=float)
    shift = np.sqrt(2) * np.linspace(-0.5, 0.5, len(gap))
    left_out = np.linspace(1.2, 0.2, len(gap))
    right_out = left_out + shift - gap
    return {"left_in": shift + left_out, "left_out": left_out,
            "right_in": right_out - shift, "right_out": right_out}


@pytest.mark.parametrize("gap", [GAP, [-value for value in GAP], INNER])
def test_butterfly_smaller_lobe(gap):
    rsnm_mv, squares = plot_datasheet.butterfly_squares(butterfly(gap))
    assert rsnm_mv == pytest.approx(90.0)
    assert sorted(side for _, _, side in squares) == pytest.approx([0.09, 0.12])


def test_butterfly_square_corners_on_both_curves():
    curves = butterfly(GAP)
    _, squares = plot_datasheet.butterfly_squares(curves)
    x, y, side = squares[0]
    assert (x, y) == pytest.approx((curves["right_out"][3], curves["right_in"][3]))
    assert (x + side, y + side) == pytest.approx((curves["left_in"][3], curves["left_out"][3]))


@pytest.mark.parametrize("gap", [[-0.3, 0.1, 0.12, 0.05], [-0.3, 0.1, -0.1, 0.1, -0.2]])
def test_butterfly_even_crossings(gap):
    with pytest.raises(DataError, match="crossings, expected 3"):
        plot_datasheet.butterfly_squares(butterfly(gap))


def write_butterfly(path, gap, wordline):
    curves = butterfly(np.interp(np.linspace(0, len(gap) - 1, 10 * len(gap) - 9), range(len(gap)), gap))
    rows = [" v-sweep v(left_in) v(left_out) v(right_in) v(right_out) v(wl)"]
    for index in range(len(curves["left_in"])):
        values = [index * 0.01] + [curves[name][index] for name in NAMES[:4]] + [wordline]
        rows.append(" ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("printed, agrees", [("90.01", True), ("120", False), ("45", False)])
def test_butterfly_against_printed_rsnm(tmp_path, printed, agrees):
    folder = tmp_path / "cell_rsnm" / "fast"
    folder.mkdir(parents=True)
    write_butterfly(folder / "cell_rsnm_butterfly.txt", GAP, 1.16)
    write_butterfly(folder / "cell_rsnm_butterfly_vdd.txt", INNER, 1.32)
    (folder / "run.log").write_text(f"rsnm_mv = {printed}\n")
    (folder / "cells.spice").write_text((CASES / "datasheet_cells.spice").read_text())
    if agrees:
        data = plot_datasheet.load_butterfly(tmp_path)
        assert data["rail"]["rsnm_mv"] == pytest.approx(90.0)
        assert data["full"]["rsnm_mv"] == pytest.approx(90.0)
    else:
        with pytest.raises(DataError, match=f"gives 90.00 mV, the run printed rsnm_mv = {printed}"):
            plot_datasheet.load_butterfly(tmp_path)
