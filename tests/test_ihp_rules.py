# ------------------------------------------------------------------------
# test_ihp_rules.py  drawn pass and fail cases of ihp_rules
# ------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import ihp_rules  # noqa: E402
import rule_layouts as cases  # noqa: E402

NAMES = ["lu_b", "metal1_wide_space", "metal2_wide_space", "metal3_wide_space", "metal4_wide_space",
         "metal5_wide_space", "topmetal2_wide_space"]
METALN = ["metal2", "metal3", "metal4", "metal5"]


def check(tmp_path, shapes, **options):
    path = cases.write(tmp_path / "case.gds", shapes, **options)
    _, results = ihp_rules.check(path)
    assert list(results) == NAMES
    return results


def counts(results):
    return {name: len(places) for name, places in results.items()}


def only(name=None, count=1):
    return {other: count if other == name else 0 for other in NAMES}


def box(place):
    return tuple(round(value, 3) for value in (place.left, place.bottom, place.right, place.top))


# ---------------------------------------------------------------- LU.b distance
# gap is the distance of the N+ area's far edge from the tie, and only the
# part of the area beyond 20 um is a place.
@pytest.mark.parametrize("gap, expected", [(19.0, 0), (20.0, 0), (20.005, 1), (21.0, 1)])
def test_tie_distance(tmp_path, gap, expected):
    results = check(tmp_path, cases.n_active(0, 0) + cases.ptap(gap, 0))
    assert counts(results) == only("lu_b", expected)
    if expected:
        place, nearest = results["lu_b"][0]
        assert box(place) == (0, 0, round(gap - 20.0, 3), 2)
        assert nearest == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("gap", [19.0, 21.0])
def test_tie_distance_vertical(tmp_path, gap):
    results = check(tmp_path, cases.n_active(0, 0) + cases.ptap(0, gap))
    assert counts(results) == only("lu_b", int(gap > 20))


def test_area_whose_near_edge_is_reached_is_flagged_at_its_far_part(tmp_path):
    # The near edge 19 um from the tie, the far edge 21 um: the outer 1 um is a place.
    results = check(tmp_path, cases.n_active(0, 0) + cases.ptap(21.0, 0))
    assert counts(results) == only("lu_b")
    assert box(results["lu_b"][0][0]) == (0, 0, 1, 2)


def test_diagonal_tie_beyond_the_octagon_fails(tmp_path):
    # 15 um in x and y from the corner is 21.2 um, past the reach chamfer at 20 um
    results = check(tmp_path, cases.n_active(0, 0) + cases.ptap(17, 17))
    assert counts(results) == only("lu_b")
    assert results["lu_b"][0][1] == pytest.approx(21.213, abs=1e-3)


def test_diagonal_tie_inside_the_octagon_passes(tmp_path):
    # 20.9 um away, but inside the octagon that the kit grows in 0.5 um steps
    assert counts(check(tmp_path, cases.n_active(1.8, 1.8, 0.2, 0.2) + cases.ptap(21, 10))) == only()


# ---------------------------------------------------------------- LU.b derivation
def test_n_active_inside_nwell_needs_no_tie(tmp_path):
    shapes = cases.n_active(0, 0) + cases.nwell_around(0, 0)
    assert counts(check(tmp_path, shapes)) == only()


def test_n_active_outside_nwell_needs_a_tie(tmp_path):
    results = check(tmp_path, cases.n_active(0, 0))
    assert counts(results) == only("lu_b")
    assert results["lu_b"][0][1] == pytest.approx(140.007, abs=1e-3)


def test_p_active_inside_nwell_is_no_tie(tmp_path):
    shapes = cases.n_active(0, 0) + cases.ptap(7, 0) + cases.nwell_around(7, 0, 1, 1)
    assert counts(check(tmp_path, shapes)) == only("lu_b")


def test_n_active_under_pwell_block_is_not_checked(tmp_path):
    shapes = cases.n_active(0, 0) + [("pwell_block", (-1, -1, 3, 3))]
    assert counts(check(tmp_path, shapes)) == only()


def test_activ_under_nsd_block_is_not_n_active(tmp_path):
    shapes = cases.n_active(0, 0) + [("nsd_block", (-1, -1, 3, 3))]
    assert counts(check(tmp_path, shapes)) == only()


