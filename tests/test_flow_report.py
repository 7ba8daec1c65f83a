# ------------------------------------------------------------------------
# test_flow_report.py  figures read from the sequencer's flow reports
# ------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import flow_report as report  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "kit_cells.tcl"
SLOW = (CASES / "flow_timing_slow.rpt").read_text()
FAST = (CASES / "flow_timing_fast.rpt").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
LOG = (CASES / "flow_route.log").read_text()
NETLIST = (CASES / "flow_netlist.v").read_text()
SYNTHESISED = (CASES / "flow_synthesised.v").read_text()
CHECK = (CASES / "flow_check_setup.rpt").read_text()
CLOCK = (CASES / "flow_clock_load.rpt").read_text()
KIT_CELLS = {"sense_window": "sg13g2_nor2_2", "step3": "sg13g2_dfrbp_1", "wake_gate": "sg13g2_and2_1",
             "window_close": "sg13g2_nor2b_1", "wordline_gate": "sg13g2_nor3_2", "write_hold": "sg13g2_nor2b_1"}
LISTED = {"sg13g2_and2_1", "sg13g2_dfrbp_1", "sg13g2_nor3_2", "sg13g2_nor2b_1", "sg13g2_nor2_2"}


def arguments(tmp_path, slow=SLOW, fast=FAST, drc=DRC, log=LOG, netlist=NETLIST, synthesised=SYNTHESISED,
              clock=CLOCK, name="sequencer", script=SCRIPT):
    files = {"slow.rpt": slow, "fast.rpt": fast, "drc.rpt": drc, "route.log": log, "final.v": netlist,
             "synth.v": synthesised, "clock.rpt": clock}
    folder = tmp_path / name
    folder.mkdir(exist_ok=True)
    for file, text in files.items():
        if text is not None:
            (folder / file).write_text(text)
    return ["--timing", f"{name}:slow={folder / 'slow.rpt'}", "--timing", f"{name}:fast={folder / 'fast.rpt'}",
            "--drc", f"{name}={folder / 'drc.rpt'}", "--route-log", f"{name}={folder / 'route.log'}",
            "--netlist", f"{name}={folder / 'final.v'}", "--synthesised", f"{name}={folder / 'synth.v'}",
            "--clock-load", str(folder / "clock.rpt"), "--kit-cells", str(script)]


def two_variants(tmp_path, **second):
    first = arguments(tmp_path)
    other = arguments(tmp_path, name="sequencer_fastwake", **second)
    return first[:-4] + other


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


# ---------------------------------------------------------------- timing
def test_slow_corner_known_answer():
    result = report.parse_timing(SLOW)
    assert result["setup"] == (pytest.approx(-0.1816), "wake_count[9]$_DFF_PN0_")
    assert result["hold"] == (pytest.approx(0.2602), "write$_DLATCH_P_")


def test_borrowing_latch_counts_against_closing_edge():
    # slack 0 at the D pin, 0.8000 - 0.7512 of borrow left
    setup, endpoint = report.parse_timing(FAST)["setup"]
    assert setup == pytest.approx(0.0488)
    assert endpoint == "write$_DLATCH_P_"


def test_hold_is_worst_of_min_paths():
    assert report.parse_timing(FAST)["hold"] == (pytest.approx(0.1209), "write$_DLATCH_P_")


def test_violated_slack_keeps_its_sign():
    text = SLOW.replace("-0.1816   slack (VIOLATED)", "-0.0020   slack (VIOLATED)")
    text = text.replace("worst slack max -0.1816", "worst slack max -0.0020")
    assert report.parse_timing(text)["setup"][0] == pytest.approx(-0.0020)


def test_no_paths_fails():
    with pytest.raises(report.ReportError, match="no setup paths"):
        report.parse_timing("No paths found.\nworst slack max INF\nworst slack min INF\n")


def test_missing_worst_line_fails():
    with pytest.raises(report.ReportError, match="no worst slack min"):
        report.parse_timing(SLOW.replace("worst slack min 0.2602", ""))


