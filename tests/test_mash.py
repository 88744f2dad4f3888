# ============================================================================
# test_mash.py   Known answers of the modulator model and the mash bench
# ============================================================================
import importlib.util
import pathlib
import random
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
    assert np.array_equal(mash.modulator_output(mash.MODE_DITHERED, 65535, 300),
                          mash.dithered_sequence(65535, 16, 300))
    assert not np.any(mash.modulator_output(mash.MODE_DITHERED, 0, 100))


# ----------------------------------------------------------------------------
# Dithered mode
# ----------------------------------------------------------------------------

def test_dither_bits_by_hand():
    # seed 0x5D3A96: s0 is bit 0, then s(k+1) = bit(22 - k) ^ bit(17 - k) of
    # the seed, 1^0, 0^1, 1^0, 1^0, 1^1 for k = 0..4
    assert list(mash.dither_bits(6)) == [0, 1, 1, 1, 1, 0]
    assert list(mash.dither_bits(3, seed=1)) == [1, 0, 0]


def test_dithered_first_outputs_by_hand():
    # X = 5 at width 3: stages of modulus 16 take 10 + d, d = -1 +1 +1 +1 +1 -1
    #   n   S1 y1   S2 y2   S3 y3   y
    #   1    9  0    9  0    9  0   0
    #   2   20  1   13  0   22  1   2
    #   3   31  0   28  1   34  1   0
    #   4   42  1   38  1   40  0   0
    #   5   53  1   43  0   51  1   2
    #   6   62  0   57  1   60  0  -1
    assert list(mash.dithered_sequence(5, width=3, count=6)) == [0, 2, 0, 0, 2, -1]


def test_input_run_equals_stepped_conventional():
    for X in (1, 20967, 65535):
        y = mash.conventional_inputs(np.full(5000, X), 16)
        assert np.array_equal(y, mash.conventional_sequence(X, 16, 5000))


def test_odd_start_differs_and_keeps_mean():
    even = mash.conventional_inputs(np.full(1 << 16, 4096), 16)
    odd = mash.conventional_inputs(np.full(1 << 16, 4096), 16, initial=(1, 0, 0))
    assert not np.array_equal(even, odd)
    assert abs(int(odd.astype(np.int64).sum()) - 4096) <= 4


@pytest.mark.parametrize("inputs, initial", [([3, -1, 3], (0, 0, 0)), ([3, 16, 3], (0, 0, 0)),
                                             ([3, 3, 3], (0, 16, 0))])
def test_input_run_outside_range_raises(inputs, initial):
    with pytest.raises(ValueError):
        mash.conventional_inputs(inputs, 4, initial)


def test_dither_has_zero_mean():
    # a 0/1 dither on the same input would sit half an LSB above the word
    count = 1 << 20
    bits = mash.dither_bits(count)
    assert abs(float((2 * bits - 1).mean())) < 0.005
    for X in (1, 65535, 32768):
        y = mash.dithered_sequence(X, 16, count).astype(np.int64)
        assert abs(y.mean() * 65536 - X) <= 1 / 16
    biased = mash.conventional_inputs(2 * 32768 + 2 * bits, 17).astype(np.int64)
    assert biased.mean() * 65536 - 32768 == pytest.approx(0.5, abs=1 / 16)


def test_dither_reproducible_and_restarted():
    first = mash.dithered_sequence(13107, 16, 4000)
    assert np.array_equal(first, mash.dithered_sequence(13107, 16, 4000))
    assert not np.array_equal(first, mash.conventional_sequence(13107, 16, 4000))
    # a change of mode at edge 3000 starts the same dither again
    ratios, _ = mash.register_trace([(1, 23, 13107)] * 2999 + [(2, 23, 13107)] * 3001)
    assert np.array_equal(ratios[3000:], mash.register_words(23, 13107, 3001, 2)[1:])

    # a change of n_int lets it run on
    ratios, _ = mash.register_trace([(2, 23, 13107)] * 2999 + [(2, 24, 13107)] * 3001)
    assert not np.array_equal(ratios[3000:3100], mash.register_words(24, 13107, 3001, 2)[1:101])


def test_dithered_word_change_keeps_the_dither_running():
    ratios, _ = mash.register_trace([(2, 23, 13107)] * 3000 + [(2, 23, 52429)] * 60000)
    fresh = mash.register_words(23, 52429, 60000, 2)
    assert not np.array_equal(ratios[3000:3100], fresh[1:101])
    assert abs(ratios[3010:].mean() - (23 + 52429 / 65536)) < 3e-4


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


