#!/usr/bin/env python3
# ------------------------------------------------------------------------
# trim_access.py  bitline split and access time over the trim codes
# ------------------------------------------------------------------------
"""Command bench of the bitline model over the eight trim codes at one corner.

For every code, at -40 and 85 C and the corner's supply, the block runs of
scripts/model_bitline.py (rail and read devices, the wordline and SAE of one
read, the bitline's device load) give model/bitline.py its parameters. The
model gives the split at SAE and the time after the wordline's 50% point at
which the split reaches the 95 mV of the split row. No transient of the extracted
column is run.
The record trim_access.rst is written in $SIGNOFF_DIR, failures too.
"""

import datetime
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import bitline  # noqa: E402
import model_bitline  # noqa: E402
import spice_run  # noqa: E402
import trim_choice  # noqa: E402

CODES = trim_choice.CODES
TEMPERATURES = (-40, 85)
TARGET_V = 0.095
COMMAND = "signoff sim signoff/bomreadguard.toml trim_access --corner slow"

# column_read at slow, -40 C, on the extracted column with the set code
# (datasheet, read access path): launching edge to the wordline's 50% point,
# and SAE 50% to Q 50%
WORDLINE_NS = 2.188
SENSE_TO_Q_NS = 0.802


class AccessError(RuntimeError):
    """A run or a waveform that gave no usable figure."""


# ------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------
def read_columns(path, count):
    """Time and count signals from an ngspice wrdata file of count vectors."""
    return spice_run.wrdata(path, count, AccessError)


def rising_crossing(times, values, levels):
    """First time at which values rise through levels (a number or one a sample)."""
    if not isinstance(levels, (list, tuple)):
        levels = [levels] * len(times)
    for index in range(1, len(times)):
        before, after = values[index - 1] - levels[index - 1], values[index] - levels[index]
        if before < 0 <= after:
            return times[index - 1] + (times[index] - times[index - 1]) * (-before) / (after - before)
    raise AccessError("the signal never rises through its level")


# ------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------
def split_trace(cell, c_bitline, times, volts, vdd, t_sense, target, step=bitline.STEP_S):
    """Split at t_sense and the first time at which the split reaches target.

    The split follows bitline.discharge to the waveform's end, with a step
    ending at t_sense. The time is None when the split stays below target to
    the waveform's end.
    """
    if not times or not times[0] <= t_sense <= times[-1]:
        raise bitline.ModelError(f"sense time {t_sense:.4g} s lies outside the wordline waveform")
    if not target > 0:
        raise bitline.ModelError(f"target split: expected a positive number, got {target!r}")
    at_sense = 0.0 if t_sense <= times[0] else None
    reached, before = None, (times[0], 0.0)
    for now, split in bitline.discharge(cell, c_bitline, times, volts, vdd, times[-1], mark=t_sense, step=step):
        if reached is None and split >= target:
            reached = before[0] + (now - before[0]) * (target - before[1]) / (split - before[1])
        if at_sense is None and now >= t_sense:
            at_sense = split
        if at_sense is not None and reached is not None:
            break
        before = (now, split)
    return at_sense, reached


def access_ns(to_target_ns, wordline_shift_ns=0.0):
    """Launching edge to Q with SAE placed where the split reaches its target."""
    return WORDLINE_NS + wordline_shift_ns + to_target_ns + SENSE_TO_Q_NS


# ------------------------------------------------------------------------
# Runs at one temperature
# ------------------------------------------------------------------------
def timing_control(codes=CODES):
    return trim_choice.foreach_code(codes, [
        "  tran 2p 4n 0 20p", "  linearize v(wl14) v(sae) v(xperiphery.vwl)", "  let wordline = v(wl14)",
        "  let sense = v(sae)", "  let rail = v(xperiphery.vwl)", "  wrdata waves_$code wordline sense rail",
        '  echo "trim code $code"'])


def temperature_runs(workdir, header, netlist_path, netlist, vdd, temperature):
    """Per code: rail, read current, edges, split at SAE and time to the target."""
    tag = f"{temperature}C"
    conditioned = trim_choice.condition_header(header, temperature, vdd)
    run = model_bitline.run

    # rail and read devices of every code
    title, body = trim_choice.code_loop(model_bitline.DEVICES.read_text(), CODES)
    log = run(workdir, f"devices_{tag}", title, conditioned, netlist_path, model_bitline.geometry() + "\n" + body)
    points = {name: trim_choice.parse_codes(log, name, CODES, f"devices_{tag}")
              for name in model_bitline.DEVICE_FIGURES}

    # bitline load, the same for every code
    _, c_bitline = model_bitline.bitline_load(workdir, f"load_{tag}", conditioned, netlist_path, netlist)

    # wordline and SAE of one read at every code
    folder = workdir / f"timing_{tag}"
    folder.mkdir(exist_ok=True)
    title, body = trim_choice.replace_control(model_bitline.TIMING.read_text(), timing_control())
    run(folder, "timing", title, conditioned, netlist_path, model_bitline.wire_loads(netlist) + body)

    results = {}
    for code in CODES:
        point = {name: points[name][code] for name in model_bitline.DEVICE_FIGURES}
        cell = model_bitline.cell_from(point, vdd)
        times, (wordline, sense, rail) = read_columns(folder / f"waves_{code}", 3)
        t_start = rising_crossing(times, wordline, 0.05)
        t_half = rising_crossing(times, wordline, [0.5 * value for value in rail])
        t_sense = rising_crossing(times, sense, 0.5 * vdd)
        start = max(index for index, t in enumerate(times) if t <= t_start - model_bitline.LEAD_S)
        split, reached = split_trace(cell, c_bitline, times[start:], wordline[start:], vdd, t_sense, TARGET_V)
        results[code] = {"rail_v": point["rail_v"],
                         "read_current_ua": 1e6 * bitline.read_current(cell, point["rail_v"], vdd, vdd),
                         "wordline_half_ns": 1e9 * t_half,
                         "sense_after_wordline_ns": 1e9 * (t_sense - t_half),
                         "split_mv": 1000.0 * split,
                         "to_target_ns": None if reached is None else 1e9 * (reached - t_half)}
    return c_bitline, results