def test_digisub_border_splits_n_active(tmp_path):
    # The kit cuts PWell along the DigiSub border, so the strip beyond the
    # reach comes out in two places, one each side of the cut.
    shapes = cases.n_active(0, 0, 30, 1) + cases.ptap(-10, 0) + [("digisub", (15, -5, 40, 6))]
    results = check(tmp_path, shapes)
    assert counts(results) == only("lu_b", 2)
    (near, near_tie), (far, far_tie) = results["lu_b"]
    assert box(near) == (11, 0, 15, 1) and near_tie == pytest.approx(20.0, abs=1e-6)
    assert box(far) == (15.001, 0, 30, 1) and far_tie == pytest.approx(24.001, abs=1e-6)


def test_no_tie_in_the_layout(tmp_path):
    results = check(tmp_path, cases.n_active(0, 0), tie=False)
    assert counts(results) == only("lu_b")
    assert results["lu_b"][0][1] is None


def test_long_n_active_is_flagged_beyond_the_reach(tmp_path):
    # A 40 by 1 um strip with one tie 10 um beyond one end: its far end lies
    # 49 um away, and every part of it beyond 20 um is a place.
    shapes = cases.n_active(0, 0, 40, 1) + cases.ptap(-10, 0)
    results = check(tmp_path, shapes)
    assert counts(results) == only("lu_b")
    place, nearest = results["lu_b"][0]
    assert box(place) == (11, 0, 40, 1)
    assert nearest == pytest.approx(20.0, abs=1e-6)


# ---------------------------------------------------------------- LU.b nearest tie
@pytest.mark.parametrize("left, right, expected", [
    (19.0, 25.0, None), (25.0, 19.0, None), (21.0, 25.0, 21.0), (25.0, 21.0, 21.0), (23.0, 21.5, 21.5)])
def test_nearest_of_two_ties(tmp_path, left, right, expected):
    shapes = cases.n_active(0, 0, 0.2, 0.2) + cases.ptap(-left - 1, 0) + cases.ptap(0.2 + right, 0)
    results = check(tmp_path, shapes)
    if expected is None:
        assert counts(results) == only()
    else:
        assert counts(results) == only("lu_b")
        assert results["lu_b"][0][1] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("left, right", [(19.0, 21.0), (21.0, 19.0)])
def test_far_one_of_two_n_active_areas(tmp_path, left, right):
    shapes = (cases.ptap(0, 0) + cases.n_active(-left - 0.2, 0, 0.2, 0.2)
              + cases.n_active(1 + right, 0, 0.2, 0.2))
    results = check(tmp_path, shapes)
    assert counts(results) == only("lu_b")
    place, nearest = results["lu_b"][0]
    expected = (1 + right, 0, 1.2 + right, 0.2) if right > left else (-left - 0.2, 0, -left, 0.2)
    assert box(place) == expected
    assert nearest == pytest.approx(21.0, abs=1e-6)


# ---------------------------------------------------------------- Metal1
@pytest.mark.parametrize("width, space, run, expected", [
    (0.31, 0.21, 1.5, 1),
    (0.31, 0.22, 1.5, 0),
    (0.31, 0.21, 0.9, 0),
    (0.31, 0.21, 1.0, 0),
    (0.31, 0.21, 1.005, 1),
    (0.30, 0.21, 1.5, 0),
    (0.305, 0.21, 1.5, 1),
])
def test_metal1_wide_space(tmp_path, width, space, run, expected):
    results = check(tmp_path, cases.line_pair("metal1", width, space, run, 0.16))
    assert counts(results) == only("metal1_wide_space", expected)
    if expected:
        rule, measured, place = results["metal1_wide_space"][0]
        assert rule == "M1.e"
        assert measured == pytest.approx(space, abs=1e-6)
        assert box(place)[0::2] == (width, round(width + space, 3))


@pytest.mark.parametrize("width, space, run, expected", [
    (10.5, 0.59, 10.5, 1),
    (10.5, 0.60, 10.5, 0),
    (10.0, 0.59, 10.5, 0),
    (10.5, 0.59, 10.0, 0),
])
def test_metal1_ten_micron_space(tmp_path, width, space, run, expected):
    results = check(tmp_path, cases.line_pair("metal1", width, space, run, 0.16))
    assert counts(results) == only("metal1_wide_space", expected)
    if expected:
        assert [(rule, round(measured, 3)) for rule, measured, _ in results["metal1_wide_space"]] == [
            ("M1.f", space)]


