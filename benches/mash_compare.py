#!/usr/bin/env python3
# ============================================================================
# mash_compare.py   Modulator variants through the fitted loop
# ============================================================================
import argparse
import csv
import importlib.util
import os
import resource
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))

from model import loop, mash, noise, spurs  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)
oscillator = model_bench.oscillator

# ----------------------------------------------------------------------------
# Variants and words
# ----------------------------------------------------------------------------

CONVENTIONAL_MODULUS = 1 << 16
ODD_START            = (1, 0, 0)    # first stage preset to one LSB
IN_BAND_HZ           = 100e3
LOCAL_BINS           = 16           # each side of a line, for its local floor
TABLE                = "compare.csv"
FIGURES              = ("frac_spur_dbc", "pn_100khz_dbc", "jitter_ps")


def conventional_ratios(initial=(0, 0, 0)):
    def ratios(n_int, word, count):
        return n_int + mash.conventional_inputs(np.full(count, word), 16, initial).astype(np.int64)
    return ratios


def dithered_ratios(n_int, word, count):
    return mash.divider_ratios(n_int, word, count, mash.MODE_DITHERED)


VARIANTS = {
    "hk":           spurs.HK,
    "conventional": spurs.Modulator(CONVENTIONAL_MODULUS, conventional_ratios()),
    "dithered":     spurs.Modulator(CONVENTIONAL_MODULUS, dithered_ratios),
    "odd_start":    spurs.Modulator(CONVENTIONAL_MODULUS, conventional_ratios(ODD_START)),
}

LABELS = {
    "hk":           "HK-MASH",
    "conventional": "MASH 1-1-1",
    "dithered":     "MASH 1-1-1, dithered",
    "odd_start":    "MASH 1-1-1, odd start",
}


def own_words(words, modulus, sweep_modulus=spurs.MODULUS):
    """The sweep's words at the same distance from the nearest integer,
    counted in the variant's own LSB, so that one LSB above and below an
    integer stay one LSB and every line keeps its offset."""
    return tuple(word if 2 * word <= sweep_modulus else modulus - (sweep_modulus - word)
                 for word in words)


# ----------------------------------------------------------------------------
# Figures of one variant
# ----------------------------------------------------------------------------

def stands_locally(spectrum, line, span=LOCAL_BINS, lobe=2, threshold_db=10.0):
    """Whether a line's lobe stands threshold_db above the median lobe of the
    bins around it, its own lobe left out.

    The dither's noise rises 20 dB a decade towards the carrier, so its lowest
    bins stand well above the median of the model's wide blocks and pass its
    line test; a line is judged here against its neighbours as well.
    """
    k = int(round(line.f_hz / spectrum.f_hz[1]))
    power = 10 ** (spectrum.lobe_dbc / 10)
    around = np.concatenate((power[max(1, k - span):max(1, k - 2 * lobe)],
                             power[k + 2 * lobe + 1:k + span + 1]))
    if around.size < span // 2:
        raise ValueError(f"line at {line.f_hz:.4g} Hz has too few bins around it")
    return line.dbc > 10 * np.log10(np.median(around)) + threshold_db


def word_spurs(words, p, curve, modulator):
    """(dbc, f_hz, word, line) of each word: its loudest line, or where no line
    stands clear of the noise the loudest lobe, as the model bench takes it."""
    p = loop.LoopParams(p.icp_a, p.kvco_hz_v, p.n, spurs.network(p.z))
    curve = spurs.as_curve(curve)
    results = []
    for word in words:
        spectrum = spurs.fractional_spectrum(p, curve, word, int(p.n), modulator=modulator)
        lines = [line for line in spectrum.lines if stands_locally(spectrum, line)]
        if lines:
            results.append((lines[0].dbc, lines[0].f_hz, word, True))
        else:
            k = 3 + int(np.argmax(spectrum.lobe_dbc[3:]))
            results.append((float(spectrum.lobe_dbc[k]), float(spectrum.f_hz[k]), word, False))
    return results


def variant_figures(p, curve, modulator, words, target_hz, fixed_sources, f_hz=model_bench.NOISE_GRID):
    """Worst fractional spur over the words, total phase noise at 100 kHz and
    jitter from 10 kHz to 30 MHz with this modulator at the target's word.
    Returns the figures and (dbc, f_hz, word, line) of each word. The worst
    spur takes a lobe where no line stands, as the model bench does, and the
    worst line is given apart where there is one."""
    results = word_spurs(words, p, curve, modulator)
    worst, worst_hz, worst_word, _ = spurs.worst_spur(results)

    word = model_bench.word_for(target_hz, modulus=modulator.modulus)
    shaped = spurs.fractional_noise(p, curve, word, f_hz, n_int=int(target_hz / loop.F_REF),
                                    modulator=modulator)
    sources = {**fixed_sources, "modulator": noise.Output(f_hz, shaped)}
    level = noise.total(noise.noise_by_source(p, sources, f_hz))
    figures = {
        "frac_spur_dbc":        float(worst),
        "frac_spur_khz":        worst_hz / 1e3,
        "frac_spur_word":       worst_word,
        "line_words":           sum(line for *_, line in results),
        "pn_100khz_dbc":        float(np.interp(np.log(IN_BAND_HZ), np.log(f_hz), level)),
        "modulator_100khz_dbc": float(np.interp(np.log(IN_BAND_HZ), np.log(f_hz), shaped)),
        "jitter_ps":            noise.jitter_ps(f_hz, level, carrier_hz=target_hz),
    }
    lines = [result for result in results if result[3]]
    if lines:
        figures["worst_line_dbc"] = float(max(lines)[0])
    return figures, results


