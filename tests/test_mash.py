# ============================================================================
# test_mash.py   Known answers of the modulator model and the mash bench
# ============================================================================
import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import mash  # noqa: E402

_spec = importlib.util.spec_from_file_location("mash_bench", ROOT / "benches" / "mash.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

# M = 16 with moduli 13, 11 and 7, and M = 32 with the primes 31, 29 and 23
HK4 = mash.Mash(4, (3, 5, 9))
HK5 = mash.Mash(5, (1, 3, 9))


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def test_hk_first_outputs_by_hand():
    # X = 7, M = 16, a = 3, 5, 9, stepped by hand from reset:
    #   n  v1  y1 e1   v2  y2 e2   v3  y3 e3   y
    #   1   7  0   7    7  0   7    7  0   7   0
    #   2  14  0  14   21  1   5   12  0  12   1
    #   3  21  1   5   15  0  15   27  1  11   1
    #   4  15  0  15   30  1  14   34  1  18   0
    #   5  22  1   6   25  1   9   36  1  20   1
    assert list(mash.sequence(7, HK4, 5)) == [0, 1, 1, 0, 1]


def test_conventional_first_outputs_by_hand():
    # X = 5, M = 16: y3 first overflows at n = 2, y2 at n = 3 and y1 at n = 4
    assert list(mash.conventional_sequence(5, width=4, count=5)) == [0, 1, 0, 0, 0]


@pytest.mark.parametrize("X", [1, 10, 30])
def test_mean_output_over_period(X):
    period, transient = mash.output_period(X, HK5)
    y = mash.sequence(X, HK5, transient + period)[transient:]
    assert int(y.astype(np.int64).sum()) * 31 == period * X


def test_hk_period_is_product_of_moduli():
    assert mash.output_period(1, HK5).period == 31 * 29 * 23


def test_conventional_periods():
    assert mash.output_period(1, mash.Mash(4, (0, 0, 0))).period == 32
    assert mash.output_period(8, mash.Mash(4, (0, 0, 0))).period == 4


def test_output_range():
    lowest, highest = 0, 0
    for X in (1, 20967, 32760, 65520):
        y = mash.sequence(X, mash.HK16, 20000)
        lowest, highest = min(lowest, y.min()), max(highest, y.max())
    assert (lowest, highest) == (-3, 4)


def test_register_words_latency():
    y = mash.sequence(13104, mash.HK16, 8)
    assert list(y) == [0, 0, 1, 0, 0, 1, -2, 2]
    words = mash.register_words(23, 13104, 12)
    assert list(words) == [16, 23, 23, 23, 23, 23, 24, 23, 23, 24, 21, 25]
    assert list(words[mash.LATENCY:]) == list(23 + y)


def test_modes():
    top = mash.modulator_output(mash.MODE_HK, 65535, 3000)
    assert np.array_equal(top, mash.sequence(65520, mash.HK16, 3000))
    assert not np.any(mash.modulator_output(mash.MODE_INTEGER, 13104, 100))
    assert np.array_equal(mash.modulator_output(mash.MODE_CONVENTIONAL, 65535, 300),
                          mash.conventional_sequence(65535, 16, 300))
    assert list(mash.divider_ratios(23, 13104, 8)) == [23, 23, 24, 23, 23, 24, 21, 25]


def test_word_above_limit_raises():
    with pytest.raises(ValueError):
        mash.sequence(65521, mash.HK16, 10)


def test_state_overflow_raises():
    with pytest.raises(OverflowError):
        mash.sequence(1, mash.Mash(3, (3, 5, 7)), 100)


def test_period_search_is_bounded():
    with pytest.raises(RuntimeError):
        mash.output_period(1, HK5, max_steps=1000)


# ----------------------------------------------------------------------------
# Mismatch counter
# ----------------------------------------------------------------------------

def write_words(path, ratios, programs=None):
    if programs is None:
        programs = [ratio % 16 for ratio in ratios]
    path.write_text("".join(f"{ratio} {program}\n" for ratio, program in zip(ratios, programs)))
    return path


def test_mismatch_count_known(tmp_path):
    expected = [16, 23, 23, 24, 21, 25]
    programs = [0, 7, 7, 8, 6, 9]
    path = write_words(tmp_path / "words.txt", [16, 23, 22, 24, 21, 25], programs)
    assert bench.count_mismatches(expected, path) == 2


def test_mismatch_count_both_orders(tmp_path):
    first = [23, 24, 23, 22, 25, 23]
    second = [23, 23, 23, 22, 24, 27]
    path_first = write_words(tmp_path / "first.txt", first)
    path_second = write_words(tmp_path / "second.txt", second)
    assert bench.count_mismatches(first, path_second) == 3
    assert bench.count_mismatches(second, path_first) == 3
    assert bench.count_mismatches(first, path_first) == 0


def test_missing_file_raises(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.count_mismatches([16, 23], tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["16 0\nx 7\n", "16 0\n23\n", "16 0\n", "16 0\n23 7\n24 8\n", ""])
def test_garbled_or_short_file_raises(tmp_path, text):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.count_mismatches([16, 23], path)
