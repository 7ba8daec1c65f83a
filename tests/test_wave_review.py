# ------------------------------------------------------------------------
# test_wave_review.py  known-answer cases of the waveform review
# ------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import wave_review  # noqa: E402

VDD = 1.2
RAIL = 1.0
PERIOD = 10.0
CYCLES = [(1, 0, None), (0, 0, None), (1, 3, None), (0, 3, None)]


def launch(index):
    return 5.0 + PERIOD * index


def clean_wave():
    time = np.arange(0, 50, 0.01)
    wave = {name: np.zeros_like(time) for name in ("clk", "sae", "pre_n", "wden")}
    wave.update({f"wl{row}": np.zeros_like(time) for row in range(16)})
    wave["vwl"] = np.full_like(time, RAIL)
    for line in ("bl0", "blb0", "bl15", "blb15"):
        wave[line] = np.full_like(time, VDD)
    wave["q0"] = np.zeros_like(time)
    wave["q15"] = np.full_like(time, VDD)
    for index, (write, word, _) in enumerate(CYCLES):
        start = launch(index)
        open_ = (time >= start + 1.3) & (time < start + (3.75 if write else 2.5))
        wave[f"wl{word}"][open_] = RAIL
        droop = (time >= start + 1.3) & (time < start + 1.6)
        wave["vwl"][droop] = RAIL - 0.008
        if not write:
            wave["sae"][(time >= start + 2.6) & (time < start + 5.0)] = VDD
            wave["bl0"][(time >= start + 1.3) & (time < start + 6.0)] = 0.3
    # Q0 toggles in both reads, after SAE
    wave["q0"][(time >= launch(1) + 3.0) & (time < launch(3) + 3.0)] = VDD
    return time, wave


def run(time, wave):
    return wave_review.review(time, wave, CYCLES, launch, PERIOD, VDD)


def test_clean_wave_passes():
    figures, failures = run(*clean_wave())
    assert failures == []
    assert figures["unselected_max_mv"] == pytest.approx(0.0)
    assert figures["sae_after_wl_min_ns"] == pytest.approx(1.3, abs=0.02)
    assert figures["rail_droop_mv"] == pytest.approx(8.0, abs=0.1)
    assert figures["q_moves_in_writes"] == 0


def test_wrong_row_opens():
    time, wave = clean_wave()
    wave["wl3"], wave["wl5"] = wave["wl5"], wave["wl3"]
    _, failures = run(time, wave)
    assert any("wl5 opened, expected wl3" in failure for failure in failures)


@pytest.mark.parametrize("first, second", [(0.03, 0.06), (0.06, 0.03)])
def test_highest_unselected_in_either_order(first, second):
    time, wave = clean_wave()
    wave["wl9"][(time >= launch(0) + 2) & (time < launch(0) + 3)] = first
    wave["wl9"][(time >= launch(1) + 2) & (time < launch(1) + 3)] = second
    figures, failures = run(time, wave)
    assert figures["unselected_max_mv"] == pytest.approx(60.0)
    assert any("unselected" in failure for failure in failures)


def test_q_moving_in_a_write_fails():
    time, wave = clean_wave()
    wave["q15"][(time >= launch(2) + 4) & (time < launch(2) + 5)] = 0.0
    figures, failures = run(time, wave)
    assert figures["q_moves_in_writes"] == 2
    assert any("Q moved" in failure for failure in failures)


def test_sae_in_a_write_fails():
    time, wave = clean_wave()
    wave["sae"][(time >= launch(0) + 2.6) & (time < launch(0) + 5)] = VDD
    _, failures = run(time, wave)
    assert any("SAE rose" in failure for failure in failures)


def test_sae_before_wordline_fails():
    time, wave = clean_wave()
    wave["sae"][(time >= launch(1) + 0.5) & (time < launch(1) + 5)] = VDD
    figures, failures = run(time, wave)
    assert figures["sae_after_wl_min_ns"] < 0
    assert any("before the wordline" in failure for failure in failures)


def test_unrestored_bitline_fails():
    time, wave = clean_wave()
    wave["blb15"][(time >= launch(3) - 2) & (time < launch(3))] = VDD - 0.2
    figures, failures = run(time, wave)
    assert figures["restore_error_mv"] == pytest.approx(200.0)
    assert any("below VDD" in failure for failure in failures)


def test_rail_not_recovered_fails():
    time, wave = clean_wave()
    wave["vwl"][time >= launch(2) + 5] = RAIL - 0.01
    figures, failures = run(time, wave)
    assert figures["rail_recovery_error_mv"] == pytest.approx(10.0)
    assert any("ended the run" in failure for failure in failures)


@pytest.mark.parametrize("first, second", [(0.004, 0.015), (0.015, 0.004)])
def test_deepest_droop_in_either_order(first, second):
    time, wave = clean_wave()
    wave["vwl"][(time >= launch(1) + 2) & (time < launch(1) + 2.2)] = RAIL - first
    wave["vwl"][(time >= launch(3) + 2) & (time < launch(3) + 2.2)] = RAIL - second
    figures, failures = run(time, wave)
    assert figures["rail_droop_mv"] == pytest.approx(15.0)
    assert any("drooped" in failure for failure in failures)


def test_sag_from_a_lower_start_is_not_droop():
    time, wave = clean_wave()
    low = (time >= launch(1) - 1) & (time < launch(2) - 1)
    wave["vwl"][low] -= 0.006
    figures, failures = run(time, wave)
    assert figures["rail_sag_mv"] == pytest.approx(14.0, abs=0.1)
    assert figures["rail_droop_mv"] == pytest.approx(8.0, abs=0.1)
    assert failures == []


def test_garbled_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 x\n")
    with pytest.raises(wave_review.ReviewError):
        wave_review.read_wave(path, ["clk", "sae"])


def test_wrong_column_count(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 1\n1e-9 1 1e-9 1\n")
    with pytest.raises(wave_review.ReviewError, match="expected 6"):
        wave_review.read_wave(path, ["clk", "sae", "vwl"])


def test_missing_file(tmp_path):
    with pytest.raises(wave_review.ReviewError):
        wave_review.read_wave(tmp_path / "none.txt", ["clk"])
