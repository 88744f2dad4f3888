#!/usr/bin/env python3
# ============================================================================
# mash.py   Modulator period and RTL against the bit-exact model
# ============================================================================
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import mash  # noqa: E402

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

CYCLES = 100_000
N_INT  = 23

# one LSB, the top word, fifths and a half of the range, one below the top, a
# small odd word, 0.8, and 65535, which the HK mode limits to 65520
HK_WORDS           = [1, 65520, 13104, 20967, 32760, 65519, 7, 52428, 65535]
HK8_WORDS          = [1]
CONVENTIONAL_WORDS = [1, 13104, 32768, 20967, 65535]
INTEGER_CASES      = [(mash.MODE_INTEGER, 13104), (3, 32760)]   # mode 3 acts as integer

RTL_FILES = [ROOT / "tb" / "mash_tb.sv", ROOT / "rtl" / "hk_mash.sv", ROOT / "rtl" / "hk_efm.sv"]


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Word files
# ----------------------------------------------------------------------------

def read_words(path, count):
    """Ratio and program bits, one line a div edge, exactly count lines."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    ratios, programs = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise BenchError(f"{path} line {number} is not two numbers: {line!r}")
        ratios.append(int(fields[0]))
        programs.append(int(fields[1]))
    if len(ratios) != count:
        raise BenchError(f"{path} holds {len(ratios)} words, {count} expected")
    return ratios, programs


def count_mismatches(expected, path):
    """Words whose ratio or program bits differ from the expected ratios."""
    ratios, programs = read_words(path, len(expected))
    mismatches = 0
    for want, ratio, program in zip(expected, ratios, programs):
        want = int(want)
        if ratio != want or program != want % 16:
            mismatches += 1
    return mismatches


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} failed:\n{result.stdout}{result.stderr}")
    return result


def compile_tb(folder, name, modulator):
    a1, a2, a3 = modulator.a
    run(["iverilog", "-g2012", "-s", "mash_tb", "-o", name,
         "-P", f"mash_tb.Width={modulator.width}",
         "-P", f"mash_tb.A1={a1}", "-P", f"mash_tb.A2={a2}", "-P", f"mash_tb.A3={a3}",
         *map(str, RTL_FILES)], folder)
    return name


def rtl_mismatches(folder, executable, modulator, mode, words):
    total = 0
    for word in words:
        out = f"words_{executable}_mode{mode}_{word}.txt"
        (folder / out).unlink(missing_ok=True)
        run(["vvp", "-n", executable, f"+mode={mode}", f"+n_int={N_INT}", f"+frac={word}",
             f"+cycles={CYCLES}", f"+out={out}"], folder)
        expected = mash.register_words(N_INT, word, CYCLES, mode, modulator)
        total += count_mismatches(expected, folder / out)
    return total


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="mash_")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    hk_period = mash.output_period(1, mash.HK8).period
    conventional_period = mash.output_period(1, mash.CONVENTIONAL8).period

    tb16 = compile_tb(folder, "mash_tb16", mash.HK16)
    tb8 = compile_tb(folder, "mash_tb8", mash.HK8)
    hk = (rtl_mismatches(folder, tb16, mash.HK16, mash.MODE_HK, HK_WORDS)
          + rtl_mismatches(folder, tb8, mash.HK8, mash.MODE_HK, HK8_WORDS))
    conventional = rtl_mismatches(folder, tb16, mash.HK16, mash.MODE_CONVENTIONAL,
                                  CONVENTIONAL_WORDS)
    integer = sum(rtl_mismatches(folder, tb16, mash.HK16, mode, [word])
                  for mode, word in INTEGER_CASES)

    print(f"hk_period = {hk_period}")
    print(f"conventional_period = {conventional_period}")
    print(f"rtl_mismatches = {hk}")
    print(f"rtl_mismatches_conventional = {conventional}")
    print(f"rtl_mismatches_integer = {integer}")
    print(f"run folder: {folder}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, RuntimeError, OverflowError) as error:
        print(f"mash bench failed: {error}", file=sys.stderr)
        sys.exit(1)
