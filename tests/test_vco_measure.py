# ============================================================================
# test_vco_measure.py   Tests of the oscillator bench measurements
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco  # noqa: E402


def sine(freq, cycles=20, points=50, amplitude=0.5, harmonic=0.0, delay=0.0):
    time = np.arange(int(cycles * points) + 1) / (freq * points)
    phase = 2 * np.pi * freq * (time - delay)
    return time, amplitude * (np.sin(phase) + harmonic * np.sin(2 * phase))


def linear_table(centres, slope=150e6, vtunes=vco.VTUNES, vmid=0.6):
    return {band: [(v, centre + slope * (v - vmid)) for v in vtunes] for band, centre in centres.items()}


# ----------------------------------------------------------------------------
# Frequency from zero crossings
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("freq", [2.72e9, 3.0e9, 3.22e9])
def test_known_sine(freq):
    time, signal = sine(freq, delay=0.13 / freq)
    measured = vco.oscillation_frequency(time, signal, start=time[-1] / 2)
    assert measured == pytest.approx(freq, rel=1e-3)


def test_harmonic_does_not_double():
    time, signal = sine(3e9, harmonic=0.45)
    measured = vco.oscillation_frequency(time, signal, start=0)
    assert measured == pytest.approx(3e9, rel=1e-3)
    assert not measured == pytest.approx(6e9, rel=0.1)


def test_inverted_signal_same_frequency():
    time, signal = sine(2.9e9)
    assert vco.oscillation_frequency(time, -signal, 0) == pytest.approx(2.9e9, rel=1e-3)


def test_amplitude_and_mean():
    time, signal = sine(3e9, amplitude=0.4)
    assert vco.peak_amplitude(time, signal, 0) == pytest.approx(0.4, rel=1e-2)
    assert vco.mean_after(time, signal + 0.65, 0) == pytest.approx(0.65, abs=5e-3)


def test_garbled_waveforms_raise():
    time, signal = sine(3e9)
    with pytest.raises(vco.MeasureError):
        vco.oscillation_frequency(time, np.where(time > 1e-9, np.nan, signal), 0)
    with pytest.raises(vco.MeasureError):
        vco.oscillation_frequency(time[::-1], signal, 0)
    with pytest.raises(vco.MeasureError):
        vco.oscillation_frequency(time, signal[:-5], 0)
    with pytest.raises(vco.MeasureError):
        vco.oscillation_frequency(time, np.random.default_rng(1).normal(size=time.size), 0)
    with pytest.raises(vco.MeasureError):
        vco.oscillation_frequency(time, np.full(time.size, 0.3), 0)
    with pytest.raises(vco.MeasureError):
        vco.oscillation_frequency(time, signal, start=time[-1] * 0.9)
    with pytest.raises(vco.MeasureError):
        vco.oscillation_frequency([], [], 0)


def test_missing_or_short_waveform_file_raises(tmp_path):
    with pytest.raises(vco.SimulationError):
        vco._read(tmp_path / "absent.dat")
    short = tmp_path / "short.dat"
    short.write_text("0 1 0 2\n1 1 1 2\n2 1 2 2\n")
    with pytest.raises(vco.SimulationError):
        vco._read(short)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" ".join(["1e-9"] * vco.COLUMNS) + "\n" + "nan? " * vco.COLUMNS + "\n")
    with pytest.raises(vco.SimulationError):
        vco._read(garbled)


# ----------------------------------------------------------------------------
# Band overlap, steps and Kvco
# ----------------------------------------------------------------------------
def test_overlap_unequal_bands_both_orders():
    edges = {0: (3.000e9, 3.060e9), 1: (2.970e9, 3.020e9), 2: (2.880e9, 2.975e9)}
    forward = vco.band_overlaps(edges)
    backward = vco.band_overlaps(dict(reversed(list(edges.items()))))
    assert forward[(1, 0)] == pytest.approx(20e6)
    assert forward[(2, 1)] == pytest.approx(5e6)
    assert min(forward.values()) == pytest.approx(5e6)
    assert min(backward.values()) == pytest.approx(5e6)

    swapped = {0: (3.000e9, 3.060e9), 1: (2.995e9, 3.020e9), 2: (2.880e9, 3.000e9)}
    assert min(vco.band_overlaps(swapped).values()) == pytest.approx(5e6)
    assert min(vco.band_overlaps(dict(reversed(list(swapped.items())))).values()) == pytest.approx(5e6)


