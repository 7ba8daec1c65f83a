# ------------------------------------------------------------------------
# test_margins.py  known answers of the margin model
# ------------------------------------------------------------------------
import bisect
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import margins  # noqa: E402

# benches/device_fit.sp at typical, 27 C, 1.2 V (model/devices.toml)
TYPICAL_FIT = {"access_vt0_v": 0.43112, "access_gamma": 0.28458, "access_kp_sat_uav2": 186.43,
               "pull_down_vt0_v": 0.34911, "pull_down_kp_lin_uav2": 343.1, "pull_down_kp_sat_uav2": 223.62,
               "pull_up_vt0_v": 0.37079, "pull_up_kp_sat_uav2": 105.28}
TYPICAL_RAIL = 1.0257

# Round numbers, so that the balances below are worked by hand
ROUND = margins.HalfCell(access=margins.Device(0.4, 200e-6, 100e-6),
                         pull_down=margins.Device(0.4, 200e-6, 200e-6),
                         pull_up=margins.Device(0.4, 50e-6, 50e-6))


@pytest.fixture(scope="module")
def typical():
    return margins.half_cell(TYPICAL_FIT)


# ---------------------------------------------------------------- devices
def test_saturated_current():
    # 100 uA/V2 / 2 * (1.0 - 0.4)^2 = 18 uA
    assert margins.Device(0.4, 200e-6, 100e-6).current(1.0, 1.0) == pytest.approx(18e-6, rel=1e-9)


def test_linear_current():
    # 200 uA/V2 * (0.6 - 0.05) * 0.1 = 11 uA, below the saturated 18 uA
    assert margins.Device(0.4, 200e-6, 100e-6).current(1.0, 0.1) == pytest.approx(11e-6, rel=1e-9)


def test_threshold_rises_with_source():
    # 0.4 + 0.3 (sqrt(1.1) - sqrt(0.8)) = 0.44632 V
    assert margins.Device(0.4, 1e-4, 1e-4, 0.3).threshold(0.3) == pytest.approx(0.44632, abs=1e-5)


def test_current_flows_both_ways():
    device = margins.Device(0.4, 200e-6, 100e-6)
    forward = margins.nmos_between(device, 1.2, 0.5, 0.1)
    assert forward > 0
    assert margins.nmos_between(device, 1.2, 0.1, 0.5) == pytest.approx(-forward)


def test_device_rejects_bad_values():
    with pytest.raises(margins.MarginError):
        margins.Device(0.4, -1e-4, 1e-4)
    with pytest.raises(margins.MarginError):
        margins.Device(float("nan"), 1e-4, 1e-4)


# ---------------------------------------------------------------- solvers
def test_rising_root():
    assert margins.rising_root(lambda x: x * x - 2.0, 0.0, 2.0) == pytest.approx(math.sqrt(2.0), abs=1e-9)


def test_rising_root_through_a_kink():
    assert margins.rising_root(lambda x: min(3.0 * x, x + 0.2) - 0.5, 0.0, 1.0) == pytest.approx(0.3, abs=1e-9)


def test_rising_root_at_the_bounds():
    assert margins.rising_root(lambda x: x + 1.0, 0.0, 1.0) == 0.0
    assert margins.rising_root(lambda x: x - 5.0, 0.0, 1.0) == 1.0


def test_peak_of_a_cusp():
    assert margins._peak(lambda x: 1.0 - abs(x - 0.3), 0.0, 1.0, 1e-6) == pytest.approx(1.0, abs=2e-6)


def test_low_node_by_hand():
    # Pull-up off, access saturated against the linear pull-down:
    # 50u (0.8 - V)^2 = 200u (0.8 - V/2) V, so 3 V^2 - 4.8 V + 0.64 = 0
    expected = (4.8 - math.sqrt(4.8 ** 2 - 12 * 0.64)) / 6.0
    assert margins.output_node(ROUND, 1.2, 1.2, 1.2, 1.2) == pytest.approx(expected, abs=1e-8)
    assert expected == pytest.approx(0.1468, abs=1e-4)


def test_high_node_stays_at_supply():
    assert margins.output_node(ROUND, 0.0, 1.2, 1.2, 1.2) == pytest.approx(1.2, abs=1e-8)


# ---------------------------------------------------------------- read margin
def brute_read_margin(cell, vwl, vdd, points=2401):
    """Largest square from the sampled transfer curve, on axes turned by 45 degrees."""
    xs = [vdd * index / (points - 1) for index in range(points)]
    ys = [margins.output_node(cell, x, vwl, vdd, vdd) for x in xs]
    root2 = math.sqrt(2.0)
    first = sorted(((x - y) / root2, x + y) for x, y in zip(xs, ys))
    second = sorted(((y - x) / root2, x + y) for x, y in zip(xs, ys))

    def along(curve, u):
        index = min(max(bisect.bisect_left([point[0] for point in curve], u), 1), len(curve) - 1)
        (u0, s0), (u1, s1) = curve[index - 1], curve[index]
        return s0 + (s1 - s0) * (u - u0) / (u1 - u0) if u1 > u0 else s0

    low = max(first[0][0], second[0][0])
    high = min(first[-1][0], second[-1][0])
    gaps = [(along(first, u) - along(second, u)) / 2.0
            for u in (low + (high - low) * index / 4000 for index in range(4001))]
    return min(max(gaps), -min(gaps))


