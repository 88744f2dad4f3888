#!/usr/bin/env python3
# ============================================================================
# vco_short.py   Oscillator, buffer and filter in few runs a corner
# ============================================================================
import argparse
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

# loaded by path, since the name model is the model package's
_spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
bench_model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench_model)

MeasureError    = bench_model.MeasureError
SimulationError = bench_model.SimulationError

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
BANDS         = bench_model.BANDS
VTUNES        = (0.30, 0.60, 0.85)           # window ends and vmid
TARGETS       = bench_model.TARGETS
TARGET_STEP   = bench_model.TARGET_STEP


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def tuning_figures(table, points, vmid):
    """Band set, tank and buffer figures of the tuning runs, under the model bench's names."""
    figures = dict(bench_model.band_figures(table))
    figures.update(bench_model.oscillator_names(oscillator.table_figures(table, points, vmid)))
    targets = np.arange(TARGETS[0], TARGETS[1] + 1e3, TARGET_STEP)
    lock = bench_model.lock_points(table, vmid, targets)
    figures["vctrl_min_v"], figures["vctrl_max_v"] = bench_model.vctrl_range(lock)
    return figures, lock


def third_pole(ratios, lock):
    """Least and largest -3 dB frequency of vt against vcp over the lock points, Hz."""
    poles = [bench_model.corner_frequency(*bench_model.nearest_table(ratios, vtune)) for _, _, vtune in lock]
    if not poles:
        raise MeasureError("no lock points for the third pole")
    return min(poles), max(poles)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def measure(header, netlist, folder, noise=True, vtunes=VTUNES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = oscillator.supply(header, "vdd")
    clock = [bench_model.cpu_seconds()]

    def spent(stage):
        now = bench_model.cpu_seconds()
        print(f"note: {stage} took {now - clock[0]:.1f} CPU s")
        clock[0] = now

    # tuning, tank and buffer
    table, points, vmid = oscillator.tuning_table(header, netlist, folder, BANDS, vtunes)
    if vmid is None:
        raise SimulationError("the tuning runs printed no vmid")
    oscillator.write_csv(folder / "tuning.csv", points)
    figures, lock = tuning_figures(table, points, vmid)
    spent("tuning")

    # filter with the vtune input
    _, ratios, _, _ = bench_model.measure_transfer(header, netlist, folder, vdd)
    low, high = third_pole(ratios, lock)
    figures["third_pole_mhz"], figures["third_pole_max_mhz"] = low / 1e6, high / 1e6
    spent("filter")

    # bias lines from en with the start bypass
    figures.update(bench_model.oscillator_names(oscillator.start_figures(header, netlist, folder)))
    spent("start")

    # phase noise of the highest and lowest band used, at vmid
    if noise:
        ends = oscillator.end_bands(table, vmid)
        levels = {}
        for name, band in ends.items():
            result = bench_model.call("vco_noise", "phase_noise", header, netlist, folder / f"noise_{name}",
                                      band, vmid)
            bench_model.call("vco_noise", "write_result", folder / f"phase_noise_{name}.csv", result)
            levels[name] = bench_model.call("vco_noise", "level_at", result, 1e6)
        figures.update(bench_model.oscillator_names(oscillator.noise_figures(levels, ends)))
        spent("noise")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Oscillator, buffer and filter in few runs a corner")
    parser.add_argument("--no-noise", action="store_true", help="leave out the phase noise runs")
    parser.add_argument("--vtunes", default=",".join(f"{v:.2f}" for v in VTUNES), help="V, with commas")
    options = parser.parse_args(argv)
    vtunes = tuple(float(v) for v in options.vtunes.split(","))
    figures = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                      noise=not options.no_noise, vtunes=vtunes)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {bench_model.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, bench_model.Unwired, oscillator.MeasureError,
            oscillator.SimulationError, KeyError, OSError, ValueError) as error:
        print(f"vco_short bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
