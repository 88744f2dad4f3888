# ============================================================================
# test_noise_plot.py   Tests of the phase noise table and plot
# ============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import noise_plot

CASES = Path(__file__).resolve().parent / "cases"
FLAT = CASES / "phase_noise_flat.csv"

# loaded by path, since the name model is the model package's
_spec = importlib.util.spec_from_file_location(
    "model_bench", Path(__file__).resolve().parents[1] / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)


def flat_jitter_ps(level_dbc, carrier_hz=3e9, f_low=10e3, f_high=30e6):
    return np.sqrt(2 * 10 ** (level_dbc / 10) * (f_high - f_low)) / (2 * np.pi * carrier_hz) * 1e12


def edited(tmp_path, line_number, text):
    lines = FLAT.read_text().splitlines()
    lines[line_number] = text
    path = tmp_path / "edited.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
def test_flat_table_labels():
    table = noise_plot.read_table(FLAT)
    assert table["corner"] == "tt"
    assert table["band"] == 8
    assert table["generator"] == "benches/model.py"
    assert table["carrier_hz"] == pytest.approx(3e9)
    assert list(table["by_source"]) == ["oscillator", "pump"]


def test_flat_table_jitter():
    """Three quarters and a quarter of -100 dBc/Hz, flat, at 3 GHz."""
    jitter = noise_plot.jitter_by_source(noise_plot.read_table(FLAT))
    assert jitter["total"] == pytest.approx(flat_jitter_ps(-100), rel=1e-3)
    assert jitter["total"] == pytest.approx(4.109, abs=0.002)
    assert jitter["oscillator"] == pytest.approx(flat_jitter_ps(-100) * np.sqrt(0.75), rel=1e-3)
    assert jitter["pump"] == pytest.approx(flat_jitter_ps(-100) * np.sqrt(0.25), rel=1e-3)


def test_bench_table_round_trip(tmp_path):
    f_hz = np.geomspace(1e4, 3e7, 41)
    by_source = {"oscillator": -90 - 20 * np.log10(f_hz / 1e4), "pump": np.full(f_hz.shape, -115.0)}
    level = 10 * np.log10(sum(10 ** (value / 10) for value in by_source.values()))
    path = tmp_path / model_bench.NOISE_TABLE
    model_bench.write_noise_table(path, f_hz, by_source, level, "slow", 2.97e9, 5)

    table = noise_plot.read_table(path)
    assert table["corner"] == "slow"
    assert table["band"] == 5
    assert table["carrier_hz"] == pytest.approx(2.97e9)
    assert np.allclose(table["f_hz"], f_hz, rtol=1e-6)
    for name in by_source:
        assert np.allclose(table["by_source"][name], by_source[name], atol=1e-4)
    assert np.allclose(table["total"], level, atol=1e-4)


def test_plot_is_small(tmp_path):
    image = tmp_path / "noise.png"
    assert noise_plot.main([str(FLAT), str(image), "--run", "test"]) == 0
    assert 10e3 < image.stat().st_size < 80e3


# ----------------------------------------------------------------------------
# Missing and garbled tables
# ----------------------------------------------------------------------------
def test_missing_table_fails(tmp_path):
    with pytest.raises(noise_plot.TableError, match="missing"):
        noise_plot.read_table(tmp_path / "phase_noise.csv")
    assert noise_plot.main([str(tmp_path / "phase_noise.csv"), str(tmp_path / "noise.png")]) == 1
    assert not (tmp_path / "noise.png").exists()


def test_garbled_table_fails():
    with pytest.raises(noise_plot.TableError, match="unreadable line"):
        noise_plot.read_table(CASES / "phase_noise_garbled.csv")


def test_empty_table_fails(tmp_path):
    path = tmp_path / "phase_noise.csv"
    path.write_text("")
    with pytest.raises(noise_plot.TableError, match="no table"):
        noise_plot.read_table(path)


def test_untitled_table_fails(tmp_path):
    path = edited(tmp_path, 0, "# phase noise")
    with pytest.raises(noise_plot.TableError, match="first line"):
        noise_plot.read_table(path)


def test_header_without_total_fails(tmp_path):
    path = edited(tmp_path, 1, "offset_hz,oscillator,pump,sum")
    with pytest.raises(noise_plot.TableError, match="header"):
        noise_plot.read_table(path)


def test_short_row_fails(tmp_path):
    path = edited(tmp_path, 3, "1.000000e+05,-101.2494,-100.0000")
    with pytest.raises(noise_plot.TableError, match="unreadable line"):
        noise_plot.read_table(path)


def test_total_off_the_sources_fails(tmp_path):
    path = edited(tmp_path, 4, "1.000000e+06,-101.2494,-106.0206,-97.0000")
    with pytest.raises(noise_plot.TableError, match="total differs"):
        noise_plot.read_table(path)


def test_falling_offsets_fail(tmp_path):
    path = edited(tmp_path, 4, "1.000000e+03,-101.2494,-106.0206,-100.0000")
    with pytest.raises(noise_plot.TableError, match="rise"):
        noise_plot.read_table(path)


def test_span_short_of_30_mhz_fails(tmp_path):
    path = tmp_path / "short.csv"
    path.write_text("\n".join(FLAT.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(noise_plot.TableError, match="miss 10 kHz to 30 MHz"):
        noise_plot.read_table(path)