def test_gap_and_uncovered_end_are_negative():
    gap = {0: (2.990e9, 3.060e9), 1: (2.880e9, 2.980e9)}
    assert min(vco.band_overlaps(gap).values()) == pytest.approx(-10e6)
    short = {0: (2.970e9, 3.030e9), 1: (2.880e9, 2.980e9)}
    assert min(vco.band_overlaps(short).values()) == pytest.approx(-10e6)


def test_overlap_ignores_junctions_outside_range():
    edges = {0: (3.100e9, 3.200e9), 1: (2.880e9, 3.101e9), 2: (2.700e9, 2.800e9)}
    overlaps = vco.band_overlaps(edges)
    assert (2, 1) not in overlaps and (1, 0) not in overlaps
    assert min(overlaps.values()) == pytest.approx(160e6)


def test_steps_use_the_larger_neighbour_spacing():
    table = linear_table({0: 3.06e9, 1: 3.03e9, 2: 2.99e9}, slope=100e6)
    steps = vco.band_steps(table, 0.6)
    assert steps == pytest.approx({0: 30e6, 1: 40e6, 2: 40e6})
    tuning = vco.tuning_steps(table, 0.6)
    assert tuning[1] == pytest.approx(100e6 * 0.55 / 40e6)
    assert tuning[0] == pytest.approx(100e6 * 0.55 / 30e6)


def test_kvco_range_both_orders():
    table = {0: [(0.3, 3.00e9), (0.6, 3.06e9), (0.85, 3.09e9)],
             1: [(0.3, 2.95e9), (0.6, 2.98e9), (0.85, 3.02e9)]}
    low, high = vco.kvco_range(table)
    assert low == pytest.approx(100e6) and high == pytest.approx(200e6)
    assert vco.kvco_range(dict(reversed(list(table.items())))) == pytest.approx((low, high))


def test_tuning_curve_must_rise():
    table = {0: [(0.3, 3.00e9), (0.6, 2.99e9), (0.85, 3.01e9)]}
    with pytest.raises(vco.MeasureError):
        vco.vtune_for(table, 0, 3.0e9)


# ----------------------------------------------------------------------------
# Temperature drift after calibration
# ----------------------------------------------------------------------------
def test_vtune_for_interpolates_and_extrapolates():
    table = linear_table({0: 3.0e9}, slope=150e6)
    assert vco.vtune_for(table, 0, 3.0e9) == pytest.approx(0.6)
    assert vco.vtune_for(table, 0, 3.0e9 + 60e6) == pytest.approx(1.0)
    assert vco.vtune_for(table, 0, 3.0e9 - 60e6) == pytest.approx(0.2)


def test_searched_bands_allow_half_step_and_one_count():
    table = linear_table({0: 3.03e9, 1: 3.00e9, 2: 2.97e9})
    assert vco.searched_bands(table, 0.6, 3.0e9) == [1]
    assert vco.searched_bands(table, 0.6, 3.0e9 + 20e6) == [0, 1]
    assert vco.searched_bands(table, 0.6, 3.0e9 - 20e6) == [1, 2]
    assert vco.searched_bands(table, 0.6, 3.0e9 - 24e6) == [2]


def test_drift_vtunes_sign_and_size():
    centres = {0: 3.03e9, 1: 3.00e9, 2: 2.97e9}
    cold = linear_table(centres, slope=150e6)
    hot = linear_table({band: centre - 15e6 for band, centre in centres.items()}, slope=150e6)
    rows = vco.drift_vtunes(cold, 0.6, hot, [3.0e9])
    assert rows == [(3.0e9, 1, pytest.approx(0.7))]
    rows = vco.drift_vtunes(hot, 0.6, cold, [2.985e9])
    assert rows == [(2.985e9, 1, pytest.approx(0.5))]


