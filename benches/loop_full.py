#!/usr/bin/env python3
# ============================================================================
# loop_full.py   Whole closed loop on transistors, one run
# ============================================================================
import argparse
import csv
import math
import pathlib
import shutil
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path.append(str(BENCHES))
sys.path.insert(0, str(BENCHES.parent))
import loop                     # noqa: E402
import loop_measure as measure  # noqa: E402
import vco as oscillator        # noqa: E402
from model import mash          # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
STOP_TIME      = 0.65e-6               # about 4.7 CPU s a simulated ns at tt
ANCHOR_AFTER   = 5e-9                  # oscillator started
PHASE_EDGES    = 3                     # divider edges averaged for that phase
OFFSET         = 100e-12               # reference lead beyond the locked one
SETTLE_BAND    = 10e-12
SETTLE_AVERAGE = 4                     # divider cycles averaged for the settling time
LAST_WINDOW    = 0.25                  # share of the compared span that counts as final
POWER_CYCLES   = 8


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def divider_phase(div_edges, ratios, f_target, reset_ratio, count=PHASE_EDGES):
    """Index of the divider edge that begins the first modulator cycle, and the
    quantization-corrected time of that edge averaged over `count` edges."""
    div_edges = np.asarray(div_edges, dtype=float)
    ratios = np.asarray(ratios)
    if ratios.shape != div_edges.shape:
        raise measure.MeasureError("one commanded ratio is needed for each divider edge")
    known = np.nonzero((ratios >= 16) & (ratios != reset_ratio))[0]
    if known.size == 0:
        raise measure.MeasureError("no divider cycle has a modulator ratio")
    anchor = int(known[0])
    if anchor + count > div_edges.size or np.any(ratios[anchor:anchor + count - 1] < 16):
        raise measure.MeasureError(f"fewer than {count} divider edges with commanded ratios")
    cycles = np.concatenate(([0], np.cumsum(ratios[anchor:anchor + count - 1])))
    return anchor, float(np.mean(div_edges[anchor:anchor + count] - cycles / f_target))


def mean_quantization(ratios, f_target, f_ref):
    """Mean over a ratio sequence of the divider's time lead from its
    quantization (s), counted from the first cycle."""
    ratios = np.asarray(ratios)
    if ratios.size < 2 or np.any(ratios < 16):
        raise measure.MeasureError("two ratios or more of 16 or above are needed")
    cycles = np.concatenate(([0], np.cumsum(ratios[:-1])))
    return float(np.mean(cycles / f_target - np.arange(ratios.size) / f_ref))


