# ============================================================================
# test_divider_check.py   Known answers for the divider cycle checker
# ============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import divider_check  # noqa: E402

PERIOD = 1 / 3.5e9
VDD = 1.2
STEP = PERIOD / 16
DELAY = 1.93 * PERIOD          # close to a whole period on purpose
PATTERN = divider_check.pattern_of(divider_check.read_sequence(
    os.path.join(ROOT, divider_check.SEQUENCE)))


# ----------------------------------------------------------------------------
# Synthetic divider
# ----------------------------------------------------------------------------
def waveform(lengths, bit_words, duty=0.5):
    """Clock, div and program bits for the given cycle lengths.

    bit_words[n] is the command held before div edge n; it changes 0.3 ns
    after edge n - 1, as the flip-flops of the bench make it.
    """
    edges = DELAY + PERIOD * np.concatenate(([4], 4 + np.cumsum(lengths)))
    end = edges[-1] + 8 * PERIOD
    time = np.arange(0, end, STEP)
    clock = 0.25 * np.sin(2 * np.pi * time / PERIOD)
    div = np.zeros_like(time)
    for a, b in zip(edges[:-1], edges[1:]):
        div[(time >= a) & (time < a + duty * (b - a))] = VDD
    bits = np.zeros((4, len(time)))
    for n, word in enumerate(bit_words):
        start = 0.0 if n == 0 else edges[n - 1] + 0.3e-9
        for k in range(4):
            bits[k, time >= start] = VDD * (((word - 16) >> k) & 1)
    wave = {"time": time, "clock": clock, "v(div)": div}
    for k, name in enumerate(divider_check.BITS):
        wave[name] = bits[k]
    return wave


def divider(commands, missing=None):
    """Cycle n has the length commanded before its first edge."""
    lengths = list(commands)
    if missing is not None:
        lengths[missing] -= 1
    return waveform(lengths, list(commands) + [commands[-1]])


def full(pattern):
    return [24, 24, 24] + list(pattern) + [20, 20, 20]


def write(wave, path):
    names = ["time", "clock", "v(div)"] + list(divider_check.BITS)
    data = np.column_stack([wave[n] for n in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.7e")


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
def test_sequence_holds_every_ratio_and_change():
    assert len(PATTERN) == 98
    assert PATTERN[:16] == list(range(16, 32))


def test_correct_divider_gives_no_error():
    figures = divider_check.check(divider(full(PATTERN)), PATTERN)
    assert figures["ratio_errors"] == 0
    assert figures["ratios_checked"] == len(PATTERN)
    assert figures["div_duty_pct"] == pytest.approx(50, abs=1)


def test_missing_cycle_is_found():
    commands = full(PATTERN)
    figures = divider_check.check(divider(commands, missing=40), PATTERN)
    assert figures["ratio_errors"] == 1
    assert figures["ratios_checked"] == len(PATTERN)


def test_duty_cycle_is_high_time_over_period():
    commands = full(PATTERN)
    wave = waveform(commands, commands + [commands[-1]], duty=0.3)
    figures = divider_check.check(wave, PATTERN)
    assert figures["div_duty_pct"] == pytest.approx(30, abs=1)


@pytest.mark.parametrize("first, second", [(20, 28), (28, 20)])
def test_change_of_ratio_in_both_orders(first, second):
    pattern = [first, second, first, second]
    commands = [24, 24] + pattern + [24, 24]
    good = divider_check.check(divider(commands), pattern)
    assert good["ratio_errors"] == 0
    swapped = list(commands)
    swapped[2], swapped[3] = second, first
    wave = waveform(swapped, commands + [commands[-1]])
    bad = divider_check.check(wave, pattern)
    assert bad["ratio_errors"] == 2


def cut(wave, end):
    keep = wave["time"] < end
    return {name: values[keep] for name, values in wave.items()}


@pytest.mark.parametrize("after, checked", [(2, 98), (-2, 0)])
def test_run_ending_near_the_last_compared_edge(after, checked):
    commands = full(PATTERN)
    closing = DELAY + PERIOD * (4 + sum(commands[:3 + len(PATTERN)]))
    wave = cut(divider(commands), closing + after * PERIOD)
    figures = divider_check.check(wave, PATTERN)
    assert figures["ratios_checked"] == checked
    if checked:
        assert figures["ratio_errors"] == 0
        assert figures["div_duty_pct"] == pytest.approx(50, abs=1)


def test_short_run_checks_fewer_commands():
    commands = full(PATTERN)[:60]
    figures = divider_check.check(divider(commands), PATTERN)
    assert figures["ratios_checked"] == 0


def test_missing_wave_file_raises(tmp_path):
    with pytest.raises(OSError):
        divider_check.read_wave(str(tmp_path / "divider_wave.txt"))


def test_garbled_wave_file_raises(tmp_path):
    path = tmp_path / "divider_wave.txt"
    path.write_text("time clock v(div)\n1 2 3\nfoo bar\n")
    with pytest.raises((divider_check.CheckError, ValueError)):
        divider_check.read_wave(str(path))


def test_script_exits_nonzero_without_wave(tmp_path):
    run = subprocess.run([sys.executable, "benches/divider_check.py"], cwd=ROOT,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "ratio_errors" not in run.stdout


def test_script_prints_figures(tmp_path):
    write(divider(full(PATTERN)), str(tmp_path / "divider_wave.txt"))
    run = subprocess.run([sys.executable, "benches/divider_check.py"], cwd=ROOT,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "ratio_errors = 0" in run.stdout
    assert "ratios_checked = 98" in run.stdout
