#!/usr/bin/env python3
# ============================================================================
# loop.py   Closed-loop settling and ten-cycle transistor runs
# ============================================================================
import csv
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.append(str(BENCHES))
sys.path.insert(0, str(ROOT))
import ci_corners               # noqa: E402
import loop_measure as measure  # noqa: E402
import vco as oscillator        # noqa: E402
from model import mash          # noqa: E402
from model import filter as loop_filter  # noqa: E402
from model import loop as loop_model     # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
F_REF          = 125e6
T_REF          = 1 / F_REF
NINT           = 23
FRAC           = 49796                 # 2.970 GHz, middle of the output range
MODULUS        = 65521
F_TARGET       = F_REF * (NINT + FRAC / MODULUS)

VTUNES         = (0.30, 0.45, 0.60, 0.75, 0.85)
FIT_ORDER      = 2
SEARCH_RUNS    = 8                     # oscillator runs allowed for the band search
ICP_SETTINGS   = {(0, 0): 60e-6, (0, 1): 90e-6, (1, 0): 120e-6, (1, 1): 180e-6}
LOOP_GAIN      = 120e-6 * 130e6        # Icp x Kvco the filter is sized for, A Hz/V
LOAD_FREQ      = 1e6                   # AC run of the vtune input

LOGIC_SOURCES  = ["benches/loop_cosim.sv", "tb/mash_cosim.sv", "rtl/hk_mash.sv", "rtl/hk_efm.sv"]
MASH_WORD      = {"NInt": NINT, "Frac": FRAC, "Mode": 0, "LogWords": 1}

STEPS_CYCLE    = 50
EDGE           = 50e-12                # rise and fall of the bench sources
COSIM_DELAY    = 300e-12               # clock to output of the modulator flip-flops
BRIDGE_LOW     = 0.45                  # logic bridge thresholds, share of vdd
BRIDGE_HIGH    = 0.55

START_UP       = 3e-9                  # divider run: first edge from the DC state
DIVIDER_CYCLES = 1                     # modulator cycles after the reset count
FIT_SPAN       = 8e-9                  # oscillator edges that set the predicted frequency

FIRST_REF      = 2e-9                  # settling run
LEAD           = 1e-9                  # reference lead that the bleed sets in lock
PHASE_ERROR    = 1e-9                  # divider behind lock at the first comparison
RESET_RATIO    = 16                    # ratio of the divider cycles before the first word
RESET_CYCLES   = 2
LATENCY        = 1                     # cycles from a word's div edge to the cycle it sets
LOCK_WINDOW    = (4.2e-6, 5.7e-6)      # 3.3 tails of the slowest pole at slow
SETTLE_STOP    = LOCK_WINDOW[1] + 20e-9
TAIL_FROM      = 1e-6                  # tail fitted from this far after the first comparison
SETTLE_MAX_STEP = 190e-12              # 500 and 200 ps stopped the fast run, timestep too small
SETTLE_BAND    = 20e-12
SETTLE_AVERAGE = 16                    # divider cycles averaged for the settling time
SLEW_CURRENT   = 100e-6                # behavioural divider edge, 10 V/ns into 10 fF
EDGE_WIDTH     = 0.5                   # cycles of the oscillator over which the comparator turns

FIRST_COMPARED = 3e-9                  # ten-cycle runs: first compared divider edge after this
LOCKED_CYCLES  = 10                    # cycles after the reset count, charge and power over as many periods
LOCK_OFFSETS   = (400e-12, -400e-12)   # reference lead beyond the lead in lock, the second with --both
CHARGE_LEAD    = 1.5e-9                # charge windows begin this far ahead of a reference edge
LOAD_OUT       = "50f"
LOCK_TAIL      = 1e-9                  # run past the last compared divider edge
LEAD_TOLERANCE = 300e-12               # reference lead held within this of the plan
WHOLE_TRTOL    = 7                     # runs with every block on transistors


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner and tools
# ----------------------------------------------------------------------------
class Corner:
    def __init__(self):
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vcc = float(os.environ["SIGNOFF_VCC"])
        self.folder.mkdir(parents=True, exist_ok=True)
        os.environ["PDK"] = "ihp-sg13g2"
        os.environ.setdefault("PDK_ROOT", "/opt/pdk")
        init = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if init.is_file() and not (self.folder / ".spiceinit").exists():
            shutil.copy(init, self.folder / ".spiceinit")
        self.cpu = {}
        self.bias_set = ""
        self.loop_set = ""
        self.load = None

    def includes(self, parents=()):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        for parent in parents:
            path = ROOT / f"cells/{parent}.spice"
            if not path.is_file():
                raise SimulationError(f"missing {path}")
            lines.append(f'.include "{path}"')
        return "\n".join(lines)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check_log(folder, stem, returncode, outputs):
    text = (folder / f"{stem}.log").read_text(errors="replace")
    trouble = re.search(r"(?im)^.*(\berror\b|aborted|timestep too small|segmentation).*$", text)
    if returncode or trouble:
        raise SimulationError(f"{stem}: {trouble[0].strip() if trouble else f'exit {returncode}'}")
    for name in outputs:
        if not (folder / name).is_file():
            raise SimulationError(f"{stem}: ngspice wrote no {name}")
    return text


