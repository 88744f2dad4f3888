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

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.append(str(BENCHES))
import loop_measure as measure  # noqa: E402
import vco as oscillator        # noqa: E402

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

MASH_SOURCES   = ["tb/mash_cosim.sv", "rtl/hk_mash.sv", "rtl/hk_efm.sv"]
MASH_WORD      = {"NInt": NINT, "Frac": FRAC, "Mode": 0, "LogWords": 1}

STEPS_CYCLE    = 50
EDGE           = 50e-12                # rise and fall of the bench sources
COSIM_DELAY    = 300e-12               # clock to output of the modulator flip-flops

DELAY_STOP     = 22e-9                 # divider delay run
DELAY_START    = 10e-9

FIRST_REF      = 2e-9                  # settling run
LEAD           = 1e-9                  # reference lead that the bleed sets in lock
PHASE_ERROR    = 1e-9                  # divider later than in lock at the first comparison
RESET_RATIO    = 16                    # ratio of the divider cycles before the first word
RESET_CYCLES   = 2
LATENCY        = 1                     # cycles from a word's div edge to the cycle it sets
LOCK_WINDOW    = (2.5e-6, 4e-6)
STEP_TIME      = 4e-6
STEP           = 100e-12
SETTLE_STOP    = 5.5e-6
SETTLE_MAX_STEP = 200e-12                # 500 ps stopped on a divider edge, timestep too small
SETTLE_BAND    = 20e-12
SETTLE_AVERAGE = 16                    # divider cycles averaged for the settling time

TEN_CYCLES     = 10                    # ten-cycle runs
OFFSET         = 100e-12
TEN_START      = 24e-9                 # first divider edge of the window after this
ENABLE_LEAD    = 5e-9                  # pump and detector enabled this long before the window
CHARGE_LEAD    = 4e-9
LOAD_OUT       = "50f"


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
        self.nodeset = ""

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


def ngspice(corner, stem, text, outputs):
    """Run one deck in the corner's folder; every named output must be written."""
    folder = corner.folder
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / f"{stem}.sp").write_text(text)
    with open(folder / f"{stem}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{stem}.log").read_text(errors="replace")
    trouble = re.search(r"(?im)^.*(\berror\b|aborted|timestep too small|segmentation).*$", text)
    if done.returncode or trouble:
        raise SimulationError(f"{stem}: {trouble[0].strip() if trouble else f'exit {done.returncode}'}")
    for name in outputs:
        if not (folder / name).is_file():
            raise SimulationError(f"{stem}: ngspice wrote no {name}")
    return text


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


def bias_block(corner):
    return f"""* bias, unused outputs into diode loads
xbias  vcc 0 en_bias vmid ib_vco ib_buf ib_div ib_cp ib_obuf bias
{corner.nodeset}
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


# ----------------------------------------------------------------------------
# Oscillator fit
# ----------------------------------------------------------------------------
def band_frequency(corner, band, vtune, cache):
    if band not in cache:
        points, vmid = oscillator.run_band(corner.header, corner.netlist, corner.folder, band, (vtune,))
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

    points, _ = oscillator.run_band(corner.header, corner.netlist, corner.folder, band, VTUNES)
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


# ----------------------------------------------------------------------------
# Divider delay
# ----------------------------------------------------------------------------
def divider_delay(corner, fit):
    """Delay from the last clock rising crossing to each div rising edge, at a fixed ratio."""
    ratio_bits = NINT - 16
    stem = "loop_divider"
    step = 1 / (STEPS_CYCLE * max(fit["f_vmid"], F_TARGET))
    text = f"""loop bench: divider delay, band {fit['band']}
{corner.includes(("mmd",))}
.option method=trap

* supplies
vdd    vdd  0 {{vdd}}
vcc    vcc  0 {{vcc}}
vdrv   vdrv 0 {{vdd}}

