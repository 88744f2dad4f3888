# ============================================================================
# test_model_spurs.py   Known answers of the spur model
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import filter as lpf  # noqa: E402
from model import loop, mash, spurs  # noqa: E402

F_REF = loop.F_REF
PERIOD = 1 / F_REF
Z0 = 50.0
LEADS = np.arange(0.2, 2.01, 0.2) * 1e-9


def flat(f):
    return np.full(np.shape(f), Z0, dtype=complex)


def one_period(count=4001):
    return np.linspace(0, PERIOD, count)


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def test_pure_tone_gives_its_sideband():
    # no loop gain at f_ref, so vt = I Z and the sideband is Kvco I Z / (2 f_ref)
    p = loop.LoopParams(1e-12, 150e6, 24, flat)
    t = one_period()
    lines = spurs.reference_spurs(t, 20e-6 * np.cos(2 * np.pi * F_REF * t), p)
    assert lines[0].f_hz == F_REF
    assert lines[0].dbc == pytest.approx(20 * np.log10(150e6 * 20e-6 * Z0 / (2 * F_REF)), abs=0.01)
    assert lines[1].dbc < lines[0].dbc - 60


def test_second_harmonic_tone_is_divided_by_its_order():
    p = loop.LoopParams(1e-12, 150e6, 24, flat)
    t = one_period()
    lines = spurs.reference_spurs(t, 20e-6 * np.sin(4 * np.pi * F_REF * t), p)
    assert lines[1].dbc == pytest.approx(20 * np.log10(150e6 * 20e-6 * Z0 / (4 * F_REF)), abs=0.01)
    assert spurs.reference_spur_dbc(t, 20e-6 * np.sin(4 * np.pi * F_REF * t), p) == lines[1].dbc


def test_one_nanosecond_pulse_has_its_fourier_component():
    # I_1 = 2 Icp / pi sin(pi / 8), near 30 uA at 120 uA
    p = loop.LoopParams(1e-12, 150e6, 24, flat)
    t = one_period(8001)
    pulse = np.where(t < 1e-9, 120e-6, 0.0)
    first = 2 * 120e-6 / np.pi * np.sin(np.pi / 8)
    assert spurs.reference_spurs(t, pulse, p)[0].dbc == pytest.approx(
        20 * np.log10(150e6 * first * Z0 / (2 * F_REF)), abs=0.05)


def test_current_not_over_one_period_or_garbled_fails():
    p = loop.LoopParams(1e-12, 150e6, 24, flat)
    t = one_period()
    with pytest.raises(ValueError):
        spurs.reference_spurs(t * 1.5, np.zeros(t.size), p)
    current = np.zeros(t.size)
    current[5] = np.nan
    with pytest.raises(ValueError):
        spurs.reference_spurs(t, current, p)


# ----------------------------------------------------------------------------
# Pump curve
# ----------------------------------------------------------------------------

def sweep_points(slopes):
    return [{"vctrl_v": v, "lead_ns": lead * 1e9, "charge_fc": s * (lead - 1e-9) * 1e15}
            for v, s in slopes.items() for lead in LEADS]


def test_curve_between_two_vctrl_runs():
    curve = spurs.curve_from_points(sweep_points({0.4: 100e-6, 0.8: 140e-6}), 0.5)
    assert curve(1.5e-9) == pytest.approx(110e-6 * 0.5e-9)
    assert curve.zero_lead == pytest.approx(1e-9)


def test_garbled_curve_or_lead_outside_fails():
    with pytest.raises(ValueError):
        spurs.PumpCurve(LEADS, -120e-6 * (LEADS - 1e-9))
    with pytest.raises(ValueError):
        spurs.PumpCurve(LEADS, 120e-6 * (LEADS + 1e-9))
    with pytest.raises(ValueError):
        spurs.PumpCurve(LEADS, 120e-6 * (LEADS - 1e-9))(2.5e-9)


