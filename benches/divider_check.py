# ============================================================================
# divider_check.py   Divider cycle lengths against the commanded ratios
# ============================================================================
import os
import sys

import numpy as np

SEQUENCE = "tests/cases/divider_sequence.txt"
WAVE = "divider_wave.txt"
BITS = ("v(p0)", "v(p1)", "v(p2)", "v(p3)")


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_sequence(path):
    """Commands of the d_state file, one per state, in state order."""
    commands = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("*") or len(fields) < 8:
                continue
            state = int(fields[0])
            bits = fields[1:5]
            if any(b not in ("0s", "1s") for b in bits):
                raise CheckError("bad output field in state %d" % state)
            word = int("".join(b[0] for b in bits), 2)
            commands[state] = 16 + word
    if not commands or sorted(commands) != list(range(len(commands))):
        raise CheckError("states of %s are not 0..n-1" % path)
    return [commands[s] for s in range(len(commands))]


def pattern_of(commands, warmup=3, tail=3):
    """The checked part of the sequence, which must cover what the bench claims."""
    pattern = commands[warmup:len(commands) - tail]
    if set(pattern) != set(range(16, 32)):
        raise CheckError("pattern does not hold every ratio 16 to 31")
    window = [c for c in pattern if 20 <= c <= 28]
    pairs = {(a, b) for a, b in zip(pattern, pattern[1:])
             if 20 <= a <= 28 and 20 <= b <= 28}
    if len(pairs) != 81 or not window:
        raise CheckError("pattern misses changes of ratio between 20 and 28")
    return pattern


def read_wave(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    need = ("time", "clock", "v(div)") + BITS
    if any(n not in names for n in need):
        raise CheckError("%s lacks columns %s" % (path, need))
    if data.shape[0] < 100 or data.shape[1] != len(names):
        raise CheckError("%s is short or garbled" % path)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise CheckError("%s has bad samples" % path)
    return {n: data[:, i] for i, n in enumerate(names)}


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def crossings(time, signal, level, rising=True):
    above = signal > level
    index = np.where(above[1:] & ~above[:-1])[0] if rising else \
        np.where(~above[1:] & above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def levels(signal):
    low, high = np.percentile(signal, [1, 99])
    return low, high


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
def cycle_counts(clock_edges, div_edges):
    """Input periods between div edges, each div edge tied to one clock edge.

    The delay from a clock edge to div is constant, so every div edge is moved
    back by the median delay and assigned to the nearest clock edge. This keeps
    the count exact even when the delay is close to a whole period.
    """
    if len(clock_edges) < 10 or len(div_edges) < 3:
        raise CheckError("too few edges to count")
    period = np.median(np.diff(clock_edges))
    after = np.searchsorted(clock_edges, div_edges) - 1
    if after[0] < 0:
        div_edges, after = div_edges[1:], after[1:]
    delay = np.median((div_edges - clock_edges[after]) % period)
    target = div_edges - delay
    nearest = np.searchsorted(clock_edges, target)
    nearest = np.clip(nearest, 1, len(clock_edges) - 1)
    left = clock_edges[nearest - 1]
    right = clock_edges[nearest]
    index = np.where(target - left < right - target, nearest - 1, nearest)
    return div_edges, np.diff(index), period


def commanded(wave, div_edges, period, vdd):
    """Ratio set by the bits just before each div edge."""
    time = wave["time"]
    words = []
    for edge in div_edges:
        sample = np.searchsorted(time, edge - 0.2 * period)
        word = 0
        for k, name in enumerate(BITS):
            value = wave[name][max(sample, 0)]
            if 0.2 * vdd < value < 0.8 * vdd:
                raise CheckError("bit %s undecided at %.3g s" % (name, edge))
            word |= int(value > 0.5 * vdd) << k
        words.append(16 + word)
    return words


def locate(commands, pattern):
    for start in range(len(commands) - len(pattern) + 1):
        if commands[start:start + len(pattern)] == pattern:
            return start
    return None


def check(wave, pattern):
    time = wave["time"]
    low, high = levels(wave["v(div)"])
    vdd = high
    if high - low < 0.6 * max(high, 1e-3) or high < 0.5:
        raise CheckError("div does not swing rail to rail")
    middle = 0.5 * (low + high)
    clock_edges = crossings(time, wave["clock"], 0.0)
    rises = crossings(time, wave["v(div)"], middle)
    falls = crossings(time, wave["v(div)"], middle, rising=False)
    rises, counts, period = cycle_counts(clock_edges, rises)

    # the bits present just before an edge set the cycle that it starts
    words = commanded(wave, rises, period, vdd)
    pairs = list(zip(words[:-1], counts))
    start = locate([w for w, _ in pairs], pattern)
    if start is None:
        return {"ratio_errors": len(pattern), "ratios_checked": 0,
                "div_duty_pct": float("nan")}
    checked = pairs[start:start + len(pattern)]
    errors = sum(1 for want, got in checked if want != got)

    duty = []
    for a, b in zip(rises[start:start + len(checked)],
                    rises[start + 1:start + len(checked) + 1]):
        fall = falls[(falls > a) & (falls < b)]
        if len(fall) != 1:
            raise CheckError("div has %d falling edges in one cycle" % len(fall))
        duty.append((fall[0] - a) / (b - a))
    return {"ratio_errors": errors, "ratios_checked": len(checked),
            "div_duty_pct": 100 * float(np.mean(duty)),
            "div_duty_min_pct": 100 * float(np.min(duty)),
            "div_duty_max_pct": 100 * float(np.max(duty))}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    pattern = pattern_of(read_sequence(SEQUENCE))
    wave = read_wave(os.path.join(folder, WAVE))
    figures = check(wave, pattern)
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    if figures["ratios_checked"] != len(pattern):
        print("divider_check: %d of %d commands compared"
              % (figures["ratios_checked"], len(pattern)), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CheckError, OSError, ValueError) as error:
        print("divider_check: %s" % error, file=sys.stderr)
        sys.exit(2)
