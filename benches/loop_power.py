#!/usr/bin/env python3
# ============================================================================
# loop_power.py   Loop bench's lock and +400 ps ten-cycle run
# ============================================================================
import pathlib
import sys
import time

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
    inverters = loop.reference_delay(corner)
    print(f"note: band {fit['band']} gives {fit['f_vmid'] / 1e9:.4f} GHz at vmid {fit['vmid']:.3f} V, "
          f"Kvco {kvco / 1e6:.0f} MHz/V, icp_sel {sel[0]}{sel[1]}, vctrl preset {vpreset:.4f} V", flush=True)

    # divider on the whole deck, detector off
    divider = loop.divider_run(corner, fit, sel, vpreset)
    plan = mash.register_words(loop.NINT, loop.FRAC,
                               int(divider["t_stop"] / loop.T_REF) + loop.RESET_CYCLES + loop.LOCKED_CYCLES + 8)
    edges, f_osc = loop.predicted_edges(divider, plan)

    # lock from the settling run, then the +400 ps ten-cycle run alone
    offset = loop.LOCK_OFFSETS[0]
    settled, results = loop.settle_and_lock(corner, fit, sel, divider, edges, inverters, (offset,))
    result = results["plus"]

    print(f"note: ten cycles with the reference {offset * 1e12:+.0f} ps from the lead in lock "
          f"{settled['lead'] * 1e9:.3f} ns, vctrl {settled['vctrl']:.4f} V, at {f_osc / 1e9:.5f} GHz; "
          f"power over the last {loop.LOCKED_CYCLES} reference periods", flush=True)
    figures = {"power_mw": result["power"],
               "count_errors": divider["count_errors"] + result["count_errors"],
               "cycles_counted": divider["cycles_counted"] + result["cycles_counted"],
               "vctrl_locked_v": settled["vctrl"],
               "locked_offset_ns": settled["lead"] * 1e9,
               "band": fit["band"],
               "cpu_divider_s": corner.cpu["loop_divider"],
               "cpu_settle_s": corner.cpu["loop_settle"],
               "cpu_lock_plus_s": corner.cpu["loop_lock_plus"],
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
