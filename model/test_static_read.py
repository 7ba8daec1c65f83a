# ------------------------------------------------------------------------
# test_static_read.py  known answers of the static read model
# ------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import static_read as model  # noqa: E402

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"

# Round numbers, so every answer below is worked by hand
CELL = model.Cell(model.Access(vt0=0.4, gamma=0.0, phi2=0.8, kp_sat=100e-6),
                  model.PullDown(vt0=0.4, kp_lin=100e-6, kp_sat=100e-6),
                  model.PullUp(vt0=0.4, kp_sat=100e-6))


# ---------------------------------------------------------------- pass level
def test_pass_level_with_body_effect():
    assert model.pass_level(1.2, 0.45, 0.4, 0.8) == pytest.approx(0.630, abs=0.001)


def test_pass_level_without_body_effect():
    assert model.pass_level(1.2, 0.45, 0.0, 0.8) == pytest.approx(0.75, abs=1e-9)


def test_pass_level_falls_with_gamma():
    assert model.pass_level(1.2, 0.45, 0.8, 0.8) < model.pass_level(1.2, 0.45, 0.4, 0.8)


def test_threshold_rises_with_source():
    # 0.45 + 0.4 (sqrt(1.1) - sqrt(0.8)) = 0.5117 V
    assert model.threshold(0.45, 0.4, 0.8, 0.3) == pytest.approx(0.5117, abs=2e-4)


# ---------------------------------------------------------------- the paper's example
def test_paper_body_factor():
    # N_A 5.4e16 cm-3 and t_ox 23 nm give C_ox 0.1501 uF/cm2 and gamma near 0.892
    assert model.gamma_from_doping(5.4e16, 23e-9) == pytest.approx(0.892, abs=0.002)


def test_paper_worked_example():
    gamma = model.gamma_from_doping(5.4e16, 23e-9)
    high, low, ratio = model.resistor_load_cell(2.5, 0.75, gamma, 0.7856)
    assert high == pytest.approx(1.366, abs=0.002)
    assert low == pytest.approx(0.616, abs=0.002)
    assert ratio == pytest.approx(1.99, abs=0.01)


def test_paper_ratio_grows_as_supply_falls():
    gamma = model.gamma_from_doping(5.4e16, 23e-9)
    ratios = [model.resistor_load_cell(vdd, 0.75, gamma, 0.7856)[2] for vdd in (3.3, 2.5, 2.0)]
    assert ratios[0] < ratios[1] < ratios[2]


# ---------------------------------------------------------------- 6T form
def test_low_node_balance():
    # gamma 0, ratio 1, rail at 1.2 V: v^2 - 1.6 v + 0.32 = 0 gives 0.2343 V
    assert model.low_node(1.2, 1.2, 1.0, CELL) == pytest.approx(0.2343, abs=5e-4)


def test_trip_point():
    # beta ratio 2.3077 / 0.375 = 6.154: (0.8 + 0.4 x 2.4807) / 3.4807 = 0.5149 V
    assert model.trip_point(1.2, 1.0, CELL) == pytest.approx(0.5149, abs=5e-4)


def test_min_cell_ratio_known_answer():
    # limit 0.4249 V: 0.5 (1.2 - 0.4249 - 0.4)^2 / ((0.8 - 0.2125) 0.4249) = 0.2818
    ratio = model.min_cell_ratio(1.2, 1.2, CELL, drawn_ratio=1.0)
    assert ratio == pytest.approx(0.2818, abs=0.002)


def test_min_cell_ratio_falls_as_rail_falls():
    ratios = [model.min_cell_ratio(1.2, vwl, CELL, drawn_ratio=1.0) for vwl in (1.2, 1.1, 1.0)]
    assert ratios[0] > ratios[1] > ratios[2]
    # 0.5 (1.0 - 0.4249 - 0.4)^2 / 0.2497 = 0.0614, under a quarter of the full-rail figure
    assert ratios[2] == pytest.approx(0.0614, abs=0.002)


def test_body_effect_lowers_ratio():
    # The body effect weakens the access device at the raised low node
    with_body = model.Cell(model.Access(vt0=0.4, gamma=0.4, phi2=0.8, kp_sat=100e-6), CELL.pull_down, CELL.pull_up)
    assert model.min_cell_ratio(1.2, 1.2, with_body, drawn_ratio=1.0) < model.min_cell_ratio(
        1.2, 1.2, CELL, drawn_ratio=1.0)


def test_pull_down_width_on_grid():
    # ratio 1.03 of a 0.30/0.13 access device at L 0.13 is 0.309 um, rounded up to 0.31
    assert model.pull_down_width(1.03) == pytest.approx(0.31, abs=1e-9)
    assert model.pull_down_width(0.1) == pytest.approx(model.WMIN_UM, abs=1e-9)


def test_kit_devices_load():
    corners = model.load_devices()
    assert set(corners) == {"typical", "slow", "fast", "sf_cold", "fs_hot"}


# ---------------------------------------------------------------- bad input
def test_missing_devices_file():
    with pytest.raises(model.ModelError, match="no such devices file"):
        model.load_devices(CASES / "no_such_file.toml")


def test_garbled_devices_file():
    with pytest.raises(model.ModelError, match="not TOML"):
        model.load_devices(CASES / "devices_garbled.toml")


def test_missing_parameter():
    with pytest.raises(model.ModelError, match="typical.access: missing gamma"):
        model.load_devices(CASES / "devices_missing_gamma.toml")


def test_text_parameter():
    with pytest.raises(model.ModelError, match="expected a number"):
        model.load_devices(CASES / "devices_text_value.toml")


@pytest.mark.parametrize("arguments", [(1.2, 0.45, 0.4, 0.0), (0.4, 0.45, 0.4, 0.8), (1.2, math.nan, 0.4, 0.8),
                                       (1.2, 0.45, -0.1, 0.8), (1.2, "0.45", 0.4, 0.8)])
def test_pass_level_refuses(arguments):
    with pytest.raises(model.ModelError):
        model.pass_level(*arguments)


def test_command_line_reports_error(capsys):
    assert model.main(["--devices", str(CASES / "devices_garbled.toml")]) == 2
    assert "not TOML" in capsys.readouterr().err
