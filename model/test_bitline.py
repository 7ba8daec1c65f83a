# ------------------------------------------------------------------------
# test_bitline.py  known answers of the bitline model
# ------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bitline  # noqa: E402

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"

# ---------------------------------------------------------------- fixtures
# A stiff pull-down holds the low node near ground, so the access device
# alone sets the read current.
STIFF = bitline.PullDown(beta=1.0, vt0=0.3)
PLAIN = bitline.Access(beta=100e-6, vt0=0.4, gamma=0.0, lam=0.0)


def step_wordline(level, end=1e-9):
    return [0.0, 1e-15, end], [level, level, level]


# ---------------------------------------------------------------- devices
def test_body_effect_raises_threshold():
    access = bitline.Access(beta=1e-4, vt0=0.45, gamma=0.4, lam=0.0)
    assert access.threshold(0.8) == pytest.approx(0.45 + 0.4 * (math.sqrt(1.6) - math.sqrt(0.8)), abs=1e-12)
    assert access.threshold(0.8) - access.threshold(0.0) == pytest.approx(0.14819, abs=1e-5)


def test_saturated_access_current():
    assert PLAIN.current(0.9, 1.2, 0.0, 1.2) == pytest.approx(0.5 * 100e-6 * 0.25, rel=1e-12)
    assert PLAIN.current(0.9, 0.0, 0.5, 1.2) == 0.0


def test_low_node_balances_square_law_and_linear_pull_down():
    # 100e-6 (0.6 - V)^2 = 400e-6 (0.8 - V/2) V gives 3 V^2 - 4.4 V + 0.36 = 0
    access = bitline.Access(beta=200e-6, vt0=0.4, gamma=0.0, lam=0.0)
    cell = bitline.Cell(access, bitline.PullDown(beta=400e-6, vt0=0.4))
    expected = (4.4 - math.sqrt(4.4 ** 2 - 4 * 3 * 0.36)) / 6
    assert bitline.low_node(cell, 1.0, 1.2, 1.2) == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(0.086977, abs=1e-6)


def test_read_current_is_zero_below_threshold():
    cell = bitline.Cell(PLAIN, STIFF)
    assert bitline.read_current(cell, 0.3, 1.2, 1.2) == 0.0


# ---------------------------------------------------------------- bitline
def test_constant_current_discharge():
    # 12.5 uA for 0.2 ns into 10 fF is 250 mV
    cell = bitline.Cell(PLAIN, STIFF)
    times, volts = step_wordline(0.9)
    split = bitline.bitline_differential(cell, 10e-15, times, volts, 0.2e-9, 1.2)
    assert split == pytest.approx(0.25, rel=2e-3)


def test_split_is_positive_and_doubles_when_capacitance_halves():
    cell = bitline.Cell(PLAIN, STIFF)
    times, volts = step_wordline(0.9)
    large = bitline.bitline_differential(cell, 20e-15, times, volts, 0.1e-9, 1.2)
    small = bitline.bitline_differential(cell, 10e-15, times, volts, 0.1e-9, 1.2)
    assert large > 0
    assert small / large == pytest.approx(2.0, rel=2e-3)


def test_replica_bitline_falls_k_times_as_fast():
    # sixteen cells of 12.5 uA for 0.05 ns into 20 fF is 500 mV
    cell = bitline.Cell(PLAIN, STIFF)
    times, volts = step_wordline(0.9)
    rows = bitline.replica_bitline(cell, 16, 20e-15, times, volts, 1.2, 0.05e-9)
    assert rows[-1][0] == pytest.approx(0.05e-9)
    assert rows[-1][1] == pytest.approx(0.7, abs=3e-3)
    one = bitline.replica_bitline(cell, 1, 20e-15, times, volts, 1.2, 0.05e-9)
    eight = bitline.replica_bitline(cell, 8, 20e-15, times, volts, 1.2, 0.05e-9)
    assert (1.2 - eight[-1][1]) / (1.2 - one[-1][1]) == pytest.approx(8.0, rel=5e-3)


@pytest.mark.parametrize("cells", [0, -2, 1.5, True])
def test_replica_bitline_needs_whole_cells(cells):
    cell = bitline.Cell(PLAIN, STIFF)
    times, volts = step_wordline(0.9)
    with pytest.raises(bitline.ModelError, match="replica cells"):
        bitline.replica_bitline(cell, cells, 20e-15, times, volts, 1.2, 0.05e-9)


def test_ramped_wordline_gives_less_than_step():
    cell = bitline.Cell(PLAIN, STIFF)
    step = bitline.bitline_differential(cell, 10e-15, *step_wordline(0.9), 0.2e-9, 1.2)
    ramp = bitline.bitline_differential(cell, 10e-15, [0.0, 0.2e-9], [0.0, 0.9], 0.2e-9, 1.2)
    # a linear ramp from 0 to 0.9 V over the whole window, threshold 0.4 V
    expected = 0.5 * 100e-6 * 0.5 ** 3 / 3 / (0.9 / 0.2e-9) / 10e-15
    assert ramp == pytest.approx(expected, rel=5e-3)
    assert ramp < step


