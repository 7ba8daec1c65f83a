#!/usr/bin/env python3
# ------------------------------------------------------------------------
# trim_choice.py  trim code chosen by the margin model
# ------------------------------------------------------------------------
"""Command bench that chooses the trim code on the typical die.

At every temperature and supply, benches/device_fit.sp fits the cell's
devices and the circuit of benches/wlgen_trim.sp gives the rail of every
code. model/margins.py turns them into RSNM and write margin, and the code
whose smallest of RSNM/90 mV and WM/100 mV is largest is chosen. cell_rsnm
and cell_wm then run the chosen code and its neighbours as a check of the
model. Every deck is built from $SIGNOFF_HEADER and $SIGNOFF_NETLIST in
$SIGNOFF_DIR, where the record trim_record.rst is written, failures too.

With --model-only it runs the operating points of the model alone, writes
no record, and prints how far the best code lies from the set one
(trim_code_distance), which CI holds at zero.
"""

import datetime
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import margins  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
import spice_run  # noqa: E402

FIT = ROOT / "benches" / "device_fit.sp"
RAIL = ROOT / "benches" / "wlgen_trim.sp"
CHECKS = {"rsnm_mv": ROOT / "benches" / "cell_rsnm.sp", "wm_mv": ROOT / "benches" / "cell_wm.sp"}
TRIM = ROOT / "benches" / "lib" / "trim.spice"
LIMITS = {"rsnm_mv": 90.0, "wm_mv": 100.0}
LABELS = {"rsnm_mv": "RSNM", "wm_mv": "WM"}
CODES = tuple(range(8))
TEMPERATURES = (-40, 27, 85)
SUPPLIES = (1.08, 1.20, 1.32)
CONDITIONS = tuple((temperature, supply) for temperature in TEMPERATURES for supply in SUPPLIES)
COMMAND = "signoff sim signoff/bomreadguard.toml trim_choice --corner typical"

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_CODE = re.compile(r"^\s*trim code (\d+)\s*$")
_SET = re.compile(r"^\s*\.param\s+trim_code\s*=\s*(\d+)\s*$", re.M)


class ChoiceError(RuntimeError):
    """A run or an input that gave no usable figure."""


# ------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------
def condition_header(header, temperature, supply):
    """The signoff header with its temperature and supply replaced."""
    if not re.search(r"^\.temp\s", header, re.M) or not re.search(r"^\.param vdd=", header, re.M):
        raise ChoiceError("the header has no .temp or no .param vdd line")
    header = re.sub(r"^\.temp\s.*$", f".temp {temperature}", header, flags=re.M)
    return re.sub(r"^\.param vdd=.*$", f".param vdd={supply}", header, flags=re.M)


def replace_control(deck, control):
    """Title line and body of a deck whose .control block is replaced.

    The project's includes are made absolute. The netlist comes before the
    body, so where a deck includes a cell that the netlist also holds,
    ngspice keeps the netlist's, and cells that no netlist lists (the
    periphery) come from the deck.
    """
    match = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", deck, re.M | re.S)
    if not match:
        raise ChoiceError("the bench deck has no .control block")
    deck = deck[:match.start()] + "\n".join([".control", *control, ".endc"]) + "\n" + deck[match.end():]
    lines = deck.splitlines()
    return lines[0], spice_run.absolute_includes("\n".join(lines[1:])) + "\n"


def control_body(deck):
    match = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", deck, re.M | re.S)
    if not match:
        raise ChoiceError("the bench deck has no .control block")
    return match.group(1).strip("\n").splitlines()


def foreach_code(codes, body):
    """Control lines that set each code in turn, reset the circuit and run body."""
    return [f"foreach code {' '.join(str(code) for code in codes)}", "  alterparam trim_code = $code",
            "  reset", *body, "end"]


def code_loop(deck, codes):
    """The deck with its own control block repeated for every code."""
    return replace_control(deck, foreach_code(codes, ['  echo "trim code $code"', *control_body(deck)]))


def rail_loop(deck, codes=CODES):
    """The rail deck with a control block that prints the rail of every code."""
    return replace_control(deck, foreach_code(codes, ["  op", "  let rail = v(vwl)", '  echo "trim code $code"',
                                                      '  echo "rail_v = $&rail"']))


