#!/usr/bin/env python3
# ============================================================================
# pump_curve.py   Detector and pump charge against reference lead
# ============================================================================
import csv
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import ci_corners

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
PERIOD        = 8e-9                   # 125 MHz reference
FIRST_EDGE    = 2e-9
EDGE          = 50e-12                 # rise and fall of the bench sources
HIGH_TIME     = 3.95e-9
VCTRLS        = (0.4, 0.6, 0.8)
LEADS_NS      = tuple(round(0.2 * step, 1) for step in range(1, 11))
CYCLES        = 15                     # cycles a lead
AVERAGED      = 5                      # last cycles of a lead averaged
START_CYCLES  = 25                     # extra cycles at the first lead, settles from the operating point at slow
WINDOW_BEFORE = 1e-9                   # charge window opens this far ahead of a reference edge
STEADY_FC     = 0.5                    # largest drift between the last two groups of a lead
MAX_STEP      = 400e-12                # with chgtol 1e-15, 0.3 fC of 10 ps steps
IREF          = 20e-6                  # in place of ib_cp of the bias cell


class MeasureError(ValueError):
    """A figure that cannot be taken from the simulator output."""


class SimulationError(RuntimeError):
    """ngspice failed or wrote no output."""


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------
def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        if header != list(names):
            raise MeasureError(f"{path}: columns {header}, expected {list(names)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable row ({error})") from None
    if data.shape[0] < 3 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_static(path):
    """Static current table of the dc sweeps: output voltage, idle, up on, down on (A)."""
    table = read_wrdata(path, ("v-sweep", "idle", "up", "down"))
    return {"vout": table["v-sweep"], "idle": table["idle"], "up": table["up"], "down": table["down"]}


