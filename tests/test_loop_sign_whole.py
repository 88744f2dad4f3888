# ============================================================================
# test_loop_sign_whole.py   Sign runs with every block on transistors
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
EDGES     = 30


def write_run(folder, stem, plan, div, words, gain=GAIN, t_stop=None):
    """A whole-deck sign run: oscillator at F_TARGET, the divider at div, and a
    pump current in each cycle that is gain times the lead beyond LEAD."""
    t_stop = plan["t_stop"] if t_stop is None else t_stop
    time = np.arange(0, t_stop, 4e-12)
    ref = plan["ref_src"] + INVERTERS
    current = np.zeros_like(time)
    for edge in ref:
        lead = div[np.searchsorted(div, edge)] - edge
        current[(time >= edge) & (time < edge + 1e-9)] = gain * (lead - LEAD) / 1e-9
    swing = 0.3 * np.sin(2 * np.pi * loop.F_TARGET * time)
    columns = [time, pulse(time, ref, 4e-9), pulse(time, div[div < t_stop], 2e-9),
               0.6 + swing, 0.6 - swing, np.full_like(time, 0.69), current,
               np.full_like(time, -IDD), np.full_like(time, -ICC)]
    folder.mkdir(exist_ok=True)
    with open(folder / f"{stem}.txt", "w") as handle:
        handle.write("time v(ref) v(div) v(op) v(on) v(vtune) i(vsense) i(vdd) i(vcc)\n")
        np.savetxt(handle, np.column_stack(columns))
    logged = div[div + 300e-12 < t_stop]
    (folder / "mash_words.txt").write_text(
        "".join(f"{(edge + 300e-12) * 1e12:.0f} {word}\n" for edge, word in zip(logged, words)))
    return folder


def both_runs(tmp_path, gain=GAIN, slip=None):
    edges, words = divider_edges(EDGES)
    div, _ = divider_edges(EDGES, slip)
    plans = loop.sign_plan(edges, LEAD, INVERTERS)
    results = {}
    for name, plan in plans.items():
        folder = write_run(tmp_path / name, f"loop_sign_{name}", plan, div, words, gain)
        results[name] = loop.sign_result(Corner, folder, f"loop_sign_{name}", plan, edges, DELAY)
    return results


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_charges_leads_gain_and_power(tmp_path):
    results = both_runs(tmp_path)
    expected = GAIN * loop.SIGN_OFFSET * loop.SIGN_CYCLES
    plus, minus = results["plus"], results["minus"]
    assert plus["charge"] == pytest.approx(expected, rel=0.02)
    assert minus["charge"] == pytest.approx(-expected, rel=0.02)
    assert plus["lead"] == pytest.approx(LEAD + loop.SIGN_OFFSET, abs=2e-12)
    assert minus["lead"] == pytest.approx(LEAD - loop.SIGN_OFFSET, abs=2e-12)
    gain = measure.incremental_gain(plus["charge"], minus["charge"], plus["lead"], minus["lead"], loop.SIGN_CYCLES)
    assert gain == pytest.approx(GAIN, rel=0.02)
    assert measure.correction_sign(plus["charge"], minus["charge"]) == 1
    for result in results.values():
        assert result["power"] == pytest.approx(POWER, rel=1e-6)
        assert result["count_errors"] == 0
        assert result["cycles_counted"] == loop.PRECONDITION + loop.SIGN_CYCLES - 1
        assert result["prediction"] < 5e-12


def test_swapped_pump_gives_the_wrong_sign(tmp_path):
    results = both_runs(tmp_path, gain=-GAIN)
    assert results["plus"]["charge"] < 0 < results["minus"]["charge"]
    assert measure.correction_sign(results["plus"]["charge"], results["minus"]["charge"]) == 0


def test_slipped_divider_edge_is_counted(tmp_path):
    results = both_runs(tmp_path, slip=8)
    for result in results.values():
        assert result["count_errors"] == 2
        assert result["prediction"] == pytest.approx(1 / loop.F_TARGET, rel=0.02)


# ----------------------------------------------------------------------------
# Missing and garbled runs
# ----------------------------------------------------------------------------

def test_short_run_fails(tmp_path):
    edges, words = divider_edges(EDGES)
    plan = loop.sign_plan(edges, LEAD, INVERTERS)["plus"]
    folder = write_run(tmp_path / "short", "loop_sign_plus", plan, edges, words,
                       t_stop=plan["start"] + 3 * loop.T_REF)
    with pytest.raises(measure.MeasureError):
        loop.sign_result(Corner, folder, "loop_sign_plus", plan, edges, DELAY)


def test_garbled_or_missing_files_fail(tmp_path):
    edges, words = divider_edges(EDGES)
    plan = loop.sign_plan(edges, LEAD, INVERTERS)["minus"]
    folder = write_run(tmp_path / "run", "loop_sign_minus", plan, edges, words)
    (folder / "mash_words.txt").write_text("1372 sixteen\n")
    with pytest.raises(measure.MeasureError):
        loop.sign_result(Corner, folder, "loop_sign_minus", plan, edges, DELAY)
    (folder / "mash_words.txt").unlink()
    with pytest.raises(OSError):
        loop.sign_result(Corner, folder, "loop_sign_minus", plan, edges, DELAY)
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    (garbled / "loop_sign_minus.txt").write_text("time v(ref) v(div)\n0 0 nothing\n")
    with pytest.raises(measure.MeasureError):
        loop.sign_result(Corner, garbled, "loop_sign_minus", plan, edges, DELAY)


def test_window_without_divider_edges_fails(tmp_path):
    edges, words = divider_edges(EDGES)
    plan = loop.sign_plan(edges, LEAD, INVERTERS)["plus"]
    folder = write_run(tmp_path / "run", "loop_sign_plus", plan, edges, words)
    gap = (edges[5] + 0.1e-9, edges[6] - 0.1e-9)
    with pytest.raises(measure.MeasureError):
        loop.whole_deck_figures(Corner, folder, "loop_sign_plus", loop.PRECONDITION, plan["start"] - loop.T_REF,
                                edges, DELAY, gap)
