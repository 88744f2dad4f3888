# ============================================================================
# loop_behavioural.py   Runs and measures the behavioural loop deck
# ============================================================================
import argparse
import os
import pathlib
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop_measure as measure  # noqa: E402
import numpy as np              # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"

NINT = 23
FRAC = 49796          # 2.970 GHz, the middle of the output range
MODULUS = 65521
F_REF = 125e6
WINDOW = (8e-6, 10e-6)
MASH_SOURCES = ["tb/mash_cosim.sv", "rtl/hk_mash.sv", "rtl/hk_efm.sv"]


def fail(message):
    print(f"loop_behavioural: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=str(ROOT / "build/loop-behavioural"))
    parser.add_argument("--filter", default=str(ROOT / "cells/lpf.spice"),
                        help="subcircuit lpf (vcp vtune vss)")
    parser.add_argument("--mash", nargs="+", default=[str(ROOT / name) for name in MASH_SOURCES],
                        help="sources of module mash_cosim")
    args = parser.parse_args()

    run = pathlib.Path(args.dir)
    run.mkdir(parents=True, exist_ok=True)
    for name in ("loop_behavioural.txt", "mash_words.txt"):
        (run / name).unlink(missing_ok=True)
    for source in [args.filter] + args.mash:
        if not pathlib.Path(source).is_file():
            fail(f"missing {source}")

    # models, filter and word
    header = [
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".include {pathlib.Path(args.filter).resolve()}",
        f".param word_int={NINT} word_frac={FRAC}",
    ]
    (run / "loop_behavioural.inc").write_text("\n".join(header) + "\n")
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    shutil.copy(ROOT / "benches/loop_behavioural.sp", run / "loop_behavioural.sp")

    # modulator and divider count for d_cosim
    compile_command = ["iverilog", "-g2012", "-o", "loop_cosim.vvp", "-s", "loop_cosim",
                       f"-Ploop_cosim.NInt={NINT}", f"-Ploop_cosim.Frac={FRAC}",
                       str(ROOT / "benches/loop_cosim.sv")] + [str(pathlib.Path(name).resolve()) for name in args.mash]
    if subprocess.run(compile_command, cwd=run).returncode:
        fail("iverilog failed")

    # simulation
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(run / "loop_behavioural.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "loop_behavioural.sp"], cwd=run, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log_text = (run / "loop_behavioural.log").read_text(errors="replace")
    if result.returncode or "Error" in log_text or not (run / "loop_behavioural.txt").is_file():
        fail(f"ngspice failed, see {run / 'loop_behavioural.log'}")

    # measurement
    try:
        waves = measure.read_wrdata(run / "loop_behavioural.txt")
        time = waves["time"]
        ref = measure.edge_times(time, waves["v(ref)"], 0.6)
        div = measure.edge_times(time, waves["v(div)"], 0.6)
        word_times, words = measure.read_words(run / "mash_words.txt")
        ratios = measure.ratios_for_edges(div, word_times, words, latency=1)
        f_target = F_REF * (NINT + FRAC / MODULUS)
        error_ppm = measure.frequency_error_ppm(ref, div, ratios, f_target, F_REF, *WINDOW)
        first = div[np.nonzero(ratios >= 16)[0][0]]
        ref_times, error = measure.detector_error(ref, div, ratios, f_target, F_REF, first, WINDOW[1])
        settle = measure.settle_time(ref_times, error, WINDOW[1], 20e-12)
        locked = (time >= WINDOW[0]) & (time <= WINDOW[1])
        vctrl = float(waves["v(vtune)"][locked].mean())
        offset = measure.mean_lead(ref, div, *WINDOW)
    except (measure.MeasureError, KeyError, OSError, IndexError) as problem:
        fail(f"cannot measure: {problem}")

    print(f"freq_error_ppm = {abs(error_ppm):.4g}")
    print(f"settle_us = {settle * 1e6:.4g}")
    print(f"locked_offset_ns = {offset * 1e9:.4g}")
    print(f"vctrl_locked_v = {vctrl:.4g}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    main()