# ------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------
def record(run, vdd, set_code, loads, results, failures):
    """The sweep as reStructuredText; results maps temperature to code to figures."""
    lines = [f".. Generated by scripts/trim_access.py under `{COMMAND}`",
             f"   on {run['date']} ({run['view']}), copied here by `make trim-access`.", ""]
    lines += trim_choice._heading("Split and access time over the trim codes", "=")
    lines += [f"The bitline model (model/bitline.py) is run for every trim code at slow, {vdd:.2f} V, at",
              "-40 and 85 C, from the block runs of scripts/model_bitline.py with the code changed by",
              "alterparam. No transient of the extracted column is run. The model gives the split at",
              "the single-read bench's SAE time and the time after the wordline's 50% point at which",
              f"the split reaches {1000 * TARGET_V:.0f} mV, the limit of the row sense_split_mismatch. That row holds the",
              "mean less three sigma under mismatch, while the model's cell is the nominal one, so the",
              "time is a lower bound for the time from the wordline to SAE.", "",
              "The access time is the one that SAE at that point would give. The fixed parts of the",
              f"path are column_read's figures at slow, -40 C, with code {set_code} (datasheet, read access path):",
              f"the wordline's 50% point {WORDLINE_NS:.3f} ns after the launching edge and {SENSE_TO_Q_NS:.3f} ns from SAE to Q.",
              "Each code's shift of the wordline's 50% point from that of the set code in the",
              "single-read run is added to them. The same parts are used at 85 C.", ""]
    for number, temperature in enumerate(TEMPERATURES, 1):
        lines += trim_choice._heading(f"{number}. Slow, {temperature} C", "-")
        codes = results.get(temperature)
        if not codes:
            lines += ["The runs at this temperature gave no figure (section 3).", ""]
            continue
        lines += [f"The bitline's load is {loads[temperature] * 1e15:.2f} fF. The table gives each code's rail,"
                  " read current,", "time from the wordline's 50% point to SAE, split at SAE, time to "
                  f"{1000 * TARGET_V:.0f} mV and access time.", ""]
        reference = codes[set_code]["wordline_half_ns"] if set_code in codes else None
        rows = []
        for code in CODES:
            value = codes.get(code)
            if value is None:
                rows.append([str(code)] + ["failed"] * 6)
                continue
            shift = None if reference is None else value["wordline_half_ns"] - reference
            target = value["to_target_ns"]
            access = None if target is None or shift is None else access_ns(target, shift)
            rows.append([str(code), f"{value['rail_v']:.4f}", f"{value['read_current_ua']:.2f}",
                         f"{value['sense_after_wordline_ns']:.3f}", f"{value['split_mv']:.1f}",
                         "not reached" if target is None else f"{target:.3f}",
                         "failed" if access is None else f"{access:.3f}"])
        lines += trim_choice._simple_table(["code", "rail (V)", "read (uA)", "WL to SAE (ns)", "split (mV)",
                                            f"to {1000 * TARGET_V:.0f} mV (ns)", "access (ns)"], rows)
    lines += trim_choice._heading(f"{len(TEMPERATURES) + 1}. Failures", "-")
    if failures:
        lines += ["The runs and model steps below gave no figure.", ""] + [f"- {failure}" for failure in failures]
        lines += [""]
    else:
        lines += ["Every run and every model step gave its figure.", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------
def view(netlist):
    """Which of the column and the generator the netlist holds as extracted."""
    extracted = [bool(re.search(rf"^\*\s*{cell}, extracted", netlist, re.M)) for cell in ("column", "wl_generator")]
    return {(True, True): "extracted column and generator",
            (True, False): "extracted column, generator schematic",
            (False, True): "column schematic, extracted generator",
            (False, False): "column and generator schematics"}[tuple(extracted)]


def main():
    try:
        workdir, header, netlist_path, vdd = spice_run.environment()
        netlist = Path(netlist_path).read_text()
        set_code = trim_choice.chosen_code()
    except (OSError, spice_run.SpiceRunError, trim_choice.ChoiceError) as error:
        print(f"trim_access: {error}", file=sys.stderr)
        return 2

    loads, results, failures = {}, {}, []
    for temperature in TEMPERATURES:
        try:
            loads[temperature], results[temperature] = temperature_runs(workdir, header, netlist_path, netlist,
                                                                        vdd, temperature)
        except (AccessError, bitline.ModelError, model_bitline.BenchError, trim_choice.ChoiceError,
                OSError) as error:
            failures.append(f"{temperature} C: {error}")
            continue
        for code, value in results[temperature].items():
            if value["to_target_ns"] is None:
                failures.append(f"{temperature} C, code {code}: the split stays below "
                                f"{1000 * TARGET_V:.0f} mV to the end of the run")

    run = {"date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"), "view": view(netlist)}
    (workdir / "trim_access.rst").write_text(record(run, vdd, set_code, loads, results, failures))

    for temperature, codes in results.items():
        label = f"m{-temperature}c" if temperature < 0 else f"{temperature}c"
        for code, value in codes.items():
            print(f"split_mv_k{code}_{label} = {value['split_mv']:.2f}")
            if value["to_target_ns"] is not None:
                print(f"to_target_ns_k{code}_{label} = {value['to_target_ns']:.4f}")
    for failure in failures:
        print(f"trim_access: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