{bias_block(corner)}{driven("en_bias", "{vdd}")}{diode_loads(["ib_cp"])}
* band and ratio
{band_bits(fit['band'])}{"".join(driven(f"p{bit}", "{vdd}" if ratio_bits >> bit & 1 else 0) for bit in range(4))}
* oscillator at vmid
xvco   tp tn vmid b0 b1 b2 b3 ib_vco vcc 0 vco
xcoil  tp tn vcc coil
xbuf   tp tn op on ib_buf vcc 0 vco_buf

* divider and output buffer
xmmd   op on p0 p1 p2 p3 div ib_div vcc vdd 0 mmd
xobuf  op on clk_out en_bias ib_obuf vcc vdd 0 obuf
cload  clk_out 0 {LOAD_OUT}
cdiv   div 0 10f

.ic v(tp)={{vcc-0.02}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4g} {DELAY_STOP:.4g} 0 {step:.4g}
wrdata loop_divider.txt v(op) v(on) v(div)
.endc
.end
"""
    ngspice(corner, stem, text, ["loop_divider.txt"])
    waves = measure.read_wrdata(corner.folder / "loop_divider.txt")
    time = waves["time"]
    clock = measure.edge_times(time, waves["v(op)"] - waves["v(on)"], 0.0)
    div = measure.edge_times(time, waves["v(div)"], corner.vdd / 2)
    div = div[div > DELAY_START]
    if div.size < 2 or clock.size < 10:
        raise measure.MeasureError("divider gave fewer than two edges after start-up")
    last = np.searchsorted(clock, div) - 1
    if np.any(last < 0):
        raise measure.MeasureError("no clock edge before a divider edge")
    delays = div - clock[last]
    return float(np.mean(delays)), float(np.max(delays) - np.min(delays))


# ----------------------------------------------------------------------------
# Settling run: phase-domain oscillator and divider, the rest on transistors
# ----------------------------------------------------------------------------
def settling_deck(corner, fit, sel, delay):
    # The first divider cycles count the reset ratio, so the detector is enabled
    # after them and first compares the reference and divider edges that follow.
    vpreset = lock_vtune(fit)
    compared = FIRST_REF + RESET_CYCLES * T_REF + LEAD + PHASE_ERROR
    first_div = compared - RESET_CYCLES * RESET_RATIO / F_TARGET
    theta0 = F_TARGET * (delay - first_div)
    t_enable = compared - RESET_RATIO / F_TARGET + 1e-9
    edges = FIRST_REF + T_REF * np.arange(int(SETTLE_STOP / T_REF) + 1)
    edges = np.where(edges >= STEP_TIME, edges - STEP, edges)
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

{bias_block(corner)}{driven("en_bias", "{vdd}")}{diode_loads(["ib_vco", "ib_buf", "ib_div", "ib_obuf"])}
* controls
{driven("en", "{vdd}")}{driven_pwl("en_pfd", step_pwl(t_enable, corner.vdd))}{sel_bits(sel)}{driven("preset", 0)}{driven_pwl("rst_n", step_pwl(0.5e-9, corner.vdd))}
* reference through kit inverters, {STEP * 1e12:.0f} ps earlier from {STEP_TIME * 1e6:.1f} us
{reference_pwl(edges, corner.vdd, SETTLE_STOP)}xref_a ref_n ref_src vdrv 0 sg13g2_inv_1
xref_b ref ref_n vdrv 0 sg13g2_inv_1

* detector, pump and filter
xpfd   ref div up upb dn dnb en_pfd vdd 0 pfd
xcp    up upb dn dnb pout en sel0 sel1 preset vmid ib_cp vdd 0 cpump
vsense pout vcp 0
xlpf   vcp vtune 0 lpf
xwt    vtune 0 cparasitic c=20f

* oscillator phase in cycles, band {fit['band']} fitted at this corner
bfreq  0 theta i = 1e-9*({frequency_expression(fit)})
ctheta theta 0 1e-9

* modulator and divider count
amash_in  [rst_n div] [drst ddiv] logic_in
acosim    [drst ddiv] [dp3 dp2 dp1 dp0 {" ".join(count_bits)}] cosim
acount    [{" ".join(count_bits)}] [{" ".join(count_nodes)}] count_out
.model logic_in  adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model cosim     d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay={COSIM_DELAY:.4g}
.model count_out dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
bcount count 0 v = {count_sum}

* divider edge {delay * 1e12:.1f} ps after the threshold crossing, through a kit inverter
* The crossing ramps over a tenth of a cycle into an RC of 20 ps, so that the
* time step follows the edge; a sharper one is stepped over and rings under trap.
bcmp   cmp_src 0 v = 0.5*vdd*(1 - tanh((v(theta) - {F_TARGET * delay:.6f} - v(count))/0.1))
rcmp   cmp_src cmp 2k
ccmp   cmp 0 10f
xdiv   div cmp vdd 0 sg13g2_inv_1

.ic v(theta)={theta0:.6f} v(vcp)={vpreset:.6f} v(vtune)={vpreset:.6f}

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


def settling_run(corner, fit, sel, delay):
    compile_logic(corner, "loop_cosim.vvp", "loop_cosim",
                  ["benches/loop_cosim.sv"] + MASH_SOURCES, MASH_WORD)
    before = children_cpu()
    ngspice(corner, "loop_settle", settling_deck(corner, fit, sel, delay),
            ["loop_settle.txt", "mash_words.txt"])
    corner.cpu["settle"] = children_cpu() - before
    shutil.copy(corner.folder / "mash_words.txt", corner.folder / "loop_settle_words.txt")

    waves = measure.read_wrdata(corner.folder / "loop_settle.txt")
    time = waves["time"]
    threshold = corner.vdd / 2
    ref = measure.edge_times(time, waves["v(ref)"], threshold)
    div = measure.edge_times(time, waves["v(div)"], threshold)
    word_times, words = measure.read_words(corner.folder / "loop_settle_words.txt")
    ratios = measure.ratios_for_edges(div, word_times, words, LATENCY)

    error_ppm = measure.frequency_error_ppm(ref, div, ratios, F_TARGET, F_REF, *LOCK_WINDOW)
    known = np.nonzero(ratios >= RESET_RATIO)[0]
    if known.size == 0:
        raise measure.MeasureError("no divider cycle has a commanded ratio")
    ref_times, error = measure.detector_error(ref, div, ratios, F_TARGET, F_REF,
                                              div[known[0]], LOCK_WINDOW[1])
    settle = measure.settle_time(ref_times, error, LOCK_WINDOW[1], SETTLE_BAND, SETTLE_AVERAGE)
    lead = measure.mean_lead(ref, div, *LOCK_WINDOW)
    locked = (time >= LOCK_WINDOW[0]) & (time <= LOCK_WINDOW[1])
    vctrl = float(np.mean(waves["v(vtune)"][locked]))

    # step response, one row a divider edge
    step_times, step_error = measure.detector_error(ref, div, ratios, F_TARGET, F_REF,
                                                    LOCK_WINDOW[0], SETTLE_STOP - T_REF)
    step_vctrl = np.interp(step_times, time, waves["v(vtune)"])
    settled = np.mean(step_error[step_times < STEP_TIME])
    with open(corner.folder / "loop_step.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_us", "vctrl_v", "error_ps", "step_ps"])
        for when, level, value in zip(step_times, step_vctrl, step_error):
            writer.writerow([f"{when * 1e6:.6f}", f"{level:.6f}", f"{(value - settled) * 1e12:.3f}",
                             f"{STEP * 1e12 if when >= STEP_TIME else 0:.0f}"])
    return {"freq_error_ppm": error_ppm, "settle_us": settle * 1e6, "lead": lead, "vctrl": vctrl}


# ----------------------------------------------------------------------------
# Ten reference cycles on transistors
# ----------------------------------------------------------------------------
def ten_cycle_deck(corner, fit, sel, vctrl, stem, ref_edges, t_on, t_stop):
    step = 1 / (STEPS_CYCLE * F_TARGET)
    enable = driven("en_pfd", 0) if t_on is None else driven_pwl("en_pfd", step_pwl(t_on, corner.vdd))
    reference = reference_pwl(ref_edges, corner.vdd, t_stop) if len(ref_edges) else "vref_src ref_src 0 0\n"
    return f"""loop bench: ten reference cycles on transistors, {stem}
{corner.includes(("mmd",))}
.option method=trap

