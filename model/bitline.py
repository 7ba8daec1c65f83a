#!/usr/bin/env python3
# ------------------------------------------------------------------------
# bitline.py  behavioural model of the read bitline
# ------------------------------------------------------------------------
"""Bitline differential at sense enable from the cell's read current.

The cell that holds 0 on BL sinks its read current through the access device
(gate at the wordline, source at the low node V_L, with body effect) in
series with the pull-down (gate at VDD, linear):

    I_A = beta_A / 2 (V_WL - V_L - V_TA(V_L))^2 (1 + lambda (V_BL - V_L - VDD))
    V_TA(V_SB) = V_T0 + gamma (sqrt(2 phi_F + V_SB) - sqrt(2 phi_F))
    I_P = beta_P (VDD - V_TP - V_L / 2) V_L
    I_A(V_L) = I_P(V_L)

and discharges the bitline capacitance while BLB stays at VDD:

    C_BL dV_BL/dt = -I_A,    dV(t_SAE) = VDD - V_BL(t_SAE)

SAE is timed by a replica bitline that k cells of the same kind discharge
from the replica row, which rises with the read row:

    C_RBL dV_RBL/dt = -k I_A(V_RBL),    V_RBL(t_half) = VDD / 2
    t_SAE = t_half + T_chain

where T_chain is the sense timer's delay from the replica bitline's
half-way point to SAE's. The wordline
follows the waveform of its driver, and the device constants, the rail,
the capacitances and the timer's response come from block simulations at
the same corner (scripts/model_bitline.py).
"""

import math
from dataclasses import dataclass

PHI2 = 0.8
STEP_S = 1e-12
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ModelError(ValueError):
    """An input that the model cannot use."""


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name}: expected a positive number, got {value!r}")
    return float(value)


# ------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------
@dataclass(frozen=True)
class Access:
    beta: float
    vt0: float
    gamma: float
    lam: float

    def threshold(self, vsb):
        return self.vt0 + self.gamma * (math.sqrt(PHI2 + max(vsb, -PHI2)) - math.sqrt(PHI2))

    def current(self, vg, vd, vs, vdd):
        """Drain current from vd into vs, square law with body effect."""
        overdrive = vg - vs - self.threshold(vs)
        if overdrive <= 0 or vd <= vs:
            return 0.0
        vds = vd - vs
        factor = 1.0 + self.lam * (vds - vdd)
        if vds >= overdrive:
            return 0.5 * self.beta * overdrive ** 2 * factor
        return self.beta * (overdrive - 0.5 * vds) * vds * factor


@dataclass(frozen=True)
class PullDown:
    beta: float
    vt0: float

    def current(self, vdd, vd):
        return self.beta * max(vdd - self.vt0 - 0.5 * vd, 0.0) * vd


@dataclass(frozen=True)
class Cell:
    access: Access
    pull_down: PullDown


def low_node(cell, vwl, vbl, vdd):
    """V_L where the access and pull-down currents balance.

    The pull-down's current peaks at VDD - V_TP, so the search stays below
    that point, where it rises with V_L while the access current falls.
    """
    low, high = 0.0, min(vbl, vdd - cell.pull_down.vt0)
    if high <= 0:
        raise ModelError("the pull-down has no linear range below the bitline")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if cell.pull_down.current(vdd, middle) > cell.access.current(vwl, vbl, middle, vdd):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def read_current(cell, vwl, vbl, vdd):
    """Current that the cell draws from BL."""
    return cell.access.current(vwl, vbl, low_node(cell, vwl, vbl, vdd), vdd)


# ------------------------------------------------------------------------
# Bitline
# ------------------------------------------------------------------------
def wordline_at(times, volts, t):
    """Wordline voltage at t from a sampled waveform, held at its ends."""
    if t <= times[0]:
        return volts[0]
    if t >= times[-1]:
        return volts[-1]
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (t - times[low]) / span if span > 0 else 0.0
    return volts[low] + share * (volts[high] - volts[low])


def discharge(cell, c_bitline, times, volts, vdd, t_end, mark=None, step=STEP_S):
    """Time and split BLB - BL after every step up to t_end, BL starting at VDD.

    The midpoint rule steps by step, and a step ends exactly at mark when it
    would pass it. The inputs are checked before the first step.
    """
    _positive(c_bitline, "bitline capacitance")
    _positive(vdd, "vdd")
    if len(times) != len(volts) or len(times) < 2:
        raise ModelError("the wordline waveform needs at least two samples of time and voltage")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ModelError("the wordline waveform's times must rise")
    if not times[0] <= t_end <= times[-1]:
        raise ModelError(f"time {t_end:.4g} s lies outside the wordline waveform")

    def slope(t, vbl):
        return read_current(cell, wordline_at(times, volts, t), vbl, vdd) / c_bitline

    def steps():
        vbl, t = vdd, times[0]
        while t < t_end:
            limit = mark if mark is not None and t < mark < t_end else t_end
            dt = min(step, limit - t)
            half = vbl - 0.5 * dt * slope(t, vbl)
            vbl -= dt * slope(t + 0.5 * dt, half)
            t += dt
            yield t, vdd - vbl

    return steps()


