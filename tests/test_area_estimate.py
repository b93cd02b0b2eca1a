"""Macro area estimate, on small netlists of known area."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import area_estimate  # noqa: E402


def write(folder, text):
    path = Path(folder) / "cell.spice"
    path.write_text(text)
    return path


def test_one_finger(tmp_path):
    netlist = write(tmp_path, "XM1 D G S B sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n")
    assert area_estimate.device_area_um2(netlist) == pytest.approx((0.13 + 0.54) * (1.0 + 0.8))


def test_fingers_split_the_width(tmp_path):
    netlist = write(tmp_path, "XM1 D G S B sg13_lv_pmos w=8u l=0.13u ng=4 m=1\n")
    assert area_estimate.device_area_um2(netlist) == pytest.approx(4 * 0.67 * 2.8)


def test_nanometre_units(tmp_path):
    netlist = write(tmp_path, "XN1 D G S B sg13_lv_nmos w=500.00n l=130.00n ng=1\n")
    assert area_estimate.device_area_um2(netlist) == pytest.approx(0.67 * 1.3)


def test_device_without_width_fails(tmp_path):
    netlist = write(tmp_path, "XM1 D G S B sg13_lv_nmos l=0.13u ng=1\n")
    with pytest.raises(SystemExit):
        area_estimate.device_area_um2(netlist)


def test_netlist_without_devices_fails(tmp_path):
    netlist = write(tmp_path, "C1 A B 1f\n")
    with pytest.raises(SystemExit):
        area_estimate.device_area_um2(netlist)