# ----------------------------------------------------------------------------
# Register-level model with a word at every edge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mode, X", [(mash.MODE_HK, 13104), (mash.MODE_HK, 65535),
                                     (mash.MODE_CONVENTIONAL, 20967), (mash.MODE_INTEGER, 13104),
                                     (mash.MODE_DITHERED, 7), (mash.MODE_DITHERED, 65535),
                                     (mash.MODE_DITHERED, 0), (mash.MODE_HK, 0)])
def test_trace_of_constant_word_equals_register_words(mode, X):
    ratios, _ = mash.register_trace([(mode, 23, X)] * 3000)
    assert np.array_equal(ratios, mash.register_words(23, X, 3000, mode))


def test_word_change_is_taken_without_restart():
    # the ratio after the change is not a fresh start, and its mean follows
    # the new word to within a few parts in 10^4
    first, second = 13104, 52428
    ratios, _ = mash.register_trace([(0, 23, first)] * 5000 + [(0, 23, second)] * 60000)
    fresh = mash.register_words(23, second, 60000)
    assert not np.array_equal(ratios[5000:5100], fresh[1:101])
    assert 16 not in ratios[1:]
    assert abs(ratios[5010:].mean() - (23 + second / 65521)) < 3e-4
    assert abs(ratios[5010:].mean() - (23 + first / 65521)) > 0.1


def test_int_change_is_taken_without_restart():
    # the stages run on and only the integer part of the ratio moves
    k = 4000
    steady, _ = mash.register_trace([(0, 23, 13104)] * (k + 600))
    ratios, _ = mash.register_trace([(0, 23, 13104)] * (k - 1) + [(0, 24, 13104)] * 601)
    assert np.array_equal(ratios[:k], steady[:k])
    assert np.array_equal(ratios[k:], steady[k:] + 1)


@pytest.mark.parametrize("change", [(1, 24), (1, 23), (2, 23), (3, 23)])
def test_restart_holds_n_int_and_clears_stages(change):
    # edge k restarts like the first edge after reset, but the ratio runs on
    mode, n_int = change
    k = 4000
    ratios, _ = mash.register_trace([(0, 23, 13104)] * (k - 1) + [(mode, n_int, 13104)] * 600)
    fresh = mash.register_words(n_int, 13104, 600, mode)
    assert np.array_equal(ratios[k:], fresh[1:])
    assert ratios[k - 1] in range(20, 28)
    assert 16 not in ratios[1:]


def frozen_registers(zero_clear):
    # random words until stage 1 is about to hold one of its top a1 states
    generator = np.random.default_rng(5)
    registers = mash.Registers(mash.HK16, zero_clear)
    registers.step(0, 23, 1)
    while not 65521 <= bench.stage1_next(registers) < 65536:
        registers.step(0, 23, int(generator.integers(1 << 16)))
    return registers


def test_zero_word_clears_stages_on_next_edge():
    registers = frozen_registers(zero_clear=True)
    registers.step(0, 23, 0)
    assert 65521 <= registers.v[0] < 65536
    registers.step(0, 23, 0)
    assert registers.v == [0, 0, 0]
    ratios = [registers.step(0, 23, 0) for _ in range(10)]
    assert ratios == [23] * 10


def test_zero_word_without_clear_freezes_stage_one():
    registers = frozen_registers(zero_clear=False)
    # stage 2 then grows by v1 + a2 - M every edge
    registers.step(0, 23, 0)
    frozen = registers.v[0]
    for _ in range(100):
        registers.step(0, 23, 0)
    stage2 = registers.v[1]
    for _ in range(200):
        registers.step(0, 23, 0)
    assert registers.v[0] == frozen
    assert registers.v[1] - stage2 == 200 * (frozen + 17 - 65536)


@pytest.mark.parametrize("mode", [mash.MODE_HK, mash.MODE_CONVENTIONAL, mash.MODE_DITHERED])
def test_zero_word_holds_n_int_in_every_mode(mode):
    # the zero is taken at edge 1001 and clears the stages at edge 1002
    inputs = [(mode, 23, 12345)] * 1000 + [(mode, 23, 0)] * 3000
    ratios, _ = mash.register_trace(inputs)
    assert ratios[1001] != 23 or mode == mash.MODE_HK
    assert np.all(ratios[1002:] == 23)
    assert len(set(ratios[900:1000])) > 2


@pytest.mark.parametrize("mode", [mash.MODE_CONVENTIONAL, mash.MODE_DITHERED])
def test_zero_word_without_clear_keeps_the_stages_running(mode):
    # the modes 1 and 2 of the model before the zero clear covered them
    inputs = [(mode, 23, 12345)] * 1000 + [(mode, 23, 0)] * 20000
    ratios, _ = mash.register_trace(inputs, zero_clear=False)
    tail = ratios[-10000:]
    assert tail.min() <= 21 and tail.max() >= 26
    assert np.mean(np.diff(tail) != 0) > 0.5


