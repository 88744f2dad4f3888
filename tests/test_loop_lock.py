# ============================================================================
# test_loop_lock.py   Ten-cycle runs on every block, started in lock
# ============================================================================
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop                     # noqa: E402
import loop_measure as measure  # noqa: E402
from loop_waves import (DELAY, ICC, IDD, INVERTERS, LEAD, POWER,  # noqa: E402
                        Corner, divider_edges, pulse)

GAIN      = 100e-6
VCTRL     = 0.69
C_FILTER  = 150e-12
EDGES     = 24


def write_run(folder, stem, plan, div, words, gain=GAIN, t_stop=None, follow=False):
    """A whole-deck run: oscillator at F_TARGET, the divider at div, the
    reference edges of the plan (or at the plan's lead ahead of div when
    following), and in each cycle a pump current of gain times the lead
    beyond LEAD, which vtune integrates into C_FILTER."""
    t_stop = plan["t_stop"] if t_stop is None else t_stop
    time = np.arange(0, t_stop, 4e-12)
    ref = plan["ref_src"] + INVERTERS
    if follow:
        ref = div[np.searchsorted(div, plan["div"][0] - 1e-12):][:ref.size] - plan["lead"]
    current = np.zeros_like(time)
    for edge in ref:
        lead = div[np.searchsorted(div, edge)] - edge
        current[(time >= edge) & (time < edge + 1e-9)] = gain * (lead - LEAD) / 1e-9
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    swing = 0.3 * np.sin(2 * np.pi * loop.F_TARGET * time)
    columns = [time, pulse(time, ref, 4e-9), pulse(time, div[div < t_stop], 2e-9),
               0.6 + swing, 0.6 - swing, VCTRL + charge / C_FILTER, current,
               np.full_like(time, -IDD), np.full_like(time, -ICC)]
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{stem}.txt", "w") as handle:
        handle.write("time v(ref) v(div) v(op) v(on) v(vtune) i(vsense) i(vdd) i(vcc)\n")
        np.savetxt(handle, np.column_stack(columns))
    logged = div[div + 300e-12 < t_stop]
    (folder / "mash_words.txt").write_text(
        "".join(f"{(edge + 300e-12) * 1e12:.0f} {word}\n" for edge, word in zip(logged, words)))
    return folder


def one_run(tmp_path, offset, gain=GAIN, slip=None):
    edges, words = divider_edges(EDGES)
    div, _ = divider_edges(EDGES, slip)
    plan = loop.lock_plan(edges, LEAD, offset, INVERTERS)
    stem = f"loop_lock_{'plus' if offset > 0 else 'minus'}"
    folder = write_run(tmp_path / stem, stem, plan, div, words, gain, follow=slip is not None)
    return loop.lock_result(Corner, folder, stem, plan, edges, DELAY)


def judged(results):
    return measure.correction_sign([(result["offset"], result["charge"], result["change"]) for result in results])


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", loop.LOCK_OFFSETS)
def test_plan_leads_the_predicted_edges_by_the_lock_lead_and_offset(offset):
    edges, _ = divider_edges(EDGES)
    plan = loop.lock_plan(edges, LEAD, offset, INVERTERS)
    assert plan["cycles"] == loop.LOCKED_CYCLES + 1
    assert plan["div"][0] == edges[1] and plan["div"][-1] == edges[loop.LOCKED_CYCLES + 2]
    assert np.allclose(plan["div"] - plan["ref_src"] - INVERTERS, LEAD + offset, rtol=0, atol=1e-15)
    assert plan["lead"] == pytest.approx(LEAD + offset)
    assert plan["start"] == pytest.approx(plan["ref_src"][1] + INVERTERS - loop.CHARGE_LEAD)
    assert plan["stop"] == pytest.approx(plan["ref_src"][-1] + INVERTERS - loop.CHARGE_LEAD)
    assert plan["stop"] - plan["start"] == pytest.approx(loop.LOCKED_CYCLES * loop.T_REF, abs=1e-9)
    assert plan["stop"] < plan["div"][-1] < plan["t_stop"]
    assert plan["t_stop"] == pytest.approx(edges[loop.LOCKED_CYCLES + 2] + loop.LOCK_TAIL)
    assert edges[0] < plan["t_on"] < plan["ref_src"][0]