* supplies
vdd    vdd  0 {{vdd}}
vcc    vcc  0 {{vcc}}
vdrv   vdrv 0 {{vdd}}

{bias_block(corner)}{driven("en_bias", "{vdd}")}
* controls
{driven("en", "{vdd}")}{enable}{sel_bits(sel)}{driven("preset", 0)}{band_bits(fit['band'])}{driven_pwl("rst_n", step_pwl(1e-9, corner.vdd))}
* reference through kit inverters
{reference}xref_a ref_n ref_src vdrv 0 sg13g2_inv_1
xref_b ref ref_n vdrv 0 sg13g2_inv_1

* detector, pump and filter
xpfd   ref div up upb dn dnb en_pfd vdd 0 pfd
xcp    up upb dn dnb pout en sel0 sel1 preset vmid ib_cp vdd 0 cpump
vsense pout vcp 0
xlpf   vcp vtune 0 lpf

* oscillator, coil, buffer, divider and output
xvco   tp tn vtune b0 b1 b2 b3 ib_vco vcc 0 vco
xcoil  tp tn vcc coil
xbuf   tp tn op on ib_buf vcc 0 vco_buf
xmmd   op on p0 p1 p2 p3 div ib_div vcc vdd 0 mmd
xobuf  op on clk_out en_bias ib_obuf vcc vdd 0 obuf
cload  clk_out 0 {LOAD_OUT}

