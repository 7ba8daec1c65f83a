# ------------------------------------------------------------------------
# test_trim_search.py  parsing and choice of the trim search
# ------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import trim_search as search  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def output(values, figure="rsnm_mv", order=None):
    lines = []
    for code in order or range(len(values)):
        lines += [f"trim code {code}", "wordline at 1.0 V", f"{figure} = {values[code]}"]
    return "\n".join(lines)


# ---------------------------------------------------------------- parsing
def test_parse_in_code_order():
    values = [100 + 10 * code for code in range(8)]
    assert search.parse(output(values), "rsnm_mv") == values


def test_parse_out_of_order():
    values = [300 - 20 * code for code in range(8)]
    assert search.parse(output(values, order=[7, 0, 3, 1, 6, 2, 5, 4]), "rsnm_mv") == values


def test_parse_ignores_other_figure():
    text = output([1.0] * 8, "wm_mv") + "\n" + output([2.0] * 8, "rsnm_mv")
    assert search.parse(text, "wm_mv") == [1.0] * 8


def test_parse_missing_code():
    text = output([150.0] * 8).replace("rsnm_mv = 150.0", "", 1)
    with pytest.raises(search.SearchError, match=r"codes \[0\]"):
        search.parse(text, "rsnm_mv")


def test_parse_garbled_value():
    text = output([150.0] * 8).replace("rsnm_mv = 150.0", "rsnm_mv = nan(ind)x", 1)
    with pytest.raises(search.SearchError, match="not a number"):
        search.parse(text, "rsnm_mv")


def test_parse_figure_before_code():
    with pytest.raises(search.SearchError, match="before any code"):
        search.parse("rsnm_mv = 100\n" + output([1.0] * 8), "rsnm_mv")


# ---------------------------------------------------------------- choice
def margins(rsnm, wm):
    return {("rsnm_mv", 27, 1.2): rsnm, ("wm_mv", 27, 1.2): wm}


def test_scores_take_worst_figure():
    # RSNM rises and WM falls with the code: code 0 RSNM 90 / 90 = 1.0, code 7 WM 30 / 100 = 0.3
    rsnm = [90 + 30 * code for code in range(8)]
    wm = [380 - 50 * code for code in range(8)]
    worst = search.scores(margins(rsnm, wm))
    assert worst[0] == pytest.approx(1.0)
    assert worst[7] == pytest.approx(0.3)
    assert worst[2] == pytest.approx(min(150 / 90, 280 / 100))


def test_scores_both_orders():
    low = [100.0] * 8
    high = [500.0] * 8
    first = search.scores({("rsnm_mv", -40, 1.08): low, ("rsnm_mv", 85, 1.32): high, ("wm_mv", 27, 1.2): high})
    second = search.scores({("rsnm_mv", 85, 1.32): high, ("rsnm_mv", -40, 1.08): low, ("wm_mv", 27, 1.2): high})
    assert first == second == [pytest.approx(100 / 90)] * 8


def test_best_code_and_tie():
    assert search.best_code([0.5, 0.9, 1.4, 1.2, 0.8, 0.1, 0.0, -1.0]) == 2
    assert search.best_code([0.5, 1.4, 1.4, 0.3, 0.3, 0.3, 0.3, 0.3]) == 1


def test_no_margins():
    with pytest.raises(search.SearchError):
        search.scores({})


# ---------------------------------------------------------------- decks
def test_condition_header():
    header = "* run at tt\n.temp 27\n.param vdd=1.2\n.include cells.spice\n"
    text = search.condition_header(header, -40, 1.08)
    assert ".temp -40\n" in text and ".param vdd=1.08\n" in text and ".temp 27" not in text


def test_condition_header_without_temperature():
    with pytest.raises(search.SearchError):
        search.condition_header("* run\n.param vdd=1.2\n", 27, 1.2)


def test_code_loop():
    title, body = search.code_loop("title line\nr1 a 0 1k\n.control\nop\necho \"rsnm_mv = 1\"\n.endc\n.end\n")
    assert title == "title line"
    assert "alterparam trim_code = $code" in body and "foreach code 0 1 2 3 4 5 6 7" in body


def test_code_loop_without_control():
    with pytest.raises(search.SearchError, match="no .control"):
        search.code_loop("title\nr1 a 0 1k\n.end\n")


def test_chosen_code(tmp_path):
    path = tmp_path / "trim.spice"
    path.write_text("* code\n.param trim_code = 6\n")
    assert search.chosen_code(path) == 6
    path.write_text("* no code here\n")
    with pytest.raises(search.SearchError):
        search.chosen_code(path)


def test_project_code_is_readable():
    assert search.chosen_code() in range(8)
