# ============================================================================
# ssc_loop.py   Spread-spectrum profile through the loop model
# ============================================================================
from typing import NamedTuple

import numpy as np

from model import filter as lpf
from model import loop
from model import ssc

F_REF    = loop.F_REF
MODULUS  = 65521
QUANTUM  = F_REF / 256 * 16          # one search count at the oscillator, Hz
RBW      = 100e3                     # Gaussian, -3 dB width
DEPTHS   = (1, 2, 3, 4, 5)           # tenths of a percent
PERIODS  = (1894, 2083)              # reference cycles a half-period, 33.0 and 30.0 kHz
RATIOS   = (23.2, 24.32)
VMID     = 0.6
WINDOW   = (0.30, 0.85)
UPSAMPLE = 8                         # RBW centres between two lines
FLOOR    = 1e-30


class ProfileError(ValueError):
    """A word sequence that is empty, garbled or not a profile."""


# ----------------------------------------------------------------------------
# Profile
# ----------------------------------------------------------------------------

def depth_span(word, depth):
    """S = W0 d / 1000, the word's full swing for depth code d."""
    if not 1 <= depth <= 5:
        raise ProfileError(f"depth code {depth} outside 1 to 5")
    return word * depth // 1000


def centre_word(word, depth):
    """The word at which the band search is made, W0 - S/2."""
    return word - depth_span(word, depth) // 2


