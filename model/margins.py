#!/usr/bin/env python3
# ------------------------------------------------------------------------
# margins.py  read and write margin of the 6T cell, square law
# ------------------------------------------------------------------------
"""Read static noise margin and write margin from the half-cell's currents.

Every device follows the square law with a linear and a saturated
transconductance, I = min(beta_lin (V_OV - V_DS/2) V_DS, beta_sat V_OV^2 / 2)
below V_DS = V_OV, and the access device's threshold carries the body effect
of whichever terminal is lower. A half-cell's output node balances

    I_PU(V_IN, V_OUT) + I_AX(V_WL, V_BL, V_OUT) = I_PD(V_IN, V_OUT)

The read margin is the side of the largest square between the two transfer
curves with both bitlines at VDD (rotated axes, as benches/cell_rsnm.sp
measures it), and the write margin is the bitline level at which a cell
holding the opposite state flips (benches/cell_wm.sp).
"""

import math
from dataclasses import dataclass

PHI2 = 0.8
ACCESS_ASPECT = 0.30 / 0.13
PULL_DOWN_ASPECT = 0.15 / 0.13
PULL_UP_ASPECT = 0.15 / 0.40

# Node voltages are solved to 0.1 nV, the margins to 10 uV.
NODE_TOLERANCE_V = 1e-10
MARGIN_TOLERANCE_V = 1e-5

# Figures printed by benches/device_fit.sp, transconductances in uA/V2
FIT_NAMES = ("access_vt0_v", "access_gamma", "access_kp_sat_uav2", "pull_down_vt0_v",
             "pull_down_kp_lin_uav2", "pull_down_kp_sat_uav2", "pull_up_vt0_v", "pull_up_kp_sat_uav2")


class MarginError(ValueError):
    """An input or a result that the model cannot use."""


