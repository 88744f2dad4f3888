#!/usr/bin/env python3
# ============================================================================
# noise_plot.py   Output phase noise by source, plotted
# ============================================================================
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import filter as lpf  # noqa: E402
from model import loop, noise    # noqa: E402

BOLTZMANN_4KT = 4 * 1.380649e-23 * 300.15

# ----------------------------------------------------------------------------
# First-cut inputs, none measured
# ----------------------------------------------------------------------------
# Filter as drawn in cells/lpf.spice with the varactor load at vtune 0.6 V,
# the loop at band 8 (Icp 120 uA, Kvco 140 MHz/V, 2.97 GHz). The oscillator is
# the -108 dBc/Hz budget at 1 MHz with a 100 kHz flicker corner, the pump and
# the bleed are 4kT gm at 0.18 and 0.15 mS, the reference is a -150 dBc/Hz floor.
FIRST_CUT_FILTER = lpf.LPF
FIRST_CUT_LOOP   = loop.LoopParams(icp_a=120e-6, kvco_hz_v=140e6, n=23.76, z=FIRST_CUT_FILTER)
CARRIER          = 2.97e9


def first_cut_sources(f_hz=noise.OFFSETS):
    f_osc = np.geomspace(1e3, 1e8, 101)
    l_osc = -108 - 20 * np.log10(f_osc / 1e6) + 10 * np.log10(1 + 100e3 / f_osc)
    l_osc = 10 * np.log10(10 ** (l_osc / 10) + 10 ** (-155 / 10))
    resistors = FIRST_CUT_FILTER.resistor_noise(f_hz)
    return {
        "oscillator": noise.Oscillator(f_osc, l_osc),
        "pump":       noise.PumpCurrent(BOLTZMANN_4KT * 0.18e-3),
        "bleed":      noise.PumpCurrent(BOLTZMANN_4KT * 0.15e-3),
        "filter":     noise.VtVoltage(f_hz, sum(resistors.values())),
        "reference":  noise.Reference(-150.0),
        "modulator":  noise.Modulator(3),
    }


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(f_hz, by_source, carrier_hz, image_path, title):
    """Phase noise of each source and the total, jitter of each in the legend."""
    total = noise.total(by_source)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, level in by_source.items():
        jitter = noise.jitter_ps(f_hz, level, carrier_hz=carrier_hz) * 1e3
        axes.semilogx(f_hz, level, linewidth=1, label=f"{name} ({jitter:.0f} fs)")
    jitter = noise.jitter_ps(f_hz, total, carrier_hz=carrier_hz)
    axes.semilogx(f_hz, total, color="black", linewidth=1.6, label=f"total ({jitter:.2f} ps rms)")
    axes.axvspan(10e3, 30e6, color="0.94", zorder=0)
    axes.set_xlim(f_hz[0], f_hz[-1])
    axes.set_ylim(-170, -80)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=8)
    axes.grid(linewidth=0.3, which="both")
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(image_path)
    plt.close(figure)
    return jitter


if __name__ == "__main__":
    image = sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "doc" / "phase_noise_tt.png")
    offsets = noise.OFFSETS
    levels = noise.noise_by_source(FIRST_CUT_LOOP, first_cut_sources(offsets), offsets)
    rms = plot(offsets, levels, CARRIER, image,
               "Output phase noise by source at tt (model/noise_plot.py), model estimate from first-cut inputs\n"
               "not measured: oscillator -108 dBc/Hz at 1 MHz, pump and bleed 4kT gm, reference -150 dBc/Hz")
    print(f"jitter_ps = {rms:.3f}")
