#!/usr/bin/env python3
# ============================================================================
# mash.py   Modulator period and RTL against the bit-exact model
# ============================================================================
import os
import random
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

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
INTEGER_CASES      = [(mash.MODE_INTEGER, 13104)]

# mode 2 counts 65536ths: one LSB above and below an integer, zero, which
# takes no dither, a half and fifths
DITHERED_WORDS     = [1, 65535, 0, 32768, 13107, 52429]
DITHERED_RANDOM    = 3         # random words from the seed, added to the above
MEAN_EDGES         = 1 << 20   # mean of the model's dithered sequence, 1/16 LSB a count

# words that change at every edge
SEED          = 20261220
RANDOM_EDGES  = 200_000
ZERO_CHANGES  = 20        # changes to zero with stage 1 in its top a1 states
ZERO_HOLD     = 2_048
ZERO_LONG     = 40_000    # long enough for a frozen stage to wrap the state
ZERO_RANDOM   = 2_000     # changes to zero at random edges
CHANGE_EDGES  = 60_000
DITHER_SEED   = 20261221
DITHER_EDGES  = 40_000    # each of the dithered cases with words that change

# a word, then frac 0 in each mode: the word register takes the zero on the
# first edge of the hold, the stages clear on the second, and from the third
# on the ratio must be n_int
HOLD_WORD     = 12345
HOLD_LEAD     = 1_000
HOLD_EDGES    = 100_000
HOLD_SETTLE   = 2
HOLD_MODES    = (mash.MODE_HK, mash.MODE_CONVENTIONAL, mash.MODE_DITHERED, mash.MODE_INTEGER)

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


def ratios_off(n_int, path, count, first):
    """Words from edge first on (edge 1 is the first line) whose ratio or
    program bits are not n_int."""
    if not 1 <= first <= count:
        raise BenchError(f"edge {first} lies outside the {count} edges of {path}")
    ratios, programs = read_words(path, count)
    return sum(ratio != n_int or program != n_int % 16
               for ratio, program in zip(ratios[first - 1:], programs[first - 1:]))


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


def write_stimulus(path, inputs):
    path.write_text("".join(f"{mode} {n_int} {frac}\n" for mode, n_int, frac in inputs))


def run_trace(folder, executable, name, inputs):
    """RTL word file for a word at every edge."""
    stimulus = folder / f"stimulus_{name}.txt"
    out = f"words_{executable}_{name}.txt"
    write_stimulus(stimulus, inputs)
    (folder / out).unlink(missing_ok=True)
    run(["vvp", "-n", executable, f"+in={stimulus.name}", f"+cycles={len(inputs)}",
         f"+out={out}"], folder)
    return folder / out


def trace_mismatches(folder, executable, name, inputs):
    """RTL ratios against the register-level model for a word at every edge."""
    path = run_trace(folder, executable, name, inputs)
    expected, _ = mash.register_trace(inputs)
    return count_mismatches(expected, path)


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
# Words that change at every edge
# ----------------------------------------------------------------------------

def random_words(generator, count, n_int=N_INT):
    return [(mash.MODE_HK, n_int, generator.randrange(1 << 16)) for _ in range(count)]


def stage1_next(registers):
    """Stage 1 state after the next edge, which takes the word already held."""
    M = registers.mash.M
    v1 = registers.v[0]
    y1 = int(v1 >= M)
    a1 = registers.mash.a[0] if registers.hk else 0
    return registers.word + v1 - M * y1 + a1 * y1


def zero_changes(generator, mash_=mash.HK16, zero_clear=True):
    """Random words every edge, changed to zero whenever stage 1 is about to
    hold one of its top a1 states below M, where a zero word would leave it
    frozen. The nearest to M of these changes is held for ZERO_LONG edges."""
    registers = mash.Registers(mash_, zero_clear)
    inputs = []
    frozen_lowest = mash_.M - mash_.a[0]
    long_hold_at = frozen_lowest + mash_.a[0] // 2
    held_long = False
    changes = 0
    while changes < ZERO_CHANGES:
        if registers.started and frozen_lowest <= stage1_next(registers) < mash_.M:
            hold = ZERO_HOLD
            if not held_long and stage1_next(registers) >= long_hold_at:
                hold, held_long = ZERO_LONG, True
            for _ in range(hold):
                registers.step(mash.MODE_HK, N_INT, 0)
                inputs.append((mash.MODE_HK, N_INT, 0))
            changes += 1
        word = (mash.MODE_HK, N_INT, generator.randrange(1 << 16))
        registers.step(*word)
        inputs.append(word)
    if not held_long:
        raise BenchError("no change to zero came near enough to M for the long hold")
    return inputs


def random_zeros(generator):
    """Random words and runs of zero of random length at random edges."""
    inputs = []
    for _ in range(ZERO_RANDOM):
        inputs += random_words(generator, generator.randrange(1, 200))
        inputs += [(mash.MODE_HK, N_INT, 0)] * generator.randrange(1, 8)
    return inputs


