# ------------------------------------------------------------------------
# test_sequencer_sim.py  summary parsing and known runs of the logic bench
# ------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sequencer_sim as bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "sequencer.sv"
TESTBENCH = ROOT / "benches" / "sequencer_tb.sv"
FAULT = ROOT / "tests" / "faults" / "wden_wrong_counter_bit.patch"

SUMMARY = """mismatch at 1250 ps, step 1 of a write, high half: WDEN is 0, model 1
sequencer_tb: 4 reads, 3 writes, 1 wake-ups, 2 requests ignored
failures = 7
cycles_checked = 65
unknown_outputs = 2
"""


def changed_rtl(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "sequencer.sv"
    copy.write_text(text.replace(old, new))
    return copy


# ---------------------------------------------------------------- summary
def test_summary_known_answer():
    assert bench.summary(SUMMARY) == {"failures": 7, "cycles_checked": 65, "unknown_outputs": 2}


def test_summary_missing_line():
    with pytest.raises(bench.BenchError, match="no cycles_checked"):
        bench.summary(SUMMARY.replace("cycles_checked = 65\n", ""))


@pytest.mark.parametrize("value", ["many", "1.5", "-1", ""])
def test_summary_garbled_count(value):
    with pytest.raises(bench.BenchError, match="failures"):
        bench.summary(SUMMARY.replace("failures = 7", f"failures = {value}"))


def test_summary_repeated_line():
    with pytest.raises(bench.BenchError, match="2 times"):
        bench.summary(SUMMARY + "unknown_outputs = 0\n")


# ---------------------------------------------------------------- known runs
def test_product_rtl_passes(tmp_path):
    assert bench.run(tmp_path) == {"failures": 0, "cycles_checked": 940, "unknown_outputs": 0}


def test_planted_fault_fails_every_write(tmp_path):
    # three checks a write see WDEN low in step 1: both edges and the input change
    patched = tmp_path / "rtl" / "sequencer.sv"
    patched.parent.mkdir()
    patched.write_text(RTL.read_text())
    subprocess.run(["git", "apply", str(FAULT)], cwd=tmp_path, check=True)
    assert patched.read_text() != RTL.read_text()
    figures = bench.run(tmp_path / "run", [patched, TESTBENCH])
    assert figures == {"failures": 1338, "cycles_checked": 940, "unknown_outputs": 0}


def test_sense_window_in_writes_fails(tmp_path):
    rtl = changed_rtl(tmp_path, ".A(write), .B(sense_close)", ".A(1'b0), .B(sense_close)")
    assert bench.run(tmp_path / "run", [rtl, TESTBENCH])["failures"] > 0


def test_sense_window_low_at_idle_fails(tmp_path):
    rtl = changed_rtl(tmp_path, ".A(write), .B(sense_close)", ".A(write), .B(~step[3])")
    assert bench.run(tmp_path / "run", [rtl, TESTBENCH])["failures"] > 0


def test_sense_window_closing_with_the_wordline_fails(tmp_path):
    rtl = changed_rtl(tmp_path, ".A(write), .B(sense_close)", ".A(write), .B(step[0])")
    assert bench.run(tmp_path / "run", [rtl, TESTBENCH])["failures"] > 0


def test_sense_window_open_after_step_3_fails(tmp_path):
    rtl = changed_rtl(tmp_path, ".A(step[3]), .B_N(step[0])", ".A(step[3]), .B_N(1'b0)")
    assert bench.run(tmp_path / "run", [rtl, TESTBENCH])["failures"] > 0


def test_read_wordline_waiting_for_step_1_fails(tmp_path):
    rtl = changed_rtl(tmp_path, ".A(step[2]), .B_N(write)", ".A(step[2]), .B_N(1'b1)")
    assert bench.run(tmp_path / "run", [rtl, TESTBENCH])["failures"] > 0


def test_write_wordline_at_launching_edge_fails(tmp_path):
    rtl = changed_rtl(tmp_path, ".A(step[2]), .B_N(write)", ".A(step[2]), .B_N(1'b0)")
    assert bench.run(tmp_path / "run", [rtl, TESTBENCH])["failures"] > 0


def test_wordline_closing_a_step_early_fails(tmp_path):
    rtl = changed_rtl(tmp_path, ".A(step[0]), .B(write_wait)", ".A(step[1]), .B(write_wait)")
    assert bench.run(tmp_path / "run", [rtl, TESTBENCH])["failures"] > 0


def test_power_down_outside_reset_fails(tmp_path):
    rtl = changed_rtl(tmp_path, "assign reset_n = rst_n & ~pd;", "assign reset_n = rst_n;")
    assert bench.run(tmp_path / "run", [rtl, TESTBENCH])["failures"] > 0


def test_ready_one_edge_early_fails(tmp_path):
    rtl = changed_rtl(tmp_path, "if (wake_match) ready", "if (wake_count == WAKE_LAST) ready")
    assert bench.run(tmp_path / "run", [rtl, TESTBENCH])["failures"] > 0


def test_ready_without_reset_is_unknown(tmp_path):
    rtl = changed_rtl(tmp_path, "            ready      <= 1'b0;\n", "")
    assert bench.run(tmp_path / "run", [rtl, TESTBENCH])["unknown_outputs"] > 0


# ---------------------------------------------------------------- bad runs
def test_compile_error_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="iverilog"):
        bench.run(tmp_path, [RTL, CASES / "sequencer_tb_broken.sv"])
    assert bench.main(["--out", str(tmp_path), str(RTL), str(CASES / "sequencer_tb_broken.sv")]) == 1


def test_run_without_summary_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no cycles_checked"):
        bench.run(tmp_path, [CASES / "sequencer_tb_silent.sv"])
    assert bench.main(["--out", str(tmp_path), str(CASES / "sequencer_tb_silent.sv")]) == 1


def test_no_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
