# ------------------------------------------------------------------------
# test_flow_report.py  figures read from the sequencer's flow reports
# ------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flow_report as report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SLOW = (CASES / "flow_timing_slow.rpt").read_text()
FAST = (CASES / "flow_timing_fast.rpt").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
LOG = (CASES / "flow_route.log").read_text()
NETLIST = (CASES / "flow_netlist.v").read_text()


def arguments(tmp_path, slow=SLOW, fast=FAST, drc=DRC, log=LOG, netlist=NETLIST):
    files = {"slow.rpt": slow, "fast.rpt": fast, "drc.rpt": drc, "route.log": log, "final.v": netlist}
    for name, text in files.items():
        if text is not None:
            (tmp_path / name).write_text(text)
    return ["--timing", f"slow={tmp_path / 'slow.rpt'}", "--timing", f"fast={tmp_path / 'fast.rpt'}",
            "--drc", str(tmp_path / "drc.rpt"), "--route-log", str(tmp_path / "route.log"),
            "--netlist", str(tmp_path / "final.v")]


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
def test_kit_cells_found():
    report.check_cells(NETLIST)


def test_resized_kit_cell_fails():
    with pytest.raises(report.ReportError, match="wordline_gate is sg13g2_nand2_2"):
        report.check_cells(NETLIST.replace("sg13g2_nand2_1 wordline_gate", "sg13g2_nand2_2 wordline_gate"))


# ---------------------------------------------------------------- figures
def test_main_prints_worst_over_corners(tmp_path, capsys):
    assert report.main(arguments(tmp_path)) == 0
    printed = figures(capsys.readouterr().out)
    assert float(printed["worst_slack_ns"]) == pytest.approx(-0.1816)
    assert int(printed["route_violations"]) == 3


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