def test_metal1_two_wide_lines_facing(tmp_path):
    results = check(tmp_path, cases.line_pair("metal1", 0.31, 0.21, 1.5, 0.31))
    assert counts(results) == only("metal1_wide_space")


def test_metal1_ten_micron_lines_at_minimum_space_break_both_rules(tmp_path):
    results = check(tmp_path, cases.line_pair("metal1", 10.5, 0.21, 10.5, 10.5))
    assert [rule for rule, _, _ in results["metal1_wide_space"]] == ["M1.e", "M1.f"]


@pytest.mark.parametrize("left, right", [(0.21, 0.25), (0.25, 0.21)])
def test_metal1_near_side_of_two_neighbours(tmp_path, left, right):
    results = check(tmp_path, cases.line_between("metal1", 0.31, left, right, 0.16, 1.5))
    assert counts(results) == only("metal1_wide_space")
    _, measured, place = results["metal1_wide_space"][0]
    assert measured == pytest.approx(0.21, abs=1e-6)
    assert box(place)[0::2] == ((-0.21, 0.0) if left < right else (0.31, 0.52))


@pytest.mark.parametrize("left, right", [(0.19, 0.21), (0.21, 0.19)])
def test_metal1_both_sides_reported(tmp_path, left, right):
    results = check(tmp_path, cases.line_between("metal1", 0.31, left, right, 0.16, 1.5))
    assert [round(measured, 3) for _, measured, _ in results["metal1_wide_space"]] == [left, right]


# ---------------------------------------------------------------- Metal2 to Metal5
@pytest.mark.parametrize("width, space, run, expected", [
    (0.40, 0.23, 1.5, 1),
    (0.40, 0.24, 1.5, 0),
    (0.39, 0.23, 1.5, 0),
    (0.40, 0.23, 0.9, 0),
    (0.40, 0.23, 1.005, 1),
])
def test_metal2_wide_space(tmp_path, width, space, run, expected):
    results = check(tmp_path, cases.line_pair("metal2", width, space, run, 0.2))
    assert counts(results) == only("metal2_wide_space", expected)
    if expected:
        assert [(rule, round(measured, 3)) for rule, measured, _ in results["metal2_wide_space"]] == [
            ("M2.e", space)]


@pytest.mark.parametrize("layer", METALN)
@pytest.mark.parametrize("width, space, run, rule, expected", [
    (0.40, 0.23, 1.5, "e", 1),
    (0.40, 0.24, 1.5, "e", 0),
    (10.5, 0.59, 10.5, "f", 1),
    (10.5, 0.60, 10.5, "f", 0),
])
def test_metaln_layers(tmp_path, layer, width, space, run, rule, expected):
    results = check(tmp_path, cases.line_pair(layer, width, space, run, 0.2))
    name = f"{layer}_wide_space"
    assert counts(results) == only(name, expected)
    if expected:
        assert [entry[0] for entry in results[name]] == [f"M{layer[-1]}.{rule}"]


def test_metal2_case_on_metal1_passes(tmp_path):
    assert counts(check(tmp_path, cases.line_pair("metal1", 0.40, 0.23, 1.5, 0.2))) == only()


@pytest.mark.parametrize("layer, expected", [("metal1", 1), ("metal2", 0)])
def test_metal1_case_on_each_layer(tmp_path, layer, expected):
    results = check(tmp_path, cases.line_pair(layer, 0.35, 0.21, 1.5, 0.2))
    assert counts(results) == only("metal1_wide_space", expected)


# ---------------------------------------------------------------- TopMetal2
@pytest.mark.parametrize("width, space, run, expected", [
    (5.5, 4.9, 51.0, 1),
    (5.5, 5.0, 51.0, 0),
    (5.5, 4.9, 50.0, 0),
    (5.0, 4.9, 51.0, 0),
])
def test_topmetal2_wide_space(tmp_path, width, space, run, expected):
    results = check(tmp_path, cases.line_pair("topmetal2", width, space, run, 2.0))
    assert counts(results) == only("topmetal2_wide_space", expected)
    if expected:
        assert [(rule, round(measured, 3)) for rule, measured, _ in results["topmetal2_wide_space"]] == [
            ("TM2.bR", space)]


def test_topmetal2_wide_line_inside_ind_is_not_checked(tmp_path):
    shapes = cases.line_pair("topmetal2", 5.5, 4.9, 51.0, 2.0) + [("ind", (-1, -1, 6.5, 56))]
    assert counts(check(tmp_path, shapes)) == only()


