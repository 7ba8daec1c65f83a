# ------------------------------------------------------------------------
# test_trim_access.py  waveforms, split time and record of the trim sweep
# ------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import bitline  # noqa: E402
import trim_access as sweep  # noqa: E402

# Pull-down so strong that the low node stays within 25 uV of ground, so the
# read current is the access device's 50 uA/V2 (1.0 - 0.4)^2 = 18 uA.
STRONG = bitline.Cell(bitline.Access(beta=100e-6, vt0=0.4, gamma=0.0, lam=0.0), bitline.PullDown(beta=1.0, vt0=0.4))
FLAT = ([0.0, 1e-9], [1.0, 1.0])


# ---------------------------------------------------------------- waveforms
def test_read_columns(tmp_path):
    path = tmp_path / "waves_3"
    path.write_text(" 0.0 0.0 0.0 0.0 0.0 0.9\n 1e-12 0.1 1e-12 0.0 1e-12 0.9\n")
    times, (wordline, sense, rail) = sweep.read_columns(path, 3)
    assert times == [0.0, 1e-12] and wordline == [0.0, 0.1] and sense == [0.0, 0.0] and rail == [0.9, 0.9]


def test_read_columns_wrong_count(tmp_path):
    path = tmp_path / "waves_3"
    path.write_text(" 0.0 0.0 0.0 0.0\n 1e-12 0.1 1e-12 0.0\n")
    with pytest.raises(sweep.AccessError, match="expected 6 columns"):
        sweep.read_columns(path, 3)


def test_read_columns_garbled(tmp_path):
    path = tmp_path / "waves_3"
    path.write_text(" 0.0 0.0 0.0 0.0 0.0 0.9\n 1e-12 0.1 1e-12 x 1e-12 0.9\n")
    with pytest.raises(sweep.AccessError, match="not a number"):
        sweep.read_columns(path, 3)


def test_read_columns_two_time_axes(tmp_path):
    path = tmp_path / "waves_3"
    path.write_text(" 0.0 0.0 0.0 0.0 0.0 0.9\n 1e-12 0.1 2e-12 0.0 1e-12 0.9\n")
    with pytest.raises(sweep.AccessError, match="one time axis"):
        sweep.read_columns(path, 3)


def test_read_columns_missing(tmp_path):
    with pytest.raises(sweep.AccessError, match="no waveform"):
        sweep.read_columns(tmp_path / "waves_9", 3)


def test_rising_crossing():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [1.0, 0.0, 0.2, 0.6, 1.0]
    # the fall at the start is no crossing; 0.5 lies a quarter before t = 3
    assert sweep.rising_crossing(times, values, 0.5) == pytest.approx(2.75)


def test_rising_crossing_against_a_moving_level():
    times = [0.0, 1.0, 2.0]
    assert sweep.rising_crossing(times, [0.0, 0.4, 0.8], [0.5, 0.5, 0.3]) == pytest.approx(1.0 + 0.1 / 0.6)


def test_rising_crossing_never():
    with pytest.raises(sweep.AccessError, match="never rises"):
        sweep.rising_crossing([0.0, 1.0], [0.0, 0.4], 0.5)


# ---------------------------------------------------------------- split
def test_split_by_hand():
    # 18 uA into 18 fF: 1 mV/ps, so 50 mV at 50 ps and 80 mV at 80 ps
    split, reached = sweep.split_trace(STRONG, 18e-15, *FLAT, 1.2, 50e-12, 0.080)
    assert split == pytest.approx(0.050, rel=1e-3)
    assert reached == pytest.approx(80e-12, rel=1e-3)


def test_split_target_before_sense():
    split, reached = sweep.split_trace(STRONG, 18e-15, *FLAT, 1.2, 200e-12, 0.080)
    assert split == pytest.approx(0.200, rel=1e-3)
    assert reached == pytest.approx(80e-12, rel=1e-3)


def test_split_never_reached():
    split, reached = sweep.split_trace(STRONG, 18e-15, [0.0, 60e-12], [1.0, 1.0], 1.2, 50e-12, 0.080)
    assert split == pytest.approx(0.050, rel=1e-3)
    assert reached is None


def test_split_matches_the_bitline_model():
    cell = bitline.Cell(bitline.Access(beta=450e-6, vt0=0.54, gamma=0.23, lam=0.1), bitline.PullDown(400e-6, 0.5))
    times = [0.0, 50e-12, 150e-12, 600e-12]
    volts = [0.0, 0.0, 0.9, 0.9]
    split, _ = sweep.split_trace(cell, 16e-15, times, volts, 1.08, 400e-12, 0.08)
    assert split == pytest.approx(bitline.bitline_differential(cell, 16e-15, times, volts, 400e-12, 1.08), rel=1e-9)


def test_split_rejects_bad_input():
    with pytest.raises(bitline.ModelError):
        sweep.split_trace(STRONG, 0.0, *FLAT, 1.2, 50e-12, 0.080)
    with pytest.raises(bitline.ModelError, match="outside"):
        sweep.split_trace(STRONG, 18e-15, *FLAT, 1.2, 2e-9, 0.080)


def test_access_time():
    assert sweep.access_ns(0.1) == pytest.approx(2.188 + 0.1 + 0.802)
    assert sweep.access_ns(0.1, -0.02) == pytest.approx(2.188 - 0.02 + 0.1 + 0.802)


# ---------------------------------------------------------------- deck and record
def test_timing_control():
    text = "\n".join(sweep.timing_control([2, 5]))
    assert "foreach code 2 5" in text and "wrdata waves_$code wordline sense rail" in text


RUN = {"date": "2026-01-01", "view": "extracted column and generator"}


def figures(code, to_target=0.15):
    return {"rail_v": 0.95 - 0.025 * code, "read_current_ua": 20.0 - code, "wordline_half_ns": 1.6 - 0.001 * code,
            "sense_after_wordline_ns": 0.26, "split_mv": 210.0 - 10 * code, "to_target_ns": to_target}


def test_record():
    results = {-40: {code: figures(code) for code in range(8)},
               85: {code: figures(code, None if code == 7 else 0.1) for code in range(8)}}
    text = sweep.record(RUN, 1.08, 3, {-40: 16e-15, 85: 16.5e-15}, results,
                        ["85 C, code 7: the split stays below 80 mV to the end of the run"])
    assert "16.00 fF" in text and "16.50 fF" in text
    # code 0 at -40 C: shift +0.003 ns, access 2.188 + 0.003 + 0.15 + 0.802
    first = text.split("1. Slow, -40 C")[1].split("2. Slow, 85 C")[0]
    rows = [line.split() for line in first.splitlines() if line.startswith("0 ")]
    assert rows == [["0", "0.9500", "20.00", "0.260", "210.0", "0.150", "3.143"]]
    assert "not reached" in text and "- 85 C, code 7" in text


def test_record_without_runs():
    text = sweep.record(RUN, 1.08, 3, {}, {}, ["-40 C: devices: ngspice failed"])
    assert text.count("gave no figure (section 3)") == 2


def test_view():
    both = "* column, extracted by Magic\n.subckt column a\n* wl_generator, extracted by Magic\n"
    assert sweep.view(both) == "extracted column and generator"
    assert sweep.view("* column, extracted by Magic\n.subckt wl_generator a\n") == \
        "extracted column, generator schematic"
    assert sweep.view(".subckt column a\n") == "column and generator schematics"
