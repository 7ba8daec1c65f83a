#!/usr/bin/env python3
# ------------------------------------------------------------------------
# model_bitline.py  bitline model against the extracted column
# ------------------------------------------------------------------------
"""Command bench of the bitline model at one corner.

Block simulations give the model its parameters: the rail and the read
devices (benches/model/bitline_devices.sp), the wordline waveform and the
sense timer's delay (benches/model/bitline_timing.sp), and the bitline and
replica bitline capacitances as the extracted columns' wire capacitors plus
an AC run of their devices. One self-timed read of the extracted column
(benches/column_split.sp) is the reference.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bitline  # noqa: E402
import spice_run  # noqa: E402
import static_read  # noqa: E402

DEVICES = ROOT / "benches" / "model" / "bitline_devices.sp"
TIMING = ROOT / "benches" / "model" / "bitline_timing.sp"
REFERENCE = ROOT / "benches" / "column_split.sp"
REPLICA_SCHEMATIC = ROOT / "cells" / "replica_column.spice"
COLUMN = "column"
NET = "bl"
REPLICA = "replica_column"
REPLICA_NET = "rbl"

# Bias of the replica column's pins while RBL discharges: replica row and
# precharge off.
REPLICA_BIAS = {"rwl": "0", "pre_n": "{vdd}", "vdd": "{vdd}", "vss": "0"}
AC_HZ = 1e6

# Bias of the column's pins while BL discharges: precharge off, SAE low
# (amplifier in reset), write driver off, every wordline low.
PIN_BIAS = {"pre_n": "{vdd}", "sae": "0", "wden": "0", "latch": "0", "d": "0", "q": None,
            "vdd": "{vdd}", "vddp": "{vdd}", "vss": "0"}

DEVICE_FIGURES = ("rail_v", "i_top", "i_low_gate", "i_raised_source", "i_low_drain",
                  "i_pull_down_first", "i_pull_down_second")

# The model's wordline starts this long before the wordline leaves ground.
LEAD_S = 50e-12


class BenchError(RuntimeError):
    """A block run that gave no usable result."""


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------
def run(workdir, name, title, header, netlist, body):
    try:
        return spice_run.run(workdir, name, title, header, netlist, spice_run.absolute_includes(body))
    except spice_run.SpiceRunError as error:
        raise BenchError(str(error)) from None


def extracted_names(text, instance="xcol"):
    """Probes into the column as the extraction names them (xcell14.q is xcell14_q)."""
    return re.sub(rf"\b{instance}\.([\w.]+)", lambda match: f"{instance}." + match.group(1).replace(".", "_"), text)


def split_deck(path):
    lines = Path(path).read_text().splitlines()
    return lines[0], "\n".join(lines[1:])


def figures(log, names, source):
    """Named values printed as 'name = number'; every name must be there."""
    return spice_run.figures(log, names, source, BenchError)


def read_waveform(path):
    """Time and voltage columns of an ngspice wrdata file."""
    times, (volts,) = spice_run.wrdata(path, 1, BenchError)
    return times, volts


# ------------------------------------------------------------------------
# Bitline load
# ------------------------------------------------------------------------
def load_deck(netlist, vdd_states):
    """AC deck of the column's devices alone, BL driven, wire capacitors dropped.

    The copy of the column gets BL and BLB as ports: BL carries the AC
    source at VDD, BLB is held at VDD as in a read. vdd_states gives the
    stored state of every row's BL-side node (True for high).
    """
    lines = bitline.subcircuit(netlist, COLUMN)
    ports = lines[0].split()[2:]
    body = [line for line in lines[1:-1] if not line.lower().startswith("c")]
    deck = [f".subckt column_probe {' '.join(ports)} bl blb", *body, ".ends column_probe", ""]
    nets = []
    for port in ports:
        if port.startswith("wl"):
            nets.append("0")
        elif port not in PIN_BIAS:
            raise BenchError(f"column port {port} has no bias for the load run")
        elif PIN_BIAS[port] is None:
            nets.append(f"pin_{port}")
            deck.append(f"c_{port} pin_{port} 0 10f")
        else:
            nets.append(f"pin_{port}")
            deck.append(f"v_{port} pin_{port} 0 {PIN_BIAS[port]}")
    deck += [f"xprobe {' '.join(nets)} bl blb column_probe",
             "vbl  bl  0 dc {vdd} ac 1",
             "vblb blb 0 dc {vdd}"]
    for row, high in enumerate(vdd_states):
        deck.append(f".nodeset v(xprobe.xcell{row}_q)={{{'vdd' if high else '0'}}}"
                    f" v(xprobe.xcell{row}_qb)={{{'0' if high else 'vdd'}}}")
    deck += ["", ".control", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
             f"let c_devices = -imag(i(vbl)) / (2 * pi * {AC_HZ:g})",
             'echo "c_devices_f = $&c_devices"', ".endc", ".end"]
    return "\n".join(deck)


def replica_load_deck(netlist):
    """AC deck of the replica column's devices and the trip inverter's gate on RBL, wire dropped."""
    lines = bitline.subcircuit(netlist, REPLICA)
    ports = lines[0].split()[2:]
    if REPLICA_NET not in ports:
        raise BenchError(f"{REPLICA} has no port {REPLICA_NET}")
    body = [line for line in lines[1:-1] if not line.lower().startswith("c")]
    deck = [f".subckt replica_probe {' '.join(ports)}", *body, ".ends replica_probe", ""]
    nets = []
    for port in ports:
        if port == REPLICA_NET:
            nets.append(REPLICA_NET)
        elif port not in REPLICA_BIAS:
            raise BenchError(f"replica column port {port} has no bias for the load run")
        else:
            nets.append(f"pin_{port}")
            deck.append(f"v_{port} pin_{port} 0 {REPLICA_BIAS[port]}")
    deck += [f"xprobe {' '.join(nets)} replica_probe",
             "vsupply_p vddp 0 {vdd}",
             f"xtimer {REPLICA_NET} 0 sae sae_n vddp 0 sense_timer",
             f"vrbl {REPLICA_NET} 0 dc {{vdd}} ac 1",
             "", ".control", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
             f"let c_devices = -imag(i(vrbl)) / (2 * pi * {AC_HZ:g})",
             'echo "c_devices_f = $&c_devices"', ".endc", ".end"]
    return "\n".join(deck)


def replica_load(workdir, name, header, netlist_path, netlist):
    """Wire capacitance of RBL from the extracted replica column, and that plus its devices' from an AC run."""
    c_wire = bitline.wire_capacitance(netlist, REPLICA, REPLICA_NET)
    log = run(workdir, name, "replica_load  capacitance of the replica bitline's devices", header, netlist_path,
              replica_load_deck(netlist))
    return c_wire, c_wire + figures(log, ("c_devices_f",), name)["c_devices_f"]


