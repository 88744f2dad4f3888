#!/usr/bin/env python3
# ============================================================================
# ssc_plot.py   Output spectrum with the spread on and off
# ============================================================================
import argparse
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ssc_loop  # noqa: E402

DEPTH  = 5
PERIOD = ssc_loop.PERIODS[0]
MARGIN = 2e6                         # shown past each end of the spread, Hz
LEVELS = (-60.0, 5.0)


def bench_module():
    """benches/model.py, loaded by path since the name model is the package's."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_loop(folder, word, bench=None):
    """The loop that the model bench fitted at the lock point nearest the word's centre."""
    bench = bench or bench_module()
    folder = Path(folder)
    log_path = folder / "command.log"
    if not log_path.is_file():
        raise bench.MeasureError(f"{log_path}: missing")
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log_path.read_text()))
    needed = ["vco_vmid_v", "pump_gain_ua"] + [f"icp{code}_ua" for code in range(4)]
    missing = [name for name in needed if name not in printed]
    if missing:
        raise bench.MeasureError(f"{log_path}: no {', '.join(missing)}")
    try:
        figures = {name: float(printed[name]) for name in needed}
    except ValueError as error:
        raise bench.MeasureError(f"{log_path}: {error}") from None

    table = bench.read_table(folder / "curves.csv")
    transfer_log = (folder / "transfer.log").read_text()
    impedances = {}
    for index in range(len(bench.AC_VTUNES)):
        vt = bench.read_echoed(transfer_log, f"vt_{index}")
        freq, (_, _, _, vt_ac) = bench.read_ac(folder / f"ac_{index}.dat", 4)
        impedances[vt] = np.column_stack([freq, vt_ac.real, vt_ac.imag])

    pump = {code: {"i_up": figures[f"icp{code}_ua"] * 1e-6} for code in range(4)}
    gain = figures["pump_gain_ua"] / figures["icp2_ua"]
    targets = np.arange(bench.TARGETS[0], bench.TARGETS[1] + 1e3, bench.TARGET_STEP)
    points = bench.lock_points(table, figures["vco_vmid_v"], targets)
    centre = ssc_loop.centre_word(word, DEPTH) / ssc_loop.MODULUS * ssc_loop.F_REF
    target, band, vtune = min(points, key=lambda point: abs(point[0] - centre))
    return bench.lock_loop(table, impedances, pump, gain, target, band, vtune), band


def plot(p, band, word, image_path, run):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    words = ssc_loop.profile_words(word, DEPTH, PERIOD)
    carrier = word / ssc_loop.MODULUS * ssc_loop.F_REF
    traces = []
    for sequence, colour, name in ((np.full(words.size, word), "0.5", "off"), (words, "C0", "on, 0.5 %")):
        tracking = ssc_loop.track(sequence, p)
        traces.append((ssc_loop.spectrum(tracking), tracking.f0_hz - carrier, colour, name))
    reduction = traces[0][0].rbw_dbc.max() - traces[1][0].rbw_dbc.max()

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=80)
    low = -ssc_loop.depth_span(word, DEPTH) / ssc_loop.MODULUS * ssc_loop.F_REF - MARGIN
    for trace, offset_hz, colour, name in traces:
        shown = (trace.rbw_hz + offset_hz >= low) & (trace.rbw_hz + offset_hz <= MARGIN)
        axes.plot((trace.rbw_hz[shown] + offset_hz) / 1e6, np.maximum(trace.rbw_dbc[shown], LEVELS[0]),
                  color=colour, linewidth=1.0, label=name)
    axes.set_xlim(low / 1e6, MARGIN / 1e6)
    axes.set_ylim(*LEVELS)
    axes.set_xlabel(f"offset from {carrier / 1e9:.3f} GHz (MHz)")
    axes.set_ylabel("power in 100 kHz RBW (dBc)")
    axes.set_title(f"Spread spectrum {1e-3 * ssc_loop.F_REF / (2 * PERIOD):.1f} kHz, peak reduction "
                   f"{reduction:.1f} dB, model fitted to the schematic\nband {band}, run {run}", fontsize=8)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, loc="upper center")
    figure.tight_layout()
    figure.savefig(image_path)
    plt.close(figure)
    return reduction


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output spectrum with the spread on and off")
    parser.add_argument("folder", help="the model bench's run folder, spec/model/CORNER")
    parser.add_argument("image", nargs="?", default=str(ROOT / "doc" / "ssc_spectrum.png"))
    parser.add_argument("--word", type=int, default=24 * ssc_loop.MODULUS, help="whole word W0")
    parser.add_argument("--run", default="signoff sim model --corner tt", help="the run, for the title")
    arguments = parser.parse_args(argv)
    bench = bench_module()
    try:
        p, band = run_loop(arguments.folder, arguments.word, bench)
    except (bench.MeasureError, bench.SimulationError, OSError) as error:
        print(f"ssc_plot failed: {error}", file=sys.stderr)
        return 1
    reduction = plot(p, band, arguments.word, arguments.image, arguments.run)
    print(f"ssc_peak_reduction_db = {reduction:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
