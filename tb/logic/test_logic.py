# ============================================================================
# test_logic.py   Self-checking cases of the logic around the loop plant
# ============================================================================
import math
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

import registers as reg
from harness import (MODULUS, OUTPUTS, T_REF, Apb, CheckLog, loop_plant, now_s, reset, start, value,
                     wait_high, wait_low, wait_until, wait_us, word, word_freq)
from model import ssc as ssc_model

CORNERS   = ("tt", "slow", "fast")
VMID      = 0.6
VCTRL_LOW = 0.35
VCTRL_TOP = 0.80
LOCK_US   = 45          # enable to locked
SETTLE_US = 2           # after locked, before vctrl and frequency are read

# icp_sel by the band found: 90 uA for bands 0-9, 120 uA for 10-15
ICP_BY_BAND = [1] * 10 + [2] * 6

# band search phase that counts, and the lock window with the sample that starts the next
SEARCH_COUNT = 3
WINDOW_S     = 257 * T_REF
COUNT_BITS   = 18


def curves(corner):
    folder = Path(os.environ.get("LOGIC_CURVES", "model/curves"))
    return loop_plant.TuningCurves.from_csv(folder / f"{corner}.csv")


def band_step(table, band):
    return table.freq(band, VMID) - table.freq(band + 1, VMID)


async def enable(apb, n_int, frac, **fields):
    await apb.write(reg.FREQ, reg.freq(n_int, frac))
    await apb.write(reg.CTRL, reg.ctrl(**fields))
    return now_s()


async def status(apb):
    return await apb.read(reg.STATUS)


async def lock_case(dut, log, table, label, freq_hz, params=None, **fields):
    """Lock from reset at freq_hz, then check the band, vctrl and frequency."""
    apb, loop = await start(dut, table, params)
    n_int, frac = word(freq_hz)
    t_enable = await enable(apb, n_int, frac, **fields)
    t_lock = await wait_high(dut.locked, LOCK_US * 1e-6)
    locked = t_lock is not None
    if locked:
        detail = f"{(t_lock - t_enable) * 1e6:.1f} us"
    else:
        flags = await status(apb)
        detail = (f"not in {LOCK_US} us, STATUS 0x{flags:X}, band {value(dut.band)}, "
                  f"vctrl {loop.plant.vctrl:.3f} V")
    log.check(f"{label} locks", locked, detail)
    if not locked:
        return apb, loop, None

    await wait_us(SETTLE_US)
    t_now = now_s()
    vctrl = loop.vctrl_mean(t_now - 1e-6, t_now)
    f_out = loop.freq_mean(t_now - 1e-6, t_now)
    band  = value(dut.band)
    log.check(f"{label} vctrl", VCTRL_LOW <= vctrl <= VCTRL_TOP, f"{vctrl:.3f} V in band {band}")
    log.check(f"{label} frequency", abs(f_out / word_freq(n_int, frac) - 1) < 1e-4,
              f"{f_out / 1e9:.6f} GHz")
    log.check(f"{label} icp_sel", value(dut.icp_sel) == ICP_BY_BAND[band or 0],
              f"{value(dut.icp_sel)} in band {band}")

    flags = await status(apb)
    bands = await apb.read(reg.BAND)
    want  = reg.LOCKED | reg.CAL_DONE | (reg.STATE_LOCKED << reg.STATE_SHIFT)
    log.check(f"{label} STATUS and BAND", flags == want and bands == band * 0x11,
              f"STATUS 0x{flags:X}, BAND 0x{bands:X}")
    return apb, loop, t_lock


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

@cocotb.test()
async def reset_outputs(dut):
    """Every output bit is 0 or 1 during reset and after it, div_clk still."""
    log = CheckLog("reset")
    unknown = set()

    async def sample():
        await ReadOnly()
        for name in OUTPUTS:
            bits = str(getattr(dut, name).value)
            for index, bit in enumerate(bits):
                if bit not in "01":
                    unknown.add(f"{name}[{len(bits) - 1 - index}]")

    await reset(dut, cycles=1)
    dut.rst_n.value = 0
    for cycle in range(36):
        await FallingEdge(dut.ref_clk)
        if cycle == 4:
            dut.rst_n.value = 1
        await sample()

    log.figure("unknown_outputs", len(unknown))
    log.check("no unknown output", not unknown, ", ".join(sorted(unknown)))


# ----------------------------------------------------------------------------
# Registers
# ----------------------------------------------------------------------------

@cocotb.test()
async def register_access(dut):
    log = CheckLog("registers")
    apb = Apb(dut)
    await reset(dut)

    # reset values
    expected = {
        reg.CTRL:   0,
        reg.FREQ:   reg.freq(reg.N_INT_RESET, 0),
        reg.PUMP:   reg.ICP_RESET << reg.ICP_SHIFT,
        reg.STATUS: 0,
        reg.TIMING: reg.timing(),
        reg.SSC:    0,
    }
    for address, want in expected.items():
        got = await apb.read(address)
        log.check(f"reset value at 0x{address:02X}", got == want, f"read {got}, {want} expected")

    # write and read back
    patterns = [
        (reg.FREQ,   reg.freq(23, 0xA5C3),                 reg.freq(23, 0xA5C3)),
        (reg.FREQ,   reg.freq(19, 0x0001),                 reg.freq(19, 0x0001)),
        (reg.FREQ,   reg.freq(27, 0xFFF0),                 reg.freq(27, 0xFFF0)),
        (reg.PUMP,   0b11011,                              0b11011),
        (reg.PUMP,   0b00100,                              0b00100),
        (reg.TIMING, reg.timing(0x5A, 0xC3, 0xB),          reg.timing(0x5A, 0xC3, 0xB)),
        (reg.TIMING, reg.timing(),                         reg.timing()),
        (reg.CTRL,   reg.ctrl(False, reg.MODE_INTEGER, True, True),
                     reg.ctrl(False, reg.MODE_INTEGER, True, True)),
        (reg.CTRL,   reg.ctrl(False, reg.MODE_CONVENTIONAL), reg.ctrl(False, reg.MODE_CONVENTIONAL)),
        (reg.CTRL,   reg.RESTART,                          0),
    ]
    for address, data, want in patterns:
        error = await apb.write(address, data)
        got = await apb.read(address)
        log.check(f"write 0x{data:X} at 0x{address:02X}", error == 0 and got == want,
                  f"pslverr {error}, read 0x{got:X}, 0x{want:X} expected")

    # band_set reads back as the band when overridden
    await apb.write(reg.BAND, 5)
    await apb.write(reg.CTRL, reg.ctrl(False, band_override=True))
    got = await apb.read(reg.BAND)
    log.check("band_set with override", got is not None and got & 0xF == 5 and value(dut.band) == 5,
              f"read 0x{got:X}, band output {value(dut.band)}")

    # pump code overrides the table
    await apb.write(reg.PUMP, reg.ICP_OVERRIDE | (3 << reg.ICP_SHIFT) | (2 << reg.BLEED_SHIFT))
    log.check("icp_sel and bleed_sel overridden", value(dut.icp_sel) == 3 and value(dut.bleed_sel) == 2,
              f"icp_sel {value(dut.icp_sel)}, bleed_sel {value(dut.bleed_sel)}")
    await apb.write(reg.PUMP, 0)
    log.check("icp_sel from band 5", value(dut.icp_sel) == ICP_BY_BAND[5], f"icp_sel {value(dut.icp_sel)}")
    await apb.write(reg.CTRL, 0)

    # STATUS is read only but for its sticky bits
    error = await apb.write(reg.STATUS, 0x7FF & ~(reg.LOST_LOCK | reg.WORD_ERROR))
    got = await apb.read(reg.STATUS)
    log.check("STATUS ignores a write", error == 0 and got == 0, f"pslverr {error}, read 0x{got:X}")

    # refused words
    await apb.write(reg.FREQ, reg.freq(23, 100))
    for n_int in (18, 28, 0, 31):
        error = await apb.write(reg.FREQ, reg.freq(n_int, 100))
        got = await apb.read(reg.FREQ)
        flags = await status(apb)
        log.check(f"n_int {n_int} refused", error == 1 and got == reg.freq(23, 100)
                  and flags & reg.WORD_ERROR,
                  f"pslverr {error}, FREQ 0x{got:X}, STATUS 0x{flags:X}")
        await apb.write(reg.STATUS, reg.WORD_ERROR)
        flags = await status(apb)
        log.check(f"word_error cleared after n_int {n_int}", flags & reg.WORD_ERROR == 0,
                  f"STATUS 0x{flags:X}")

    error = await apb.write(reg.CTRL, reg.ctrl(False, reg.MODE_DITHERED))
    got = await apb.read(reg.CTRL)
    flags = await status(apb)
    log.check("mash_mode 2 taken", error == 0 and got == reg.ctrl(False, reg.MODE_DITHERED)
              and not flags & reg.WORD_ERROR,
              f"pslverr {error}, CTRL 0x{got:X}, STATUS 0x{flags:X}")
    await apb.write(reg.CTRL, 0)

    error = await apb.write(reg.SSC, 1)
    flags = await status(apb)
    got = await apb.read(reg.SSC)
    log.check("SSC at depth 0 refused", error == 1 and got == 0 and flags & reg.WORD_ERROR,
              f"pslverr {error}, SSC 0x{got:X}, STATUS 0x{flags:X}")
    await apb.write(reg.STATUS, reg.WORD_ERROR)

    # reserved offsets
    await apb.write(reg.CTRL, reg.ctrl(False, reg.MODE_CONVENTIONAL, auto_recal=True))
    before = await apb.read(reg.CTRL)
    for address in (reg.RESERVED, 0x1E, 0x02):
        error = await apb.write(address, 0xFFFFFFFF)
        log.check(f"write at 0x{address:02X} refused", error == 1, f"pslverr {error}")
        data, error, _ = await apb.transfer(address)
        log.check(f"read at 0x{address:02X} refused", error == 1, f"pslverr {error}, data {data}")
    after = await apb.read(reg.CTRL)
    log.check("reserved writes leave CTRL", before == after and before != 0,
              f"0x{before:X} then 0x{after:X}")
    await apb.write(reg.CTRL, 0)

    # pready
    _, _, ready = await apb.transfer(reg.STATUS)
    log.check("pready", ready == 1, f"pready {ready}")


