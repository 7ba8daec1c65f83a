# ------------------------------------------------------------------------
# test_device_table.py  device_fit runs into model/devices.toml
# ------------------------------------------------------------------------
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import device_table  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000
access_vt0_v = 0.43112
access_gamma = 0.28458
access_kp_sat_uav2 = 186.43
pull_down_vt0_v = 0.34911
pull_down_kp_lin_uav2 = 343.1
pull_down_kp_sat_uav2 = 223.62
pull_up_vt0_v = 0.37079
pull_up_kp_sat_uav2 = 105.28
"""


def write_runs(folder, text=LOG):
    for corner in device_table.CORNERS:
        (folder / corner).mkdir(parents=True)
        (folder / corner / "run.log").write_text(text)


def test_table_carries_every_corner_in_amperes(tmp_path):
    write_runs(tmp_path / "runs")
    assert device_table.main([str(tmp_path / "runs"), str(tmp_path / "devices.toml")]) == 0
    data = tomllib.loads((tmp_path / "devices.toml").read_text())
    assert set(data) == set(device_table.CORNERS)
    assert data["slow"]["access"]["kp_sat"] == pytest.approx(186.43e-6)
    assert data["slow"]["pull_down"]["kp_lin"] == pytest.approx(343.1e-6)
    assert data["fast"]["pull_up"]["vt0"] == pytest.approx(0.37079)


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path / "runs", LOG.replace("access_gamma = 0.28458\n", ""))
    assert device_table.main([str(tmp_path / "runs"), str(tmp_path / "devices.toml")]) == 1
    assert not (tmp_path / "devices.toml").exists()


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(device_table.TableError):
        (tmp_path / "run.log").write_text(LOG.replace("0.28458", "nan?"))
        device_table.read_run(tmp_path / "run.log")


def test_missing_run_fails(tmp_path):
    assert device_table.main([str(tmp_path / "none"), str(tmp_path / "devices.toml")]) == 1
