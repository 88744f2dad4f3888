# ============================================================================
# test_model_ssc_loop.py   Known answers of the spread-spectrum loop model
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import filter as lpf  # noqa: E402
from model import loop, ssc_loop  # noqa: E402

F_REF   = ssc_loop.F_REF
M       = ssc_loop.MODULUS
WORD    = 24 * M
KVCO    = 150e6
VMID    = 0.6
VTUNES  = (0.30, 0.45, 0.60, 0.75, 0.85)


def drawn_loop(icp=120e-6, kvco=KVCO, n=24.0):
    return loop.LoopParams(icp, kvco, n, lpf.LPF)


def straight_table(centres, kvco=KVCO, shift=0.0):
    """{band: [(vtune, freq)]} with each band at its centre at VMID, moved by shift."""
    return {band: [(v, centre + shift + kvco * (v - VMID)) for v in VTUNES] for band, centre in centres.items()}


def nearest_band(table, vmid, target):
    return [min(table, key=lambda band: abs(np.interp(vmid, *ssc_loop.band_curve(table, band)) - target))]


# ----------------------------------------------------------------------------
# Profile
# ----------------------------------------------------------------------------

def test_profile_is_the_triangle():
    words = ssc_loop.profile_words(WORD, 5, 1894)
    span = WORD * 5 // 1000
    assert words.size == 2 * 1894
    assert words[0] == WORD and words[1894] == WORD - span
    assert words.min() == WORD - span and words.max() == WORD
    assert np.all(np.diff(words[:1895]) <= 0) and np.all(np.diff(words[1894:]) >= 0)
    assert ssc_loop.centre_word(WORD, 5) == WORD - span // 2


@pytest.mark.parametrize("depth", [0, 6])
def test_depth_outside_codes_fails(depth):
    with pytest.raises(ssc_loop.ProfileError):
        ssc_loop.profile_words(WORD, depth, 1894)


@pytest.mark.parametrize("words", [[], [WORD] * 8, [[WORD] * 20] * 2, ["24x"] * 20, [WORD] * 19 + [np.nan],
                                   [WORD] * 19 + [WORD + 0.5], [WORD] * 19 + [-1], None])
def test_garbled_or_empty_words_fail(words):
    with pytest.raises(ssc_loop.ProfileError):
        ssc_loop.track(words)


# ----------------------------------------------------------------------------
# Peak reduction
# ----------------------------------------------------------------------------

def test_held_word_is_the_carrier():
    on, off, reduction = ssc_loop.peak_reduction(np.full(64, WORD))
    assert off == pytest.approx(0.0, abs=1e-9) and reduction == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("depth", [4, 5])
@pytest.mark.parametrize("period", [1894, 2083])
def test_triangle_reduction_closed_form(depth, period):
    # The power spreads evenly over the deviation, and near each end of it the
    # down and up passes add in phase over far more than the RBW, so the peak
    # stands 3 dB above the even level.
    _, _, reduction = ssc_loop.peak_reduction(ssc_loop.profile_words(WORD, depth, period))
    expected = ssc_loop.triangle_reduction_db(WORD, depth) - 10 * np.log10(2)
    assert reduction == pytest.approx(expected, abs=0.5)


def test_reduction_falls_with_rbw_and_depth():
    words = ssc_loop.profile_words(WORD, 5, 1894)
    narrow = ssc_loop.peak_reduction(words, rbw=50e3)[2]
    middle = ssc_loop.peak_reduction(words)[2]
    wide = ssc_loop.peak_reduction(words, rbw=200e3)[2]
    assert narrow > middle + 1.5 and middle > wide + 1.5
    assert ssc_loop.peak_reduction(ssc_loop.profile_words(WORD, 1, 1894))[2] < middle - 3


def test_loop_keeps_the_reduction():
    words = ssc_loop.profile_words(WORD, 5, 1894)
    ideal = ssc_loop.peak_reduction(words)[2]
    assert ssc_loop.peak_reduction(words, drawn_loop())[2] == pytest.approx(ideal, abs=1.0)


# ----------------------------------------------------------------------------
# Tracking
# ----------------------------------------------------------------------------

def test_exact_loop_has_no_error():
    tracking = ssc_loop.track(ssc_loop.profile_words(WORD, 5, 1894))
    assert np.max(np.abs(tracking.error_s)) < 1e-18
    assert np.max(np.abs(tracking.error_ppm)) < 1e-6
    assert tracking.offset_hz[1894] < 0 < tracking.offset_hz[0]


