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


def nmos_between(device, gate, first, second):
    """Current from node first into node second through an NMOS, either way."""
    if first >= second:
        return device.current(gate - second, first - second, second)
    return -device.current(gate - first, second - first, first)


def output_node(cell, v_in, vwl, vbl, vdd):
    """V_OUT of one half-cell for its input, wordline and bitline."""
    def excess(v_out):
        into = cell.pull_up.current(vdd - v_in, vdd - v_out) + nmos_between(cell.access, vwl, vbl, v_out)
        return cell.pull_down.current(v_in, v_out) - into

    low, high = 0.0, vdd
    for _ in range(50):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# ------------------------------------------------------------------------
# Read margin
# ------------------------------------------------------------------------
def _input_on_axis(cell, offset, vwl, vdd):
    """Input x with x - f(x) = offset, which rises with x because f falls."""
    low, high = -vdd, 2.0 * vdd
    for _ in range(50):
        middle = 0.5 * (low + high)
        if middle - output_node(cell, min(max(middle, 0.0), vdd), vwl, vdd, vdd) > offset:
            high = middle
        else:
            low = middle
    x = 0.5 * (low + high)
    return x, output_node(cell, min(max(x, 0.0), vdd), vwl, vdd, vdd)


def read_margin(cell, vwl, vdd, points=241):
    """RSNM in V: the smaller lobe of the butterfly, both bitlines at VDD."""
    root2 = math.sqrt(2.0)
    gaps = []
    for index in range(points):
        u = (-1.0 + 2.0 * index / (points - 1)) * vdd / root2
        left_in, left_out = _input_on_axis(cell, root2 * u, vwl, vdd)
        right_in, right_out = _input_on_axis(cell, -root2 * u, vwl, vdd)
        gaps.append((left_in + left_out - right_in - right_out) / 2.0)
    crossings = [index for index in range(len(gaps) - 1) if (gaps[index] > 0) != (gaps[index + 1] > 0)]
    if len(crossings) != 3:
        raise MarginError(f"butterfly has {len(crossings)} crossings, not 3")
    lobe = gaps[crossings[0]:crossings[-1] + 2]
    return min(max(lobe), -min(lobe))


# ------------------------------------------------------------------------
# Write margin
# ------------------------------------------------------------------------
def holds_high(cell, vwl, vbl, vdd, iterations=400):
    """True while the node on BL keeps its 1 with BL at vbl and BLB at VDD."""
    q = vdd
    for _ in range(iterations):
        qb = output_node(cell, q, vwl, vdd, vdd)
        q = output_node(cell, qb, vwl, vbl, vdd)
    return q > 0.5 * vdd


def write_margin(cell, vwl, vdd):
    """Highest BL level in V at which the cell flips."""
    if holds_high(cell, vwl, 0.0, vdd):
        raise MarginError("the cell is not written with BL at 0 V")
    if not holds_high(cell, vwl, vdd, vdd):
        raise MarginError("the cell does not hold its state with BL at VDD")
    low, high = 0.0, vdd
    for _ in range(30):
        middle = 0.5 * (low + high)
        if holds_high(cell, vwl, middle, vdd):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)
