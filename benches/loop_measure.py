# ============================================================================
# loop_measure.py   Measurements of the closed-loop runs
# ============================================================================
import math

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise MeasureError(f"{path}: no vector names in the first line")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable row ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns "
                           f"for {len(header)} names, {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    return {name: data[:, column] for column, name in enumerate(header)}


def read_words(path, time_unit=1e-12):
    """Times (s) and ratios of a modulator word log, one 'time ratio' pair a line."""
    times, ratios = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                if len(fields) != 2:
                    raise ValueError
                time, ratio = float(fields[0]), int(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not 'time ratio': {line.strip()!r}") from None
            if not 16 <= ratio <= 31:
                raise MeasureError(f"{path}:{number}: ratio {ratio} outside 16 to 31")
            times.append(time * time_unit)
            ratios.append(ratio)
    if not ratios:
        raise MeasureError(f"{path}: no words")
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{path}: times do not increase")
    return times, np.array(ratios)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def edge_times(time, value, threshold, rising=True):
    """Threshold crossings, linearly interpolated between the two samples around each."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time goes backwards")

    above = value >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def ratios_for_edges(div_edges, word_times, words, latency=1, early=100e-12, latest=3e-9):
    """Commanded ratio of the cycle that begins at each divider edge (-1 where none).

    A word belongs to the divider edge that clocked it out of the modulator,
    which it follows by at most `latest`; the log time may lead the measured
    edge by up to `early`, because the bridge into the logic has its own
    threshold.  The divider re-latches its program bits while its modulus
    output is low, so the word of edge k sets the cycle that begins at edge
    k + latency.
    """
    div_edges = np.asarray(div_edges, dtype=float)
    word_times = np.asarray(word_times, dtype=float)
    words = np.asarray(words)
    if word_times.shape != words.shape or words.size == 0:
        raise MeasureError("word times and words must be equal and not empty")
    if latency < 0:
        raise MeasureError("latency must not be negative")
    clocked = np.full(div_edges.size, -1, dtype=int)
    slot = np.searchsorted(div_edges, word_times + early, side="right") - 1
    for position, edge in enumerate(slot):
        if edge < 0 or word_times[position] - div_edges[edge] > latest:
            continue
        if clocked[edge] >= 0:
            raise MeasureError(f"two words for the divider edge at {div_edges[edge]:.4e} s")
        clocked[edge] = words[position]
    ratios = np.full(div_edges.size, -1, dtype=int)
    ratios[latency:] = clocked[:div_edges.size - latency]
    return ratios


# ----------------------------------------------------------------------------
# Settled frequency error
# ----------------------------------------------------------------------------

def paired_edges(ref_edges, div_edges, t_start, t_stop):
    """Indices of the divider edges in a window and the reference edge paired with each.

    The first divider edge of the window is paired with the nearest reference
    edge and the rest follow by index, so a cycle slip shows as a drift.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if t_stop <= t_start:
        raise MeasureError("window must have a positive length")
    inside = np.nonzero((div_edges >= t_start) & (div_edges <= t_stop))[0]
    if inside.size < 8:
        raise MeasureError(f"{inside.size} divider edges in the window, 8 or more needed")
    first_ref = int(np.argmin(np.abs(ref_edges - div_edges[inside[0]])))
    if first_ref + inside.size > ref_edges.size:
        raise MeasureError("reference edges end before the window does")
    return inside, ref_edges[first_ref:first_ref + inside.size]


def mean_lead(ref_edges, div_edges, t_start, t_stop):
    """Mean time by which the reference edge leads its divider edge in a window (s)."""
    inside, ref = paired_edges(ref_edges, div_edges, t_start, t_stop)
    return float(np.mean(np.asarray(div_edges, dtype=float)[inside] - ref))


def detector_error(ref_edges, div_edges, ratios, f_target, f_ref, t_start, t_stop):
    """Reference times and quantization-corrected detector time error in a window.

    Divider edge k of the window is corrected by the modulator's accumulated
    quantization, the sum of the commanded ratios before k over f_target less
    k reference periods.
    """
    div_edges = np.asarray(div_edges, dtype=float)
    ratios = np.asarray(ratios)
    if ratios.shape != div_edges.shape:
        raise MeasureError("one commanded ratio is needed for each divider edge")
    if not (f_target > 0 and f_ref > 0):
        raise MeasureError("frequencies must be positive")
    inside, ref = paired_edges(ref_edges, div_edges, t_start, t_stop)
    if np.any(ratios[inside[:-1]] < 16):
        raise MeasureError("a divider cycle in the window has no commanded ratio")

    k = np.arange(inside.size)
    cycles = np.concatenate(([0], np.cumsum(ratios[inside[:-1]])))
    quantization = cycles / f_target - k / f_ref
    return ref, div_edges[inside] - ref - quantization


def frequency_error_ppm(ref_edges, div_edges, ratios, f_target, f_ref, t_start, t_stop):
    """Oscillator frequency error against f_target (ppm, positive when fast).

    Least-squares drift of the corrected detector time error: a drift s
    (seconds a second) means an oscillator at f_target / (1 + s).
    """
    ref, error = detector_error(ref_edges, div_edges, ratios, f_target, f_ref, t_start, t_stop)
    drift = np.polyfit(ref - ref[0], error, 1)[0]
    return -drift / (1 + drift) * 1e6


def settle_time(time, error, t_stop, band, average=1):
    """First time after which the error, averaged over blocks of `average` points,
    stays within band of its mean over the last quarter up to t_stop."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.size != error.size or average < 1:
        raise MeasureError("settling needs one error for each time and a block of one or more")
    keep = time <= t_stop
    blocks = int(np.count_nonzero(keep)) // average
    if blocks < 8:
        raise MeasureError("settling needs 8 blocks or more")
    time = time[keep][:blocks * average].reshape(blocks, average)[:, 0]
    error = error[keep][:blocks * average].reshape(blocks, average).mean(axis=1)
    tail = time >= time[0] + 0.75 * (t_stop - time[0])
    settled = np.mean(error[tail])
    outside = np.nonzero(np.abs(error - settled) > band)[0]
    if outside.size == 0:
        return time[0]
    if outside[-1] + 1 >= time.size:
        raise MeasureError("error has not settled within the band")
    return time[outside[-1] + 1]


def tail_fit(time, error, t_from, shortest=10e-9, longest=100e-6):
    """Slowest decay of an error trace: (time constant, amplitude at t_from,
    settled level) of level + amplitude exp(-(t - t_from) / tau) fitted by
    least squares to the points from t_from on.

    The time constant is searched between shortest and longest, and one found
    at either bound fails, since the trace then shows no decay it can resolve.
    """
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.ndim != 1 or time.shape != error.shape:
        raise MeasureError("tail fit needs one error for each time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise MeasureError("tail fit input is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("tail fit times must increase")
    keep = time >= t_from
    if np.count_nonzero(keep) < 32:
        raise MeasureError(f"{np.count_nonzero(keep)} points after {t_from * 1e6:.3f} us, 32 or more needed")
    offsets, values = time[keep] - t_from, error[keep]
    if offsets[-1] < 3 * shortest:
        raise MeasureError("tail fit span is shorter than three of its shortest time constants")

    # linear in level and amplitude for each tau, so only tau is searched
    def solve(tau):
        basis = np.column_stack((np.ones_like(offsets), np.exp(-offsets / tau)))
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return float(np.sum((basis @ coefficients - values) ** 2)), coefficients

    grid = np.geomspace(shortest, longest, 121)
    residuals = [solve(tau)[0] for tau in grid]
    best = int(np.argmin(residuals))
    if best in (0, grid.size - 1):
        raise MeasureError(f"tail fit found no decay between {shortest * 1e6:.3g} and {longest * 1e6:.3g} us")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(math.exp(left))[0] < solve(math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    _, (level, amplitude) = solve(tau)
    return tau, float(amplitude), float(level)


# ----------------------------------------------------------------------------
# Divider counts
# ----------------------------------------------------------------------------

def count_errors(osc_edges, div_edges, ratios, shift=0.0):
    """Divider cycles whose oscillator edge count differs from the commanded ratio.

    Each cycle runs from a divider rising edge to the next and is checked
    against the ratio of the cycle that begins at its first edge.  Both
    bounds move `shift` earlier, which should put them halfway between
    oscillator edges, away from the edge that clocks the divider.
    """
    osc_edges = np.asarray(osc_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    ratios = np.asarray(ratios)
    if ratios.shape != div_edges.shape:
        raise MeasureError("one commanded ratio is needed for each divider edge")
    if div_edges.size < 2:
        raise MeasureError("two divider edges or more are needed")
    if np.any(ratios[:-1] < 16):
        raise MeasureError("a divider cycle has no commanded ratio")
    bounds = div_edges - shift
    if osc_edges.size == 0 or osc_edges[0] > bounds[0] or osc_edges[-1] < bounds[-1]:
        raise MeasureError("oscillator edges do not cover the divider cycles")

    counts = np.diff(np.searchsorted(osc_edges, bounds, side="right"))
    return int(np.count_nonzero(counts != ratios[:-1]))


def chain_delay(clock_edges, stage_edges, div_edges, span=3e-9):
    """Delay of each divider edge from the oscillator edge that sets it (s).

    A delay longer than one oscillator period cannot be told from the
    divider and oscillator edges alone, so the path is split at an inner
    stage whose own delay from the clock is shorter than one period: each
    divider edge is traced to the last stage edge before it, and that to the
    last clock edge before it.  Both steps must lie within span.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    stage_edges = np.asarray(stage_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size == 0:
        raise MeasureError("no divider edge to trace")
    stage = np.searchsorted(stage_edges, div_edges) - 1
    if np.any(stage < 0):
        raise MeasureError("a divider edge has no stage edge before it")
    stage_times = stage_edges[stage]
    clock = np.searchsorted(clock_edges, stage_times) - 1
    if np.any(clock < 0):
        raise MeasureError("a stage edge has no clock edge before it")
    output_part = div_edges - stage_times
    stage_part = stage_times - clock_edges[clock]
    if np.any(output_part > span) or np.any(stage_part > span):
        raise MeasureError("a divider edge lies too far from the stage or clock edge before it")
    return output_part + stage_part


def commanded_cycles(div_edges, ratios, needed, span):
    """Index of the first divider edge that begins a commanded cycle, checked to
    be followed by `needed` commanded cycles; the error names the edges found
    in the run's span (s)."""
    div_edges = np.asarray(div_edges, dtype=float)
    ratios = np.asarray(ratios)
    if ratios.shape != div_edges.shape:
        raise MeasureError("one commanded ratio is needed for each divider edge")
    known = np.nonzero(ratios >= 16)[0]
    if known.size == 0 or known[0] + needed >= div_edges.size or np.any(ratios[known[0]:known[0] + needed] < 16):
        raise MeasureError(f"divider gave {div_edges.size} rising edges in {span * 1e9:.1f} ns, "
                           f"{known.size} of them beginning a commanded cycle; "
                           f"{needed} commanded cycles and their closing edge are needed")
    return int(known[0])


def led_cycles(ref_edges, div_edges, lead, tolerance):
    """First divider edge that a reference edge leads by lead +- tolerance, and
    the number of cycles after it whose closing edges are all led the same way."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    values = np.concatenate((ref_edges, div_edges, [lead, tolerance]))
    if not np.all(np.isfinite(values)):
        raise MeasureError("edge, lead or tolerance is not finite")
    if tolerance <= 0 or ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("a positive tolerance and reference and divider edges are needed")
    nearest = np.searchsorted(ref_edges, div_edges - lead)
    below = ref_edges[np.clip(nearest - 1, 0, ref_edges.size - 1)]
    above = ref_edges[np.clip(nearest, 0, ref_edges.size - 1)]
    led = np.minimum(np.abs(div_edges - lead - below), np.abs(div_edges - lead - above)) <= tolerance
    found = np.nonzero(led)[0]
    if found.size == 0:
        raise MeasureError(f"no divider edge is led by a reference edge by {lead * 1e9:.3f} ns")
    first = int(found[0])
    missed = np.nonzero(~led[first:])[0]
    last = first + (int(missed[0]) - 1 if missed.size else led.size - 1 - first)
    return first, last - first


# ----------------------------------------------------------------------------
# Pump correction
# ----------------------------------------------------------------------------

def net_charge(time, current, t_start, t_stop, bleed=0.0):
    """Charge into the filter over a window (C), less the bleed when the trace lacks it."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal arrays of two samples or more")
    if not np.all(np.isfinite(current)):
        raise MeasureError("current holds a value that is not finite")
    if t_start < time[0] or t_stop > time[-1] or t_stop <= t_start:
        raise MeasureError("charge window lies outside the waveform")

    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate(([t_start], time[inside], [t_stop]))
    values = np.interp(grid, time, current)
    charge = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    return charge - bleed * (t_stop - t_start)


def incremental_gain(charge_plus, charge_minus, lead_plus, lead_minus, cycles):
    """Pump gain (A) from the net charges of two runs of `cycles` cycles each
    at two reference leads (s)."""
    values = (charge_plus, charge_minus, lead_plus, lead_minus)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("charge or lead is not finite")
    if cycles < 1 or lead_plus <= lead_minus:
        raise MeasureError("the leading run needs the larger lead and one cycle or more")
    return (charge_plus - charge_minus) / (cycles * (lead_plus - lead_minus))


def correction_sign(runs):
    """1 when, in every run, the net charge into the filter and the change of
    vctrl both have the sign of the run's reference offset (s), which is the
    sign that opposes it; runs holds (offset, charge, change) triples."""
    runs = list(runs)
    if not runs:
        raise MeasureError("no run to judge the correction sign")
    right = []
    for run in runs:
        try:
            offset, charge, change = (float(value) for value in run)
        except (TypeError, ValueError):
            raise MeasureError(f"not an offset, a charge and a vctrl change: {run!r}") from None
        if not all(math.isfinite(value) for value in (offset, charge, change)):
            raise MeasureError(f"offset, charge or vctrl change is not finite: {run!r}")
        if offset == 0 or charge == 0 or change == 0:
            raise MeasureError(f"offset, charge or vctrl change is zero: {run!r}")
        right.append(charge * offset > 0 and change * offset > 0)
    return int(all(right))


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def supply_power_mw(time, supplies, t_start, period, cycles):
    """Mean power (mW) over whole reference cycles from (voltage, drawn current)
    pairs, of either sign."""
    if cycles < 1 or period <= 0:
        raise MeasureError("power needs one whole reference cycle or more")
    if not supplies:
        raise MeasureError("no supply given")
    t_stop = t_start + cycles * period
    total = 0.0
    for voltage, current in supplies:
        charge = net_charge(time, current, t_start, t_stop)
        total += voltage * charge / (t_stop - t_start)
    return total * 1e3


def power_mw(time, supplies, t_start, period, cycles):
    """Mean power (mW) over whole reference cycles from (voltage, drawn current) pairs."""
    total = supply_power_mw(time, supplies, t_start, period, cycles)
    if total <= 0:
        raise MeasureError(f"supplies deliver {total * 1e-3:.3e} W; a current sign is swapped")
    return total


def worst(values, higher_is_worse=True):
    """Worst of the figures of several runs."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite figure to pick from")
    return max(values) if higher_is_worse else min(values)
