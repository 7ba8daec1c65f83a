# ------------------------------------------------------------------------
# test_datasheet_tables.py  characteristics tables from a run's values
# ------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_tables as tables  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RSNM = {"name": "read_snm", "figure": "cell_rsnm.rsnm_mv", "min": 90, "unit": "mV"}
RSNM_MISMATCH = {"name": "read_snm_mismatch", "figure": "cell_rsnm.rsnm_mv", "min": 30, "unit": "mV",
                 "samples": 50, "statistic": "3sigma"}
ACCESS = {"name": "read_access", "figure": "column_read.access_ns", "max": 4.5, "unit": "ns"}


def test_values_by_row_corner_and_temperature():
    values = tables.load_values(CASES / "values_small.csv")
    assert values[("read_snm", "fast", None)] == [130.242]
    assert values[("read_access", "slow", "85")] == [3.55]


def test_mismatch_row_shows_the_side_that_it_judges():
    values = tables.load_values(CASES / "values_small.csv")
    assert tables.cell_text(RSNM_MISMATCH, values, "fast") == "52.14"
    assert tables.judged({"max": 1}, [171.9, 52.14]) == 171.9
    assert tables.judged({"min": 1}, [171.9, 52.14]) == 52.14
    assert tables.judged({"min": 1}, [52.14, 171.9]) == 52.14


def test_sigma_row_is_read_and_named(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         'sense_offset_sigma,"slow, sigma of 30 samples",11.44,mV,schematic\n')
    values = tables.load_values(tmp_path / "values.csv")
    assert values[("sense_offset_sigma", "slow", None)] == [11.44]
    row = {"name": "sense_offset_sigma", "figure": "sense_offset.offset_mv", "max": 12.5, "unit": "mV",
           "samples": 30, "statistic": "sigma"}
    lines = tables.characteristics([row], values)
    assert "     - at most 12.5, sigma of 30 samples" in lines
    assert "     - 11.44" in lines


def test_temperatures_are_named():
    values = tables.load_values(CASES / "values_small.csv")
    assert tables.cell_text(ACCESS, values, "slow") == "3.556 (-40 C), 3.55 (85 C)"
    assert tables.cell_text(RSNM, values, "slow") == ""


def test_limits_are_written_out():
    assert tables.limit_text(RSNM) == "at least 90"
    assert tables.limit_text(ACCESS) == "at most 4.5"


@pytest.mark.parametrize("name", ["values_garbled.csv", "no_such_values.csv", "wordline_good.txt"])
def test_bad_values_fail(name):
    with pytest.raises(tables.TableError):
        tables.load_values(CASES / name)


def test_unknown_bench_fails():
    row = {"name": "gain", "figure": "amplifier.gain_db", "min": 40}
    with pytest.raises(tables.TableError):
        tables.characteristics([row], {})


def test_missing_model_runs_fail(tmp_path):
    (tmp_path / "values.csv").write_text((CASES / "values_small.csv").read_text())
    assert tables.main([str(tmp_path), str(tmp_path / "out.rst"), "--run", "a test"]) == 1
