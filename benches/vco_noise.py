#!/usr/bin/env python3
# ============================================================================
# vco_noise.py   Oscillator vtune load and phase noise estimate
# ============================================================================
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vco import MeasureError, SimulationError, printed, rising_crossings, supply  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
VTUNES        = (0.30, 0.45, 0.60, 0.75, 0.85)
LOAD_FREQ     = 100e3                        # far below the feed pole near 9 MHz
OFFSET_RANGE  = (1e4, 3.2e7)                 # phase noise offsets, Hz, 10 kHz to 30 MHz
OFFSETS_DEC   = 4
F_CEILING     = 3.4e9
STEPS_CYCLE   = 100                          # kick run and sampled cycle, within 0.1 dB of 200
SETTLE        = 3.5e-9                       # amplitude within 1 % at every band
KICKS         = 32
SPACING       = 8                            # cycles from kick to kick
SKIP          = 4                            # cycles left for the amplitude to recover
KICK_CHARGE   = 16e-15                       # phase steps near 0.005 rad, amplitude 0.3 %
KICK_WIDTH    = 1 / 30                       # of a period
HARMONICS     = 6                            # Fourier terms of the fitted ISF
DRIFT_ORDER   = 5                            # polynomial of the settling timeline
POINTS        = 32                           # bias points in one cycle, resolves the switching
WEIGHT_SCALE  = 1e-12                        # keeps the weighted output near 1 V
DELTA_VTUNE   = 0.05                         # half step for the local Kvco
INDUCTOR      = "1e6"                        # dc short, open at every offset

# forced internal nodes at each bias point, from the oscillator cell
HELD = ("bp", "bn", "gp1", "gn1", "gp2", "gn2",
        "dp0", "dn0", "dp1", "dn1", "dp2", "dn2", "dp3", "dn3")

# slow current probes a group, for the signed flicker weighting
PROBES = {
    "core_pair": (("xvco.bp", "xvco.tail"), ("xvco.bn", "xvco.tail")),
    "tail":      (("xvco.tail", "0"),),
    "base_bias": (("xvco.vb", "0"),),
}
PROBE_FREQ    = 1e6

# noise sources grouped by instance
GROUPS = (
    ("coil",          r"^xcoil\b"),
    ("core_pair",     r"^xvco\.x(q[12]|rf[12]|cc[12])$"),
    ("tail",          r"^xvco\.x(mt|mr|rl|cl|rr)$|^xrib1$"),
    ("base_bias",     r"^xvco\.x(mb|rb)$"),
    ("varactor",      r"^xvco\.x(mv|cv|rg)\d$"),
    ("varactor_bias", r"^xvco\.x(mn|mpd|mps|ro|rh|rx|qd|rd\d|cd\d)$"),
    ("vtune_feed",    r"^xvco\.xrt$"),
    ("bank",          r"^xvco\.x(cp|cn|ms|rp|rn|mi|mj)\d$"),
    ("buffer",        r"^xbuf\.|^xrib2$"),
    ("tank_cap",      r"^xvco\.xcf$"),
)


# ----------------------------------------------------------------------------
# Impulse sensitivity function
# ----------------------------------------------------------------------------
def crossings_both(time, signal):
    """Zero crossings of signal, rising and falling, in time order. Returns (times, rising)."""
    up = rising_crossings(time, signal)
    down = rising_crossings(time, -signal)
    times = np.concatenate([up, down])
    rising = np.concatenate([np.ones(up.size, bool), np.zeros(down.size, bool)])
    order = np.argsort(times)
    times, rising = times[order], rising[order]
    if times.size < 4 or np.any(rising[1:] == rising[:-1]):
        raise MeasureError("zero crossings do not alternate, not a clean oscillation")
    return times, rising


