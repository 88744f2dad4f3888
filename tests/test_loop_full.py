# ============================================================================
# test_loop_full.py   Known answers of the whole-loop measurements
# ============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop_full                # noqa: E402
import loop_measure as measure  # noqa: E402

F_REF    = 125e6
F_TARGET = F_REF * (23 + 49796 / 65521)
T_REF    = 1 / F_REF


# ----------------------------------------------------------------------------
# Divider phase
# ----------------------------------------------------------------------------

def test_phase_skips_the_reset_count():
    ratios = np.array([-1, 16, 23, 26, 21, 24])
    div = np.concatenate(([0], 9e-9 + np.concatenate(([0], np.cumsum(ratios[1:-1]))) / F_TARGET))
    anchor, phase = loop_full.divider_phase(div, ratios, F_TARGET, 16)
    assert anchor == 2
    assert phase == pytest.approx(div[2], abs=1e-15)


def test_phase_follows_a_late_divider():
    ratios = np.array([16, 23, 26, 21, 24, 23])
    div = np.concatenate(([0], np.cumsum(ratios[:-1]))) / F_TARGET
    _, early = loop_full.divider_phase(div, ratios, F_TARGET, 16)
    _, late = loop_full.divider_phase(div + 50e-12, ratios, F_TARGET, 16)
    assert late - early == pytest.approx(50e-12, abs=1e-15)


def test_phase_needs_modulator_cycles():
    with pytest.raises(measure.MeasureError):
        loop_full.divider_phase(np.arange(4) * 8e-9, np.array([-1, 16, 16, -1]), F_TARGET, 16)
    with pytest.raises(measure.MeasureError):
        loop_full.divider_phase(np.arange(4) * 8e-9, np.array([16, 23]), F_TARGET, 16)


# ----------------------------------------------------------------------------
# Mean quantization
# ----------------------------------------------------------------------------

def test_quantization_of_a_constant_ratio():
    # one cycle of 23 at a 23.76 target: the divider leads by 0.76 oscillator cycles a step
    ratios = np.full(5, 23)
    step = 23 / F_TARGET - T_REF
    expected = step * np.mean(np.arange(5))
    assert loop_full.mean_quantization(ratios, F_TARGET, F_REF) == pytest.approx(expected, rel=1e-9)
    assert expected < 0


def test_quantization_rejects_missing_ratios():
    with pytest.raises(measure.MeasureError):
        loop_full.mean_quantization(np.array([23, -1, 24]), F_TARGET, F_REF)
    with pytest.raises(measure.MeasureError):
        loop_full.mean_quantization(np.array([23]), F_TARGET, F_REF)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_case(tau, count=100):
    time = np.arange(count) * T_REF
    return time, 1e-9 + 100e-12 * np.exp(-time / tau)


def test_settling_of_a_decaying_step():
    time, error = settle_case(100e-9)
    final, settle = loop_full.settling(time, error, 10e-12, 4, 0.6e-6)
    # 100 ps exp(-t/100 ns) enters 10 ps at 230 ns, and the block of 4 from 224 ns averages 9.5 ps
    assert final == pytest.approx(1e-9, abs=0.5e-12)
    assert settle == pytest.approx(224e-9, abs=1e-12)


def test_settling_twice_as_slow_takes_twice_as_long():
    time, error = settle_case(50e-9)
    _, fast = loop_full.settling(time, error, 10e-12, 1, 0.6e-6)
    time, error = settle_case(100e-9)
    _, slow = loop_full.settling(time, error, 10e-12, 1, 0.6e-6)
    assert slow / fast == pytest.approx(2, rel=0.05)


def test_settling_of_a_negative_step_is_the_same():
    time, error = settle_case(100e-9)
    _, up = loop_full.settling(time, error, 10e-12, 4, 0.6e-6)
    _, down = loop_full.settling(time, 2e-9 - error, 10e-12, 4, 0.6e-6)
    assert up == down


def test_settling_reports_a_moving_tail():
    time = np.arange(100) * T_REF
    _, settle = loop_full.settling(time, 1e-9 + 1e-12 * np.arange(100), 10e-12, 4, 0.6e-6)
    assert settle is None
    _, settle = loop_full.settling(time, 100e-12 * np.exp(-time / 1e-6), 10e-12, 4, 0.6e-6)
    assert settle is None


def test_settling_rejects_short_or_unequal_input():
    time = np.arange(20) * T_REF
    with pytest.raises(measure.MeasureError):
        loop_full.settling(time, np.zeros(20), 10e-12, 4, 0.1e-6)
    with pytest.raises(measure.MeasureError):
        loop_full.settling(np.arange(100) * T_REF, np.zeros(99), 10e-12, 4, 0.6e-6)
