# ============================================================================
# test_loop_progress.py   Start and end lines of the loop bench's decks
# ============================================================================
import os
import pathlib
import sys
import types

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import loop  # noqa: E402

FAKE_NGSPICE = """#!{python}
import sys, time
while time.process_time() < {seconds}:
    pass
print("{text}")
sys.exit({status})
"""


@pytest.fixture
def corner(tmp_path):
    return types.SimpleNamespace(folder=tmp_path, cpu={})


def fake_ngspice(folder, monkeypatch, seconds, text="run ends", status=0):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, seconds=seconds, text=text, status=status))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")


def cpu_of_end_line(output, stem):
    started, ended = output.strip().split("\n")
    assert started == f"{stem}: ngspice started"
    assert ended.startswith(f"{stem}: ngspice ended after ") and ended.endswith(" CPU s")
    return float(ended.split()[-3])


def test_deck_apart_prints_start_and_cpu(corner, monkeypatch, capsys):
    fake_ngspice(corner.folder, monkeypatch, 0.4)
    loop.ngspice_apart(corner, "sweep_a", "* deck\n", [])
    seconds = cpu_of_end_line(capsys.readouterr().out, "sweep_a")
    assert 0.35 <= seconds < 0.7
    assert corner.cpu["sweep_a"] == pytest.approx(seconds, abs=0.05)


def test_deck_in_place_prints_start_and_cpu(corner, monkeypatch, capsys):
    fake_ngspice(corner.folder, monkeypatch, 0.4)
    loop.ngspice(corner, "settle", "* deck\n", [])
    seconds = cpu_of_end_line(capsys.readouterr().out, "settle")
    assert 0.35 <= seconds < 0.7


def test_failed_deck_prints_its_end_and_fails(corner, monkeypatch, capsys):
    fake_ngspice(corner.folder, monkeypatch, 0, text="Error: no such vector", status=1)
    with pytest.raises(loop.SimulationError):
        loop.ngspice(corner, "settle", "* deck\n", [])
    cpu_of_end_line(capsys.readouterr().out, "settle")
    with pytest.raises(loop.SimulationError):
        loop.ngspice_apart(corner, "sweep_b", "* deck\n", [])
    assert "sweep_b" not in corner.cpu