def test_zero_word_restarts_the_dither():
    # a word after a run of zero starts as it does from reset
    word = 52429
    ratios, _ = mash.register_trace([(2, 23, 13107)] * 3000 + [(2, 23, 0)] * 5
                                    + [(2, 23, word)] * 3000)
    fresh = mash.register_words(23, word, 3000, 2)
    assert np.array_equal(ratios[3006:], fresh[1:])
    assert not np.all(ratios[3006:] == 23)


def test_ratios_off_known(tmp_path):
    path = write_words(tmp_path / "words.txt", [25, 22, 23, 23, 24, 23])
    assert bench.ratios_off(23, path, 6, 3) == 1
    assert bench.ratios_off(23, path, 6, 1) == 3
    assert bench.ratios_off(23, path, 6, 6) == 0
    assert bench.ratios_off(24, path, 6, 3) == 3


def test_ratios_off_reads_the_program_bits(tmp_path):
    path = write_words(tmp_path / "words.txt", [23, 23, 23], [7, 6, 7])
    assert bench.ratios_off(23, path, 3, 1) == 1


def test_ratios_off_both_orders(tmp_path):
    held = write_words(tmp_path / "held.txt", [26, 24, 24, 24, 23])
    wander = write_words(tmp_path / "wander.txt", [24, 26, 24, 22, 24])
    assert bench.ratios_off(24, held, 5, 2) == 1
    assert bench.ratios_off(24, wander, 5, 2) == 2


@pytest.mark.parametrize("count, first", [(4, 1), (3, 0), (3, 4)])
def test_ratios_off_short_file_or_edge_outside_raises(tmp_path, count, first):
    path = write_words(tmp_path / "words.txt", [23, 23, 23])
    with pytest.raises(bench.BenchError):
        bench.ratios_off(23, path, count, first)


def test_ratios_off_missing_or_garbled_raises(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.ratios_off(23, tmp_path / "absent.txt", 3, 1)
    path = tmp_path / "garbled.txt"
    path.write_text("23 7\n2x 7\n23 7\n")
    with pytest.raises(bench.BenchError):
        bench.ratios_off(23, path, 3, 1)


def test_zero_hold_case():
    inputs = bench.zero_hold(mash.MODE_DITHERED)
    assert inputs[bench.HOLD_LEAD - 1] == (mash.MODE_DITHERED, bench.N_INT, bench.HOLD_WORD)
    assert inputs[bench.HOLD_LEAD] == (mash.MODE_DITHERED, bench.N_INT, 0)
    assert len(inputs) == bench.HOLD_LEAD + bench.HOLD_EDGES
    assert set(bench.HOLD_MODES) == {0, 1, 2, 3}


def test_state_max_by_hand():
    # X = 7 on the M = 16 table above, stage i one edge behind stage i - 1:
    # v1 = 7 14 21 15 22, v2 = 0 7 21 15 30, v3 = 0 0 7 12 27 over edges 2..6
    _, state_max = mash.register_trace([(0, 23, 7)] * 6, HK4)
    assert state_max == [22, 30, 27]
    assert bench.state_max_pct([[(0, 23, 7)] * 6], HK4) == pytest.approx(100 * 30 / 128)


def test_state_max_catches_a_frozen_stage():
    generator = random.Random(bench.SEED)
    fixed = bench.zero_changes(generator)
    generator = random.Random(bench.SEED)
    unfixed = bench.zero_changes(generator, zero_clear=False)
    assert bench.state_max_pct([fixed]) < 26
    assert bench.state_max_pct([unfixed], zero_clear=False) > 100


def test_dithered_changes_restart_and_hold_zero():
    inputs = bench.dithered_changes(random.Random(bench.DITHER_SEED))
    modes = {mode for mode, _, _ in inputs}
    assert mash.MODE_DITHERED in modes and len(modes) >= 3
    assert (mash.MODE_DITHERED, bench.N_INT, 0) in inputs
    assert len(inputs) >= 2 * bench.DITHER_EDGES


def test_dithered_mean_error_catches_a_wrong_word():
    assert bench.dithered_mean_error([1, 65535], count=1 << 20) <= 1 / 16
    assert bench.dithered_mean_error([32768], count=1 << 16) <= 4


def test_stimulus_file_round_trip(tmp_path):
    path = tmp_path / "stimulus.txt"
    bench.write_stimulus(path, [(0, 23, 13104), (3, 19, 0)])
    assert path.read_text() == "0 23 13104\n3 19 0\n"
