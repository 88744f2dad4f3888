# ============================================================================
# noise.py   Output phase noise by source and integrated jitter
# ============================================================================
# L(f) here is the single-sideband phase noise, equal to the two-sided PSD
# of the phase, so a one-sided S_phi(f) is 2 L(f).
from dataclasses import dataclass

import numpy as np

from model import loop

OFFSETS = np.geomspace(1e3, 1e8, 401)


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Oscillator:
    """Free-running oscillator L(f), dBc/Hz, on its own offsets."""
    f_hz:    np.ndarray
    l_dbc_hz: np.ndarray


@dataclass(frozen=True)
class PumpCurrent:
    """White current noise at the pump output, A^2/Hz one-sided, duty weighted."""
    psd_a2_hz: float


@dataclass(frozen=True)
class VtVoltage:
    """Open-loop voltage noise at vt, V^2/Hz one-sided, on its own offsets."""
    f_hz:      np.ndarray
    psd_v2_hz: np.ndarray


@dataclass(frozen=True)
class Reference:
    """Reference phase noise floor, dBc/Hz at f_ref."""
    floor_dbc_hz: float


@dataclass(frozen=True)
class Modulator:
    """Divider quantisation of an m-th order MASH, standard shaped formula."""
    order: int = 3


@dataclass(frozen=True)
class ModulatorSequence:
    """Divider quantisation from a ratio sequence y[n] less its mean."""
    ratios: np.ndarray
    segment: int = 4096


@dataclass(frozen=True)
class Output:
    """Output phase noise already through the loop, dBc/Hz on its own offsets.

    For the modulator through the measured pump curve (spurs.fractional_noise).
    """
    f_hz:     np.ndarray
    l_dbc_hz: np.ndarray


def _on_grid(f, f_source, values, name):
    f_source = np.asarray(f_source, dtype=float)
    values = np.asarray(values, dtype=float)
    if f_source.shape != values.shape or f_source.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError(f"source {name}: offsets and values must be finite arrays of one length")
    if np.any(np.diff(f_source) <= 0):
        raise ValueError(f"source {name}: offsets must rise")
    if f.min() < f_source[0] * (1 - 1e-9) or f.max() > f_source[-1] * (1 + 1e-9):
        raise ValueError(f"source {name} covers {f_source[0]:.3g} to {f_source[-1]:.3g} Hz only")
    return np.interp(np.log(f), np.log(f_source), values)


def _dbc(linear):
    return 10 * np.log10(np.maximum(linear, 1e-300))


def modulator_quantisation(f_hz, f_ref=loop.F_REF, order=3):
    """Divider phase error of an order-m MASH at the output, rad^2/Hz two-sided.

    (2 pi)^2 / (12 f_ref) |2 sin(pi f / f_ref)|^(2 (m - 1)), before the loop.
    """
    return (2 * np.pi) ** 2 / (12 * f_ref) * np.abs(2 * np.sin(np.pi * f_hz / f_ref)) ** (2 * (order - 1))


def sequence_quantisation(f_hz, ratios, f_ref=loop.F_REF, segment=4096):
    """Divider phase error from a ratio sequence, rad^2/Hz two-sided.

    The phase is 2 pi times the running sum of y - mean(y), in output
    cycles. Its spectrum is averaged over Hann segments of the sequence.
    """
    y = np.asarray(ratios, dtype=float)
    if y.size < 4 * segment:
        raise ValueError(f"{y.size} ratios, at least {4 * segment} needed")
    q = y - y.mean()
    window = np.hanning(segment)
    count = y.size // segment
    spectra = np.fft.rfft(q[:count * segment].reshape(count, segment) * window, axis=1)
    psd_q = np.mean(np.abs(spectra) ** 2, axis=0) / (f_ref * np.sum(window ** 2))
    f_bins = np.arange(psd_q.size) * f_ref / segment
    if f_hz.min() < f_bins[1]:
        raise ValueError(f"segment of {segment} resolves {f_bins[1]:.3g} Hz, lowest offset {f_hz.min():.3g} Hz")
    psd = np.interp(f_hz, f_bins[1:], psd_q[1:])
    return (2 * np.pi) ** 2 * psd / np.abs(2 * np.sin(np.pi * f_hz / f_ref)) ** 2