@cocotb.test()
async def hk_frac_range(dut):
    """An HK word counts 65521ths, so frac 65521 to 65535 is refused in HK mode."""
    log = CheckLog("frac range")
    apb = Apb(dut)
    await reset(dut)

    error = await apb.write(reg.FREQ, reg.freq(24, 65520))
    got = await apb.read(reg.FREQ)
    log.check("HK frac 65520 taken", error == 0 and got == reg.freq(24, 65520),
              f"pslverr {error}, FREQ 0x{got:X}")
    for frac in (65521, 65528, 65535):
        error = await apb.write(reg.FREQ, reg.freq(24, frac))
        got = await apb.read(reg.FREQ)
        flags = await status(apb)
        log.check(f"HK frac {frac} refused", error == 1 and got == reg.freq(24, 65520)
                  and flags & reg.WORD_ERROR,
                  f"pslverr {error}, FREQ 0x{got:X}, STATUS 0x{flags:X}")
        await apb.write(reg.STATUS, reg.WORD_ERROR)

    # the conventional mode counts 65536ths
    await apb.write(reg.CTRL, reg.ctrl(False, reg.MODE_CONVENTIONAL))
    error = await apb.write(reg.FREQ, reg.freq(24, 65535))
    got = await apb.read(reg.FREQ)
    log.check("conventional frac 65535 taken", error == 0 and got == reg.freq(24, 65535),
              f"pslverr {error}, FREQ 0x{got:X}")

    # HK mode cannot be enabled over that word, but disabling in HK mode is taken
    error = await apb.write(reg.CTRL, reg.ctrl())
    got = await apb.read(reg.CTRL)
    flags = await status(apb)
    log.check("HK mode enabled over frac 65535 refused",
              error == 1 and got == reg.ctrl(False, reg.MODE_CONVENTIONAL) and flags & reg.WORD_ERROR
              and reg.state(flags) == reg.STATE_OFF,
              f"pslverr {error}, CTRL 0x{got:X}, STATUS 0x{flags:X}")
    await apb.write(reg.STATUS, reg.WORD_ERROR)
    error = await apb.write(reg.CTRL, reg.ctrl(False))
    got = await apb.read(reg.CTRL)
    flags = await status(apb)
    log.check("HK mode disabled over frac 65535 taken",
              error == 0 and got == 0 and flags & reg.WORD_ERROR == 0,
              f"pslverr {error}, CTRL 0x{got:X}, STATUS 0x{flags:X}")
    error = await apb.write(reg.CTRL, reg.ctrl())
    flags = await status(apb)
    log.check("HK mode still refused over frac 65535", error == 1 and reg.state(flags) == reg.STATE_OFF,
              f"pslverr {error}, STATUS 0x{flags:X}")
    await apb.write(reg.STATUS, reg.WORD_ERROR)

    error = await apb.write(reg.FREQ, reg.freq(24, 100))
    error_ctrl = await apb.write(reg.CTRL, reg.ctrl())
    flags = await status(apb)
    log.check("HK mode taken after a legal frac",
              error == 0 and error_ctrl == 0 and reg.state(flags) == reg.STATE_BIAS_WAIT,
              f"pslverr {error} and {error_ctrl}, STATUS 0x{flags:X}")
    await apb.write(reg.CTRL, 0)


async def start_levels(dut, pairs, cycles):
    """Sequencer state and vco_start at each falling reference edge."""
    for _ in range(cycles):
        await FallingEdge(dut.ref_clk)
        pairs.add((value(dut.u_seq.state), value(dut.vco_start)))


@cocotb.test()
async def timing_fields(dut):
    """bias_wait sets the start of the search, count_window its windows."""
    log = CheckLog("timing")
    table = curves("tt")
    apb, loop = await start(dut, table)
    await apb.write(reg.TIMING, reg.timing(bias_wait=24, count_window=7))
    pairs = set()
    watch = cocotb.start_soon(start_levels(dut, pairs, cycles=1500))
    t_enable = await enable(apb, *word(2.97e9))

    searched = None
    for _ in range(800):
        await wait_us(0.01)
        if reg.state(await status(apb)) == reg.STATE_SEARCH:
            searched = now_s()
            break
    wait  = (searched - t_enable) * 1e6 if searched else float("nan")
    asked = 24 * 16 * 8e-3
    log.check("search starts after bias_wait", asked - 0.1 <= wait <= asked + 0.2,
              f"{wait:.2f} us, {asked:.2f} us asked")

    done = None
    for _ in range(2000):
        await wait_us(0.02)
        if reg.state(await status(apb)) != reg.STATE_SEARCH:
            done = now_s()
            break
    search  = (done - searched) * 1e6 if done and searched else float("nan")
    windows = 5 * 128 * 8e-3
    log.check("five windows of 128 cycles", windows <= search <= windows + 2,
              f"search {search:.2f} us, windows {windows:.2f} us")
    await watch
    levels = {state: {level for seen, level in pairs if seen == state}
              for state in (reg.STATE_OFF, reg.STATE_BIAS_WAIT, reg.STATE_SEARCH)}
    log.check("vco_start high in the bias wait only",
              levels == {reg.STATE_OFF: {0}, reg.STATE_BIAS_WAIT: {1}, reg.STATE_SEARCH: {0}},
              f"levels by state {levels}")
    t_lock = await wait_high(dut.locked, LOCK_US * 1e-6)
    log.check("locks with short windows", t_lock is not None)
    loop.stop()


