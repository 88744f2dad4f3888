#!/usr/bin/env python3
# ============================================================================
# margin.py   Phase margin at the middle of the output range
# ============================================================================
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT))
import vco as oscillator  # noqa: E402
from model import loop    # noqa: E402

# loaded by path, since the name model is the model package's
_spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
bench_model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench_model)

MeasureError    = bench_model.MeasureError
SimulationError = bench_model.SimulationError

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
TARGET        = bench_model.LOCK_TARGET          # 2.97 GHz
VTUNES        = (0.30, 0.60, 0.85)               # ends and middle of the window
WINDOW        = bench_model.WINDOW
CURVES        = bench_model.CURVES               # stored tuning tables, one a corner
LAG           = (45.0, 135.0)                    # phase lag of Z at the table's first frequency, deg


# ----------------------------------------------------------------------------
# Band and margin
# ----------------------------------------------------------------------------
def stored_table(corner, folder=CURVES, vtunes=VTUNES):
    """The corner's stored tuning table, cut to the points of the band's own run."""
    table = bench_model.read_table(Path(folder) / f"{corner}.csv")
    cut = {}
    for band, points in table.items():
        cut[band] = [(vtune, freq) for vtune, freq in points
                     if np.any(np.isclose(vtune, vtunes, atol=1e-6))]
        if len(cut[band]) != len(vtunes):
            raise MeasureError(f"{corner}.csv: band {band} lacks one of the vtunes {vtunes}")
    return cut


def middle_band(table, vmid, target=TARGET):
    """Band of the model bench's middle lock point for target."""
    points = bench_model.lock_points(table, vmid, [target])
    return bench_model.middle_point(points, target)[1]


def middle_margin(table, impedances, pump, band, target=TARGET, window=WINDOW):
    """Phase margin at target on band's own curve, with the static up current of the
    band's icp_sel. table holds the band's (vtune, frequency) runs, impedances the
    AC tables of Z by vt, pump the up current by icp_sel code."""
    vtune = oscillator.vtune_for(table, band, target)
    if not window[0] <= vtune <= window[1]:
        raise MeasureError(f"band {band} reaches {target / 1e9:.3f} GHz at {vtune:.3f} V, "
                           f"outside {window[0]} to {window[1]} V, so the stored table is stale")
    p = bench_model.lock_loop(table, impedances, pump, 1.0, target, band, vtune)

    # A transfer of the wrong sign still crosses 1, so its phase is checked first.
    low = p.z.f_range[0]
    lag = -np.degrees(np.angle(p.z(low)))
    if not LAG[0] <= lag <= LAG[1]:
        raise MeasureError(f"Z lags by {lag:.1f} deg at {low:.3g} Hz, not an integrating filter")

    try:
        pm, fc = loop.phase_margin(p)
    except ValueError as error:
        raise MeasureError(f"band {band}: {error}") from None
    return {"phase_margin_deg": pm,
            "band":             band,
            "vtune_v":          vtune,
            "kvco_mhz_v":       p.kvco_hz_v / 1e6,
            "icp_ua":           p.icp_a * 1e6,
            "crossover_mhz":    fc / 1e6}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def measure(header, netlist, folder, corner, curves=CURVES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = oscillator.supply(header, "vdd")
    stored = stored_table(corner, curves)

    # filter with the vtune input
    impedances, *_ = bench_model.measure_transfer(header, netlist, folder, vdd)

    # static pump currents
    pump = bench_model.measure_pump_noise(header, netlist, folder, vdd, bench_model.PUMP_VCTRL)

    # Picked at the nominal vmid first and again at the bias cell's own, which
    # the band's run prints, so a band near a search boundary costs one rerun.
    band = middle_band(stored, oscillator.VMID)
    for _ in range(2):
        points, vmid = oscillator.run_band(header, netlist, folder, band, VTUNES)
        if vmid is None:
            raise SimulationError("the band's run printed no vmid")
        picked = middle_band(stored, vmid)
        if picked == band:
            break
        band = picked
    else:
        raise MeasureError(f"the band picked moves between runs (now {band})")

    table = {band: [(point["vtune"], point["freq_hz"]) for point in points]}
    return {**middle_margin(table, impedances, pump, band), "vmid_v": vmid}


def bench():
    figures = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {bench_model.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        bench()
    except (MeasureError, SimulationError, bench_model.Unwired, oscillator.MeasureError,
            oscillator.SimulationError, KeyError, OSError, ValueError) as error:
        print(f"margin bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
