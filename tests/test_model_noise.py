# ============================================================================
# test_model_noise.py   Known answers of the noise model
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import filter as lpf  # noqa: E402
from model import loop, mash, noise  # noqa: E402

P = loop.LoopParams(120e-6, 130e6, 24, lpf.LPF)
F = np.geomspace(1e3, 1e8, 501)


def test_white_noise_integrates_to_its_rms():
    level = np.full(F.shape, -120.0)
    expected = np.sqrt(2 * 1e-12 * (30e6 - 10e3)) / (2 * np.pi * 3e9) * 1e12
    assert noise.jitter_ps(F, level, carrier_hz=3e9) == pytest.approx(expected, rel=1e-9)


def test_power_law_segment_integrates_exactly():
    # L = -100 dBc/Hz at 1 MHz falling 20 dB a decade: int = 1e-10 * 1e12 (1/f1 - 1/f2)
    level = -100 - 20 * np.log10(F / 1e6)
    expected = np.sqrt(2 * 1e2 * (1 / 10e3 - 1 / 30e6)) / (2 * np.pi * 2e9) * 1e12
    assert noise.jitter_ps(F, level, carrier_hz=2e9) == pytest.approx(expected, rel=1e-9)


def test_jitter_fails_without_coverage_or_with_nan():
    with pytest.raises(ValueError):
        noise.jitter_ps(F[F > 20e3], np.full((F > 20e3).sum(), -120.0), carrier_hz=3e9)
    level = np.full(F.shape, -120.0)
    level[7] = np.nan
    with pytest.raises(ValueError):
        noise.jitter_ps(F, level, carrier_hz=3e9)
    with pytest.raises(TypeError):
        noise.jitter_ps(F, np.full(F.shape, -120.0))


def test_oscillator_is_suppressed_inside_and_passed_outside():
    source = noise.Oscillator(F, -100 - 20 * np.log10(F / 1e6))
    level = noise.noise_by_source(P, {"osc": source}, F)["osc"]
    far = F > 50e6
    assert np.allclose(level[far], source.l_dbc_hz[far], atol=0.1)
    near = np.argmin(np.abs(F - 10e3))
    assert level[near] < source.l_dbc_hz[near] - 40


def test_pump_current_noise_in_band():
    psd = 1e-23
    level = noise.noise_by_source(P, {"pump": noise.PumpCurrent(psd)}, F)["pump"]
    expected = 10 * np.log10(psd / 2 * (2 * np.pi * P.n / P.icp_a) ** 2)
    assert level[np.argmin(np.abs(F - 3e3))] == pytest.approx(expected, abs=0.05)


def test_reference_gains_twenty_log_n_in_band():
    level = noise.noise_by_source(P, {"ref": noise.Reference(-150.0)}, F)["ref"]
    assert level[np.argmin(np.abs(F - 3e3))] == pytest.approx(-150 + 20 * np.log10(24), abs=0.05)


def test_vt_noise_moves_the_frequency_by_kvco():
    psd = np.full(F.shape, 1e-16)
    level = noise.noise_by_source(P, {"vt": noise.VtVoltage(F, psd)}, F)["vt"]
    far = np.argmin(np.abs(F - 80e6))
    g = abs(loop.sensitivity(F[far], P)) ** 2
    assert level[far] == pytest.approx(10 * np.log10(1e-16 / 2 * (130e6 / F[far]) ** 2 * g), abs=0.01)


def test_modulator_formula_at_a_sixth_of_the_reference():
    # 2 sin(pi / 6) = 1, so only (2 pi)^2 / (12 f_ref) is left
    value = noise.modulator_quantisation(np.array([loop.F_REF / 6]), order=3)[0]
    assert value == pytest.approx((2 * np.pi) ** 2 / (12 * loop.F_REF))


def test_hk_sequence_follows_the_shaped_formula():
    ratios = mash.sequence(12345, count=1 << 17).astype(float)
    f = np.geomspace(1e6, 60e6, 200)
    ratio_db = 10 * np.log10(noise.sequence_quantisation(f, ratios) / noise.modulator_quantisation(f, order=3))
    assert abs(np.mean(ratio_db)) < 0.7


def test_unknown_source_or_short_source_fails():
    with pytest.raises(TypeError):
        noise.noise_by_source(P, {"odd": -150.0}, F)
    with pytest.raises(ValueError):
        noise.noise_by_source(P, {"osc": noise.Oscillator(F[:100], np.full(100, -100.0))}, F)


def test_total_adds_powers():
    total = noise.total({"a": np.array([-100.0]), "b": np.array([-100.0])})
    assert total[0] == pytest.approx(-100 + 10 * np.log10(2))
