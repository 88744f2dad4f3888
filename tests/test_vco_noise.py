# ============================================================================
# test_vco_noise.py   Tests of the oscillator noise and load measurements
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco          # noqa: E402
import vco_noise    # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23


def kicked_sine(freq, kick_times, steps, chirp=0.0, points=200, tail_cycles=9):
    """Sine whose phase jumps by steps at kick_times, with a slow linear chirp
    (relative frequency change per second)."""
    stop = kick_times[-1] + tail_cycles / freq
    time = np.arange(0, stop, 1 / (freq * points))
    phase = 2 * np.pi * freq * (time + chirp * time ** 2 / 2)
    for kick, step in zip(kick_times, steps):
        phase += np.where(time > kick, step, 0.0)
    return time, np.sin(phase)


def kick_times(freq, count=32, settle=3.5e-9):
    period = 1 / freq
    return settle + 2 * period + (np.arange(count) * vco_noise.SPACING
                                  + vco_noise.kick_order(count)) * period


# ----------------------------------------------------------------------------
# Phase steps from kicks
# ----------------------------------------------------------------------------
def test_known_steps_and_phases():
    freq = 3e9
    times = kick_times(freq)
    true_phase = (times * freq) % 1
    steps = 0.006 * np.cos(2 * np.pi * true_phase) + 0.001
    time, signal = kicked_sine(freq, times, steps)
    period, phases, measured = vco_noise.kick_phase_steps(time, signal, times, settle_start=3.5e-9)
    assert period == pytest.approx(1 / freq, rel=1e-6)
    assert measured == pytest.approx(steps, abs=2e-5)
    shift = np.cumsum(np.concatenate([[0], steps[:-1]])) / (2 * np.pi)
    assert np.abs(((phases - true_phase - shift) + 0.5) % 1 - 0.5).max() < 1e-3


def test_drifting_period_does_not_bend_steps():
    freq = 3e9
    times = kick_times(freq)
    steps = np.full(times.size, 0.004)
    time, signal = kicked_sine(freq, times, steps, chirp=4e-4 / 90e-9)
    _, _, measured = vco_noise.kick_phase_steps(time, signal, times, settle_start=3.5e-9)
    assert measured == pytest.approx(steps, abs=1e-4)


def test_delay_is_negative_step():
    freq = 2.9e9
    times = kick_times(freq)
    steps = np.full(times.size, -0.005)
    time, signal = kicked_sine(freq, times, steps)
    _, _, measured = vco_noise.kick_phase_steps(time, signal, times, settle_start=3.5e-9)
    assert np.all(measured < 0)
    assert not measured == pytest.approx(2 * steps, rel=0.2)


def test_kicks_too_close_raise():
    freq = 3e9
    times = 3.5e-9 + np.arange(10) * 2 / freq
    time, signal = kicked_sine(freq, times, np.zeros(times.size))
    with pytest.raises(vco.MeasureError):
        vco_noise.kick_phase_steps(time, signal, times, settle_start=3.5e-9)


def test_garbled_waveform_raises():
    freq = 3e9
    times = kick_times(freq)
    time, signal = kicked_sine(freq, times, np.zeros(times.size))
    with pytest.raises(vco.MeasureError):
        vco_noise.kick_phase_steps(time, np.where(time > 20e-9, np.nan, signal), times)
    noisy = signal.copy()
    noisy[np.arange(5000, noisy.size, 37)] *= -1
    with pytest.raises(vco.MeasureError):
        vco_noise.kick_phase_steps(time, noisy, times)


def test_kick_order_is_permutation():
    for count in (20, 32, 50):
        order = vco_noise.kick_order(count)
        assert sorted(np.round(order * count).astype(int)) == list(range(count))
        assert np.abs(np.diff(order)).min() > 1 / count / 2


# ----------------------------------------------------------------------------
# ISF fit and phase noise levels
# ----------------------------------------------------------------------------
def test_fit_isf_sine():
    phases = (np.arange(32) + 0.3) / 32
    isf = vco_noise.fit_isf(phases, 3e11 * np.sin(2 * np.pi * phases))
    assert isf(0.25) == pytest.approx(3e11, rel=1e-6)
    assert isf(0.75) == pytest.approx(-3e11, rel=1e-6)
    assert isf(0.0) == pytest.approx(0, abs=1e3)


def test_fit_isf_needs_enough_kicks():
    with pytest.raises(vco.MeasureError):
        vco_noise.fit_isf(np.linspace(0, 1, 8, endpoint=False), np.ones(8))
    with pytest.raises(vco.MeasureError):
        vco_noise.fit_isf(np.linspace(0, 1, 32, endpoint=False), np.full(32, np.nan))


def test_lc_tank_matches_leeson():
    """Parallel LC with its loss resistor as the only source and a sinusoidal ISF
    gives kT R / A^2 (f0 / (Q df))^2."""
    f0, capacitance, resistance, amplitude, temperature = 3e9, 2.8e-12, 400.0, 0.45, 300.0
    quality = resistance * 2 * np.pi * f0 * capacitance
    phases = (np.arange(32) + 0.5) / 32
    isf = vco_noise.fit_isf(phases, np.cos(2 * np.pi * phases) / (capacitance * amplitude))
    theta = (np.arange(vco_noise.POINTS) + 0.5) / vco_noise.POINTS
    rate = np.mean(isf(theta) ** 2) * 4 * BOLTZMANN * temperature / resistance
    offsets = np.array([1e5, 1e6, 1e7])
    level = vco_noise.single_sideband(rate, offsets)
    expected = 10 * np.log10(BOLTZMANN * temperature * resistance / amplitude ** 2
                             * (f0 / (quality * offsets)) ** 2)
    assert level == pytest.approx(expected, abs=0.05)


