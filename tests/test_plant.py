# ============================================================================
# test_plant.py   Known answers of the phase-domain loop plant
# ============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import plant  # noqa: E402

CASES = ROOT / "tests" / "cases"

# straight table: band step 28.2 MHz, Kvco 140 MHz/V, band 15 from 2.72 GHz at 0.30 V
STEP_HZ = 28.2e6
KVCO    = 140e6


@pytest.fixture(scope="module")
def curves():
    return plant.TuningCurves.from_csv(CASES / "curves_straight.csv")


def run(loop, t_end, ratio, trace=None):
    while loop.t < t_end:
        if loop.advance(t_end) is not None:
            loop.set_ratio(ratio)
            if trace is not None:
                trace.append((loop.t, loop.vctrl))


def open_loop(curves, band, **params):
    loop = plant.Plant(curves, plant.LoopParams(**params))
    loop.set_controls(band=band, bias_en=True, vco_en=True, div_en=True, preset=True)
    run(loop, 3.1e-6, 16)
    return loop


def lock_settling_us(curves, icp_a, band=7):
    loop = open_loop(curves, band, icp_a=icp_a)
    loop.set_controls(pump_en=True, preset=False)
    closed = loop.t
    trace = []
    run(loop, 30e-6, 24, trace)
    final = trace[-1][1]
    return (max(t for t, v in trace if abs(v - final) > 1e-3) - closed) * 1e6, final


# ----------------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------------

def test_straight_curve_points(curves):
    assert curves.freq(15, 0.30) == pytest.approx(2.72e9)
    assert curves.freq(0, 0.85) == pytest.approx(3.22e9)
    assert curves.freq(7, 0.60) == pytest.approx(2.72e9 + 8 * STEP_HZ + 0.30 * KVCO)
    assert curves.freq(7, 0.20) == pytest.approx(2.72e9 + 8 * STEP_HZ - 0.10 * KVCO)
    assert curves.vtune(7, 3.0e9) == pytest.approx(0.30 + (3.0e9 - 2.9456e9) / KVCO)


def test_band_zero_is_highest(curves):
    assert curves.freq(0, 0.6) - curves.freq(1, 0.6) == pytest.approx(STEP_HZ)


@pytest.mark.parametrize("name", ["curves_garbled.csv", "curves_short.csv",
                                  "curves_unnamed.csv", "curves_absent.csv"])
def test_bad_table_fails(name):
    with pytest.raises(plant.CurveError, match=name):
        plant.TuningCurves.from_csv(CASES / name)


def test_falling_band_fails():
    table = plant.straight_curves().freq_hz[:, ::-1]
    with pytest.raises(plant.CurveError):
        plant.TuningCurves(table)


def test_unknown_loop_parameter_fails():
    with pytest.raises(KeyError):
        plant.LoopParams.from_mapping({"icp_a": 1e-4, "kvco": 1e8})


# ----------------------------------------------------------------------------
# Oscillator and divider
# ----------------------------------------------------------------------------

def test_divider_count_over_window(curves):
    # 2.9876 GHz / 16 over 256 reference cycles is 382.4 edges
    loop = open_loop(curves, 7)
    start = len(loop.cycles)
    run(loop, loop.t + 256 * plant.T_REF, 16)
    assert len(loop.cycles) - start in (382, 383)
    assert loop.vctrl == pytest.approx(0.6, abs=1e-3)


def test_no_edge_without_oscillator(curves):
    loop = plant.Plant(curves, dead=True)
    loop.set_controls(band=7, bias_en=True, vco_en=True, div_en=True, preset=True)
    run(loop, 5e-6, 16)
    assert loop.cycles == []


def test_oscillator_waits_for_bias(curves):
    loop = open_loop(curves, 7)
    assert loop.cycles[0].t_s == pytest.approx(2.5e-6 + 16 / curves.freq(7, 0.6), rel=1e-3)


# ----------------------------------------------------------------------------
# Pump and filter
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("icp_a", [10e-6, 20e-6])
def test_pump_slope(curves, icp_a):
    # divider off, so every reference edge leaves the up switch on. A small
    # current keeps the drop across R2 inside the pump's window.
    loop = open_loop(curves, 7, icp_a=icp_a)
    loop.set_controls(div_en=False, preset=False, pump_en=True)
    loop.advance(loop.t + 0.5e-6)
    v_start = loop.vctrl
    loop.advance(loop.t + 0.2e-6)
    p = loop.p
    c_total = p.c1_f + p.c2_f + p.c3_f + p.c_var_f
    assert (loop.vctrl - v_start) / 0.2e-6 == pytest.approx(icp_a * 7 / 8 / c_total, rel=0.03)


@pytest.mark.parametrize("band, lock_v", [(7, 0.30 + (3.0e9 - 2.9456e9) / KVCO),
                                          (6, 0.30 + (3.0e9 - 2.9738e9) / KVCO)])
def test_loop_finds_lock_from_either_side(curves, band, lock_v):
    settling, final = lock_settling_us(curves, 120e-6, band)
    assert final == pytest.approx(lock_v, abs=2e-3)
    assert settling < 5


def step_settling_us(curves, icp_a):
    # a 2 MHz drop of the band, settled to a tenth of its vctrl step
    loop = open_loop(curves, 7, icp_a=icp_a)
    loop.set_controls(pump_en=True, preset=False)
    run(loop, 20e-6, 24)
    loop.drift_hz = -2e6
    stepped = loop.t
    trace = []
    run(loop, 40e-6, 24, trace)
    final = trace[-1][1]
    assert final - 0.6884 == pytest.approx(2e6 / KVCO, rel=0.05)
    return (max(t for t, v in trace if abs(v - final) > 0.1 * 2e6 / KVCO) - stepped) * 1e6


def test_icp_sets_settling(curves):
    half    = step_settling_us(curves, 60e-6)
    nominal = step_settling_us(curves, 120e-6)
    double  = step_settling_us(curves, 240e-6)
    assert half > 1.5 * nominal > 1.5 * 1.5 * double


def test_bleed_sets_locked_lead(curves):
    loop = open_loop(curves, 7)
    loop.set_controls(pump_en=True, preset=False)
    run(loop, 20e-6, 24)
    lead = [(edge.t_s - loop.t0) % plant.T_REF for edge in loop.cycles[-8:]]
    assert lead == pytest.approx([plant.T_REF / 8] * 8, abs=20e-12)


def test_three_point_table_reads_back(tmp_path):
    full = plant.straight_curves()
    keep = [0, 2, 4]
    three = plant.TuningCurves(full.freq_hz[:, keep], tuple(full.vtune_v[keep]))
    path = tmp_path / "three.csv"
    three.write_csv(path, "a test")
    back = plant.TuningCurves.from_csv(path)
    assert tuple(back.vtune_v) == pytest.approx((0.30, 0.60, 0.85))
    assert back.freq(7, 0.45) == pytest.approx(full.freq(7, 0.45))


def test_table_with_a_band_short_of_a_vtune_fails(tmp_path):
    path = tmp_path / "uneven.csv"
    plant.straight_curves().write_csv(path, "a test")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if line != lines[3]) + "\n")
    with pytest.raises(plant.CurveError, match="lacks"):
        plant.TuningCurves.from_csv(path)


def test_table_of_two_vtunes_fails(tmp_path):
    full = plant.straight_curves()
    two = plant.TuningCurves(full.freq_hz[:, [0, 4]], (0.30, 0.85))
    path = tmp_path / "two.csv"
    two.write_csv(path, "a test")
    with pytest.raises(plant.CurveError, match="3 or more"):
        plant.TuningCurves.from_csv(path)