@pytest.mark.parametrize("offset", loop.LOCK_OFFSETS)
def test_window_begins_after_the_reset_cycles_pulse(offset):
    edges, _ = divider_edges(EDGES)
    plan = loop.lock_plan(edges, 0.96e-9, offset, INVERTERS)
    assert plan["div"][1] - plan["div"][0] == pytest.approx(loop.RESET_RATIO / loop.F_TARGET)
    assert plan["start"] > plan["div"][0] + 0.5e-9
    assert plan["start"] < plan["ref_src"][1] + INVERTERS


def test_plan_offsets_differ_only_in_the_reference():
    edges, _ = divider_edges(EDGES)
    plus, minus = (loop.lock_plan(edges, LEAD, offset, INVERTERS) for offset in (400e-12, -400e-12))
    assert np.allclose(minus["ref_src"] - plus["ref_src"], 800e-12, rtol=0, atol=1e-15)
    assert np.array_equal(plus["div"], minus["div"])


def test_plan_fails_short_or_unreadable_inputs():
    edges, _ = divider_edges(EDGES)
    with pytest.raises(measure.MeasureError):
        loop.lock_plan(edges[:loop.LOCKED_CYCLES + 2], LEAD, 400e-12, INVERTERS)
    with pytest.raises(measure.MeasureError):
        loop.lock_plan(edges, float("nan"), 400e-12, INVERTERS)
    with pytest.raises(measure.MeasureError):
        loop.lock_plan(edges, LEAD, -1.5e-9, INVERTERS)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_runs_give_charge_lead_vctrl_power_and_count(tmp_path):
    plus, minus = one_run(tmp_path, 400e-12), one_run(tmp_path, -400e-12)
    expected = GAIN * 400e-12 * loop.LOCKED_CYCLES
    assert plus["charge"] == pytest.approx(expected, rel=0.02)
    assert minus["charge"] == pytest.approx(-expected, rel=0.02)
    assert plus["change"] == pytest.approx(expected / C_FILTER, rel=0.02)
    assert minus["change"] == pytest.approx(-expected / C_FILTER, rel=0.02)
    assert plus["lead"] == pytest.approx(LEAD + 400e-12, abs=2e-12)
    assert minus["lead"] == pytest.approx(LEAD - 400e-12, abs=2e-12)
    for result in (plus, minus):
        assert result["power"] == pytest.approx(POWER, rel=1e-6)
        assert result["count_errors"] == 0
        assert result["cycles_counted"] == loop.LOCKED_CYCLES + 1
        assert result["prediction"] < 5e-12
    assert judged([plus, minus]) == 1
    assert judged([minus, plus]) == 1


def test_gain_from_two_runs_or_one_against_the_lock(tmp_path):
    plus, minus = one_run(tmp_path, 400e-12), one_run(tmp_path, -400e-12)
    assert loop.pump_gain([plus, minus], LEAD) == pytest.approx(GAIN, rel=0.02)
    assert loop.pump_gain([minus, plus], LEAD) == pytest.approx(GAIN, rel=0.02)
    assert loop.pump_gain([plus], LEAD) == pytest.approx(GAIN, rel=0.02)
    assert loop.pump_gain([minus], LEAD) == pytest.approx(GAIN, rel=0.02)


def test_swapped_pump_reads_zero(tmp_path):
    plus, minus = one_run(tmp_path, 400e-12, gain=-GAIN), one_run(tmp_path, -400e-12, gain=-GAIN)
    assert plus["charge"] < 0 < minus["charge"]
    assert plus["change"] < 0 < minus["change"]
    assert judged([plus]) == 0 and judged([minus]) == 0
    assert judged([plus, minus]) == 0
    assert loop.pump_gain([plus, minus], LEAD) == pytest.approx(-GAIN, rel=0.02)


def test_one_wrong_run_fails_the_pair_in_either_order(tmp_path):
    right = one_run(tmp_path / "right", 400e-12)
    wrong = one_run(tmp_path / "wrong", -400e-12, gain=-GAIN)
    assert judged([right]) == 1
    assert judged([right, wrong]) == 0
    assert judged([wrong, right]) == 0


