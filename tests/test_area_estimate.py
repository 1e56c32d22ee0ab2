import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("area_estimate", ROOT / "scripts" / "area_estimate.py")
area_estimate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area_estimate)


def test_device_areas_of_known_sizes():
    assert area_estimate.device_area("sky130_fd_pr__nfet_01v8", {"w": 2.0, "l": 1.0}) == pytest.approx(2.6 * 2.0)
    assert area_estimate.device_area("sky130_fd_pr__nfet_01v8", {"w": 8.0, "l": 0.5, "nf": 4}) == pytest.approx(10.4 * 1.5)
    assert area_estimate.device_area("sky130_fd_pr__cap_mim_m3_1", {"w": 10.0, "l": 20.0}) == pytest.approx(12 * 22)
    assert area_estimate.device_area("sky130_fd_pr__res_high_po_2p85", {"l": 10.0}) == pytest.approx(4.85 * 12)


def test_unknown_device_or_width_fails():
    with pytest.raises(ValueError):
        area_estimate.device_area("sky130_fd_pr__res_high_po", {"l": 10.0})
    with pytest.raises(ValueError):
        area_estimate.device_area("sky130_fd_pr__diode_pw2nd_05v5", {"area": 1.0})


def test_cell_area_sums_devices_and_refuses_an_empty_cell(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt c a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 $ note\n"
                    "xm2 a b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=2\n.ends\n")
    assert area_estimate.cell_area(cell) == pytest.approx(3 * 5.2)
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt c a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(ValueError):
        area_estimate.cell_area(empty)