# ----------------------------------------------------------------------------
# Spectrum and fractional spur
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cycles", [4096.0, 4097.5])
def test_tone_in_noise_gives_its_sideband(cycles):
    count = 1 << 18
    n = np.arange(count)
    amplitude = 2e-3
    phase = amplitude * np.sin(2 * np.pi * cycles * n / count)
    phase += np.random.default_rng(1).normal(0, 1e-4, count)
    spectrum = spurs.phase_spectrum(phase)
    assert spectrum.lines[0].f_hz == pytest.approx(cycles * F_REF / count, abs=F_REF / count)
    assert spectrum.lines[0].dbc == pytest.approx(20 * np.log10(amplitude / 2), abs=0.3)


def test_noise_alone_shows_no_line():
    phase = np.random.default_rng(2).normal(0, 1e-4, 1 << 18)
    assert spurs.phase_spectrum(phase).lines == []


def test_worst_spur_in_both_orders():
    loud, quiet = (-50.0, 2e3, 1), (-70.0, 4e3, 2)
    assert spurs.worst_spur([loud, quiet]) == loud
    assert spurs.worst_spur([quiet, loud]) == loud
    with pytest.raises(ValueError):
        spurs.worst_spur([])


def synchronous_line(word, periods=6, settle=8192):
    # line at f_ref / 65521 from the modulator's running phase, averaged over its periods
    modulus = spurs.MODULUS
    y = mash.sequence(word, count=settle + periods * modulus)[settle:].astype(float)
    c = np.cumsum(y - word / modulus).reshape(periods, modulus).mean(axis=0)
    amplitude = 2 * abs(np.fft.rfft(c - c.mean())[1]) / modulus
    return 20 * np.log10(2 * np.pi * amplitude / 2)


def test_line_at_reference_over_modulus_one_lsb_above_an_integer():
    p = loop.LoopParams(120e-6, 140e6, 23.0, lpf.LPF)
    curve = spurs.PumpCurve(LEADS, 118e-6 * (LEADS - 1e-9))
    spectrum = spurs.fractional_spectrum(p, curve, 1)
    near = [line for line in spectrum.lines if abs(line.f_hz - F_REF / spurs.MODULUS) < 1.0]
    assert near, "no line at f_ref / 65521"
    assert near[0].dbc == pytest.approx(synchronous_line(1), abs=1.0)


def test_fractional_spur_needs_a_network():
    p = loop.LoopParams(120e-6, 140e6, 23.0, flat)
    with pytest.raises(TypeError):
        spurs.fractional_spur(p, spurs.PumpCurve(LEADS, 118e-6 * (LEADS - 1e-9)), 1)


def test_sweep_from_an_ac_table_and_sweep_points():
    table = lpf.read_ac_table(ROOT / "tests" / "cases" / "lpf_ac_table.csv")
    p = loop.LoopParams(120e-6, 140e6, 23.5, lpf.TableTransfer(table))
    worst, f_spur, word = spurs.frac_sweep((1, 65520), p, sweep_points({0.6: 118e-6}))
    assert word in (1, 65520)
    assert f_spur == pytest.approx(F_REF / spurs.MODULUS, abs=1.0)
    assert -95 < worst < -85


def test_noise_through_a_linear_pump_follows_the_shaped_formula():
    from model import noise
    p = loop.LoopParams(120e-6, 140e6, 23.76, lpf.LPF)
    curve = spurs.PumpCurve(LEADS, 118e-6 * (LEADS - 1e-9))
    f = np.array([1e6, 3e6, 10e6, 20e6])
    simulated = spurs.fractional_noise(p, curve, 32761, f)
    formula = noise.noise_by_source(p, {"m": noise.Modulator(3)}, f)["m"]
    assert np.all(np.abs(simulated - formula) < 2.0)


def test_bent_pump_raises_the_in_band_noise():
    p = loop.LoopParams(120e-6, 140e6, 23.76, lpf.LPF)
    slope = np.interp(LEADS, [0.2e-9, 1.1e-9, 2e-9], [130e-6, 118e-6, 106e-6])
    charge = np.concatenate(([0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(LEADS))))
    bent = spurs.PumpCurve(LEADS, charge - np.interp(1e-9, LEADS, charge))
    linear = spurs.PumpCurve(LEADS, 118e-6 * (LEADS - 1e-9))
    f = np.array([100e3])
    assert spurs.fractional_noise(p, bent, 32761, f)[0] > spurs.fractional_noise(p, linear, 32761, f)[0] + 30
