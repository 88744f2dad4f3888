# ============================================================================
# test_ssc.py   Spread-spectrum model against ssc_profile.sv
# ============================================================================
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ssc  # noqa: E402

RTL = [ROOT / "tb" / "ssc_tb.sv", ROOT / "rtl" / "ssc_profile.sv"]
M   = ssc.MODULUS


# ----------------------------------------------------------------------------
# Icarus run of ssc_profile alone
# ----------------------------------------------------------------------------

def read_words(path, count):
    """mode, n_int and frac after each edge, exactly count lines."""
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) != count:
        raise ValueError(f"{path} holds {len(lines)} words, {count} expected")
    words = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 3 or not all(field.isdigit() for field in fields):
            raise ValueError(f"{path} line {number} is not three numbers: {line!r}")
        words.append(tuple(int(field) for field in fields))
    return words


def rtl_words(folder, n_int, frac, depth, period, count):
    quotient, remainder = ssc.quotient_remainder(ssc.span(ssc.whole_word(n_int, frac), depth), period)
    subprocess.run(["iverilog", "-g2012", "-s", "ssc_tb", "-o", "ssc_tb", *map(str, RTL)],
                   cwd=folder, check=True, capture_output=True)
    subprocess.run(["vvp", "-n", "ssc_tb", f"+cycles={count}", "+out=words.txt", f"+n_int={n_int}",
                    f"+frac={frac}", f"+period={period}", f"+quotient={quotient}",
                    f"+remainder={remainder}"], cwd=folder, check=True, capture_output=True)
    return read_words(folder / "words.txt", count)


@pytest.mark.parametrize("n_int, frac, depth, period", [(24, 0, 5, 2000), (23, 30000, 2, 1894),
                                                        (24, 3100, 3, 2083)])
def test_profile_words_equal_rtl(tmp_path, n_int, frac, depth, period):
    count = 2 * period + 50
    assert rtl_words(tmp_path, n_int, frac, depth, period, count) == \
        ssc.profile_words(n_int, frac, depth, period, count)


def test_garbled_or_short_dump_fails(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("0 24 0\n0 24 x\n")
    with pytest.raises(ValueError, match="line 2"):
        read_words(path, 2)
    with pytest.raises(ValueError, match="holds 2 words"):
        read_words(path, 3)


# ----------------------------------------------------------------------------
# Profile
# ----------------------------------------------------------------------------

def test_span_of_3ghz():
    # 24 x 65521 x 8389 / 2^23 = 1572.6, so S = 5 x 1572 against 7862.5 exact
    assert ssc.span(24 * M, 1) == 1572
    assert ssc.span(24 * M, 5) == 7860
    assert ssc.centre_word(24 * M, 5) == 24 * M - 3930


def test_span_within_depth_lsb():
    # 8389 / 2^23 is 4.7e-5 above 1/1000, so S lies at most 0.09 depth above
    words = np.arange(23 * M, 27 * M + M, 97)
    for depth in ssc.DEPTHS:
        error = np.array([ssc.span(int(w), depth) for w in words]) - words * depth / 1000
        assert error.max() <= 0.09 * depth and error.min() > -depth


def test_triangle_reaches_span_and_returns():
    # the first edge registers the first step, the offset follows one edge later
    S, P = 7860, 2000
    values = np.array(ssc.offsets(S, P, 4 * P + 1))
    steps = np.diff(values[:P + 1])
    assert values[0] == 0 and values[P] == S and values.max() == S
    assert values[2 * P] == 0 and values.min() == 0
    assert set(steps) == {3, 4} and np.count_nonzero(steps == 4) == S % P
    assert np.array_equal(values[:2 * P], values[2 * P:4 * P])
    assert values[:2 * P].sum() * 2 == S * 2 * P


def test_words_cross_the_integer_with_n_int_three_edges_late():
    words = ssc.profile_words(24, 0, 5, 2000, 2000)
    whole = [n * M + f for _, n, f in words]
    assert words[:2] == [(0, 24, 1), (0, 24, 1)] and words[2] == (0, 24, 65518)
    assert words[5] == (0, 23, 65506)
    assert min(n for _, n, _ in words) == 23
    assert whole[10] - whole[11] in (3, 4)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_floor_limits_are_the_smallest_safe_words():
    words = np.arange(23 * M, 27 * M + M)
    for depth, limit in zip(ssc.DEPTHS, ssc.FLOOR_LIMITS):
        low = words - depth * ((words * ssc.SPAN_SCALE) >> ssc.SPAN_SHIFT)
        assert np.all(low[words >= limit] >= ssc.FLOOR_WORD)
        assert low[words == limit - 1][0] < ssc.FLOOR_WORD
    assert ssc.FLOOR_WORD == int(np.ceil(23.2 * M))


@pytest.mark.parametrize("fields, reason", [
    ((1, 3, 2000, 24 * M), "mode"),
    ((0, 0, 2000, 24 * M), "depth"),
    ((0, 6, 2000, 24 * M), "depth"),
    ((0, 3, 1893, 24 * M), "period"),
    ((0, 3, 2084, 24 * M), "period"),
    ((0, 1, 2000, 1521608), "floor"),
    ((0, 1, 1894, 1521609), None),
    ((0, 5, 2083, 27 * M + 65520), None),
])
def test_write_refusal(fields, reason):
    assert ssc.write_refusal(*fields) == reason


def test_band_offset_from_residual():
    # one count over 256 cycles is 4095 LSB, over 512 half of it
    assert ssc.band_offset(256, 8, 0) == 4095
    assert ssc.band_offset(256, 9, 0) == 2047
    assert ssc.band_offset(-256, 9, 0) == -2048
    assert ssc.band_offset(0, 8, 3930) == -3930


def test_headroom_down_and_up():
    S = 7860
    assert ssc.headroom_holds(ssc.HEADROOM_DOWN - S, S)
    assert not ssc.headroom_holds(ssc.HEADROOM_DOWN - S + 1, S)
    assert ssc.headroom_holds(-ssc.HEADROOM_UP, S)
    assert not ssc.headroom_holds(-ssc.HEADROOM_UP - 1, S)
    # the same word, band above it by 2.4 counts, holds 0.1 % and not 0.5 %
    assert ssc.headroom_holds(2 * 4095, 1572) and not ssc.headroom_holds(2 * 4095, 7860)


def test_headroom_in_counts_about_the_centre():
    # a band 1 count above the centre with a half depth of 1 count holds
    # down (2 of 2.60) and up (0 of 2.43), 1.7 counts above does not
    assert ssc.headroom_counts(1.0, 1.0)
    assert not ssc.headroom_counts(1.7, 1.0)
    assert not ssc.headroom_counts(-1.5, 1.0)
    count = ssc.COUNT_HZ / ssc.LSB_HZ
    for residual, half in ((1.0, 1.0), (1.55, 1.0), (-1.4, 1.0), (-1.45, 1.0)):
        offset = round(residual * count - half * count)
        assert ssc.headroom_counts(residual, half) == ssc.headroom_holds(offset, round(2 * half * count))