# ------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    """One device by its threshold, body factor and transconductances (A/V2)."""
    vt0: float
    beta_lin: float
    beta_sat: float
    gamma: float = 0.0

    def __post_init__(self):
        for name in ("vt0", "beta_lin", "beta_sat", "gamma"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MarginError(f"device {name}: expected a finite number, got {value!r}")
        if self.vt0 <= 0 or self.beta_lin <= 0 or self.beta_sat <= 0 or self.gamma < 0:
            raise MarginError(f"device out of range: {self}")

    def threshold(self, vsb):
        return self.vt0 + self.gamma * (math.sqrt(PHI2 + max(vsb, 0.0)) - math.sqrt(PHI2))

    def current(self, vgs, vds, vsb=0.0):
        """Drain current for vds >= 0."""
        overdrive = vgs - self.threshold(vsb)
        if overdrive <= 0 or vds <= 0:
            return 0.0
        saturated = 0.5 * self.beta_sat * overdrive * overdrive
        if vds >= overdrive:
            return saturated
        return min(self.beta_lin * (overdrive - 0.5 * vds) * vds, saturated)


@dataclass(frozen=True)
class HalfCell:
    access: Device
    pull_down: Device
    pull_up: Device


def half_cell(fit):
    """Half-cell from the figures of benches/device_fit.sp at one condition.

    The fit gives no linear transconductance for the access device or the
    pull-up. The access device takes its saturated one times the pull-down's
    ratio of linear to saturated, and the pull-up takes its saturated one.
    """
    missing = [name for name in FIT_NAMES if name not in fit]
    if missing:
        raise MarginError(f"device fit lacks {', '.join(missing)}")
    for name in FIT_NAMES:
        value = fit[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MarginError(f"device fit {name}: expected a finite number, got {value!r}")
    if fit["pull_down_kp_sat_uav2"] <= 0:
        raise MarginError("device fit pull_down_kp_sat_uav2 must be positive")
    access_sat = fit["access_kp_sat_uav2"] * 1e-6 * ACCESS_ASPECT
    access_lin = access_sat * fit["pull_down_kp_lin_uav2"] / fit["pull_down_kp_sat_uav2"]
    pull_up = fit["pull_up_kp_sat_uav2"] * 1e-6 * PULL_UP_ASPECT
    return HalfCell(
        access=Device(fit["access_vt0_v"], access_lin, access_sat, fit["access_gamma"]),
        pull_down=Device(fit["pull_down_vt0_v"], fit["pull_down_kp_lin_uav2"] * 1e-6 * PULL_DOWN_ASPECT,
                         fit["pull_down_kp_sat_uav2"] * 1e-6 * PULL_DOWN_ASPECT),
        pull_up=Device(fit["pull_up_vt0_v"], pull_up, pull_up))


def nmos_between(device, gate, first, second):
    """Current from node first into node second through an NMOS, either way."""
    if first >= second:
        return device.current(gate - second, first - second, second)
    return -device.current(gate - first, second - first, first)


# ------------------------------------------------------------------------
# Root of a rising function
# ------------------------------------------------------------------------
def rising_root(function, low, high, tolerance=NODE_TOLERANCE_V):
    """Root of a function that rises through zero between low and high.

    Regula falsi with the Illinois step, falling back on bisection, so that
    the kinks of the square law cost a few steps and never the bracket.
    """
    f_low, f_high = function(low), function(high)
    if f_low >= 0:
        return low
    if f_high <= 0:
        return high
    side = 0
    for _ in range(200):
        if high - low <= tolerance:
            break
        guess = high - f_high * (high - low) / (f_high - f_low)
        if not low < guess < high:
            guess = 0.5 * (low + high)
        value = function(guess)
        if value == 0:
            return guess
        if value > 0:
            high, f_high = guess, value
            if side == 1:
                f_low *= 0.5
            side = 1
        else:
            low, f_low = guess, value
            if side == -1:
                f_high *= 0.5
            side = -1
    return 0.5 * (low + high)


def output_node(cell, v_in, vwl, vbl, vdd):
    """V_OUT of one half-cell for its input, wordline and bitline."""
    def excess(v_out):
        into = cell.pull_up.current(vdd - v_in, vdd - v_out) + nmos_between(cell.access, vwl, vbl, v_out)
        return cell.pull_down.current(v_in, v_out) - into

    return rising_root(excess, 0.0, vdd)


# ------------------------------------------------------------------------
# Read margin
# ------------------------------------------------------------------------
def _input_on_axis(cell, offset, vwl, vdd):
    """Point (x, f(x)) of a transfer curve on the line x - y = offset.

    x - f(x) rises with x because f falls. Near the trip point f is close to
    vertical, so the output is taken from the line and not from f at the
    root, where a step of 0.1 nV in x can move f by hundreds of mV.
    """
    def curve(x):
        return output_node(cell, min(max(x, 0.0), vdd), vwl, vdd, vdd)

    x = rising_root(lambda x: x - curve(x) - offset, -vdd, 2.0 * vdd)
    return x, x - offset


def _gap(cell, u, vwl, vdd):
    """Half the diagonal distance between the two curves at rotated position u."""
    root2 = math.sqrt(2.0)
    left_in, left_out = _input_on_axis(cell, root2 * u, vwl, vdd)
    right_in, right_out = _input_on_axis(cell, -root2 * u, vwl, vdd)
    return (left_in + left_out - right_in - right_out) / 2.0


def _peak(function, low, high, tolerance):
    """Largest value of a function with one maximum between low and high."""
    golden = (math.sqrt(5.0) - 1.0) / 2.0
    first, second = high - golden * (high - low), low + golden * (high - low)
    f_first, f_second = function(first), function(second)
    while high - low > tolerance:
        if f_first < f_second:
            low, first, f_first = first, second, f_second
            second = low + golden * (high - low)
            f_second = function(second)
        else:
            high, second, f_second = second, first, f_first
            first = high - golden * (high - low)
            f_first = function(first)
    return max(f_first, f_second)


def read_margin(cell, vwl, vdd, points=61):
    """RSNM in V: the smaller lobe of the butterfly, both bitlines at VDD.

    The gap is sampled at points positions of u and each lobe's extreme is
    then refined between its neighbouring samples. Where the rail is close to
    VDD the curves can nearly coincide around the trip point and cross there
    more than once. Those slivers hold no state, so the lobes are taken
    between the outermost crossings, of which there must be an odd number.
    """
    span = vdd / math.sqrt(2.0)
    positions = [(-1.0 + 2.0 * index / (points - 1)) * span for index in range(points)]
    gaps = [_gap(cell, u, vwl, vdd) for u in positions]
    crossings = [index for index in range(len(gaps) - 1) if (gaps[index] > 0) != (gaps[index + 1] > 0)]
    if len(crossings) < 3 or len(crossings) % 2 == 0:
        raise MarginError(f"butterfly has {len(crossings)} crossings, not 3 or another odd number")

    lobes = []
    for sign in (1.0, -1.0):
        inside = range(crossings[0] + 1, crossings[-1] + 1)
        best = max(inside, key=lambda index: sign * gaps[index])
        low, high = positions[max(best - 1, 0)], positions[min(best + 1, points - 1)]
        lobes.append(_peak(lambda u: sign * _gap(cell, u, vwl, vdd), low, high, MARGIN_TOLERANCE_V))
    return min(lobes)


# ------------------------------------------------------------------------
# Write margin
# ------------------------------------------------------------------------
def holds_high(cell, vwl, vbl, vdd, iterations=400):
    """True while the node on BL keeps its 1 with BL at vbl and BLB at VDD.

    From q = VDD the loop's iterates fall monotonically to the highest stable
    point, so the first one below VDD/2 settles the answer.
    """
    q = vdd
    for _ in range(iterations):
        qb = output_node(cell, q, vwl, vdd, vdd)
        following = output_node(cell, qb, vwl, vbl, vdd)
        if following <= 0.5 * vdd:
            return False
        if abs(q - following) < 100 * NODE_TOLERANCE_V:
            return True
        q = following
    return q > 0.5 * vdd


def write_margin(cell, vwl, vdd):
    """Highest BL level in V at which the cell flips."""
    if holds_high(cell, vwl, 0.0, vdd):
        raise MarginError("the cell is not written with BL at 0 V")
    if not holds_high(cell, vwl, vdd, vdd):
        raise MarginError("the cell does not hold its state with BL at VDD")
    low, high = 0.0, vdd
    while high - low > MARGIN_TOLERANCE_V:
        middle = 0.5 * (low + high)
        if holds_high(cell, vwl, middle, vdd):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)
