# ============================================================================
# test_loop_measure.py   Known answers of the loop measurements
# ============================================================================
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop_measure as measure  # noqa: E402

F_REF = 125e6
RATIO = 23 + 49796 / 65521
F_TARGET = F_REF * RATIO


def mash_like_ratios(count, seed=7):
    """Integer ratios 20 to 28 whose running sum stays within 3 cycles of count x RATIO."""
    generator = np.random.default_rng(seed)
    ratios, total = [], 0.0
    for k in range(count):
        wanted = (k + 1) * RATIO - total + generator.uniform(-2.5, 2.5)
        ratio = int(np.clip(round(wanted), 20, 28))
        ratios.append(ratio)
        total += ratio
    return np.array(ratios)


def loop_edges(error_ppm, count=400, lead=1e-9):
    """Reference and divider edges of an oscillator error_ppm off the target."""
    ratios = mash_like_ratios(count)
    f_osc = F_TARGET * (1 + error_ppm * 1e-6)
    div = 20e-9 + np.concatenate(([0], np.cumsum(ratios[:-1]))) / f_osc
    ref = 20e-9 - lead + np.arange(-3, count + 3) / F_REF
    return ref, div, ratios


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_edges_of_a_triangle_rising_and_falling():
    time = np.arange(0, 40.01e-9, 0.7e-9)
    phase = (time / 10e-9) % 1
    value = 1.2 * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)
    rising = measure.edge_times(time, value, 0.3, rising=True)
    falling = measure.edge_times(time, value, 0.3, rising=False)
    # linear between samples except at a corner, so these hold to 1 fs where no corner is crossed
    assert rising[1:] == pytest.approx(1.25e-9 + np.arange(1, 4) * 10e-9, abs=1e-15)
    assert falling == pytest.approx(8.75e-9 + np.arange(4) * 10e-9, abs=0.2e-9)
    assert rising.size == 4 and falling.size == 4


def test_edges_reject_bad_waveforms():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.edge_times(time, np.zeros(10), 0.6)
    with pytest.raises(measure.MeasureError):
        measure.edge_times(time[::-1], np.zeros(11), 0.6)
    with pytest.raises(measure.MeasureError):
        measure.edge_times(time, np.full(11, np.nan), 0.6)


def test_words_are_given_to_the_edge_that_clocked_them():
    edges = np.array([10e-9, 18e-9, 26e-9, 34e-9])
    word_times = np.array([2e-9, 10.5e-9, 17.95e-9, 34.4e-9])
    words = np.array([20, 24, 23, 25])
    assert list(measure.ratios_for_edges(edges, word_times, words, latency=0)) == [24, 23, -1, 25]
    assert list(measure.ratios_for_edges(edges, word_times, words)) == [-1, 24, 23, -1]
    late = measure.ratios_for_edges(edges, word_times + 4e-9, words, latency=0)
    assert list(late) == [-1, -1, -1, -1]
    with pytest.raises(measure.MeasureError):
        measure.ratios_for_edges(edges, np.array([10.2e-9, 10.4e-9]), np.array([24, 23]))


# ----------------------------------------------------------------------------
# Frequency error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error_ppm", [10.0, -25.0, 3.0])
def test_frequency_error_known_answer(error_ppm):
    ref, div, ratios = loop_edges(error_ppm)
    measured = measure.frequency_error_ppm(ref, div, ratios, F_TARGET, F_REF, 0.5e-6, 3e-6)
    assert measured == pytest.approx(error_ppm, abs=0.05)


def test_frequency_error_needs_the_quantization_correction():
    ref, div, ratios = loop_edges(0.0)
    assert abs(measure.frequency_error_ppm(ref, div, ratios, F_TARGET, F_REF, 0.5e-6, 3e-6)) < 0.01
    shuffled = np.random.default_rng(3).permutation(ratios)
    wrong = abs(measure.frequency_error_ppm(ref, div, shuffled, F_TARGET, F_REF, 0.5e-6, 3e-6))
    assert wrong > 10


def test_frequency_error_sees_a_cycle_slip():
    ref, div, ratios = loop_edges(0.0)
    div[200:] += 1 / F_REF
    assert abs(measure.frequency_error_ppm(ref, div, ratios, F_TARGET, F_REF, 0.5e-6, 3e-6)) > 100


