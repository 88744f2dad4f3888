# ============================================================================
# loop.py   Open loop, phase margin, closed loop and step response
# ============================================================================
from dataclasses import dataclass
from typing import Callable

import numpy as np

F_REF = 125e6

# pump current for icp_sel 00, 01, 10, 11
ICP_NOMINAL = 120e-6
ICP_SCALE   = (0.5, 0.75, 1.0, 1.5)

# icp_sel from the band the search finds
ICP_TABLE = ((range(0, 10), 1), (range(10, 16), 2))


@dataclass(frozen=True)
class LoopParams:
    icp_a:     float
    kvco_hz_v: float
    n:         float
    z:         Callable          # f -> Z from pump current to vt, V/A


def icp_sel(band, table=ICP_TABLE):
    for bands, code in table:
        if band in bands:
            return code
    raise ValueError(f"band {band} is in no row of the icp table")


def icp_for_band(band, table=ICP_TABLE, icp_nominal=ICP_NOMINAL):
    return icp_nominal * ICP_SCALE[icp_sel(band, table)]


# ----------------------------------------------------------------------------
# Open and closed loop
# ----------------------------------------------------------------------------

def open_loop(f_hz, p):
    """G(f) = Icp/(2 pi) Z(f) 2 pi Kvco / (N j 2 pi f)."""
    f = np.asarray(f_hz, dtype=float)
    return p.icp_a * p.z(f) * p.kvco_hz_v / (p.n * 2j * np.pi * f)


def closed_loop(f_hz, p):
    """T(f) = G / (1 + G), output phase over N times reference phase."""
    g = open_loop(f_hz, p)
    return g / (1 + g)


def sensitivity(f_hz, p):
    """S(f) = 1 / (1 + G), the oscillator's phase to the output."""
    return 1 / (1 + open_loop(f_hz, p))


# ----------------------------------------------------------------------------
# Crossover and phase margin
# ----------------------------------------------------------------------------

def search_grid(p, f_low=1e3, f_high=1e9, points=4000):
    """Log grid of the searches, kept inside the range of a table transfer."""
    low, high = getattr(p.z, "f_range", (f_low, f_high))
    return np.geomspace(max(f_low, low), min(f_high, high), points)


def last_fall(f, level_of, gain):
    """Last frequency where level_of falls through 0 on grid f, refined by
    bisection, or None where it never falls. gain names it in the errors."""
    level = level_of(f)
    if not np.all(np.isfinite(level)):
        raise ValueError(f"{gain} gain is not finite on the search grid")
    falls = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
    if falls.size == 0:
        return None

    low, high = f[falls[-1]], f[falls[-1] + 1]
    for _ in range(60):
        middle = np.sqrt(low * high)
        if level_of(middle) > 0:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def crossover(p, **grid):
    """Highest frequency at which |G| falls through 1, refined by bisection.

    The search keeps inside the range of a table transfer.
    """
    f = search_grid(p, **grid)
    fall = last_fall(f, lambda freq: np.log(np.abs(open_loop(freq, p))), "open loop")
    if fall is None:
        raise ValueError(f"|G| does not cross 1 between {f[0]:.3g} and {f[-1]:.3g} Hz")
    return fall


def phase_margin(p, **grid):
    """(pm_deg, fc_hz), pm = 180 + arg G(fc)."""
    fc = crossover(p, **grid)
    phase = np.degrees(np.angle(open_loop(fc, p)))
    return 180.0 + (phase if phase <= 0 else phase - 360.0), fc


def closed_bandwidth(p, **grid):
    """Highest frequency at which |T| falls through 1/sqrt(2), refined by bisection.

    T is 1 at low frequency for this type-2 loop, so the peaking above the
    zero is stepped over and the last fall is taken.
    """
    f = search_grid(p, **grid)

    def excess(freq):
        return 2 * np.log(np.abs(closed_loop(freq, p))) + np.log(2)

    fall = last_fall(f, excess, "closed loop")
    start = excess(f[0])
    if start < -0.01:
        raise ValueError(f"|T| is {np.exp(start / 2) / np.sqrt(2):.3g} at {f[0]:.3g} Hz, not 1")
    if fall is None:
        raise ValueError(f"|T| does not fall 3 dB between {f[0]:.3g} and {f[-1]:.3g} Hz")
    return fall


def worst_phase_margin(cases):
    """Worst of named loops, as (pm_deg, fc_hz, name). cases: name -> LoopParams."""
    if not cases:
        raise ValueError("no loop to judge")
    results = [(*phase_margin(p), name) for name, p in cases.items()]
    return min(results, key=lambda result: result[0])


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

def _response_grid(p, f):
    """G(f) and Z(f) on the FFT grid, within the transfer's own range.

    Below a table's range |G| is huge and T = 1, above it |G| is tiny and
    Z is taken as zero, so an AC table from 1 kHz to 1 GHz serves.
    """
    low, high = getattr(p.z, "f_range", (0.0, np.inf))
    inside = (f >= low) & (f <= high)
    z = np.zeros(f.shape, dtype=complex)
    z[inside] = p.z(f[inside])
    g = np.zeros(f.shape, dtype=complex)
    g[inside] = open_loop(f[inside], p)
    g[f < low] = np.inf
    return g, z


def step_response(p, t_s, step_s, output="phase_error", f_resolution=5e3, f_max=1e9):
    """Response to a reference phase step at t = 0.

    step_s > 0 moves the reference edge earlier, so the reference's lead on
    the divider grows by step_s. output "phase_error" is that lead less its
    locked value, s: E(s) = step / (s (1 + G)), from step_s back to 0.
    output "vt" is the change of vt, V: Vt(s) = Icp f_ref Z E(s).
    Both are step responses of a causal H(f), taken by FFT on a grid of
    f_resolution up to f_max.
    """
    t = np.asarray(t_s, dtype=float)
    if np.any(t < 0) or np.max(t) > 0.25 / f_resolution:
        raise ValueError(f"times must lie in 0 to {0.25 / f_resolution:.3g} s for this resolution")
    count = int(2 ** np.ceil(np.log2(2 * f_max / f_resolution)))
    f = np.arange(count // 2 + 1) * f_resolution
    f[0] = f_resolution * 1e-6
    g, z = _response_grid(p, f)

    infinite = np.isinf(g)
    g[infinite] = 0.0
    if output == "phase_error":
        # e(t) = step (1 - step response of T)
        h = np.where(infinite, 1.0, g / (1 + g))
        scale, offset = -step_s, step_s
    elif output == "vt":
        h = np.where(infinite, 0.0, z / (1 + g))
        scale, offset = step_s * p.icp_a * F_REF, 0.0
    else:
        raise ValueError(f"output must be phase_error or vt, not {output}")

    impulse = np.fft.irfft(h, n=count) * count * f_resolution
    dt = 1 / (count * f_resolution)
    integral = np.concatenate(([0.0], np.cumsum((impulse[:-1] + impulse[1:]) / 2) * dt))
    return offset + scale * np.interp(t, np.arange(count) * dt, integral)