def test_drift_needs_the_band_in_the_running_table():
    table = linear_table({0: 3.03e9, 1: 3.00e9})
    with pytest.raises(vco.MeasureError):
        vco.drift_vtunes(table, 0.6, {0: table[0]}, [3.0e9])


# ----------------------------------------------------------------------------
# Core pair peak voltages
# ----------------------------------------------------------------------------
def pair_waveforms(swing_p=0.30, swing_n=0.30, freq=3e9):
    time = np.arange(2001) / (freq * 200)
    phase = 2 * np.pi * freq * time
    tp = 1.5 + swing_p * np.sin(phase)
    tn = 1.5 - swing_n * np.sin(phase)
    bp = 1.15 - 0.6 * swing_n * np.sin(phase)
    bn = 1.15 + 0.6 * swing_p * np.sin(phase)
    tail = 0.25 + 0.05 * np.cos(2 * phase)
    return time, tp, tn, bp, bn, tail


def test_pair_peaks_known():
    time, tp, tn, bp, bn, tail = pair_waveforms()
    peaks = vco.pair_peaks(time, tp, tn, bp, bn, tail, start=0)
    assert peaks["vce_peak_v"] == pytest.approx(1.5 + 0.30 - 0.20, abs=2e-3)
    assert peaks["vcb_peak_v"] == pytest.approx(0.35 + 0.30 + 0.18, abs=2e-3)


@pytest.mark.parametrize("swings", [(0.40, 0.30), (0.30, 0.40)])
def test_pair_peaks_worst_side_either_order(swings):
    time, tp, tn, bp, bn, tail = pair_waveforms(*swings)
    peaks = vco.pair_peaks(time, tp, tn, bp, bn, tail, start=0)
    assert peaks["vcb_peak_v"] == pytest.approx(0.35 + 0.40 + 0.6 * 0.30, abs=2e-3)
    assert peaks["vce_peak_v"] == pytest.approx(1.5 + 0.40 - 0.20, abs=2e-3)


def test_pair_peaks_garbled_raise():
    time, tp, tn, bp, bn, tail = pair_waveforms()
    with pytest.raises(vco.MeasureError):
        vco.pair_peaks(time, tp, tn, bp[:-3], bn, tail, start=0)
    with pytest.raises(vco.MeasureError):
        vco.pair_peaks(time, tp, tn, bp, np.full(bn.shape, np.nan), tail, start=0)
    with pytest.raises(vco.MeasureError):
        vco.pair_peaks(time, tp, tn, bp, bn, tail, start=time[-1] + 1)


# ----------------------------------------------------------------------------
# Start run of the bias lines
# ----------------------------------------------------------------------------
def exponential(tau, final=1.2, start=10e-9, stop=4e-6, points=4001):
    time = np.linspace(0, stop, points)
    return time, np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def test_settle_time_known_exponential():
    time, line = exponential(0.2e-6)
    settle = vco.settle_time(time, {"vg2": line}, {"vg2": 1.2}, 2e-3, 10e-9)
    assert settle == pytest.approx(0.2e-6 * np.log(1.2 / 2e-3), rel=0.01)


@pytest.mark.parametrize("order", [("nf", "vg2"), ("vg2", "nf")])
def test_settle_time_takes_the_slowest_line_either_order(order):
    time, fast = exponential(0.1e-6, final=0.5)
    _, slow = exponential(0.3e-6, final=0.5)
    lines = dict(zip(order, (fast, slow)))
    settle = vco.settle_time(time, lines, {name: 0.5 for name in order}, 2e-3, 10e-9)
    assert settle == pytest.approx(0.3e-6 * np.log(0.5 / 2e-3), rel=0.01)


