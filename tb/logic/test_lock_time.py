# ============================================================================
# test_lock_time.py   Lock from reset through the band search
# ============================================================================
import json
import os

import cocotb
from cocotb.triggers import Timer

import registers as reg
from harness import loop_plant, now_s, start, wait_high, word

TIMEOUT_S = 60e-6
TRACE_S   = 8e-6      # kept after lock


@cocotb.test()
async def lock_from_reset(dut):
    table  = loop_plant.TuningCurves.from_csv(os.environ["LOCK_CURVES"])
    params = loop_plant.LoopParams.from_mapping(json.loads(os.environ.get("LOCK_PARAMS", "{}")))
    n_int, frac = word(float(os.environ.get("LOCK_FREQ_HZ", "2.97e9")))

    apb, loop = await start(dut, table, params)
    t_reset = now_s()
    await apb.write(reg.FREQ, reg.freq(n_int, frac))
    await apb.write(reg.CTRL, reg.ctrl())
    t_lock = await wait_high(dut.locked, TIMEOUT_S)
    if t_lock is not None:
        await Timer(round(TRACE_S * 1e12), "ps")
    loop.stop()

    trace = [(t - t_reset, vctrl, band, locked) for t, vctrl, band, locked, _ in loop.samples]
    result = {
        "lock_time_us": None if t_lock is None else (t_lock - t_reset) * 1e6,
        "band":         loop.plant.controls.band,
        "vctrl_v":      loop.plant.vctrl,
        "n_int":        n_int,
        "frac":         frac,
        "trace":        trace[::4],
    }
    with open(os.environ["LOCK_RESULT"], "w") as stream:
        json.dump(result, stream)
