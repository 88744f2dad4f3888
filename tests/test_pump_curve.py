# ============================================================================
# test_pump_curve.py   Tests of the pump curve measurements
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump_curve as curve  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
IUP   = 120e-6
BLEED = 15e-6


def pulse_train(leads_ns, iup=IUP, bleed=BLEED, cycles=curve.CYCLES, start=curve.START_CYCLES,
                step=5e-12, sign=1.0):
    """Pump current of an ideal detector: up for the lead each cycle with 10 ps
    ramps centred on the edges, bleed always."""
    schedule = curve.schedule(leads_ns, cycles, start)
    stop = curve.FIRST_EDGE + len(schedule) * curve.PERIOD
    time = np.arange(0, stop + step / 2, step)
    corners, levels = [0.0], [0.0]
    for k, lead in enumerate(schedule):
        edge = curve.FIRST_EDGE + k * curve.PERIOD
        corners += [edge - step, edge + step, edge + lead - step, edge + lead + step]
        levels += [0.0, sign * iup, sign * iup, 0.0]
    current = np.interp(time, corners + [stop], levels + [0.0]) - bleed
    return time, current


def points_from(leads_ns, charges_fc, vctrl=0.6):
    return [{"vctrl_v": vctrl, "lead_ns": lead, "charge_fc": charge}
            for lead, charge in zip(leads_ns, charges_fc)]


# ----------------------------------------------------------------------------
# Charge a cycle
# ----------------------------------------------------------------------------
def test_known_charges():
    leads = (0.2, 0.6, 1.0, 1.6)
    time, current = pulse_train(leads)
    charges = curve.lead_charges(time, current, leads)
    expected = [IUP * lead * 1e-9 - BLEED * curve.PERIOD for lead in leads]
    assert charges == pytest.approx(expected, abs=0.01e-15)


def test_double_current_doubles_slope():
    leads = (0.8, 1.0)
    single = curve.lead_charges(*pulse_train(leads), leads)
    double = curve.lead_charges(*pulse_train(leads, iup=2 * IUP), leads)
    assert (double[1] - double[0]) / (single[1] - single[0]) == pytest.approx(2, rel=1e-3)


def test_swapped_sign_gives_falling_charge():
    leads = (0.8, 1.0, 1.2)
    charges = curve.lead_charges(*pulse_train(leads, sign=-1.0), leads)
    assert charges[2] < charges[1] < charges[0] < 0
    with pytest.raises(curve.MeasureError):
        curve.zero_charge_lead(points_from(leads, np.array(charges) * 1e15), 0.6)


def test_unsteady_lead_raises():
    leads = (0.8, 1.0)
    time, current = pulse_train(leads)
    current = current + 2e-6 * time / time[-1]
    with pytest.raises(curve.MeasureError, match="not steady"):
        curve.lead_charges(time, current, leads)


def test_short_waveform_raises():
    leads = (0.8, 1.0)
    time, current = pulse_train(leads)
    keep = time < time[-1] - 3 * curve.PERIOD
    with pytest.raises(curve.MeasureError):
        curve.lead_charges(time[keep], current[keep], leads)


def test_one_period_spans_the_period_and_keeps_its_charge():
    leads = (1.5,)
    time, current = pulse_train(leads, start=0)
    start = curve.FIRST_EDGE + 5 * curve.PERIOD - curve.WINDOW_BEFORE + 2.5e-12
    t, i = curve.one_period(time, current, start)
    assert t[0] == 0 and t[-1] == pytest.approx(curve.PERIOD)
    expected = IUP * 1.5e-9 - BLEED * curve.PERIOD
    assert np.trapezoid(i, t) == pytest.approx(expected, abs=0.01e-15)
    with pytest.raises(curve.MeasureError):
        curve.one_period(time, current, time[-1] - curve.PERIOD / 2)


def test_last_periods_hold_each_leads_charge():
    leads = (0.4, 1.2)
    time, current = pulse_train(leads)
    periods = curve.last_periods(time, current, leads)
    assert sorted(periods) == list(leads)
    for lead in leads:
        t, i = periods[lead]
        assert t[-1] == pytest.approx(curve.PERIOD)
        assert np.trapezoid(i, t) == pytest.approx(IUP * lead * 1e-9 - BLEED * curve.PERIOD, abs=0.01e-15)