def replica_cells(text):
    """Cells of the replica column's schematic whose wordline is the replica row."""
    lines = bitline.subcircuit(text, REPLICA)
    count = 0
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == "replica_cell":
            if len(words) != 7:
                raise BenchError(f"replica cell with {len(words) - 2} connections: {line!r}")
            count += words[3] == "rwl"
    if not count:
        raise BenchError("no replica cell sits on the replica row")
    return count


# ------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------
def geometry():
    """The .param line that sizes the read devices as the model's cell."""
    return (f".param access_w={static_read.ACCESS_WL[0]}u access_l={static_read.ACCESS_WL[1]}u"
            f" pull_down_w={static_read.PULL_DOWN_WL[0]}u pull_down_l={static_read.PULL_DOWN_WL[1]}u")


def cell_from(point, vdd):
    """The model's cell from the device points of benches/model/bitline_devices.sp."""
    access = bitline.fit_access(point["rail_v"], vdd, 0.15, 0.15, 0.3, point["i_top"], point["i_low_gate"],
                                point["i_raised_source"], point["i_low_drain"])
    pull_down = bitline.fit_pull_down(vdd, 0.05, point["i_pull_down_first"], 0.15, point["i_pull_down_second"])
    return bitline.Cell(access, pull_down)


def bitline_load(workdir, name, header, netlist_path, netlist):
    """Wire capacitance of BL from the extracted column, and that plus its devices' from an AC run."""
    c_wire = bitline.wire_capacitance(netlist, COLUMN, NET)
    states = [row % 2 == 0 for row in range(16)]
    log = run(workdir, name, "bitline_load  capacitance of the bitline's devices", header, netlist_path,
              load_deck(netlist, states))
    return c_wire, c_wire + figures(log, ("c_devices_f",), name)["c_devices_f"]