def ngspice(corner, stem, text, outputs):
    """Run one deck in the corner's folder; every named output must be written."""
    folder = corner.folder
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / f"{stem}.sp").write_text(text)
    print(f"{stem}: ngspice started", flush=True)
    with open(folder / f"{stem}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{stem}.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    print(f"{stem}: ngspice ended after {usage.ru_utime + usage.ru_stime:.1f} CPU s", flush=True)
    return check_log(folder, stem, os.waitstatus_to_exitcode(status), outputs)


def ngspice_apart(corner, stem, text, outputs, files=(), trtol=None):
    """Run one deck in a folder of its own under the corner's folder, so that
    decks can run side by side; returns the folder and the run's CPU seconds."""
    folder = corner.folder / stem
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir()
    for name in (".spiceinit",) + tuple(files):
        if (corner.folder / name).is_file():
            shutil.copy(corner.folder / name, folder / name)

    # ngspice holds trtol at 1 in a deck with XSPICE devices unless xtrtol
    # is set before the deck is read
    if trtol is not None:
        with open(folder / ".spiceinit", "a") as init:
            init.write(f"set xtrtol={trtol}\n")
    (folder / f"{stem}.sp").write_text(text)
    print(f"{stem}: ngspice started", flush=True)
    with open(folder / f"{stem}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{stem}.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    print(f"{stem}: ngspice ended after {usage.ru_utime + usage.ru_stime:.1f} CPU s", flush=True)
    check_log(folder, stem, process.returncode, outputs)
    corner.cpu[stem] = usage.ru_utime + usage.ru_stime
    return folder


def measured_run(corner, stem, deck, files, measurement, *arguments, trtol=None):
    """One deck run apart and measured as soon as it ends; files holds the
    outputs it must write beside its own table and the inputs it reads."""
    outputs, inputs = files
    folder = ngspice_apart(corner, stem, deck, [f"{stem}.txt"] + outputs, inputs, trtol)
    return measurement(corner, folder, stem, *arguments)


def compile_logic(corner, image, top, sources, parameters):
    command = ["iverilog", "-g2012", "-s", top, "-o", image]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += [str(ROOT / source) for source in sources]
    done = subprocess.run(command, cwd=corner.folder, capture_output=True, text=True)
    if done.returncode:
        raise SimulationError(f"iverilog: {done.stderr.strip()}")


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------
def driven(node, level):
    """A static logic level on node from a source through 1 kOhm."""
    return f"v{node}_src {node}_src 0 {level}\nr{node}_src {node}_src {node} 1k\n"


def driven_pwl(node, points):
    """A logic step on node from a PWL source through 1 kOhm."""
    pairs = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
    return f"v{node}_src {node}_src 0 pwl({pairs})\nr{node}_src {node}_src {node} 1k\n"


def step_pwl(t_on, vdd):
    return [(0.0, 0.0), (t_on, 0.0), (t_on + EDGE, vdd)]


def reference_pwl(edges, vdd, t_stop):
    """Rising edges at the given times, high for half a period, 50 ps ramps."""
    points = [(0.0, 0.0)]
    for edge in edges:
        if edge - EDGE / 2 <= points[-1][0] or edge + T_REF / 2 > t_stop:
            continue
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd),
                   (edge + T_REF / 2 - EDGE / 2, vdd), (edge + T_REF / 2 + EDGE / 2, 0.0)]
    pairs = "\n".join(f"+ {time:.7e} {value:.4g}" for time, value in points)
    return f"vref_src ref_src 0 pwl(\n{pairs})\n"


def bias_block(nodeset):
    return f"""* bias, unused outputs into diode loads
xbias  vcc 0 en_bias vmid ib_vco ib_buf ib_div ib_cp ib_obuf bias
{nodeset}
"""


def bias_nodeset(corner):
    """Operating point of the bias alone, as a .nodeset for the loop decks.

    The full decks find no operating point without it at tt (gmin and source
    stepping fail), while the bias with diode loads alone converges.  The
    outputs are left out, because their loads differ in the loop decks.
    """
    outputs = ["ib_vco", "ib_buf", "ib_div", "ib_cp", "ib_obuf"]
    text = f"""loop bench: bias operating point
{corner.includes()}
vdd    vdd  0 {{vdd}}
vcc    vcc  0 {{vcc}}
xbias  vcc 0 en_bias vmid {" ".join(outputs)} bias
{driven("en_bias", "{vdd}")}{diode_loads(outputs)}
.control
set num_threads=1
op
print all > loop_bias_op.txt
.endc
.end
"""
    ngspice(corner, "loop_bias_op", text, ["loop_bias_op.txt"])
    values = []
    for line in (corner.folder / "loop_bias_op.txt").read_text().splitlines():
        found = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if found and (found[1].startswith("xbias.") or found[1] == "vmid"):
            values.append(f"v({found[1]})={float(found[2]):.6g}")
    if len(values) < 6:
        raise SimulationError("bias operating point printed no nodes")
    return ".nodeset " + " ".join(values)


def diode_loads(nodes):
    return "".join(f"xld_{node} {node} {node} 0 0 sg13_lv_nmos w=4u l=1u\n" for node in nodes)


def band_bits(band):
    return "".join(driven(f"b{bit}", "{vdd}" if band >> bit & 1 else 0) for bit in range(4))


def sel_bits(sel):
    return driven("sel1", "{vdd}" if sel[0] else 0) + driven("sel0", "{vdd}" if sel[1] else 0)


def logic_bridge():
    """Bridge into the logic with a band between its thresholds.

    A node inside the band reaches the logic as unknown, and loop_cosim keeps
    the last known level, so the logic sees one clean edge with hysteresis.
    """
    return (f".model logic_in adc_bridge in_low={{{BRIDGE_LOW}*vdd}} in_high={{{BRIDGE_HIGH}*vdd}} "
            f"rise_delay=1p fall_delay=1p\n")


# ----------------------------------------------------------------------------
# Oscillator fit and vtune load
# ----------------------------------------------------------------------------
# The settling run's oscillator follows this fit, and with the bias currents
# held by sources its lock figures moved past their tolerance, so the bias
# cell stays in these runs.
def band_frequency(corner, band, vtune, cache):
    if band not in cache:
        points, vmid = oscillator.run_band(corner.header, corner.netlist, corner.folder, band, (vtune,),
                                           held_bias=False)
        cache[band] = (points[0]["freq_hz"], vmid)
    return cache[band][0]


def fit_oscillator(corner):
    """Band nearest the target at vmid, and f(vtune) of that band."""
    cache = {}
    band_frequency(corner, 8, oscillator.VMID, cache)
    vmid = cache[8][1] if cache[8][1] is not None else oscillator.VMID
    if abs(vmid - oscillator.VMID) > 1e-3:
        cache.clear()

    # binary search, frequency falls as the band code rises
    low, high = 0, 15
    for _ in range(SEARCH_RUNS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if band_frequency(corner, middle, vmid, cache) > F_TARGET:
            low = middle
        else:
            high = middle
    candidates = {band: band_frequency(corner, band, vmid, cache) for band in (low, high)}
    band = min(candidates, key=lambda code: abs(candidates[code] - F_TARGET))

    points, _ = oscillator.run_band(corner.header, corner.netlist, corner.folder, band, VTUNES,
                                    held_bias=False)
    vtunes = np.array([point["vtune"] for point in points])
    freqs = np.array([point["freq_hz"] for point in points])
    coefficients = np.polyfit(vtunes, freqs, FIT_ORDER)
    residual = np.max(np.abs(np.polyval(coefficients, vtunes) - freqs))
    slope = np.polyval(np.polyder(coefficients), np.linspace(VTUNES[0], VTUNES[-1], 23))
    if np.any(slope <= 0):
        raise measure.MeasureError(f"fit of band {band} does not rise with vtune")
    with open(corner.folder / "loop_fit.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune_v", "freq_hz", "fit_hz"])
        for vtune, freq in zip(vtunes, freqs):
            writer.writerow([band, vtune, freq, np.polyval(coefficients, vtune)])
    return {"band": band, "vmid": vmid, "coefficients": coefficients, "residual": residual,
            "f_vmid": float(np.polyval(coefficients, vmid))}