* modulator, program bits through kit buffers
amash_in  [rst_n div] [drst ddiv] logic_in
amash     [drst ddiv] [dp3 dp2 dp1 dp0] mash
amash_out [dp3 dp2 dp1 dp0] [p3_d p2_d p1_d p0_d] logic_out
.model logic_in  adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model mash      d_cosim simulation="ivlng" sim_args=["mash_cosim.vvp"] delay={COSIM_DELAY:.4g}
.model logic_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p
{"".join(f"xp{bit}_a p{bit}_n p{bit}_d vdrv 0 sg13g2_inv_1{chr(10)}xp{bit}_b p{bit} p{bit}_n vdrv 0 sg13g2_inv_1{chr(10)}" for bit in range(4))}
.ic v(tp)={{vcc-0.02}} v(vcp)={vctrl:.6f} v(vtune)={vctrl:.6f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(div) v(op) v(on) v(vtune) i(vsense) i(vdd) i(vcc)
tran {step:.4g} {t_stop:.4g} 0 {step:.4g}
wrdata {stem}.txt v(ref) v(div) v(op) v(on) v(vtune) i(vsense) i(vdd) i(vcc)
.endc
.end
"""


def loop_nodeset(corner, fit, sel, vctrl):
    """Operating point of the ten-cycle deck with a diode load in place of the
    pump and sources at vctrl in place of the detector and filter, as a .nodeset.

    The whole deck finds no operating point from the bias .nodeset alone
    (gmin and source stepping fail, tt); this reduced one converges and leads
    the whole deck to its own by gmin stepping.
    """
    text = ten_cycle_deck(corner, fit, sel, vctrl, "loop_ten_op", [], None, 1e-9)
    text, removed = re.subn(r"(?m)^(xpfd|xcp|vsense|xlpf) .*$", "", text)
    if removed != 4:
        raise SimulationError("ten-cycle deck without detector, pump or filter line")
    reduced = (f"xld_ib_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=1u\n"
               f"vtune_op vtune 0 {vctrl:.6f}\nvcp_op vcp 0 {vctrl:.6f}\n")
    text = text[:text.index(".control")].replace("* detector, pump and filter\n", reduced)
    text += ".control\nset num_threads=1\nop\nprint all > loop_ten_op.txt\n.endc\n.end\n"
    ngspice(corner, "loop_ten_op", text, ["loop_ten_op.txt"])
    values = []
    for line in (corner.folder / "loop_ten_op.txt").read_text().splitlines():
        found = re.match(r"\s*([^\s#()]+)\s*=\s*(\S+)\s*$", line)
        if found and found[1] not in ("vtune", "vcp"):
            values.append(f"v({found[1]})={float(found[2]):.6g}")
    if len(values) < 100:
        raise SimulationError(f"ten-cycle operating point printed {len(values)} nodes")
    return ".nodeset " + " ".join(values)


def ten_cycle_pass(corner, fit, sel, vctrl, stem, ref_edges, t_on, t_stop):
    ngspice(corner, stem, ten_cycle_deck(corner, fit, sel, vctrl, stem, ref_edges, t_on, t_stop),
            [f"{stem}.txt", "mash_words.txt"])
    shutil.copy(corner.folder / "mash_words.txt", corner.folder / f"{stem}_words.txt")
    waves = measure.read_wrdata(corner.folder / f"{stem}.txt")
    time = waves["time"]
    div = measure.edge_times(time, waves["v(div)"], corner.vdd / 2)
    clock = measure.edge_times(time, waves["v(op)"] - waves["v(on)"], 0.0)
    word_times, words = measure.read_words(corner.folder / f"{stem}_words.txt")
    ratios = measure.ratios_for_edges(div, word_times, words, LATENCY)
    return waves, div, clock, ratios


def predicted_edges(div, clock, word_times, words, plan, t_fit):
    """Divider edges from the first logged one, measured and then extended.

    The modulator starts from reset in every run, so the words of the
    settling run (`plan`) give the ratio of every later cycle, and the
    oscillator keeps the frequency of its clock after t_fit.
    """
    clocked = measure.ratios_for_edges(div, word_times, words, latency=0)
    logged = np.nonzero(clocked >= 0)[0]
    if logged.size < 2 or not np.array_equal(clocked[logged], plan[:logged.size]):
        raise measure.MeasureError("the modulator words differ from those of the settling run")
    edges = list(div[logged[0]:])
    recent = clock[clock >= t_fit]
    if recent.size < 20:
        raise measure.MeasureError("too few oscillator edges to predict the divider")
    f_osc = (recent.size - 1) / (recent[-1] - recent[0])
    while len(edges) < plan.size:
        cycle = len(edges) - 1
        edges.append(edges[-1] + plan[cycle - LATENCY] / f_osc)
    return np.array(edges)


def ten_cycle_runs(corner, fit, sel, vctrl, lead, delay):
    compile_logic(corner, "mash_cosim.vvp", "mash_cosim", MASH_SOURCES, MASH_WORD)
    before = children_cpu()
    _, plan = measure.read_words(corner.folder / "loop_settle_words.txt")
    corner.nodeset = loop_nodeset(corner, fit, sel, vctrl)

    # pump off up to the window: where the divider edges fall
    t_off = TEN_START + 2 * T_REF
    _, div, clock, _ = ten_cycle_pass(corner, fit, sel, vctrl, "loop_ten_off", [], None, t_off)
    word_times, words = measure.read_words(corner.folder / "loop_ten_off_words.txt")
    edges = predicted_edges(div, clock, word_times, words, plan, t_off - 2 * T_REF)
    start = int(np.searchsorted(edges, TEN_START))
    if start + 2 * TEN_CYCLES > edges.size:
        raise measure.MeasureError("the settling run logged too few words for the ten-cycle run")

    # reference: ten cycles at the locked offset plus OFFSET, then ten at minus OFFSET
    # Each edge leads its own divider edge, so that the modulator's wander, over
    # only ten cycles, cannot move the mean offset through the pump's curve.
    windows = [edges[start:start + TEN_CYCLES] - (lead + OFFSET),
               edges[start + TEN_CYCLES:start + 2 * TEN_CYCLES] - (lead - OFFSET)]
    firsts = [float(window[0]) for window in windows]
    ref_edges = np.concatenate([firsts[0] + T_REF * np.arange(-int(firsts[0] / T_REF), 0),
                                windows[0], windows[1], [windows[1][-1] + T_REF]])
    t_stop = firsts[1] + TEN_CYCLES * T_REF + 2e-9
    waves, div, clock, ratios = ten_cycle_pass(corner, fit, sel, vctrl, "loop_ten", ref_edges,
                                               firsts[0] - ENABLE_LEAD, t_stop)
    time = waves["time"]

    figures = {"charge": [], "power": []}
    for first in firsts:
        t_start = first - CHARGE_LEAD
        t_end = t_start + TEN_CYCLES * T_REF
        figures["charge"].append(measure.net_charge(time, waves["i(vsense)"], t_start, t_end))
        figures["power"].append(measure.power_mw(
            time, [(corner.vdd, -waves["i(vdd)"]), (corner.vcc, -waves["i(vcc)"])],
            t_start, T_REF, TEN_CYCLES))
    counted = div >= firsts[0] - CHARGE_LEAD - T_REF
    figures["count_errors"] = measure.count_errors(clock, div[counted], ratios[counted],
                                                   shift=delay - 0.5 / F_TARGET)
    figures["cycles_counted"] = int(np.count_nonzero(counted)) - 1
    inside = div[(div >= firsts[0]) & (div <= t_stop - 2e-9)]
    nearest = np.argmin(np.abs(edges[None, :] - inside[:, None]), axis=1)
    figures["prediction_ps"] = float(np.max(np.abs(inside - edges[nearest]))) * 1e12
    corner.cpu["ten"] = children_cpu() - before
    return figures


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    corner = Corner()
    figures = {}

    before = children_cpu()
    corner.nodeset = bias_nodeset(corner)
    fit = fit_oscillator(corner)
    sel, kvco = pump_setting(fit)
    delay, delay_spread = divider_delay(corner, fit)
    corner.cpu["fit"] = children_cpu() - before
    print(f"note: band {fit['band']} gives {fit['f_vmid'] / 1e9:.4f} GHz at vmid {fit['vmid']:.3f} V, "
          f"fit residual {fit['residual'] / 1e6:.2f} MHz, Kvco {kvco / 1e6:.0f} MHz/V, "
          f"icp_sel {sel[0]}{sel[1]}, divider delay {delay * 1e12:.0f} ps "
          f"(spread {delay_spread * 1e12:.1f} ps)", flush=True)

    settled = settling_run(corner, fit, sel, delay)
    figures["freq_error_ppm"] = abs(settled["freq_error_ppm"])
    figures["settle_us"] = settled["settle_us"]
    figures["locked_offset_ns"] = settled["lead"] * 1e9
    figures["vctrl_locked_v"] = settled["vctrl"]
    figures["band"] = fit["band"]
    figures["cpu_settle_s"] = corner.cpu["settle"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    figures.clear()

    ten = ten_cycle_runs(corner, fit, sel, settled["vctrl"], settled["lead"], delay)
    print(f"note: {ten['cycles_counted']} divider cycles counted, divider edges within "
          f"{ten['prediction_ps']:.1f} ps of the prediction from the pump-off run")
    figures["count_errors"] = ten["count_errors"]
    figures["correction_sign"] = measure.correction_sign(*ten["charge"])
    figures["charge_lead_fc"] = ten["charge"][0] * 1e15
    figures["charge_lag_fc"] = ten["charge"][1] * 1e15
    figures["power_mw"] = measure.worst(ten["power"])
    figures["cpu_ten_cycles_s"] = corner.cpu["ten"]
    figures["cpu_fit_s"] = corner.cpu["fit"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, oscillator.MeasureError,
            oscillator.SimulationError, KeyError, OSError, ValueError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