def test_settle_time_none_while_still_moving():
    time, line = exponential(2.5e-6)
    assert vco.settle_time(time, {"vg1": line}, {"vg1": 1.2}, 2e-3, 10e-9) is None


def test_settle_time_counts_a_late_step():
    time, line = exponential(0.1e-6)
    line = line + np.where(time > 2.0e-6, 5e-3 * np.exp(-(time - 2.0e-6) / 0.2e-6), 0.0)
    settle = vco.settle_time(time, {"vg1": line}, {"vg1": 1.2}, 2e-3, 10e-9)
    assert settle == pytest.approx(2.0e-6 + 0.2e-6 * np.log(5 / 2) - 10e-9, rel=0.01)


def test_settle_time_garbled_raise():
    time, line = exponential(0.2e-6)
    with pytest.raises(vco.MeasureError):
        vco.settle_time(time, {"vg1": line}, {"vg2": 1.2}, 2e-3, 10e-9)
    with pytest.raises(vco.MeasureError):
        vco.settle_time(time, {"vg1": line}, {"vg1": float("nan")}, 2e-3, 10e-9)
    with pytest.raises(vco.MeasureError):
        vco.settle_time(time, {"vg1": line[:-5]}, {"vg1": 1.2}, 2e-3, 10e-9)


@pytest.mark.parametrize("steps", [(1e-3, -3e-3), (-3e-3, 1e-3)])
def test_release_step_largest_either_sign(steps):
    time = np.linspace(0, 4e-6, 4001)
    lines = {name: 0.8 + np.where(time > 2e-6, step, 0.0) for name, step in zip(("vg1", "vg2"), steps)}
    assert vco.release_step(time, lines, 2e-6) == pytest.approx(3e-3, rel=1e-6)


def test_release_step_outside_the_run_raises():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(vco.MeasureError):
        vco.release_step(time, {"vg1": np.ones(101)}, 2e-6)


# ----------------------------------------------------------------------------
# Figures of one corner
# ----------------------------------------------------------------------------
def corner_table():
    """Sixteen bands 30 MHz apart, bands 3 to 9 near the output range at 0.6 V."""
    return linear_table({band: 3.15e9 - 30e6 * band for band in vco.BANDS})


def test_near_and_end_bands_known():
    table = corner_table()
    assert vco.near_bands(table, 0.6) == [3, 4, 5, 6, 7, 8, 9]
    assert vco.end_bands(table, 0.6) == {"high": 3, "low": 9}
    reversed_table = {15 - band: points for band, points in table.items()}
    assert vco.end_bands(reversed_table, 0.6) == {"high": 12, "low": 6}


def test_end_bands_none_near_the_range_fail():
    table = linear_table({0: 3.4e9, 1: 3.3e9})
    with pytest.raises(vco.MeasureError, match="near the output range"):
        vco.end_bands(table, 0.6)


def run_point(band, vtune, freq, amplitude=0.45, swing=0.9, vce=1.3, vcb=1.0):
    return {"band": band, "vtune": vtune, "freq_hz": freq, "amplitude_v": amplitude,
            "buf_cm_v": 0.65, "buf_swing_v": swing, "vco_current_ma": 5.0, "buf_current_ma": 2.4,
            "vce_peak_v": vce, "vcb_peak_v": vcb}


def corner_points(table):
    """Each band's runs, amplitude and swing growing with the band number."""
    return [run_point(band, vtune, freq, amplitude=0.3 + 0.01 * band, swing=0.6 + 0.02 * band)
            for band, rows in table.items() for vtune, freq in rows]