def lock_vtune(fit):
    """vtune at which the fitted band gives the target."""
    shifted = np.array(fit["coefficients"], dtype=float)
    shifted[-1] -= F_TARGET
    roots = [root.real for root in np.roots(shifted) if abs(root.imag) < 1e-9]
    roots = [root for root in roots if 0.0 < root < 1.2]
    if not roots:
        raise measure.MeasureError("the fitted band cannot reach the target")
    return min(roots, key=lambda root: abs(root - fit["vmid"]))


def pump_setting(fit):
    """icp_sel whose Icp x Kvco at the lock vtune is nearest the filter's design value."""
    kvco = float(np.polyval(np.polyder(fit["coefficients"]), lock_vtune(fit)))
    wanted = LOOP_GAIN / kvco
    sel = min(ICP_SETTINGS, key=lambda code: abs(math.log(ICP_SETTINGS[code] / wanted)))
    return sel, kvco


def frequency_expression(fit, node="vtune"):
    terms = []
    order = len(fit["coefficients"]) - 1
    for power, coefficient in enumerate(fit["coefficients"]):
        exponent = order - power
        factor = "*".join([f"v({node})"] * exponent)
        terms.append(f"({coefficient:.10e})" + (f"*{factor}" if factor else ""))
    return " + ".join(terms)


def feed_resistor():
    """Geometry of the vco's vtune feed resistor, read from its cell."""
    text = (ROOT / "cells/vco.spice").read_text()
    found = re.search(r"(?m)^xrt\s+vtune\s+vt\s+\S+\s+(rppd\s[^$\n]*)", text)
    if not found:
        raise SimulationError("cells/vco.spice has no feed resistor xrt from vtune to vt")
    return found[1].strip()


def vtune_load(corner, band):
    """Capacitance behind the vco's feed resistor at each vtune (F), from an AC
    run of the vtune input with the oscillator at its operating point."""
    stem = "loop_vtune_load"
    table = corner.folder / f"{stem}.txt"
    table.unlink(missing_ok=True)
    steps = "\n".join(
        f"alter vsrc dc={vtune}\nac lin 1 {LOAD_FREQ:g} {LOAD_FREQ:g}\n"
        f"let zin = 1/(-i(vsrc))\nlet cin = -1/(2*pi*{LOAD_FREQ:g}*imag(zin))\nlet rin = real(zin)\n"
        f"echo {vtune} $&cin $&rin >> {stem}.txt"
        for vtune in VTUNES)
    text = f"""loop bench: vtune load of the oscillator, band {band}
{corner.includes()}

* supplies
vdd    vdd  0 {{vdd}}
vcc    vcc  0 {{vcc}}

{bias_block(corner.bias_set)}{driven("en_bias", "{vdd}")}{diode_loads(["ib_buf", "ib_div", "ib_cp", "ib_obuf"])}
* band
{band_bits(band)}
* vtune input at its operating point
vsrc   vtune 0 dc 0.6 ac 1
xvco   tp tn vtune b0 b1 b2 b3 ib_vco 0 vcc vdd 0 vco
xcoil  tp tn vcc coil

.control
set num_threads=1
{steps}
.endc
.end
"""
    ngspice(corner, stem, text, [table.name])
    rows = []
    for line in table.read_text().splitlines():
        try:
            vtune, c_f, r_ohm = (float(field) for field in line.split())
        except ValueError:
            raise measure.MeasureError(f"{table}: not 'vtune c r': {line!r}") from None
        rows.append((vtune, c_f, r_ohm))
    if [row[0] for row in rows] != list(VTUNES) or not all(0.1e-12 < row[1] < 10e-12 for row in rows):
        raise measure.MeasureError(f"{table}: vtune load outside 0.1 to 10 pF or points missing: {rows}")
    coefficients = np.polyfit([row[0] for row in rows], [row[1] for row in rows], 2)
    return {"points": rows, "coefficients": coefficients}


def load_lines(load, vctrl, node="vtune"):
    """The vco's vtune input in a deck without the oscillator: its feed resistor
    and the measured capacitance behind it at vctrl.

    A capacitance that follows the voltage (c = expression) stopped a detector
    and pump run at tt with "timestep too small" where a fixed one ran through,
    and vctrl moves only tens of mV in these runs.
    """
    c_f = float(np.polyval(load["coefficients"], vctrl))
    return (f"* vco vtune input: feed resistor and the capacitance behind it at {vctrl:.3f} V (AC run)\n"
            f"xrload {node} {node}_load 0 {feed_resistor()}\n"
            f"cload_vt {node}_load 0 {c_f:.4e}\n")


def filter_table(corner, vctrl):
    """Transfer from pump current to the varactor node (V/A), AC run of the
    filter cell with the vco's vtune input as the settling run carries it."""
    stem = "loop_filter_ac"
    text = f"""loop bench: filter to the varactor node
{corner.includes()}

* pump current into the filter, held at vctrl through 1 TOhm
iac    0 vcp dc 0 ac 1
rdc    vcp vdc 1e12
vdc    vdc 0 {vctrl:.6f}
xlpf   vcp vtune 0 lpf
xwt    vtune 0 cparasitic c=20f
{load_lines(corner.load, vctrl)}
.control
set num_threads=1
set wr_singlescale
ac dec 10 1k 1g
wrdata {stem}.txt real(v(vtune_load)) imag(v(vtune_load))
.endc
.end
"""
    ngspice(corner, stem, text, [f"{stem}.txt"])
    data = np.loadtxt(corner.folder / f"{stem}.txt", ndmin=2)
    if data.shape[1] != 3:
        raise measure.MeasureError(f"{stem}.txt: {data.shape[1]} columns, 3 expected")
    return loop_filter.TableTransfer(data)