def test_slipped_divider_edge_is_counted(tmp_path):
    result = one_run(tmp_path, 400e-12, slip=6)
    assert result["count_errors"] == 2
    assert result["prediction"] == pytest.approx(1 / loop.F_TARGET, rel=0.02)


# ----------------------------------------------------------------------------
# Short, off-lead, missing and garbled runs
# ----------------------------------------------------------------------------

def test_short_or_off_lead_runs_fail(tmp_path):
    edges, words = divider_edges(EDGES)
    plan = loop.lock_plan(edges, LEAD, 400e-12, INVERTERS)
    short = write_run(tmp_path / "short", "loop_lock_plus", plan, edges, words, t_stop=plan["stop"] - loop.T_REF)
    with pytest.raises(measure.MeasureError):
        loop.lock_result(Corner, short, "loop_lock_plus", plan, edges, DELAY)
    off = loop.lock_plan(edges, LEAD, -400e-12, INVERTERS)
    folder = write_run(tmp_path / "off", "loop_lock_plus", off, edges, words)
    with pytest.raises(measure.MeasureError):
        loop.lock_result(Corner, folder, "loop_lock_plus", plan, edges, DELAY)


def test_garbled_or_missing_files_fail(tmp_path):
    edges, words = divider_edges(EDGES)
    plan = loop.lock_plan(edges, LEAD, -400e-12, INVERTERS)
    folder = write_run(tmp_path / "run", "loop_lock_minus", plan, edges, words)
    (folder / "mash_words.txt").write_text("1372 sixteen\n")
    with pytest.raises(measure.MeasureError):
        loop.lock_result(Corner, folder, "loop_lock_minus", plan, edges, DELAY)
    (folder / "mash_words.txt").unlink()
    with pytest.raises(OSError):
        loop.lock_result(Corner, folder, "loop_lock_minus", plan, edges, DELAY)
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    (garbled / "loop_lock_minus.txt").write_text("time v(ref) v(div)\n0 0 nothing\n")
    with pytest.raises(measure.MeasureError):
        loop.lock_result(Corner, garbled, "loop_lock_minus", plan, edges, DELAY)


# ----------------------------------------------------------------------------
# Reference path delay
# ----------------------------------------------------------------------------

def write_reference(path, edges, delay, columns=("v(ref_src)", "v(ref)")):
    time = np.arange(0, edges[-1] + loop.T_REF, 1e-12)
    values = [pulse(time, edges, 4e-9), pulse(time, edges + delay, 4e-9)]
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack([time] + values))
    return path


def test_reference_delay_known_answer(tmp_path):
    edges = 2e-9 + loop.T_REF * np.arange(3)
    path = write_reference(tmp_path / "delay.txt", edges, 51e-12)
    assert loop.reference_delay_result(path, edges, 1.2) == pytest.approx(51e-12, abs=0.5e-12)
    path = write_reference(tmp_path / "double.txt", edges, 102e-12)
    assert loop.reference_delay_result(path, edges, 1.2) == pytest.approx(102e-12, abs=0.5e-12)


def test_reference_delay_fails_swapped_missing_or_garbled_edges(tmp_path):
    edges = 2e-9 + loop.T_REF * np.arange(3)
    swapped = write_reference(tmp_path / "swapped.txt", edges, -51e-12)
    with pytest.raises(measure.MeasureError):
        loop.reference_delay_result(swapped, edges, 1.2)
    missing = write_reference(tmp_path / "missing.txt", edges[:2], 51e-12)
    with pytest.raises(measure.MeasureError):
        loop.reference_delay_result(missing, edges, 1.2)
    unnamed = write_reference(tmp_path / "unnamed.txt", edges, 51e-12, ("v(a)", "v(b)"))
    with pytest.raises(measure.MeasureError):
        loop.reference_delay_result(unnamed, edges, 1.2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ref_src) v(ref)\n0 0 nothing\n")
    with pytest.raises(measure.MeasureError):
        loop.reference_delay_result(garbled, edges, 1.2)