def test_ind_does_not_exempt_metal1(tmp_path):
    shapes = cases.line_pair("metal1", 0.31, 0.21, 1.5, 0.16) + [("ind", (-1, -1, 2, 7))]
    assert counts(check(tmp_path, shapes)) == only("metal1_wide_space")


# ---------------------------------------------------------------- files that cannot be checked
def good_layout(tmp_path):
    return cases.write(tmp_path / "good.gds", cases.n_active(0, 0) + cases.ptap(19, 0))


def bad_file(tmp_path, kind):
    path = tmp_path / f"{kind}.gds"
    if kind == "missing":
        return path
    if kind == "empty":
        path.write_bytes(b"")
    elif kind == "text":
        path.write_text("lu_b = 0\n")
    elif kind == "garbled":
        cases.write_garbled(path, good_layout(tmp_path))
    elif kind == "truncated":
        cases.write_truncated(path, good_layout(tmp_path))
    elif kind == "no_cells":
        cases.write_no_cells(path)
    elif kind == "two_tops":
        cases.write_cells(path, ["TOP", "SPARE"])
    elif kind == "no_activ":
        cases.write(path, cases.line_pair("metal1", 0.31, 0.21, 1.5, 0.16), tie=False)
    return path


BAD = {
    "missing":   "no such file",
    "empty":     "not a GDS file",
    "text":      "not a GDS file",
    "garbled":   "unreadable GDS",
    "truncated": "unreadable GDS",
    "no_cells":  "no top cell",
    "two_tops":  r"2 top cells \(SPARE, TOP\)",
    "no_activ":  r"no Activ \(1/0\)",
}


@pytest.mark.parametrize("kind", BAD)
def test_bad_file_raises(tmp_path, kind):
    with pytest.raises(ihp_rules.CheckError, match=BAD[kind]):
        ihp_rules.check(bad_file(tmp_path, kind))


@pytest.mark.parametrize("kind", BAD)
def test_bad_file_exits_two(tmp_path, capsys, kind):
    path = bad_file(tmp_path, kind)
    assert ihp_rules.main([str(path)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert re.search(BAD[kind], output.err)


def test_bad_file_beside_a_good_one(tmp_path, capsys):
    good = good_layout(tmp_path)
    assert ihp_rules.main([str(good), str(tmp_path / "missing.gds")]) == 2
    output = capsys.readouterr()
    assert "lu_b = 0" in output.out
    assert "missing.gds: no such file" in output.err


# ---------------------------------------------------------------- command line
def test_clean_layout_exits_zero(tmp_path, capsys):
    good = good_layout(tmp_path)
    assert ihp_rules.main([str(good)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"{good} (top cell TOP)"
    assert lines[1:] == [f"{name} = 0" for name in NAMES]


def test_report_lists_every_place(tmp_path, capsys):
    shapes = cases.line_pair("metal1", 0.31, 0.21, 1.5, 0.16) + cases.n_active(20, 20)
    path = cases.write(tmp_path / "case.gds", shapes)
    assert ihp_rules.main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == "lu_b = 1"
    assert re.fullmatch(r"  LU\.b N\+ Activ \(20\.000, 20\.000\) to \(22\.000, 22\.000\), "
                        r"nearest ptap 168\.291 um", lines[2])
    assert lines[3] == "metal1_wide_space = 1"
    assert re.fullmatch(r"  M1\.e space 0\.210 um at \(0\.310, \d\.\d{3}\) to \(0\.520, \d\.\d{3}\)", lines[4])
    assert lines[5:] == [f"{name} = 0" for name in NAMES[2:]]


def test_command_exit_status(tmp_path):
    failing = cases.write(tmp_path / "failing.gds", cases.n_active(0, 0) + cases.ptap(23, 0))
    script = [sys.executable, str(ROOT / "scripts" / "ihp_rules.py")]
    layouts = [str(good_layout(tmp_path)), str(failing)]
    result = subprocess.run(script + layouts, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.count("lu_b = ") == 2
    assert "lu_b = 1" in result.stdout
    result = subprocess.run(script + [str(tmp_path / "missing.gds")], capture_output=True, text=True)
    assert result.returncode == 2
    assert "no such file" in result.stderr
    result = subprocess.run(script, capture_output=True, text=True)
    assert result.returncode == 2