@cocotb.test()
async def write_while_busy(dut):
    log = CheckLog("busy")
    table = curves("tt")
    apb, loop = await start(dut, table)
    n_int, frac = word(2.97e9)
    await enable(apb, n_int, frac)

    flags = 0
    for _ in range(100):
        flags = await status(apb)
        if reg.state(flags) == reg.STATE_SEARCH:
            break
        await wait_us(0.1)
    log.check("search running", reg.state(flags) == reg.STATE_SEARCH, f"STATUS 0x{flags:X}")

    error = await apb.write(reg.FREQ, reg.freq(24, 0))
    got = await apb.read(reg.FREQ)
    log.check("FREQ refused while busy", error == 1 and got == reg.freq(n_int, frac),
              f"pslverr {error}, FREQ 0x{got:X}")
    error = await apb.write(reg.CTRL, reg.ctrl(mode=reg.MODE_CONVENTIONAL))
    got = await apb.read(reg.CTRL)
    log.check("mash_mode refused while busy", error == 1 and got == reg.ctrl(),
              f"pslverr {error}, CTRL 0x{got:X}")
    error = await apb.write(reg.SSC, reg.ssc(depth=1, period=2000))
    got = await apb.read(reg.SSC)
    log.check("SSC refused while busy", error == 1 and got == 0, f"pslverr {error}, SSC 0x{got:X}")
    error = await apb.write(reg.CTRL, reg.ctrl(auto_recal=True))
    log.check("auto_recal taken while busy", error == 0, f"pslverr {error}")

    t_lock = await wait_high(dut.locked, LOCK_US * 1e-6)
    log.check("locks after refused writes", t_lock is not None)
    error = await apb.write(reg.FREQ, reg.freq(n_int, frac + 20))
    log.check("FREQ taken when locked", error == 0, f"pslverr {error}")
    loop.stop()


async def wait_count(dut, step, cycles=5000):
    """True at the first falling reference edge inside the search's count step."""
    for _ in range(cycles):
        await FallingEdge(dut.ref_clk)
        if value(dut.u_search.phase) == SEARCH_COUNT and value(dut.u_search.step) == step:
            return True
    return False


@cocotb.test()
async def timing_and_disable_while_busy(dut):
    """TIMING is refused during each of the five counts, and a disable is taken during a search."""
    log = CheckLog("busy timing")
    table = curves("tt")
    band = 10
    apb, loop = await start(dut, table)
    n_int, frac = word(table.freq(band, VMID))
    await enable(apb, n_int, frac)

    short = reg.timing(count_window=7)
    for step in range(5):
        counting = await wait_count(dut, step)
        error = await apb.write(reg.TIMING, short)
        got = await apb.read(reg.TIMING)
        log.check(f"TIMING refused during count {step}",
                  counting and error == 1 and got == reg.timing(),
                  f"in count {counting}, pslverr {error}, TIMING 0x{got:X}")

    t_lock = await wait_high(dut.locked, LOCK_US * 1e-6)
    flags = await status(apb)
    log.check("band found after refused TIMING writes", t_lock is not None and value(dut.band) == band
              and flags & reg.CAL_DONE,
              f"band {value(dut.band)}, {band} expected, STATUS 0x{flags:X}")
    error = await apb.write(reg.TIMING, short)
    got = await apb.read(reg.TIMING)
    log.check("TIMING taken when locked", error == 0 and got == short, f"pslverr {error}, TIMING 0x{got:X}")
    await apb.write(reg.TIMING, reg.timing())

    # a disable that leaves the mode, during the search of a restart
    await apb.write(reg.CTRL, reg.ctrl(restart=True))
    counting = await wait_count(dut, 2)
    error = await apb.write(reg.CTRL, reg.ctrl(False))
    await FallingEdge(dut.ref_clk)
    flags = await status(apb)
    log.check("disable taken during a search",
              counting and error == 0 and reg.state(flags) == reg.STATE_OFF and value(dut.bias_en) == 0,
              f"in count {counting}, pslverr {error}, STATUS 0x{flags:X}, bias_en {value(dut.bias_en)}")

    # a disable that also changes the mode, during the search after enable
    await apb.write(reg.CTRL, reg.ctrl())
    counting = await wait_count(dut, 3)
    error = await apb.write(reg.CTRL, reg.ctrl(False, reg.MODE_CONVENTIONAL))
    await FallingEdge(dut.ref_clk)
    got = await apb.read(reg.CTRL)
    flags = await status(apb)
    log.check("disable with a new mode taken during a search",
              counting and error == 0 and got == reg.ctrl(False, reg.MODE_CONVENTIONAL)
              and reg.state(flags) == reg.STATE_OFF and value(dut.bias_en) == 0 and value(dut.preset) == 0,
              f"in count {counting}, pslverr {error}, CTRL 0x{got:X}, STATUS 0x{flags:X}, "
              f"bias_en {value(dut.bias_en)}, preset {value(dut.preset)}")
    error = await apb.write(reg.FREQ, reg.freq(n_int, frac))
    log.check("FREQ taken after the disable", error == 0, f"pslverr {error}")
    loop.stop()


# ----------------------------------------------------------------------------
# Restart
# ----------------------------------------------------------------------------

async def restart_run(dut, log, table, label, freq_hz, band_override, restart_us):
    """Enable, and restart_us later a restart (None for none); the times of preset's fall and of lock."""
    apb, loop = await start(dut, table)
    n_int, frac = word(freq_hz)
    if band_override:
        await apb.write(reg.BAND, table_band(table, freq_hz))
    t_enable = await enable(apb, n_int, frac, band_override=band_override)
    await wait_high(dut.preset, 1e-6)
    if restart_us is not None:
        await wait_until(t_enable + restart_us * 1e-6)
        t_write = now_s()
        error = await apb.write(reg.CTRL, reg.ctrl(band_override=band_override, restart=True))
        flags = await status(apb)
        log.check(f"{label} restart written in the bias wait",
                  error == 0 and reg.state(flags) == reg.STATE_BIAS_WAIT,
                  f"{(t_write - t_enable) * 1e6:.2f} us after enable, pslverr {error}, STATUS 0x{flags:X}")
    t_preset = await wait_low(dut.preset, LOCK_US * 1e-6)
    t_lock = await wait_high(dut.locked, LOCK_US * 1e-6)
    flags = await status(apb)
    run = {
        "preset": (t_preset - t_enable) * 1e6 if t_preset else float("nan"),
        "lock":   (t_lock - t_enable) * 1e6 if t_lock else float("nan"),
        "band":   value(dut.band),
        "flags":  flags,
    }
    return apb, loop, run


def table_band(table, freq_hz):
    """Band whose vmid frequency lies nearest freq_hz."""
    return min(range(loop_plant.BANDS), key=lambda band: abs(table.freq(band, VMID) - freq_hz))