def test_table_figures_known():
    table = corner_table()
    points = corner_points(table)
    figures = vco.table_figures(table, points, 0.6)
    assert figures["kvco_min_mhz_v"] == pytest.approx(150) and figures["kvco_max_mhz_v"] == pytest.approx(150)
    assert figures["tuning_steps_min"] == pytest.approx(150e6 * 0.55 / 30e6)
    assert figures["amplitude_v"] == pytest.approx(0.30)
    assert figures["amplitude_top_v"] == pytest.approx(0.30)
    assert figures["amplitude_bottom_v"] == pytest.approx(0.45)
    # band 2 at 0.30 V (3.045 GHz) lies outside the range, band 3 at 0.30 V (3.015 GHz) inside
    assert figures["buf_swing_range_v"] == pytest.approx(0.6 + 0.02 * 3)
    assert figures["buf_swing_v"] == pytest.approx(0.6)
    assert figures["vmid_v"] == 0.6


@pytest.mark.parametrize("order", [1, -1])
def test_table_figures_peaks_cover_the_extremes_in_both_orders(order):
    table = corner_table()
    points = corner_points(table)
    points[7] = dict(points[7], vce_peak_v=1.36)
    extremes = [run_point(6, 0.3, 2.95e9, vce=1.32, vcb=1.09)]
    figures = vco.table_figures(table, points[::order], 0.6, extremes)
    assert figures["vce_peak_v"] == pytest.approx(1.36)
    assert figures["vcb_peak_v"] == pytest.approx(1.09)


def test_table_figures_outside_the_range_fail():
    table = linear_table({0: 3.4e9, 1: 3.3e9})
    with pytest.raises(vco.MeasureError, match="reaches the output range"):
        vco.table_figures(table, corner_points(table), 0.6)


def test_drift_figures_known(tmp_path):
    centres = {band: 3.15e9 - 30e6 * band for band in vco.BANDS}
    cold = linear_table(centres, slope=150e6)
    hot = linear_table({band: centre - 15e6 for band, centre in centres.items()}, slope=150e6)
    tables, vmids = {-40.0: cold, 125.0: hot}, {-40.0: 0.60, 125.0: 0.59}
    figures = vco.drift_figures(tables, vmids, tmp_path / "drift.csv", targets=[3.0e9])

    # calibrated cold, band 5 runs hot at 0.7 V; calibrated hot, the search may
    # also keep band 4, which runs cold at 0.4 V
    assert figures["drift_vtune_max_v"] == pytest.approx(0.7)
    assert figures["drift_vtune_min_v"] == pytest.approx(0.4)
    assert (figures["vmid_cold_v"], figures["vmid_hot_v"]) == (0.60, 0.59)
    rows = (tmp_path / "drift.csv").read_text().splitlines()
    assert rows[0] == "calibrated_c,running_c,target_hz,band,vtune_v" and len(rows) == 4


def test_drift_figures_missing_extreme_fail(tmp_path):
    table = corner_table()
    with pytest.raises(KeyError):
        vco.drift_figures({-40.0: table}, {-40.0: 0.6}, tmp_path / "drift.csv")


@pytest.mark.parametrize("levels, worst", [({"high": -114.8, "low": -116.1}, -114.8),
                                           ({"high": -116.1, "low": -114.8}, -114.8)])
def test_noise_figures_take_the_worse_in_both_orders(levels, worst):
    figures = vco.noise_figures(levels, {"high": 5, "low": 11})
    assert figures["pn_1m_dbc"] == pytest.approx(worst)
    assert figures["pn_1m_high_dbc"] == levels["high"] and figures["pn_1m_low_dbc"] == levels["low"]
    assert (figures["pn_band_high"], figures["pn_band_low"]) == (5, 11)


@pytest.mark.parametrize("levels", [{"high": -114.8}, {"high": -114.8, "low": float("nan")}])
def test_noise_figures_missing_or_garbled_fail(levels):
    with pytest.raises(vco.MeasureError):
        vco.noise_figures(levels, {"high": 5, "low": 11})


@pytest.mark.parametrize("settle, expected", [(1.2e-6, 1.2), (None, 3.99)])
def test_start_figures(monkeypatch, settle, expected):
    monkeypatch.setattr(vco, "start_run", lambda *arguments: (settle, 3.4e-4))
    figures = vco.start_figures("header", "netlist", "folder")
    assert figures["start_settle_us"] == pytest.approx(expected)
    assert figures["start_step_mv"] == pytest.approx(0.34)


