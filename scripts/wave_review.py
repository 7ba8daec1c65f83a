#!/usr/bin/env python3
# ------------------------------------------------------------------------
# wave_review.py  checks and plots of the macro_rw waveforms
# ------------------------------------------------------------------------
"""Reads the probes that macro_rw writes (macro_rw_wave.txt) and checks what a
reviewer reads off them: one wordline at a time at the rail's level,
bitlines restored before each launch, SAE after the wordline, Q moving only
in reads, the rail's droop within each cycle and its recovery by the end of
the run. The largest sag below the idle rail is printed and not judged. Exits non-zero when a check
fails or the file cannot be read.

    python3 scripts/wave_review.py WAVE [--vdd 1.2] [--plot doc/macro_rw_wave.png]
"""

import argparse
import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- limits
RAIL_TOLERANCE = 0.030       # V, selected wordline plateau against VWL
UNSELECTED_MAX = 0.050       # V
RESTORE_TOLERANCE = 0.050    # V, bitlines against VDD before a launch
SAE_LOW_MAX = 0.1            # share of VDD, SAE in a write
DROOP_MAX = 0.010            # V, VWL fall within one cycle from its level at the launch
RECOVERY_TOLERANCE = 0.003   # V, VWL at the end of the run against its idle level before the first launch


class ReviewError(RuntimeError):
    """A wave file that cannot be reviewed."""


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_macro", ROOT / "benches" / "gen_macro.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def probe_names(generator):
    names = [probe[2:-1].split(".")[-1] for probe in generator.PROBES]
    if names[8:12] != ["bl", "blb", "bl", "blb"]:
        raise ReviewError("the generator's probes have moved; update probe_names")
    # the two columns' bitlines share leaf names, so they are numbered by column
    names[8:12] = ["bl0", "blb0", "bl15", "blb15"]
    return names + ["q0", "q15"]