def wire_loads(netlist):
    """Capacitors that put the drawn column's wordline and SAE wiring into the timing run."""
    c_wl = bitline.wire_capacitance(netlist, COLUMN, "wl14")
    c_sae = bitline.wire_capacitance(netlist, COLUMN, "sae")
    return f"cwire_wl wl14 0 {c_wl:.5g}\ncwire_sae sae 0 {c_sae:.5g}\n"


# ------------------------------------------------------------------------
# Model against reference
# ------------------------------------------------------------------------
def error_pct(model, reference):
    """Model error relative to the transistors, in per cent."""
    if reference <= 0:
        raise BenchError(f"the extracted column's split is {reference} mV, so no error can be taken")
    return abs(model - reference) / reference * 100.0


def main():
    try:
        workdir, header, netlist_path, vdd = spice_run.environment()
    except (spice_run.SpiceRunError, OSError) as error:
        print(f"model_bitline: {error}", file=sys.stderr)
        return 2
    try:
        netlist = Path(netlist_path).read_text()

        # rail and devices
        title, body = split_deck(DEVICES)
        log = run(workdir, "devices", title, header, netlist_path, geometry() + "\n" + body)
        point = figures(log, DEVICE_FIGURES, "devices")
        cell = cell_from(point, vdd)

        # bitline capacitance
        c_wire, c_bitline = bitline_load(workdir, "load", header, netlist_path, netlist)

        # wordline
        title, body = split_deck(TIMING)
        log = run(workdir, "timing", title, header, netlist_path, wire_loads(netlist) + body)
        timing = figures(log, ("t_wordline_s", "t_chain_s"), "timing")
        t_wordline = timing["t_wordline_s"]
        times, volts = read_waveform(workdir / "wordline.txt")
        start = max(index for index, t in enumerate(times) if t <= t_wordline - LEAD_S)
        times, volts = times[start:], volts[start:]

        # replica bitline, sense timer, split at SAE
        c_replica_wire, c_replica = replica_load(workdir, "replica_load", header, netlist_path, netlist)
        cells = replica_cells(REPLICA_SCHEMATIC.read_text())
        rows = bitline.replica_bitline(cell, cells, c_replica, times, volts, vdd, times[-1], step=2e-12)
        t_sense = bitline.replica_half(rows, vdd) + timing["t_chain_s"]
        if not times[0] < t_sense < times[-1]:
            raise BenchError(f"the sense timer fired at {t_sense:.4g} s, outside the wordline waveform")

        model_mv = 1000.0 * bitline.bitline_differential(cell, c_bitline, times, volts, t_sense, vdd)

        # reference read of the extracted column
        title, body = split_deck(REFERENCE)
        log = run(workdir, "reference", title, header, netlist_path, extracted_names(body))
        reference = figures(log, ("split_mv", "t_wl_to_sae_ns"), "reference")
        error = error_pct(model_mv, reference["split_mv"])
    except (bitline.ModelError, BenchError, OSError, ValueError) as error:
        print(f"model_bitline: {error}", file=sys.stderr)
        return 1

    print(f"rail_v = {point['rail_v']:.5f}")
    print(f"access_beta_ua_v2 = {cell.access.beta * 1e6:.3f}")
    print(f"access_vt0_v = {cell.access.vt0:.4f}")
    print(f"access_gamma = {cell.access.gamma:.4f}")
    print(f"read_current_ua = {bitline.read_current(cell, point['rail_v'], vdd, vdd) * 1e6:.3f}")
    print(f"c_bitline_ff = {c_bitline * 1e15:.3f}")
    print(f"c_wire_ff = {c_wire * 1e15:.3f}")
    print(f"c_replica_ff = {c_replica * 1e15:.3f}")
    print(f"c_replica_wire_ff = {c_replica_wire * 1e15:.3f}")
    print(f"replica_cells = {cells}")
    print(f"t_chain_ns = {timing['t_chain_s'] * 1e9:.4f}")
    print(f"t_wordline_to_sense_ns = {(t_sense - t_wordline) * 1e9:.4f}")
    print(f"t_wl_to_sae_extracted_ns = {reference['t_wl_to_sae_ns']:.4f}")
    print(f"bl_diff_model_mv = {model_mv:.2f}")
    print(f"bl_diff_extracted_mv = {reference['split_mv']:.2f}")
    print(f"bl_diff_error_pct = {error:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