# ----------------------------------------------------------------------------
# Bias point and tuning decks
# ----------------------------------------------------------------------------
CASES = Path(__file__).resolve().parent / "cases"


def test_bias_point_known():
    vmid, currents = vco.bias_point((CASES / "vco_bias_point.log").read_text(), "bias")
    assert vmid == pytest.approx(0.59952638342, abs=1e-11)
    assert currents == pytest.approx((1.0055217057e-4, 5.0639304578e-5), rel=1e-10)


@pytest.mark.parametrize("edit", [
    lambda log: (CASES / "vco_bias_point_garbled.log").read_text(),
    lambda log: log.replace("i(vibvco) =", "i(vibvco) ="[:-2] + "x ="),
    lambda log: log + "v(vmid) = 6.0e-01\n",
    lambda log: log.replace("1.0055217057e-04", "nan"),
    lambda log: log.replace("5.0639304578e-05", "-5.0639304578e-05"),
    lambda log: log.replace("1.0055217057e-04", "0.0"),
])
def test_bias_point_missing_or_garbled_fail(edit):
    log = (CASES / "vco_bias_point.log").read_text()
    with pytest.raises(vco.SimulationError):
        vco.bias_point(edit(log), "bias")


def test_decks_hold_the_bias_cell_only_at_the_operating_point(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcc=1.5\n")
    point = vco.bias_deck(header, "cells.spice", temperature=-40.0)
    assert "\nxbias " in point and "option temp=-40.0\nop\n" in point and "tran " not in point
    held = vco.deck(header, "cells.spice", [(3, 0.45)], "tuning", currents=(1.0e-4, 5.0e-5))
    assert "xbias" not in held and "xrib1" not in held and "print v(vmid)" not in held
    assert "ibvco  vcc ib_vco dc 1.0000000000e-04" in held
    assert "ibbuf  vcc ib_buf dc 5.0000000000e-05" in held
    fed = vco.deck(header, "cells.spice", [(3, 0.45)], "tuning")
    assert "xbias" not in fed and "ibvco" not in fed and "xrib1  vcc ib_vco" in fed
    cell = vco.deck(header, "cells.spice", [(3, 0.45), (8, 0.6)], "tuning", bias_cell=True)
    assert "xbias  vcc 0 vdd vmid ib_vco ib_buf" in cell
    assert cell.index("op\nprint v(vmid)") < cell.index("tran ")
    assert "ibvco" not in cell and "xrib1" not in cell


def test_run_points_feeds_the_printed_currents_to_the_transients(tmp_path, monkeypatch):
    decks = {}
    log = (CASES / "vco_bias_point.log").read_text()

    def fake_ngspice(folder, stem, text, temperature=None):
        decks[stem] = text
        if stem.endswith("_bias"):
            return log
        time = np.arange(0, vco.T_STOP, 1 / (2.9e9 * 50))
        tank = 0.25 * np.sin(2 * np.pi * 2.9e9 * time)
        columns = [time, 1.5 + tank, 1.5 - tank, 0.65 + tank, 0.65 - tank,
                   np.full(time.size, 5e-3), np.full(time.size, 2.4e-3),
                   np.full(time.size, 0.9), np.full(time.size, 0.9), np.full(time.size, 0.1)]
        np.savetxt(Path(folder) / f"{stem}_0.dat", np.column_stack(columns))
        return ""

    monkeypatch.setattr(vco, "_ngspice", fake_ngspice)
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n.param vcc=1.5\n")
    points, vmid = vco.run_points(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path,
                                  [(7, 0.6)], stem="tuning", with_bias=True)
    assert vmid == pytest.approx(0.59952638342)
    assert "ibvco  vcc ib_vco dc 1.0055217057e-04" in decks["tuning"]
    assert points[0]["freq_hz"] == pytest.approx(2.9e9, rel=1e-4)
    assert points[0]["amplitude_v"] == pytest.approx(0.5, rel=1e-2)