def test_fm_sideband_known():
    kvco, density, offset = 100e6, 10e-9, 1e6
    level = vco_noise.fm_sideband(density ** 2, kvco, np.array([offset]))
    expected = 10 * np.log10((kvco * density) ** 2 / (2 * offset ** 2))
    assert level[0] == pytest.approx(expected, abs=0.01)
    assert vco_noise.fm_sideband(density ** 2, 2 * kvco, np.array([offset]))[0] \
        == pytest.approx(expected + 6.02, abs=0.01)


def test_single_sideband_rejects_negative():
    with pytest.raises(vco.MeasureError):
        vco_noise.single_sideband(-1.0, np.array([1e6]))
    with pytest.raises(vco.MeasureError):
        vco_noise.single_sideband(np.nan, np.array([1e6]))


def test_sum_db():
    assert vco_noise.sum_db([np.array([-110.0]), np.array([-110.0])])[0] == pytest.approx(-106.99, abs=0.01)


def test_signed_fraction():
    theta = (np.arange(32) + 0.5) / 32
    assert vco_noise.signed_fraction([np.full(32, 2.0)]) == pytest.approx(1.0)
    assert vco_noise.signed_fraction([np.sin(2 * np.pi * theta)]) < 1e-20
    half = vco_noise.signed_fraction([1 + np.sqrt(2) * np.sin(2 * np.pi * theta)])
    assert half == pytest.approx(0.5, rel=1e-6)
    both = [np.full(32, 2.0), np.sin(2 * np.pi * theta)]
    assert vco_noise.signed_fraction(both) == pytest.approx(0.5)
    assert vco_noise.signed_fraction(both[::-1]) == pytest.approx(0.5)
    with pytest.raises(vco.MeasureError):
        vco_noise.signed_fraction([np.zeros(32)])
    with pytest.raises(vco.MeasureError):
        vco_noise.signed_fraction([])


# ----------------------------------------------------------------------------
# ngspice noise tables
# ----------------------------------------------------------------------------
def test_noise_table_names_with_spaces():
    names, data = vco_noise.read_table(CASES / "vco_noise_table.dat", finite=False)
    assert names[0] == "frequency"
    assert "onoise_n.xvco.xrt.nr1_body 1/f noise" in names
    assert data.shape == (2, len(names))


def test_component_grouping():
    names, data = vco_noise.read_table(CASES / "vco_noise_table.dat", finite=False)
    columns = {name: data[:, column] for column, name in enumerate(names) if column > 0}
    parts = vco_noise.component_names(list(columns))
    assert "onoise_n.xvco.xmt.nsg13_lv_nmos" not in parts
    assert "onoise_n.xvco.xrt.nr1_body" not in parts
    assert "onoise_spectrum" not in parts
    flicker = vco_noise.group_power(columns, flicker=True)
    white = vco_noise.group_power(columns, flicker=False)
    assert flicker["tail"] == pytest.approx([4e-18, 1e-18])
    assert white["tail"] == pytest.approx([9e-18, 9e-18])
    assert flicker["vtune_feed"] == pytest.approx([1e-18, 0.25e-18])
    assert white["vtune_feed"] == pytest.approx([4e-18 + 1e-18, 5e-18])
    assert white["coil"] == pytest.approx([16e-18, 16e-18])
    assert "coil" not in flicker


def test_instance_and_kind():
    assert vco_noise.noise_instance("onoise_q.xvco.xq1.qnpn13g2_ib") == "xvco.xq1"
    assert vco_noise.noise_instance("onoise_r.xcoil.r1_thermal") == "xcoil"
    assert vco_noise.is_flicker("onoise_q.xvco.xq1.qnpn13g2_1overfbe")
    assert vco_noise.is_flicker("onoise_n.xvco.xrt.nr1_body 1/f noise")
    assert not vco_noise.is_flicker("onoise_n.xvco.xrt.nr1_body thermal noise")
    assert vco_noise.group_of("xvco.xq2") == "core_pair"
    assert vco_noise.group_of("xvco.xmv3") == "varactor"
    assert vco_noise.group_of("xvco.xrd1") == "varactor_bias"
    assert vco_noise.group_of("xsomething") == "other"


def test_missing_and_garbled_tables_raise(tmp_path):
    with pytest.raises(vco.SimulationError):
        vco_noise.read_table(tmp_path / "absent.dat")
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(vco.SimulationError):
        vco_noise.read_table(empty)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" frequency  onoise_spectrum\n 1e4 2e-9\n 1e5 nonsense\n")
    with pytest.raises(vco.SimulationError):
        vco_noise.read_table(garbled)
    short = tmp_path / "short.dat"
    short.write_text(" frequency  onoise_spectrum  onoise_r.xcoil.r1\n 1e4 2e-9\n")
    with pytest.raises(vco.SimulationError):
        vco_noise.read_table(short)


def test_printed_value_guards():
    log = "load_0 = 1.2e-12\nload_1 = 9.0e-13\nload_1 = 9.0e-13\nload_2 = nan\n"
    assert vco_noise.printed(log, "load_0", "case") == pytest.approx(1.2e-12)
    with pytest.raises(vco.SimulationError):
        vco_noise.printed(log, "load_1", "case")
    with pytest.raises(vco.SimulationError):
        vco_noise.printed(log, "load_2", "case")
    with pytest.raises(vco.SimulationError):
        vco_noise.printed(log, "load_3", "case")


def test_missing_ngspice_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcc=1.5\n")
    with pytest.raises((vco.SimulationError, OSError)):
        vco_noise.vtune_load(header, tmp_path / "cells.spice", tmp_path / "run", band=0)