# ----------------------------------------------------------------------------
# Decks with every block on transistors
# ----------------------------------------------------------------------------
def transistor_deck(corner, fit, sel, vctrl, stem, ref_edges, t_on, t_stop, nodeset=None, pump=True):
    """Every block on transistors, the modulator through d_cosim; the detector
    is held off, or enabled at t_on, and the pump is on from the start or off."""
    step = 1 / (STEPS_CYCLE * F_TARGET)
    enable = driven("en_pfd", 0) if t_on is None else driven_pwl("en_pfd", step_pwl(t_on, corner.vdd))
    reference = reference_pwl(ref_edges, corner.vdd, t_stop + T_REF) if len(ref_edges) else "vref_src ref_src 0 0\n"
    count_bits = " ".join(f"dq{bit}" for bit in range(19, -1, -1))
    return f"""loop bench: every block on transistors, {stem}
{corner.includes(("mmd",))}
.option method=trap

* supplies
vdd    vdd  0 {{vdd}}
vcc    vcc  0 {{vcc}}
vdrv   vdrv 0 {{vdd}}

{bias_block(corner.loop_set if nodeset is None else nodeset)}{driven("en_bias", "{vdd}")}
* controls
{driven("en", "{vdd}" if pump else 0)}{enable}{sel_bits(sel)}{driven("preset", 0)}{band_bits(fit['band'])}{driven_pwl("rst_n", step_pwl(1e-9, corner.vdd))}
* reference through kit inverters
{reference}xref_a ref_n ref_src vdrv 0 sg13g2_inv_1
xref_b ref ref_n vdrv 0 sg13g2_inv_1

* detector, pump and filter
xpfd   ref div up upb dn dnb en_pfd vdd 0 pfd
xcp    up upb dn dnb pout en sel0 sel1 preset vmid ib_cp vdd 0 cpump
vsense pout vcp 0
xlpf   vcp vtune 0 lpf

* oscillator, coil, buffer, divider and output
xvco   tp tn vtune b0 b1 b2 b3 ib_vco 0 vcc vdd 0 vco
xcoil  tp tn vcc coil
xbuf   tp tn op on ib_buf vcc 0 vco_buf
xmmd   op on p0 p1 p2 p3 div ib_div vcc vdd 0 mmd
xobuf  op on clk_out en_bias ib_obuf vcc vdd 0 obuf
cload  clk_out 0 {LOAD_OUT}

* modulator, program bits through kit buffers
amash_in  [rst_n div] [drst ddiv] logic_in
amash     [drst ddiv] [dp3 dp2 dp1 dp0 {count_bits}] mash
amash_out [dp3 dp2 dp1 dp0] [p3_d p2_d p1_d p0_d] logic_out
{logic_bridge()}.model mash      d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay={COSIM_DELAY:.4g}
.model logic_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p
{"".join(f"xp{bit}_a p{bit}_n p{bit}_d vdrv 0 sg13g2_inv_1{chr(10)}xp{bit}_b p{bit} p{bit}_n vdrv 0 sg13g2_inv_1{chr(10)}" for bit in range(4))}
.ic v(tp)={{vcc-0.02}} v(vcp)={vctrl:.6f} v(vtune)={vctrl:.6f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(div) v(op) v(on) v(xmmd.dvp) v(xmmd.dvn) v(vtune) i(vsense) i(vdd) i(vcc)
tran {step:.4g} {t_stop:.4g} 0 {step:.4g}
wrdata {stem}.txt v(ref) v(div) v(op) v(on) v(xmmd.dvp) v(xmmd.dvn) v(vtune) i(vsense) i(vdd) i(vcc)
.endc
.end
"""


def loop_nodeset(corner, fit, sel, vctrl):
    """Operating point of the whole deck with a diode load in place of the
    pump and sources at vctrl in place of the detector and filter, as a .nodeset.

    The whole deck finds no operating point from the bias .nodeset alone
    (gmin and source stepping fail, tt); this reduced one converges and leads
    the whole deck to its own by gmin stepping.
    """
    text = transistor_deck(corner, fit, sel, vctrl, "loop_op", [], None, 1e-9, corner.bias_set)
    text, removed = re.subn(r"(?m)^(xpfd|xcp|vsense|xlpf) .*$", "", text)
    if removed != 4:
        raise SimulationError("transistor deck without detector, pump or filter line")
    reduced = (f"xld_ib_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=1u\n"
               f"vtune_op vtune 0 {vctrl:.6f}\nvcp_op vcp 0 {vctrl:.6f}\n")
    text = text[:text.index(".control")].replace("* detector, pump and filter\n", reduced)
    text += ".control\nset num_threads=1\nop\nprint all > loop_op.txt\n.endc\n.end\n"
    ngspice(corner, "loop_op", text, ["loop_op.txt"])
    values = []
    for line in (corner.folder / "loop_op.txt").read_text().splitlines():
        found = re.match(r"\s*([^\s#()]+)\s*=\s*(\S+)\s*$", line)
        if found and found[1] not in ("vtune", "vcp"):
            values.append(f"v({found[1]})={float(found[2]):.6g}")
    if len(values) < 100:
        raise SimulationError(f"whole-deck operating point printed {len(values)} nodes")
    return ".nodeset " + " ".join(values)


def transistor_waves(folder, stem, vdd):
    """Waveforms, divider and oscillator edges and commanded ratios of one run."""
    waves = measure.read_wrdata(folder / f"{stem}.txt")
    time = waves["time"]
    div = measure.edge_times(time, waves["v(div)"], vdd / 2)
    clock = measure.edge_times(time, waves["v(op)"] - waves["v(on)"], 0.0)
    word_times, words = measure.read_words(folder / "mash_words.txt")
    ratios = measure.ratios_for_edges(div, word_times, words, LATENCY)
    return {"waves": waves, "div": div, "clock": clock, "ratios": ratios,
            "word_times": word_times, "words": words}