def kick_phase_steps(time, signal, kick_times, skip=SKIP, settle_start=None):
    """Phase step of each kick and the phase at which it struck.

    The crossings between kicks, less skip cycles after each, are fitted with one
    time offset a segment and a common smooth timeline, a polynomial in the
    crossing count, because the period still drifts for tens of ns after the
    amplitude has settled. A delay of the crossings is a negative phase step. The
    kick phase is measured from the unperturbed rising crossing before it, in
    cycles. Returns (period at the start of the fit, phases, steps_rad)."""
    kick_times = np.sort(np.asarray(kick_times, dtype=float))
    times, rising = crossings_both(time, signal)
    half = np.median(np.diff(times))
    start = kick_times[0] - 8 * half if settle_start is None else settle_start
    bounds = np.concatenate([[start], kick_times, [times[-1] + half]])
    index = np.arange(times.size)
    rows, segment_of, counts = [], [], []
    for segment in range(bounds.size - 1):
        low = bounds[segment] + (0 if segment == 0 else 2 * skip * half)
        keep = (times >= low) & (times < bounds[segment + 1])
        counts.append(int(keep.sum()))
        rows.append(np.flatnonzero(keep))
        segment_of += [segment] * int(keep.sum())
    if min(counts) < 4:
        raise MeasureError(f"a segment between kicks holds {min(counts)} crossings, 4 needed")
    picked = np.concatenate(rows)
    segments = np.asarray(segment_of)
    count = index[picked].astype(float)
    centre, span = count.mean(), max(np.ptp(count), 1.0)
    design = np.zeros((picked.size, bounds.size - 1 + DRIFT_ORDER))
    design[np.arange(picked.size), segments] = 1
    for order in range(1, DRIFT_ORDER + 1):
        design[:, bounds.size - 2 + order] = ((count - centre) / span) ** order
    solution, *_ = np.linalg.lstsq(design, times[picked], rcond=None)
    offsets, drift = solution[:bounds.size - 1], solution[bounds.size - 1:]
    residual = times[picked] - design @ solution

    def timeline(at_count):
        x = (np.asarray(at_count, dtype=float) - centre) / span
        return sum(drift[order - 1] * x ** order for order in range(1, DRIFT_ORDER + 1))

    def local_period(at_count):
        x = (np.asarray(at_count, dtype=float) - centre) / span
        slope = sum(order * drift[order - 1] * x ** (order - 1) for order in range(1, DRIFT_ORDER + 1))
        return 2 * slope / span

    period = float(local_period(count[0]))
    if np.max(np.abs(residual)) > 0.01 * period:
        raise MeasureError(f"crossings stray {np.max(np.abs(residual)):.3g} s from the fitted "
                           "phase, kicks too large or oscillation not settled")

    # kick phase from the last rising crossing before it, on the timeline before it
    phases, steps = [], []
    for number, kick in enumerate(kick_times):
        before = index[times < kick]
        rise = int(before[rising[before]][-1])
        local = float(local_period(rise))
        base = offsets[number] + timeline(rise)
        phases.append(((kick - base) / local) % 1.0)
        steps.append(-2 * np.pi * (offsets[number + 1] - offsets[number]) / local)
    return period, np.asarray(phases), np.asarray(steps)


