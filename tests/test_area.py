# ============================================================================
# test_area.py   Tests of the area estimate
# ============================================================================
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("area", ROOT / "benches" / "area.py")
area = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(area)

# hand count of tests/cases/area_tiny.spice, um2
TINY_MOS      = 2.34 * 1.62 + 2.08 * 1.36 + 3 * 3.80 * 1.36
TINY_HBT      = 8.55 * 7.11
TINY_MIM      = 2 * 11.2 * 11.2
TINY_RESISTOR = 1.4 * 11.22
TINY_STANDARD = 1.44 * 3.78


def tiny():
    return area.device_sum(area.read_netlists([CASES / "area_tiny.spice"]), "area_tiny")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_tiny_netlist_by_kind():
    parts = tiny()
    assert parts["mos"] == pytest.approx(TINY_MOS, rel=1e-9)
    assert parts["hbt"] == pytest.approx(TINY_HBT, rel=1e-9)
    assert parts["mim"] == pytest.approx(TINY_MIM, rel=1e-9)
    assert parts["resistor"] == pytest.approx(TINY_RESISTOR, rel=1e-9)
    assert parts["standard"] == pytest.approx(TINY_STANDARD, rel=1e-9)
    assert parts["inductance"] == 0


def test_tiny_estimate_with_factors():
    devices = TINY_MOS + TINY_HBT + TINY_RESISTOR + TINY_STANDARD
    assert area.estimate(tiny(), 2.8, 1.1) == pytest.approx(2.8 * devices + 1.1 * TINY_MIM, rel=1e-9)


def test_factor_of_two_in_factor_and_copies():
    parts = tiny()
    once = area.estimate(parts, 2.0, 1.0)
    twice = area.estimate({key: 2 * value for key, value in parts.items()}, 2.0, 1.0)
    assert twice == pytest.approx(2 * once, rel=1e-9)
    devices = once - parts["mim"]
    assert area.estimate(parts, 4.0, 1.0) - parts["mim"] == pytest.approx(2 * devices, rel=1e-9)


def test_mos_against_kit_pcells():
    # bounding boxes of the kit's nmos and pmos PCells
    assert area.mos_area({"w": 8e-6, "l": 0.5e-6, "ng": 2}, "m", False) == pytest.approx(2.06 * 4.36, rel=0.03)
    assert area.mos_area({"w": 10e-6, "l": 0.13e-6, "ng": 10}, "m", False) == pytest.approx(5.40 * 1.36, rel=0.03)
    assert area.mos_area({"w": 4e-6, "l": 2e-6}, "m", True) == pytest.approx(3.30 * 4.62, rel=0.03)
    assert area.mos_area({"w": 16e-6, "l": 0.5e-6, "ng": 2}, "m", True) == pytest.approx(2.68 * 8.62, rel=0.03)


def test_width_is_total_over_fingers():
    one = area.mos_area({"w": 8e-6, "l": 1e-6, "ng": 1}, "m", False)
    four = area.mos_area({"w": 8e-6, "l": 1e-6, "ng": 4}, "m", False)
    assert four < one
    assert area.mos_area({"w": 8e-6, "l": 1e-6, "ng": 1}, "m", True) > one


def test_hbt_and_passives_against_kit_cells():
    assert area.hbt_area({}, "q") == pytest.approx(6.70 * 7.11, rel=1e-9)
    assert area.hbt_area({"nx": 4}, "q") == pytest.approx(12.25 * 7.11, rel=1e-9)
    assert area.mim_area({"w": 30e-6, "l": 30e-6}, "c") == pytest.approx(31.2 * 31.2, rel=1e-9)
    assert area.resistor_area({"w": 0.5e-6, "l": 250e-6}, "r") == pytest.approx(0.9 * 251.22, rel=1e-9)


def test_coil_from_its_inductors():
    parts = area.device_sum(area.read_netlists([CASES / "area_tiny.spice"]), "area_coil")
    assert parts["inductance"] == pytest.approx(1e-9, rel=1e-9)
    # current-sheet expression by hand: 160 um outer, 22.1 um track, 0.988 nH
    assert area.coil_diameter(0.9881e-9) == pytest.approx(160.0, abs=0.5)
    assert area.coil_area(1e-9) < area.coil_area(2e-9)


def test_main_prints_every_block(capsys):
    assert area.main([str(CASES / "area_tiny.spice"), "--top", "none", "--blocks", "area_tiny,area_coil"]) == 0
    out = capsys.readouterr().out
    assert "area_area_tiny_um2 = " in out
    assert "area_area_coil_um2 = " in out


def test_drawn_area_replaces_estimate(capsys):
    area.main([str(CASES / "area_tiny.spice"), "--top", "none", "--blocks", "area_tiny", "--drawn", "area_tiny=1000"])
    assert "area_total_um2 = 1000" in capsys.readouterr().out


def test_parent_devices_and_placements(capsys):
    netlist = str(CASES / "area_tiny.spice")
    area.main([netlist, "--top", "area_top", "--blocks", "area_tiny,area_coil", "--factor", "1", "--mim-factor", "1"])
    out = capsys.readouterr().out
    tiny_area = TINY_MOS + TINY_HBT + TINY_MIM + TINY_RESISTOR + TINY_STANDARD
    assert f"area_area_top_own_um2 = {1.72 * 1.36:.6g}" in out
    assert f"area_total_um2 = {2 * tiny_area + area.coil_area(1e-9) + 1.72 * 1.36:.6g}" in out
    with pytest.raises(area.AreaError, match="placed with parameters"):
        area.main([netlist, "--top", "area_tiny", "--blocks", "area_coil"])


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell", ["area_no_width", "area_unknown", "area_bad_number"])
def test_garbled_netlist_fails(cell):
    subcircuits = area.read_netlists([CASES / "area_garbled.spice"])
    with pytest.raises(area.AreaError):
        area.device_sum(subcircuits, cell)


def test_open_subcircuit_fails():
    with pytest.raises(area.AreaError):
        area.read_netlists([CASES / "area_open.spice"])


def test_missing_block_and_file_fail(tmp_path):
    with pytest.raises(area.AreaError):
        area.device_sum(area.read_netlists([CASES / "area_tiny.spice"]), "area_absent")
    with pytest.raises(OSError):
        area.read_netlists([tmp_path / "absent.spice"])


def test_command_exits_non_zero_on_garbled_netlist():
    import subprocess
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "area.py"), str(CASES / "area_garbled.spice"),
                           "--top", "none", "--blocks", "area_unknown"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "unknown model npn99" in done.stderr
