# ============================================================================
# test_model_loop.py   Known answers of the loop model
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import filter as lpf  # noqa: E402
from model import loop           # noqa: E402

R, C = 5e3, 100e-12


def series_rc(f):
    return R + 1 / (2j * np.pi * np.asarray(f) * C)


def second_order(icp=100e-6, kvco=100e6, n=24):
    return loop.LoopParams(icp, kvco, n, series_rc)


def closed_form(p):
    # G = A (1 + s tau) / s^2, A = Icp Kvco / (N C)
    a, tau = p.icp_a * p.kvco_hz_v / (p.n * C), R * C
    wc = np.sqrt((a ** 2 * tau ** 2 + np.sqrt(a ** 4 * tau ** 4 + 4 * a ** 2)) / 2)
    return np.degrees(np.arctan(wc * tau)), wc / (2 * np.pi), a, tau


def test_second_order_phase_margin_matches_the_closed_form():
    pm, fc = loop.phase_margin(second_order())
    pm_exact, fc_exact, _, _ = closed_form(second_order())
    assert pm == pytest.approx(pm_exact, abs=0.01)
    assert fc == pytest.approx(fc_exact, rel=1e-4)


def test_twice_the_pump_current_moves_the_crossover():
    _, fc = loop.phase_margin(second_order(icp=100e-6))
    _, fc_double = loop.phase_margin(second_order(icp=200e-6))
    assert fc_double == pytest.approx(closed_form(second_order(icp=200e-6))[1], rel=1e-4)
    assert 1.6 < fc_double / fc < 2.0


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loop.phase_margin(second_order(icp=1e-15))


def test_worst_phase_margin_in_both_orders():
    weak, strong = second_order(icp=20e-6), second_order(icp=400e-6)
    assert loop.phase_margin(weak)[0] < loop.phase_margin(strong)[0]
    assert loop.worst_phase_margin({"weak": weak, "strong": strong})[2] == "weak"
    assert loop.worst_phase_margin({"strong": strong, "weak": weak})[2] == "weak"
    with pytest.raises(ValueError):
        loop.worst_phase_margin({})


# ----------------------------------------------------------------------------
# Closed-loop bandwidth
# ----------------------------------------------------------------------------
def closed_form_bandwidth(p):
    # |T| = 1/sqrt(2) of T = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
    _, _, a, tau = closed_form(p)
    wn, zeta = np.sqrt(a), a * tau / (2 * np.sqrt(a))
    b = 1 + 2 * zeta ** 2
    return wn * np.sqrt(b + np.sqrt(b ** 2 + 1)) / (2 * np.pi)


def test_second_order_closed_bandwidth_matches_the_closed_form():
    p = second_order()
    bw = loop.closed_bandwidth(p)
    assert bw == pytest.approx(closed_form_bandwidth(p), rel=1e-4)
    assert bw == pytest.approx(593.8e3, rel=1e-3)
    assert 1.3 < bw / loop.phase_margin(p)[1] < 1.6


def test_twice_the_pump_current_moves_the_closed_bandwidth():
    bw = loop.closed_bandwidth(second_order(icp=100e-6))
    bw_double = loop.closed_bandwidth(second_order(icp=200e-6))
    assert bw_double == pytest.approx(closed_form_bandwidth(second_order(icp=200e-6)), rel=1e-4)
    assert 1.6 < bw_double / bw < 2.0


def test_closed_bandwidth_steps_over_the_peak():
    def low_damping(f):
        return 500 + 1 / (2j * np.pi * np.asarray(f) * C)

    p = loop.LoopParams(100e-6, 100e6, 24, low_damping)
    a = p.icp_a * p.kvco_hz_v / (p.n * C)
    wn, zeta = np.sqrt(a), a * 500 * C / (2 * np.sqrt(a))
    b = 1 + 2 * zeta ** 2
    f = np.geomspace(1e4, 1e7, 400)
    assert np.max(np.abs(loop.closed_loop(f, p))) > 1.5
    assert loop.closed_bandwidth(p) == pytest.approx(wn * np.sqrt(b + np.sqrt(b ** 2 + 1)) / (2 * np.pi),
                                                     rel=1e-4)