def test_unread_path_fails():
    # a path left out of the report, so the stated worst is not among them
    with pytest.raises(report.ReportError, match="states -0.25"):
        report.parse_timing(SLOW.replace("worst slack max -0.1816", "worst slack max -0.25"))


def test_garbled_slack_fails():
    with pytest.raises(report.ReportError, match="garbled"):
        report.parse_timing(SLOW.replace("0.0421   slack (MET)", "0.04x1   slack (MET)"))


def test_slack_against_its_verdict_fails():
    with pytest.raises(report.ReportError, match="marked MET"):
        report.parse_timing(SLOW.replace("0.0421   slack (MET)", "-0.0421   slack (MET)"))


def test_partial_borrow_fails():
    with pytest.raises(report.ReportError, match="part of its time borrowing"):
        report.parse_timing(SLOW.replace("actual time borrow", "time borrow used"))


def test_infinite_worst_fails():
    with pytest.raises(report.ReportError, match="not a finite number"):
        report.parse_timing(SLOW.replace("worst slack min 0.2602", "worst slack min inf"))


# ---------------------------------------------------------------- check_setup
def test_clean_check_setup_passes():
    report.check_setup(SLOW)
    report.check_setup(FAST)


def test_unconstrained_endpoints_fail():
    with pytest.raises(report.ReportError, match=r"2 unconstrained endpoints\. \(sae_en, wlen\)"):
        report.check_setup(CHECK)


def test_missing_input_delay_fails():
    with pytest.raises(report.ReportError, match=r"missing set_input_delay\. \(pd, rst_n\)"):
        report.check_setup(CHECK)


@pytest.mark.parametrize("warning", [
    "Warning: There is 1 combinational loop in the design.",
    "Warning: There are 3 unclocked register/latch pins.",
    "[WARNING STA-0999] a warning of another kind",
])
def test_any_other_warning_fails(warning):
    text = SLOW.replace("==== end of check_setup", f"{warning}\n  s2$_DFF_PN0_/CLK\n==== end of check_setup")
    with pytest.raises(report.ReportError, match=re.escape(warning)):
        report.check_setup(text)


def test_warnings_outside_the_section_are_not_read():
    report.check_setup("[WARNING STA-1551] 'wordline_gate/B' is not a valid endpoint.\n" + SLOW)


def test_missing_check_setup_section_fails():
    with pytest.raises(report.ReportError, match="no check_setup section"):
        report.check_setup(SLOW.replace("==== check_setup\n", ""))


def test_check_setup_section_twice_fails():
    with pytest.raises(report.ReportError, match="garbled"):
        report.check_setup(SLOW + "==== check_setup\n==== end of check_setup\n")


def test_unread_line_in_check_setup_fails():
    text = SLOW.replace("==== end of check_setup", "no clocks found\n==== end of check_setup")
    with pytest.raises(report.ReportError, match="unread line 'no clocks found'"):
        report.check_setup(text)


# ---------------------------------------------------------------- routing
def test_drc_count():
    assert report.parse_drc(DRC, LOG) == 2


def test_drc_clean():
    assert report.parse_drc("", LOG.replace("violations = 2.", "violations = 0.")) == 0


def test_drc_count_against_log_fails():
    with pytest.raises(report.ReportError, match="states 30"):
        report.parse_drc(DRC, LOG.split("[INFO DRT-0195] Start 1st")[0])


def test_drc_garbled_line_fails():
    with pytest.raises(report.ReportError, match="unread line"):
        report.parse_drc(DRC + "viol type: Short\n", LOG)


