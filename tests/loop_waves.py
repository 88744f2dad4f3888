# ============================================================================
# loop_waves.py   Divider edges and pulses for the whole-deck run tests
# ============================================================================
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop                     # noqa: E402
from model import mash          # noqa: E402

LEAD      = 1.0e-9
INVERTERS = 50e-12
DELAY     = 14e-12
VDD       = 1.2
VCC       = 1.5
IDD       = 10e-3
ICC       = 5e-3
POWER     = (VDD * IDD + VCC * ICC) * 1e3


class Corner:
    vdd = VDD
    vcc = VCC


def divider_edges(count, slip=None):
    """Divider edges of the reset count and the modulator's words, DELAY after
    an oscillator edge at F_TARGET; `slip` moves one edge a clock later."""
    words = mash.register_words(loop.NINT, loop.FRAC, count)
    clocks = np.concatenate(([4, 4 + 8], 12 + np.cumsum(words[:count - 2])))
    if slip is not None:
        clocks[slip] += 1
    return clocks / loop.F_TARGET + DELAY, words


def pulse(time, edges, width):
    """Logic pulses rising at the edges, 20 ps ramps."""
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / 20e-12 + 0.5, 0, 1) - np.clip((time - edge - width) / 20e-12 + 0.5, 0, 1)
    return VDD * value