# ----------------------------------------------------------------------------
# Divider run: every block on transistors, detector off
# ----------------------------------------------------------------------------
def divider_run(corner, fit, sel, vctrl):
    """Clock-to-output delay of the divider, its counts and where its edges
    fall, with the detector and the pump off.

    The run lasts the start-up, the reset count and DIVIDER_CYCLES modulator
    cycles at the commanded ratio, from the oscillator's frequency at vctrl.
    The pump is off so that vctrl holds: with its bleed alone, vtune fell by
    70 mV in 38 ns (tt), and divider edges predicted from the frequency at the
    end came up to 0.3 ns late in the sign runs.
    """
    f_osc = float(np.polyval(fit["coefficients"], vctrl))
    t_stop = START_UP + (RESET_CYCLES * RESET_RATIO + (DIVIDER_CYCLES + 1) * (NINT + 1)) / f_osc
    stem = "loop_divider"
    folder = ngspice_apart(corner, stem, transistor_deck(corner, fit, sel, vctrl, stem, [], None, t_stop, pump=False),
                           [f"{stem}.txt", "mash_words.txt"], ["loop_cosim.vvp"], WHOLE_TRTOL)
    run = transistor_waves(folder, stem, corner.vdd)
    div, clock, ratios = run["div"], run["clock"], run["ratios"]

    # every cycle from the first commanded one counts its ratio
    first = measure.commanded_cycles(div, ratios, RESET_CYCLES - 1 + DIVIDER_CYCLES, t_stop)
    last = np.searchsorted(clock, div[first:]) - 1
    if np.any(last < 0):
        raise measure.MeasureError("no clock edge before a divider edge")
    delays = div[first:] - clock[last]
    delay = float(np.mean(delays))

    # the whole path, through the first cell's stretched output
    waves = run["waves"]
    stretched = measure.edge_times(waves["time"], waves["v(xmmd.dvp)"] - waves["v(xmmd.dvn)"], 0.0)
    run["chain_delay"] = float(np.mean(measure.chain_delay(clock, stretched, div[first:])))
    run["count_errors"] = measure.count_errors(clock, div[first:], ratios[first:],
                                               shift=delay - 0.5 / F_TARGET)
    run["cycles_counted"] = div.size - first - 1
    run["counts"] = np.diff(np.searchsorted(clock, np.concatenate(([0.0], div)) - delay + 0.5 / F_TARGET))
    run["delay"] = delay
    run["delay_spread"] = float(np.max(delays) - np.min(delays))
    run["t_stop"] = t_stop
    return run


def predicted_edges(run, plan):
    """Divider edges of a run that starts as the divider run did: measured up to
    its end and then extended by the modulator's words (`plan`, from its first
    logged word) at the oscillator's frequency over the run's last FIT_SPAN."""
    div, clock = run["div"], run["clock"]
    clocked = measure.ratios_for_edges(div, run["word_times"], run["words"], latency=0)
    logged = np.nonzero(clocked >= 0)[0]
    if logged.size < 2 or not np.array_equal(clocked[logged], plan[:logged.size]):
        raise measure.MeasureError("the modulator words differ from the model's")
    recent = clock[clock >= clock[-1] - FIT_SPAN]
    if recent.size < 20:
        raise measure.MeasureError("too few oscillator edges to predict the divider")
    f_osc = (recent.size - 1) / (recent[-1] - recent[0])
    edges = list(div[logged[0]:])
    while len(edges) < plan.size:
        cycle = len(edges) - 1
        edges.append(edges[-1] + plan[cycle - LATENCY] / f_osc)
    return np.array(edges), f_osc


# ----------------------------------------------------------------------------
# Ten-cycle runs: every block on transistors, started in lock
# ----------------------------------------------------------------------------
def reference_delay(corner):
    """Delay of the reference source's edge through the two kit inverters
    into the detector's input (s), from a short run of that path alone."""
    stem = "loop_reference_delay"
    edges = 2e-9 + T_REF * np.arange(3)
    t_stop = edges[-1] + T_REF
    text = f"""loop bench: reference path into the detector
{corner.includes()}
.option method=trap

* supplies
vdd    vdd  0 {{vdd}}
vdrv   vdrv 0 {{vdd}}

* reference through kit inverters
{reference_pwl(edges, corner.vdd, t_stop)}xref_a ref_n ref_src vdrv 0 sg13g2_inv_1
xref_b ref ref_n vdrv 0 sg13g2_inv_1

* detector held off as the load
{driven("en_pfd", 0)}{driven("div", 0)}xpfd   ref div up upb dn dnb en_pfd vdd 0 pfd

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_src) v(ref)
tran 1p {t_stop:.4g} 0 1p
wrdata {stem}.txt v(ref_src) v(ref)
.endc
.end
"""
    ngspice(corner, stem, text, [f"{stem}.txt"])
    return reference_delay_result(corner.folder / f"{stem}.txt", edges, corner.vdd)


def reference_delay_result(path, edges, vdd):
    """Mean delay (s) from each source edge to the reference edge it makes."""
    waves = measure.read_wrdata(path)
    if "v(ref_src)" not in waves or "v(ref)" not in waves:
        raise measure.MeasureError(f"{path}: v(ref_src) or v(ref) missing")
    source = measure.edge_times(waves["time"], waves["v(ref_src)"], vdd / 2)
    ref = measure.edge_times(waves["time"], waves["v(ref)"], vdd / 2)
    if source.size != edges.size or ref.size != edges.size:
        raise measure.MeasureError(f"{path}: {source.size} source and {ref.size} reference edges, "
                                   f"{edges.size} each expected")
    delay = ref - source
    if not np.all((delay > 0) & (delay < 0.5e-9)):
        raise measure.MeasureError(f"{path}: reference delays {delay * 1e12} ps outside 0 to 500 ps")
    return float(np.mean(delay))


def lock_plan(edges, lead, offset, inverters):
    """Reference edges lead + offset ahead of the predicted divider edges, from
    the first after FIRST_COMPARED, over the reset cycles left and
    LOCKED_CYCLES cycles at the modulator's ratios. The charge, the change of
    vctrl and the power are taken over the last LOCKED_CYCLES cycles, from
    CHARGE_LEAD ahead of one reference edge to as far ahead of the closing one.

    The window follows the reference edges, not whole periods of T_REF, because
    the reset cycle before it is 5.4 ns long: a window of ten periods from 4 ns
    ahead of the edge after it began inside that cycle's pump pulse at +400 ps
    (tt)."""
    values = np.concatenate((np.asarray(edges, dtype=float), [lead, offset, inverters]))
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("predicted edge, lead, offset or reference delay is not finite")
    if not 0 < lead + offset < T_REF / 2:
        raise measure.MeasureError(f"reference lead {(lead + offset) * 1e9:.3f} ns outside the detector's range")
    anchor = max(1, int(np.searchsorted(edges, FIRST_COMPARED)))
    cycles = LOCKED_CYCLES + max(0, RESET_CYCLES - anchor)
    if anchor + cycles >= len(edges):
        raise measure.MeasureError("the modulator plan is too short for the ten-cycle run")
    div = np.asarray(edges[anchor:anchor + cycles + 1], dtype=float)
    ref = div - (lead + offset) - inverters
    return {"ref_src": ref, "div": div, "lead": lead + offset, "offset": offset, "cycles": cycles,
            "t_on": 0.5 * (edges[anchor - 1] + ref[0]), "start": ref[-LOCKED_CYCLES - 1] + inverters - CHARGE_LEAD,
            "stop": ref[-1] + inverters - CHARGE_LEAD, "t_stop": div[-1] + LOCK_TAIL}


