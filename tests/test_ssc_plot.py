# ============================================================================
# test_ssc_plot.py   Inputs of the spread-spectrum plot
# ============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ssc_plot  # noqa: E402


def test_missing_run_fails(tmp_path, capsys):
    assert ssc_plot.main([str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert "command.log: missing" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


def test_log_without_figures_fails(tmp_path, capsys):
    (tmp_path / "command.log").write_text("vco_vmid_v = 0.6\npump_gain_ua = 113\n")
    assert ssc_plot.main([str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert "no icp0_ua, icp1_ua" in capsys.readouterr().err


def test_garbled_figure_fails(tmp_path, capsys):
    figures = {"vco_vmid_v": "0.6", "pump_gain_ua": "1x3", "icp0_ua": "60", "icp1_ua": "90",
               "icp2_ua": "120", "icp3_ua": "180"}
    (tmp_path / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    assert ssc_plot.main([str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert "1x3" in capsys.readouterr().err