async def restart_case(dut, band_override):
    label = "band_override" if band_override else "search"
    log = CheckLog(f"restart in the bias wait, {label}")
    table = curves("tt")
    freq_hz = table.freq(6, VMID)
    earliest = (16 * reg.BIAS_RESET + reg.SETTLE_RESET) * T_REF * 1e6

    apb, loop, plain = await restart_run(dut, log, table, f"{label} without restart", freq_hz,
                                         band_override, None)
    log.check(f"{label} without restart locks", plain["lock"] < LOCK_US,
              f"preset falls {plain['preset']:.2f} us, locked {plain['lock']:.2f} us after enable, "
              f"band {plain['band']}")

    # a restart with band_override clears cal_done
    if not band_override and plain["lock"] < LOCK_US:
        await apb.write(reg.BAND, plain["band"])
        await apb.write(reg.CTRL, reg.ctrl(band_override=True, restart=True))
        flags = await status(apb)
        log.check("restart with band_override clears cal_done", flags & reg.CAL_DONE == 0,
                  f"STATUS 0x{flags:X}")
        t_lock = await wait_high(dut.locked, LOCK_US * 1e-6)
        flags = await status(apb)
        log.check("locked again with band_override and no cal_done",
                  t_lock is not None and flags == reg.LOCKED | (reg.STATE_LOCKED << reg.STATE_SHIFT),
                  f"STATUS 0x{flags:X}")
    loop.stop()

    _, loop, run = await restart_run(dut, log, table, f"{label} restart at 0.24 us", freq_hz,
                                     band_override, 0.24)
    want = reg.LOCKED | (reg.STATE_LOCKED << reg.STATE_SHIFT) | (0 if band_override else reg.CAL_DONE)
    log.check(f"{label} band after the restart", run["band"] == plain["band"] and run["flags"] == want,
              f"band {run['band']}, {plain['band']} without restart, STATUS 0x{run['flags']:X}")
    log.check(f"{label} preset falls after the bias wait", run["preset"] >= earliest,
              f"{run['preset']:.2f} us after enable, {earliest:.2f} us at the earliest")
    log.check(f"{label} locks as without the restart",
              abs(run["preset"] - plain["preset"]) < 0.05 and abs(run["lock"] - plain["lock"]) < 0.1,
              f"preset falls {run['preset']:.2f} us, locked {run['lock']:.2f} us after enable, "
              f"{plain['preset']:.2f} and {plain['lock']:.2f} us without restart")
    loop.stop()


@cocotb.test()
async def restart_in_bias_wait(dut):
    await restart_case(dut, band_override=False)


@cocotb.test()
async def restart_in_bias_wait_override(dut):
    await restart_case(dut, band_override=True)


# ----------------------------------------------------------------------------
# Lock detector
# ----------------------------------------------------------------------------

def binary(code):
    number = 0
    while code:
        number ^= code
        code >>= 1
    return number


async def late_sample(dut):
    """Sets the divider count one edge late at the sample that ends a lock window."""
    for _ in range(1000):
        await FallingEdge(dut.ref_clk)
        if value(dut.u_lock.running) == 1 and value(dut.u_lock.timer) == 0:
            late = (binary(value(dut.gray_sync)) - 1) % (1 << COUNT_BITS)
            dut.gray_sync.value = late ^ (late >> 1)
            return True
    return False


async def watch_windows(dut, counts, cycles):
    """Divider edges the lock detector reads in each window."""
    for _ in range(cycles):
        await FallingEdge(dut.ref_clk)
        await ReadOnly()
        if value(dut.u_lock.running) == 1 and value(dut.u_lock.timer) == 0:
            counts.append((value(dut.u_lock.edge_count) - value(dut.u_lock.count_start)) % (1 << COUNT_BITS))


@cocotb.test()
async def lock_late_sample(dut):
    """A count read one edge late at a window boundary leaves locked set."""
    log = CheckLog("late sample")
    table = curves("tt")
    apb, loop, t_lock = await lock_case(dut, log, table, "tt 2.970 GHz", 2.970e9)
    if t_lock is None:
        loop.stop()
        return

    for boundaries, label in ((1, "at one window boundary"), (2, "at two window boundaries in a row")):
        t_from = now_s()
        counts = []
        watch = cocotb.start_soon(watch_windows(dut, counts, (boundaries + 3) * 257))
        forced = [await late_sample(dut) for _ in range(boundaries)]
        await watch
        inner = counts[:]
        while inner and inner[0] == 256:
            inner.pop(0)
        while inner and inner[-1] == 256:
            inner.pop()
        want = [255] + [256] * (boundaries - 1) + [257]
        log.check(f"late sample {label} read", all(forced) and inner == want,
                  f"window boundary found {all(forced)}, windows read {counts}")
        kept_lock(log, loop, f"late sample {label}", t_from)
    flags = await status(apb)
    log.check("no lost_lock after late samples", flags & reg.LOST_LOCK == 0, f"STATUS 0x{flags:X}")
    loop.stop()


@cocotb.test()
async def divider_edge_sweep(dut):
    """locked holds with the divider edge moved across a whole reference period."""
    log = CheckLog("edge sweep")
    table = curves("tt")
    apb, loop, t_lock = await lock_case(dut, log, table, "tt 2.970 GHz", 2.970e9)
    if t_lock is None:
        loop.stop()
        return

    # Each offset holds three windows, since a sampling edge inside the spread
    # of the divider edge reads about half its windows one count off.
    offsets = 16
    t_from = now_s()
    spans = []
    for step in range(offsets):
        loop.delay_s = step * T_REF / offsets
        t_step = now_s()
        await wait_us(3 * WINDOW_S * 1e6)
        # edges after the rising reference edge, unwrapped around the lead
        phases = [((t - loop.t0 - loop.delay_s + T_REF / 2) % T_REF - T_REF / 2 + loop.delay_s) * 1e9
                  for t in loop.rises if t > t_step]
        unlocked = any(locked != 1 for t, _, _, locked, _ in loop.samples if t > t_step)
        spans.append((loop.delay_s * 1e9, min(phases), max(phases), unlocked))

    def across(edge_ns):
        return [f"{delay:.1f}" for delay, low, high, _ in spans
                if low <= edge_ns <= high or low <= edge_ns + T_REF * 1e9 <= high]

    falling, rising = across(T_REF * 0.5e9), across(0.0)
    log.check("divider edges swept across both reference edges", len(falling) >= 2 and len(rising) >= 2,
              f"edges {min(s[1] for s in spans):.2f} to {max(s[2] for s in spans):.2f} ns after the "
              f"rising edge, across the falling edge at offsets {', '.join(falling)} ns and the "
              f"rising edge at {', '.join(rising)} ns")
    unlocked = [f"{delay:.1f} ns (edges {low:.2f} to {high:.2f} ns)" for delay, low, high, lost in spans if lost]
    log.check("locked at every offset", not unlocked, f"unlocked at {', '.join(unlocked)}")
    kept_lock(log, loop, "edge sweep", t_from)
    flags = await status(apb)
    log.check("no lost_lock over the sweep", flags & reg.LOST_LOCK == 0, f"STATUS 0x{flags:X}")
    loop.stop()


# ----------------------------------------------------------------------------
# Band search (words at every band boundary and both ends of the range)
# ----------------------------------------------------------------------------

async def boundaries(dut, corner):
    log = CheckLog(f"boundaries {corner}")
    table = curves(corner)
    cases = [(f"{corner} band {b}/{b + 1}", (table.freq(b, VMID) + table.freq(b + 1, VMID)) / 2)
             for b in range(loop_plant.BANDS - 1)]
    cases += [(f"{corner} 2.90 GHz", 2.90e9), (f"{corner} 3.04 GHz", 3.04e9)]
    for label, freq_hz in cases:
        _, loop, _ = await lock_case(dut, log, table, label, freq_hz)
        loop.stop()