def lock_result(corner, folder, stem, plan, edges, delay):
    """Count of every commanded divider cycle, and over the plan's window the
    net charge into the filter, the change of vctrl, the lead reached and the
    power, with the largest distance of a divider edge from its prediction."""
    run = transistor_waves(folder, stem, corner.vdd)
    waves, div, clock, ratios = run["waves"], run["div"], run["clock"], run["ratios"]
    time = waves["time"]
    ref = measure.edge_times(time, waves["v(ref)"], corner.vdd / 2)
    first = measure.commanded_cycles(div, ratios, plan["cycles"], time[-1])
    _, led = measure.led_cycles(ref, div, plan["lead"], LEAD_TOLERANCE)
    if led < plan["cycles"]:
        raise measure.MeasureError(f"{stem}: {led} divider cycles led by the reference at "
                                   f"{plan['lead'] * 1e9:.3f} ns, {plan['cycles']} needed")

    # prediction over every compared edge
    edges = np.asarray(edges, dtype=float)
    inside = div[(div >= plan["t_on"]) & (div <= plan["div"][-1] + LEAD_TOLERANCE)]
    if inside.size == 0:
        raise measure.MeasureError(f"{stem}: no divider edge after the detector turns on")
    nearest = np.argmin(np.abs(edges[None, :] - inside[:, None]), axis=1)

    start, stop = plan["start"], plan["stop"]
    supplies = [(corner.vdd, -waves["i(vdd)"]), (corner.vcc, -waves["i(vcc)"])]
    vctrl = np.interp([start, stop], time, waves["v(vtune)"])
    return {"count_errors": measure.count_errors(clock, div[first:], ratios[first:], shift=delay - 0.5 / F_TARGET),
            "cycles_counted": div.size - first - 1,
            "prediction": float(np.max(np.abs(inside - edges[nearest]))),
            "charge": measure.net_charge(time, waves["i(vsense)"], start, stop),
            "change": float(vctrl[1] - vctrl[0]),
            "lead": measure.mean_lead(ref, div, start + CHARGE_LEAD - 1e-9, stop),
            "power": measure.power_mw(time, supplies, start, (stop - start) / LOCKED_CYCLES, LOCKED_CYCLES),
            "offset": plan["offset"]}


def settle_and_lock(corner, fit, sel, divider, edges, inverters, offsets):
    """Settling run, then one ten-cycle run from its lock for each offset, side
    by side; returns the settled figures and the ten-cycle results by name."""
    folder = ngspice_apart(corner, "loop_settle", settling_deck(corner, fit, sel, divider["delay"]),
                           ["loop_settle.txt", "mash_words.txt"], ["loop_cosim.vvp"])
    settled = settling_result(corner, folder)
    runs = {}
    with ThreadPoolExecutor(max_workers=len(offsets)) as pool:
        for offset in offsets:
            name = "plus" if offset > 0 else "minus"
            stem = f"loop_lock_{name}"
            plan = lock_plan(edges, settled["lead"], offset, inverters)
            deck = transistor_deck(corner, fit, sel, settled["vctrl"], stem, plan["ref_src"], plan["t_on"],
                                   plan["t_stop"])
            runs[name] = pool.submit(measured_run, corner, stem, deck, (["mash_words.txt"], ["loop_cosim.vvp"]),
                                     lock_result, plan, edges, divider["delay"], trtol=WHOLE_TRTOL)
        results = {name: future.result() for name, future in runs.items()}
    return settled, results


# ----------------------------------------------------------------------------
# Settling run: phase-domain oscillator and divider, the rest on transistors
# ----------------------------------------------------------------------------
def settling_words():
    """Commanded ratios of the settling run's cycles from the first compared
    divider edge on, from the modulator model."""
    count = int(SETTLE_STOP / T_REF) + RESET_CYCLES + 2
    return mash.register_words(NINT, FRAC, count)[RESET_CYCLES - 1:]


def settling_timing():
    """First compared divider edge and the detector's enable of the settling run.

    The modulator's first words after reset are NINT, so in lock the divider
    edges lie behind a uniform train by the words' mean quantization over the
    lock window (2.28 oscillator cycles). The first compared edge moves by that
    much, so that the oscillator starts PHASE_ERROR behind its phase in lock.
    """
    compared = FIRST_REF + RESET_CYCLES * T_REF + LEAD + PHASE_ERROR
    cycles = np.concatenate(([0], np.cumsum(settling_words())))
    k = np.arange(cycles.size)
    quantization = (cycles - k * F_TARGET / F_REF) / F_TARGET
    locked = (compared + k * T_REF >= LOCK_WINDOW[0]) & (compared + k * T_REF <= LOCK_WINDOW[1])
    compared -= float(np.mean(quantization[locked]))
    return {"compared": compared, "t_enable": compared - RESET_RATIO / F_TARGET + 1e-9}


