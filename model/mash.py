# ============================================================================
# mash.py   Bit-exact HK-MASH and MASH 1-1-1 modulators
# ============================================================================
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

# ----------------------------------------------------------------------------
# Modulators and modes
# ----------------------------------------------------------------------------

MODE_HK           = 0
MODE_CONVENTIONAL = 1
MODE_DITHERED     = 2
MODE_INTEGER      = 3

# dither of mode 2, the LFSR x^23 + x^18 + 1 of hk_mash.sv
DITHER_BITS = 23
DITHER_TAPS = (22, 17)
DITHER_SEED = 0x5D3A96

# ratio register of hk_mash.sv
RATIO_RESET = 16
LATENCY     = 4
RATIO_BITS  = 5

# The state registers carry three bits above the word, because a later
# stage's input can exceed M - a_i and push v_i past 2M (up to 4.9M at
# 8 bits). The model raises where the register would wrap.
STATE_EXTRA_BITS = 3


@dataclass(frozen=True)
class Mash:
    width: int
    a:     tuple

    @property
    def M(self):
        return 1 << self.width

    @property
    def moduli(self):
        return tuple(self.M - a_i for a_i in self.a)

    @property
    def word_max(self):
        return self.M - self.a[0] - 1


HK16           = Mash(16, (15, 17, 39))
HK8            = Mash(8,  (5, 15, 17))
CONVENTIONAL16 = Mash(16, (0, 0, 0))
CONVENTIONAL8  = Mash(8,  (0, 0, 0))


def conventional(mash):
    return Mash(mash.width, (0, 0, 0))


class Period(NamedTuple):
    period:    int
    transient: int


# ----------------------------------------------------------------------------
# Error-feedback stages and cancellation
# ----------------------------------------------------------------------------

def _run(X, mash, count, settle=None):
    """Output y[1..count] as bytes offset by 3, and the state period when the
    state after step settle recurs (the run then stops there)."""
    M = mash.M
    a1, a2, a3 = mash.a
    v_limit = M << STATE_EXTRA_BITS
    if not 0 <= X <= mash.word_max:
        raise ValueError(f"word {X} outside 0..{mash.word_max}")
    if settle is not None and not 0 < settle < count:
        raise ValueError("settle must lie inside the run")

    y_out = bytearray(count)
    e1 = e2 = e3 = 0
    y1 = y2 = y3 = 0
    y3_1 = 0
    reference = (-1,) * 7
    period = None

    # HK-EFM i: v_i[n] = x_i[n] + e_i[n-1] + a_i y_i[n-1], y_i[n] = (v_i[n] >= M),
    # e_i[n] = v_i[n] - M y_i[n], with x_1 = X and x_i = e_(i-1), after "Study of
    # Spur Reduction Technique for MASH Delta-Sigma Modulator", section II.2
    for n in range(count):
        v1 = X + e1 + a1 * y1
        y1 = int(v1 >= M)
        e1 = v1 - M * y1

        v2 = e1 + e2 + a2 * y2
        y2_1 = y2
        y2 = int(v2 >= M)
        e2 = v2 - M * y2

        v3 = e2 + e3 + a3 * y3
        y3_2 = y3_1
        y3_1 = y3
        y3 = int(v3 >= M)
        e3 = v3 - M * y3

        if v2 >= v_limit or v3 >= v_limit:
            raise OverflowError(f"stage state exceeds {STATE_EXTRA_BITS} extra bits at step {n + 1}")

        # y[n] = y1[n] + (1 - z^-1) y2[n] + (1 - z^-1)^2 y3[n], stored plus 3
        y_out[n] = 3 + y1 + y2 - y2_1 + y3 - 2 * y3_1 + y3_2

        if e1 == reference[0] and (e1, e2, e3, y1, y2, y3, y3_1) == reference:
            period = n + 1 - settle
            del y_out[n + 1:]
            break
        if n + 1 == settle:
            reference = (e1, e2, e3, y1, y2, y3, y3_1)

    return y_out, period


def _as_output(y_out):
    return np.frombuffer(bytes(y_out), dtype=np.uint8).astype(np.int8) - 3


def sequence(X, mash=HK16, count=1000):
    """Modulator output y[1..count] from reset for a constant word X."""
    y_out, _ = _run(X, mash, count)
    return _as_output(y_out)


def conventional_sequence(X, width=16, count=1000):
    return sequence(X, Mash(width, (0, 0, 0)), count)


# ----------------------------------------------------------------------------
# Conventional MASH with an input sequence and dither
# ----------------------------------------------------------------------------

