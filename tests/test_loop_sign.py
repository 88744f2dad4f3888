# ============================================================================
# test_loop_sign.py   Sign runs on the detector and pump deck
# ============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop                     # noqa: E402
import loop_measure as measure  # noqa: E402

LEAD      = 1.0e-9
INVERTERS = 50e-12
VDD       = 1.2


class Corner:
    vdd = VDD


def pulse(time, edges, width):
    """Logic pulses rising at the edges, 20 ps ramps."""
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / 20e-12 + 0.5, 0, 1) - np.clip((time - edge - width) / 20e-12 + 0.5, 0, 1)
    return VDD * value


def write_run(folder, stem, plan, current_per_lead):
    """A run whose pump current in each cycle is proportional to the lead over
    the zero-charge one, as a charge-pump deck would give it."""
    time = np.arange(0, plan["t_stop"], 5e-12)
    ref = plan["ref_src"] + INVERTERS
    current = np.zeros_like(time)
    for ref_edge, div_edge in zip(ref, plan["div"]):
        window = (time >= ref_edge) & (time < ref_edge + 1e-9)
        current[window] = current_per_lead * (div_edge - ref_edge - LEAD) / 1e-9
    columns = [time, pulse(time, ref, 4e-9), pulse(time, plan["div"], 2e-9), current]
    folder.mkdir(exist_ok=True)
    with open(folder / f"{stem}.txt", "w") as handle:
        handle.write("time v(ref) v(div) i(vsense)\n")
        np.savetxt(handle, np.column_stack(columns))
    return folder


def test_plan_holds_the_lead_then_offsets_it_both_ways():
    plans = loop.reduced_sign_plan(LEAD, INVERTERS)
    for name, sign in (("plus", 1), ("minus", -1)):
        plan = plans[name]
        leads = plan["div"] - plan["ref_src"] - INVERTERS
        assert np.allclose(leads[:loop.PRECONDITION], LEAD)
        assert np.allclose(leads[loop.PRECONDITION:], LEAD + sign * loop.SIGN_OFFSET)
        assert plan["start"] == pytest.approx(plan["ref_src"][loop.PRECONDITION] + INVERTERS - loop.CHARGE_LEAD)
    assert np.array_equal(plans["plus"]["div"], plans["minus"]["div"])


def test_result_known_answer_and_swapped_pump(tmp_path):
    plans = loop.reduced_sign_plan(LEAD, INVERTERS)
    results = {}
    for name in plans:
        folder = write_run(tmp_path / name, f"loop_sign_{name}", plans[name], 100e-6)
        results[name] = loop.reduced_sign_result(Corner, folder, f"loop_sign_{name}", plans[name])
    expected = 100e-6 * loop.SIGN_OFFSET / 1e-9 * 1e-9 * loop.SIGN_CYCLES
    assert results["plus"]["charge"] == pytest.approx(expected, rel=0.02)
    assert results["minus"]["charge"] == pytest.approx(-expected, rel=0.02)
    assert results["plus"]["lead"] == pytest.approx(LEAD + loop.SIGN_OFFSET, abs=2e-12)
    assert measure.correction_sign(results["plus"]["charge"], results["minus"]["charge"]) == 1

    swapped = {}
    for name in plans:
        folder = write_run(tmp_path / f"swapped_{name}", f"loop_sign_{name}", plans[name], -100e-6)
        swapped[name] = loop.reduced_sign_result(Corner, folder, f"loop_sign_{name}", plans[name])
    assert measure.correction_sign(swapped["plus"]["charge"], swapped["minus"]["charge"]) == 0


def test_result_rejects_missing_edges_and_garbled_files(tmp_path):
    plan = loop.reduced_sign_plan(LEAD, INVERTERS)["plus"]
    short = dict(plan, div=plan["div"][:-2], ref_src=plan["ref_src"][:-2])
    assert short["t_stop"] == plan["t_stop"]
    folder = write_run(tmp_path / "short", "loop_sign_plus", short, 100e-6)
    with pytest.raises(measure.MeasureError):
        loop.reduced_sign_result(Corner, folder, "loop_sign_plus", plan)

    garbled = tmp_path / "garbled"
    garbled.mkdir()
    (garbled / "loop_sign_plus.txt").write_text("time v(ref) v(div) i(vsense)\n0 0 0 zero\n")
    with pytest.raises(measure.MeasureError):
        loop.reduced_sign_result(Corner, garbled, "loop_sign_plus", plan)
    with pytest.raises(OSError):
        loop.reduced_sign_result(Corner, tmp_path / "missing", "loop_sign_plus", plan)


def test_sign_deck_is_named_or_reduced():
    assert loop.sign_deck_named([]) == "reduced"
    assert loop.sign_deck_named(["--sign", "transistor"]) == "transistor"
    assert loop.sign_deck_named(["--corners", "tt", "--sign", "reduced"]) == "reduced"
    for argv in (["--sign"], ["--sign", "behavioural"]):
        with pytest.raises(ValueError):
            loop.sign_deck_named(argv)

