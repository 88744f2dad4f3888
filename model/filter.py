# ============================================================================
# filter.py   Loop filter and varactor feed transfer
# ============================================================================
import csv
from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

NODES = ("vcp", "nz", "vtune", "vt")


class TableError(ValueError):
    """An AC table that is missing, empty or garbled."""


# ----------------------------------------------------------------------------
# Transfer from an AC run table
# ----------------------------------------------------------------------------

def read_ac_table(path):
    """AC run table (freq_hz, re_v_a, im_v_a) as an array of rows.

    Lines starting with # are comments. The frequencies must rise.
    """
    rows = []
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or [name.strip() for name in header] != ["freq_hz", "re_v_a", "im_v_a"]:
        raise TableError(f"{path}: header must be freq_hz,re_v_a,im_v_a, found {header}")
    for number, row in enumerate(reader, start=2):
        try:
            rows.append([float(value) for value in row])
        except ValueError as error:
            raise TableError(f"{path}: row {number} is not numeric: {row}") from error
        if len(row) != 3:
            raise TableError(f"{path}: row {number} has {len(row)} columns, 3 expected")
    try:
        return checked_table(rows)
    except TableError as error:
        raise TableError(f"{path}: {error}") from error


def checked_table(table):
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 4:
        raise TableError(f"AC table must hold 4 rows or more of (f, re, im), shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise TableError("AC table holds NaN or infinity")
    if table[0, 0] <= 0 or np.any(np.diff(table[:, 0]) <= 0):
        raise TableError("AC table frequencies must be positive and rise")
    if np.any(np.hypot(table[:, 1], table[:, 2]) == 0):
        raise TableError("AC table holds a zero transfer")
    return table


def transfer(f_hz, ac_table):
    """Z(f) in V/A from pump current to vt, interpolated from an AC run table.

    Log magnitude and unwrapped phase are interpolated against log frequency,
    so a table of 10 points a decade keeps a pole's shape.
    """
    table = ac_table if isinstance(ac_table, np.ndarray) else read_ac_table(ac_table)
    table = checked_table(table)
    f = np.asarray(f_hz, dtype=float)
    if np.any(f < table[0, 0] * (1 - 1e-9)) or np.any(f > table[-1, 0] * (1 + 1e-9)):
        raise ValueError(f"frequency outside the AC table, {table[0, 0]:.3g} to {table[-1, 0]:.3g} Hz")

    z = table[:, 1] + 1j * table[:, 2]
    log_f = np.log(table[:, 0])
    magnitude = np.interp(np.log(f), log_f, np.log(np.abs(z)))
    phase = np.interp(np.log(f), log_f, np.unwrap(np.angle(z)))
    return np.exp(magnitude + 1j * phase)


class TableTransfer:
    """Callable f -> Z_vt(f) over an AC run table."""

    def __init__(self, ac_table):
        table = ac_table if isinstance(ac_table, np.ndarray) else read_ac_table(ac_table)
        self.table = checked_table(table)

    @property
    def f_range(self):
        return self.table[0, 0], self.table[-1, 0]

    def __call__(self, f_hz):
        return transfer(f_hz, self.table)


# ----------------------------------------------------------------------------
# Analytic filter with the oscillator's vtune input
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Filter:
    """lpf (C1, R2 with C2, R3 with C3) and the varactor feed xrt into c_load.

    c_load is the varactor network's capacitance at vt, seen through xrt.
    """
    c1:      float
    r2:      float
    c2:      float
    r3:      float
    c3:      float
    rt:      float = 10e3
    c_load:  float = 1.2e-12
    c_wire:  tuple = (30e-15, 20e-15, 20e-15)      # vcp, nz, vtune

    def elements(self):
        """(name, node a, node b, kind, value), None is ground."""
        c_vcp, c_nz, c_vtune = self.c_wire
        return (
            ("c1",     "vcp",   None,    "c", self.c1 + c_vcp),
            ("r2",     "vcp",   "nz",    "r", self.r2),
            ("c2",     "nz",    None,    "c", self.c2 + c_nz),
            ("r3",     "vcp",   "vtune", "r", self.r3),
            ("c3",     "vtune", None,    "c", self.c3 + c_vtune),
            ("rt",     "vtune", "vt",    "r", self.rt),
            ("c_load", "vt",    None,    "c", self.c_load),
        )

    def scaled(self, r=1.0, c=1.0):
        """Filter with the kit's resistors times r and capacitors times c.

        xrt is rppd and scales with r. The varactor load is a MOS capacitance
        and stays, the wire loads follow the capacitor corner.
        """
        return replace(self, c1=self.c1 * c, r2=self.r2 * r, c2=self.c2 * c, r3=self.r3 * r,
                       c3=self.c3 * c, rt=self.rt * r, c_wire=tuple(w * c for w in self.c_wire))

    def with_load(self, c_load):
        return replace(self, c_load=c_load)

    @property
    def mim_total(self):
        return self.c1 + self.c2 + self.c3

    # nodal matrices, G v + C dv/dt = injected current
    def matrices(self):
        index = {node: k for k, node in enumerate(NODES)}
        G = np.zeros((len(NODES), len(NODES)))
        C = np.zeros_like(G)
        for _, a, b, kind, value in self.elements():
            target, admittance = (G, 1 / value) if kind == "r" else (C, value)
            for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if p is not None and q is not None:
                    target[index[p], index[q]] += sign * admittance
        return G, C

    def impedances(self, f_hz):
        """Impedance matrix Z[f, node, node] of the open network."""
        G, C = self.matrices()
        s = 2j * np.pi * np.atleast_1d(np.asarray(f_hz, dtype=float))
        return np.linalg.inv(G[None, :, :] + s[:, None, None] * C[None, :, :])

    def __call__(self, f_hz):
        """Z_vt(f), V/A from pump current at vcp to vt."""
        z = self.impedances(f_hz)[:, NODES.index("vt"), NODES.index("vcp")]
        return z if np.ndim(f_hz) else z[0]

    def vtune_impedance(self, f_hz):
        z = self.impedances(f_hz)[:, NODES.index("vtune"), NODES.index("vcp")]
        return z if np.ndim(f_hz) else z[0]

    def resistor_noise(self, f_hz, temp_c=27.0):
        """Open-loop noise PSD at vt from each resistor, V^2/Hz one-sided."""
        z = self.impedances(f_hz)
        vt = NODES.index("vt")
        noise = {}
        for name, a, b, kind, value in self.elements():
            if kind != "r":
                continue
            # thermal current 4kT/R across the resistor, a to b
            gain = z[:, vt, NODES.index(a)] - (z[:, vt, NODES.index(b)] if b else 0)
            noise[name] = 4 * BOLTZMANN * (temp_c + KELVIN) / value * np.abs(gain) ** 2
        return noise

    def state_space(self):
        """A, B, c_vt of dx/dt = A x + B i, vt = c_vt x, x the node voltages."""
        G, C = self.matrices()
        if np.any(np.diag(C) <= 0):
            raise ValueError("every node needs a capacitance to ground")
        inverse = np.diag(1 / np.diag(C))
        A = -inverse @ G
        B = inverse[:, NODES.index("vcp")]
        c_vt = np.zeros(len(NODES))
        c_vt[NODES.index("vt")] = 1.0
        return A, B, c_vt

    def discrete(self, period):
        """Ad = exp(A T) and Phi = int_0^T exp(A t) dt, with B and c_vt.

        C^-1/2 G C^-1/2 is symmetric, so both come from its eigenvalues.
        """
        G, C = self.matrices()
        _, B, c_vt = self.state_space()
        root = np.sqrt(np.diag(C))
        rates, vectors = np.linalg.eigh(G / root[:, None] / root[None, :])
        rates = np.where(rates < 1e-12 * rates.max(), 0.0, rates)
        decay = np.exp(-rates * period)
        spread = np.where(rates > 0, (1 - decay) / np.where(rates > 0, rates, 1), period)
        left, right = vectors / root[:, None], vectors.T * root[None, :]
        return left @ np.diag(decay) @ right, left @ np.diag(spread) @ right, B, c_vt

    def poles_hz(self):
        """Magnitudes of the nonzero poles, Hz, rising."""
        A, _, _ = self.state_space()
        rates = np.sort(-np.linalg.eigvals(A).real)
        return rates[rates > 1e-3 * rates.max()] / (2 * np.pi)


# cells/lpf.spice as drawn, values of the kit at tt, load at vtune 0.6 V
LPF = Filter(c1=3.479e-12, r2=8.394e3, c2=143.61e-12, r3=3.500e3, c3=0.603e-12, rt=10.30e3, c_load=1.13e-12)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def second_order(icp_a, kvco_hz_v, n, fc_hz, ratio):
    """C1, R2, C2 with the zero at fc/ratio and the pole at fc*ratio.

    |G(fc)| = 1 with Z = (1 + s/wz) / (s Ct (1 + s/wp)) gives
    Ct = Icp Kvco ratio / (N wc^2), C1 = Ct / ratio^2, R2 = ratio / (wc C2).
    """
    wc = 2 * np.pi * fc_hz
    c_total = icp_a * kvco_hz_v * ratio / (n * wc ** 2)
    c1 = c_total / ratio ** 2
    c2 = c_total - c1
    return c1, ratio / (wc * c2), c2


# ----------------------------------------------------------------------------
# Fit to an AC run
# ----------------------------------------------------------------------------

def fit_to_table(nominal, ac_table, f_low=1e4, f_high=1e8, rounds=6, points=9):
    """nominal with R and C scaled and c_load set to match an AC table.

    The error is the rms of log Z_vt(f) over f_low to f_high, magnitude and
    phase together. A grid of points^3 is refined rounds times.
    Returns (filter, rms error).
    """
    table = checked_table(ac_table if isinstance(ac_table, np.ndarray) else read_ac_table(ac_table))
    inside = (table[:, 0] >= f_low) & (table[:, 0] <= f_high)
    if inside.sum() < 8:
        raise TableError(f"fewer than 8 table rows between {f_low:.3g} and {f_high:.3g} Hz")
    f = table[inside, 0]
    measured = np.log(table[inside, 1] + 1j * table[inside, 2])

    def error(r_scale, c_scale, c_load):
        model = nominal.scaled(r_scale, c_scale).with_load(c_load)
        difference = np.log(model(f)) - measured
        difference = difference.real + 1j * np.angle(np.exp(1j * difference.imag))
        return np.sqrt(np.mean(np.abs(difference) ** 2))

    ranges = [(0.75, 1.25), (0.75, 1.25), (0.05e-12, 5e-12)]
    for _ in range(rounds):
        axes = [np.linspace(low, high, points) for low, high in ranges]
        best = min((error(r, c, load), r, c, load) for r in axes[0] for c in axes[1] for load in axes[2])
        ranges = [(max(value - (high - low) / (points - 1), 1e-15), value + (high - low) / (points - 1))
                  for value, (low, high) in zip(best[1:], ranges)]
    _, r, c, load = best
    return nominal.scaled(r, c).with_load(load), best[0]


def third_pole_hz(ac_table, nominal=None):
    """Third pole of the filter with its load, the integrator counted first.

    Taken from the drawn filter fitted to the AC table, it is the pole that
    R3 makes with C3 and the varactor load.
    """
    fitted, _ = fit_to_table(LPF if nominal is None else nominal, ac_table)
    poles = fitted.poles_hz()
    if poles.size < 2:
        raise ValueError("fitted filter has fewer than three poles")
    return poles[1]
