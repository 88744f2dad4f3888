# ============================================================================
# test_reference.py   Log check and CPU time of the reference deck
# ============================================================================
import importlib.util
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
spec = importlib.util.spec_from_file_location("reference", ROOT / ".ci/reference.py")
reference = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reference)

GOOD = (CASES / "reference_run.log").read_text()

FAKE_NGSPICE = """#!{python}
import os, sys, time
while time.process_time() < {seconds}:
    pass
sys.stdout.write(open(os.environ["REFERENCE_CASE"]).read())
sys.exit({status})
"""


def fake_ngspice(folder, seconds, status=0):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, seconds=seconds, status=status))
    script.chmod(0o755)
    return bin_folder


# ----------------------------------------------------------------------------
# Log check
# ----------------------------------------------------------------------------

def test_whole_run_passes():
    reference.check(GOOD, 0)


def test_exit_status_fails():
    with pytest.raises(reference.ReferenceError, match="status 1"):
        reference.check(GOOD, 1)


def test_run_stopped_before_its_end_fails():
    cut = GOOD[:GOOD.index("q_m1000")]
    with pytest.raises(reference.ReferenceError):
        reference.check(cut, 0)


def test_end_line_missing_fails():
    with pytest.raises(reference.ReferenceError, match="stopped"):
        reference.check(GOOD.replace(reference.END, ""), 0)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(up)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1e-21: trouble with node \"up\"",
    "tran simulation(s) aborted",
    "meas tran wdn_zero trig v(dn) val=0.6 td=8n rise=1 failed!",
])
def test_error_line_fails(line):
    text = GOOD.replace("Initial Transient Solution", "Initial Transient Solution\n" + line, 1)
    with pytest.raises(reference.ReferenceError, match="log shows"):
        reference.check(text, 0)


def test_missing_figure_fails():
    text = "\n".join(line for line in GOOD.split("\n") if not line.startswith("wdn_zero"))
    with pytest.raises(reference.ReferenceError, match="wdn_zero"):
        reference.check(text, 0)


def test_empty_log_fails():
    with pytest.raises(reference.ReferenceError):
        reference.check("", 0)


# ----------------------------------------------------------------------------
# CPU time of a run
# ----------------------------------------------------------------------------

def test_cpu_seconds_of_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, 0.5)}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("REFERENCE_CASE", str(CASES / "reference_run.log"))
    seconds = reference.run(tmp_path / "run")
    assert 0.45 <= seconds < 0.8
    assert reference.END in (tmp_path / "run/reference.log").read_text()


def test_failed_run_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, 0, status=1)}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("REFERENCE_CASE", str(CASES / "reference_run.log"))
    assert reference.main([str(tmp_path / "run")]) == 1
    assert "reference deck failed" in capsys.readouterr().err


def test_garbled_log_exits_nonzero(tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(GOOD.replace("=  ", "=  x"))
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, 0)}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("REFERENCE_CASE", str(garbled))
    assert reference.main([str(tmp_path / "run")]) == 1


def test_missing_ngspice_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert reference.main([str(tmp_path / "run")]) == 1