@cocotb.test()
async def boundaries_tt(dut):
    await boundaries(dut, "tt")


@cocotb.test()
async def boundaries_slow(dut):
    await boundaries(dut, "slow")


@cocotb.test()
async def boundaries_fast(dut):
    await boundaries(dut, "fast")


@cocotb.test()
async def band_centres_tt(dut):
    """A word at a band's vmid frequency must find that band, not a neighbour."""
    log = CheckLog("centres tt")
    table = curves("tt")
    for band in range(loop_plant.BANDS):
        label = f"tt centre of band {band}"
        _, loop, t_lock = await lock_case(dut, log, table, label, table.freq(band, VMID))
        found = value(dut.band) if t_lock is not None else None
        log.check(f"{label} found", found == band, f"band {found}")
        loop.stop()


@cocotb.test()
async def band0_top_slow(dut):
    """The highest word that band 0 holds inside the vctrl window at slow must lock."""
    log = CheckLog("band 0 top")
    table = curves("slow")
    freq_hz = table.freq(0, VCTRL_TOP - 0.02)
    _, loop, t_lock = await lock_case(dut, log, table, f"slow {freq_hz / 1e9:.4f} GHz", freq_hz)
    log.check("band 0 found", t_lock is not None and value(dut.band) == 0, f"band {value(dut.band)}")
    loop.stop()


# ----------------------------------------------------------------------------
# Calibration and lock failures
# ----------------------------------------------------------------------------

async def cal_fail_case(dut, log, table, label, freq_hz, dead=False):
    apb, loop = await start(dut, table, dead=dead)
    n_int, frac = word(freq_hz)
    t_enable = await enable(apb, n_int, frac)

    flags = 0
    for _ in range(40):
        await wait_us(1)
        flags = await status(apb)
        if flags & (reg.CAL_FAIL | reg.CAL_DONE):
            break
    await wait_us(5)
    flags = await status(apb)
    closed = [t for t in loop.pump_on if t > t_enable]
    held_open = value(dut.pump_en) == 0 and value(dut.preset) == 1
    log.check(f"{label} cal_fail", flags & reg.CAL_FAIL and reg.state(flags) == reg.STATE_CAL_FAIL,
              f"STATUS 0x{flags:X}, band {value(dut.band)}")
    log.check(f"{label} loop held open", held_open and not closed and value(dut.locked) == 0,
              f"pump_en {value(dut.pump_en)}, preset {value(dut.preset)}, "
              f"closed {len(closed)} reference cycles")
    loop.stop()


@cocotb.test()
async def calibration_failures(dut):
    log = CheckLog("cal_fail")
    for corner in CORNERS:
        table = curves(corner)
        above = table.freq(0, table.vtune_v[-1]) + band_step(table, 0)
        below = table.freq(15, table.vtune_v[0]) - band_step(table, 14)
        await cal_fail_case(dut, log, table, f"{corner} above {above / 1e9:.3f} GHz", above)
        await cal_fail_case(dut, log, table, f"{corner} below {below / 1e9:.3f} GHz", below)
    await cal_fail_case(dut, log, curves("tt"), "tt dead oscillator", 2.97e9, dead=True)


async def lock_fail_case(dut, log, table, label, freq_hz):
    params = loop_plant.LoopParams(icp_a=0.0)
    apb, loop = await start(dut, table, params)
    n_int, frac = word(freq_hz)
    await enable(apb, n_int, frac)

    t_closed = await wait_high(dut.pump_en, 20e-6)
    log.check(f"{label} loop closes", t_closed is not None)
    t_closed = t_closed or now_s()
    t_flag = None
    for _ in range(30):
        await wait_us(1)
        flags = await status(apb)
        if flags & reg.LOCK_FAIL:
            t_flag = now_s()
            break
    await wait_us(2)
    flags = await status(apb)
    wait = (t_flag - t_closed) * 1e6 if t_flag else float("nan")
    offset = table.freq(value(dut.band) or 0, VMID) / word_freq(n_int, frac) - 1
    log.check(f"{label} lock_fail 20 us after closing", t_flag is not None and 19.5 <= wait <= 21.5,
              f"{wait:.1f} us, STATUS 0x{flags:X}, band {value(dut.band)} at vmid {offset * 1e6:+.0f} ppm")
    log.check(f"{label} lock_fail holds the loop open",
              value(dut.pump_en) == 0 and value(dut.preset) == 1 and value(dut.locked) == 0
              and reg.state(flags) == reg.STATE_LOCK_FAIL,
              f"pump_en {value(dut.pump_en)}, preset {value(dut.preset)}, state {reg.state(flags)}")
    loop.stop()


@cocotb.test()
async def lock_failure(dut):
    """A pump with no current cannot lock, so lock_fail follows 20 us after the loop closes.

    At 2.970 GHz the band found at vmid lies within one count a window of the
    word, and at the band boundary half a band step away.
    """
    log = CheckLog("lock_fail")
    table = curves("tt")
    await lock_fail_case(dut, log, table, "tt 2.970 GHz, no pump current", 2.97e9)
    boundary = (table.freq(7, VMID) + table.freq(8, VMID)) / 2
    await lock_fail_case(dut, log, table, f"tt {boundary / 1e9:.4f} GHz, no pump current", boundary)


@cocotb.test()
async def lock_refused_near_word(dut):
    """An oscillator held 700 to 800 ppm from the word never reads as locked."""
    log = CheckLog("lock refused at 700 to 800 ppm")
    table = curves("tt")
    for band, error_ppm in ((4, 800), (8, 700), (8, -700)):
        label = f"tt band {band}, word {error_ppm:+d} ppm from its vmid frequency, no pump current"
        apb, loop = await start(dut, table, loop_plant.LoopParams(icp_a=0.0))
        await apb.write(reg.BAND, band)
        n_int, frac = word(table.freq(band, VMID) * (1 + error_ppm * 1e-6))
        t_enable = await enable(apb, n_int, frac, band_override=True)
        t_flag = None
        for _ in range(40):
            await wait_us(1)
            if await status(apb) & reg.LOCK_FAIL:
                t_flag = now_s()
                break
        seen = [t for t, _, _, locked, _ in loop.samples if t > t_enable and locked == 1]
        offset = loop.freq_mean(now_s() - 5e-6, now_s()) / word_freq(n_int, frac) - 1
        log.check(f"{label} never locked", t_flag is not None and not seen,
                  f"lock_fail {'set' if t_flag else 'not set'}, locked high in {len(seen)} reference cycles, "
                  f"oscillator {offset * 1e6:+.0f} ppm from the word")
        loop.stop()


# ----------------------------------------------------------------------------
# Loss of lock
# ----------------------------------------------------------------------------

async def drift(loop, total_hz, time_us, steps=100):
    for step in range(1, steps + 1):
        await wait_us(time_us / steps)
        loop.plant.drift_hz = total_hz * step / steps