def settling_deck(corner, fit, sel, delay):
    # The first divider cycles count the reset ratio, so the detector is enabled
    # after them and first compares the reference and divider edges that follow.
    vpreset = lock_vtune(fit)
    timing = settling_timing()
    first_div = timing["compared"] - RESET_CYCLES * RESET_RATIO / F_TARGET
    theta0 = F_TARGET * (delay - first_div)
    t_enable = timing["t_enable"]
    edges = FIRST_REF + T_REF * np.arange(int(SETTLE_STOP / T_REF) + 1)
    count_bits = [f"dq{bit}" for bit in range(19, -1, -1)]
    count_nodes = [f"q{bit}" for bit in range(19, -1, -1)]
    count_sum = " + ".join(f"{2 ** bit}*v(q{bit})" for bit in range(20))
    return f"""loop bench: settling run, phase-domain oscillator and divider
{corner.includes()}
.option method=trap

* supplies
vdd    vdd  0 {{vdd}}
vcc    vcc  0 {{vcc}}
vdrv   vdrv 0 {{vdd}}

{bias_block(corner.bias_set)}{driven("en_bias", "{vdd}")}{diode_loads(["ib_vco", "ib_buf", "ib_div", "ib_obuf"])}
* controls
{driven("en", "{vdd}")}{driven_pwl("en_pfd", step_pwl(t_enable, corner.vdd))}{sel_bits(sel)}{driven("preset", 0)}{driven_pwl("rst_n", step_pwl(0.5e-9, corner.vdd))}
* reference through kit inverters
{reference_pwl(edges, corner.vdd, SETTLE_STOP)}xref_a ref_n ref_src vdrv 0 sg13g2_inv_1
xref_b ref ref_n vdrv 0 sg13g2_inv_1

* detector, pump and filter
xpfd   ref div up upb dn dnb en_pfd vdd 0 pfd
xcp    up upb dn dnb pout en sel0 sel1 preset vmid ib_cp vdd 0 cpump
vsense pout vcp 0
xlpf   vcp vtune 0 lpf
xwt    vtune 0 cparasitic c=20f
{load_lines(corner.load, vpreset)}
* oscillator phase in cycles from the varactor node, band {fit['band']} fitted at this corner
bfreq  0 theta i = 1e-9*({frequency_expression(fit, 'vtune_load')})
ctheta theta 0 1e-9

* modulator and divider count
amash_in  [rst_n div] [drst ddiv] logic_in
acosim    [drst ddiv] [dp3 dp2 dp1 dp0 {" ".join(count_bits)}] cosim
acount    [{" ".join(count_bits)}] [{" ".join(count_nodes)}] count_out
{logic_bridge()}.model cosim     d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay={COSIM_DELAY:.4g}
.model count_out dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
bcount count 0 v = {count_sum}

* divider edge {delay * 1e12:.1f} ps after the threshold crossing, through a kit inverter
* The comparator turns over half an oscillator cycle and drives a capacitor
* with a limited current, so both edges ramp at 10 V/ns whatever the step of
* the count. Turning over a tenth of a cycle stopped the fast corner at 1.05 us.
bcmp   cmp_src 0 v = 0.5*vdd*(1 - tanh((v(theta) - {F_TARGET * delay:.6f} - v(count))/{EDGE_WIDTH}))
bslew  0 cmp i = {SLEW_CURRENT:.3g}*tanh((v(cmp_src) - v(cmp))/0.1)
ccmp   cmp 0 10f
xdiv   div cmp vdd 0 sg13g2_inv_1

.ic v(theta)={theta0:.6f} v(vcp)={vpreset:.6f} v(vtune)={vpreset:.6f} v(vtune_load)={vpreset:.6f} v(cmp)={{vdd}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(div) v(vtune) v(vcp) i(vsense)
tran 20p {SETTLE_STOP:.4g} 0 {SETTLE_MAX_STEP:.4g}
wrdata loop_settle.txt v(ref) v(div) v(vtune) v(vcp) i(vsense)
.endc
.end
"""


def settling_result(corner, folder):
    shutil.copy(folder / "mash_words.txt", corner.folder / "loop_settle_words.txt")
    waves = measure.read_wrdata(folder / "loop_settle.txt")
    time = waves["time"]
    threshold = corner.vdd / 2
    ref = measure.edge_times(time, waves["v(ref)"], threshold)
    div = measure.edge_times(time, waves["v(div)"], threshold)
    word_times, words = measure.read_words(folder / "mash_words.txt")
    ratios = measure.ratios_for_edges(div, word_times, words, LATENCY)

    # the start holds only with the words it was placed by
    first = int(np.searchsorted(div, settling_timing()["t_enable"]))
    compared = ratios[first:-1]
    planned = settling_words()[:compared.size]
    if compared.size < 8 or not np.array_equal(compared, planned):
        raise measure.MeasureError("the settling run's words from the first comparison differ from the model's")

    error_ppm = measure.frequency_error_ppm(ref, div, ratios, F_TARGET, F_REF, *LOCK_WINDOW)
    lead = measure.mean_lead(ref, div, *LOCK_WINDOW)
    locked = (time >= LOCK_WINDOW[0]) & (time <= LOCK_WINDOW[1])
    vctrl = float(np.mean(waves["v(vtune)"][locked]))

    # corrected detector error from the first comparison, less its settled level
    ref_times, error = measure.detector_error(ref, div, ratios, F_TARGET, F_REF, div[first], LOCK_WINDOW[1])
    tail, _, level = measure.tail_fit(ref_times, error, ref_times[0] + TAIL_FROM)
    error = error - level
    settle = measure.settle_time(ref_times, error, LOCK_WINDOW[1], SETTLE_BAND, SETTLE_AVERAGE)
    with open(corner.folder / "loop_settle.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_us", "vctrl_v", "error_ps"])
        for when, vtune, value in zip(ref_times, np.interp(ref_times, time, waves["v(vtune)"]), error):
            writer.writerow([f"{when * 1e6:.6f}", f"{vtune:.6f}", f"{value * 1e12:.3f}"])
    return {"freq_error_ppm": error_ppm, "settle_us": (settle - ref_times[0]) * 1e6, "lead": lead,
            "vctrl": vctrl, "times": ref_times, "error": error, "start": float(error[0]), "tail": tail}


# ----------------------------------------------------------------------------
# Model against the settling run
# ----------------------------------------------------------------------------
def model_error_pct(settled, params):
    """Largest difference between the settling run's corrected detector error
    and the model's response to its measured start, from the first comparison
    to the end of the lock window, as a share of the start.

    The quantization of the divider is taken out by the correction and is not
    replayed: replaying it through T(f) raised the spread of a 100 ps step's
    comparison before the step from 3.8 to 6.1 ps at tt.
    """
    times = np.asarray(settled["times"], dtype=float)
    error = np.asarray(settled["error"], dtype=float)
    start = float(settled["start"])
    if times.shape != error.shape or times.size < 8:
        raise measure.MeasureError("too few divider edges after the start to compare")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(times)) and math.isfinite(start)):
        raise measure.MeasureError("detector error or start is not finite")
    if abs(start) < 1e-12 or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("no start to compare, or times that do not increase")
    response = loop_model.step_response(params, times - times[0], start)
    return float(np.max(np.abs(error - response)) / abs(start) * 100)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    figures.clear()