def test_last_periods_of_a_short_waveform_raise():
    leads = (0.4, 1.2)
    time, current = pulse_train(leads)
    keep = time < time[-1] - 2 * curve.PERIOD
    with pytest.raises(curve.MeasureError):
        curve.last_periods(time[keep], current[keep], leads)


def test_interpolated_period_weights_the_nearer_lead():
    leads = (0.8, 1.0, 1.2)
    periods = curve.last_periods(*pulse_train(leads), leads)
    for lead, low, high in ((0.85, 0.8, 1.0), (1.15, 1.0, 1.2)):
        t, i = curve.interpolated_period(periods, lead)
        weight = (lead - low) / (high - low)
        expected = ((1 - weight) * np.trapezoid(periods[low][1], periods[low][0])
                    + weight * np.trapezoid(periods[high][1], periods[high][0]))
        assert np.trapezoid(i, t) == pytest.approx(expected, abs=0.01e-15)
        assert np.trapezoid(i, t) == pytest.approx(IUP * lead * 1e-9 - BLEED * curve.PERIOD, abs=0.01e-15)


def test_interpolated_period_outside_the_leads_raises():
    leads = (0.8, 1.0)
    periods = curve.last_periods(*pulse_train(leads), leads)
    for lead in (0.7, 1.1):
        with pytest.raises(curve.MeasureError):
            curve.interpolated_period(periods, lead)
    with pytest.raises(curve.MeasureError):
        curve.interpolated_period({0.8: periods[0.8]}, 0.8)


# ----------------------------------------------------------------------------
# Zero-charge lead and slopes
# ----------------------------------------------------------------------------
def test_zero_charge_lead():
    leads = curve.LEADS_NS
    charges = [120 * lead - 120 for lead in leads]
    assert curve.zero_charge_lead(points_from(leads, charges), 0.6) == pytest.approx(1.0)
    shifted = [120 * lead - 126 for lead in leads]
    assert curve.zero_charge_lead(points_from(leads, shifted), 0.6) == pytest.approx(1.05)


def test_zero_charge_lead_needs_one_crossing():
    leads = curve.LEADS_NS
    with pytest.raises(curve.MeasureError):
        curve.zero_charge_lead(points_from(leads, [10 + lead for lead in leads]), 0.6)
    with pytest.raises(curve.MeasureError):
        curve.zero_charge_lead(points_from(leads, [10 + lead for lead in leads]), 0.4)


def test_slope_error_known_and_worst_in_both_orders():
    leads = (0.2, 0.4, 0.6)
    straight = points_from(leads, [24, 48, 72], vctrl=0.4)
    bent = points_from(leads, [24, 48, 84], vctrl=0.8)
    for points in (straight + bent, bent + straight):
        errors = curve.slope_errors(points, {0.4: 120e-6, 0.8: 120e-6})
        worst = max(errors, key=lambda row: row["error_pct"])
        assert worst["error_pct"] == pytest.approx(50)
        assert worst["vctrl_v"] == 0.8
        assert min(row["error_pct"] for row in errors) == pytest.approx(0, abs=1e-9)


def test_slope_error_catches_factor_two_and_sign():
    leads = (0.2, 0.4)
    errors = curve.slope_errors(points_from(leads, [48, 96]), {0.6: 120e-6})
    assert errors[0]["error_pct"] == pytest.approx(100)
    errors = curve.slope_errors(points_from(leads, [-24, -48]), {0.6: 120e-6})
    assert errors[0]["error_pct"] == pytest.approx(200)


def test_slope_error_needs_static_current():
    with pytest.raises(curve.MeasureError):
        curve.slope_errors(points_from((0.2, 0.4), [24, 48]), {0.4: 120e-6})
    with pytest.raises(curve.MeasureError):
        curve.slope_errors(points_from((0.2, 0.4), [24, 48]), {0.6: 0.0})


# ----------------------------------------------------------------------------
# Pulse figures of the whole sweep
# ----------------------------------------------------------------------------
def sweep_points(zeros, slopes):
    """Straight charge curves at each vctrl: slope in uA, zero-charge lead in ns."""
    return [point for vctrl in zeros
            for point in points_from(curve.LEADS_NS, [slopes[vctrl] * (lead - zeros[vctrl])
                                                      for lead in curve.LEADS_NS], vctrl=vctrl)]