def dither_step(state):
    """The dither LFSR one div edge on."""
    high, low = DITHER_TAPS
    return ((state << 1) & ((1 << DITHER_BITS) - 1)) | (((state >> high) ^ (state >> low)) & 1)


def dither_bits(count, seed=DITHER_SEED):
    """Bit 0 of the dither LFSR at each div edge from its seed, 0 or 1."""
    state = seed
    bits = bytearray(count)
    for n in range(count):
        bits[n] = state & 1
        state = dither_step(state)
    return np.frombuffer(bytes(bits), dtype=np.uint8).astype(np.int64)


def conventional_inputs(x, width, initial=(0, 0, 0)):
    """y[1..count] of a MASH 1-1-1 of modulus 2^width for the inputs x[n].

    Each stage's error is its running input sum modulo 2^width and its carry
    the step of that sum's quotient, so the run is exact in integers. The
    inputs must not be negative, and initial gives the stored errors at reset.
    """
    M = 1 << width
    x = np.asarray(x, dtype=np.int64)
    if x.size and (x.min() < 0 or x.max() >= M):
        raise ValueError(f"inputs outside 0..{M - 1}")
    if not all(0 <= e < M for e in initial):
        raise ValueError(f"initial errors outside 0..{M - 1}")

    carries = []
    stage_in = x
    for e0 in initial:
        total = e0 + np.cumsum(stage_in)
        quotient = total >> width
        carries.append(np.diff(quotient, prepend=0))
        stage_in = total - (quotient << width)
    y1, y2, y3 = carries

    # y[n] = y1[n] + (1 - z^-1) y2[n] + (1 - z^-1)^2 y3[n]
    y = y1 + y2 + y3
    y[1:] -= y2[:-1] + 2 * y3[:-1]
    y[2:] += y3[:-2]
    return y.astype(np.int8)


def dithered_sequence(X, width=16, count=1000):
    """Output of mode 2 from reset for a constant word X.

    The word is carried with one more fractional bit, as 2X + d, and d is
    +1 or -1 from the dither LFSR, so the dither has zero mean and the
    output's mean is X / 2^width. A zero word takes no dither.
    """
    if not 0 <= X < 1 << width:
        raise ValueError(f"word {X} outside 0..{(1 << width) - 1}")
    x = np.full(count, 2 * X, dtype=np.int64)
    if X:
        x += 2 * dither_bits(count) - 1
    return conventional_inputs(x, width + 1)


# ----------------------------------------------------------------------------
# Divider ratios
# ----------------------------------------------------------------------------

def modulator_output(mode, X, count, mash=HK16):
    """y[1..count] as hk_mash.sv forms it for a constant word in each mode,
    word limit included."""
    if mode == MODE_HK:
        return sequence(min(X, mash.word_max), mash, count)
    if mode == MODE_CONVENTIONAL:
        return sequence(X, conventional(mash), count)
    if mode == MODE_DITHERED:
        return dithered_sequence(X, mash.width, count)
    return np.zeros(count, dtype=np.int8)


def divider_ratios(n_int, X, count, mode=MODE_HK, mash=HK16):
    """Divide ratio n_int + y[n] for n = 1..count."""
    return n_int + modulator_output(mode, X, count, mash).astype(np.int64)


def register_words(n_int, X, count, mode=MODE_HK, mash=HK16):
    """Ratio register of hk_mash.sv after each div edge from reset release.

    The edge j = 1 leaves the reset value, and edge j >= 2 gives
    n_int + y[j - LATENCY] with y[n <= 0] = 0.
    """
    y = np.zeros(count, dtype=np.int64)
    y[LATENCY:] = modulator_output(mode, X, max(count - LATENCY, 0), mash)
    words = (n_int + y) % (1 << RATIO_BITS)
    words[0] = RATIO_RESET
    return words


# ----------------------------------------------------------------------------
# Output period
# ----------------------------------------------------------------------------

def _prime_factors(number):
    factors = []
    p = 2
    while p * p <= number:
        while number % p == 0:
            factors.append(p)
            number //= p
        p += 1
    if number > 1:
        factors.append(number)
    return factors