def test_frequency_error_rejects_missing_inputs():
    ref, div, ratios = loop_edges(0.0)
    holes = ratios.copy()
    holes[150] = -1
    with pytest.raises(measure.MeasureError):
        measure.frequency_error_ppm(ref, div, holes, F_TARGET, F_REF, 0.5e-6, 3e-6)
    with pytest.raises(measure.MeasureError):
        measure.frequency_error_ppm(ref, div, ratios[:-1], F_TARGET, F_REF, 0.5e-6, 3e-6)
    with pytest.raises(measure.MeasureError):
        measure.frequency_error_ppm(ref, div, ratios, F_TARGET, F_REF, 10e-6, 11e-6)
    with pytest.raises(measure.MeasureError):
        measure.frequency_error_ppm(ref[:100], div, ratios, F_TARGET, F_REF, 0.5e-6, 3e-6)


def test_lead_and_settling():
    ref = np.arange(400) / F_REF
    div = ref[5:300] + 1.2e-9 + 0.3e-9 * np.sin(np.arange(295))
    assert measure.mean_lead(ref, div, 0.1e-6, 2e-6) == pytest.approx(1.2e-9, abs=10e-12)
    assert measure.mean_lead(ref, div - 2.4e-9, 0.1e-6, 2e-6) == pytest.approx(-1.2e-9, abs=10e-12)

    time = np.linspace(0, 10e-6, 2001)
    error = 1e-9 * (1 - np.exp(-time / 1e-6))
    settle = measure.settle_time(time, error, 10e-6, 20e-12)
    assert settle == pytest.approx(1e-6 * math.log(50), abs=10e-9)
    noisy = error + 30e-12 * np.where(np.arange(time.size) % 2, 1, -1)
    assert measure.settle_time(time, noisy, 10e-6, 20e-12, average=4) == pytest.approx(
        1e-6 * math.log(50), abs=30e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time * 1e-3, 10e-6, 20e-12)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time[:20], error[:20], 10e-6, 20e-12, average=4)


def decaying_error(tau, amplitude=-120e-12, level=1.7e-9, span=5.7e-6):
    """Reference times and an error with a slow tail, a faster ringing mode and
    alternating 4 ps of detector noise."""
    time = 18e-9 + np.arange(0, span, 8e-9)
    offset = time - time[0]
    error = (level + amplitude * np.exp(-offset / tau)
             + 400e-12 * np.exp(-offset / 0.15e-6) * np.cos(2 * np.pi * offset / 0.6e-6)
             + 4e-12 * np.where(np.arange(time.size) % 2, 1, -1))
    return time, error


@pytest.mark.parametrize("tau", [0.76e-6, 0.99e-6, 1.26e-6])
def test_tail_fit_known_answer(tau):
    time, error = decaying_error(tau)
    found, amplitude, level = measure.tail_fit(time, error, time[0] + 1e-6)
    assert found == pytest.approx(tau, rel=0.03)
    assert amplitude == pytest.approx(-120e-12 * math.exp(-1e-6 / tau), rel=0.05)
    assert level == pytest.approx(1.7e-9, abs=1e-12)


def test_tail_fit_tells_twice_the_time_constant_and_either_sign():
    time, error = decaying_error(2e-6, amplitude=+120e-12)
    found, amplitude, _ = measure.tail_fit(time, error, time[0] + 1e-6)
    assert found == pytest.approx(2e-6, rel=0.05)
    assert amplitude > 0