@pytest.mark.parametrize("times, volts, t_sense", [
    ([0.0], [0.9], 0.0),
    ([0.0, 1e-9], [0.9], 0.5e-9),
    ([0.0, 1e-9, 0.5e-9], [0.0, 0.9, 0.9], 0.2e-9),
    ([0.0, 1e-9], [0.0, 0.9], 2e-9),
])
def test_bad_wordline_waveform_fails(times, volts, t_sense):
    with pytest.raises(bitline.ModelError):
        bitline.bitline_differential(bitline.Cell(PLAIN, STIFF), 10e-15, times, volts, t_sense, 1.2)


@pytest.mark.parametrize("capacitance", [0.0, -1e-15, float("nan"), "16f"])
def test_bad_capacitance_fails(capacitance):
    with pytest.raises(bitline.ModelError):
        bitline.bitline_differential(bitline.Cell(PLAIN, STIFF), capacitance, *step_wordline(0.9), 0.1e-9, 1.2)


# ---------------------------------------------------------------- fits
def test_access_fit_returns_its_own_device():
    device = bitline.Access(beta=450e-6, vt0=0.53, gamma=0.23, lam=0.3)
    rail, vdd = 0.89, 1.08
    points = dict(
        i_top=device.current(rail, vdd, 0.0, vdd),
        i_low_gate=device.current(rail - 0.15, vdd, 0.0, vdd),
        i_raised_source=device.current(rail, vdd, 0.15, vdd),
        i_low_drain=device.current(rail, vdd - 0.3, 0.0, vdd))
    fitted = bitline.fit_access(rail, vdd, 0.15, 0.15, 0.3, **points)
    assert fitted.beta == pytest.approx(device.beta, rel=1e-9)
    assert fitted.vt0 == pytest.approx(device.vt0, abs=1e-9)
    assert fitted.gamma == pytest.approx(device.gamma, abs=1e-9)
    assert fitted.lam == pytest.approx(device.lam, abs=1e-9)


def test_access_fit_with_swapped_gate_points_fails():
    with pytest.raises(bitline.ModelError):
        bitline.fit_access(0.9, 1.08, 0.15, 0.15, 0.3, 10e-6, 30e-6, 8e-6, 9e-6)


def test_pull_down_fit_returns_its_own_device():
    device = bitline.PullDown(beta=1.3e-3, vt0=0.86)
    fitted = bitline.fit_pull_down(1.08, 0.05, device.current(1.08, 0.05), 0.15, device.current(1.08, 0.15))
    assert fitted.beta == pytest.approx(device.beta, rel=1e-9)
    assert fitted.vt0 == pytest.approx(device.vt0, abs=1e-9)


@pytest.mark.parametrize("args", [
    (0.15, 28e-6, 0.05, 12e-6),
    (0.05, 0.0, 0.15, 28e-6),
    (0.05, 12e-6, 0.15, 60e-6),
])
def test_bad_pull_down_points_fail(args):
    with pytest.raises(bitline.ModelError):
        bitline.fit_pull_down(1.08, *args)


# ---------------------------------------------------------------- netlist
@pytest.mark.parametrize("text, value", [("3.7e-16", 3.7e-16), ("12f", 12e-15), ("1.5meg", 1.5e6),
                                         ("2m", 2e-3), ("0.3U", 0.3e-6)])
def test_spice_numbers(text, value):
    assert bitline.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "1.2.3f"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(bitline.ModelError):
        bitline.spice_number(text)


def test_wire_capacitance_of_extracted_column():
    netlist = (CASES / "column_extracted_small.spice").read_text()
    assert bitline.wire_capacitance(netlist, "column", "bl") == pytest.approx(0.3e-15 + 2e-15 + 1.5e-15, rel=1e-9)
    assert bitline.wire_capacitance(netlist, "column", "wl1") == pytest.approx(2e-15, rel=1e-9)


def test_subcircuit_joins_continuation_lines():
    lines = bitline.subcircuit((CASES / "column_extracted_small.spice").read_text(), "column")
    assert lines[2].endswith("pre_layout=0")


def test_schematic_column_has_no_wire_capacitance():
    with pytest.raises(bitline.ModelError):
        bitline.wire_capacitance((CASES / "column_schematic_small.spice").read_text(), "column", "bl")


def test_missing_subcircuit_fails():
    with pytest.raises(bitline.ModelError):
        bitline.subcircuit((CASES / "column_extracted_small.spice").read_text(), "sense_amp")


def test_replica_half_between_samples():
    rows = [(0.0, 1.2), (1e-10, 0.8), (2e-10, 0.4)]
    assert bitline.replica_half(rows, 1.2) == pytest.approx(1.5e-10)
    assert bitline.replica_half(rows, 1.0) == pytest.approx(1.75e-10)


def test_replica_half_never_reached_fails():
    with pytest.raises(bitline.ModelError, match="never reaches"):
        bitline.replica_half([(0.0, 1.2), (1e-10, 1.0)], 1.2)
