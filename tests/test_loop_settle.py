# ============================================================================
# test_loop_settle.py   Start, tail and model replay of the settling run
# ============================================================================
import pathlib
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop                     # noqa: E402
import loop_measure as measure  # noqa: E402

VDD  = 1.2
RAMP = 25e-12


# ----------------------------------------------------------------------------
# Synthetic settling run
# ----------------------------------------------------------------------------

def quantization(words):
    """Commanded cycles from the first comparison, less the fraction, in seconds."""
    cycles = np.concatenate(([0], np.cumsum(words)))
    return (cycles - np.arange(cycles.size) * loop.F_TARGET / loop.F_REF) / loop.F_TARGET


def square(edges, stop):
    """Rising edges at the given times, high for half a reference period."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - RAMP, 0.0), (edge + RAMP, VDD),
                   (edge + loop.T_REF / 2 - RAMP, VDD), (edge + loop.T_REF / 2 + RAMP, 0.0)]
    points.append((stop, 0.0))
    return np.array(points)


def settling_files(folder, start=1e-9, tau=0.5e-6, lead=0.96e-9, words=None):
    """loop_settle.txt and mash_words.txt of a loop whose corrected error decays
    from start to its level as exp(-t / tau) after the first comparison."""
    planned = loop.settling_words()
    words = planned if words is None else words
    cycles = int((loop.SETTLE_STOP - 30e-9) / loop.T_REF)
    ref = loop.FIRST_REF + loop.T_REF * np.arange(loop.RESET_CYCLES + cycles + 2)
    compared = ref[loop.RESET_CYCLES:loop.RESET_CYCLES + cycles]
    offset = compared - compared[0]
    error = quantization(planned[:cycles])[:cycles]
    locked = (compared >= loop.LOCK_WINDOW[0]) & (compared <= loop.LOCK_WINDOW[1])
    div = compared + lead + error - np.mean(error[locked]) + start * np.exp(-offset / tau)
    div = np.concatenate((div[0] - np.array([2, 1]) * loop.RESET_RATIO / loop.F_TARGET, div))

    grid = np.unique(np.concatenate((square(ref, loop.SETTLE_STOP)[:, 0], square(div, loop.SETTLE_STOP)[:, 0])))
    ref_wave, div_wave = square(ref, loop.SETTLE_STOP), square(div, loop.SETTLE_STOP)
    columns = [grid, np.interp(grid, *ref_wave.T), np.interp(grid, *div_wave.T),
               np.full(grid.size, 0.69), np.full(grid.size, 0.69), np.zeros(grid.size)]
    np.savetxt(folder / "loop_settle.txt", np.column_stack(columns),
               header="time v(ref) v(div) v(vtune) v(vcp) i(vsense)", comments="")
    logged = np.concatenate(([loop.RESET_RATIO], words[:div.size - 1]))
    with open(folder / "mash_words.txt", "w") as handle:
        for edge, word in zip(div, logged):
            handle.write(f"{(edge + 0.3e-9) * 1e12:.3f} {word}\n")
    return types.SimpleNamespace(folder=folder, vdd=VDD)


# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------

def test_start_is_placed_behind_lock_by_the_words_mean():
    timing = loop.settling_timing()
    words = loop.settling_words()
    k = np.arange(words.size + 1)
    ref = loop.FIRST_REF + (loop.RESET_CYCLES + k) * loop.T_REF
    lead = timing["compared"] + k * loop.T_REF + quantization(words) - ref
    locked = (ref >= loop.LOCK_WINDOW[0]) & (ref <= loop.LOCK_WINDOW[1])
    assert np.mean(lead[locked]) == pytest.approx(loop.LEAD + loop.PHASE_ERROR, abs=1e-12)

    # the words after reset put lock 2.28 oscillator cycles behind a uniform train
    shift = timing["compared"] - (loop.FIRST_REF + loop.RESET_CYCLES * loop.T_REF + loop.LEAD + loop.PHASE_ERROR)
    assert shift == pytest.approx(2.28 / loop.F_TARGET, abs=5e-12)
    assert list(words[:5]) == [23, 23, 23, 23, 26]
    assert timing["compared"] - loop.RESET_RATIO / loop.F_TARGET < timing["t_enable"] < timing["compared"]


def test_settling_result_measures_the_start_and_the_tail(tmp_path):
    corner = settling_files(tmp_path, start=1e-9, tau=0.5e-6)
    settled = loop.settling_result(corner, tmp_path)
    assert settled["start"] == pytest.approx(1e-9, abs=2e-12)
    assert settled["tail"] == pytest.approx(0.5e-6, rel=0.01)
    assert settled["lead"] == pytest.approx(0.96e-9, abs=2e-12)
    assert abs(settled["freq_error_ppm"]) < 0.5
    assert settled["error"][0] == settled["start"]
    assert (tmp_path / "loop_settle.csv").is_file()

    behind = loop.settling_result(settling_files(tmp_path, start=0.5e-9, tau=1e-6), tmp_path)
    assert behind["start"] == pytest.approx(0.5e-9, abs=2e-12)
    assert behind["tail"] == pytest.approx(1e-6, rel=0.01)
    ahead = loop.settling_result(settling_files(tmp_path, start=-1e-9, tau=0.5e-6), tmp_path)
    assert ahead["start"] == pytest.approx(-1e-9, abs=2e-12)


def test_settling_result_refuses_other_words_and_a_short_run(tmp_path):
    words = loop.settling_words().copy()
    words[[3, 4]] = words[[4, 3]]
    with pytest.raises(measure.MeasureError, match="differ from the model"):
        loop.settling_result(settling_files(tmp_path, words=words), tmp_path)

    settling_files(tmp_path)
    lines = (tmp_path / "loop_settle.txt").read_text().splitlines()
    (tmp_path / "loop_settle.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(measure.MeasureError):
        loop.settling_result(types.SimpleNamespace(folder=tmp_path, vdd=VDD), tmp_path)

    settling_files(tmp_path)
    (tmp_path / "loop_settle.txt").write_text("\n".join(lines[:2000] + ["garbled row"] + lines[2000:]) + "\n")
    with pytest.raises(measure.MeasureError):
        loop.settling_result(types.SimpleNamespace(folder=tmp_path, vdd=VDD), tmp_path)


# ----------------------------------------------------------------------------
# Model replay
# ----------------------------------------------------------------------------

def first_order(fc_hz=1e6):
    """A loop whose filter is a plain resistor: the phase error decays as exp(-2 pi fc t)."""
    resistance = 10e3
    kvco = 2 * np.pi * fc_hz * 23.76 / (120e-6 * resistance)
    return loop.loop_model.LoopParams(icp_a=120e-6, kvco_hz_v=kvco, n=23.76,
                                      z=lambda f: np.full(np.shape(f), resistance, dtype=complex))


def settled_case(start=1e-9, fc_hz=1e6):
    times = 18e-9 + loop.T_REF * np.arange(int(5.7e-6 / loop.T_REF))
    error = start * np.exp(-2 * np.pi * fc_hz * (times - times[0]))
    return {"times": times, "error": error, "start": start}


def test_model_error_of_a_matching_response_either_sign():
    assert loop.model_error_pct(settled_case(), first_order()) < 1.0
    assert loop.model_error_pct(settled_case(-1e-9), first_order()) < 1.0


def test_model_error_of_twice_the_loop_speed_or_start_and_the_swapped_sign():
    assert loop.model_error_pct(settled_case(), first_order(2e6)) > 20
    assert loop.model_error_pct(settled_case(fc_hz=2e6), first_order()) > 20
    assert loop.model_error_pct(dict(settled_case(), start=2e-9), first_order()) == pytest.approx(50, abs=1)
    away = settled_case()
    away["error"] = 2 * away["start"] - away["error"]
    assert loop.model_error_pct(away, first_order()) == pytest.approx(200, abs=4)


def test_model_error_needs_a_start_and_whole_input():
    case = settled_case()
    with pytest.raises(measure.MeasureError):
        loop.model_error_pct({name: value[:5] if name != "start" else value for name, value in case.items()},
                             first_order())
    with pytest.raises(measure.MeasureError):
        loop.model_error_pct(dict(case, error=np.where(case["times"] > 2e-6, np.nan, case["error"])), first_order())
    with pytest.raises(measure.MeasureError):
        loop.model_error_pct(dict(case, start=0.0), first_order())
    with pytest.raises(measure.MeasureError):
        loop.model_error_pct(dict(case, error=case["error"][:-1]), first_order())