# ------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------
def _number(text, name, source):
    return spice_run.number(text, name, source, ChoiceError)


def figures(text, names, source):
    """Named values printed as 'name = number'; every name must be there."""
    return spice_run.figures(text, names, source, ChoiceError)


def parse_codes(text, name, codes, source="run"):
    """Value of name printed after each 'trim code N' line, for every code."""
    values, code = {}, None
    for line in text.splitlines():
        found = _CODE.match(line)
        if found:
            code = int(found.group(1))
            continue
        found = _FIGURE.match(line)
        if found and found.group(1) == name:
            if code is None:
                raise ChoiceError(f"{source}: {name} printed before any code")
            values[code] = _number(found.group(2), f"{name} of code {code}", source)
    missing = [code for code in codes if code not in values]
    if missing:
        raise ChoiceError(f"{source}: no {name} for codes {missing}")
    return {code: values[code] for code in codes}


def chosen_code(path=TRIM):
    """The one-time code, set once in benches/lib/trim.spice, which every bench reads."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ChoiceError(f"{path}: cannot be read ({error.strerror})") from None
    found = _SET.findall(text)
    if len(found) != 1:
        raise ChoiceError(f"{path}: expected one '.param trim_code = N', found {len(found)}")
    return int(found[0])


# ------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------
def predict(fit, rails, supply):
    """Model RSNM and WM in mV of every code, from one condition's fit and rails."""
    cell = margins.half_cell(fit)
    predicted = {}
    for code, rail in rails.items():
        predicted[code] = {"rsnm_mv": 1000.0 * margins.read_margin(cell, rail, supply),
                           "wm_mv": 1000.0 * margins.write_margin(cell, rail, supply)}
    return predicted


def worst_ratios(predicted, codes=CODES, conditions=CONDITIONS):
    """Smallest normalised margin of every code and where it falls.

    predicted maps (code, temperature, supply) to {"rsnm_mv": .., "wm_mv": ..}.
    A code with any value missing gets None.
    """
    worst = {}
    for code in codes:
        ratios = []
        for temperature, supply in conditions:
            values = predicted.get((code, temperature, supply))
            if values is None or any(figure not in values for figure in LIMITS):
                ratios = None
                break
            ratios += [(values[figure] / LIMITS[figure], figure, temperature, supply) for figure in LIMITS]
        worst[code] = min(ratios) if ratios else None
    return worst


def best_code(worst):
    """The code with the largest worst ratio, the lower code on a tie."""
    scored = [code for code in worst if worst[code] is not None]
    if not scored or len(scored) != len(worst):
        raise ChoiceError("not every code has a worst ratio")
    return max(scored, key=lambda code: (worst[code][0], -code))


def neighbours(code, codes=CODES):
    return [other for other in (code - 1, code, code + 1) if other in codes]


# ------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------
def _heading(text, rule):
    return [text, rule * len(text), ""]


def _condition(temperature, supply):
    return f"{temperature}/{supply:.2f}"


def _simple_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def _value(value, form="{:.1f}"):
    return "failed" if value is None else form.format(value)


