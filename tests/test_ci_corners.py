# ============================================================================
# test_ci_corners.py   Corners of the long benches in CI
# ============================================================================
import os
import pathlib
import subprocess
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import ci_corners  # noqa: E402


def test_every_corner_without_the_option():
    assert ci_corners.corners_in_ci(["--other"]) is None


def test_named_corners_are_split():
    assert ci_corners.corners_in_ci(["--corners", "tt,slow"]) == ["tt", "slow"]


def test_missing_list_fails():
    with pytest.raises(ValueError):
        ci_corners.corners_in_ci(["--corners"])


def test_corner_left_out_exits_with_failure(tmp_path):
    env = dict(os.environ, SIGNOFF_CORNER="slow")
    run = subprocess.run([sys.executable, str(BENCHES / "loop.py"), "--corners", "tt"],
                         env=env, cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "not run at slow" in run.stderr


def test_pulse_corner_left_out_exits_with_failure(tmp_path):
    env = dict(os.environ, SIGNOFF_CORNER="fast")
    run = subprocess.run([sys.executable, str(BENCHES / "pump_curve.py"), "--corners", "tt"],
                         env=env, cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "pulse bench not run at fast" in run.stderr
    assert "make pump-pulse" in run.stderr
