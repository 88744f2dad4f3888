# ============================================================================
# test_mash_compare.py   Known answers of the modulator comparison
# ============================================================================
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import filter as lpf  # noqa: E402
from model import loop, mash, noise, spurs  # noqa: E402

_spec = importlib.util.spec_from_file_location("mash_compare", ROOT / "benches" / "mash_compare.py")
compare = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(compare)

LEADS = np.arange(0.2, 2.01, 0.2) * 1e-9


def test_own_words_keep_the_distance_to_an_integer():
    words = (1, 255, 32760, 32761, 65504, 65519, 65520)
    assert compare.own_words(words, 65536) == (1, 255, 32760, 32776, 65519, 65534, 65535)
    assert compare.own_words(words, spurs.MODULUS) == words


def test_variant_ratios():
    count = 1 << 17
    for name in ("conventional", "dithered", "odd_start"):
        ratios = compare.VARIANTS[name].ratios(23, 1, count)
        assert abs(ratios.mean() - (23 + 1 / 65536)) < 4 / count
    assert np.array_equal(compare.VARIANTS["conventional"].ratios(23, 20967, 3000),
                          mash.divider_ratios(23, 20967, 3000, mash.MODE_CONVENTIONAL))
    assert not np.array_equal(compare.VARIANTS["odd_start"].ratios(23, 4096, 3000),
                              compare.VARIANTS["conventional"].ratios(23, 4096, 3000))
    assert np.array_equal(compare.VARIANTS["hk"].ratios(23, 13104, 8),
                          [23, 23, 24, 23, 23, 24, 21, 25])


@pytest.fixture(scope="module")
def figures():
    p = loop.LoopParams(120e-6, 140e6, 23.76, lpf.LPF)
    curve = spurs.PumpCurve(LEADS, 118e-6 * (LEADS - 1e-9))
    return compare.compare(p, curve, 23.76 * loop.F_REF, {"reference": noise.Reference(-150.0)},
                           words=(1, 65520))


def test_hk_line_one_lsb_from_an_integer(figures):
    values, rows = figures
    hk = [row for row in rows if row[0] == "hk"]
    assert all(row[5] for row in hk)
    assert all(row[4] == pytest.approx(loop.F_REF / spurs.MODULUS, abs=1.0) for row in hk)
    assert values["hk_line_words"] == 2
    assert values["hk_frac_spur_dbc"] == max(row[3] for row in hk) == values["hk_worst_line_dbc"]


def test_dither_removes_the_lines_and_raises_the_in_band_noise(figures):
    values, rows = figures
    assert [row[2] for row in rows if row[0] == "dithered"] == [1, 65535]
    assert values["dithered_line_words"] == 0 and "dithered_worst_line_dbc" not in values
    assert values["conventional_line_words"] == 2
    # the dither's white frequency error, 2^-17 rms, gives about -121 dBc/Hz at 100 kHz
    assert values["dithered_modulator_100khz_dbc"] == pytest.approx(-121, abs=2)
    assert values["conventional_modulator_100khz_dbc"] < values["dithered_modulator_100khz_dbc"] - 30
    assert values["dithered_jitter_ps"] > values["conventional_jitter_ps"]


def test_spur_table_round_trip(tmp_path, figures):
    _, rows = figures
    path = tmp_path / "compare.csv"
    compare.write_rows(path, rows)
    table = compare.read_rows(path)
    assert set(table) == set(compare.VARIANTS)
    assert table["hk"][0][:2] == (0, 1) and table["hk"][0][3]


@pytest.mark.parametrize("text", ["", "variant,word\nhk,1\n"])
def test_missing_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "compare.csv"
    if text:
        path.write_text(text)
    with pytest.raises(ValueError):
        compare.read_rows(path)


def spectrum_of(lobe_dbc):
    return spurs.Spectrum(np.arange(lobe_dbc.size) * 1e3, lobe_dbc, lobe_dbc - 10, [])


def test_line_judged_against_its_neighbours():
    level = np.full(200, -100.0)
    level[50] = -80.0
    assert compare.stands_locally(spectrum_of(level), spurs.Line(50e3, -80.0))
    level[50] = -95.0
    assert not compare.stands_locally(spectrum_of(level), spurs.Line(50e3, -95.0))

    # a bump on noise falling 20 dB a decade is no line
    k = np.arange(1, 201)
    slope = -40 - 20 * np.log10(k)
    slope = np.concatenate(([slope[0]], slope))[:200]
    assert not compare.stands_locally(spectrum_of(slope), spurs.Line(10e3, slope[10] + 1))
    with pytest.raises(ValueError):
        compare.stands_locally(spectrum_of(np.full(8, -100.0)), spurs.Line(3e3, -80.0))
