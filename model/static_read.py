#!/usr/bin/env python3
# ------------------------------------------------------------------------
# static_read.py  static read model and cell ratio of the 6T cell
# ------------------------------------------------------------------------
"""Static read model after "A Study on the Stability of High Density SRAM Cell"
(journal of the Institute of Electronics Engineers of Korea, 1995), section II.

The paper treats the resistor-load cell. Its pass level, equations (8) and (13),
and its minimum cell ratio, equation (11), are kept as written. The 6T form
used to size bomreadguard's cell differs in one respect: the pull-up holds the
high node at VDD, so the pull-down's gate is at VDD and the wordline rail
enters only the saturated current of the access device, whose threshold
carries the body effect of the low node.
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "model" / "devices.toml"
LIMITS = ROOT / "signoff" / "bomreadguard.limits.toml"

# Read margin demanded below the opposite trip point
MARGIN_V = 0.090

# Cell geometry (W, L in um), as drawn in cells/halfcell.spice
ACCESS_WL = (0.30, 0.13)
PULL_UP_WL = (0.15, 0.40)
PULL_DOWN_WL = (0.15, 0.13)
DRAWN_RATIO = (PULL_DOWN_WL[0] / PULL_DOWN_WL[1]) / (ACCESS_WL[0] / ACCESS_WL[1])
GRID_UM = 0.01
WMIN_UM = 0.15


class ModelError(ValueError):
    """An input that the model cannot use."""


# ------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------
def _number(value, name, low=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{name}: expected a finite number, got {value!r}")
    if low is not None and value <= low:
        raise ModelError(f"{name}: must be above {low}, got {value!r}")
    return float(value)


@dataclass(frozen=True)
class Access:
    vt0: float
    gamma: float
    phi2: float
    kp_sat: float

    def __post_init__(self):
        _number(self.vt0, "access vt0", 0.0)
        _number(self.gamma, "access gamma", -1e-12)
        _number(self.phi2, "access phi2", 0.0)
        _number(self.kp_sat, "access kp_sat", 0.0)


@dataclass(frozen=True)
class PullDown:
    vt0: float
    kp_lin: float
    kp_sat: float

    def __post_init__(self):
        _number(self.vt0, "pull_down vt0", 0.0)
        _number(self.kp_lin, "pull_down kp_lin", 0.0)
        _number(self.kp_sat, "pull_down kp_sat", 0.0)


@dataclass(frozen=True)
class PullUp:
    vt0: float
    kp_sat: float

    def __post_init__(self):
        _number(self.vt0, "pull_up vt0", 0.0)
        _number(self.kp_sat, "pull_up kp_sat", 0.0)


@dataclass(frozen=True)
class Cell:
    """The three devices of a half-cell at one corner."""
    access: Access
    pull_down: PullDown
    pull_up: PullUp


def _table(data, key, where):
    if key not in data:
        raise ModelError(f"{where}: missing '{key}'")
    if not isinstance(data[key], dict):
        raise ModelError(f"{where}.{key}: expected a table")
    return data[key]


def _fields(data, names, where):
    missing = [name for name in names if name not in data]
    if missing:
        raise ModelError(f"{where}: missing {', '.join(missing)}")
    return {name: _number(data[name], f"{where}.{name}") for name in names}


def load_devices(path=DEVICES):
    """Device parameters of every corner in a devices file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no such devices file") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not TOML ({error})") from None
    if not data:
        raise ModelError(f"{path}: no corner")
    corners = {}
    for corner, entry in data.items():
        if not isinstance(entry, dict):
            raise ModelError(f"{path}: corner '{corner}' is not a table")
        access = _fields(_table(entry, "access", corner), ("vt0", "gamma", "phi2", "kp_sat"), f"{corner}.access")
        pull_down = _fields(_table(entry, "pull_down", corner), ("vt0", "kp_lin", "kp_sat"), f"{corner}.pull_down")
        pull_up = _fields(_table(entry, "pull_up", corner), ("vt0", "kp_sat"), f"{corner}.pull_up")
        corners[corner] = Cell(Access(**access), PullDown(**pull_down), PullUp(**pull_up))
    return corners