# ----------------------------------------------------------------------------
# Charge measurements
# ----------------------------------------------------------------------------
def window_charge(time, current, start, stop):
    """Charge over [start, stop] (C), trapezoidal, ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"charge window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def one_period(time, current, start, name="waveform"):
    """Current over one reference period from start, ends interpolated.
    Returns (t_s, i_a) with t_s from start."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    stop = start + PERIOD
    if time.size < 3 or start < time[0] or stop > time[-1]:
        raise MeasureError(f"{name}: the period from {start:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    if inside.sum() < 10:
        raise MeasureError(f"{name}: {inside.sum()} samples in the period")
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid - start, np.interp(grid, time, current)


def schedule(leads_ns, cycles=CYCLES, start_cycles=START_CYCLES):
    """Lead of every reference cycle (s), the first lead held longer."""
    leads = [leads_ns[0] * 1e-9] * start_cycles
    for lead in leads_ns:
        leads += [lead * 1e-9] * cycles
    return leads


def lead_charges(time, current, leads_ns, cycles=CYCLES, start_cycles=START_CYCLES,
                 averaged=AVERAGED, steady_fc=STEADY_FC, name="waveform"):
    """Steady net charge a cycle (C) at each lead, from one walking transient.
    Each lead's last `averaged` cycles are averaged and must agree with the
    `averaged` cycles before them within steady_fc."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 3:
        raise MeasureError(f"{name}: time and current must be 1-D arrays of one length")
    if averaged < 1 or 2 * averaged > cycles:
        raise MeasureError("two groups of averaged cycles must fit in a lead")
    charges = []
    for index, lead in enumerate(leads_ns):
        last = start_cycles + (index + 1) * cycles
        groups = []
        for first in (last - 2 * averaged, last - averaged):
            group = [window_charge(time, current,
                                   FIRST_EDGE + k * PERIOD - WINDOW_BEFORE,
                                   FIRST_EDGE + (k + 1) * PERIOD - WINDOW_BEFORE)
                     for k in range(first, first + averaged)]
            groups.append(np.mean(group))
        if abs(groups[1] - groups[0]) > steady_fc * 1e-15:
            raise MeasureError(f"{name}: not steady at {lead} ns, {groups[0] * 1e15:+.2f} then "
                               f"{groups[1] * 1e15:+.2f} fC a cycle")
        charges.append(groups[1])
    return charges


def last_periods(time, current, leads_ns, cycles=CYCLES, start_cycles=START_CYCLES, name="waveform"):
    """Current over the last reference period of each lead of one walking
    transient. Returns {lead_ns: (t_s, i_a)} as one_period does."""
    periods = {}
    for index, lead in enumerate(leads_ns):
        last = start_cycles + (index + 1) * cycles - 1
        start = FIRST_EDGE + last * PERIOD - WINDOW_BEFORE
        periods[lead] = one_period(time, current, start, name=f"{name} at {lead} ns")
    return periods


def interpolated_period(periods, lead_ns):
    """Current over one period at lead_ns, linear in the lead between the two
    measured leads around it. Returns (t_s, i_a) on the union of their samples."""
    leads = sorted(periods)
    if len(leads) < 2 or not leads[0] <= lead_ns <= leads[-1]:
        raise MeasureError(f"lead {lead_ns} ns lies outside the measured periods {leads}")
    upper = next(index for index, lead in enumerate(leads) if lead >= lead_ns and index > 0)
    low, high = leads[upper - 1], leads[upper]
    weight = (lead_ns - low) / (high - low)
    grid = np.union1d(periods[low][0], periods[high][0])
    current = ((1 - weight) * np.interp(grid, *periods[low])
               + weight * np.interp(grid, *periods[high]))
    return grid, current


def zero_charge_lead(points, vctrl_v):
    """Lead (ns) at which the charge a cycle crosses zero upwards at one vctrl."""
    chosen = sorted((point["lead_ns"], point["charge_fc"]) for point in points
                    if abs(point["vctrl_v"] - vctrl_v) < 1e-6)
    if len(chosen) < 2:
        raise MeasureError(f"fewer than two leads at vctrl {vctrl_v} V")
    leads, charges = (np.array(column, dtype=float) for column in zip(*chosen))
    if not (np.all(np.isfinite(leads)) and np.all(np.isfinite(charges))):
        raise MeasureError(f"lead or charge not finite at vctrl {vctrl_v} V")
    if np.any(np.diff(leads) <= 0):
        raise MeasureError(f"two charges for one lead at vctrl {vctrl_v} V")
    crossing = np.flatnonzero((charges[:-1] < 0) & (charges[1:] >= 0))
    if crossing.size != 1:
        raise MeasureError(f"{crossing.size} upward zero crossings of the charge at vctrl {vctrl_v} V")
    k = int(crossing[0])
    return float(leads[k] - charges[k] * (leads[k + 1] - leads[k]) / (charges[k + 1] - charges[k]))


def slope_errors(points, iup_a):
    """|slope between adjacent leads - static up current| / static up current (%),
    for each vctrl and pair of leads. iup_a maps vctrl to the static up current."""
    errors = []
    for vctrl in sorted({point["vctrl_v"] for point in points}):
        if vctrl not in iup_a or not iup_a[vctrl] > 0:
            raise MeasureError(f"no positive static up current at vctrl {vctrl} V")
        chosen = sorted((point["lead_ns"], point["charge_fc"]) for point in points
                        if point["vctrl_v"] == vctrl)
        if len(chosen) < 2:
            raise MeasureError(f"fewer than two leads at vctrl {vctrl} V")
        for (lead0, charge0), (lead1, charge1) in zip(chosen, chosen[1:]):
            if not lead1 > lead0:
                raise MeasureError(f"two charges for one lead at vctrl {vctrl} V")
            slope = (charge1 - charge0) * 1e-15 / ((lead1 - lead0) * 1e-9)
            errors.append({"vctrl_v": vctrl, "lead_ns": (lead0 + lead1) / 2, "slope_ua": slope * 1e6,
                           "error_pct": 100 * abs(slope - iup_a[vctrl]) / iup_a[vctrl]})
    return errors


def static_up_current(table, vctrl):
    """Up current at vctrl (A): up on less idle, both with the bleed."""
    vout = table["vout"]
    if not vout.min() - 1e-6 <= vctrl <= vout.max() + 1e-6:
        raise MeasureError(f"static table does not reach {vctrl} V")
    return float(np.interp(vctrl, vout, table["up"] - table["idle"]))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def supply(header):
    found = re.search(r"(?im)^\.param\s+vdd\s*=\s*([\d.eE+-]+)", Path(header).read_text())
    if not found:
        raise SimulationError(f"{header}: sets no vdd")
    return float(found[1])


def control_lines(sel, vdd):
    """Static controls through kit inverters: en high, preset low, icp_sel (sel1, sel0)."""
    sel1, sel0 = sel
    levels = {"en": 0, "preset": vdd, "sel0": 0 if sel0 else vdd, "sel1": 0 if sel1 else vdd}
    return "\n".join(f"v{name:<6} {name}n 0 {level}\nxi{name:<5} {name} {name}n vdd 0 sg13g2_inv_1"
                     for name, level in levels.items())


def divider_pwl(leads, vdd):
    """Divider source edges: each cycle's rising edge `lead` after the reference's."""
    points = ["0 0"]
    for k, lead in enumerate(leads):
        rise = FIRST_EDGE + k * PERIOD + lead
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}",
                   f"{rise + EDGE + HIGH_TIME:.6e} {vdd}", f"{rise + 2 * EDGE + HIGH_TIME:.6e} 0"]
    return "\n".join("+ " + " ".join(points[i:i + 6]) for i in range(0, len(points), 6))


def transient_deck(header, netlist, vctrl, leads, sel, stem):
    vdd = supply(header)
    stop = FIRST_EDGE + len(leads) * PERIOD
    return f"""pump curve bench: detector and pump at vctrl {vctrl} V, {len(leads)} reference cycles
.include "{header}"
.include "{netlist}"
.option method=trap chgtol=1e-15

* The default chgtol of 10 fC let the charge a cycle err by 4 fC.

* supplies and bias
vdd    vdd  0    {vdd}
iref   vdd  ib   {IREF}
vmid   vmid 0    {vctrl}

* 125 MHz reference and the divider edge through kit inverters
vref   refs 0    pulse(0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {HIGH_TIME} {PERIOD})
vdiv   divs 0    pwl(
{divider_pwl(leads, vdd)}
+ )
xr1    refn refs vdd 0 sg13g2_inv_1
xr2    ref  refn vdd 0 sg13g2_inv_2
xd1    divn divs vdd 0 sg13g2_inv_1
xd2    div  divn vdd 0 sg13g2_inv_2

* static controls
{control_lines(sel, vdd)}

* detector and pump with the filter as load, vctrl held at its C1 node
xpfd   ref div up upb dn dnb en vdd 0 pfd
xcp    up upb dn dnb cp en sel0 sel1 preset vmid ib vdd 0 cpump
vsense cp   vcp  0
xlpf   vcp  vtune 0 lpf
xload  vtune 0   cap_cmim w=26u l=26u                 $ 1 pF, oscillator input
xhold  vcp  hold 0 rppd w=1u l=3.9u                   $ 1 kOhm, keeps the C1 ripple
vhold  hold 0    {vctrl}
.ic v(vcp)={vctrl} v(xlpf.nz)={vctrl} v(vtune)={vctrl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* steps of 10 fs near an edge print equal times at nine digits
set numdgt=14
tran {MAX_STEP / 5:.3g} {stop:.6e} 0 {MAX_STEP:.3g}
wrdata {stem}.dat i(vsense) v(vcp) v(xcp.dummy)
.endc
.end
"""


def static_deck(header, netlist, vctrls, sel, stem):
    vdd = supply(header)
    low, high = min(vctrls), max(vctrls)
    return f"""pump curve bench: static up current at vctrl {low} to {high} V
.include "{header}"
.include "{netlist}"

* supplies and bias
vdd    vdd  0    {vdd}
iref   vdd  ib   {IREF}
vmid   vmid 0    0.6

* pump steering through kit inverters
vupn   upn  0    {vdd}
vdnn   dnn  0    {vdd}
xiu1   up   upn  vdd 0 sg13g2_inv_1
xiu2   upb  up   vdd 0 sg13g2_inv_1
xid1   dn   dnn  vdd 0 sg13g2_inv_1
xid2   dnb  dn   vdd 0 sg13g2_inv_1
{control_lines(sel, vdd)}

* pump, output forced
xcp    up upb dn dnb out en sel0 sel1 preset vmid ib vdd 0 cpump
vout   out  0    0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vout {low - 0.05:.3f} {high + 0.05:.3f} 0.01
let idle = vout#branch
set idle_plot = $curplot
alter vupn dc = 0
dc vout {low - 0.05:.3f} {high + 0.05:.3f} 0.01
let up = vout#branch
set up_plot = $curplot
alter vupn dc = {vdd}
alter vdnn dc = 0
dc vout {low - 0.05:.3f} {high + 0.05:.3f} 0.01
let down = vout#branch
let idle = {{$idle_plot}}.idle
let up = {{$up_plot}}.up
wrdata {stem}.dat idle up down
.endc
.end
"""


def run_deck(folder, stem, text):
    """Write and run one deck in folder. Raises on any ngspice trouble."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if init.is_file() and not (folder / ".spiceinit").exists():
        shutil.copy(init, folder / ".spiceinit")
    (folder / f"{stem}.dat").unlink(missing_ok=True)
    (folder / f"{stem}.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True,
                          text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    trouble = re.search(r"(?im)^.*(\berror\b|aborted|timestep too small).*$", log)
    if done.returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit {done.returncode}"
        raise SimulationError(f"{folder / stem}.log: {reason}")
    return folder / f"{stem}.dat"


# ----------------------------------------------------------------------------
# Interface
# ----------------------------------------------------------------------------
def sweep_periods(header, netlist, folder, vctrls=VCTRLS, leads_ns=LEADS_NS, cycles=CYCLES, sel=(1, 0)):
    """Steady net charge a reference cycle, bleed included, at each vctrl and lead,
    and the current over each lead's last period. One transient a vctrl walks
    through the leads. sel is icp_sel as (sel1, sel0). Returns (points, periods)
    with periods as {vctrl: {lead_ns: (t_s, i_a)}}."""
    leads_ns = tuple(float(lead) for lead in leads_ns)
    if any(b <= a for a, b in zip(leads_ns, leads_ns[1:])):
        raise MeasureError("leads must increase")
    points, periods = [], {}
    for vctrl in vctrls:
        stem = f"curve_{vctrl * 1000:.0f}mv"
        leads = schedule(leads_ns, cycles)
        path = run_deck(folder, stem, transient_deck(header, netlist, vctrl, leads, sel, stem))
        wave = read_wrdata(path, ("time", "i(vsense)", "v(vcp)", "v(xcp.dummy)"))
        charges = lead_charges(wave["time"], wave["i(vsense)"], leads_ns, cycles, name=path.name)
        points += [{"vctrl_v": vctrl, "lead_ns": lead, "charge_fc": charge * 1e15}
                   for lead, charge in zip(leads_ns, charges)]
        periods[vctrl] = last_periods(wave["time"], wave["i(vsense)"], leads_ns, cycles, name=path.name)
    return points, periods


def lead_sweep(header, netlist, folder, vctrls=VCTRLS, leads_ns=LEADS_NS, cycles=CYCLES, sel=(1, 0)):
    """Steady net charge a reference cycle at each vctrl and lead, as sweep_periods."""
    return sweep_periods(header, netlist, folder, vctrls, leads_ns, cycles, sel)[0]


def static_currents(header, netlist, folder, vctrls=VCTRLS, sel=(1, 0)):
    """Static up current (A) at each vctrl, from the pump alone with its output forced."""
    path = run_deck(folder, "static", static_deck(header, netlist, vctrls, sel, "static"))
    table = read_static(path)
    return {vctrl: static_up_current(table, vctrl) for vctrl in vctrls}


def pulse_figures(points, iup_a, vctrls=VCTRLS, vctrl_nominal=0.6):
    """Worst charge slope error against the static up current, the least and
    largest zero-charge lead over vctrls, and the static up current at
    vctrl_nominal. Returns (figures, slope rows, zero leads by vctrl)."""
    found = sorted({point["vctrl_v"] for point in points})
    if len(found) != len(vctrls) or not np.allclose(found, sorted(vctrls)):
        raise MeasureError(f"sweep holds vctrl {found}, expected {sorted(vctrls)}")
    if vctrl_nominal not in iup_a:
        raise MeasureError(f"no static up current at vctrl {vctrl_nominal} V")
    errors = slope_errors(points, iup_a)
    zeros = {vctrl: zero_charge_lead(points, vctrl) for vctrl in vctrls}
    worst = max(errors, key=lambda row: row["error_pct"])
    figures = {"slope_error_pct":  worst["error_pct"],
               "zero_lead_min_ns": min(zeros.values()),
               "zero_lead_max_ns": max(zeros.values()),
               "iup_ua":           iup_a[vctrl_nominal] * 1e6}
    return figures, errors, zeros


def pulse_sweep(header, netlist, folder, corner, vctrls=VCTRLS, leads_ns=LEADS_NS, cycles=CYCLES, sel=(1, 0)):
    """Static up currents and the periodic sweep at every vctrl, with the pulse
    figures. Writes the curve, its slopes and the corner into folder and prints
    notes. Returns (figures, points, periods) as pulse_figures and sweep_periods."""
    folder = Path(folder)

    # static up current
    iup = static_currents(header, netlist, folder, vctrls, sel)
    for vctrl, current in iup.items():
        print(f"note: static up current {current * 1e6:.2f} uA at {vctrl} V")

    # periodic sweep
    points, periods = sweep_periods(header, netlist, folder, vctrls, leads_ns, cycles, sel)
    write_points(folder / "pump_curve.csv", points, ["vctrl_v", "lead_ns", "charge_fc"])
    figures, errors, zeros = pulse_figures(points, iup, vctrls)
    write_points(folder / "pump_slope.csv", errors, ["vctrl_v", "lead_ns", "slope_ua", "error_pct"])
    (folder / "corner.txt").write_text(f"{corner}\n")

    worst = max(errors, key=lambda row: row["error_pct"])
    print(f"note: worst slope {worst['slope_ua']:.1f} uA at vctrl {worst['vctrl_v']} V, lead {worst['lead_ns']:.1f} ns")
    for vctrl, zero in zeros.items():
        print(f"note: zero-charge lead {zero:.4f} ns at vctrl {vctrl} V")
    return figures, points, periods


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def write_points(path, points, fields):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(points)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    figures, _, _ = pulse_sweep(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                os.environ["SIGNOFF_DIR"], os.environ.get("SIGNOFF_CORNER", "unknown"))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"cpu_s = {children_cpu():.4g}")


if __name__ == "__main__":
    # The model bench runs this sweep where its --pulse-corners names the corner,
    # and make pump-pulse runs it alone. --corners still leaves a corner out.
    ci_corners.leave_unless_named(sys.argv[1:], "pulse", "pump-pulse")
    try:
        main()
    except (MeasureError, SimulationError, KeyError, OSError) as error:
        print(f"pulse bench failed: {error}", file=sys.stderr)
        sys.exit(1)