def test_drc_without_log_count_fails():
    with pytest.raises(report.ReportError, match="no violation count"):
        report.parse_drc(DRC, "[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_count():
    assert report.parse_antennas(LOG) == 1


def test_antenna_check_missing_fails():
    with pytest.raises(report.ReportError, match="no antenna check"):
        report.parse_antennas(LOG.replace("ANT-0002", "ANT-9999"))


# ---------------------------------------------------------------- netlist
def test_kit_cells_read_from_synthesis():
    assert report.kit_cells(SYNTHESISED) == KIT_CELLS


def test_unmarked_synthesis_fails():
    with pytest.raises(report.ReportError, match="marks no kit cell"):
        report.kit_cells(SYNTHESISED.replace("kit_cell", "keep"))


def test_listed_cells_of_the_flow():
    assert report.listed_cells(SCRIPT.read_text()) == LISTED


def test_garbled_module_list_fails():
    with pytest.raises(report.ReportError, match="garbled"):
        report.listed_cells(SCRIPT.read_text().replace("phase_nor    sg13g2_nor2_2", "phase_nor"))


def test_missing_module_list_fails():
    with pytest.raises(report.ReportError, match="no single module list"):
        report.listed_cells("chtype -set sg13g2_nor2_2 sequencer/t:phase_nor*\n")


def test_kit_cells_found():
    report.check_cells(NETLIST, KIT_CELLS, LISTED)


def test_unmarked_listed_cell_fails():
    # the wordline NOR left to synthesis, so only five gates carry the mark
    marked = {name: cell for name, cell in KIT_CELLS.items() if name != "wordline_gate"}
    with pytest.raises(report.ReportError, match="marks no gate as sg13g2_nor3_2"):
        report.check_cells(NETLIST, marked, LISTED)


def test_resized_kit_cell_fails():
    with pytest.raises(report.ReportError, match="wordline_gate is sg13g2_nor3_1"):
        report.check_cells(NETLIST.replace("sg13g2_nor3_2 wordline_gate", "sg13g2_nor3_1 wordline_gate"),
                           KIT_CELLS, LISTED)


def test_lost_kit_cell_fails():
    with pytest.raises(report.ReportError, match="step3 is missing"):
        report.check_cells(NETLIST.replace("sg13g2_dfrbp_1 step3", "sg13g2_dfrbp_1 step3_1"), KIT_CELLS, LISTED)


# ---------------------------------------------------------------- clock pin
def test_clock_load_known_answer():
    load = report.parse_clock_load(CLOCK)
    assert load["pin"] == (pytest.approx(12.4151), pytest.approx(15.3907))
    assert load["wire"] == (pytest.approx(8.7752), pytest.approx(8.7752))


def test_clock_load_in_pf_fails():
    with pytest.raises(report.ReportError, match="not in fF"):
        report.parse_clock_load(CLOCK.replace("capacitance 1fF", "capacitance 1pF"))


def test_clock_load_without_wire_fails():
    with pytest.raises(report.ReportError, match="no single wire capacitance"):
        report.parse_clock_load(CLOCK.replace(" Wire capacitance: 8.7752-8.7752\n", ""))


def test_clock_load_of_another_net_fails():
    with pytest.raises(report.ReportError, match="0 reports of net clk"):
        report.parse_clock_load(CLOCK.replace("Net clk", "Net wake_clk"))


def test_clock_load_garbled_fails():
    with pytest.raises(report.ReportError, match="not a number"):
        report.parse_clock_load(CLOCK.replace("12.4151-15.3907", "12.4151-l5.3907"))


# ---------------------------------------------------------------- figures
def test_main_prints_worst_over_corners(tmp_path, capsys):
    assert report.main(arguments(tmp_path)) == 0
    printed = figures(capsys.readouterr().out)
    assert float(printed["worst_slack_ns"]) == pytest.approx(-0.1816)
    assert int(printed["route_violations"]) == 3
    assert float(printed["clk_pin_cap_ff"]) == pytest.approx(15.3907 + 8.7752, abs=0.01)


@pytest.mark.parametrize("worse", ["sequencer", "sequencer_fastwake"])
def test_main_worst_over_variants(tmp_path, capsys, worse):
    # one variant holds the worst hold, and both add their violations
    slow = SLOW.replace("-0.1816   slack (VIOLATED)", " 0.3000   slack (MET)")
    slow = slow.replace("worst slack max -0.1816", "worst slack max 0.0000")
    fast = FAST.replace("0.1209   slack (MET)", "0.0100   slack (MET)")
    fast = fast.replace("worst slack min 0.1209", "worst slack min 0.0100")
    args = []
    for name in ("sequencer", "sequencer_fastwake"):
        args = args[:-4] + arguments(tmp_path, slow=slow, fast=fast if name == worse else FAST, name=name)
    assert report.main(args) == 0
    printed = figures(capsys.readouterr().out)
    assert float(printed["worst_slack_ns"]) == pytest.approx(0.0100)
    assert int(printed["route_violations"]) == 6


def test_main_variant_without_its_reports_fails(tmp_path, capsys):
    args = two_variants(tmp_path)
    index = args.index(next(arg for arg in args if arg.startswith("sequencer_fastwake=") and "drc" in arg))
    del args[index - 1:index + 1]
    assert report.main(args) == 1
    assert "--drc names sequencer," in capsys.readouterr().err


def test_main_check_setup_warning_fails(tmp_path, capsys):
    fast = FAST.replace("==== check_setup\n==== end of check_setup\n", CHECK)
    assert report.main(arguments(tmp_path, fast=fast)) == 1
    output = capsys.readouterr()
    assert "unconstrained endpoints" in output.err
    assert "worst_slack_ns" not in output.out


def test_main_missing_clock_load_fails(tmp_path, capsys):
    assert report.main(arguments(tmp_path, clock=None)) == 1
    assert "clock.rpt" in capsys.readouterr().err


def test_main_missing_kit_cell_script_fails(tmp_path, capsys):
    assert report.main(arguments(tmp_path, script=tmp_path / "kit_cells.tcl")) == 1
    output = capsys.readouterr()
    assert "kit_cells.tcl" in output.err
    assert "worst_slack_ns" not in output.out


def test_main_unretyped_gate_fails(tmp_path, capsys):
    mark = "  (* kit_cell = 32'b00000000000000000000000000000001 *)\n"
    synthesised = SYNTHESISED.replace('  (* hdlname = "wordline_gate" *)\n' + mark,
                                      '  (* hdlname = "wordline_gate" *)\n')
    assert synthesised != SYNTHESISED
    assert report.main(arguments(tmp_path, synthesised=synthesised)) == 1
    assert "marks no gate as sg13g2_nor3_2" in capsys.readouterr().err


def test_main_worst_in_either_corner(tmp_path, capsys):
    # the fast corner holds the worst path once the slow one is repaired
    slow = SLOW.replace("-0.1816   slack (VIOLATED)", " 0.3000   slack (MET)")
    slow = slow.replace("0.0421   slack (MET)", "0.4000   slack (MET)")
    slow = slow.replace("worst slack max -0.1816", "worst slack max 0.0000")
    assert report.main(arguments(tmp_path, slow=slow)) == 0
    assert float(figures(capsys.readouterr().out)["worst_slack_ns"]) == pytest.approx(0.0488)


def test_main_worst_with_corners_swapped(tmp_path, capsys):
    assert report.main(arguments(tmp_path, slow=FAST, fast=SLOW)) == 0
    assert float(figures(capsys.readouterr().out)["worst_slack_ns"]) == pytest.approx(-0.1816)


def test_main_missing_report_fails(tmp_path, capsys):
    assert report.main(arguments(tmp_path, fast=None)) == 1
    output = capsys.readouterr()
    assert "fast.rpt" in output.err
    assert "worst_slack_ns" not in output.out


def test_main_garbled_report_fails(tmp_path, capsys):
    assert report.main(arguments(tmp_path, drc="bbox = ( 1, 2 )\n")) == 1
    assert "route_violations" not in capsys.readouterr().out