def test_ramp_error_is_the_acceleration_constant():
    # Type-2 loop, Z -> 1/(s Ctot) at low f: e = c'' N Ctot / (Icp Kvco)
    p = drawn_loop()
    period = 2083
    words = ssc_loop.profile_words(WORD, 5, period)
    tracking = ssc_loop.track(words, p)
    c_total = sum(value for _, _, _, kind, value in lpf.LPF.elements() if kind == "c")
    n_mean = words.mean() / M
    rate = -(WORD * 5 // 1000) / M * F_REF ** 2 / period / (n_mean * F_REF)
    expected = rate * n_mean * c_total / (p.icp_a * p.kvco_hz_v)
    assert tracking.error_s[period // 2] == pytest.approx(expected, rel=0.03)
    assert tracking.error_s[period + period // 2] == pytest.approx(-expected, rel=0.03)


def test_frequency_error_peaks_at_the_turns():
    tracking = ssc_loop.track(ssc_loop.profile_words(WORD, 5, 1894), drawn_loop())
    worst = int(np.argmax(np.abs(tracking.error_ppm)))
    assert min(abs(worst - 1894), worst, 2 * 1894 - worst) < 200
    assert abs(tracking.error_ppm[1894 // 2]) < 0.05 * np.max(np.abs(tracking.error_ppm))


def test_tracking_worst_both_orders():
    loops = {(3.0e9, 5): drawn_loop(icp=120e-6), (3.0e9, 6): drawn_loop(icp=60e-6)}
    for order in (loops, dict(reversed(loops.items()))):
        figures = ssc_loop.tracking_figures(order, periods=(1894,))
        assert figures["ssc_tracking_band"] == 6


# ----------------------------------------------------------------------------
# vctrl over the profile
# ----------------------------------------------------------------------------

def test_vt_follows_the_curve_with_its_sign():
    centre = ssc_loop.centre_word(WORD, 5) / M * F_REF
    curve = ssc_loop.band_curve(straight_table({3: centre}), 3)
    tracking = ssc_loop.track(ssc_loop.profile_words(WORD, 5, 1894))
    vt = ssc_loop.profile_nodes(tracking, curve)["vt"]
    half = (WORD * 5 // 1000) / 2 / M * F_REF / KVCO
    assert int(np.argmin(vt)) == pytest.approx(1894, abs=1)
    assert vt.min() == pytest.approx(VMID - half, abs=2e-3)
    assert vt.max() == pytest.approx(VMID + half, abs=2e-3)


def test_vcp_below_vt_on_the_way_down():
    p = drawn_loop()
    centre = ssc_loop.centre_word(WORD, 5) / M * F_REF
    curve = ssc_loop.band_curve(straight_table({3: centre}), 3)
    tracking = ssc_loop.track(ssc_loop.profile_words(WORD, 5, 1894), p)
    nodes = ssc_loop.profile_nodes(tracking, curve, p, lambda f: lpf.LPF.impedances(f)[:, 0, 0])
    assert nodes["vcp"][947] < nodes["vt"][947] and nodes["vcp"][1894 + 947] > nodes["vt"][1894 + 947]


def test_missing_band_fails():
    with pytest.raises(KeyError):
        ssc_loop.band_curve(straight_table({3: 3e9}), 4)


def test_sweep_range_after_swing():
    # One band, the hot table 10 MHz lower than the cold one. The band runs
    # lowest cold and highest hot, whichever extreme it was found at.
    f_band, drift = 2.995e9, 10e6
    tables = {-40.0: straight_table({3: f_band}), 125.0: straight_table({3: f_band}, shift=-drift)}
    vmids = {-40.0: VMID, 125.0: VMID}
    cases, refused, below = ssc_loop.vctrl_sweep(tables, vmids, {(3e9, 3): None}, nearest_band, 5,
                                                 periods=(1894,), ratios=(24.0, 24.0))
    span = WORD * 5 // 1000
    f_top, f_bottom = WORD / M * F_REF, (WORD - span) / M * F_REF
    assert not below and not refused
    assert min(case[0] for case in cases) == pytest.approx(VMID + (f_bottom - f_band) / KVCO, abs=2e-3)
    assert max(case[1] for case in cases) == pytest.approx(VMID + (f_top - f_band + drift) / KVCO, abs=2e-3)


def test_sweep_counts_words_below_the_floor():
    tables = {-40.0: straight_table({3: 2.9e9}), 125.0: straight_table({3: 2.9e9})}
    vmids = {-40.0: VMID, 125.0: VMID}
    # W0 - S reaches 23.2 at W0 = 23.3166, 2.9146 GHz
    _, _, below = ssc_loop.vctrl_sweep(tables, vmids, {(2.9e9, 3): None}, nearest_band, 5, periods=(),
                                       ratios=(23.2, 23.4))
    assert len(below) == 8


# ----------------------------------------------------------------------------
# Headroom rule
# ----------------------------------------------------------------------------

def test_rule_known_bounds():
    # 50 mV a count, 0.3 to 0.85 V around 0.6 V
    assert ssc_loop.depth_accepted(0.0, 1.0, 0.05)
    assert ssc_loop.depth_accepted(3.9, 1.0, 0.05)
    assert not ssc_loop.depth_accepted(4.1, 1.0, 0.05)
    assert ssc_loop.depth_accepted(-4.9, 1.0, 0.05)
    assert not ssc_loop.depth_accepted(-5.1, 1.0, 0.05)
    assert not ssc_loop.depth_accepted(3.9, 1.0, 0.05, drift_v=0.01)
    assert not ssc_loop.depth_accepted(-4.9, 1.0, 0.05, drift_v=0.01)


def test_rule_sides_are_not_swapped():
    # the low side has 0.3 V of headroom, the high side 0.25 V
    assert ssc_loop.depth_accepted(-4.5, 0.0, 0.0625)
    assert not ssc_loop.depth_accepted(4.5, 0.0, 0.0625)


def test_rule_constants_are_arguments():
    assert not ssc_loop.depth_accepted(0.0, 1.0, 0.05, vmid_v=0.6, low_v=0.56, high_v=0.85)
    assert ssc_loop.depth_accepted(0.0, 0.9, 0.05, vmid_v=0.6, low_v=0.55, high_v=0.65)


def test_half_depth_counts():
    # 0.5 % of 3 GHz is 15 MHz, half of it 0.96 counts of 7.8125 MHz
    assert ssc_loop.half_depth_counts(WORD, 5) == pytest.approx(7.5e6 / 7.8125e6, rel=1e-3)


# ----------------------------------------------------------------------------
# Worst cases
# ----------------------------------------------------------------------------

def test_worst_both_orders():
    a, b = (0.31, 0.70), (0.35, 0.82)
    for order in ([a, b], [b, a]):
        assert ssc_loop.worst(order, key=lambda case: case[0], largest=False) == a
        assert ssc_loop.worst(order, key=lambda case: case[1]) == b


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        ssc_loop.worst([], key=lambda case: case)


def test_nearest_loop_prefers_the_band():
    loops = {(2.95e9, 4): "a", (3.00e9, 4): "b", (2.99e9, 5): "c"}
    assert ssc_loop.nearest_loop(loops, 2.99e9, 4) == "b"
    assert ssc_loop.nearest_loop(loops, 2.96e9, 4) == "a"
    assert ssc_loop.nearest_loop(loops, 2.98e9, 9) == "c"
    with pytest.raises(ValueError):
        ssc_loop.nearest_loop({}, 3e9, 4)


def test_sweep_takes_the_register_rule():
    # the rule sees the band less the centre word: a band 1 count above it
    # is refused by a rule that allows no upward residual
    tables = {-40.0: straight_table({3: 2.995e9}), 125.0: straight_table({3: 2.995e9})}
    vmids = {-40.0: VMID, 125.0: VMID}
    seen = []

    def rule(residual, half):
        seen.append((residual, half))
        return residual <= 0

    _, refused, _ = ssc_loop.vctrl_sweep(tables, vmids, {(3e9, 3): None}, nearest_band, 5, periods=(),
                                         ratios=(24.0, 24.0), rule=rule)
    centre = (WORD - WORD * 5 // 1000 // 2) / M * F_REF
    assert seen and all(half > 0 for _, half in seen)
    quantum = ssc_loop.QUANTUM
    assert seen[0][0] == pytest.approx(np.floor(2.995e9 / quantum) - centre / quantum, abs=1e-6)
    assert (seen[0][0] <= 0) == (not refused)
    _, refused, _ = ssc_loop.vctrl_sweep(tables, vmids, {(3e9, 3): None}, nearest_band, 5, periods=(),
                                         ratios=(24.0, 24.0), rule=lambda residual, half: False)
    assert refused
