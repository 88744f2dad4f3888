# ============================================================================
# spurs.py   Reference and fractional spurs of the loop
# ============================================================================
from typing import Callable, NamedTuple

import numpy as np

from model import filter as lpf
from model import loop, mash

MODULUS = mash.HK16.moduli[0]

SWEEP_WORDS = (1, 2, 3, 16, 255, 4096, 16380, 32760, 32761, 49141, 65504, 65519, 65520)


class Modulator(NamedTuple):
    """Divide ratios (n_int, word, count) of one modulator and its word's modulus."""
    modulus: int
    ratios:  Callable


HK = Modulator(MODULUS, mash.divider_ratios)


class Line(NamedTuple):
    f_hz: float
    dbc:  float


class Spectrum(NamedTuple):
    f_hz:      np.ndarray      # bin frequencies
    lobe_dbc:  np.ndarray      # sideband power of a line centred on each bin
    floor_dbc: np.ndarray      # expected noise in the same five bins
    lines:     list            # Line, loudest first


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def reference_spurs(t_s, i_a, p, f_ref=loop.F_REF, harmonics=3):
    """Sidebands at k f_ref from the pump current over one reference period.

    I_k = (2/T) int i(t) exp(-j 2 pi k f_ref t) dt moves vt by I_k Z S, and
    narrowband FM gives 20 log10(Kvco |I_k Z(k f_ref) S| / (2 k f_ref)).
    """
    t = np.asarray(t_s, dtype=float)
    i = np.asarray(i_a, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 16:
        raise ValueError("pump current needs 16 samples or more, time and current of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))) or np.any(np.diff(t) <= 0):
        raise ValueError("pump current holds NaN, or its time does not rise")
    period = 1 / f_ref
    if abs((t[-1] - t[0]) - period) > 0.01 * period:
        raise ValueError(f"pump current spans {t[-1] - t[0]:.4g} s, one reference period is {period:.4g} s")

    lines = []
    for k in range(1, harmonics + 1):
        f_k = k * f_ref
        integrand = i * np.exp(-2j * np.pi * f_k * (t - t[0]))
        i_k = 2 / (t[-1] - t[0]) * np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(t))
        v_k = abs(i_k * p.z(f_k) * loop.sensitivity(f_k, p))
        lines.append(Line(f_k, 20 * np.log10(max(p.kvco_hz_v * v_k / (2 * f_k), 1e-300))))
    return lines


def reference_spur_dbc(t_s, i_a, p, f_ref=loop.F_REF, harmonics=3):
    """Worst reference sideband over the first harmonics, dBc."""
    return max(line.dbc for line in reference_spurs(t_s, i_a, p, f_ref, harmonics))


# ----------------------------------------------------------------------------
# Pump curve
# ----------------------------------------------------------------------------

class PumpCurve:
    """Net charge a reference cycle against the reference's lead, bleed included."""

    def __init__(self, lead_s, charge_c):
        self.lead = np.asarray(lead_s, dtype=float)
        self.charge = np.asarray(charge_c, dtype=float)
        if self.lead.shape != self.charge.shape or self.lead.size < 3:
            raise ValueError("pump curve needs 3 points or more, leads and charges of one length")
        if not (np.all(np.isfinite(self.lead)) and np.all(np.isfinite(self.charge))):
            raise ValueError("pump curve holds NaN or infinity")
        if np.any(np.diff(self.lead) <= 0):
            raise ValueError("pump curve leads must rise")
        if np.any(np.diff(self.charge) <= 0):
            raise ValueError("pump curve charge must rise with the lead")
        if not self.charge[0] < 0 < self.charge[-1]:
            raise ValueError("pump curve does not cross zero charge")

    @property
    def zero_lead(self):
        return float(np.interp(0.0, self.charge, self.lead))

    def __call__(self, lead_s):
        lead = np.asarray(lead_s, dtype=float)
        if lead.min() < self.lead[0] or lead.max() > self.lead[-1]:
            raise ValueError(f"lead {lead.min():.4g} to {lead.max():.4g} s leaves the measured "
                             f"{self.lead[0]:.4g} to {self.lead[-1]:.4g} s")
        return np.interp(lead, self.lead, self.charge)


def curve_from_points(points, vctrl_v):
    """PumpCurve at vctrl_v from lead_sweep points, linear between vctrl runs."""
    runs = {}
    for point in points:
        runs.setdefault(float(point["vctrl_v"]), []).append((float(point["lead_ns"]) * 1e-9,
                                                            float(point["charge_fc"]) * 1e-15))
    levels = sorted(runs)
    if not levels:
        raise ValueError("no pump curve points")
    below = max([v for v in levels if v <= vctrl_v], default=levels[0])
    above = min([v for v in levels if v >= vctrl_v], default=levels[-1])
    weight = 0.0 if above == below else (vctrl_v - below) / (above - below)
    curves = [np.array(sorted(runs[v])) for v in (below, above)]
    if curves[0].shape != curves[1].shape or np.any(curves[0][:, 0] != curves[1][:, 0]):
        raise ValueError(f"pump curves at {below} and {above} V have different leads")
    charge = (1 - weight) * curves[0][:, 1] + weight * curves[1][:, 1]
    return PumpCurve(curves[0][:, 0], charge)


# ----------------------------------------------------------------------------
# Fractional spur, reference-rate loop
# ----------------------------------------------------------------------------

def _impulse_response(F, H, e, length):
    """h[m] = e F^(m-1) H for m = 1..length - 1, h[0] = 0."""
    if np.max(np.abs(np.linalg.eigvals(F))) >= 1:
        raise ValueError("loop is unstable at the reference rate")
    h = np.zeros(length)
    state = H.copy()
    for m in range(1, length):
        h[m] = e @ state
        state = F @ state
    return h


def _convolve(h, x):
    size = int(2 ** np.ceil(np.log2(h.size + x.size)))
    return np.fft.irfft(np.fft.rfft(h, size) * np.fft.rfft(x, size), size)[:x.size]


def network(z, nominal=lpf.LPF, tolerance=0.1):
    """z as a network: itself, or the drawn filter fitted to its AC table."""
    if hasattr(z, "discrete"):
        return z
    if not hasattr(z, "table"):
        raise TypeError("the fractional spur needs a filter.Filter or a filter.TableTransfer")
    fitted, error = lpf.fit_to_table(nominal, z.table)
    if error > tolerance:
        raise ValueError(f"drawn filter fits the AC table only to {error:.3f} rms in log Z")
    return fitted


def as_curve(pump, vctrl_v=None):
    """PumpCurve from itself or from lead_sweep points, at vctrl_v or the middle run."""
    if isinstance(pump, PumpCurve):
        return pump
    levels = sorted({float(point["vctrl_v"]) for point in pump})
    if not levels:
        raise ValueError("no pump curve points")
    return curve_from_points(pump, levels[len(levels) // 2] if vctrl_v is None else vctrl_v)


def loop_phase(p, curve, ratios, n_mean, f_ref=loop.F_REF, impulse=1 << 14, tolerance=1e-17, rounds=60):
    """Oscillator phase theta[n] in s at each reference edge, and the lead.

    One step a reference cycle: the pump's charge Q(lead) lands at the edge,
    x <- Ad (x + B Q), theta <- theta + Kvco/f0 c_vt Phi (x + B Q), and
    lead = L0 + c/f0 - theta with c the running sum of ratio - n_mean. The
    pump curve is split into K (lead - L0) inside the linear loop and a rest
    u(lead), which is iterated until the lead moves less than tolerance.
    """
    Ad, Phi, B, c_vt = network(p.z).discrete(1 / f_ref)
    f0 = n_mean * f_ref
    gain = p.kvco_hz_v / f0 * (c_vt @ Phi)

    size = Ad.shape[0] + 1
    F = np.zeros((size, size))
    F[:-1, :-1] = Ad
    F[-1, :-1] = gain
    F[-1, -1] = 1.0
    H = np.concatenate((Ad @ B, [gain @ B]))
    e = np.zeros(size)
    e[-1] = 1.0

    c = np.asarray(ratios, dtype=float) - n_mean
    c = np.concatenate(([0.0], np.cumsum(c)[:-1])) / f0
    L0 = curve.zero_lead

    # chord slope over the leads of the linear loop
    K = (curve.charge[-1] - curve.charge[0]) / (curve.lead[-1] - curve.lead[0])
    h = _impulse_response(F - K * np.outer(H, e), H, e, impulse)
    theta_c = _convolve(h, K * c)
    d = c - theta_c
    low, high = L0 + d.min(), L0 + d.max()
    inside = (curve.lead >= low) & (curve.lead <= high)
    if inside.sum() >= 2:
        K = np.polyfit(curve.lead[inside], curve.charge[inside], 1)[0]
    else:
        K = float(np.interp(L0, curve.lead[1:], np.diff(curve.charge) / np.diff(curve.lead)))
    h = _impulse_response(F - K * np.outer(H, e), H, e, impulse)
    theta_c = _convolve(h, K * c)

    u = np.zeros_like(c)
    for _ in range(rounds):
        theta = theta_c + _convolve(h, u)
        d = c - theta
        u_next = curve(L0 + d) - K * d
        if np.max(np.abs(_convolve(h, u_next - u))) < tolerance:
            return theta_c + _convolve(h, u_next), L0 + c - theta_c - _convolve(h, u_next)
        u = u_next
    raise RuntimeError(f"pump nonlinearity did not converge in {rounds} rounds")


def phase_spectrum(phase_rad, f_ref=loop.F_REF, lobe=2, threshold_db=10.0, block=256):
    """Sideband spectrum of an output phase sequence and the lines in it.

    A line is a bin whose five-bin Hann lobe holds threshold_db more power
    than the noise expected there (block medians of the bins).
    """
    x = np.asarray(phase_rad, dtype=float)
    x = x - x.mean()
    window = np.hanning(x.size)
    power = np.abs(np.fft.rfft(x * window)) ** 2 / (x.size * np.sum(window ** 2))
    f = np.arange(power.size) * f_ref / x.size

    kernel = np.ones(2 * lobe + 1)
    lobe_power = np.convolve(power, kernel, mode="same")
    blocks = power[: power.size // block * block].reshape(-1, block)
    centres = (np.arange(blocks.shape[0]) + 0.5) * block
    noise = np.interp(np.arange(power.size), centres, np.median(blocks, axis=1) / np.log(2))
    floor = noise * kernel.size

    first = lobe + 1
    peak = np.zeros(power.size, dtype=bool)
    core = power[first:-lobe]
    peak[first:-lobe] = core >= np.max(np.stack([np.roll(power, k)[first:-lobe]
                                                  for k in range(-lobe, lobe + 1) if k]), axis=0)
    standing = peak & (lobe_power > floor * 10 ** (threshold_db / 10))
    lines = sorted((Line(f[k], 10 * np.log10(lobe_power[k])) for k in np.flatnonzero(standing)),
                   key=lambda line: -line.dbc)
    return Spectrum(f, 10 * np.log10(np.maximum(lobe_power, 1e-300)),
                    10 * np.log10(np.maximum(floor, 1e-300)), lines)


def fractional_spectrum(p, curve, word, n_int=None, cycles=1 << 17, settle=1 << 13, f_ref=loop.F_REF,
                        modulator=HK):
    """Spectrum of the output phase for one word.

    The record is a whole number of the word's modulus (M - a_1 for the
    HK-MASH), three or more, so that the line at f_ref over the modulus falls
    on a bin clear of the window's main lobe at zero.
    """
    n_int = int(p.n) if n_int is None else n_int
    record = max(3, -(-cycles // modulator.modulus)) * modulator.modulus
    ratios = modulator.ratios(n_int, word, settle + record)
    n_mean = n_int + word / modulator.modulus
    try:
        theta, _ = loop_phase(p, curve, ratios, n_mean, f_ref)
    except ValueError as error:
        raise ValueError(f"word {word}: {error}") from error
    phase = 2 * np.pi * n_mean * f_ref * theta[settle:]
    return phase_spectrum(phase, f_ref)


def fractional_noise(p, pump_curve, word, f_hz, n_int=None, cycles=1 << 17, f_ref=loop.F_REF,
                     modulator=HK):
    """Output phase noise of the modulator through the pump curve, dBc/Hz.

    The lobes of the record's spectrum are averaged over a tenth of each
    offset (20 bins or more) and divided by the five bins' width. Folding
    by the pump's nonlinearity is in it, the shaped formula has none.
    """
    network_p = loop.LoopParams(p.icp_a, p.kvco_hz_v, p.n, network(p.z))
    spectrum = fractional_spectrum(network_p, as_curve(pump_curve), word, n_int, cycles, f_ref=f_ref,
                                   modulator=modulator)
    bin_width = spectrum.f_hz[1]
    f = np.asarray(f_hz, dtype=float)
    if f.min() < 10 * bin_width or f.max() > f_ref / 2:
        raise ValueError(f"offsets must lie in {10 * bin_width:.3g} to {f_ref / 2:.3g} Hz")
    power = 10 ** (spectrum.lobe_dbc / 10)
    level = []
    for offset in f:
        k = int(round(offset / bin_width))
        half = max(20, k // 10)
        level.append(np.mean(power[max(3, k - half):k + half + 1]) / (5 * bin_width))
    return 10 * np.log10(np.array(level))


def fractional_spur(p, pump_curve, word, cycles=1 << 17, n_int=None, f_ref=loop.F_REF, modulator=HK):
    """(worst_dbc, f_spur_hz) of the loudest line for one word.

    Where no line stands clear of the noise, the loudest lobe anywhere is
    returned, which bounds every line from above.
    """
    spectrum = fractional_spectrum(p, as_curve(pump_curve), word, n_int, cycles, f_ref=f_ref,
                                   modulator=modulator)
    if spectrum.lines:
        return spectrum.lines[0].dbc, spectrum.lines[0].f_hz
    k = 3 + int(np.argmax(spectrum.lobe_dbc[3:]))
    return float(spectrum.lobe_dbc[k]), float(spectrum.f_hz[k])


def worst_spur(results):
    """Worst of (dbc, f_hz, word) results."""
    if not results:
        raise ValueError("no spur to judge")
    return max(results, key=lambda result: result[0])


def frac_sweep(words, p, pump_curve, cycles=1 << 17, n_int=None, f_ref=loop.F_REF, modulator=HK):
    """(worst_dbc, f_spur_hz, word) over the words."""
    pump_curve = as_curve(pump_curve)
    p = loop.LoopParams(p.icp_a, p.kvco_hz_v, p.n, network(p.z))
    return worst_spur([(*fractional_spur(p, pump_curve, word, cycles, n_int, f_ref, modulator), word)
                       for word in words])
