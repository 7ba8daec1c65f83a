# ------------------------------------------------------------------------
# test_trim_choice.py  decks, parsing, choice and record of the trim choice
# ------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import trim_choice as choice  # noqa: E402

TWO = ((27, 1.2), (-40, 1.08))


def output(values, name="rsnm_mv", order=None):
    lines = []
    for code in order or range(len(values)):
        lines += [f"trim code {code}", "wordline at 1.0 V", f"{name} = {values[code]}"]
    return "\n".join(lines)


def predictions(rsnm, wm, conditions=TWO):
    """Every condition gets the same margins, scaled down by 10% at the second."""
    predicted = {}
    for position, (temperature, supply) in enumerate(conditions):
        scale = 1.0 - 0.1 * position
        for code in range(len(rsnm)):
            predicted[(code, temperature, supply)] = {"rsnm_mv": rsnm[code] * scale, "wm_mv": wm[code] * scale}
    return predicted


# ---------------------------------------------------------------- parsing
def test_parse_codes_in_order():
    values = [100 + 10 * code for code in range(8)]
    assert choice.parse_codes(output(values), "rsnm_mv", range(8)) == dict(enumerate(values))


def test_parse_codes_out_of_order_and_subset():
    values = [300 - 20 * code for code in range(8)]
    text = output(values, order=[7, 0, 3, 1, 6, 2, 5, 4])
    assert choice.parse_codes(text, "rsnm_mv", [2, 3, 4]) == {2: 260, 3: 240, 4: 220}


def test_parse_codes_ignores_other_names():
    text = output([1.0] * 8, "wm_mv") + "\n" + output([2.0] * 8, "rsnm_mv")
    assert choice.parse_codes(text, "wm_mv", range(8)) == {code: 1.0 for code in range(8)}


def test_parse_codes_missing_code():
    text = output([150.0] * 8).replace("rsnm_mv = 150.0", "", 1)
    with pytest.raises(choice.ChoiceError, match=r"codes \[0\]"):
        choice.parse_codes(text, "rsnm_mv", range(8))


def test_parse_codes_garbled_value():
    text = output([150.0] * 8).replace("rsnm_mv = 150.0", "rsnm_mv = nan(ind)x", 1)
    with pytest.raises(choice.ChoiceError, match="not a number"):
        choice.parse_codes(text, "rsnm_mv", range(8))


def test_parse_codes_not_finite():
    text = output([150.0] * 8).replace("rsnm_mv = 150.0", "rsnm_mv = nan", 1)
    with pytest.raises(choice.ChoiceError, match="not finite"):
        choice.parse_codes(text, "rsnm_mv", range(8))


def test_parse_codes_before_any_code():
    with pytest.raises(choice.ChoiceError, match="before any code"):
        choice.parse_codes("rsnm_mv = 100\n" + output([1.0] * 8), "rsnm_mv", range(8))


def test_figures():
    text = "access_gamma = 0.28\nnoise\naccess_vt0_v = 0.43\n"
    assert choice.figures(text, ("access_vt0_v", "access_gamma"), "fit") == {"access_vt0_v": 0.43,
                                                                              "access_gamma": 0.28}
    with pytest.raises(choice.ChoiceError, match="no value for access_kp"):
        choice.figures(text, ("access_vt0_v", "access_kp"), "fit")


# ---------------------------------------------------------------- decks
DECK = """title line
.include benches/lib/trim.spice
.include cells/wl_driver.spice
r1 a 0 1k
.control
op
echo "rsnm_mv = 1"
.endc
.end
"""


def test_condition_header():
    header = "* run at tt\n.temp 27\n.param vdd=1.2\n.include cells.spice\n"
    text = choice.condition_header(header, -40, 1.08)
    assert ".temp -40\n" in text and ".param vdd=1.08\n" in text and ".temp 27" not in text


def test_condition_header_without_temperature():
    with pytest.raises(choice.ChoiceError):
        choice.condition_header("* run\n.param vdd=1.2\n", 27, 1.2)


def test_replace_control():
    title, body = choice.replace_control(DECK, ["op", 'echo "x = 1"'])
    assert title == "title line"
    assert f".include {choice.ROOT}/cells/wl_driver.spice" in body
    assert f".include {choice.ROOT}/benches/lib/trim.spice" in body
    assert '.control\nop\necho "x = 1"\n.endc' in body and "rsnm_mv" not in body


def test_code_loop():
    _, body = choice.code_loop(DECK, [2, 3, 4])
    assert "foreach code 2 3 4" in body and "alterparam trim_code = $code" in body
    assert body.index("foreach") < body.index('echo "rsnm_mv = 1"') < body.index("end\n.endc")


def test_rail_loop():
    _, body = choice.rail_loop(DECK)
    assert "foreach code 0 1 2 3 4 5 6 7" in body and 'echo "rail_v = $&rail"' in body


def test_deck_without_control():
    with pytest.raises(choice.ChoiceError, match="no .control"):
        choice.code_loop("title\nr1 a 0 1k\n.end\n", [3])


# ---------------------------------------------------------------- choice
def test_worst_ratio_by_hand():
    # RSNM rises and WM falls with the code; the second condition is 10% lower
    rsnm = [90 + 30 * code for code in range(8)]
    wm = [380 - 50 * code for code in range(8)]
    worst = choice.worst_ratios(predictions(rsnm, wm), conditions=TWO)
    assert worst[0] == (pytest.approx(0.9), "rsnm_mv", -40, 1.08)
    assert worst[7] == (pytest.approx(0.27), "wm_mv", -40, 1.08)
    assert worst[2][0] == pytest.approx(0.9 * min(150 / 90, 280 / 100))


