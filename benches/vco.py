# ============================================================================
# vco.py   Oscillator tuning table, band overlap and temperature drift
# ============================================================================
import csv
import re
import subprocess
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
BANDS         = tuple(range(16))
VTUNES        = (0.30, 0.45, 0.60, 0.75, 0.85)
VTUNES_DRIFT  = (0.30, 0.50, 0.70, 0.85)     # fewer points at the temperature extremes
WINDOW        = (0.30, 0.85)                 # pump window of vtune, V
VMID          = 0.60                         # used when no bias cell is present
TARGETS       = (2.90e9, 3.04e9)             # output range
QUANTUM       = 125e6 / 256 * 16             # one search count, Hz
EXTREMES      = (-40.0, 125.0)
NEAR          = 35e6                         # search residual and drift, with margin
F_CEILING     = 3.4e9                        # sets the largest time step
STEPS_CYCLE   = 50
T_STOP        = 3.5e-9
T_PRINT       = 2.25e-12                     # first step of the tran line
T_SETTLE      = 1.2e-9                       # frequency within 0.35 MHz of a 4.5 ns run
KICK          = 0.04                         # initial imbalance of the tank, V
LOAD          = "30f"                        # divider clock pair and obuf, each output
COLUMNS       = 10                           # wrdata: time and nine vectors
VTUNE_NOISE   = 0.60                         # amplitude figures at mid vtune
START_LINES   = ("nf", "vg1", "vg2")         # filtered bias lines of the oscillator
START_EN      = 10e-9                        # bias enable in the start run
START_HIGH    = 2.0e-6                       # start bypass on after the enable
START_STOP    = 4.0e-6
START_STEP    = 5e-9                         # largest step, see start_deck
START_BAND    = 2e-3                         # every line within this of its final value


class MeasureError(RuntimeError):
    """A figure that cannot be measured from the waveform or table."""


class SimulationError(RuntimeError):
    """ngspice failed or wrote no waveform."""