def fit_isf(phases, sensitivity, harmonics=HARMONICS):
    """Fourier fit of sensitivity (rad/C) against phase (cycles). Returns a callable."""
    phases = np.asarray(phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.size < 2 * harmonics + 1:
        raise MeasureError(f"{phases.size} kicks cannot fit {harmonics} harmonics")
    if not np.all(np.isfinite(sensitivity)):
        raise MeasureError("kick phase steps hold NaN")

    def basis(theta):
        theta = 2 * np.pi * np.asarray(theta, dtype=float)
        columns = [np.ones_like(theta)]
        for order in range(1, harmonics + 1):
            columns += [np.cos(order * theta), np.sin(order * theta)]
        return np.stack(columns, axis=-1)

    coefficients, *_ = np.linalg.lstsq(basis(phases), sensitivity, rcond=None)
    return lambda theta: basis(theta) @ coefficients


# ----------------------------------------------------------------------------
# Phase noise from weighted noise densities
# ----------------------------------------------------------------------------
def noise_instance(name):
    """Instance path of one ngspice noise vector name, or None for a total."""
    found = re.match(r"^onoise_[a-z]+\.(.+)\.[^.]+$", name)
    return found[1] if found else None


def is_flicker(name):
    return bool(re.search(r"(_flicker|1overf\w*|1/f noise)$", name))


def component_names(names):
    """Names that are single noise mechanisms: drop device totals, whose name
    prefixes one of their parts, and the spectrum vectors."""
    names = [name for name in names if name.startswith("onoise_") and "spectrum" not in name
             and "total" not in name]
    unique = set(names)
    return [name for name in dict.fromkeys(names)
            if not any(other.startswith((name + "_", name + " ")) for other in unique)]


def group_of(instance):
    for group, pattern in GROUPS:
        if re.search(pattern, instance):
            return group
    return "other"


def group_power(columns, flicker):
    """Sum of squared densities a group, over one kind of mechanism.
    columns maps a noise vector name to an array of densities."""
    totals = {}
    for name in component_names(list(columns)):
        if is_flicker(name) != flicker:
            continue
        instance = noise_instance(name)
        if instance is None:
            continue
        group = group_of(instance)
        totals[group] = totals.get(group, 0.0) + np.asarray(columns[name], dtype=float) ** 2
    return totals


def signed_fraction(transfers):
    """Share of a slow source's rms-weighted power that survives averaging over the
    cycle, (cycle mean of h)^2 / (cycle mean of h^2), each probe a list of signed
    transfers at the bias points. The switching instants are sampled coarsely, so
    the share is the largest of the whole set and its two interleaved halves, and
    the mean of that over the probes."""
    fractions = []
    for transfer in transfers:
        transfer = np.asarray(transfer, dtype=float)
        if transfer.size < 4 or not np.all(np.isfinite(transfer)):
            raise MeasureError("probe transfers missing or not finite")
        shares = []
        for subset in (transfer, transfer[::2], transfer[1::2]):
            power = np.mean(subset ** 2)
            if power <= 0:
                raise MeasureError("probe transfer is zero at every bias point")
            shares.append(np.mean(subset) ** 2 / power)
        fractions.append(max(shares))
    if not fractions:
        raise MeasureError("no probe transfers")
    return float(np.mean(fractions))


def single_sideband(rate_psd, offsets):
    """L(f) in dBc/Hz from the one-sided density of dphi/dt (rad^2/s^2/Hz)."""
    offsets = np.asarray(offsets, dtype=float)
    rate_psd = np.broadcast_to(np.asarray(rate_psd, dtype=float), offsets.shape)
    if np.any(rate_psd < 0) or not np.all(np.isfinite(rate_psd)):
        raise MeasureError("noise density negative or not finite")
    return 10 * np.log10(np.maximum(rate_psd, 1e-300) / (2 * (2 * np.pi * offsets) ** 2))


def fm_sideband(voltage_psd, kvco, offsets):
    """L(f) in dBc/Hz of a tuning voltage noise (V^2/Hz) through kvco (Hz/V)."""
    offsets = np.asarray(offsets, dtype=float)
    return single_sideband((2 * np.pi * kvco) ** 2 * np.asarray(voltage_psd, dtype=float), offsets)


def sum_db(levels):
    levels = [np.asarray(level, dtype=float) for level in levels]
    return 10 * np.log10(np.sum([10 ** (level / 10) for level in levels], axis=0))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def _bits(band, vdd):
    return "\n".join(f"vb{bit}    b{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4))


def harness(header, netlist, band, vtune, ac=False):
    """Oscillator, coil and loaded buffer with ideal band, vtune and supply sources.
    The reference currents come from vcc through rppd, so the bias cell's own noise
    is left out."""
    vdd = supply(header, "vdd")
    return f""".include "{header}"
.include "{netlist}"
.option method=trap

* supplies and reference currents
vcc    vcc 0 {{vcc}}
vdd    vdd 0 {{vdd}}
xrib1  vcc ib_vco 0 rppd w=1u l=28u
xrib2  vcc ib_buf 0 rppd w=1u l=68u

* band code and vtune
{_bits(band, vdd)}
vtn    vtune 0 dc {vtune}{' ac 1' if ac else ''}

* oscillator, coil and buffer
xvco   tp tn vtune b0 b1 b2 b3 ib_vco 0 vcc vdd 0 vco
xcoil  tp tn vcc coil
xbuf   tp tn op on ib_buf vcc 0 vco_buf
xlp    op 0 cparasitic c=30f
xln    on 0 cparasitic c=30f
"""


def run_ngspice(folder, stem, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{stem}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    trouble = re.search(r"(?im)^.*(\berror\b|aborted|timestep too small|no such command|not a valid|"
                        r"undefined parameter|unable to open|too (few|many) parameters).*$", log)
    if done.returncode != 0 or trouble:
        raise SimulationError(f"{stem}.log: {trouble[0].strip() if trouble else f'exit {done.returncode}'}")
    return log


def read_table(path, columns=None, finite=True):
    """wrdata file with vector names in its first line. Returns (names, data)."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path.name} is empty")

    # some noise vector names hold spaces, so split only before a known prefix
    names = re.split(r"\s+(?=onoise_|inoise_|frequency\b|time\b|v\(|i\()", lines[0].strip())
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name}: {error}") from None
    if data.shape[0] < 1 or data.shape[1] != len(names) or (columns and data.shape[1] != columns):
        raise SimulationError(f"{path.name} holds {data.shape} values under {len(names)} names")
    if not np.all(np.isfinite(data[:, 0])) or (finite and not np.all(np.isfinite(data))):
        raise SimulationError(f"{path.name} holds NaN")
    return names, data


# ----------------------------------------------------------------------------
# vtune load
# ----------------------------------------------------------------------------
def vtune_load(header, netlist, folder, band, vtunes=VTUNES):
    """Capacitance seen at vtune through the varactor feed, by an AC run at each
    vtune (oscillator at its dc point). Returns [(vtune_v, c_f)]."""
    stem = f"vtune_load_b{band:02d}"
    steps = []
    for index, vtune in enumerate(vtunes):
        steps += [f"alter vtn dc={vtune}",
                  f"ac lin 1 {LOAD_FREQ:g} {LOAD_FREQ:g}",
                  f"let load_{index} = -imag(i(vtn)) / (2 * pi * {LOAD_FREQ:g})",
                  f"print load_{index}"]
    body = "\n".join(steps)
    text = f"""vco vtune load: band {band}
{harness(header, netlist, band, vtunes[0], ac=True)}
.control
set num_threads=1
{body}
.endc
.end
"""
    log = run_ngspice(folder, stem, text)
    loads = []
    for index, vtune in enumerate(vtunes):
        capacitance = printed(log, f"load_{index}", f"{stem}.log")
        if not 0 < capacitance < 1e-9:
            raise MeasureError(f"{stem}: {capacitance:.3g} F at vtune {vtune} V is no capacitance")
        loads.append((vtune, capacitance))
    return loads


# ----------------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------------
def _tran(period_guess, stop, steps):
    return f"tran {stop / 4000:.4g} {stop:.4g} 0 {period_guess / steps:.4g}"


def _probe_nodes():
    return " ".join(["v(tp)", "v(tn)"] + [f"v(xvco.{node})" for node in HELD])


def kick_order(count):
    """Phase fractions in bit-reversed order, so that a slow drift of the timeline
    scatters over the cycle instead of bending the ISF."""
    bits = max(1, int(np.ceil(np.log2(count))))
    reversed_index = [int(format(number, f"0{bits}b")[::-1], 2) for number in range(2 ** bits)]
    return np.asarray([number for number in reversed_index if number < count]) / count


def _kick_source(period, first, tp="tp"):
    """PWL triangles of KICK_CHARGE into tp, in scattered phases of the cycle."""
    width = KICK_WIDTH * period
    peak = 2 * KICK_CHARGE / width
    times = first + (np.arange(KICKS) * SPACING + kick_order(KICKS)) * period
    points = ["0 0"]
    for centre in times:
        points += [f"{centre - width / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + width / 2:.6e} 0"]
    return times, f"ikick  0 {tp} pwl(" + " ".join(points) + ")"


def free_runs(header, netlist, folder, band, vtune):
    """Short transients at vtune and vtune +- DELTA_VTUNE. Returns (frequency,
    kvco, node samples over the last whole cycle at vtune)."""
    stem = f"free_b{band:02d}"
    vtunes = (vtune, vtune - DELTA_VTUNE, vtune + DELTA_VTUNE)
    period = 1 / F_CEILING
    steps = []
    for index, value in enumerate(vtunes):
        steps += [f"alter vtn dc={value}",
                  _tran(period, SETTLE + 1.5e-9, STEPS_CYCLE if index == 0 else 50),
                  f"wrdata {stem}_{index}.dat {_probe_nodes()}"]
    text = f"""vco free run: band {band}
{harness(header, netlist, band, vtune)}
.ic v(tp)={{vcc-0.04}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""
    run_ngspice(folder, stem, text)
    freqs, samples = [], None
    for index in range(3):
        names, data = read_table(Path(folder) / f"{stem}_{index}.dat", 3 + len(HELD))
        time, tank = data[:, 0], data[:, 1] - data[:, 2]
        crossings = rising_crossings(time, tank)
        crossings = crossings[crossings >= SETTLE - 1e-9]
        if crossings.size < 4:
            raise MeasureError(f"{stem}_{index}.dat: {crossings.size} cycles after settling")
        freqs.append((crossings.size - 1) / (crossings[-1] - crossings[0]))
        if index == 0:
            start, stop = crossings[-2], crossings[-1]
            theta = (np.arange(POINTS) + 0.5) / POINTS
            instants = start + theta * (stop - start)
            samples = {name: np.interp(instants, time, data[:, column])
                       for column, name in enumerate(names) if column > 0}
            samples["theta"] = theta
    kvco = (freqs[2] - freqs[1]) / (2 * DELTA_VTUNE)
    if not kvco > 0:
        raise MeasureError(f"{stem}: frequency does not rise with vtune ({kvco:.3g} Hz/V)")
    return freqs[0], kvco, samples


def kick_run(header, netlist, folder, band, vtune, freq):
    """One transient with KICKS charge kicks into tp. Returns (period, phases, g_rad_per_c)."""
    stem = f"kicks_b{band:02d}"
    period = 1 / freq
    kick_times, source = _kick_source(period, SETTLE + 2 * period)
    stop = kick_times[-1] + (SPACING + 1) * period
    text = f"""vco kicks: band {band}
{harness(header, netlist, band, vtune)}
{source}
.ic v(tp)={{vcc-0.04}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{_tran(period, stop, STEPS_CYCLE)}
wrdata {stem}.dat v(tp) v(tn)
.endc
.end
"""
    run_ngspice(folder, stem, text)
    _, data = read_table(Path(folder) / f"{stem}.dat", 3)
    time, tank = data[:, 0], data[:, 1] - data[:, 2]
    fitted, phases, steps = kick_phase_steps(time, tank, kick_times, settle_start=SETTLE)
    return fitted, phases, steps / KICK_CHARGE


def bias_point_noise(header, netlist, folder, band, vtune, freq, samples, isf):
    """Noise at each bias point of the cycle, tp and tn held by sources whose
    currents are weighted by the ISF at that point. Returns (offsets, white, flicker):
    white maps a group to the cycle mean of the weighted white density squared at
    the carrier, flicker to the same over the offsets."""
    stem = f"points_b{band:02d}"
    held = "\n".join(f"lh{node:<4} xvco.{node} h{node} {INDUCTOR}\n"
                     f"vh{node:<4} h{node} 0 dc 0" for node in HELD)
    probes = [(group, number, pair) for group, pairs in PROBES.items()
              for number, pair in enumerate(pairs)]
    probe_lines = "\n".join(f"ip{index:<4} {low} {high} dc 0 ac 0"
                             for index, (_, _, (high, low)) in enumerate(probes))
    steps = []
    for point in range(POINTS):
        theta = samples["theta"][point]
        weights = (isf(theta) * WEIGHT_SCALE, isf((theta + 0.5) % 1.0) * WEIGHT_SCALE)
        steps += [f"alter vfp dc={samples['v(tp)'][point]:.6f}",
                  f"alter vfn dc={samples['v(tn)'][point]:.6f}",
                  f"alter vwp dc={float(weights[0]):.6e}",
                  f"alter vwn dc={float(weights[1]):.6e}"]
        steps += [f"alter vh{node} dc={samples[f'v(xvco.{node})'][point]:.6f}" for node in HELD]
        steps += ["destroy all",
                  f"noise v(e) vtn dec {OFFSETS_DEC} {OFFSET_RANGE[0]:g} {OFFSET_RANGE[1]:g} 1",
                  "setplot noise1",
                  f"wrdata {stem}_{point}_offsets.dat all",
                  "destroy all",
                  f"noise v(e) vtn lin 1 {freq:.6e} {freq:.6e} 1",
                  "setplot noise1",
                  f"wrdata {stem}_{point}_carrier.dat all"]
        for index in range(len(probes)):
            steps += [f"alter ip{index} acmag=1",
                      f"ac lin 1 {PROBE_FREQ:g} {PROBE_FREQ:g}",
                      f"let probe_{point}_{index} = real(v(e))",
                      f"print probe_{point}_{index}",
                      f"alter ip{index} acmag=0"]
    text = f"""vco noise at bias points: band {band}
{harness(header, netlist, band, vtune, ac=True)}
* tank nodes held, internal nodes held through open inductors
vfp    tp 0 dc 0
vfn    tn 0 dc 0
{held}

* ISF-weighted tank current
vwp    wp 0 dc 0
vwn    wn 0 dc 0
be     e 0 v = v(wp) * i(vfp) + v(wn) * i(vfn)

* slow current probes, ac only
{probe_lines}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""
    log = run_ngspice(folder, stem, text)
    white, flicker, offsets = {}, {}, None
    for point in range(POINTS):
        names, data = read_table(Path(folder) / f"{stem}_{point}_offsets.dat", finite=False)
        frequency = data[:, 0]
        if offsets is None:
            offsets = frequency
        elif not np.allclose(frequency, offsets):
            raise SimulationError(f"{stem}_{point}_offsets.dat: offsets differ between points")
        columns = {name: data[:, column] for column, name in enumerate(names) if column > 0}
        for group, power in group_power(columns, flicker=True).items():
            flicker[group] = flicker.get(group, 0.0) + power / POINTS
        names, data = read_table(Path(folder) / f"{stem}_{point}_carrier.dat", finite=False)
        if not np.isclose(data[0, 0], freq, rtol=1e-6):
            raise SimulationError(f"{stem}_{point}_carrier.dat is not at the carrier")
        columns = {name: data[:, column] for column, name in enumerate(names) if column > 0}
        for group, power in group_power(columns, flicker=False).items():
            white[group] = white.get(group, 0.0) + float(power[0]) / POINTS
    # signed weighting of slow sources where a probe stands for the group
    for group in PROBES:
        transfers = [[printed(log, f"probe_{point}_{index}", f"{stem}.log") for point in range(POINTS)]
                     for index, (owner, _, _) in enumerate(probes) if owner == group]
        if group in flicker:
            flicker[group] = flicker[group] * signed_fraction(transfers)
    scale = WEIGHT_SCALE ** -2
    return (offsets, {group: value * scale for group, value in white.items()},
            {group: value * scale for group, value in flicker.items()})


def tuning_noise(header, netlist, folder, band, vtune):
    """Density of the varactor drive, vt less the mean of the four gates, at the
    dc point. Returns (offsets, {group: V^2/Hz array})."""
    stem = f"tuning_noise_b{band:02d}"
    gates = " + ".join(f"v(xvco.{node})" for node in ("gp1", "gn1", "gp2", "gn2"))
    text = f"""vco tuning node noise: band {band}
{harness(header, netlist, band, vtune, ac=True)}
bu     u 0 v = v(xvco.vt) - ({gates}) / 4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(u) vtn dec {OFFSETS_DEC} {OFFSET_RANGE[0]:g} {OFFSET_RANGE[1]:g} 1
setplot noise1
wrdata {stem}.dat all
.endc
.end
"""
    run_ngspice(folder, stem, text)
    names, data = read_table(Path(folder) / f"{stem}.dat", finite=False)
    columns = {name: data[:, column] for column, name in enumerate(names) if column > 0}
    totals = {}
    for kind in (True, False):
        for group, power in group_power(columns, flicker=kind).items():
            totals[group] = totals.get(group, 0.0) + power
    return data[:, 0], totals


def phase_noise(header, netlist, folder, band, vtune):
    """Phase noise estimate by source group. Tank-node sources: .noise at POINTS
    bias points of the cycle, weighted by the ISF from KICKS kicks (white at the
    carrier, flicker at the offset, both by the rms of the weighted transfer, so
    flicker upconversion is an upper bound). Varactor drive: dc .noise of vt less
    the gates, through the local Kvco. Returns dict(f_hz, sources, total, freq_hz,
    kvco_hz_v, isf)."""
    folder = Path(folder)
    freq, kvco, samples = free_runs(header, netlist, folder, band, vtune)
    period, phases, sensitivity = kick_run(header, netlist, folder, band, vtune, freq)
    if abs(period * freq - 1) > 0.01:
        raise MeasureError(f"kick run period {period:.4g} s against {1 / freq:.4g} s free running")
    isf = fit_isf(phases, sensitivity)
    offsets, white, flicker = bias_point_noise(header, netlist, folder, band, vtune, freq, samples, isf)
    fm_offsets, drive = tuning_noise(header, netlist, folder, band, vtune)
    if not np.allclose(fm_offsets, offsets):
        raise SimulationError("tuning noise offsets differ from the bias point offsets")

    sources = {}
    for group in sorted(set(white) | set(flicker) | set(drive)):
        parts = []
        if group in white or group in flicker:
            parts.append(single_sideband(white.get(group, 0.0) + flicker.get(group, 0.0), offsets))
        if group in drive:
            parts.append(fm_sideband(drive[group], kvco, offsets))
        sources[group] = sum_db(parts)
    total = sum_db(list(sources.values()))
    return {"f_hz": offsets, "sources": sources, "total": total, "freq_hz": freq,
            "kvco_hz_v": kvco, "isf": (phases, sensitivity)}


def write_result(path, result):
    """CSV of one phase_noise result, one row an offset."""
    names = sorted(result["sources"])
    with open(path, "w") as handle:
        handle.write("# phase noise estimate (.noise at bias points weighted by the ISF), "
                     f"carrier {result['freq_hz']:.6e} Hz\n")
        handle.write(",".join(["f_hz", "total_dbc_hz"] + names) + "\n")
        for row, offset in enumerate(result["f_hz"]):
            values = [result["total"][row]] + [result["sources"][name][row] for name in names]
            handle.write(f"{offset:.6e}," + ",".join(f"{value:.2f}" for value in values) + "\n")


def level_at(result, offset):
    """Total L at one offset, interpolated in log frequency."""
    return float(np.interp(np.log10(offset), np.log10(result["f_hz"]), result["total"]))