async def drift_case(dut, auto_recal):
    label = "auto_recal set" if auto_recal else "auto_recal clear"
    log = CheckLog(f"drift, {label}")
    table = curves("tt")
    apb, loop, t_lock = await lock_case(dut, log, table, f"tt drift {label}", 2.97e9,
                                        auto_recal=auto_recal)
    if t_lock is None:
        loop.stop()
        return
    band_before = value(dut.band)

    # the band drops by four steps, beyond what vctrl can take up
    await drift(loop, -4 * band_step(table, band_before), 10)
    states = set()
    t_lost = None
    for _ in range(60):
        await wait_us(0.5)
        flags = await status(apb)
        states.add(reg.state(flags))
        if t_lost is None and flags & reg.LOST_LOCK:
            t_lost = now_s()
        if t_lost is not None and now_s() > t_lost + 25e-6:
            break
    flags = await status(apb)
    log.check(f"{label} lost_lock", t_lost is not None and flags & reg.LOST_LOCK,
              f"STATUS 0x{flags:X}")

    if auto_recal:
        relocked = value(dut.locked) == 1 or await wait_high(dut.locked, LOCK_US * 1e-6)
        log.check(f"{label} searched again", reg.STATE_SEARCH in states, f"states {sorted(states)}")
        log.check(f"{label} locks again in a new band", relocked and value(dut.band) != band_before,
                  f"band {band_before} then {value(dut.band)}")
        await wait_us(SETTLE_US)
        vctrl = loop.vctrl_mean(now_s() - 1e-6, now_s())
        log.check(f"{label} vctrl after recalibration", VCTRL_LOW <= vctrl <= VCTRL_TOP, f"{vctrl:.3f} V")
    else:
        log.check(f"{label} no search", reg.STATE_SEARCH not in states and value(dut.band) == band_before,
                  f"states {sorted(states)}, band {band_before} then {value(dut.band)}")
        log.check(f"{label} not locked", value(dut.locked) == 0, f"STATUS 0x{flags:X}")

    await apb.write(reg.STATUS, reg.LOST_LOCK)
    flags = await status(apb)
    log.check(f"{label} lost_lock cleared", flags & reg.LOST_LOCK == 0, f"STATUS 0x{flags:X}")
    loop.stop()


@cocotb.test()
async def drift_auto_recal(dut):
    await drift_case(dut, True)


@cocotb.test()
async def drift_no_recal(dut):
    await drift_case(dut, False)


# ----------------------------------------------------------------------------
# Word and mode changes while locked
# ----------------------------------------------------------------------------

def mean(values):
    return sum(values) / len(values) if values else float("nan")


async def follows(log, loop, label, n_int, frac, t_change, cycles=2000):
    """Mean ratio over the cycles after a change against the new word."""
    await wait_us(3 + cycles * 8e-3)
    ratios = loop.ratios(t_change + 3e-6)[:cycles]
    want = n_int + frac / 65521
    log.check(f"{label} followed", len(ratios) == cycles and abs(mean(ratios) - want) < 0.005,
              f"mean ratio {mean(ratios):.4f} over {len(ratios)} cycles, {want:.4f} asked")


def kept_lock(log, loop, label, t_from):
    lost = [t for t, _, _, locked, _ in loop.samples if t > t_from and locked != 1]
    log.check(f"{label} stays locked", not lost,
              f"unlocked at {lost[0] * 1e6:.2f} us" if lost else "")


@cocotb.test()
async def word_change(dut):
    """A new fractional word is taken while locked, without a restart."""
    log = CheckLog("word change")
    table = curves("tt")
    apb, loop, t_lock = await lock_case(dut, log, table, "tt 2.970 GHz", 2.970e9)
    if t_lock is None:
        loop.stop()
        return
    n_int, frac = word(2.975e9)
    t_change = now_s()
    error = await apb.write(reg.FREQ, reg.freq(n_int, frac))
    log.check("new word taken", error == 0, f"pslverr {error}")
    await follows(log, loop, "2.975 GHz", n_int, frac, t_change)
    kept_lock(log, loop, "word change", t_change)
    log.check("no ratio outside 20 to 28", all(20 <= r <= 28 for r in loop.ratios(t_lock)))
    loop.stop()


@cocotb.test()
async def mode_and_int_change(dut):
    """A change of mode and of n_int while locked keeps every divider cycle in 20 to 28."""
    log = CheckLog("mode and n_int change")
    table = curves("tt")
    start_word = (23, 65000)
    apb, loop, t_lock = await lock_case(dut, log, table, "tt 2.999 GHz", word_freq(*start_word))
    if t_lock is None:
        loop.stop()
        return
    t_change = now_s()
    error = await apb.write(reg.CTRL, reg.ctrl(mode=reg.MODE_CONVENTIONAL))
    log.check("mode change taken", error == 0, f"pslverr {error}")
    await wait_us(5)
    error = await apb.write(reg.FREQ, reg.freq(24, 500))
    log.check("n_int change taken", error == 0, f"pslverr {error}")
    await follows(log, loop, "n_int 24", 24, 500 * 65521 / 65536, now_s())
    error = await apb.write(reg.CTRL, reg.ctrl(mode=reg.MODE_DITHERED))
    log.check("dithered mode taken", error == 0, f"pslverr {error}")
    await follows(log, loop, "dithered mode", 24, 500 * 65521 / 65536, now_s())
    error = await apb.write(reg.CTRL, reg.ctrl(mode=reg.MODE_INTEGER))
    await wait_us(10)
    ratios = loop.ratios(now_s() - 5e-6)
    log.check("integer mode divides by n_int", ratios and all(r == 24 for r in ratios),
              f"ratios {sorted(set(ratios))}")

    outside = [r for r in loop.ratios(t_lock) if not 20 <= r <= 28]
    log.check("no ratio outside 20 to 28", not outside,
              f"{len(outside)} cycles, ratios {sorted(set(outside))}")
    kept_lock(log, loop, "mode and n_int change", t_change)
    loop.stop()


async def zero_word_case(dut, mode, label):
    """frac 12345 for 1000 divider cycles, then frac 0, leaves the ratio at n_int."""
    log = CheckLog(label)
    table = curves("tt")
    apb, loop, t_lock = await lock_case(dut, log, table, f"tt 3.006 GHz {label}", word_freq(24, 3000),
                                        mode=mode)
    if t_lock is None:
        loop.stop()
        return

    error = await apb.write(reg.FREQ, reg.freq(24, 12345))
    log.check("frac 12345 taken", error == 0, f"pslverr {error}")
    t_word = now_s()
    await wait_us(1000 * 8e-3)
    t_change = now_s()
    error = await apb.write(reg.FREQ, reg.freq(24, 0))
    log.check("frac 0 taken", error == 0, f"pslverr {error}")
    await wait_us(20)

    # the word ran before the change, so the modulator was not idle
    ratios = loop.ratios(t_word + 1e-6, t_change)
    want = 24 + 12345 / (MODULUS if mode == reg.MODE_HK else 65536)
    log.check("frac 12345 followed", len(set(ratios)) > 2 and abs(mean(ratios) - want) < 0.01,
              f"mean ratio {mean(ratios):.4f} over {len(ratios)} cycles, {want:.4f} asked")

    ratios = loop.ratios(t_change + 0.5e-6)
    log.check("ratio settles at 24", len(ratios) > 2000 and all(r == 24 for r in ratios),
              f"{len(ratios)} cycles, ratios {sorted(set(ratios))}")
    outside = [r for r in loop.ratios(t_lock) if not 20 <= r <= 28]
    log.check("no ratio outside 20 to 28", not outside, f"ratios {sorted(set(outside))}")
    kept_lock(log, loop, label, t_change)
    loop.stop()


@cocotb.test()
async def frac_to_zero(dut):
    await zero_word_case(dut, reg.MODE_HK, "frac 0")


@cocotb.test()
async def frac_to_zero_conventional(dut):
    await zero_word_case(dut, reg.MODE_CONVENTIONAL, "frac 0 conventional")


@cocotb.test()
async def frac_to_zero_dithered(dut):
    await zero_word_case(dut, reg.MODE_DITHERED, "frac 0 dithered")


# ----------------------------------------------------------------------------
# Spread spectrum
# ----------------------------------------------------------------------------

SSC_PERIODS = {1: 1894, 2: 2083, 3: 2000, 4: 1950, 5: 2040}