def test_read_margin_against_brute_force(typical):
    assert margins.read_margin(typical, TYPICAL_RAIL, 1.2) == pytest.approx(
        brute_read_margin(typical, TYPICAL_RAIL, 1.2), abs=3e-4)


def test_read_margin_at_typical(typical):
    # 259.0 mV; cell_rsnm gives 247.5 mV on the transistors
    rsnm = margins.read_margin(typical, TYPICAL_RAIL, 1.2)
    assert rsnm == pytest.approx(0.2590, abs=3e-4)
    assert rsnm == pytest.approx(0.2475, rel=0.06)


def test_read_margin_falls_as_the_rail_rises(typical):
    assert margins.read_margin(typical, TYPICAL_RAIL + 0.05, 1.2) < margins.read_margin(typical, TYPICAL_RAIL, 1.2)


def test_read_margin_near_vertical_transfer_curve():
    # slow die, -40 C, 1.08 V, code 3: the curves are steep enough that the
    # output taken from f at the root once gave 5 and 7 crossings
    fit = {"access_vt0_v": 0.48309, "access_gamma": 0.241955, "access_kp_sat_uav2": 214.339,
           "pull_down_vt0_v": 0.413032, "pull_down_kp_lin_uav2": 406.56, "pull_down_kp_sat_uav2": 275.874,
           "pull_up_vt0_v": 0.406724, "pull_up_kp_sat_uav2": 141.656}
    cell = margins.half_cell(fit)
    assert margins.read_margin(cell, 0.904723, 1.08) == pytest.approx(brute_read_margin(cell, 0.904723, 1.08),
                                                                      abs=5e-4)


# ---------------------------------------------------------------- write margin
def test_write_margin_at_typical(typical):
    # 366.7 mV; cell_wm gives 355.2 mV on the transistors
    wm = margins.write_margin(typical, TYPICAL_RAIL, 1.2)
    assert wm == pytest.approx(0.3667, abs=3e-4)
    assert wm == pytest.approx(0.3552, rel=0.06)


def test_write_margin_falls_as_the_rail_falls(typical):
    assert margins.write_margin(typical, TYPICAL_RAIL - 0.05, 1.2) < margins.write_margin(typical, TYPICAL_RAIL, 1.2)


def test_write_margin_flips_and_holds(typical):
    wm = margins.write_margin(typical, TYPICAL_RAIL, 1.2)
    assert not margins.holds_high(typical, TYPICAL_RAIL, wm - 0.001, 1.2)
    assert margins.holds_high(typical, TYPICAL_RAIL, wm + 0.001, 1.2)


def test_unwritable_cell():
    weak = margins.HalfCell(access=margins.Device(0.4, 2e-6, 1e-6),
                            pull_down=margins.Device(0.4, 200e-6, 200e-6),
                            pull_up=margins.Device(0.4, 200e-6, 200e-6))
    with pytest.raises(margins.MarginError, match="not written"):
        margins.write_margin(weak, 1.2, 1.2)


# ---------------------------------------------------------------- device fit
def test_half_cell_from_fit(typical):
    access = 186.43e-6 * 0.30 / 0.13
    assert typical.access.beta_sat == pytest.approx(access, rel=1e-9)
    assert typical.access.beta_lin == pytest.approx(access * 343.1 / 223.62, rel=1e-9)
    assert typical.pull_down.beta_lin == pytest.approx(343.1e-6 * 0.15 / 0.13, rel=1e-9)
    assert typical.pull_up.beta_sat == pytest.approx(105.28e-6 * 0.15 / 0.40, rel=1e-9)
    assert typical.access.gamma == pytest.approx(0.28458)


def test_half_cell_missing_figure():
    fit = dict(TYPICAL_FIT)
    del fit["access_gamma"]
    with pytest.raises(margins.MarginError, match="access_gamma"):
        margins.half_cell(fit)


def test_half_cell_garbled_figure():
    with pytest.raises(margins.MarginError, match="pull_up_vt0_v"):
        margins.half_cell(dict(TYPICAL_FIT, pull_up_vt0_v="0.37x"))


def test_read_margin_with_slivers_at_the_trip_point():
    # typical die, 85 C, 1.32 V, code 0: the curves cross five times, and the
    # two slivers around the trip point are under 1 mV
    fit = {"access_vt0_v": 0.377848, "access_gamma": 0.32152, "access_kp_sat_uav2": 158.223,
           "pull_down_vt0_v": 0.285617, "pull_down_kp_lin_uav2": 280.601, "pull_down_kp_sat_uav2": 184.825,
           "pull_up_vt0_v": 0.331607, "pull_up_kp_sat_uav2": 83.7102}
    cell = margins.half_cell(fit)
    rsnm = margins.read_margin(cell, 1.21981, 1.32)
    assert rsnm == pytest.approx(brute_read_margin(cell, 1.21981, 1.32), abs=5e-4)
    assert rsnm == pytest.approx(0.1648, abs=1e-3)


def test_monostable_cell_has_no_read_margin():
    # a strong access device against a weak pull-down leaves one crossing
    cell = margins.HalfCell(access=margins.Device(0.3, 800e-6, 800e-6),
                            pull_down=margins.Device(0.4, 50e-6, 50e-6),
                            pull_up=margins.Device(0.4, 50e-6, 50e-6))
    with pytest.raises(margins.MarginError, match="crossings"):
        margins.read_margin(cell, 1.2, 1.2)