def load_supplies(path=LIMITS):
    """Supply of every corner named in the limits file."""
    data = tomllib.loads(Path(path).read_text())
    return {corner["name"]: float(corner["vdd"]) for corner in data.get("corner", [])}


# ------------------------------------------------------------------------
# Pass level and body effect, equations (8) and (13)
# ------------------------------------------------------------------------
def threshold(vt0, gamma, phi2, vsb):
    """Threshold with the source raised by vsb above the body."""
    _number(phi2, "phi2", 0.0)
    if vsb < -phi2:
        raise ModelError(f"source {vsb} V below the body beyond 2 phi_F")
    return vt0 + gamma * (math.sqrt(phi2 + vsb) - math.sqrt(phi2))


def pass_level(vg, vt0, gamma, phi2):
    """Highest source level V_H that an NMOS passes from a gate at vg.

    Solves V_H = V_G - V_T0 - gamma (sqrt(2 phi_F + V_H) - sqrt(2 phi_F)).
    With s = sqrt(2 phi_F + V_H) this is a quadratic in s.
    """
    for value, name in ((vg, "vg"), (vt0, "vt0"), (gamma, "gamma")):
        _number(value, name)
    _number(phi2, "phi2", 0.0)
    if gamma < 0:
        raise ModelError(f"gamma: must not be negative, got {gamma!r}")
    if vg <= vt0:
        raise ModelError(f"gate {vg} V does not exceed the threshold {vt0} V")
    constant = vg - vt0 + phi2 + gamma * math.sqrt(phi2)
    root = (-gamma + math.sqrt(gamma * gamma + 4.0 * constant)) / 2.0
    return root * root - phi2


# ------------------------------------------------------------------------
# Resistor-load cell, equations (9), (11) and (13)
# ------------------------------------------------------------------------
def resistor_load_cell(vdd, vt, gamma, phi2):
    """High node V_A, low node V_B and minimum ratio R_MIN of the paper's cell.

    Equation (13) with the access device's body effect at the high node:
    V_A = (VDD + 2 V_T - V_T - dV_T(V_A)) / 2, solved by bisection.
    """
    for value, name in ((vdd, "vdd"), (vt, "vt"), (gamma, "gamma")):
        _number(value, name)
    _number(phi2, "phi2", 0.0)

    def excess(va):
        body = gamma * (math.sqrt(phi2 + va) - math.sqrt(phi2))
        return va - 0.5 * (vdd + vt - body)

    low, high = 0.0, vdd
    if excess(low) > 0 or excess(high) < 0:
        raise ModelError(f"no high node between 0 and {vdd} V")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    va = 0.5 * (low + high)
    vb = va - vt
    if vb <= 0:
        raise ModelError(f"supply {vdd} V is below the read limit of equation (14)")
    body4 = gamma * (math.sqrt(phi2 + vb) - math.sqrt(phi2))
    # V_T2 and V_T4 cancel in the numerator of equation (11) for equal thresholds
    rmin = (vdd - va - body4) ** 2 / (va - vt) ** 2
    return va, vb, rmin


def gamma_from_doping(na_cm3, tox_m):
    """Body factor sqrt(2 eps_s q N_A) / C_ox in V^0.5."""
    eps0 = 8.854e-12
    charge = 1.602e-19
    cox = 3.9 * eps0 / tox_m
    return math.sqrt(2.0 * 11.7 * eps0 * charge * na_cm3 * 1e6) / cox


# ------------------------------------------------------------------------
# 6T cell
# ------------------------------------------------------------------------
def access_current(vwl, vlow, cell):
    """Saturated access current into the low node, with its body effect."""
    access = cell.access
    vt = threshold(access.vt0, access.gamma, access.phi2, vlow)
    overdrive = max(vwl - vlow - vt, 0.0)
    return 0.5 * access.kp_sat * ACCESS_WL[0] / ACCESS_WL[1] * overdrive ** 2


def pull_down_current(vdd, vlow, ratio, cell):
    """Linear pull-down current, gate at VDD, for a W/L ratio over the access device's."""
    aspect = ratio * ACCESS_WL[0] / ACCESS_WL[1]
    return cell.pull_down.kp_lin * aspect * (vdd - cell.pull_down.vt0 - 0.5 * vlow) * vlow