STATIC = {0.4: 120e-6, 0.6: 118e-6, 0.8: 114e-6}


def test_pulse_figures_known():
    zeros = {0.4: 0.95, 0.6: 1.0, 0.8: 1.08}
    points = sweep_points(zeros, {0.4: 120.0, 0.6: 118.0, 0.8: 102.6})
    figures, errors, found = curve.pulse_figures(points, STATIC)
    assert figures["slope_error_pct"] == pytest.approx(10.0)
    assert figures["zero_lead_min_ns"] == pytest.approx(0.95)
    assert figures["zero_lead_max_ns"] == pytest.approx(1.08)
    assert figures["iup_ua"] == pytest.approx(118.0)
    assert found == pytest.approx(zeros)
    assert len(errors) == 3 * (len(curve.LEADS_NS) - 1)


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_figures_worst_in_both_orders(order):
    zeros = {0.4: 1.06, 0.6: 0.93, 0.8: 1.0}
    points = sweep_points(zeros, {0.4: 60.0, 0.6: 118.0, 0.8: 114.0})[::order]
    figures, _, _ = curve.pulse_figures(points, STATIC)
    assert figures["slope_error_pct"] == pytest.approx(50.0)
    assert (figures["zero_lead_min_ns"], figures["zero_lead_max_ns"]) == (pytest.approx(0.93), pytest.approx(1.06))


def test_pulse_figures_missing_vctrl_or_current_fail():
    zeros = {0.4: 1.0, 0.6: 1.0, 0.8: 1.0}
    slopes = {0.4: 120.0, 0.6: 118.0, 0.8: 114.0}
    points = sweep_points(zeros, slopes)
    with pytest.raises(curve.MeasureError, match="sweep holds"):
        curve.pulse_figures([point for point in points if point["vctrl_v"] != 0.8], STATIC)
    with pytest.raises(curve.MeasureError, match="static up current"):
        curve.pulse_figures(points, {0.4: 120e-6, 0.8: 114e-6})
    with pytest.raises(curve.MeasureError):
        curve.pulse_figures(sweep_points({**zeros, 0.6: 2.5}, slopes), STATIC)


def test_pulse_sweep_writes_its_tables(tmp_path, monkeypatch):
    zeros = {0.4: 0.98, 0.6: 1.0, 0.8: 1.02}
    points = sweep_points(zeros, {0.4: 120.0, 0.6: 118.0, 0.8: 114.0})
    periods = {vctrl: {} for vctrl in zeros}
    monkeypatch.setattr(curve, "static_currents", lambda *arguments: STATIC)
    monkeypatch.setattr(curve, "sweep_periods", lambda *arguments: (points, periods))
    figures, back, back_periods = curve.pulse_sweep("header", "netlist", tmp_path, "slow")
    assert back == points and back_periods is periods
    assert figures["slope_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["zero_lead_max_ns"] == pytest.approx(1.02)
    assert (tmp_path / "corner.txt").read_text() == "slow\n"
    assert len((tmp_path / "pump_curve.csv").read_text().splitlines()) == 1 + len(points)
    assert (tmp_path / "pump_slope.csv").is_file()


# ----------------------------------------------------------------------------
# Simulator output files
# ----------------------------------------------------------------------------
NAMES = ("time", "i(vsense)", "v(vcp)", "v(xcp.dummy)")


def test_wrdata_reads_good_file():
    wave = curve.read_wrdata(CASES / "pump_curve_good.dat", NAMES)
    assert wave["time"][-1] == pytest.approx(3e-9)
    assert wave["i(vsense)"][1] == pytest.approx(-1.5e-5)


@pytest.mark.parametrize("name", ["pump_curve_garbled.dat", "pump_curve_columns.dat",
                                  "pump_curve_empty.dat", "pump_curve_missing.dat"])
def test_wrdata_bad_files_raise(name):
    with pytest.raises(curve.MeasureError, match=name):
        curve.read_wrdata(CASES / name, NAMES)


def test_static_table_known_current():
    table = curve.read_static(CASES / "pump_static_good.dat")
    assert curve.static_up_current(table, 0.6) == pytest.approx(118.8e-6, rel=1e-4)
    with pytest.raises(curve.MeasureError):
        curve.static_up_current(table, 0.95)