def test_worst_ratio_both_orders():
    low = {"rsnm_mv": 100.0, "wm_mv": 500.0}
    high = {"rsnm_mv": 500.0, "wm_mv": 80.0}
    first = choice.worst_ratios({(0, 27, 1.2): low, (0, -40, 1.08): high}, codes=[0], conditions=TWO)
    second = choice.worst_ratios({(0, 27, 1.2): high, (0, -40, 1.08): low}, codes=[0], conditions=TWO)
    assert first[0] == (pytest.approx(0.8), "wm_mv", -40, 1.08)
    assert second[0] == (pytest.approx(0.8), "wm_mv", 27, 1.2)


def test_worst_ratio_missing_condition():
    predicted = predictions([200.0] * 8, [300.0] * 8)
    del predicted[(5, -40, 1.08)]
    worst = choice.worst_ratios(predicted, conditions=TWO)
    assert worst[5] is None and worst[4] is not None
    with pytest.raises(choice.ChoiceError):
        choice.best_code(worst)


def test_best_code_and_tie():
    def worst(values):
        return {code: (value, "wm_mv", 27, 1.2) for code, value in enumerate(values)}
    assert choice.best_code(worst([0.5, 0.9, 1.4, 1.2, 0.8, 0.1, 0.0, -1.0])) == 2
    assert choice.best_code(worst([-1.0, 0.0, 0.1, 0.8, 1.2, 1.4, 0.9, 0.5])) == 5
    assert choice.best_code(worst([0.5, 1.4, 1.4, 0.3, 0.3, 0.3, 0.3, 0.3])) == 1


def test_neighbours():
    assert choice.neighbours(0) == [0, 1]
    assert choice.neighbours(3) == [2, 3, 4]
    assert choice.neighbours(7) == [6, 7]


def test_chosen_code(tmp_path):
    path = tmp_path / "trim.spice"
    path.write_text("* code\n.param trim_code = 6\n")
    assert choice.chosen_code(path) == 6
    path.write_text("* no code here\n")
    with pytest.raises(choice.ChoiceError):
        choice.chosen_code(path)
    path.write_text(".param trim_code = 3\n.param trim_code = 4\n")
    with pytest.raises(choice.ChoiceError, match="found 2"):
        choice.chosen_code(path)


def test_project_code_is_readable():
    assert choice.chosen_code() in range(8)


# ---------------------------------------------------------------- record
RUN = {"date": "2026-01-01", "view": "extracted generator"}


def full_record(best, chosen, failures=(), drop=None):
    rsnm = [150 + 20 * code for code in range(8)]
    wm = [400 - 40 * code for code in range(8)]
    predicted = predictions(rsnm, wm, choice.CONDITIONS)
    if drop:
        del predicted[drop]
    rails = {key: 1.0 for key in predicted}
    worst = choice.worst_ratios(predicted)
    checked = {key: {"rsnm_mv": value["rsnm_mv"] - 10.0, "wm_mv": value["wm_mv"] - 5.0}
               for key, value in predicted.items() if key[0] in (2, 3, 4)}
    return choice.record(RUN, rails, predicted, worst, best, chosen, checked, list(failures))


def test_record_agreeing_code():
    text = full_record(3, 3)
    assert "picks code 3, which is the code that benches/lib/trim.spice sets" in text
    assert "The model's RSNM lies between +10.0 and +10.0 mV" in text
    assert "The model's WM lies between +5.0 and +5.0 mV" in text
    assert "Every run and every model step gave its figure." in text


def test_record_states_a_difference():
    text = full_record(4, 3)
    assert "picks code 4, while benches/lib/trim.spice sets code 3" in text


def test_record_lists_failures():
    text = full_record(None, 3, ["rail_85C_1.32V: ngspice failed"], drop=(6, 85, 1.32))
    assert "The model gave no choice" in text
    assert "- rail_85C_1.32V: ngspice failed" in text
    assert "failed" in text.split("2. Predicted margins")[1]


def test_view():
    assert choice.view("* The cells\n* wl_generator, extracted by Magic\n") == "extracted generator"
    assert choice.view("* The cells\n.subckt wl_generator a b\n") == "generator schematic"


# ---------------------------------------------------------------- model-only run
def test_model_only_rejects_an_unknown_argument(capsys):
    assert choice.main(["--model"]) == 2
    assert "unknown argument" in capsys.readouterr().err


def test_model_only_needs_the_bench_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert choice.main(["--model-only"]) == 2
    assert "not set" in capsys.readouterr().err


def test_model_only_prints_the_distance_of_the_best_code(monkeypatch, tmp_path, capsys):
    """Code 5 predicted best against the set code 3 prints a distance of 2, a failed run none."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.2\n")
    (tmp_path / "netlist.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setattr(choice, "chosen_code", lambda: 3)
    logs = {"fit": "\n".join(f"{name} = 1" for name in choice.margins.FIT_NAMES),
            "rail": "\n".join(f"trim code {code}\nrail_v = 1.0" for code in choice.CODES)}
    monkeypatch.setattr(choice, "run", lambda workdir, name, *args: logs[name.split("_")[0]])
    monkeypatch.setattr(choice, "predict", lambda fit, rails, supply: {code: {} for code in rails})
    monkeypatch.setattr(choice, "worst_ratios",
                        lambda predicted: {code: (1.0 + (code == 5), "") for code in choice.CODES})
    assert choice.main(["--model-only"]) == 0
    out = capsys.readouterr().out
    assert "trim_best_code = 5" in out and "trim_code_distance = 2" in out

    monkeypatch.setattr(choice, "worst_ratios", lambda predicted: {code: None for code in choice.CODES})
    monkeypatch.setattr(choice, "best_code", lambda worst: None)
    assert choice.main(["--model-only"]) == 1
    assert "trim_code_distance" not in capsys.readouterr().out