def low_node(vdd, vwl, ratio, cell):
    """Low node in a read, from the balance of access and pull-down currents."""
    _number(ratio, "ratio", 0.0)
    access = cell.access
    high = min(pass_level(vwl, access.vt0, access.gamma, access.phi2), vdd - cell.pull_down.vt0)
    low = 0.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if pull_down_current(vdd, middle, ratio, cell) > access_current(vwl, middle, cell):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def trip_point(vdd, ratio, cell):
    """Switching threshold of a half-cell's inverter, both devices saturated."""
    beta_n = cell.pull_down.kp_sat * ratio * ACCESS_WL[0] / ACCESS_WL[1]
    beta_p = cell.pull_up.kp_sat * PULL_UP_WL[0] / PULL_UP_WL[1]
    root = math.sqrt(beta_n / beta_p)
    return (vdd - cell.pull_up.vt0 + cell.pull_down.vt0 * root) / (1.0 + root)


def min_cell_ratio(vdd, vwl, cell, drawn_ratio=None):
    """Least pull-down to access W/L ratio that holds the low node MARGIN_V below the trip point.

    Equation (10) with the low node at its limit, in the 6T form. The trip
    point is that of the opposite half-cell as drawn (drawn_ratio), so the
    result is a check of the drawn cell rather than a self-consistent size:
    a smaller pull-down would also raise its own trip point. The ratio is
    zero where the wordline cannot pull the low node up to its limit at all.
    """
    for value, name in ((vdd, "vdd"), (vwl, "vwl")):
        _number(value, name, 0.0)
    drawn_ratio = _number(DRAWN_RATIO if drawn_ratio is None else drawn_ratio, "drawn_ratio", 0.0)
    limit = trip_point(vdd, drawn_ratio, cell) - MARGIN_V
    if limit <= 0:
        raise ModelError(f"trip point at {vdd} V leaves no room for {MARGIN_V} V of margin")
    return access_current(vwl, limit, cell) / pull_down_current(vdd, limit, 1.0, cell)


def pull_down_width(ratio, access_wl=ACCESS_WL, length=PULL_DOWN_WL[1]):
    """Pull-down width in um for a W/L ratio, on the kit's grid and above its minimum."""
    width = ratio * access_wl[0] / access_wl[1] * length
    return max(WMIN_UM, math.ceil(width / GRID_UM - 1e-9) * GRID_UM)


def corner_table(underdrive, devices=None, supplies=None):
    """Minimum ratio and pull-down width at every corner for a wordline underdrive in V."""
    devices = devices or load_devices()
    supplies = supplies or load_supplies()
    rows = []
    for corner, cell in devices.items():
        if corner not in supplies:
            raise ModelError(f"corner '{corner}' has no supply in the limits file")
        vdd = supplies[corner]
        vwl = vdd - underdrive
        ratio = min_cell_ratio(vdd, vwl, cell)
        rows.append((corner, vdd, vwl, low_node(vdd, vwl, DRAWN_RATIO, cell), ratio, pull_down_width(ratio)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Minimum cell ratio of the 6T cell at each corner")
    parser.add_argument("--underdrive", type=float, nargs="+", default=[0.0, 0.15],
                        help="VDD - VWL in V (default: 0 and 0.15)")
    parser.add_argument("--devices", default=str(DEVICES))
    args = parser.parse_args(argv)
    try:
        devices = load_devices(args.devices)
        for underdrive in args.underdrive:
            print(f"underdrive {underdrive * 1000:.0f} mV")
            print(f"  {'corner':<8} {'vdd':>5} {'vwl':>6} {'v_low':>6} {'r_min':>6} {'w_pd_um':>7}")
            for corner, vdd, vwl, vlow, ratio, width in corner_table(underdrive, devices):
                print(f"  {corner:<8} {vdd:5.2f} {vwl:6.3f} {vlow:6.3f} {ratio:6.3f} {width:7.2f}")
    except ModelError as error:
        print(f"static_read: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