def settling(time, error, band, average, tail_start):
    """Final error (mean over the tail) and the time after which every block
    of `average` points stays within band of it; None when that time falls
    inside the tail or the tail drifts by more than half the band, because then the
    error is still moving."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.size != error.size or average < 1:
        raise measure.MeasureError("settling needs one error for each time and a block of one or more")
    blocks = time.size // average
    if blocks < 8:
        raise measure.MeasureError("settling needs 8 blocks or more")
    start = time[:blocks * average].reshape(blocks, average)[:, 0]
    mean = error[:blocks * average].reshape(blocks, average).mean(axis=1)
    tail = start >= tail_start
    if np.count_nonzero(tail) < 2:
        raise measure.MeasureError("the tail holds fewer than two blocks")
    final = float(np.mean(mean[tail]))
    drift = np.polyfit(start[tail], mean[tail], 1)[0] * (start[-1] - start[tail][0])
    if abs(drift) > band / 2:
        return final, None
    outside = np.nonzero(np.abs(mean - final) > band)[0]
    if outside.size == 0:
        return final, float(start[0])
    if outside[-1] + 1 >= blocks or start[outside[-1] + 1] > tail_start:
        return final, None
    return final, float(start[outside[-1] + 1])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def first_logged(div, word_times, words, stem):
    logged = np.nonzero(measure.ratios_for_edges(div, word_times, words, latency=0) >= 0)[0]
    if logged.size == 0:
        raise measure.MeasureError(f"{stem}: no divider edge clocked a modulator word")
    return int(logged[0])


def full_pass(corner, fit, sel, vctrl, stem, ref_edges, t_on, t_stop):
    text = loop.transistor_deck(corner, fit, sel, vctrl, stem, ref_edges, t_on, t_stop)
    title = f"loop-full bench: closed loop on transistors, {stem}"
    text = title + text[text.index("\n"):]
    loop.ngspice(corner, stem, text, [f"{stem}.txt", "mash_words.txt"])
    shutil.copy(corner.folder / "mash_words.txt", corner.folder / f"{stem}_words.txt")
    run = loop.transistor_waves(corner.folder, stem, corner.vdd)
    ref = measure.edge_times(run["waves"]["time"], run["waves"]["v(ref)"], corner.vdd / 2)
    logged = first_logged(run["div"], run["word_times"], run["words"], stem)
    return run["waves"], ref, run["div"], run["clock"], run["ratios"], logged


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop-us", type=float, default=STOP_TIME * 1e6)
    parser.add_argument("--lead-ns", type=float, default=loop.LEAD * 1e9,
                        help="locked reference lead, from a settling run")
    args = parser.parse_args()
    t_stop = args.stop_us * 1e-6
    lead = args.lead_ns * 1e-9

    corner = loop.Corner()
    before = loop.children_cpu()

    # oscillator fit, operating points
    corner.bias_set = loop.bias_nodeset(corner)
    fit = loop.fit_oscillator(corner)
    sel, kvco = loop.pump_setting(fit)
    vpreset = loop.lock_vtune(fit)
    loop.compile_logic(corner, "loop_cosim.vvp", "loop_cosim", loop.LOGIC_SOURCES, loop.MASH_WORD)
    corner.loop_set = loop.loop_nodeset(corner, fit, sel, vpreset)

    # detector off: divider delay and where the divider edges fall
    divider = loop.divider_run(corner, fit, sel, vpreset)
    delay = divider["delay"]
    div, clock, ratios = divider["div"], divider["clock"], divider["ratios"]
    logged = first_logged(div, divider["word_times"], divider["words"], "loop_divider")
    print(f"note: band {fit['band']}, Kvco {kvco / 1e6:.0f} MHz/V, icp_sel {sel[0]}{sel[1]}, "
          f"vctrl preset {vpreset:.4f} V, divider delay {delay * 1e12:.0f} ps", flush=True)
    late = div >= ANCHOR_AFTER
    anchor, phase = divider_phase(div[late], ratios[late], loop.F_TARGET, loop.RESET_RATIO)
    anchor += int(np.argmax(late))
    cycles = int(t_stop / loop.T_REF) + 2
    words = mash.register_words(loop.NINT, loop.FRAC, cycles + anchor + 1)
    known = np.nonzero(ratios >= 16)[0]
    if not np.array_equal(ratios[known], words[known - loop.LATENCY - logged]):
        raise measure.MeasureError("the logged modulator words differ from the model's")
    plan = words[anchor - loop.LATENCY - logged:]
    counted = div >= div[anchor]
    print(f"note: detector off, {measure.count_errors(clock, div[counted], ratios[counted], shift=delay - 0.5 / loop.F_TARGET)} "
          f"count errors from the anchor at {div[anchor] * 1e9:.3f} ns",
          flush=True)

    # The first reference edge is paired with the anchor divider edge, and the
    # detector is enabled halfway from the divider edge before, so that it never
    # pairs an edge of the reset count.  The reference is placed so that the
    # divider would lag it by the locked lead plus the offset on average over
    # the run, because the modulator's quantization has a mean of its own.
    first = phase + mean_quantization(plan, loop.F_TARGET, loop.F_REF) - (lead + OFFSET)
    if first - div[anchor - 1] < 2e-9:
        raise measure.MeasureError("the first reference edge falls too close to the reset count")
    ref_edges = first + loop.T_REF * np.arange(int((t_stop - first) / loop.T_REF) + 1)
    t_on = 0.5 * (div[anchor - 1] + first)
    print(f"note: anchor divider edge {div[anchor] * 1e9:.3f} ns, first reference edge "
          f"{first * 1e9:.3f} ns, detector on at {t_on * 1e9:.3f} ns, "
          f"reference lead {(lead + OFFSET) * 1e9:.3f} ns", flush=True)

    # closed loop
    run_before = loop.children_cpu()
    waves, ref, div, clock, ratios, _ = full_pass(corner, fit, sel, vpreset, "loop_full",
                                               ref_edges, t_on, t_stop)
    cpu_run = loop.children_cpu() - run_before
    time = waves["time"]

    compared = div[(div > t_on) & (div <= time[-1] - loop.T_REF)]
    if compared.size < 4 * SETTLE_AVERAGE * 2:
        raise measure.MeasureError(f"{compared.size} divider edges compared, too few to measure")
    t_first, t_last = compared[0], compared[-1]
    ref_times, error = measure.detector_error(ref, div, ratios, loop.F_TARGET, loop.F_REF,
                                              t_first, t_last)
    with open(corner.folder / "loop_full_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_us", "error_ps", "vctrl_v"])
        for when, value in zip(ref_times, error):
            writer.writerow([f"{when * 1e6:.6f}", f"{value * 1e12:.3f}",
                             f"{np.interp(when, time, waves['v(vtune)']):.6f}"])

    tail_start = t_first + (1 - LAST_WINDOW) * (t_last - t_first)
    final, settle = settling(ref_times, error, SETTLE_BAND, SETTLE_AVERAGE, tail_start)
    figures = {
        "stop_us": t_stop * 1e6,
        "freq_error_ppm": measure.frequency_error_ppm(ref, div, ratios, loop.F_TARGET, loop.F_REF,
                                                      tail_start, t_last),
        "initial_step_ps": (float(error[0]) - final) * 1e12,
        "locked_offset_ns": measure.mean_lead(ref, div, tail_start, t_last) * 1e9,
        "settled": int(settle is not None),
    }
    if settle is not None:
        figures["settle_us"] = (settle - t_first) * 1e6

    counted = div >= div[anchor]
    figures["count_errors"] = measure.count_errors(clock, div[counted], ratios[counted],
                                                   shift=delay - 0.5 / loop.F_TARGET)
    figures["cycles_counted"] = int(np.count_nonzero(counted)) - 1
    t_power = time[-1] - 1e-9 - POWER_CYCLES * loop.T_REF
    figures["power_mw"] = measure.power_mw(
        time, [(corner.vdd, -waves["i(vdd)"]), (corner.vcc, -waves["i(vcc)"])],
        t_power, loop.T_REF, POWER_CYCLES)
    last = time >= time[-1] - loop.T_REF
    figures["vctrl_end_v"] = float(np.mean(waves["v(vtune)"][last]))
    figures["vctrl_preset_v"] = vpreset
    figures["cpu_run_s"] = cpu_run
    figures["cpu_total_s"] = loop.children_cpu() - before

    with open(corner.folder / "loop_full_figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["figure", "value"])
        for name, value in figures.items():
            writer.writerow([name, f"{value:.6g}"])
            print(f"{name} = {value:.6g}")
    if settle is None:
        print(f"loop-full bench: the detector error has not settled within "
              f"{SETTLE_BAND * 1e12:.0f} ps by {t_stop * 1e6:.2f} us", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.SimulationError, measure.MeasureError, oscillator.MeasureError,
            oscillator.SimulationError, KeyError, OSError, ValueError) as problem:
        print(f"loop-full bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
