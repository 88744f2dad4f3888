# ============================================================================
# harness.py   APB master, closed loop and check log
# ============================================================================
import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import plant as loop_plant  # noqa: E402

F_REF      = loop_plant.F_REF
T_REF      = loop_plant.T_REF
MODULUS    = 65521
POLL_DELAY = 1e-9      # controls read this long after a reference edge
DIV_HIGH   = 2e-9      # divider clock high time
APB_WAITS  = 4

CONTROLS = ("band", "icp_sel", "bleed_sel", "bias_en", "vco_en", "div_en", "pump_en", "preset")
OUTPUTS  = ("prdata", "pready", "pslverr", "p", "band", "icp_sel", "bleed_sel", "bias_en",
            "vco_en", "div_en", "pump_en", "preset", "vco_start", "locked")


def now_s():
    return get_sim_time("ps") * 1e-12


def value(signal):
    """Integer value of a signal, or None where a bit is X or Z."""
    raw = signal.value
    if not raw.is_resolvable:
        return None
    return int(raw)


def word(freq_hz):
    """n_int and frac of the HK word nearest freq_hz."""
    ratio = freq_hz / F_REF
    n_int = int(ratio)
    frac  = round((ratio - n_int) * MODULUS)
    if frac >= MODULUS:
        n_int, frac = n_int + 1, 0
    return n_int, frac


def word_freq(n_int, frac):
    return (n_int + frac / MODULUS) * F_REF


# ----------------------------------------------------------------------------
# Check log
# ----------------------------------------------------------------------------

class CheckLog:
    """Appends one JSON line a check to the file named by LOGIC_RESULTS."""

    def __init__(self, case):
        self.case = case
        self.path = Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))
        self.failed = 0

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        record = {"case": self.case, "check": name, "passed": passed, "detail": str(detail)}
        with self.path.open("a") as stream:
            stream.write(json.dumps(record) + "\n")
        level = cocotb.log.info if passed else cocotb.log.error
        level("%s %s: %s %s", "pass" if passed else "FAIL", self.case, name, detail)
        self.failed += not passed
        return passed

    def figure(self, name, number):
        record = {"case": self.case, "figure": name, "value": number}
        with self.path.open("a") as stream:
            stream.write(json.dumps(record) + "\n")


# ----------------------------------------------------------------------------
# APB master
# ----------------------------------------------------------------------------

class Apb:
    """Drives a transfer between falling edges and samples the access phase."""

    def __init__(self, dut):
        self.dut = dut

    async def transfer(self, address, data=None):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value    = 1
        dut.penable.value = 0
        dut.pwrite.value  = int(data is not None)
        dut.paddr.value   = address
        dut.pwdata.value  = 0 if data is None else data

        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1

        for _ in range(APB_WAITS):
            await ReadOnly()
            ready, error, read = value(dut.pready), value(dut.pslverr), value(dut.prdata)
            await RisingEdge(dut.ref_clk)
            if ready != 0:
                break

        await FallingEdge(dut.ref_clk)
        dut.psel.value    = 0
        dut.penable.value = 0
        dut.pwrite.value  = 0
        return read, error, ready

    async def write(self, address, data):
        _, error, _ = await self.transfer(address, data)
        return error

    async def read(self, address):
        data, _, _ = await self.transfer(address)
        return data


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