# ----------------------------------------------------------------------------
# Waveform measurements
# ----------------------------------------------------------------------------
def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 3:
        raise MeasureError("time and signal must be 1-D arrays of one length, 3 samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, signal


def rising_crossings(time, signal):
    """Times at which signal crosses zero upwards, interpolated linearly."""
    time, signal = _checked(time, signal)
    below = signal < 0
    index = np.flatnonzero(below[:-1] & ~below[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def oscillation_frequency(time, signal, start, cycles_min=5, spread=0.02):
    """Frequency of a zero-mean signal over the whole cycles after start."""
    crossings = rising_crossings(time, signal)
    crossings = crossings[crossings >= start]
    if crossings.size < cycles_min + 1:
        raise MeasureError(f"{crossings.size} rising crossings after {start:.3g} s, "
                           f"{cycles_min + 1} needed")
    periods = np.diff(crossings)
    if periods.max() > (1 + spread) * periods.min():
        raise MeasureError(f"periods vary from {periods.min():.4g} to {periods.max():.4g} s, "
                           "not a settled oscillation")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def peak_amplitude(time, signal, start):
    """Half the peak-to-peak value after start."""
    time, signal = _checked(time, signal)
    part = signal[time >= start]
    if part.size < 3:
        raise MeasureError(f"no samples after {start:.3g} s")
    return (part.max() - part.min()) / 2


def mean_after(time, signal, start):
    """Time average after start (trapezoidal)."""
    time, signal = _checked(time, signal)
    keep = time >= start
    if keep.sum() < 3:
        raise MeasureError(f"no samples after {start:.3g} s")
    t, v = time[keep], signal[keep]
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def pair_peaks(time, tp, tn, bp, bn, tail, start):
    """Largest collector-emitter and collector-base voltage of either core transistor
    after start. q1 has collector tp and base bp, q2 collector tn and base bn."""
    time, tp = _checked(time, tp)
    nodes = [np.asarray(node, dtype=float) for node in (tp, tn, bp, bn, tail)]
    if any(node.shape != time.shape or not np.all(np.isfinite(node)) for node in nodes):
        raise MeasureError("core pair waveforms differ in length or hold NaN")
    keep = time >= start
    if keep.sum() < 3:
        raise MeasureError(f"no samples after {start:.3g} s")
    tp, tn, bp, bn, tail = (node[keep] for node in nodes)
    return {"vce_peak_v": float(max(np.max(tp - tail), np.max(tn - tail))),
            "vcb_peak_v": float(max(np.max(tp - bp), np.max(tn - bn)))}


def settle_time(time, lines, finals, band, start):
    """Time after start from which every line stays within band of its final value.
    None when a line is still outside the band at its last sample."""
    time = np.asarray(time, dtype=float)
    if set(lines) != set(finals) or not lines:
        raise MeasureError("each line needs one final value")
    latest = start
    for name, values in lines.items():
        time, values = _checked(time, values)
        if not np.isfinite(finals[name]):
            raise MeasureError(f"final value of {name} is not finite")
        outside = np.flatnonzero(np.abs(values - finals[name]) > band)
        if outside.size == 0:
            continue
        if outside[-1] == time.size - 1:
            return None
        latest = max(latest, time[outside[-1] + 1])
    return float(latest - start)


def release_step(time, lines, release, before=10e-9, after=50e-9):
    """Largest change of a line across the bypass release (V)."""
    steps = []
    for name, values in lines.items():
        time, values = _checked(time, values)
        if release - before < time[0] or release + after > time[-1]:
            raise MeasureError(f"{name} does not span the release")
        steps.append(abs(np.interp(release + after, time, values) - np.interp(release - before, time, values)))
    return float(max(steps))


# ----------------------------------------------------------------------------
# Band set figures
# ----------------------------------------------------------------------------
def _curve(table, band):
    vtunes, freqs = (np.asarray(column, dtype=float) for column in zip(*sorted(table[band])))
    if vtunes.size < 2 or not np.all(np.isfinite(freqs)):
        raise MeasureError(f"band {band} has no usable tuning curve")
    return vtunes, freqs


def frequency_at(table, band, vtune):
    vtunes, freqs = _curve(table, band)
    return float(np.interp(vtune, vtunes, freqs))


def vtune_for(table, band, target):
    """vtune that gives target on one band, extrapolated linearly past the sampled ends."""
    vtunes, freqs = _curve(table, band)
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError(f"band {band} does not rise with vtune")
    if target < freqs[0]:
        pair = slice(0, 2)
    elif target > freqs[-1]:
        pair = slice(-2, None)
    else:
        return float(np.interp(target, freqs, vtunes))
    (v0, v1), (f0, f1) = vtunes[pair], freqs[pair]
    return float(v0 + (target - f0) * (v1 - v0) / (f1 - f0))


def band_edges(table, window=WINDOW):
    """Lowest and highest frequency of each band over the vtune window."""
    return {band: (frequency_at(table, band, window[0]), frequency_at(table, band, window[1]))
            for band in table}


def band_overlaps(edges, targets=TARGETS):
    """Overlap of each pair of bands adjacent in frequency whose junction touches the
    target range. A target range end outside the whole set counts as a negative overlap."""
    if len(edges) < 2:
        raise MeasureError("two bands or more are needed")
    for band, (low, high) in edges.items():
        if not high > low:
            raise MeasureError(f"band {band} has no tuning range")
    order = sorted(edges, key=lambda band: sum(edges[band]))
    overlaps = {}
    for lower, upper in zip(order, order[1:]):
        start, end = edges[upper][0], edges[lower][1]
        if max(start, end) >= targets[0] and min(start, end) <= targets[1]:
            overlaps[(lower, upper)] = end - start
    overlaps[("set", "low")] = targets[0] - min(low for low, _ in edges.values())
    overlaps[("set", "high")] = max(high for _, high in edges.values()) - targets[1]
    return overlaps


def band_steps(table, vmid):
    """Larger spacing of each band's frequency at vmid to its neighbours in frequency."""
    centres = {band: frequency_at(table, band, vmid) for band in table}
    order = sorted(centres, key=centres.get)
    if len(order) < 2:
        raise MeasureError("two bands or more are needed")
    steps = {}
    for position, band in enumerate(order):
        around = [abs(centres[order[other]] - centres[band])
                  for other in (position - 1, position + 1) if 0 <= other < len(order)]
        steps[band] = max(around)
    if min(steps.values()) <= 0:
        raise MeasureError("two bands share one frequency")
    return steps


def tuning_steps(table, vmid, window=WINDOW):
    """Tuning range of each band over the window in units of its local step."""
    steps = band_steps(table, vmid)
    edges = band_edges(table, window)
    return {band: (edges[band][1] - edges[band][0]) / steps[band] for band in table}


def kvco_range(table):
    """Least and largest slope between adjacent vtune samples, Hz/V."""
    slopes = []
    for band in table:
        vtunes, freqs = _curve(table, band)
        slopes += list(np.diff(freqs) / np.diff(vtunes))
    return min(slopes), max(slopes)


def searched_bands(table, vmid, target, quantum=QUANTUM):
    """Bands that the search may keep for target: within half a local step plus one
    count of it at vmid, and always the nearest."""
    centres = {band: frequency_at(table, band, vmid) for band in table}
    steps = band_steps(table, vmid)
    nearest = min(centres, key=lambda band: abs(centres[band] - target))
    return sorted({nearest} | {band for band in table
                               if abs(centres[band] - target) <= steps[band] / 2 + quantum})


def drift_vtunes(table_calibrated, vmid, table_running, targets, quantum=QUANTUM):
    """vtune needed in the running table for each target and each band the search may
    keep in the calibration table. Returns (target, band, vtune) rows."""
    rows = []
    for target in targets:
        for band in searched_bands(table_calibrated, vmid, target, quantum):
            if band not in table_running:
                raise MeasureError(f"band {band} is missing from the running table")
            rows.append((target, band, vtune_for(table_running, band, target)))
    return rows


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def has_bias(netlist):
    return re.search(r"(?im)^\s*\.subckt\s+bias\b", Path(netlist).read_text()) is not None


def _bias_lines(currents, bias_cell=False):
    """Reference currents into the oscillator and the buffer: the bias cell itself,
    its operating point's currents (ib_vco, ib_buf in A), or vcc through rppd."""
    if bias_cell:
        return """* bias, unused outputs into diode loads
xbias  vcc 0 vdd vmid ib_vco ib_buf ib_div ib_cp ib_obuf bias
xld1   ib_div  ib_div  0 0 sg13_lv_nmos w=4u l=1u
xld2   ib_cp   ib_cp   0 0 sg13_lv_nmos w=4u l=1u
xld3   ib_obuf ib_obuf 0 0 sg13_lv_nmos w=4u l=1u
xcmid  vmid 0 cap_cmim w=20u l=20u
"""
    if currents is not None:
        return f"""* bias currents held at the bias cell's operating point
ibvco  vcc ib_vco dc {currents[0]:.10e}
ibbuf  vcc ib_buf dc {currents[1]:.10e}
"""
    return """* bias cell absent: currents fed from vcc through rppd
xrib1  vcc ib_vco 0 rppd w=1u l=28u
xrib2  vcc ib_buf 0 rppd w=1u l=68u
"""


def _band_bits(vdd):
    return "\n".join(f"xinv{bit}  b{bit} a{bit} vdd 0 sg13g2_inv_1\n"
                     f"va{bit}    a{bit} 0 {vdd}" for bit in range(4))


def _oscillator_lines():
    return f"""* vtune through the filter's output resistor and capacitor
vsrc   vsrc 0 0.6
xrt    vsrc vtune 0 rppd w=0.5u l=20u
xct    vtune 0 cap_cmim w=20u l=20u

* oscillator, coil and buffer
xvco   tp tn vtune b0 b1 b2 b3 ib_vco 0 vcc_osc vdd 0 vco
xcoil  tp tn vcc_osc coil
xbuf   tp tn op on ib_buf vcc_buf 0 vco_buf
xlp    op 0 cparasitic c={LOAD}
xln    on 0 cparasitic c={LOAD}
"""


def supply(header, name):
    found = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([\d.eE+-]+)", Path(header).read_text())
    if not found:
        raise SimulationError(f"the header sets no {name}")
    return float(found[1])


def bias_deck(header, netlist, temperature=None):
    """Text of the operating point of the bias cell with the oscillator and buffer
    as its loads. It prints vmid and the two reference currents."""
    vdd = supply(header, "vdd")
    setting = f"option temp={temperature}\n" if temperature is not None else ""
    return f"""vco bench: bias point
.include "{header}"
.include "{netlist}"

* supplies
vcc    vcc 0 {{vcc}}
vdd    vdd 0 {{vdd}}
vosc   vcc vcc_osc 0
vbuf   vcc vcc_buf 0

* bias through ammeters, unused outputs into diode loads
xbias  vcc 0 vdd vmid ib_vco_out ib_buf_out ib_div ib_cp ib_obuf bias
vibvco ib_vco_out ib_vco 0
vibbuf ib_buf_out ib_buf 0
xld1   ib_div  ib_div  0 0 sg13_lv_nmos w=4u l=1u
xld2   ib_cp   ib_cp   0 0 sg13_lv_nmos w=4u l=1u
xld3   ib_obuf ib_obuf 0 0 sg13_lv_nmos w=4u l=1u
xcmid  vmid 0 cap_cmim w=20u l=20u

* band code through kit inverters
{_band_bits(vdd)}

{_oscillator_lines()}
.control
set num_threads=1
set numdgt=10
{setting}op
print v(vmid) i(vibvco) i(vibbuf)
.endc
.end
"""


def deck(header, netlist, runs, stem, temperature=None, currents=None, bias_cell=False):
    """Text of one ngspice deck that runs each (band, vtune) pair in turn, with the
    bias cell in place, the reference currents given (ib_vco, ib_buf) or, for
    None, currents fed through rppd."""
    vdd = supply(header, "vdd")
    steps = []
    for index, (band, vtune) in enumerate(runs):
        steps += [f"alter va{bit} dc={0 if band >> bit & 1 else vdd}" for bit in range(4)]
        steps += [f"alter vsrc dc={vtune}",
                  f"tran {T_PRINT:.4g} {T_STOP:.4g} 0 {1 / F_CEILING / STEPS_CYCLE:.4g}",
                  f"wrdata {stem}_{index}.dat v(tp) v(tn) v(op) v(on) i(vosc) i(vbuf) "
                  "v(xvco.bp) v(xvco.bn) v(xvco.tail)"]
    setting = f"option temp={temperature}\n" if temperature is not None else ""
    vmid = "op\nprint v(vmid)\n" if bias_cell else ""
    body = "\n".join(steps)
    return f"""vco bench: {len(runs)} runs
.include "{header}"
.include "{netlist}"
.option method=trap

* supplies
vcc    vcc 0 {{vcc}}
vdd    vdd 0 {{vdd}}
vosc   vcc vcc_osc 0
vbuf   vcc vcc_buf 0

{_bias_lines(currents, bias_cell)}
* band code through kit inverters
{_band_bits(vdd)}

{_oscillator_lines()}
.ic v(tp)={{vcc-{KICK}}}

.control
set num_threads=1
set wr_singlescale
{setting}{vmid}{body}
.endc
.end
"""


def _read(path):
    if not path.exists():
        raise SimulationError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name} is not a table of numbers: {error}") from None
    if data.shape[1] != COLUMNS or data.shape[0] < 3:
        raise SimulationError(f"{path.name} holds {data.shape} values, not {COLUMNS} columns")
    return data


def _ngspice(folder, stem, text, temperature=None):
    folder = Path(folder)
    (folder / f"{stem}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    trouble = re.search(r"(?im)^.*(\berror\b|aborted|timestep too small).*$", log)
    if done.returncode != 0 or trouble:
        raise SimulationError(f"{stem}: {trouble[0].strip() if trouble else f'exit {done.returncode}'}")
    if temperature is not None and f"TEMP = {temperature:f}" not in log:
        raise SimulationError(f"{stem}: ngspice did not run at {temperature} C")
    return log


def printed(log, name, stem):
    """Value of the one 'name = number' line that a deck printed."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise SimulationError(f"{stem}: {name} printed {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"{stem}: {name} = {found[0]} is no number") from None
    if not np.isfinite(value):
        raise SimulationError(f"{stem}: {name} is not finite")
    return value


def bias_point(log, stem):
    """vmid and the two reference currents (ib_vco, ib_buf) that a bias deck printed."""
    vmid, *currents = (printed(log, name, stem) for name in ("v(vmid)", "i(vibvco)", "i(vibbuf)"))
    if not all(1e-7 < current < 1e-2 for current in currents):
        raise SimulationError(f"{stem}: reference currents {currents} A do not flow into the loads")
    return vmid, tuple(currents)


def run_points(header, netlist, folder, runs, temperature=None, stem="tuning", with_bias=None,
               held_bias=True):
    """Simulate each (band, vtune) pair. Returns one dict of figures for each pair, and
    vmid from the bias cell (None without it).

    The bias cell holds its operating point through a run of a few ns but costs
    as much a time point as the oscillator, so the transients take its two
    reference currents from its operating point as ideal sources. Against runs
    with the cell in place, the frequencies moved by at most 107 kHz (fast).
    held_bias=False keeps the cell in the transients."""
    folder = Path(folder)
    if with_bias is None:
        with_bias = has_bias(netlist)
    for old in folder.glob(f"{stem}_*.dat"):
        old.unlink()
    vmid = currents = None
    if with_bias and held_bias:
        log = _ngspice(folder, f"{stem}_bias", bias_deck(header, netlist, temperature), temperature)
        vmid, currents = bias_point(log, f"{stem}_bias")
    log = _ngspice(folder, stem, deck(header, netlist, runs, stem, temperature, currents,
                                      bias_cell=with_bias and not held_bias), temperature)
    if with_bias and not held_bias:
        found = re.search(r"(?m)^v\(vmid\)\s*=\s*(\S+)", log)
        if not found:
            raise SimulationError(f"{stem}: no vmid printed")
        vmid = float(found[1])

    points = []
    for index, (band, vtune) in enumerate(runs):
        data = _read(folder / f"{stem}_{index}.dat")
        time, tp, tn, op, on, i_osc, i_buf, bp, bn, tail = data.T
        tank, clock = tp - tn, op - on
        try:
            points.append({
                "band": band, "vtune": vtune,
                "freq_hz": oscillation_frequency(time, tank, T_SETTLE),
                "amplitude_v": peak_amplitude(time, tank, T_SETTLE),
                "buf_cm_v": mean_after(time, (op + on) / 2, T_SETTLE),
                "buf_swing_v": 2 * peak_amplitude(time, clock, T_SETTLE),
                "vco_current_ma": 1e3 * mean_after(time, i_osc, T_SETTLE),
                "buf_current_ma": 1e3 * mean_after(time, i_buf, T_SETTLE),
                **pair_peaks(time, tp, tn, bp, bn, tail, T_SETTLE),
            })
        except MeasureError as error:
            raise MeasureError(f"band {band} at vtune {vtune} V: {error}") from None
    return points, vmid


def run_band(header, netlist, folder, band, vtunes=VTUNES, temperature=None, with_bias=None,
             held_bias=True):
    """One band at each vtune. Returns (points, vmid) as run_points does."""
    tag = "corner" if temperature is None else f"{temperature:+.0f}C"
    runs = [(band, vtune) for vtune in vtunes]
    return run_points(header, netlist, folder, runs, temperature, f"band{band:02d}_{tag}", with_bias,
                      held_bias)


def tuning_table(header, netlist, folder, bands=BANDS, vtunes=VTUNES, temperature=None, stem="tuning"):
    """Every band at every vtune. Returns (table, points, vmid): table maps a band to its
    (vtune, frequency) pairs, points holds every measured figure."""
    runs = [(band, vtune) for band in bands for vtune in vtunes]
    points, vmid = run_points(header, netlist, folder, runs, temperature, stem)
    table = {}
    for point in points:
        table.setdefault(point["band"], []).append((point["vtune"], point["freq_hz"]))
    return table, points, vmid


def start_deck(header, netlist, stem):
    """Text of the start run: bias from en, start high for START_HIGH, then low.
    Gear with 5 ns steps damps the tank, so only the bias lines move."""
    vdd = supply(header, "vdd")
    release = START_EN + START_HIGH
    lines = " ".join(f"v(xvco.{name})" for name in START_LINES)
    return f"""vco bench: start run
.include "{header}"
.include "{netlist}"
.option method=gear

* supplies
vcc    vcc 0 {{vcc}}
vdd    vdd 0 {{vdd}}

* enable and start through kit inverters, dc values give the final state
venb   enb    0 dc 0 pwl(0 {vdd} {START_EN:.6g} {vdd} {START_EN + 0.1e-9:.6g} 0)
xinve  en     enb    vdd 0 sg13g2_inv_1
vstb   startb 0 dc {vdd} pwl(0 {vdd} {START_EN:.6g} {vdd} {START_EN + 0.1e-9:.6g} 0 {release:.6g} 0 {release + 0.1e-9:.6g} {vdd})
xinvs  start  startb vdd 0 sg13g2_inv_1

* bias, unused outputs into diode loads
xbias  vcc 0 en vmid ib_vco ib_buf ib_div ib_cp ib_obuf bias
xld0   ib_buf  ib_buf  0 0 sg13_lv_nmos w=4u l=1u
xld1   ib_div  ib_div  0 0 sg13_lv_nmos w=4u l=1u
xld2   ib_cp   ib_cp   0 0 sg13_lv_nmos w=4u l=1u
xld3   ib_obuf ib_obuf 0 0 sg13_lv_nmos w=4u l=1u
xcmid  vmid 0 cap_cmim w=20u l=20u

* band 0, vtune through the filter's output resistor and capacitor
vsrc   vsrc 0 0.6
xrt    vsrc vtune 0 rppd w=0.5u l=20u
xct    vtune 0 cap_cmim w=20u l=20u

* oscillator and coil
xvco   tp tn vtune 0 0 0 0 ib_vco start vcc vdd 0 vco
xcoil  tp tn vcc coil

.control
set num_threads=1
set wr_singlescale
op
wrdata {stem}_final.dat {lines}
tran {START_STEP:.4g} {START_STOP:.4g} 0 {START_STEP:.4g}
wrdata {stem}.dat {lines}
.endc
.end
"""


def start_run(header, netlist, folder, stem="start"):
    """Start of the bias lines from en. Returns (settle time from en or None,
    largest line step at the bypass release), in s and V."""
    folder = Path(folder)
    for old in folder.glob(f"{stem}*.dat"):
        old.unlink()
    (folder / f"{stem}.sp").write_text(start_deck(header, netlist, stem))
    done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    trouble = re.search(r"(?im)^.*(\berror\b|aborted|timestep too small|non-increasing).*$", log)
    if done.returncode != 0 or trouble:
        raise SimulationError(f"{stem}: {trouble[0].strip() if trouble else f'exit {done.returncode}'}")
    count = len(START_LINES)
    paths = [folder / f"{stem}_final.dat", folder / f"{stem}.dat"]
    for path in paths:
        if not path.exists():
            raise SimulationError(f"ngspice wrote no {path.name}")
    final, wave = (np.loadtxt(path, ndmin=2) for path in paths)
    if final.shape != (1, count + 1) or wave.shape[1] != count + 1 or wave.shape[0] < 3:
        raise SimulationError(f"{stem}: waveform files hold {final.shape} and {wave.shape} values")
    time = wave[:, 0]
    lines = {name: wave[:, index + 1] for index, name in enumerate(START_LINES)}
    finals = {name: final[0, index + 1] for index, name in enumerate(START_LINES)}
    settle = settle_time(time, lines, finals, START_BAND, START_EN)
    return settle, release_step(time, lines, START_EN + START_HIGH)


def amplitude_at(points, band, vtune):
    """Tank amplitude of one band at the sample nearest vtune."""
    rows = [point for point in points if point["band"] == band]
    if not rows:
        raise MeasureError(f"band {band} was not simulated")
    return min(rows, key=lambda point: abs(point["vtune"] - vtune))["amplitude_v"]


def write_csv(path, points):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(points[0]))
        writer.writeheader()
        writer.writerows(points)


# ----------------------------------------------------------------------------
# Figures of one corner, for the model bench
# ----------------------------------------------------------------------------
def near_bands(table, vmid):
    """Bands whose frequency at vmid lies within NEAR of the output range."""
    return [band for band in sorted(table)
            if TARGETS[0] - NEAR <= frequency_at(table, band, vmid) <= TARGETS[1] + NEAR]


def end_bands(table, vmid):
    """Highest and lowest band near the output range at vmid."""
    centres = {band: frequency_at(table, band, vmid) for band in near_bands(table, vmid)}
    if not centres:
        raise MeasureError("no band lies near the output range")
    return {"high": max(centres, key=centres.get), "low": min(centres, key=centres.get)}


def table_figures(table, points, vmid, extreme_points=()):
    """Figures of the corner's tuning runs. The core pair's peaks also cover the
    runs at the temperature extremes."""
    inside = [point for point in points if TARGETS[0] <= point["freq_hz"] <= TARGETS[1]]
    if not inside:
        raise MeasureError("no band reaches the output range")
    every = list(points) + list(extreme_points)
    kvco_min, kvco_max = kvco_range(table)
    return {
        "kvco_min_mhz_v":     kvco_min / 1e6,
        "kvco_max_mhz_v":     kvco_max / 1e6,
        "tuning_steps_min":   min(tuning_steps(table, vmid).values()),
        "amplitude_v":        min(point["amplitude_v"] for point in points),
        "vco_current_ma":     float(np.mean([point["vco_current_ma"] for point in points])),
        "buf_cm_v":           float(np.mean([point["buf_cm_v"] for point in points])),
        "buf_swing_v":        min(point["buf_swing_v"] for point in points),
        "amplitude_range_v":  min(point["amplitude_v"] for point in inside),
        "buf_swing_range_v":  min(point["buf_swing_v"] for point in inside),
        "buf_current_ma":     float(np.mean([point["buf_current_ma"] for point in points])),
        "vce_peak_v":         max(point["vce_peak_v"] for point in every),
        "vcb_peak_v":         max(point["vcb_peak_v"] for point in every),
        "amplitude_top_v":    amplitude_at(points, 0, VTUNE_NOISE),
        "amplitude_bottom_v": amplitude_at(points, BANDS[-1], VTUNE_NOISE),
        "vmid_v":             vmid,
    }


def extreme_tables(header, netlist, folder, table, vmid, corner_temp):
    """Tuning tables of the bands near the output range at both temperature
    extremes, the corner's own table standing for an extreme at its temperature.
    Returns (tables, vmids, points), the first two by temperature and points
    holding the runs made here."""
    folder = Path(folder)
    near = near_bands(table, vmid)
    tables, vmids, points = {}, {}, []
    for extreme in EXTREMES:
        if abs(extreme - corner_temp) < 0.01:
            tables[extreme], vmids[extreme] = table, vmid
            continue
        stem = f"tuning_{extreme:+.0f}C"
        tables[extreme], rows, vmids[extreme] = tuning_table(header, netlist, folder, near, VTUNES_DRIFT,
                                                             temperature=extreme, stem=stem)
        write_csv(folder / f"{stem}.csv", rows)
        points += rows
    if None in vmids.values():
        raise SimulationError("the temperature runs need the bias cell for vmid")
    return tables, vmids, points


def drift_figures(tables, vmids, path, targets=None):
    """Worst vtune over the output range after calibration at one temperature
    extreme, running at the other. Every row is written to path."""
    if targets is None:
        targets = np.arange(TARGETS[0], TARGETS[1] + 1e3, 2e6)
    cold, hot = EXTREMES
    drift = []
    for calibrated, running in ((cold, hot), (hot, cold)):
        rows = drift_vtunes(tables[calibrated], vmids[calibrated], tables[running], targets)
        drift += [(calibrated, running, *row) for row in rows]
    if not drift:
        raise MeasureError("no drift rows over the output range")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["calibrated_c", "running_c", "target_hz", "band", "vtune_v"])
        writer.writerows(drift)
    return {"vmid_cold_v":       vmids[cold],
            "vmid_hot_v":        vmids[hot],
            "drift_vtune_max_v": max(row[-1] for row in drift),
            "drift_vtune_min_v": min(row[-1] for row in drift)}


def noise_figures(levels, ends):
    """Phase noise at 1 MHz of the highest and lowest band (dBc/Hz), and the worse."""
    if set(levels) != {"high", "low"} or set(ends) != {"high", "low"}:
        raise MeasureError("phase noise needs the highest and the lowest band")
    if not all(np.isfinite(level) for level in levels.values()):
        raise MeasureError("phase noise at 1 MHz is not finite")
    return {"pn_1m_dbc":      max(levels.values()),
            "pn_1m_high_dbc": levels["high"],
            "pn_1m_low_dbc":  levels["low"],
            "pn_band_high":   ends["high"],
            "pn_band_low":    ends["low"]}


def start_figures(header, netlist, folder):
    """Settling of the bias lines from en and their step at the bypass release."""
    settle, release = start_run(header, netlist, folder)
    if settle is None:
        settle = START_STOP - START_EN
        print(f"note: a bias line is still moving at {START_STOP * 1e6:g} us, start_settle_us is a lower bound")
    return {"start_settle_us": settle * 1e6, "start_step_mv": release * 1e3}