def compare(p, curve, target_hz, fixed_sources, variants=VARIANTS, words=spurs.SWEEP_WORDS):
    """Figures of every variant, named variant_figure, and the rows of the spur table."""
    figures, rows = {}, []
    for name, modulator in variants.items():
        own, results = variant_figures(p, curve, modulator, own_words(words, modulator.modulus),
                                       target_hz, fixed_sources)
        figures.update({f"{name}_{figure}": value for figure, value in own.items()})
        rows += [(name, position, word, dbc, f_spur, line)
                 for position, (dbc, f_spur, word, line) in enumerate(results)]
    return figures, rows


def write_rows(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["variant", "position", "word", "spur_dbc", "spur_hz", "line"])
        for name, position, word, dbc, f_spur, line in rows:
            writer.writerow([name, position, word, f"{dbc:.3f}", f"{f_spur:.1f}", int(line)])


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or set(rows[0]) != {"variant", "position", "word", "spur_dbc", "spur_hz", "line"}:
        raise ValueError(f"{path} holds no spur table")
    table = {}
    for row in rows:
        table.setdefault(row["variant"], []).append((int(row["position"]), int(row["word"]),
                                                     float(row["spur_dbc"]), row["line"] == "1"))
    return table


# ----------------------------------------------------------------------------
# Fitted loop at the corner
# ----------------------------------------------------------------------------

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def fitted_loop(header, netlist, folder):
    """The model bench's loop at its middle lock point, its pump curve, and
    every noise source but the modulator, from the same runs and functions."""
    import pump_curve
    import vco_noise

    mb = model_bench
    vdd = oscillator.supply(header, "vdd")

    # tuning curves and the middle lock point
    table, _, vmid = oscillator.tuning_table(header, netlist, folder, mb.BANDS, mb.VTUNES)
    targets = np.arange(mb.TARGETS[0], mb.TARGETS[1] + 1e3, mb.TARGET_STEP)
    target, band, vtune = mb.middle_point(mb.lock_points(table, vmid, targets))

    # filter, pump noise and the pump curve at the lock vctrl
    impedances, _, _, filter_noise = mb.measure_transfer(header, netlist, folder, vdd)
    pump = mb.measure_pump_noise(header, netlist, folder, vdd, mb.PUMP_VCTRL)
    points, _ = pump_curve.sweep_periods(header, netlist, folder / "pump", vctrls=(mb.PUMP_VCTRL,),
                                         leads_ns=mb.PUMP_LEADS, cycles=mb.PUMP_CYCLES,
                                         sel=mb.ICP_CODES[mb.NOMINAL_CODE])
    curve = mb.curve_at(points, mb.PUMP_VCTRL)
    lead = pump_curve.zero_charge_lead(curve, mb.PUMP_VCTRL)
    gain = mb.pump_gain(curve, mb.PUMP_VCTRL) / pump[mb.NOMINAL_CODE]["i_up"]
    p = mb.lock_loop(table, impedances, pump, gain, target, band, vtune)

    # sources but the modulator
    oscillator_noise = vco_noise.phase_noise(header, netlist, folder / "noise_middle", band, vtune)
    code = loop.icp_sel(band)
    grid = mb.NOISE_GRID
    current = mb.gated_noise(np.interp(grid, pump[code]["freq"], pump[code]["on"]),
                             np.interp(grid, pump[code]["freq"], pump[code]["off"]),
                             mb.locked_duty(lead))
    sources = {
        "oscillator": noise.Oscillator(oscillator_noise["f_hz"], oscillator_noise["total"]),
        "pump":       noise.VtVoltage(grid, current * np.abs(p.z(grid)) ** 2),
        "filter":     noise.VtVoltage(*filter_noise),
        "reference":  noise.Reference(mb.REFERENCE_DBC),
    }
    print(f"note: loop at {target / 1e9:.4f} GHz in band {band}, vtune {vtune:.3f} V")
    return p, curve, target, sources


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(table_path, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = read_rows(table_path)
    missing = set(VARIANTS) - set(table)
    if missing:
        raise ValueError(f"{table_path} lacks {', '.join(sorted(missing))}")
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    for name in VARIANTS:
        rows = sorted(table[name])
        drawn = axes.plot([row[0] for row in rows], [row[2] for row in rows],
                          linewidth=1, label=LABELS[name])[0]
        for position, _, dbc, line in rows:
            axes.plot(position, dbc, marker="o", markersize=4, color=drawn.get_color(),
                      markerfacecolor=drawn.get_color() if line else "white")
    hk = sorted(table["hk"])
    axes.set_xticks([row[0] for row in hk])
    axes.set_xticklabels([str(row[1]) for row in hk], rotation=60, fontsize=7)
    axes.set_title("filled: a line; open: no line, the loudest lobe of the noise", fontsize=8)
    axes.set_xlabel("word of the HK sweep (the MASH 1-1-1 words keep its distance to an integer)",
                    fontsize=8)
    axes.set_ylabel("worst fractional spur (dBc)", fontsize=8)
    axes.tick_params(axis="y", labelsize=7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png_path)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    p, curve, target, sources = fitted_loop(header, netlist, folder)
    print(f"note: fitted loop took {cpu_seconds():.1f} CPU s")
    figures, rows = compare(p, curve, target, sources)
    write_rows(folder / TABLE, rows)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Modulator variants through the fitted loop")
    parser.add_argument("--plot", nargs=2, metavar=("TABLE", "PNG"), help="draw the spur table")
    options = parser.parse_args()
    try:
        if options.plot:
            plot(*options.plot)
        else:
            bench()
    except (model_bench.MeasureError, model_bench.SimulationError, oscillator.MeasureError,
            oscillator.SimulationError, KeyError, OSError, ValueError, RuntimeError) as error:
        print(f"mash compare failed: {error}", file=sys.stderr)
        sys.exit(1)
