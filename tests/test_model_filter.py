# ============================================================================
# test_model_filter.py   Known answers of the loop filter model
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import filter as lpf  # noqa: E402

CASES = ROOT / "tests" / "cases"
KT = 1.380649e-23 * 300.15


def test_table_reads_and_interpolates_between_rows():
    table = lpf.read_ac_table(CASES / "lpf_ac_table.csv")
    f = np.sqrt(table[10:40, 0] * table[11:41, 0])
    assert np.allclose(lpf.transfer(f, table), lpf.LPF(f), rtol=0.01)


def test_table_outside_its_range_fails():
    with pytest.raises(ValueError):
        lpf.transfer(2e9, lpf.read_ac_table(CASES / "lpf_ac_table.csv"))


@pytest.mark.parametrize("name", ["lpf_ac_garbled.csv", "no_such_table.csv"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(lpf.TableError):
        lpf.read_ac_table(CASES / name)


def test_table_with_wrong_header_or_too_few_rows_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("f,re,im\n1e3,1,-1\n")
    with pytest.raises(lpf.TableError):
        lpf.read_ac_table(path)
    path.write_text("freq_hz,re_v_a,im_v_a\n1e3,1,-1\n")
    with pytest.raises(lpf.TableError):
        lpf.read_ac_table(path)


def test_low_frequency_is_the_total_capacitance():
    f = 10.0
    total = sum(value for _, _, _, kind, value in lpf.LPF.elements() if kind == "c")
    assert abs(lpf.LPF(f)) == pytest.approx(1 / (2 * np.pi * f * total), rel=1e-3)
    assert np.angle(lpf.LPF(f), deg=True) == pytest.approx(-90, abs=0.5)


def test_feed_divides_vtune_by_its_rc_pole():
    f = 1 / (2 * np.pi * lpf.LPF.rt * lpf.LPF.c_load)
    ratio = lpf.LPF(f) / lpf.LPF.vtune_impedance(f)
    assert abs(ratio) == pytest.approx(1 / np.sqrt(2), rel=1e-6)
    assert np.angle(ratio, deg=True) == pytest.approx(-45, abs=1e-4)


def test_resistor_noise_at_vt_integrates_to_kt_over_its_capacitor():
    # equipartition: every capacitor to ground holds kT/C
    f = np.geomspace(1, 1e12, 20001)
    psd = sum(lpf.LPF.resistor_noise(f).values())
    area = np.sum((psd[1:] + psd[:-1]) / 2 * np.diff(f))
    assert area == pytest.approx(KT / lpf.LPF.c_load, rel=0.01)


def test_scaling_moves_resistors_and_capacitors_only():
    scaled = lpf.LPF.scaled(r=1.1, c=0.9)
    assert scaled.r2 == pytest.approx(1.1 * lpf.LPF.r2)
    assert scaled.rt == pytest.approx(1.1 * lpf.LPF.rt)
    assert scaled.c2 == pytest.approx(0.9 * lpf.LPF.c2)
    assert scaled.c_load == lpf.LPF.c_load


def test_discrete_step_matches_the_continuous_response():
    A, B, _ = lpf.LPF.state_space()
    Ad, Phi, _, _ = lpf.LPF.discrete(8e-9)
    x0 = B * 1e-15
    x = x0.copy()
    steps = 8000
    for _ in range(steps):
        x = x + 1e-12 * (A @ x)
    assert np.allclose(Ad @ x0, x, rtol=2e-3, atol=1e-3 * np.abs(x0).max())
    assert np.allclose(Phi @ np.ones(4), 8e-9 * np.ones(4), rtol=1e-9)


def test_third_pole_of_a_drawn_table():
    table = lpf.read_ac_table(CASES / "lpf_ac_table.csv")
    assert lpf.third_pole_hz(table) == pytest.approx(lpf.LPF.poles_hz()[1], rel=0.02)
    heavier = lpf.LPF.with_load(2 * lpf.LPF.c_load)
    assert heavier.poles_hz()[1] < 0.9 * lpf.LPF.poles_hz()[1]


def test_second_order_sizing_puts_zero_and_pole_at_the_ratio():
    c1, r2, c2 = lpf.second_order(120e-6, 130e6, 24, 1e6, 7)
    assert 1 / (2 * np.pi * r2 * c2) == pytest.approx(1e6 / 7)
    assert (c1 + c2) / (2 * np.pi * r2 * c1 * c2) == pytest.approx(7e6)
    assert lpf.LPF.mim_total <= 150e-12
