# ============================================================================
# test_margin_bench.py   Tests of the short phase margin bench
# ============================================================================
import importlib.util
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("margin_bench", ROOT / "benches" / "margin.py")
margin = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(margin)

# second-order filter, pole a factor of 16 above the zero
C1     = 10e-12
C2     = 150e-12
R2     = 8e3
ICP    = 90e-6                   # icp_sel 01, bands 0 to 9
N      = 2.97e9 / 125e6
F_ZERO = 1 / (2 * np.pi * R2 * C2)
F_POLE = (C1 + C2) / (2 * np.pi * R2 * C1 * C2)
RATIO  = F_POLE / F_ZERO

# crossover at the zero and pole's geometric mean, where the lead is largest
F_CROSS   = np.sqrt(F_ZERO * F_POLE)
KVCO      = N * (2 * np.pi * F_CROSS) ** 2 * (C1 + C2) / (ICP * np.sqrt(RATIO))
PM_BY_HAND = np.degrees(np.arctan(np.sqrt(RATIO)) - np.arctan(1 / np.sqrt(RATIO)))


def filter_table(sign=1.0):
    freq = np.geomspace(1e3, 1e9, 121)
    s = 2j * np.pi * freq
    z = sign * (1 + s * R2 * C2) / (s * (C1 + C2) * (1 + s * R2 * C1 * C2 / (C1 + C2)))
    return np.column_stack([freq, z.real, z.imag])


def impedances(sign=1.0):
    return {round(vt, 2): filter_table(sign) for vt in np.arange(0.25, 0.901, 0.05)}


def band_table(band=7, kvco=KVCO, vtune_lock=0.5):
    return {band: [(v, 2.97e9 + kvco * (v - vtune_lock)) for v in margin.VTUNES]}


PUMP = {0: {"i_up": 60e-6}, 1: {"i_up": ICP}, 2: {"i_up": 2 * ICP}, 3: {"i_up": 180e-6}}


# ----------------------------------------------------------------------------
# Margin
# ----------------------------------------------------------------------------
def test_known_margin():
    assert PM_BY_HAND == pytest.approx(61.93, abs=0.01)
    figures = margin.middle_margin(band_table(), impedances(), PUMP, 7)
    assert figures["phase_margin_deg"] == pytest.approx(PM_BY_HAND, abs=0.1)
    assert figures["crossover_mhz"] == pytest.approx(F_CROSS / 1e6, rel=0.005)
    assert figures["kvco_mhz_v"] == pytest.approx(KVCO / 1e6, rel=1e-6)
    assert figures["icp_ua"] == pytest.approx(1e6 * ICP)
    assert figures["vtune_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["band"] == 7


def test_band_sets_the_current():
    low = margin.middle_margin(band_table(7), impedances(), PUMP, 7)
    high = margin.middle_margin(band_table(12), impedances(), PUMP, 12)
    assert high["icp_ua"] == pytest.approx(2e6 * ICP)
    assert high["crossover_mhz"] > 1.5 * low["crossover_mhz"]
    assert high["phase_margin_deg"] < low["phase_margin_deg"] - 3


def test_doubled_kvco_moves_the_crossover():
    figures = margin.middle_margin(band_table(kvco=2 * KVCO), impedances(), PUMP, 7)
    assert figures["crossover_mhz"] > 1.5 * F_CROSS / 1e6
    assert abs(figures["phase_margin_deg"] - PM_BY_HAND) > 3


def test_swapped_transfer_sign_fails():
    with pytest.raises(margin.MeasureError):
        margin.middle_margin(band_table(), impedances(sign=-1.0), PUMP, 7)


def test_falling_tuning_curve_fails():
    falling = {7: [(v, 2.97e9 - KVCO * (v - 0.5)) for v in margin.VTUNES]}
    with pytest.raises(margin.oscillator.MeasureError):
        margin.middle_margin(falling, impedances(), PUMP, 7)


def test_target_outside_window_fails():
    with pytest.raises(margin.MeasureError):
        margin.middle_margin(band_table(vtune_lock=0.9), impedances(), PUMP, 7)


# ----------------------------------------------------------------------------
# Band
# ----------------------------------------------------------------------------
def full_table(top=3.2e9, step=30e6, slope=150e6):
    """Band 0 highest, each band step lower."""
    return {band: [(v, top - step * band + slope * (v - 0.6)) for v in margin.VTUNES]
            for band in range(16)}


def test_middle_band_is_the_first_kept():
    # bands 7 (2.99 GHz) and 8 (2.96 GHz) are both kept, 7 listed first
    assert margin.middle_band(full_table(), 0.6) == 7
    assert margin.middle_band(full_table(top=3.23e9), 0.6) == 8


def test_middle_point_in_both_orders():
    points = [(2.968e9, 5, 0.5), (2.970e9, 6, 0.6)]
    assert margin.bench_model.middle_point(points)[1] == 6
    assert margin.bench_model.middle_point(points[::-1])[1] == 6
    with pytest.raises(margin.MeasureError):
        margin.bench_model.middle_point([])


def test_stored_table_cut(tmp_path):
    shutil.copy(CASES / "curves_straight.csv", tmp_path / "tt.csv")
    table = margin.stored_table("tt", tmp_path)
    assert sorted(table) == list(range(16))
    assert [v for v, _ in table[0]] == pytest.approx(list(margin.VTUNES))


def test_stored_table_garbled_or_missing(tmp_path):
    shutil.copy(CASES / "curves_garbled.csv", tmp_path / "tt.csv")
    with pytest.raises(margin.MeasureError):
        margin.stored_table("tt", tmp_path)
    with pytest.raises(margin.MeasureError):
        margin.stored_table("slow", tmp_path)


# ----------------------------------------------------------------------------
# Simulator outputs
# ----------------------------------------------------------------------------
FAKE = """#!{python}
import sys
from pathlib import Path
mode = "{mode}"
if mode == "garbled":
    for index in range(14):
        print(f"vt_{{index}} = {{0.25 + 0.05 * index:.3f}}")
        Path(f"ac_{{index}}.dat").write_text(" 1e3 1 2 3 4 5 6 7 8\\n 1e4 1 2 nonsense 4 5 6 7 8\\n")
    Path("filter_noise.dat").write_text(" 1e4 1e-9\\n")
"""


def fake_run(tmp_path, monkeypatch, mode):
    tools = tmp_path / "tools"
    tools.mkdir()
    if mode != "absent":
        fake = tools / "ngspice"
        fake.write_text(FAKE.format(python=sys.executable, mode=mode))
        fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcc=1.5\n")
    return margin.measure(header, CASES / "margin_cells.spice", tmp_path / "run", "tt")


def test_garbled_output_fails(tmp_path, monkeypatch):
    with pytest.raises(margin.SimulationError, match="garbled"):
        fake_run(tmp_path, monkeypatch, "garbled")


def test_missing_output_fails(tmp_path, monkeypatch):
    with pytest.raises(margin.SimulationError, match="wrote no"):
        fake_run(tmp_path, monkeypatch, "missing")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    with pytest.raises(OSError):
        fake_run(tmp_path, monkeypatch, "absent")