def record(run, rails, predicted, worst, best, chosen, checked, failures):
    """The choice as reStructuredText.

    run names the date and the view, rails maps (code, temperature, supply)
    to volts, predicted and checked map the same keys to margins in mV.
    """
    lines = [f".. Generated by scripts/trim_choice.py under `{COMMAND}`",
             f"   on {run['date']} ({run['view']}, typical die), copied here by `make trim-record`.", ""]
    lines += _heading("Trim choice", "=")
    lines += ["The trim code is chosen on the typical die by the square-law margin model of",
              "model/margins.py. At every temperature and supply, benches/device_fit.sp fits the",
              "cell's three devices and the circuit of benches/wlgen_trim.sp gives the rail of every",
              "code, and the model predicts RSNM and write margin from them. Each code's worst ratio",
              "is the smallest of RSNM/90 mV and WM/100 mV over -40, 27 and 85 C and 1.08, 1.20 and",
              "1.32 V, and the code with the largest worst ratio is chosen. Columns headed T/V give",
              "the temperature in C and the supply in V.", ""]

    # ---------------------------------------------------------------- choice
    lines += _heading("1. Choice", "-")
    if best is None:
        lines += ["The model gave no choice, because some figures are missing (section 4).", ""]
    elif best == chosen:
        lines += [f"The criterion picks code {best}, which is the code that benches/lib/trim.spice sets.", ""]
    else:
        lines += [f"The criterion picks code {best}, while benches/lib/trim.spice sets code {chosen}.",
                  "The two differ, and the set code stays until it is changed there.", ""]
    lines += ["The table gives each code's smallest predicted margins over the nine conditions, its",
              "worst ratio and the figure and condition that set it.", ""]
    rows = []
    for code in CODES:
        values = [predicted.get((code, *condition)) for condition in CONDITIONS]
        complete = all(value is not None for value in values)
        rsnm = min(value["rsnm_mv"] for value in values) if complete else None
        wm = min(value["wm_mv"] for value in values) if complete else None
        ratio = worst.get(code)
        where = f"{LABELS[ratio[1]]} at {_condition(ratio[2], ratio[3])}" if ratio else "failed"
        rows.append([str(code), _value(rsnm), _value(wm), _value(ratio[0] if ratio else None, "{:.3f}"), where])
    lines += _simple_table(["code", "RSNM min (mV)", "WM min (mV)", "worst ratio", "set by"], rows)

    # ---------------------------------------------------------------- margins
    lines += _heading("2. Predicted margins", "-")
    header = ["code"] + [_condition(*condition) for condition in CONDITIONS]
    for figure, text in (("rsnm_mv", "RSNM"), ("wm_mv", "write margin")):
        lines += [f"The table gives the predicted {text} in mV of every code.", ""]
        rows = [[str(code)] + [_value(predicted[(code, *condition)][figure])
                               if (code, *condition) in predicted else "failed" for condition in CONDITIONS]
                for code in CODES]
        lines += _simple_table(header, rows)
    lines += ["The table gives the rail in V that the model was given for every code.", ""]
    rows = [[str(code)] + [_value(rails.get((code, *condition)), "{:.4f}") for condition in CONDITIONS]
            for code in CODES]
    lines += _simple_table(header, rows)

    # ---------------------------------------------------------------- check
    lines += _heading("3. Model against the transistor benches", "-")
    if not checked:
        lines += ["The transistor benches were not run, because the model made no choice.", ""]
    else:
        codes = sorted({key[0] for key in checked})
        lines += [f"cell_rsnm and cell_wm ran codes {', '.join(str(code) for code in codes)} at the nine"
                  " conditions. The table", "gives their figures in mV and the model's error, model less bench.", ""]
        rows, errors = [], {figure: [] for figure in LIMITS}
        for code in codes:
            for condition in CONDITIONS:
                bench = checked.get((code, *condition), {})
                model = predicted.get((code, *condition), {})
                row = [str(code), _condition(*condition)]
                for figure in LIMITS:
                    if figure in bench and figure in model:
                        error = model[figure] - bench[figure]
                        errors[figure].append(error)
                        row += [_value(bench[figure]), _value(model[figure]), f"{error:+.1f}"]
                    else:
                        row += [_value(bench.get(figure)), _value(model.get(figure)), "failed"]
                rows.append(row)
        lines += _simple_table(["code", "T/V", "RSNM bench", "RSNM model", "error",
                                "WM bench", "WM model", "error"], rows)
        for figure in LIMITS:
            if errors[figure]:
                low, high = min(errors[figure]), max(errors[figure])
                lines += [f"The model's {LABELS[figure]} lies between {low:+.1f} and {high:+.1f} mV of the bench's."]
        bench_worst = worst_ratios(checked, codes)
        lines += ["", "The table gives the worst ratio of the checked codes on the benches and in the model.", ""]
        rows = [[str(code), _value(bench_worst[code][0] if bench_worst[code] else None, "{:.3f}"),
                 _value(worst[code][0] if worst.get(code) else None, "{:.3f}")] for code in codes]
        lines += _simple_table(["code", "bench", "model"], rows)

    # ---------------------------------------------------------------- failures
    lines += _heading("4. Failures", "-")
    if failures:
        lines += ["The runs and model steps below gave no figure.", ""]
        lines += [f"- {failure}" for failure in failures] + [""]
    else:
        lines += ["Every run and every model step gave its figure.", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------
def run(workdir, name, title, header, netlist, body):
    try:
        return spice_run.run(workdir, name, title, header, netlist, body)
    except spice_run.SpiceRunError as error:
        raise ChoiceError(str(error)) from None


def view(netlist_text):
    if re.search(r"^\*\s*wl_generator, extracted", netlist_text, re.M):
        return "extracted generator"
    return "generator schematic"


def main(argv=()):
    model_only = "--model-only" in argv
    unknown = [word for word in argv if word != "--model-only"]
    if unknown:
        print(f"trim_choice: unknown argument {unknown[0]}", file=sys.stderr)
        return 2
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        chosen = chosen_code()
        run_facts = {"date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
                     "view": view(Path(netlist).read_text())}
    except KeyError as missing:
        print(f"trim_choice: {missing} is not set; run it as a signoff command bench", file=sys.stderr)
        return 2
    except (ChoiceError, OSError) as error:
        print(f"trim_choice: {error}", file=sys.stderr)
        return 2

    failures, rails, predicted, checked = [], {}, {}, {}
    fit_deck = FIT.read_text()
    fit_title, fit_body = replace_control(fit_deck, control_body(fit_deck))
    rail_title, rail_body = rail_loop(RAIL.read_text())

    # ---------------------------------------------------------------- model at every condition
    for temperature, supply in CONDITIONS:
        tag = f"{temperature}C_{supply:.2f}V"
        try:
            conditioned = condition_header(header, temperature, supply)
            log = run(workdir, f"fit_{tag}", fit_title, conditioned, netlist, fit_body)
            fit = figures(log, margins.FIT_NAMES, f"fit_{tag}")
            log = run(workdir, f"rail_{tag}", rail_title, conditioned, netlist, rail_body)
            for code, rail in parse_codes(log, "rail_v", CODES, f"rail_{tag}").items():
                rails[(code, temperature, supply)] = rail
        except (ChoiceError, OSError) as error:
            failures.append(f"{tag}: {error}")
            continue
        for code in CODES:
            try:
                predicted[(code, temperature, supply)] = predict(fit, {code: rails[(code, temperature, supply)]},
                                                                 supply)[code]
            except margins.MarginError as error:
                failures.append(f"model, code {code} at {tag}: {error}")

    worst = worst_ratios(predicted)
    best = None if failures else best_code(worst)

    if model_only:
        for code in CODES:
            if worst[code] is not None:
                print(f"trim_worst_ratio_k{code} = {worst[code][0]:.4f}")
        for failure in failures:
            print(f"trim_choice: {failure}", file=sys.stderr)
        if best is None:
            return 1
        print(f"trim_best_code = {best}")
        print(f"trim_code_set = {chosen}")
        print(f"trim_code_distance = {abs(best - chosen)}")
        return 0

    # ---------------------------------------------------------------- transistor check
    if best is not None:
        codes = neighbours(best)
        decks = {figure: code_loop(bench.read_text(), codes) for figure, bench in CHECKS.items()}
        for temperature, supply in CONDITIONS:
            tag = f"{temperature}C_{supply:.2f}V"
            conditioned = condition_header(header, temperature, supply)
            for figure, (title, body) in decks.items():
                name = f"{CHECKS[figure].stem}_{tag}"
                try:
                    log = run(workdir, name, title, conditioned, netlist, body)
                    for code, value in parse_codes(log, figure, codes, name).items():
                        checked.setdefault((code, temperature, supply), {})[figure] = value
                except (ChoiceError, OSError) as error:
                    failures.append(f"{name}: {error}")

    (workdir / "trim_record.rst").write_text(
        record(run_facts, rails, predicted, worst, best, chosen, checked, failures))

    for code in CODES:
        if worst[code] is not None:
            print(f"trim_worst_ratio_k{code} = {worst[code][0]:.4f}")
    if best is not None:
        print(f"trim_best_code = {best}")
    print(f"trim_code_set = {chosen}")
    for figure in LIMITS:
        errors = [abs(predicted[key][figure] - values[figure]) for key, values in checked.items()
                  if figure in values and key in predicted]
        if errors:
            print(f"model_{figure.replace('_mv', '')}_error_max_mv = {max(errors):.2f}")
    for failure in failures:
        print(f"trim_choice: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