def profile_figures(ratios, period):
    """Mean, span, full period and third harmonic against the fundamental of
    the ratios over whole periods, the span from the fundamental of a triangle."""
    x = np.asarray(ratios, dtype=float)
    k = np.arange(x.size)
    centred = x - x.mean()

    def component(freq):
        return abs(np.dot(centred, np.exp(-2j * np.pi * freq * k))) * 2 / x.size

    # period of the sine that fits best, refined by a parabola
    def misfit(cycles):
        basis = np.column_stack([np.ones(x.size), np.cos(2 * np.pi * k / cycles),
                                 np.sin(2 * np.pi * k / cycles)])
        coefficients = np.linalg.lstsq(basis, x, rcond=None)[0]
        return float(((x - basis @ coefficients) ** 2).sum())

    trials = 2 * period * np.linspace(0.97, 1.03, 121)
    errors = [misfit(cycles) for cycles in trials]
    best = int(np.argmax(-np.asarray(errors)))
    fitted = trials[best]
    if 0 < best < trials.size - 1:
        low, middle, high = errors[best - 1:best + 2]
        fitted += 0.5 * (low - high) / (low - 2 * middle + high) * (trials[1] - trials[0])

    fundamental = component(1 / (2 * period))
    return {
        "mean":   x.mean(),
        "span":   fundamental * np.pi ** 2 / 4,
        "period": fitted,
        "third":  component(3 / (2 * period)) / fundamental if fundamental else math.inf,
    }


async def count_restarts(dut, counter):
    """Edges on which the modulator restarts, for as long as the task runs."""
    while True:
        await RisingEdge(dut.div_clk)
        await ReadOnly()
        counter[0] += value(dut.u_mash.restart) == 1


def check_profile(log, label, ratios, n_int, frac, depth, period, centre=None, periods=2):
    """Span, period and mean of the divider ratios over whole periods of the
    profile against the profile asked. The modulator's own error wanders by a
    few cycles of phase, which moves the span found at 0.1 % by up to 5 % over
    two periods and by 1 % over four, and at 0.5 % by a fifth of that."""
    word = ssc_model.whole_word(n_int, frac)
    span = ssc_model.span(word, depth) / MODULUS
    centre = (word - ssc_model.span(word, depth) / 2) / MODULUS if centre is None else centre
    cycles = 2 * periods * period
    if len(ratios) < cycles:
        log.check(f"{label} cycles", False, f"{len(ratios)} cycles, {cycles} needed")
        return
    figures = profile_figures(ratios[:cycles], period)
    log.check(f"{label} span", abs(figures["span"] / span - 1) < 0.03,
              f"{figures['span']:.5f} against {span:.5f}")
    log.check(f"{label} period", abs(figures["period"] / (2 * period) - 1) < 0.01,
              f"{figures['period']:.1f} cycles against {2 * period}")
    log.check(f"{label} triangle", 0.08 < figures["third"] < 0.14,
              f"third harmonic {figures['third']:.3f} of the fundamental, 1/9 for a triangle")
    log.check(f"{label} mean", abs(figures["mean"] - centre) < 0.0015,
              f"{figures['mean']:.5f} against {centre:.5f}")