def test_closed_bandwidth_of_a_table_matches_the_network():
    table = lpf.read_ac_table(ROOT / "tests" / "cases" / "lpf_ac_table.csv")
    tabled = loop.closed_bandwidth(loop.LoopParams(120e-6, 130e6, 24, lpf.TableTransfer(table)))
    network = loop.closed_bandwidth(loop.LoopParams(120e-6, 130e6, 24, lpf.LPF))
    assert tabled == pytest.approx(network, rel=0.005)


def test_closed_bandwidth_without_its_input_fails():
    table = lpf.read_ac_table(ROOT / "tests" / "cases" / "lpf_ac_table.csv")
    short = lpf.TableTransfer(table[table[:, 0] <= 2e5])
    late = lpf.TableTransfer(table[table[:, 0] >= 5e6])
    for z in (short, late, lambda f: np.full(np.shape(f), np.nan)):
        with pytest.raises(ValueError):
            loop.closed_bandwidth(loop.LoopParams(120e-6, 130e6, 24, z))
    with pytest.raises(ValueError):
        loop.closed_bandwidth(second_order(icp=1e-15))


def test_step_response_matches_the_second_order_closed_form():
    p = second_order()
    _, _, a, tau = closed_form(p)
    wn, zeta = np.sqrt(a), a * tau / (2 * np.sqrt(a))
    wd = wn * np.sqrt(1 - zeta ** 2)
    t = np.linspace(0, 20e-6, 401)
    exact = 100e-12 * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))
    model = loop.step_response(p, t, 100e-12)
    assert model[0] == pytest.approx(100e-12)
    assert np.max(np.abs(model - exact)) < 0.01 * 100e-12


def test_vt_rises_when_the_reference_leads():
    p = loop.LoopParams(120e-6, 130e6, 24, lpf.LPF)
    t = np.linspace(0, 20e-6, 201)
    vt = loop.step_response(p, t, 100e-12, output="vt")
    assert vt[0] == pytest.approx(0, abs=1e-6)
    assert np.max(vt) > 1e-3 and np.max(vt) > -np.min(vt)
    assert abs(vt[-1]) < 0.02 * np.max(vt)
    with pytest.raises(ValueError):
        loop.step_response(p, t, 100e-12, output="vtune")


def test_step_response_of_a_table_transfer_matches_the_network():
    table = lpf.read_ac_table(ROOT / "tests" / "cases" / "lpf_ac_table.csv")
    t = np.linspace(0, 10e-6, 101)
    network = loop.step_response(loop.LoopParams(120e-6, 130e6, 24, lpf.LPF), t, 100e-12)
    tabled = loop.step_response(loop.LoopParams(120e-6, 130e6, 24, lpf.TableTransfer(table)), t, 100e-12)
    assert np.max(np.abs(network - tabled)) < 2e-12


def test_icp_from_the_band():
    assert loop.icp_for_band(0) == pytest.approx(90e-6)
    assert loop.icp_for_band(9) == pytest.approx(90e-6)
    assert loop.icp_for_band(10) == pytest.approx(120e-6)
    assert loop.icp_for_band(15) == pytest.approx(120e-6)
    with pytest.raises(ValueError):
        loop.icp_for_band(16)


def test_phase_margin_of_a_table_matches_the_network_within_its_range():
    table = lpf.read_ac_table(ROOT / "tests" / "cases" / "lpf_ac_table.csv")
    shorter = lpf.TableTransfer(table[table[:, 0] >= 1e4])
    pm, fc = loop.phase_margin(loop.LoopParams(120e-6, 130e6, 24, shorter))
    pm_network, fc_network = loop.phase_margin(loop.LoopParams(120e-6, 130e6, 24, lpf.LPF))
    assert pm == pytest.approx(pm_network, abs=0.2)
    assert fc == pytest.approx(fc_network, rel=0.005)