def output_period(X, mash=HK8, settle=None, max_steps=1 << 25):
    """Period of y[n] from reset, found by running the modulator.

    The state after step settle must recur within max_steps, which proves
    that it lies on the cycle. The output period is the shortest divisor of
    the state period over which the output repeats, and the transient is
    the number of steps before the output starts to repeat.
    """
    if settle is None:
        settle = 4 * mash.M
    y_out, state_period = _run(X, mash, settle + max_steps, settle)
    if state_period is None:
        raise RuntimeError(f"state did not recur within {max_steps} steps")

    cycle = bytes(y_out[settle:settle + state_period])
    period = state_period
    for p in _prime_factors(state_period):
        shorter = period // p
        if period % p == 0 and cycle[shorter:] == cycle[:-shorter]:
            period = shorter

    y = np.frombuffer(bytes(y_out), dtype=np.uint8)
    differs = np.nonzero(y[:-period] != y[period:])[0]
    transient = int(differs[-1]) + 1 if differs.size else 0
    return Period(period, transient)


# ----------------------------------------------------------------------------
# Register-level run with a word at every edge
# ----------------------------------------------------------------------------

class Registers:
    """The registers of hk_mash.sv, stepped one div edge at a time.

    Each edge takes (mode, n_int, frac) as hk_mash.sv's inputs before that
    edge. A change of mode, and the first edge after reset, clear the stages
    and the cancellation delays, restart the dither and let the ratio run on,
    while a new n_int is taken like a new word. A zero word does the same on
    the edge after it is taken, in every mode, unless zero_clear is off. The
    stage state is kept without a wrap, so a state that leaves the register
    shows in state_max instead of passing unseen. Mode 2 runs at twice the scale, and its state_max is
    halved and rounded up.
    """

    def __init__(self, mash=HK16, zero_clear=True):
        self.mash = mash
        self.zero_clear = zero_clear
        self.started = False
        self.mode = MODE_HK
        self.n_int = RATIO_RESET
        self.hk = False
        self.dithered = False
        self.dither = DITHER_SEED
        self.word = 0
        self.word_zero = True
        self.v = [0, 0, 0]
        self.y1_delay = [0, 0]
        self.y2_delay = [0, 0]
        self.y3_delay = [0, 0]
        self.ratio = RATIO_RESET
        self.state_max = [0, 0, 0]

    def word_taken(self, mode, frac):
        if mode == MODE_HK:
            return min(frac, self.mash.word_max)
        if mode in (MODE_CONVENTIONAL, MODE_DITHERED):
            return frac
        return 0

    def step(self, mode, n_int, frac):
        scale = 2 if self.dithered else 1
        M = self.mash.M * scale
        v1, v2, v3 = self.v
        a1, a2, a3 = self.mash.a if self.hk else (0, 0, 0)
        x = scale * self.word
        if self.dithered and self.word:
            x += 2 * (self.dither & 1) - 1

        # quantisers and errors from the registers before the edge
        y1, y2, y3 = int(v1 >= M), int(v2 >= M), int(v3 >= M)
        e1, e2, e3 = v1 - M * y1, v2 - M * y2, v3 - M * y3

        restart = (not self.started) or mode != self.mode
        clear = restart or (self.zero_clear and self.word_zero)

        ratio = (self.n_int + self.y1_delay[1] + self.y2_delay[0] - self.y2_delay[1]
                 + y3 - 2 * self.y3_delay[0] + self.y3_delay[1]) % (1 << RATIO_BITS)

        if clear:
            self.v = [0, 0, 0]
            self.y1_delay = [0, 0]
            self.y2_delay = [0, 0]
            self.y3_delay = [0, 0]
        else:
            self.v = [x + e1 + a1 * y1, e1 + e2 + a2 * y2, e2 + e3 + a3 * y3]
            self.y1_delay = [y1, self.y1_delay[0]]
            self.y2_delay = [y2, self.y2_delay[0]]
            self.y3_delay = [y3, self.y3_delay[0]]
        self.state_max = [max(top, -(-v // scale)) for top, v in zip(self.state_max, self.v)]

        self.dither = DITHER_SEED if clear else dither_step(self.dither)

        word = self.word_taken(mode, frac)
        self.started = True
        self.mode = mode
        self.n_int = n_int
        self.hk = mode == MODE_HK
        self.dithered = mode == MODE_DITHERED
        self.word = word
        self.word_zero = word == 0
        self.ratio = ratio
        return ratio

    @property
    def state_range(self):
        return self.mash.M << STATE_EXTRA_BITS


def register_trace(inputs, mash=HK16, zero_clear=True):
    """Ratio register after each div edge for inputs (mode, n_int, frac), one
    tuple an edge from reset release, and the largest state of each stage."""
    registers = Registers(mash, zero_clear)
    ratios = np.array([registers.step(*edge) for edge in inputs], dtype=np.int64)
    return ratios, registers.state_max