@cocotb.test()
async def ssc_depths_across_integer(dut):
    """Every depth at 3.000 GHz, switched on and off while locked, crosses n_int 24 without a restart."""
    log = CheckLog("ssc depths")
    n_int, frac = 24, 0

    # band 7 moved to half a count below W0, so that every depth holds
    # whichever way the count rounds
    tt = curves("tt")
    shift = word_freq(n_int, frac) - ssc_model.COUNT_HZ / 2 - tt.freq(7, VMID)
    table = loop_plant.TuningCurves(tt.freq_hz + shift, tt.vtune_v, name="tt moved")
    apb, loop, t_lock = await lock_case(dut, log, table, "tt 3.000 GHz", word_freq(n_int, frac))
    if t_lock is None:
        loop.stop()
        return
    restarts = [0]
    watch = cocotb.start_soon(count_restarts(dut, restarts))
    t_from = now_s()

    for depth, period in SSC_PERIODS.items():
        label = f"depth {depth}, period {period}"
        error = await apb.write(reg.SSC, reg.ssc(depth=depth, period=period))
        t_on = now_s()
        await wait_us(0.5)
        got = await apb.read(reg.SSC)
        log.check(f"{label} taken and active", error == 0 and got == reg.ssc(depth=depth, period=period)
                  | reg.SSC_ACTIVE, f"pslverr {error}, SSC 0x{got:X}")
        await wait_us(1 + 8 * period * 8e-3)
        ratios = loop.ratios(t_on + 1e-6)
        check_profile(log, label, ratios, n_int, frac, depth, period, periods=4)
        low = min(mean(ratios[i:i + period // 8]) for i in range(0, 2 * period, period // 8))
        log.check(f"{label} below n_int", low < n_int - 0.7 * depth * 0.001 * n_int,
                  f"lowest mean over {period // 8} cycles {low:.4f}")
        error = await apb.write(reg.SSC, reg.ssc(False, depth, period))
        got = await apb.read(reg.SSC)
        log.check(f"{label} switched off", error == 0 and got == reg.ssc(False, depth, period),
                  f"pslverr {error}, SSC 0x{got:X}")

    t_off = now_s()
    await wait_us(2 + 2000 * 8e-3)
    ratios = loop.ratios(t_off + 1e-6)[:2000]
    log.check("back at W0 after the last switch-off", abs(mean(ratios) - n_int) < 0.002,
              f"mean ratio {mean(ratios):.5f} over {len(ratios)} cycles")
    watch.cancel()
    log.check("no modulator restart", restarts[0] == 0, f"{restarts[0]} restarts")
    outside = [r for r in loop.ratios(t_lock) if not 20 <= r <= 28]
    log.check("no ratio outside 20 to 28", not outside, f"ratios {sorted(set(outside))}")
    kept_lock(log, loop, "ssc depths", t_from)
    flags = await status(apb)
    log.check("no lost_lock or word_error", flags & (reg.LOST_LOCK | reg.WORD_ERROR) == 0,
              f"STATUS 0x{flags:X}")
    loop.stop()


def boundary(table, band):
    return (table.freq(band, VMID) + table.freq(band + 1, VMID)) / 2


async def search_word(dut):
    """Whole word that the band search counts against, read during its first count."""
    for _ in range(10000):
        await FallingEdge(dut.ref_clk)
        if value(dut.u_search.phase) == SEARCH_COUNT:
            return value(dut.u_search.word)
    return None


@cocotb.test()
async def ssc_search_at_centre(dut):
    """SSC enabled before the loop starts: the band is searched at W0 - S/2.

    Bands 16 MHz apart put W0 1 MHz above the boundary of bands 5 and 6 and
    its centre word near band 6, with every headroom inside its limit by more
    than the count's rounding.
    """
    log = CheckLog("ssc centre search")
    table = loop_plant.straight_curves(2.80e9, 3.117e9, name="16 MHz steps")
    depth, period = 5, 2000
    n_int, frac = word(boundary(table, 5) + 1e6)
    w0 = ssc_model.whole_word(n_int, frac)
    centre = ssc_model.centre_word(w0, depth)
    band_centre = table_band(table, centre / MODULUS * 125e6)
    band_w0 = table_band(table, w0 / MODULUS * 125e6)
    log.check("words on either side of a band boundary", band_centre != band_w0,
              f"nearest band {band_w0} to W0, {band_centre} to the centre word")

    apb, loop = await start(dut, table)
    await apb.write(reg.FREQ, reg.freq(n_int, frac))
    error = await apb.write(reg.SSC, reg.ssc(depth=depth, period=period))
    await apb.write(reg.CTRL, reg.ctrl())
    searched = await search_word(dut)
    log.check("search counts at the centre word", searched == centre,
              f"word {searched}, {centre} = W0 - S/2, W0 {w0}")
    t_lock = await wait_high(dut.locked, LOCK_US * 1e-6)
    log.check("locks with the profile on", error == 0 and t_lock is not None, f"pslverr {error}")
    if t_lock is None:
        loop.stop()
        return
    log.check("band of the centre word", value(dut.band) == band_centre,
              f"band {value(dut.band)}, {band_centre} expected")
    got = await apb.read(reg.SSC)
    log.check("profile active", got & reg.SSC_ACTIVE, f"SSC 0x{got:X}")
    await wait_us(2 + 4 * period * 8e-3)
    check_profile(log, "centre search", loop.ratios(t_lock + 1e-6), n_int, frac, depth, period,
                  centre=centre / MODULUS)
    vctrl = [v for t, v, *_ in loop.samples if t > t_lock]
    log.check("vctrl over the profile", 0.3 <= min(vctrl) and max(vctrl) <= 0.85,
              f"{min(vctrl):.3f} to {max(vctrl):.3f} V")
    kept_lock(log, loop, "centre search", t_lock)
    loop.stop()


@cocotb.test()
async def ssc_headroom_refused(dut):
    """A depth that the found band cannot hold is refused after the search and while locked.

    Bands 50 MHz apart put the centre word on the boundary of bands 7 and 8,
    where either band lies 3.2 counts or more outside the headroom.
    """
    log = CheckLog("ssc headroom")
    table = loop_plant.straight_curves(2.55e9, 3.38e9, name="50 MHz steps")
    depth, period = 5, 2000
    n_int, frac = word(boundary(table, 7) / (1 - depth * 0.0005))
    w0 = ssc_model.whole_word(n_int, frac)

    apb, loop = await start(dut, table)
    await apb.write(reg.FREQ, reg.freq(n_int, frac))
    error = await apb.write(reg.SSC, reg.ssc(depth=depth, period=period))
    await apb.write(reg.CTRL, reg.ctrl())
    t_enable = now_s()
    t_lock = await wait_high(dut.locked, LOCK_US * 1e-6)
    flags = await status(apb)
    got = await apb.read(reg.SSC)
    log.check("refused after the search", error == 0 and flags & reg.WORD_ERROR
              and got == reg.ssc(False, depth, period),
              f"pslverr {error}, STATUS 0x{flags:X}, SSC 0x{got:X}")
    band_w0 = table_band(table, w0 / MODULUS * 125e6)
    log.check("searched again and locked at W0", t_lock is not None and value(dut.band) == band_w0,
              f"locked {(t_lock - t_enable) * 1e6 if t_lock else math.nan:.1f} us after enable, "
              f"band {value(dut.band)}, {band_w0} nearest to W0")
    if t_lock is None:
        loop.stop()
        return
    await wait_us(SETTLE_US)
    f_out = loop.freq_mean(now_s() - 1e-6, now_s())
    log.check("frequency of W0", abs(f_out / word_freq(n_int, frac) - 1) < 1e-4, f"{f_out / 1e9:.6f} GHz")

    # while locked, depth 5 is refused after the write and the loop stays locked
    await apb.write(reg.STATUS, reg.WORD_ERROR)
    t_from = now_s()
    error = await apb.write(reg.SSC, reg.ssc(depth=depth, period=period))
    flags = await status(apb)
    got = await apb.read(reg.SSC)
    log.check("depth 5 refused while locked", error == 0 and flags & reg.WORD_ERROR
              and got == reg.ssc(False, depth, period),
              f"pslverr {error}, STATUS 0x{flags:X}, SSC 0x{got:X}")
    await wait_us(5)
    ratios = loop.ratios(t_from)
    log.check("word held at W0", abs(mean(ratios) - w0 / MODULUS) < 0.003,
              f"mean ratio {mean(ratios):.5f} over {len(ratios)} cycles, {w0 / MODULUS:.5f} asked")
    kept_lock(log, loop, "headroom refusal", t_from)
    loop.stop()


@cocotb.test()
async def ssc_register_refusals(dut):
    """Depth, period, mode, band_override, the 23.2 floor and FREQ while enabled."""
    log = CheckLog("ssc refusals")
    apb = Apb(dut)
    await reset(dut)

    async def refused(label, address, data, read_address=reg.SSC, want=None):
        before = await apb.read(read_address)
        error = await apb.write(address, data)
        after = await apb.read(read_address)
        flags = await status(apb)
        log.check(f"{label} refused", error == 1 and after == before and flags & reg.WORD_ERROR,
                  f"pslverr {error}, 0x{before:X} then 0x{after:X}, STATUS 0x{flags:X}")
        await apb.write(reg.STATUS, reg.WORD_ERROR)

    async def taken(label, address, data):
        error = await apb.write(address, data)
        got = await apb.read(address)
        flags = await status(apb)
        log.check(f"{label} taken", error == 0 and got == data and flags & reg.WORD_ERROR == 0,
                  f"pslverr {error}, read 0x{got:X}, STATUS 0x{flags:X}")

    await apb.write(reg.FREQ, reg.freq(24, 0))
    for depth in (0, 6, 7):
        await refused(f"depth {depth}", reg.SSC, reg.ssc(depth=depth, period=2000))
    for period in (1893, 2084, 0):
        await refused(f"period {period}", reg.SSC, reg.ssc(depth=3, period=period))
    await taken("switch-off with any fields", reg.SSC, reg.ssc(False, 7, 4095))
    for period in (1894, 2083):
        await taken(f"period {period}", reg.SSC, reg.ssc(depth=3, period=period))
        await taken("switch-off", reg.SSC, reg.ssc(False, 3, period))

    # the 23.2 floor, W0 of the smallest accepted word and one below
    for depth, limit in zip(ssc_model.DEPTHS, ssc_model.FLOOR_LIMITS):
        await apb.write(reg.FREQ, reg.freq(*ssc_model.split_word(limit - 1)))
        await refused(f"depth {depth} below 23.2", reg.SSC, reg.ssc(depth=depth, period=2000))
        await apb.write(reg.FREQ, reg.freq(*ssc_model.split_word(limit)))
        await taken(f"depth {depth} at 23.2", reg.SSC, reg.ssc(depth=depth, period=2000))
        await apb.write(reg.SSC, 0)

    # other modes and band_override
    await apb.write(reg.FREQ, reg.freq(24, 0))
    await apb.write(reg.CTRL, reg.ctrl(False, reg.MODE_CONVENTIONAL))
    await refused("mode 1", reg.SSC, reg.ssc(depth=3, period=2000))
    await apb.write(reg.CTRL, reg.ctrl(False, band_override=True))
    await refused("band_override", reg.SSC, reg.ssc(depth=3, period=2000))
    await apb.write(reg.CTRL, 0)
    await taken("HK mode", reg.SSC, reg.ssc(depth=3, period=2000))
    await refused("mode 1 while enabled", reg.CTRL, reg.ctrl(mode=reg.MODE_CONVENTIONAL), reg.CTRL)
    await refused("band_override while enabled", reg.CTRL, reg.ctrl(band_override=True), reg.CTRL)
    await refused("FREQ while enabled", reg.FREQ, reg.freq(24, 100), reg.FREQ)
    await apb.write(reg.SSC, 0)
    error = await apb.write(reg.FREQ, reg.freq(24, 100))
    log.check("FREQ taken after the switch-off", error == 0, f"pslverr {error}")
