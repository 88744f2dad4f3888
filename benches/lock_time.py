#!/usr/bin/env python3
# ============================================================================
# lock_time.py   Lock from reset, RTL around the loop plant
# ============================================================================
import argparse
import dataclasses
import importlib.util
import json
import math
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import plant  # noqa: E402

# the logic bench by path, since benches/model.py would shadow the model package
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

FREQ_HZ = 2.97e9


def run(corner_csv, loop_params=None, freq_hz=FREQ_HZ, folder=None):
    """Lock from reset at freq_hz; the result holds lock_time_us (None without lock) and a trace."""
    corner_csv = Path(corner_csv).resolve()
    plant.TuningCurves.from_csv(corner_csv)
    if loop_params is None:
        loop_params = plant.LoopParams()
    if isinstance(loop_params, plant.LoopParams):
        loop_params = dataclasses.asdict(loop_params)
    plant.LoopParams.from_mapping(loop_params)

    folder = Path(folder or tempfile.mkdtemp(prefix="lock_time_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "lock_time.json"
    result.unlink(missing_ok=True)
    environment = {
        "LOCK_CURVES":  str(corner_csv),
        "LOCK_PARAMS":  json.dumps(loop_params),
        "LOCK_FREQ_HZ": repr(freq_hz),
        "LOCK_RESULT":  str(result),
    }
    failed = logic.run_cocotb(folder, "test_lock_time", environment)
    if failed or not result.is_file():
        raise logic.BenchError(f"the lock run in {folder} stopped with an error")
    return json.loads(result.read_text())


def lock_time_us(corner_csv, loop_params=None, freq_hz=FREQ_HZ, folder=None):
    """Reset to locked in us, inf where no lock follows within 60 us."""
    time_us = run(corner_csv, loop_params, freq_hz, folder)["lock_time_us"]
    return math.inf if time_us is None else time_us


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(result, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t, vctrl, band, locked = zip(*result["trace"])
    t = [x * 1e6 for x in t]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5),
                                gridspec_kw={"height_ratios": [3, 2, 1]})

    axes[0].plot(t, vctrl, color="C0")
    axes[0].axhspan(0.35, 0.80, color="0.9", zorder=0)
    axes[0].set_ylabel("vctrl (V)")
    axes[1].step(t, band, where="post", color="C1")
    axes[1].set_ylabel("band")
    axes[1].set_yticks([0, 4, 8, 12, 15])
    axes[1].invert_yaxis()
    axes[2].step(t, [x or 0 for x in locked], where="post", color="C2")
    axes[2].set_ylabel("locked")
    axes[2].set_yticks([0, 1])
    axes[2].set_xlabel("time from reset (us)")
    lock = result["lock_time_us"]
    if lock is not None:
        for axis in axes:
            axis.axvline(lock, color="0.5", linestyle=":")

    frequency = (result["n_int"] + result["frac"] / 65521) * plant.F_REF / 1e9
    figure.suptitle(f"Lock from reset at {corner}, {frequency:.3f} GHz, "
                    f"locked at {lock:.1f} us" if lock is not None else "no lock", fontsize=10)
    axes[0].set_title("model: clkgen_ctrl RTL in Icarus around the phase-domain plant\n"
                      f"oscillator curves of the model bench at {corner}, drawn lpf, Icp 120 uA at icp_sel 10 (code set by the band), "
                      "bias start 2 us", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="lock from reset")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--curves", default=str(ROOT / "model" / "curves"))
    parser.add_argument("--freq", type=float, default=FREQ_HZ)
    parser.add_argument("--plot", default=None, help="PNG of vctrl, band and locked")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    result = run(Path(args.curves) / f"{args.corner}.csv", None, args.freq, folder)
    time_us = result["lock_time_us"]
    print(f"lock_time_us = {math.inf if time_us is None else time_us:.2f}")
    print(f"lock_vctrl_v = {result['vctrl_v']:.3f}")
    print(f"lock_band = {result['band']}")
    if args.plot:
        plot(result, args.corner, args.plot)


if __name__ == "__main__":
    try:
        main()
    except (logic.BenchError, plant.CurveError, KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"lock time failed: {error}", file=sys.stderr)
        sys.exit(1)