def profile_words(word, depth, period):
    """One period of the triangle from W0 down to W0 - S and back, a step an edge.

    Stand-in for the register-transfer profile's own generator.
    """
    if period < 1:
        raise ProfileError(f"half-period {period} is not a count of cycles")
    span = depth_span(word, depth)
    k = np.arange(2 * period)
    down = np.minimum(k, 2 * period - k)
    return word - (span * down + period // 2) // period


def checked_words(words):
    """Whole words of one period as integers, at least 16 of them."""
    try:
        w = np.asarray(words, dtype=float)
    except (TypeError, ValueError) as error:
        raise ProfileError(f"words are not numbers: {error}") from None
    if w.ndim != 1 or w.size < 16:
        raise ProfileError(f"a profile needs 16 words or more in one row, shape {w.shape}")
    if not np.all(np.isfinite(w)) or np.any(w != np.round(w)) or np.any(w <= 0):
        raise ProfileError("words must be positive whole numbers")
    return w.astype(np.int64)


# ----------------------------------------------------------------------------
# Tracking
# ----------------------------------------------------------------------------

class Tracking(NamedTuple):
    f0_hz:     float         # mean output frequency over the period
    phase_s:   np.ndarray    # output phase at each reference edge, s at f0
    error_s:   np.ndarray    # reference lead less its locked value
    offset_hz: np.ndarray    # output frequency less f0, each cycle
    error_ppm: np.ndarray    # output frequency less the asked one


def closed_loop_grid(p, f_hz):
    """T(f) on a grid from 0: 1 at DC and below a table's range, 0 above it."""
    f = np.asarray(f_hz, dtype=float)
    if p is None:
        return np.ones(f.shape, dtype=complex)
    low, high = getattr(p.z, "f_range", (0.0, np.inf))
    response = np.zeros(f.shape, dtype=complex)
    response[(f < low) | (f == 0)] = 1.0
    inside = (f >= low) & (f <= high) & (f > 0)
    response[inside] = loop.closed_loop(f[inside], p)
    return response


def track(words, p=None, f_ref=F_REF, modulus=MODULUS):
    """Periodic steady state of the loop under one period of words.

    The words' ratios give the divider's phase c at each reference edge, and
    the output phase is c through T(f) at the record's own harmonics, which
    is exact for a periodic profile. p None is a loop that follows exactly.
    The detector's sampling is left out, because the crossover lies below 1 %
    of f_ref, and so is the modulator's quantisation noise.
    """
    w = checked_words(words)
    ratio = w / modulus
    n_mean = ratio.mean()
    f0 = n_mean * f_ref
    c = np.concatenate(([0.0], np.cumsum(ratio - n_mean)[:-1])) / f0

    f = np.arange(c.size // 2 + 1) * f_ref / c.size
    theta = np.fft.irfft(np.fft.rfft(c) * closed_loop_grid(p, f), n=c.size)
    asked = (ratio - n_mean) * f_ref
    offset = f0 * f_ref * (np.roll(theta, -1) - theta)
    return Tracking(f0, theta, c - theta, offset, 1e6 * (offset - asked) / f0)


# ----------------------------------------------------------------------------
# Spectrum and peak reduction
# ----------------------------------------------------------------------------

class Spectrum(NamedTuple):
    f_hz:     np.ndarray     # offset from f0 of each line
    line_dbc: np.ndarray
    rbw_hz:   np.ndarray     # offset of each RBW centre
    rbw_dbc:  np.ndarray     # power in the RBW filter there


def spectrum(tracking, f_ref=F_REF, rbw=RBW, upsample=UPSAMPLE):
    """Lines of the output and the power that a Gaussian RBW filter sees.

    The phase is periodic over the record, so its DFT gives the lines
    themselves, and the RBW trace is their power weighted by the filter at
    upsample centres between lines.
    """
    phase = 2 * np.pi * tracking.f0_hz * np.asarray(tracking.phase_s)
    count = phase.size
    power = np.abs(np.fft.fftshift(np.fft.fft(np.exp(1j * phase)))) ** 2 / count ** 2
    spacing = f_ref / count
    f = (np.arange(count) - count // 2) * spacing

    fine = np.zeros(count * upsample)
    fine[::upsample] = power
    reach = int(np.ceil(3 * rbw / (spacing / upsample)))
    x = np.arange(-reach, reach + 1) * spacing / upsample
    kernel = np.exp(-4 * np.log(2) * (x / rbw) ** 2)
    trace = np.convolve(fine, kernel, mode="same")
    centres = f[0] + np.arange(count * upsample) * spacing / upsample
    return Spectrum(f, 10 * np.log10(np.maximum(power, FLOOR)),
                    centres, 10 * np.log10(np.maximum(trace, FLOOR)))


def peak_dbc(words, p=None, f_ref=F_REF, rbw=RBW):
    return float(np.max(spectrum(track(words, p, f_ref), f_ref, rbw).rbw_dbc))


def peak_reduction(words, p=None, f_ref=F_REF, rbw=RBW):
    """(on_dbc, off_dbc, reduction_db): RBW peak with the profile and with its first word held."""
    w = checked_words(words)
    on = peak_dbc(w, p, f_ref, rbw)
    off = peak_dbc(np.full(w.size, w[0]), p, f_ref, rbw)
    return on, off, off - on


def triangle_reduction_db(word, depth, f_ref=F_REF, rbw=RBW, modulus=MODULUS):
    """Peak reduction of a wide triangle in closed form, 10 log10(deviation / ENBW).

    A triangle spreads the power evenly over its deviation, and a Gaussian
    filter's noise bandwidth is 1.0645 times its -3 dB width.
    """
    deviation = depth_span(word, depth) / modulus * f_ref
    return 10 * np.log10(deviation / (rbw * np.sqrt(np.pi / (4 * np.log(2)))))


# ----------------------------------------------------------------------------
# vctrl over a profile
# ----------------------------------------------------------------------------

def band_curve(table, band):
    """(vtunes, freqs) of one band of a {band: [(vtune, freq), ...]} table, rising."""
    if band not in table:
        raise KeyError(f"band {band} is not in the table")
    vtunes, freqs = (np.asarray(column, dtype=float) for column in zip(*sorted(table[band])))
    if vtunes.size < 2 or np.any(np.diff(freqs) <= 0) or not np.all(np.isfinite(freqs)):
        raise ValueError(f"band {band} does not rise with vtune")
    return vtunes, freqs


def vtune_at(curve, freq_hz):
    """vtune for each frequency on one band, extended past the ends by their slope."""
    vtunes, freqs = curve
    f = np.asarray(freq_hz, dtype=float)
    v = np.interp(f, freqs, vtunes)
    low, high = f < freqs[0], f > freqs[-1]
    v[low] = vtunes[0] + (f[low] - freqs[0]) * (vtunes[1] - vtunes[0]) / (freqs[1] - freqs[0])
    v[high] = vtunes[-1] + (f[high] - freqs[-1]) * (vtunes[-1] - vtunes[-2]) / (freqs[-1] - freqs[-2])
    return v


def profile_nodes(tracking, curve, p=None, z_vcp=None, f_ref=F_REF):
    """vt and, with the transfer to vcp, vcp at each reference edge of the profile.

    vt follows the output frequency on the band's curve. vcp departs from it by
    the pump's mean current Icp f_ref e through (Z_vcp - Z_vt), which holds a
    few millivolts of the ramps across R2 and R3.
    """
    vt = vtune_at(curve, tracking.f0_hz + tracking.offset_hz)
    nodes = {"vt": vt}
    if p is not None and z_vcp is not None:
        count = vt.size
        f = np.arange(count // 2 + 1) * f_ref / count
        low, high = getattr(p.z, "f_range", (0.0, np.inf))
        inside = (f >= max(low, getattr(z_vcp, "f_range", (0.0, np.inf))[0])) & (f <= high) & (f > 0)
        difference = np.zeros(f.shape, dtype=complex)
        difference[inside] = z_vcp(f[inside]) - p.z(f[inside])
        current = p.icp_a * f_ref * tracking.error_s
        nodes["vcp"] = vt + np.fft.irfft(np.fft.rfft(current) * difference, n=count)
    return nodes


def half_depth_counts(word, depth, f_ref=F_REF, modulus=MODULUS, quantum=QUANTUM):
    """Half the profile's swing in search counts."""
    return depth_span(word, depth) / 2 / modulus * f_ref / quantum


def residual_counts(word, depth, band_count, f_ref=F_REF, modulus=MODULUS, quantum=QUANTUM):
    """Centre word less the band's count at vmid, in search counts."""
    return centre_word(word, depth) / modulus * f_ref / quantum - band_count


def depth_accepted(residual, half_depth, volts_per_count, vmid_v=VMID, low_v=WINDOW[0],
                   high_v=WINDOW[1], drift_v=0.0):
    """Whether the band can hold the profile over temperature.

    The profile spans residual +- half_depth counts from the band's vmid
    frequency, and each end, moved by the drift, must stay inside low_v to high_v.
    """
    top = vmid_v + (residual + half_depth) * volts_per_count
    bottom = vmid_v + (residual - half_depth) * volts_per_count
    return bool(bottom - drift_v >= low_v and top + drift_v <= high_v)


# ----------------------------------------------------------------------------
# Worst cases
# ----------------------------------------------------------------------------

def worst(results, key, largest=True):
    """The result with the largest (or least) key. Fails on none."""
    results = list(results)
    if not results:
        raise ValueError("no result to judge")
    return (max if largest else min)(results, key=key)


def nearest_loop(loops, target, band):
    """Loop of the band at the lock point nearest target, any band's if it has none."""
    if not loops:
        raise ValueError("no loop")
    own = {key: p for key, p in loops.items() if key[1] == band} or loops
    return own[min(own, key=lambda key: abs(key[0] - target))]


def tracking_figures(loops, depth=5, periods=PERIODS, f_ref=F_REF):
    """Worst frequency (ppm) and phase (ns) error over the profile at each lock point."""
    results = []
    for (target, band), p in loops.items():
        word = int(round(target / f_ref * MODULUS))
        for period in periods:
            tracking = track(profile_words(word, depth, period), p, f_ref)
            results.append((float(np.max(np.abs(tracking.error_ppm))),
                            1e9 * float(np.max(np.abs(tracking.error_s))), target, band, period))
    ppm = worst(results, key=lambda result: result[0])
    phase = worst(results, key=lambda result: result[1])
    return {"ssc_tracking_ppm": ppm[0], "ssc_tracking_ns": phase[1],
            "ssc_tracking_target_ghz": ppm[2] / 1e9, "ssc_tracking_band": ppm[3]}


def vcp_transfer(nodes):
    """p -> Z from pump current to vcp, from the AC run whose vt column is p's transfer.

    nodes maps each run to (freq, vcp, nz, vtune, vt) of 1 A into vcp.
    """
    runs = []
    for freq, vcp, _, _, vt in nodes.values():
        runs.append((np.column_stack([freq, vt.real, vt.imag]),
                     lpf.TableTransfer(np.column_stack([freq, vcp.real, vcp.imag]))))

    def z_vcp(p):
        table = getattr(p.z, "table", None)
        for vt_table, transfer in runs:
            if table is not None and vt_table.shape == table.shape and np.allclose(vt_table, table):
                return transfer
        raise ValueError("no AC run holds this loop's transfer to vt")
    return z_vcp


def temperature_drift_v(tables, vmids, bands):
    """Largest move of vtune at a band's vmid frequency from one extreme to the other."""
    (cold, hot) = sorted(tables)
    moves = []
    for calibrated, running in ((cold, hot), (hot, cold)):
        for band in bands:
            if band in tables[calibrated] and band in tables[running]:
                f = np.interp(vmids[calibrated], *band_curve(tables[calibrated], band))
                moves.append(abs(vtune_at(band_curve(tables[running], band), [f])[0] - vmids[calibrated]))
    return max(moves) if moves else 0.0


def kvco_at_vmid(curve, vmid):
    vtunes, freqs = curve
    slopes = np.diff(freqs) / np.diff(vtunes)
    return float(np.interp(vmid, (vtunes[1:] + vtunes[:-1]) / 2, slopes))


def vctrl_sweep(tables, vmids, loops, search, depth, z_vcp=None, periods=PERIODS, ratios=RATIOS,
                step_hz=2e6, f_ref=F_REF, headroom=None, floor_ratio=RATIOS[0], rule=None):
    """vctrl over the profile for every word of the sweep after a full temperature swing.

    search(table, vmid, target) gives the bands the search may keep at the
    centre word. Each case is calibrated at one extreme and runs at the other.
    A word whose trough falls below floor_ratio is refused by the registers.
    headroom holds the rule's constants (vmid_v, low_v, high_v, drift_v); a
    case the rule refuses is counted and left out of the range. rule, where
    given, takes the register block's place: rule(band less centre word,
    half depth), both in counts, is true for a depth that it accepts.
    Returns (cases, refused words, words below the ratio floor), a case being
    (vmin, vmax, word, band, calibrated, running, accepted). With no periods
    the range is not run and stays NaN.
    """
    (cold, hot) = sorted(tables)
    headroom = headroom or {}
    floor = int(np.ceil(floor_ratio * MODULUS))
    targets = np.arange(ratios[0] * f_ref, ratios[1] * f_ref + 1e3, step_hz)
    cases, refused, below = [], set(), set()
    runs = {}
    for target in targets:
        word = int(round(target / f_ref * MODULUS))
        if word - depth_span(word, depth) < floor:
            below.add(word)
            continue
        centre = centre_word(word, depth) / MODULUS * f_ref
        for calibrated, running in ((cold, hot), (hot, cold)):
            for band in search(tables[calibrated], vmids[calibrated], centre):
                curve = band_curve(tables[calibrated], band)
                count = np.floor(np.interp(vmids[calibrated], *curve) / QUANTUM)
                residual = residual_counts(word, depth, count)
                if rule is None:
                    accepted = depth_accepted(residual, half_depth_counts(word, depth),
                                              QUANTUM / kvco_at_vmid(curve, vmids[calibrated]), **headroom)
                else:
                    accepted = bool(rule(-residual, half_depth_counts(word, depth)))
                if not accepted:
                    refused.add(word)
                p = nearest_loop(loops, centre, band)
                low, high = np.nan, np.nan
                for period in periods:
                    # both swings share the loop's run
                    key = (word, period, id(p))
                    if key not in runs:
                        runs[key] = track(profile_words(word, depth, period), p, f_ref)
                    nodes = profile_nodes(runs[key], band_curve(tables[running], band), p,
                                          z_vcp(p) if z_vcp else None, f_ref)
                    low = np.fmin(low, min(float(v.min()) for v in nodes.values()))
                    high = np.fmax(high, max(float(v.max()) for v in nodes.values()))
                cases.append((low, high, word, band, calibrated, running, accepted))
    return cases, refused, below


def corner_figures(loops, tables, vmids, search, nodes=None, spectrum_word=24 * MODULUS,
                   window=WINDOW, f_ref=F_REF):
    """Figures of the spread-spectrum mode at one corner from its fitted loops."""
    figures = {}
    z_vcp = vcp_transfer(nodes) if nodes else None

    # peak reduction at 0.5 %, both periods, at a word whose profile crosses an integer ratio
    centre = centre_word(spectrum_word, 5) / MODULUS * f_ref
    p = nearest_loop(loops, centre, min(loops, key=lambda key: abs(key[0] - centre))[1])
    reductions = [peak_reduction(profile_words(spectrum_word, 5, period), p, f_ref)[2] for period in PERIODS]
    figures["ssc_peak_reduction_db"] = min(reductions)

    figures.update(tracking_figures(loops, 5, PERIODS, f_ref))

    # headroom rule at each depth, range of the accepted words at 0.5 %
    drift = temperature_drift_v(tables, vmids, sorted(set.intersection(*(set(t) for t in tables.values()))))
    headroom = {"vmid_v": VMID, "low_v": window[0], "high_v": window[1], "drift_v": drift}
    figures["ssc_drift_v"] = drift
    for depth in DEPTHS:
        # the register block's rule decides; the model's own rule is printed beside it
        cases, refused, below = vctrl_sweep(tables, vmids, loops, search, depth, z_vcp,
                                            periods=PERIODS if depth == 5 else (),
                                            f_ref=f_ref, rule=ssc.headroom_counts)
        _, model_refused, _ = vctrl_sweep(tables, vmids, loops, search, depth, periods=(),
                                          f_ref=f_ref, headroom=headroom)
        figures[f"ssc_refused_d{depth}"] = len(refused)
        figures[f"ssc_model_refused_d{depth}"] = len(model_refused)
        figures[f"ssc_below_floor_d{depth}"] = len(below)
        if depth == 5:
            accepted = [case for case in cases if case[6]]
            figures["ssc_vctrl_all_min_v"] = worst(cases, key=lambda case: case[0], largest=False)[0]
            figures["ssc_vctrl_all_max_v"] = worst(cases, key=lambda case: case[1])[1]
            if accepted:
                low = worst(accepted, key=lambda case: case[0], largest=False)
                high = worst(accepted, key=lambda case: case[1])
                figures["ssc_vctrl_min_v"], figures["ssc_vctrl_min_ghz"] = low[0], low[2] / MODULUS * f_ref / 1e9
                figures["ssc_vctrl_max_v"], figures["ssc_vctrl_max_ghz"] = high[1], high[2] / MODULUS * f_ref / 1e9
    return figures
