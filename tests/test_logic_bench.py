# ============================================================================
# test_logic_bench.py   Logic bench summary and lock from reset
# ============================================================================
import importlib.util
import json
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import plant  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic     = load("logic")
lock_time = load("lock_time")
CURVES    = ROOT / "tests" / "cases" / "curves_straight.csv"


def write_records(path, records):
    path.write_text("".join(json.dumps(record) + "\n" for record in records))
    return path


# ----------------------------------------------------------------------------
# Summary of the checks
# ----------------------------------------------------------------------------

def test_failures_count_checks_and_stopped_tests(tmp_path):
    records = [
        {"case": "a", "check": "one",   "passed": True,  "detail": ""},
        {"case": "a", "check": "two",   "passed": False, "detail": "x"},
        {"case": "b", "check": "three", "passed": False, "detail": "y"},
        {"case": "reset", "figure": "unknown_outputs", "value": 3},
    ]
    path = write_records(tmp_path / "results.jsonl", records)
    result = logic.summary(logic.read_results(path), ["drift_no_recal"])
    assert (result["failures"], result["checks"], result["unknown_outputs"]) == (3, 3, 3)


def test_missing_reset_figure_fails(tmp_path):
    path = write_records(tmp_path / "results.jsonl",
                         [{"case": "a", "check": "one", "passed": True, "detail": ""}])
    with pytest.raises(logic.BenchError, match="unknown outputs"):
        logic.summary(logic.read_results(path), [])


def test_garbled_or_missing_results_fail(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text('{"case": "a", "check": "one", "passed": true, "detail": ""}\nnot a record\n')
    with pytest.raises(logic.BenchError, match="line 2"):
        logic.read_results(path)
    with pytest.raises(logic.BenchError, match="missing"):
        logic.read_results(tmp_path / "absent.jsonl")


def test_stopped_tests_from_xml(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="t">'
                    '<testcase name="good"/>'
                    '<testcase name="bad"><failure message="x"/></testcase>'
                    '<testcase name="worse"><error message="y"/></testcase>'
                    '</testsuite></testsuites>')
    assert logic.read_failed_tests(path) == ["bad", "worse"]
    path.write_text("<testsuites/>")
    with pytest.raises(logic.BenchError, match="no test"):
        logic.read_failed_tests(path)


# ----------------------------------------------------------------------------
# Lock from reset
# ----------------------------------------------------------------------------

def test_lock_time_inputs_checked(tmp_path):
    with pytest.raises(plant.CurveError):
        lock_time.lock_time_us(tmp_path / "absent.csv")
    with pytest.raises(KeyError):
        lock_time.lock_time_us(CURVES, {"icp_a": 1e-4, "kvco_hz_v": 1e8})


def test_lock_time_from_reset(tmp_path):
    # bias wait 2.05 us and five counts of 2.05 us with their settling come first
    result = lock_time.run(CURVES, plant.LoopParams(bias_start_s=1e-6), folder=tmp_path)
    time_us = result["lock_time_us"]
    assert 12.9 < time_us < 40
    rise = next(t for t, _, _, locked in result["trace"] if locked == 1) * 1e6
    assert rise == pytest.approx(time_us, abs=0.1)
    assert 0.35 < result["vctrl_v"] < 0.80


def test_no_pump_current_gives_no_lock(tmp_path):
    frequency = (plant.straight_curves().freq(7, 0.6) + plant.straight_curves().freq(8, 0.6)) / 2
    time_us = lock_time.lock_time_us(CURVES, {"icp_a": 0.0, "bias_start_s": 1e-6},
                                     freq_hz=frequency, folder=tmp_path)
    assert math.isinf(time_us)


def test_reset_test_counts_unknown_bits(tmp_path):
    # band[3:0] and locked are left undriven in the stand-in
    logic.run_cocotb(tmp_path, "test_logic", {}, testcase="reset_outputs",
                     sources=[ROOT / "tests" / "cases" / "clkgen_ctrl_unknown.sv"])
    result = logic.summary(logic.read_results(tmp_path / "test_logic.jsonl"), [])
    assert (result["unknown_outputs"], result["failures"]) == (5, 1)
