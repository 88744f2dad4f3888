# ============================================================================
# test_loop_lock.py   Ten-cycle run on every block, started in lock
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


def write_run(folder, plan, div, words, t_stop=None, lead=LEAD):
    """A whole-deck run: oscillator at F_TARGET, the divider at div, the
    reference `lead` ahead of each divider edge the plan compares."""
    t_stop = plan["t_stop"] if t_stop is None else t_stop
    time = np.arange(0, t_stop, 4e-12)
    compared = div[(div >= plan["div"][0] - 1e-12) & (div <= plan["div"][-1] + 1e-12)]
    swing = 0.3 * np.sin(2 * np.pi * loop.F_TARGET * time)
    columns = [time, pulse(time, compared - lead, 4e-9), pulse(time, div[div < t_stop], 2e-9),
               0.6 + swing, 0.6 - swing, np.full_like(time, 0.69), np.zeros_like(time),
               np.full_like(time, -IDD), np.full_like(time, -ICC)]
    folder.mkdir(exist_ok=True)
    with open(folder / "loop_lock.txt", "w") as handle:
        handle.write("time v(ref) v(div) v(op) v(on) v(vtune) i(vsense) i(vdd) i(vcc)\n")
        np.savetxt(handle, np.column_stack(columns))
    logged = div[div + 300e-12 < t_stop]
    (folder / "mash_words.txt").write_text(
        "".join(f"{(edge + 300e-12) * 1e12:.0f} {word}\n" for edge, word in zip(logged, words)))
    return folder


def test_plan_covers_the_reset_cycle_and_ten_more():
    div, _ = divider_edges(24)
    plan = loop.lock_plan(div, LEAD, INVERTERS)
    assert plan["cycles"] == loop.LOCKED_CYCLES + 1
    assert plan["div"][0] == div[1] and plan["div"][-1] == div[loop.LOCKED_CYCLES + 2]
    assert np.allclose(plan["div"] - plan["ref_src"] - INVERTERS, LEAD)
    assert plan["t_stop"] == pytest.approx(div[loop.LOCKED_CYCLES + 2] + loop.LOCK_TAIL)
    assert plan["power_start"] == pytest.approx(plan["ref_src"][-1] + INVERTERS - loop.CHARGE_LEAD
                                                - loop.POWER_CYCLES * loop.T_REF)
    assert div[0] < plan["t_on"] < plan["ref_src"][0]
    with pytest.raises(measure.MeasureError):
        loop.lock_plan(div[:loop.LOCKED_CYCLES + 2], LEAD, INVERTERS)


def test_result_known_answer(tmp_path):
    div, words = divider_edges(24)
    plan = loop.lock_plan(div, LEAD, INVERTERS)
    folder = write_run(tmp_path / "run", plan, div, words)
    result = loop.lock_result(Corner, folder, "loop_lock", plan, div, DELAY)
    assert result["count_errors"] == 0
    assert result["cycles_counted"] == loop.LOCKED_CYCLES + 1
    assert result["power"] == pytest.approx(POWER, rel=1e-6)
    assert result["prediction"] < 5e-12


def test_result_sees_a_wrong_count(tmp_path):
    div, words = divider_edges(24)
    plan = loop.lock_plan(div, LEAD, INVERTERS)
    slipped, _ = divider_edges(24, slip=6)
    folder = write_run(tmp_path / "run", plan, slipped, words)
    result = loop.lock_result(Corner, folder, "loop_lock", plan, div, DELAY)
    assert result["count_errors"] == 2
    assert result["prediction"] == pytest.approx(1 / loop.F_TARGET, rel=0.02)


def test_result_fails_short_or_off_lead_runs(tmp_path):
    div, words = divider_edges(24)
    plan = loop.lock_plan(div, LEAD, INVERTERS)
    short = write_run(tmp_path / "short", plan, div, words, t_stop=plan["div"][-2] + 0.5e-9)
    with pytest.raises(measure.MeasureError):
        loop.lock_result(Corner, short, "loop_lock", plan, div, DELAY)
    off = write_run(tmp_path / "off", plan, div, words, lead=LEAD + 0.5e-9)
    with pytest.raises(measure.MeasureError):
        loop.lock_result(Corner, off, "loop_lock", plan, div, DELAY)


def test_result_fails_garbled_or_missing_files(tmp_path):
    div, words = divider_edges(24)
    plan = loop.lock_plan(div, LEAD, INVERTERS)
    folder = write_run(tmp_path / "run", plan, div, words)
    (folder / "mash_words.txt").write_text("1372 sixteen\n")
    with pytest.raises(measure.MeasureError):
        loop.lock_result(Corner, folder, "loop_lock", plan, div, DELAY)
    (folder / "mash_words.txt").unlink()
    with pytest.raises(OSError):
        loop.lock_result(Corner, folder, "loop_lock", plan, div, DELAY)
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    (garbled / "loop_lock.txt").write_text("time v(ref) v(div)\n0 0 nothing\n")
    with pytest.raises(measure.MeasureError):
        loop.lock_result(Corner, garbled, "loop_lock", plan, div, DELAY)