# ----------------------------------------------------------------------------
# Output noise
# ----------------------------------------------------------------------------

def noise_by_source(p, sources, f_hz=OFFSETS, f_ref=loop.F_REF):
    """Output phase noise of each source through the loop, dBc/Hz on f_hz.

    Oscillator and vt noise pass 1/(1+G). Pump current passes
    N (2 pi / Icp) T, reference N T, modulator T.
    """
    f = np.asarray(f_hz, dtype=float)
    g = loop.open_loop(f, p)
    t = g / (1 + g)
    s = 1 / (1 + g)
    out = {}
    for name, source in sources.items():
        if isinstance(source, Oscillator):
            free = _on_grid(f, source.f_hz, source.l_dbc_hz, name)
            out[name] = free + _dbc(np.abs(s) ** 2)
        elif isinstance(source, PumpCurrent):
            if not source.psd_a2_hz >= 0:
                raise ValueError(f"source {name}: current PSD must be zero or positive")
            phase = source.psd_a2_hz / 2 * (2 * np.pi * p.n / p.icp_a) ** 2
            out[name] = _dbc(phase * np.abs(t) ** 2)
        elif isinstance(source, VtVoltage):
            psd = _on_grid(f, source.f_hz, source.psd_v2_hz, name)
            # vt noise moves the frequency by Kvco v, phase Kvco v / (j f)
            phase = psd / 2 * (p.kvco_hz_v / f) ** 2
            out[name] = _dbc(phase * np.abs(s) ** 2)
        elif isinstance(source, Output):
            out[name] = _on_grid(f, source.f_hz, source.l_dbc_hz, name)
        elif isinstance(source, Reference):
            out[name] = source.floor_dbc_hz + _dbc(p.n ** 2 * np.abs(t) ** 2)
        elif isinstance(source, Modulator):
            out[name] = _dbc(modulator_quantisation(f, f_ref, source.order) * np.abs(t) ** 2)
        elif isinstance(source, ModulatorSequence):
            out[name] = _dbc(sequence_quantisation(f, source.ratios, f_ref, source.segment) * np.abs(t) ** 2)
        else:
            raise TypeError(f"source {name} is of no known kind: {type(source).__name__}")
    return out


def total(by_source):
    if not by_source:
        raise ValueError("no source to add")
    return _dbc(sum(10 ** (level / 10) for level in by_source.values()))


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def jitter_ps(f_hz, l_dbc_hz, f_low=10e3, f_high=30e6, *, carrier_hz):
    """rms jitter in ps, sqrt(2 int L df) / (2 pi f0) over f_low to f_high.

    L is taken as a power law between its points, so the integral of each
    segment is exact for straight lines on a log-log plot.
    """
    f = np.asarray(f_hz, dtype=float)
    level = np.asarray(l_dbc_hz, dtype=float)
    if f.shape != level.shape or f.size < 2 or not np.all(np.isfinite(level)):
        raise ValueError("offsets and L must be finite arrays of one length")
    if np.any(np.diff(f) <= 0) or f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise ValueError(f"offsets must rise and cover {f_low:.3g} to {f_high:.3g} Hz")
    if not carrier_hz > 0:
        raise ValueError("carrier frequency must be positive")

    edges = np.concatenate(([f_low], f[(f > f_low) & (f < f_high)], [f_high]))
    power = 10 ** (np.interp(np.log(edges), np.log(f), level) / 10)
    f0, f1 = edges[:-1], edges[1:]
    p0, p1 = power[:-1], power[1:]
    slope = np.log(p1 / p0) / np.log(f1 / f0)
    near_minus_one = np.abs(slope + 1) < 1e-9
    safe = np.where(near_minus_one, 0.0, slope + 1)
    area = np.where(near_minus_one, p0 * f0 * np.log(f1 / f0),
                    p0 * f0 / np.where(safe == 0, 1, safe) * ((f1 / f0) ** safe - 1))
    return np.sqrt(2 * area.sum()) / (2 * np.pi * carrier_hz) * 1e12