def test_tail_fit_rejects_no_decay_and_garbled_input():
    time, error = decaying_error(1e-6)
    with pytest.raises(measure.MeasureError, match="no decay"):
        measure.tail_fit(time, np.full(time.size, 1.7e-9) + 1e-15 * np.arange(time.size), time[0] + 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.tail_fit(time[:100], error[:100], time[0] + 0.6e-6)
    with pytest.raises(measure.MeasureError):
        measure.tail_fit(time, np.where(time > 3e-6, np.nan, error), time[0] + 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.tail_fit(time, error[:-1], time[0] + 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.tail_fit(time[::-1], error, time[0] + 1e-6)


# ----------------------------------------------------------------------------
# Divider counts
# ----------------------------------------------------------------------------

def test_count_errors_known_answer():
    ratios = mash_like_ratios(12)
    osc = np.arange(400) / 2.97e9
    div = osc[np.concatenate(([5], 5 + np.cumsum(ratios[:-1])))] + 0.2e-9
    assert measure.count_errors(osc, div, ratios) == 0

    wrong = ratios.copy()
    wrong[4] += 1
    assert measure.count_errors(osc, div, wrong) == 1
    late = np.concatenate(([20], ratios[:-1]))
    assert measure.count_errors(osc, div, late) > 3

    # bounds halfway between oscillator edges survive 60 ps of jitter on div
    jitter = 60e-12 * np.where(np.arange(div.size) % 2, 1, -1)
    shifted = osc[np.concatenate(([5], 5 + np.cumsum(ratios[:-1])))] + 0.01e-9 + jitter
    assert measure.count_errors(osc, shifted, ratios) > 0
    assert measure.count_errors(osc, shifted, ratios, shift=0.01e-9 - 0.5 / 2.97e9) == 0


def test_count_errors_rejects_missing_inputs():
    ratios = mash_like_ratios(12)
    osc = np.arange(400) / 2.97e9
    div = osc[np.concatenate(([5], 5 + np.cumsum(ratios[:-1])))] + 0.2e-9
    holes = ratios.copy()
    holes[3] = -1
    with pytest.raises(measure.MeasureError):
        measure.count_errors(osc, div, holes)
    with pytest.raises(measure.MeasureError):
        measure.count_errors(osc[:100], div, ratios)
    with pytest.raises(measure.MeasureError):
        measure.count_errors(osc, div[:1], ratios[:1])


def test_commanded_cycles_from_the_first_word():
    div = np.arange(8) * 8e-9
    ratios = np.array([-1, 16, 16, 23, 26, 21, 24, -1])
    assert measure.commanded_cycles(div, ratios, 5, 64e-9) == 1
    assert measure.commanded_cycles(div, ratios, 6, 64e-9) == 1


def test_commanded_cycles_names_the_edge_count():
    div = np.array([3e-9, 10e-9])
    with pytest.raises(measure.MeasureError, match="2 rising edges in 12.0 ns"):
        measure.commanded_cycles(div, np.array([-1, 16]), 2, 12e-9)
    div = np.arange(8) * 8e-9
    with pytest.raises(measure.MeasureError):
        measure.commanded_cycles(div, np.array([-1, 16, 16, 23, -1, 21, 24, -1]), 5, 64e-9)
    with pytest.raises(measure.MeasureError):
        measure.commanded_cycles(div, np.array([16, 23]), 1, 64e-9)


def test_led_cycles_from_the_first_led_edge():
    div = 4e-9 + np.arange(14) * 8e-9
    ref = div[2:12] - 1e-9
    assert measure.led_cycles(ref, div, 1e-9, 0.3e-9) == (2, 9)
    gap = np.delete(ref, 4)
    assert measure.led_cycles(gap, div, 1e-9, 0.3e-9) == (2, 3)
    late = ref.copy()
    late[-1] += 0.5e-9
    assert measure.led_cycles(late, div, 1e-9, 0.3e-9) == (2, 8)
    assert measure.led_cycles(ref, div, 1.2e-9, 0.3e-9) == (2, 9)
    with pytest.raises(measure.MeasureError):
        measure.led_cycles(ref, div, 1.4e-9, 0.3e-9)
    assert measure.led_cycles(ref + 8e-9, div, 1e-9, 0.3e-9) == (3, 9)


def test_led_cycles_rejects_missing_inputs():
    div = 4e-9 + np.arange(14) * 8e-9
    ref = div[2:12] - 1e-9
    with pytest.raises(measure.MeasureError):
        measure.led_cycles(ref, div, -1e-9, 0.3e-9)
    with pytest.raises(measure.MeasureError):
        measure.led_cycles(ref, div, 1e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.led_cycles(ref[:0], div, 1e-9, 0.3e-9)
    with pytest.raises(measure.MeasureError):
        measure.led_cycles(ref * np.nan, div, 1e-9, 0.3e-9)


# ----------------------------------------------------------------------------
# Pump correction
# ----------------------------------------------------------------------------

def pump_current(width, bleed=15e-6, icp=120e-6, cycles=12):
    """Up pulses of one width each reference cycle, less a steady bleed."""
    time = np.sort(np.concatenate([np.arange(cycles) * 8e-9 + offset
                                   for offset in (0, 1e-12, width, width + 1e-12)]))
    phase = time % 8e-9
    up = np.where((phase > 0.5e-12) & (phase < width + 0.5e-12), icp, 0.0)
    return time, up - bleed


def test_net_charge_known_answer():
    time, current = pump_current(1.1e-9)
    charge = measure.net_charge(time, current, 0.0, 80e-9)
    assert charge == pytest.approx(10 * (120e-6 * 1.1e-9 - 15e-6 * 8e-9), rel=0.01)
    time, up = pump_current(1.1e-9, bleed=0.0)
    assert measure.net_charge(time, up, 0.0, 80e-9, bleed=15e-6) == pytest.approx(charge, rel=1e-6)


def test_correction_sign_known_charges():
    lead = measure.net_charge(*pump_current(1.1e-9), 0.0, 80e-9)
    lag = measure.net_charge(*pump_current(0.9e-9), 0.0, 80e-9)
    assert lead > 0 > lag
    plus, minus = (400e-12, lead, lead / 150e-12), (-400e-12, lag, lag / 150e-12)
    assert measure.correction_sign([plus, minus]) == 1
    assert measure.correction_sign([minus, plus]) == 1
    assert measure.correction_sign([plus]) == 1
    assert measure.correction_sign([minus]) == 1


def test_correction_sign_reads_zero_for_a_swapped_pump_in_either_order():
    plus, minus = (400e-12, 4.4e-13, 3e-3), (-400e-12, -4.5e-13, -3e-3)
    swapped_plus, swapped_minus = (400e-12, -4.4e-13, -3e-3), (-400e-12, 4.5e-13, 3e-3)
    assert measure.correction_sign([swapped_plus, swapped_minus]) == 0
    assert measure.correction_sign([swapped_plus]) == 0
    assert measure.correction_sign([plus, swapped_minus]) == 0
    assert measure.correction_sign([swapped_minus, plus]) == 0
    assert measure.correction_sign([minus, swapped_plus]) == 0
    assert measure.correction_sign([swapped_plus, minus]) == 0
    assert measure.correction_sign([(400e-12, 4.4e-13, -3e-3)]) == 0
    assert measure.correction_sign([(-400e-12, -4.5e-13, 3e-3)]) == 0


def test_correction_sign_fails_zero_or_garbled_input():
    for runs in ([], [(0.0, 4.4e-13, 3e-3)], [(400e-12, 0.0, 3e-3)], [(400e-12, 4.4e-13, 0.0)],
                 [(400e-12, float("nan"), 3e-3)], [(400e-12, 4.4e-13)], [(400e-12, "much", 3e-3)],
                 [(400e-12, 4.4e-13, 3e-3), None]):
        with pytest.raises(measure.MeasureError):
            measure.correction_sign(runs)
    with pytest.raises(measure.MeasureError):
        measure.net_charge(*pump_current(1.1e-9), 0.0, 200e-9)


def test_incremental_gain_known_answer():
    plus = 10 * 120e-6 * 0.4e-9
    minus = -10 * 120e-6 * 0.4e-9
    gain = measure.incremental_gain(plus, minus, 1.4e-9, 0.6e-9, 10)
    assert gain == pytest.approx(120e-6, rel=1e-9)
    assert measure.incremental_gain(2 * plus, 2 * minus, 1.4e-9, 0.6e-9, 10) == pytest.approx(240e-6)
    assert measure.incremental_gain(minus, plus, 1.4e-9, 0.6e-9, 10) == pytest.approx(-120e-6)
    with pytest.raises(measure.MeasureError):
        measure.incremental_gain(plus, minus, 0.6e-9, 1.4e-9, 10)
    with pytest.raises(measure.MeasureError):
        measure.incremental_gain(float("nan"), minus, 1.4e-9, 0.6e-9, 10)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_power_over_whole_cycles():
    time = np.linspace(0, 100e-9, 100001)
    ripple = 5e-3 * np.sin(2 * np.pi * F_REF * time)
    supplies = [(1.2, 10e-3 + ripple), (1.5, 20e-3 + 0 * time)]
    assert measure.power_mw(time, supplies, 3e-9, 8e-9, 10) == pytest.approx(42.0, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(time, [(1.2, -10e-3 + 0 * time)], 3e-9, 8e-9, 10)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(time, supplies, 3e-9, 8e-9, 0)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(time, supplies, 30e-9, 8e-9, 10)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(time, [], 3e-9, 8e-9, 10)


def test_supply_power_keeps_the_sign():
    time = np.linspace(0, 100e-9, 100001)
    drawn = 2e-3 + 1e-3 * np.sin(2 * np.pi * F_REF * time)
    assert measure.supply_power_mw(time, [(1.2, drawn)], 3e-9, 8e-9, 2) == pytest.approx(2.4, rel=1e-4)
    assert measure.supply_power_mw(time, [(1.2, -drawn)], 3e-9, 8e-9, 2) == pytest.approx(-2.4, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.supply_power_mw(time, [(1.2, drawn)], 3e-9, 8e-9, 0)
    with pytest.raises(measure.MeasureError):
        measure.supply_power_mw(time, [(1.2, drawn * np.nan)], 3e-9, 8e-9, 2)


def test_worst_in_both_orders():
    assert measure.worst([41.0, 43.5]) == 43.5
    assert measure.worst([43.5, 41.0]) == 43.5
    assert measure.worst([0.3, -2.0], higher_is_worse=False) == -2.0
    assert measure.worst([-2.0, 0.3], higher_is_worse=False) == -2.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")])


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_files_read_and_garbled(tmp_path):
    waves = tmp_path / "waves.txt"
    waves.write_text(" time v(ref) i(vsense)\n 0 0 1e-6\n 1e-9 1.2 2e-6\n 2e-9 0 3e-6\n")
    columns = measure.read_wrdata(waves)
    assert list(columns["v(ref)"]) == [0, 1.2, 0] and columns["i(vsense)"][2] == 3e-6

    waves.write_text(" time v(ref)\n 0 0\n 1e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(waves)
    waves.write_text(" 0 0\n 1e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(waves)
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "missing.txt")

    words = tmp_path / "words.txt"
    words.write_text("2835 23\n10558 26\n")
    times, ratios = measure.read_words(words)
    assert times == pytest.approx([2.835e-9, 10.558e-9]) and list(ratios) == [23, 26]
    for text in ("2835 23\n10558\n", "2835 40\n", "", "2835 23\n1000 24\n"):
        words.write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.read_words(words)


# ----------------------------------------------------------------------------
# Divider delay through the chain
# ----------------------------------------------------------------------------

def chain_edges(stage_delay, output_delay, period=337e-12, cycles=8, ratio=23):
    clock = 1e-9 + period * np.arange(cycles * ratio + 40)
    setting = clock[10::ratio][:cycles]
    return clock, setting + stage_delay, setting + stage_delay + output_delay


def test_chain_delay_longer_than_a_period():
    clock, stage, div = chain_edges(68e-12, 274e-12)
    delays = measure.chain_delay(clock, stage, div)
    assert delays == pytest.approx(342e-12, abs=0.1e-12)


def test_chain_delay_shorter_than_a_period():
    clock, stage, div = chain_edges(50e-12, 120e-12)
    assert measure.chain_delay(clock, stage, div) == pytest.approx(170e-12, abs=0.1e-12)


def test_chain_delay_tells_stage_order():
    # the two parts swapped give the same sum, but a stage later than the
    # divider edge leaves no stage edge before the first divider edge
    clock, stage, div = chain_edges(274e-12, 68e-12)
    assert measure.chain_delay(clock, stage, div) == pytest.approx(342e-12, abs=0.1e-12)
    with pytest.raises(measure.MeasureError):
        measure.chain_delay(clock, div + 1e-9, stage[:1])


def test_chain_delay_needs_edges():
    clock, stage, div = chain_edges(68e-12, 274e-12)
    with pytest.raises(measure.MeasureError):
        measure.chain_delay(clock, stage, [])
    with pytest.raises(measure.MeasureError):
        measure.chain_delay(clock[clock > stage[0]], stage, div)
    with pytest.raises(measure.MeasureError):
        measure.chain_delay(clock, stage, div + 5e-9)
