# ============================================================================
# ssc.py   Bit-exact spread-spectrum profile and its refusals
# ============================================================================
from dataclasses import dataclass

# ----------------------------------------------------------------------------
# Word and register fields
# ----------------------------------------------------------------------------

MODULUS     = 65521
F_REF       = 125e6
LSB_HZ      = F_REF / MODULUS
COUNT_HZ    = F_REF / 16        # one search count over 256 reference cycles
DEPTHS      = (1, 2, 3, 4, 5)   # 0.1 to 0.5 %
PERIOD_MIN  = 1894              # reference cycles a half-period, 33.0 kHz
PERIOD_MAX  = 2083              # 30.0 kHz
MODE_HK     = 0

# span: S = depth x floor(W0 x 8389 / 2^23), within depth LSB of W0 x depth / 1000
SPAN_SCALE  = 8389
SPAN_SHIFT  = 23

# lowest ratio of the profile, 23.2 x 65521 rounded up
FLOOR_WORD  = 1520088

# smallest W0 whose profile stays at or above FLOOR_WORD, by depth 1 to 5
FLOOR_LIMITS = (1521609, 1523134, 1524660, 1526192, 1527723)

# vctrl headroom from vmid in LSB of the word (doc/notes/ssc-vctrl-headroom.md)
HEADROOM_DOWN = 10640           # to 0.3 V, 2.60 counts
HEADROOM_UP   = 9938            # to 0.85 V, 2.43 counts

# search residual to LSB: one count of 2^w cycles is 16 x 65521 / 2^w LSB,
# the residual carries 8 fraction bits, and 16 x 65521 / 256 = 4095.06
RESIDUAL_SCALE = 4095

# n_int reaches the ratio three edges before the fraction's carries do
INT_DELAY = 3


def whole_word(n_int, frac):
    return n_int * MODULUS + frac


def split_word(word):
    return divmod(word, MODULUS)


def span_unit(word):
    return (word * SPAN_SCALE) >> SPAN_SHIFT


def span(word, depth):
    """Profile span S in LSB of the whole word."""
    return depth * span_unit(word)


def quotient_remainder(span_lsb, period):
    """Step of every edge and the remainder spread over one half-period."""
    return divmod(span_lsb, period)


def centre_word(word, depth):
    """Word of the band search with the profile on, W0 - S/2."""
    return word - (span(word, depth) >> 1)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def write_refusal(mode, depth, period, word, band_override=False):
    """Reason that an SSC write with ssc_enable set is refused, or None."""
    if mode != MODE_HK:
        return "mode"
    if band_override:
        return "band_override"
    if depth not in DEPTHS:
        return "depth"
    if not PERIOD_MIN <= period <= PERIOD_MAX:
        return "period"
    if word < FLOOR_LIMITS[depth - 1]:
        return "floor"
    return None


def band_offset(residual, count_window, search_offset):
    """Found band at vmid less W0, in LSB, from the fifth count's residual.

    residual is the count less the target count of the searched word, with 8
    fraction bits, over 2^count_window reference cycles, and search_offset
    the amount by which that word lay below W0.
    """
    return ((residual * RESIDUAL_SCALE) >> count_window) - search_offset


def headroom_holds(offset, span_lsb):
    """The band tunes from W0 down to W0 - S and up to W0 over temperature."""
    return offset + span_lsb <= HEADROOM_DOWN and -offset <= HEADROOM_UP


def headroom_counts(residual_counts, half_depth_counts):
    """The same rule in counts of 256 cycles, about the centre word."""
    down = HEADROOM_DOWN / (COUNT_HZ / LSB_HZ)
    up   = HEADROOM_UP / (COUNT_HZ / LSB_HZ)
    return residual_counts + half_depth_counts <= down and half_depth_counts - residual_counts <= up


# ----------------------------------------------------------------------------
# Profile, register by register
# ----------------------------------------------------------------------------

@dataclass
class Profile:
    """The registers of ssc_profile.sv, stepped one div edge at a time.

    step() takes the inputs before the edge and returns (mode, n_int, frac)
    after it. The offset runs from 0 up to S over period edges and back,
    growing by the quotient every edge and by one more wherever the
    remainder's error passes the period. While the profile runs, a word on
    an integer is given as frac 1, since the modulator clears its stages on a
    zero HK word.
    """
    offset:       int = 0
    count:        int = 0
    error:        int = 0
    falling:      bool = True
    step_size:    int = 0
    step_falling: bool = True
    mode:    int = 0
    n_int:   int = 24
    frac:    int = 0

    def __post_init__(self):
        self.n_delay = [24] * INT_DELAY

    def step(self, enable, restart, mode, n_int, frac, period, quotient, remainder):
        # output word from the offset before the edge
        less = frac - self.offset
        borrow = less < 0
        frac_word = less + MODULUS if borrow else less
        if enable and frac_word == 0:
            frac_word = 1
        word = (mode, n_int - 1 if borrow else n_int, frac_word)
        self.n_delay = [self.n_int] + self.n_delay[:-1]
        self.mode, self.n_int, self.frac = word

        # triangle, each step registered an edge ahead of the offset
        if not enable or restart:
            self.offset, self.count, self.error, self.falling = 0, 0, 0, True
            self.step_size, self.step_falling = 0, True
        else:
            if self.step_falling:
                self.offset += self.step_size
            else:
                self.offset -= self.step_size
            total = self.error + remainder
            carry = total >= period
            self.error = total - period if carry else total
            self.step_size = quotient + int(carry)
            self.step_falling = self.falling
            if self.count == period - 1:
                self.count, self.falling = 0, not self.falling
            else:
                self.count += 1
        return self.mode, self.n_delay[-1], self.frac


def profile_words(n_int, frac, depth, period, count):
    """Output words of ssc_profile.sv for count edges after its restart edge,
    with the whole word W0 = (n_int, frac) held and the profile on."""
    S = span(whole_word(n_int, frac), depth)
    quotient, remainder = quotient_remainder(S, period)
    profile = Profile(n_int=n_int, frac=frac)
    profile.n_delay = [n_int] * INT_DELAY
    profile.step(True, True, MODE_HK, n_int, frac, period, quotient, remainder)
    return [profile.step(True, False, MODE_HK, n_int, frac, period, quotient, remainder)
            for _ in range(count)]


def offsets(depth_span, period, count):
    """Offset of the whole word below W0 after each of count edges."""
    quotient, remainder = quotient_remainder(depth_span, period)
    profile = Profile()
    values = []
    for _ in range(count):
        profile.step(True, False, MODE_HK, 24, 0, period, quotient, remainder)
        values.append(profile.offset)
    return values
