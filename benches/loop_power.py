#!/usr/bin/env python3
# ============================================================================
# loop_power.py   Ten-cycle transistor run of the loop bench alone
# ============================================================================
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path.append(str(BENCHES))
import loop                     # noqa: E402
import loop_measure as measure  # noqa: E402
import vco as oscillator        # noqa: E402
from model import mash          # noqa: E402


def main():
    started = time.monotonic()
    corner = loop.Corner()

    # oscillator fit, its vtune load, operating points
    corner.bias_set = loop.bias_nodeset(corner)
    fit = loop.fit_oscillator(corner)
    sel, kvco = loop.pump_setting(fit)
    vpreset = loop.lock_vtune(fit)
    corner.load = loop.vtune_load(corner, fit["band"])
    loop.compile_logic(corner, "loop_cosim.vvp", "loop_cosim", loop.LOGIC_SOURCES, loop.MASH_WORD)
    corner.loop_set = loop.loop_nodeset(corner, fit, sel, vpreset)
    print(f"note: band {fit['band']} gives {fit['f_vmid'] / 1e9:.4f} GHz at vmid {fit['vmid']:.3f} V, "
          f"Kvco {kvco / 1e6:.0f} MHz/V, icp_sel {sel[0]}{sel[1]}, vctrl preset {vpreset:.4f} V", flush=True)

    # divider on the whole deck, detector off
    divider = loop.divider_run(corner, fit, sel, vpreset)
    plan = mash.register_words(loop.NINT, loop.FRAC,
                               int(divider["t_stop"] / loop.T_REF) + loop.PRECONDITION + loop.SIGN_CYCLES + 8)
    edges, f_osc = loop.predicted_edges(divider, plan)

    # zero-charge lead with the divider's measured edge
    with ThreadPoolExecutor(max_workers=loop.JOBS) as pool:
        sweeps = {}
        for lead in loop.SWEEP_LEADS:
            stem = f"loop_sweep_{lead * 1e12:.0f}"
            sweeps[stem] = pool.submit(loop.ngspice_apart, corner, stem,
                                       loop.sweep_deck(corner, sel, vpreset, divider, lead, stem), [f"{stem}.txt"])
        points = []
        for (stem, future), lead in zip(sweeps.items(), loop.SWEEP_LEADS):
            ref_src = loop.SWEEP_FIRST + loop.T_REF * np.arange(loop.SWEEP_CYCLES + 1)
            points.append(loop.sweep_result(corner, future.result(), stem, ref_src))
    zero_lead = measure.zero_charge_lead([point["lead"] for point in points],
                                         [point["charge"] for point in points])
    inverters = float(np.mean([point["inverters"] for point in points]))

    # ten cycles with every block on transistors, started in lock
    lock = loop.lock_plan(edges, zero_lead, inverters)
    deck = loop.transistor_deck(corner, fit, sel, vpreset, "loop_lock", lock["ref_src"], lock["t_on"], lock["t_stop"])
    result = loop.measured_run(corner, "loop_lock", deck, (["mash_words.txt"], ["loop_cosim.vvp"]),
                               loop.lock_result, lock, edges, divider["delay"], trtol=loop.WHOLE_TRTOL)

    print(f"note: ten cycles from {zero_lead * 1e9:.3f} ns at {f_osc / 1e9:.5f} GHz, power over their last "
          f"{loop.POWER_CYCLES} reference periods", flush=True)
    figures = {"power_mw": result["power"],
               "count_errors": divider["count_errors"] + result["count_errors"],
               "cycles_counted": divider["cycles_counted"] + result["cycles_counted"],
               "vctrl_preset_v": vpreset,
               "band": fit["band"],
               "zero_charge_lead_ns": zero_lead * 1e9,
               "cpu_divider_s": corner.cpu["loop_divider"],
               "cpu_lock_s": corner.cpu["loop_lock"],
               "cpu_s": loop.children_cpu(),
               "wall_s": time.monotonic() - started}
    loop.show(figures)


if __name__ == "__main__":
    try:
        main()
    except (loop.SimulationError, measure.MeasureError, oscillator.MeasureError,
            oscillator.SimulationError, KeyError, OSError, ValueError) as problem:
        print(f"loop_power bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