def read_wave(path, names):
    """Columns of a wrdata file: one (time, value) pair for each probe."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ReviewError(f"{path}: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise ReviewError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {len(names)} probes")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ReviewError(f"{path}: time does not increase")
    return time * 1e9, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def first_crossing(time, signal, level, start, stop, rising=True):
    window = (time >= start) & (time < stop)
    above = signal[window] > level if rising else signal[window] < level
    if not above.any():
        return None
    return time[window][np.argmax(above)]


def crossings(time, signal, level):
    high = signal > level
    return time[1:][high[1:] != high[:-1]]


def review(time, wave, cycles, launch, period_ns, vdd):
    """Per-check worst figures and a list of failures."""
    failures = []
    figures = {"rail_error_mv": 0.0, "unselected_max_mv": 0.0, "restore_error_mv": 0.0,
               "sae_after_wl_min_ns": np.inf, "q_moves_in_writes": 0, "rail_droop_mv": 0.0,
               "rail_sag_mv": 0.0, "rail_recovery_error_mv": 0.0}
    rows = sorted(name for name in wave if name.startswith("wl"))
    idle_rail = np.interp(launch(0) - 0.1, time, wave["vwl"])
    for index, (write, word, _) in enumerate(cycles):
        start, stop = launch(index), launch(index) + period_ns
        window = (time >= start) & (time < stop)
        if not window.any():
            raise ReviewError(f"cycle {index} lies outside the wave")
        rail = wave["vwl"][window]
        peaks = {row: wave[row][window].max() for row in rows}
        selected = max(peaks, key=peaks.get)
        if selected != f"wl{word}":
            failures.append(f"cycle {index}: {selected} opened, expected wl{word}")
        unselected = max(value for row, value in peaks.items() if row != selected)
        figures["unselected_max_mv"] = max(figures["unselected_max_mv"], unselected * 1e3)
        open_ = window & (wave[selected] > 0.5 * idle_rail)
        if open_.any():
            plateau = np.median(wave[selected][open_])
            error = abs(plateau - np.median(wave["vwl"][open_]))
            figures["rail_error_mv"] = max(figures["rail_error_mv"], error * 1e3)
        before = np.searchsorted(time, start - 0.1)
        lowest = min(wave[line][before] for line in ("bl0", "blb0", "bl15", "blb15"))
        figures["restore_error_mv"] = max(figures["restore_error_mv"], (vdd - lowest) * 1e3)
        sae_peak = wave["sae"][window].max()
        if write:
            if sae_peak > SAE_LOW_MAX * vdd:
                failures.append(f"cycle {index}: SAE rose to {sae_peak:.2f} V in a write")
            for q in ("q0", "q15"):
                moved = crossings(time[window], wave[q][window], vdd / 2)
                figures["q_moves_in_writes"] += len(moved)
        else:
            wl_rise = first_crossing(time, wave[selected], 0.5 * idle_rail, start, stop)
            sae_rise = first_crossing(time, wave["sae"], vdd / 2, start, stop)
            if wl_rise is None or sae_rise is None:
                failures.append(f"cycle {index}: no wordline or SAE edge in a read")
            else:
                figures["sae_after_wl_min_ns"] = min(figures["sae_after_wl_min_ns"], sae_rise - wl_rise)
        at_launch = np.interp(start, time, wave["vwl"])
        figures["rail_droop_mv"] = max(figures["rail_droop_mv"], (at_launch - rail.min()) * 1e3)
        figures["rail_sag_mv"] = max(figures["rail_sag_mv"], (idle_rail - rail.min()) * 1e3)
    figures["rail_recovery_error_mv"] = abs(wave["vwl"][-1] - idle_rail) * 1e3
    if figures["rail_error_mv"] > RAIL_TOLERANCE * 1e3:
        failures.append(f"selected wordline {figures['rail_error_mv']:.1f} mV from VWL")
    if figures["unselected_max_mv"] > UNSELECTED_MAX * 1e3:
        failures.append(f"unselected wordline reached {figures['unselected_max_mv']:.1f} mV")
    if figures["restore_error_mv"] > RESTORE_TOLERANCE * 1e3:
        failures.append(f"a bitline sat {figures['restore_error_mv']:.1f} mV below VDD before a launch")
    if not figures["sae_after_wl_min_ns"] > 0:
        failures.append("SAE rose before the wordline in a read")
    if figures["q_moves_in_writes"]:
        failures.append(f"Q moved {figures['q_moves_in_writes']} times in writes")
    if figures["rail_droop_mv"] > DROOP_MAX * 1e3:
        failures.append(f"VWL drooped {figures['rail_droop_mv']:.1f} mV within a cycle")
    if figures["rail_recovery_error_mv"] > RECOVERY_TOLERANCE * 1e3:
        failures.append(f"VWL ended the run {figures['rail_recovery_error_mv']:.1f} mV from its idle level")
    return figures, failures


def plot(time, wave, launch, first, count, vdd, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    start, stop = launch(first) - 1.0, launch(first + count)
    window = (time >= start) & (time < stop)
    t = time[window]
    figure, axes = plt.subplots(4, 1, figsize=(8, 8), sharex=True)
    axes[0].plot(t, wave["clk"][window], lw=0.6, label="CLK")
    axes[0].plot(t, wave["pre_n"][window], label="PRE_N")
    axes[0].plot(t, wave["sae"][window], label="SAE")
    axes[0].plot(t, wave["wden"][window], label="WDEN")
    for row in sorted((name for name in wave if name.startswith("wl")), key=lambda n: int(n[2:])):
        if wave[row][window].max() > 0.1:
            axes[1].plot(t, wave[row][window], label=row.upper())
    axes[1].plot(t, wave["vwl"][window], "k--", lw=0.8, label="VWL")
    axes[2].plot(t, wave["bl0"][window], label="BL, column 0")
    axes[2].plot(t, wave["blb0"][window], label="BLB, column 0")
    axes[2].plot(t, wave["q0"][window], label="Q0")
    axes[3].plot(t, wave["vwl"][window] * 1e3, label="VWL")
    axes[3].set_ylabel("mV")
    for axis in axes[:3]:
        axis.set_ylabel("V")
        axis.set_ylim(-0.15, vdd * 1.15)
    for axis in axes:
        axis.legend(loc="upper right", fontsize=7, ncol=3)
        axis.grid(True, lw=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("macro_rw at typical: last writes and first reads (schematic)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("wave")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--plot")
    args = parser.parse_args(argv)
    generator = load_generator()
    cycles = generator.rw_cycles()
    try:
        time, wave = read_wave(args.wave, probe_names(generator))
        figures, failures = review(time, wave, cycles, generator.launch_time,
                                   generator.STEPS * generator.PERIOD, args.vdd)
    except ReviewError as error:
        print(f"wave_review: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for failure in failures:
        print(f"fail: {failure}")
    if args.plot:
        plot(time, wave, generator.launch_time, 14, 4, args.vdd, args.plot)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