def bitline_differential(cell, c_bitline, times, volts, t_sense, vdd, step=STEP_S):
    """BLB - BL at t_sense, with BL starting at VDD at the waveform's start."""
    split = 0.0
    for _, split in discharge(cell, c_bitline, times, volts, vdd, t_sense, step=step):
        pass
    return split


def replica_half(rows, vdd):
    """First time at which the replica bitline of (time, V_RBL) rows reaches VDD / 2."""
    previous = None
    for t, volts in rows:
        if volts <= 0.5 * vdd:
            if previous is None:
                return t
            t_before, v_before = previous
            return t_before + (v_before - 0.5 * vdd) / (v_before - volts) * (t - t_before)
        previous = (t, volts)
    raise ModelError("the replica bitline never reaches VDD / 2")


def replica_bitline(cell, cells, c_replica, times, volts, vdd, t_end, step=STEP_S):
    """Time and V_RBL after every step up to t_end: cells in parallel on C_RBL,
    which is one cell on C_RBL / cells."""
    if isinstance(cells, bool) or not isinstance(cells, int) or cells < 1:
        raise ModelError(f"replica cells: expected a whole number of at least 1, got {cells!r}")
    _positive(c_replica, "replica bitline capacitance")
    return [(t, vdd - split) for t, split in discharge(cell, c_replica / cells, times, volts, vdd, t_end,
                                                       step=step)]


# ------------------------------------------------------------------------
# Parameters from block simulations
# ------------------------------------------------------------------------
def fit_access(rail, vdd, gate_step, source_step, drain_step, i_top, i_low_gate, i_raised_source, i_low_drain):
    """Access constants from four saturated points around the rail.

    i_top at V_G = rail, V_S = 0, V_D = VDD; i_low_gate at V_G = rail -
    gate_step; i_raised_source at V_S = source_step and i_low_drain at
    V_D = VDD - drain_step, the others as for i_top.
    """
    for value, name in ((i_top, "i_top"), (i_low_gate, "i_low_gate"), (i_raised_source, "i_raised_source"),
                        (i_low_drain, "i_low_drain"), (gate_step, "gate_step"), (source_step, "source_step"),
                        (drain_step, "drain_step")):
        _positive(value, name)
    if i_low_gate >= i_top:
        raise ModelError("access current does not rise with its gate")
    lam = (1.0 - i_low_drain / i_top) / drain_step
    root = (math.sqrt(i_top) - math.sqrt(i_low_gate)) / gate_step
    beta = 2.0 * root * root
    vt0 = rail - math.sqrt(i_top) / root
    raised = i_raised_source / (1.0 - lam * source_step)
    vt_raised = rail - source_step - math.sqrt(raised) / root
    gamma = (vt_raised - vt0) / (math.sqrt(PHI2 + source_step) - math.sqrt(PHI2))
    return Access(beta=beta, vt0=vt0, gamma=gamma, lam=lam)


def fit_pull_down(vdd, v_first, i_first, v_second, i_second):
    """Pull-down constants from two linear points with the gate at VDD."""
    for value, name in ((v_first, "v_first"), (i_first, "i_first"), (v_second, "v_second"),
                        (i_second, "i_second")):
        _positive(value, name)
    if v_second <= v_first:
        raise ModelError("the second pull-down point must have the higher drain voltage")
    g_first, g_second = i_first / v_first, i_second / v_second
    beta = 2.0 * (g_first - g_second) / (v_second - v_first)
    if beta <= 0:
        raise ModelError("pull-down conductance does not fall with its drain voltage")
    vt0 = vdd - g_first / beta - 0.5 * v_first
    return PullDown(beta=beta, vt0=vt0)


def spice_number(text):
    """A SPICE value such as 3.7e-16, 12f or 1.5meg."""
    token = text.strip().lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if token.endswith(suffix):
            try:
                return float(token[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(token)
    except ValueError:
        raise ModelError(f"not a SPICE number: {text!r}") from None


def subcircuit(netlist, name):
    """Lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        if inside:
            lines.append(line)
            if words[:1] == [".ends"]:
                return lines
    raise ModelError(f"no complete subcircuit {name} in the netlist")


def wire_capacitance(netlist, cell, net):
    """Sum of the capacitors from net to any other node in one subcircuit."""
    total, found = 0.0, 0
    for line in subcircuit(netlist, cell)[1:-1]:
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise ModelError(f"capacitor line without a value: {line!r}")
        if net in (words[1], words[2]) and words[1] != words[2]:
            total += spice_number(words[3])
            found += 1
    if not found:
        raise ModelError(f"no capacitor on {net} in {cell}; is the netlist extracted?")
    return total