def pump_gain(results, lock_lead):
    """Incremental pump gain (A) from the charges and leads of the ten-cycle
    runs, or from one run against zero charge at the lead in lock."""
    points = sorted((result["lead"], result["charge"]) for result in results)
    if len(points) == 1:
        points = sorted(points + [(lock_lead, 0.0)])
    (lead_low, charge_low), (lead_high, charge_high) = points[0], points[-1]
    return measure.incremental_gain(charge_high, charge_low, lead_high, lead_low, LOCKED_CYCLES)


def main(both=False):
    started = time.monotonic()
    corner = Corner()
    figures = {}

    # oscillator fit, its vtune load, operating points
    corner.bias_set = bias_nodeset(corner)
    fit = fit_oscillator(corner)
    sel, kvco = pump_setting(fit)
    vpreset = lock_vtune(fit)
    corner.load = vtune_load(corner, fit["band"])
    transfer = filter_table(corner, vpreset)
    compile_logic(corner, "loop_cosim.vvp", "loop_cosim", LOGIC_SOURCES, MASH_WORD)
    corner.loop_set = loop_nodeset(corner, fit, sel, vpreset)
    inverters = reference_delay(corner)
    loads = ", ".join(f"{vtune:.2f} V {c_f * 1e12:.2f} pF" for vtune, c_f, _ in corner.load["points"])
    print(f"note: band {fit['band']} gives {fit['f_vmid'] / 1e9:.4f} GHz at vmid {fit['vmid']:.3f} V, "
          f"fit residual {fit['residual'] / 1e6:.2f} MHz, Kvco {kvco / 1e6:.0f} MHz/V, "
          f"icp_sel {sel[0]}{sel[1]}, vctrl preset {vpreset:.4f} V; vtune load {loads}; "
          f"reference path {inverters * 1e12:.1f} ps", flush=True)

    # divider on the whole deck, detector off
    divider = divider_run(corner, fit, sel, vpreset)
    print(f"note: divider delay {divider['chain_delay'] * 1e12:.0f} ps from the clock edge that sets it, "
          f"its edge {divider['delay'] * 1e12:.0f} ps after the last clock edge (spread "
          f"{divider['delay_spread'] * 1e12:.1f} ps), {divider['count_errors']} of "
          f"{divider['cycles_counted']} cycles off their ratio in {divider['t_stop'] * 1e9:.1f} ns; "
          f"clocks a cycle from the start {' '.join(str(count) for count in divider['counts'])}, "
          f"ratios {' '.join(str(ratio) for ratio in divider['ratios'])}", flush=True)
    plan = mash.register_words(NINT, FRAC, int(divider["t_stop"] / T_REF) + RESET_CYCLES + LOCKED_CYCLES + 8)
    edges, f_osc = predicted_edges(divider, plan)

    # The ten-cycle runs start from the settling run's lock, so they wait for
    # it. CI makes the +400 ps run alone, because the -400 ps run would take
    # the whole run's cost past its baseline; --both adds it.
    offsets = LOCK_OFFSETS if both else LOCK_OFFSETS[:1]
    settled, results = settle_and_lock(corner, fit, sel, divider, edges, inverters, offsets)

    figures["freq_error_ppm"] = abs(settled["freq_error_ppm"])
    figures["start_ps"] = settled["start"] * 1e12
    figures["tail_us"] = settled["tail"] * 1e6
    figures["window_tails"] = (LOCK_WINDOW[0] - settled["times"][0]) / settled["tail"]
    figures["settle_us"] = settled["settle_us"]
    figures["locked_offset_ns"] = settled["lead"] * 1e9
    figures["vctrl_locked_v"] = settled["vctrl"]
    figures["band"] = fit["band"]

    # model with the pump's incremental gain from the ten-cycle runs
    gain = pump_gain(results.values(), settled["lead"])
    if gain > 0:
        params = loop_model.LoopParams(icp_a=gain,
                                       kvco_hz_v=float(np.polyval(np.polyder(fit["coefficients"]), settled["vctrl"])),
                                       n=NINT + FRAC / MODULUS, z=transfer)
        figures["model_error_pct"] = model_error_pct(settled, params)
    else:
        print(f"note: no model comparison, the pump's incremental gain is {gain * 1e6:.1f} uA", flush=True)
    show(figures)

    reached = ", ".join(f"{result['offset'] * 1e12:+.0f} ps reached {result['lead'] * 1e9:.3f} ns with "
                        f"{result['charge'] * 1e15:+.1f} fC and vctrl {result['change'] * 1e3:+.2f} mV, "
                        f"{result['power']:.3f} mW" for result in results.values())
    print(f"note: ten-cycle runs on every block on transistors from vctrl {settled['vctrl']:.4f} V, reference "
          f"{' and '.join(f'{offset * 1e12:+.0f} ps' for offset in offsets)} from the lead in lock "
          f"{settled['lead'] * 1e9:.3f} ns: {reached}; charge, vctrl and power over the last {LOCKED_CYCLES} "
          f"reference periods; divider edges within "
          f"{max(result['prediction'] for result in results.values()) * 1e12:.1f} ps of the prediction at "
          f"{f_osc / 1e9:.5f} GHz", flush=True)
    for name, result in results.items():
        figures[f"charge_{name}_fc"] = result["charge"] * 1e15
    figures["correction_sign"] = measure.correction_sign([(result["offset"], result["charge"], result["change"])
                                                          for result in results.values()])
    figures["incremental_gain_ua"] = gain * 1e6
    figures["count_errors"] = divider["count_errors"] + sum(result["count_errors"] for result in results.values())
    figures["cycles_counted"] = divider["cycles_counted"] + sum(result["cycles_counted"]
                                                                for result in results.values())
    figures["power_mw"] = measure.worst([result["power"] for result in results.values()])
    for stem in ("loop_divider", "loop_settle", "loop_lock_plus", "loop_lock_minus"):
        if stem in corner.cpu:
            figures[f"cpu_{stem[5:]}_s"] = corner.cpu[stem]
    figures["cpu_s"] = children_cpu()
    figures["wall_s"] = time.monotonic() - started
    show(figures)


if __name__ == "__main__":
    # A corner that --corners leaves out fails its rows. The settling run takes
    # more than half of the bench's CPU and the ten-cycle run most of the rest
    # (851 and 250 of 1456 CPU s at tt, with 243 more for the -400 ps run).
    ci_corners.leave_unless_named(sys.argv[1:], "loop", "loop-corners")
    try:
        main(both="--both" in sys.argv[1:])
    except (SimulationError, measure.MeasureError, oscillator.MeasureError,
            oscillator.SimulationError, KeyError, OSError, ValueError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