def mode_changes(generator):
    """Changes of n_int and mode between runs of constant and random words."""
    inputs = []
    modes = [mash.MODE_HK, mash.MODE_CONVENTIONAL, mash.MODE_INTEGER, mash.MODE_HK]
    while len(inputs) < CHANGE_EDGES:
        mode = modes[generator.randrange(len(modes))]
        n_int = generator.choice([19, 23, 24, 27])
        length = generator.randrange(50, 3000)
        if generator.random() < 0.5:
            word = generator.randrange(1 << 16)
            inputs += [(mode, n_int, word)] * length
        else:
            inputs += [(mode, n_int, generator.randrange(1 << 16)) for _ in range(length)]
    return inputs


def dithered_changes(generator):
    """Mode 2 with random words every edge, runs of zero and of one word,
    and changes of mode and n_int, each of which restarts the dither."""
    inputs = []
    while len(inputs) < DITHER_EDGES:
        inputs += [(mash.MODE_DITHERED, N_INT, generator.randrange(1 << 16))
                   for _ in range(generator.randrange(1, 300))]
        inputs += [(mash.MODE_DITHERED, N_INT, 0)] * generator.randrange(1, 8)
    modes = [mash.MODE_DITHERED, mash.MODE_CONVENTIONAL, mash.MODE_DITHERED, mash.MODE_HK,
             mash.MODE_INTEGER]
    changes = []
    while len(changes) < DITHER_EDGES:
        mode = modes[generator.randrange(len(modes))]
        n_int = generator.choice([19, 23, 24, 27])
        word = generator.randrange(1 << 16)
        changes += [(mode, n_int, word)] * generator.randrange(50, 3000)
    return inputs + changes


def zero_hold(mode, n_int=N_INT):
    return [(mode, n_int, HOLD_WORD)] * HOLD_LEAD + [(mode, n_int, 0)] * HOLD_EDGES


def zero_hold_runs(folder, executable):
    """RTL ratios other than n_int after the change to frac 0, and the RTL
    words that differ from the model, in each mode."""
    off, mismatches = 0, {}
    for mode in HOLD_MODES:
        inputs = zero_hold(mode)
        path = run_trace(folder, executable, f"hold{mode}", inputs)
        off += ratios_off(N_INT, path, len(inputs), HOLD_LEAD + 1 + HOLD_SETTLE)
        expected, _ = mash.register_trace(inputs)
        mismatches[mode] = count_mismatches(expected, path)
    return off, mismatches


def dithered_mean_error(words, count=MEAN_EDGES):
    """Largest |mean(y) 65536 - word| over the words, in LSB, from the model."""
    errors = [abs(float(mash.dithered_sequence(word, 16, count).astype(np.int64).mean()) * 65536 - word)
              for word in words]
    return max(errors)


def state_max_pct(cases, mash_=mash.HK16, zero_clear=True):
    """Largest stage state over the cases, share of the state's range."""
    largest = 0
    for inputs in cases:
        _, state_max = mash.register_trace(inputs, mash_, zero_clear)
        largest = max(largest, *state_max)
    return 100.0 * largest / (mash_.M << mash.STATE_EXTRA_BITS)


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

    dither_generator = random.Random(DITHER_SEED)
    dithered_words = DITHERED_WORDS + [dither_generator.randrange(1, 1 << 16)
                                       for _ in range(DITHERED_RANDOM)]
    dithered = rtl_mismatches(folder, tb16, mash.HK16, mash.MODE_DITHERED, dithered_words)
    zero_off, hold = zero_hold_runs(folder, tb16)
    hk += hold[mash.MODE_HK]
    conventional += hold[mash.MODE_CONVENTIONAL]
    dithered += hold[mash.MODE_DITHERED]
    integer += hold[mash.MODE_INTEGER]
    dithered_trace = dithered_changes(dither_generator)
    dithered += trace_mismatches(folder, tb16, "dithered", dithered_trace)
    mean_error = dithered_mean_error([word for word in dithered_words if word])

    generator = random.Random(SEED)
    changing = {
        "random":  random_words(generator, RANDOM_EDGES),
        "zero":    zero_changes(generator),
        "zeros":   random_zeros(generator),
        "changes": mode_changes(generator),
    }
    hk += sum(trace_mismatches(folder, tb16, name, inputs) for name, inputs in changing.items())
    state_pct = state_max_pct([*changing.values(), dithered_trace,
                               *(zero_hold(mode) for mode in HOLD_MODES)])

    print(f"hk_period = {hk_period}")
    print(f"conventional_period = {conventional_period}")
    print(f"rtl_mismatches = {hk}")
    print(f"rtl_mismatches_conventional = {conventional}")
    print(f"rtl_mismatches_integer = {integer}")
    print(f"rtl_mismatches_dithered = {dithered}")
    print(f"dithered_mean_error_lsb = {mean_error:.4f}")
    print(f"zero_word_off_ratios = {zero_off}")
    print(f"state_max_pct = {state_pct:.2f}")
    print(f"run folder: {folder}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, RuntimeError, OverflowError) as error:
        print(f"mash bench failed: {error}", file=sys.stderr)
        sys.exit(1)
