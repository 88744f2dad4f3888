#!/usr/bin/env python3
# ============================================================================
# vco_plot.py   Tuning curves of every band from a tuning table
# ============================================================================
import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WINDOW = (2.90, 3.04)


def main(table_path, image_path, title):
    curves = defaultdict(list)
    with open(table_path, newline="") as handle:
        for row in csv.DictReader(handle):
            curves[int(row["band"])].append((float(row["vtune"]), float(row["freq_hz"]) / 1e9))
    if len(curves) < 2:
        raise SystemExit(f"{table_path} holds fewer than two bands")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.axhspan(*WINDOW, color="0.9", label="output range")
    for band in sorted(curves):
        vtunes, freqs = zip(*sorted(curves[band]))
        axes.plot(vtunes, freqs, marker=".", linewidth=1, color=plt.cm.viridis(band / 15))
        axes.annotate(str(band), (vtunes[-1], freqs[-1]), xytext=(3, -2),
                      textcoords="offset points", fontsize=7)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.set_xlim(0.28, 0.9)
    axes.grid(linewidth=0.3)
    axes.legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    figure.savefig(image_path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: vco_plot.py TUNING_CSV IMAGE_PNG TITLE")
    main(*sys.argv[1:])