class ClosedLoop:
    """The plant stepped beside the RTL, giving div_clk from the ratio on p.

    The plant runs delay_s behind the RTL, as if ref_clk reached the logic
    through a clock tree that much later than the detector. Raising the delay
    delays every later plant event, and so moves the divider edge against the
    RTL's reference edges without disturbing the loop.
    """

    def __init__(self, dut, curves, params=None, dead=False, t0=None):
        self.dut      = dut
        self.t0       = now_s() if t0 is None else t0
        self.plant    = loop_plant.Plant(curves, params, t0=self.t0, dead=dead)
        self.delay_s  = 0.0
        self.unknown  = 0
        self.samples  = []          # t, vctrl, band, locked, oscillator phase
        self.rises    = []          # div_clk rising edges, RTL time
        self.pump_on  = []          # reference cycles with pump_en set
        self.div_high = False
        self.fall_at  = math.inf
        self.task     = cocotb.start_soon(self.run())

    def read_controls(self):
        controls = {}
        for name in CONTROLS:
            number = value(getattr(self.dut, name))
            if number is None:
                self.unknown += 1
                number = 0
            controls[name] = number
        return {name: (number if name in ("band", "icp_sel", "bleed_sel") else bool(number))
                for name, number in controls.items()}

    async def run(self):
        dut, plant = self.dut, self.plant
        poll = math.ceil((now_s() - self.t0) / T_REF)
        while True:
            t_poll = self.t0 + poll * T_REF + POLL_DELAY
            if self.div_high:
                t_next, action = (self.fall_at, "fall") if self.fall_at < t_poll else (t_poll, "poll")
            else:
                edge = plant.advance(t_poll - self.delay_s)
                t_next, action = (edge + self.delay_s, "rise") if edge is not None else (t_poll, "poll")

            steps = round(t_next * 1e12) - get_sim_time("ps")
            if steps > 0:
                await Timer(steps, "ps")

            if action == "poll":
                plant.set_controls(**self.read_controls())
                if plant.controls.pump_en:
                    self.pump_on.append(plant.t)
                locked = value(dut.locked)
                self.samples.append((plant.t, plant.vctrl, plant.controls.band, locked, plant.phase))
                poll += 1
            elif action == "rise":
                dut.div_clk.value = 1
                self.rises.append(t_next)
                self.div_high = True
                self.fall_at  = t_next + DIV_HIGH
            else:
                dut.div_clk.value = 0
                self.div_high = False
                program = value(dut.p)
                if program is None:
                    self.unknown += 1
                    program = 0
                plant.set_ratio(16 + program)

    def stop(self):
        self.task.cancel()

    # views of the record
    def vctrl_mean(self, t_start, t_end):
        values = [v for t, v, *_ in self.samples if t_start <= t <= t_end]
        return sum(values) / len(values) if values else math.nan

    def freq_mean(self, t_start, t_end):
        inside = [(t, phase) for t, _, _, _, phase in self.samples if t_start <= t <= t_end]
        if len(inside) < 2:
            return math.nan
        (t_a, phase_a), (t_b, phase_b) = inside[0], inside[-1]
        return (phase_b - phase_a) / (t_b - t_a)

    def ratios(self, t_start, t_end=math.inf):
        return [cycle.ratio for cycle in self.plant.cycles if t_start <= cycle.t_s <= t_end]


# ----------------------------------------------------------------------------
# Start, reset and waits
# ----------------------------------------------------------------------------

async def reset(dut, cycles=4):
    """Reference clock from now, every input low, rst_n released at a falling edge."""
    dut.rst_n.value   = 0
    dut.psel.value    = 0
    dut.penable.value = 0
    dut.pwrite.value  = 0
    dut.paddr.value   = 0
    dut.pwdata.value  = 0
    dut.div_clk.value = 0
    t0 = now_s()
    cocotb.start_soon(Clock(dut.ref_clk, 8, unit="ns").start())
    for _ in range(cycles):
        await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1

    # the reference-domain reset is released two edges later
    for _ in range(3):
        await FallingEdge(dut.ref_clk)
    return t0


async def start(dut, curves, params=None, dead=False):
    t0 = await reset(dut)
    return Apb(dut), ClosedLoop(dut, curves, params, dead, t0=t0)


async def wait_level(signal, level, timeout_s):
    """Time at which signal reaches level (0 or 1), or None after timeout_s."""
    if value(signal) == level:
        return now_s()
    timer = Timer(round(timeout_s * 1e12), "ps")
    edge = RisingEdge(signal) if level else FallingEdge(signal)
    fired = await First(edge, timer)
    return None if fired is timer else now_s()


async def wait_high(signal, timeout_s):
    return await wait_level(signal, 1, timeout_s)


async def wait_low(signal, timeout_s):
    return await wait_level(signal, 0, timeout_s)


async def wait_until(time_s):
    steps = round(time_s * 1e12) - get_sim_time("ps")
    if steps > 0:
        await Timer(steps, "ps")


async def wait_us(time_us):
    await Timer(round(time_us * 1e6), "ps")
