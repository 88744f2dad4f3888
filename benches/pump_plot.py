#!/usr/bin/env python3
# ============================================================================
# pump_plot.py   Plot of pump charge against reference lead
# ============================================================================
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STYLES = {0.4: ":", 0.6: "-", 0.8: "--"}
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def read_curve(folder):
    folder = Path(folder)
    corner = (folder / "corner.txt").read_text().split()[0]
    with open(folder / "pump_curve.csv", newline="") as handle:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
    if not rows:
        raise ValueError(f"{folder / 'pump_curve.csv'}: no rows")
    return corner, rows


def main(folders, output):
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    for folder in folders:
        corner, rows = read_curve(folder)
        for vctrl in sorted({row["vctrl_v"] for row in rows}):
            chosen = sorted((row["lead_ns"], row["charge_fc"]) for row in rows if row["vctrl_v"] == vctrl)
            leads, charges = zip(*chosen)
            axes.plot(leads, charges, STYLES.get(vctrl, "-"), marker=".", color=COLOURS.get(corner),
                      label=f"{corner}, vctrl {vctrl:.1f} V")
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("reference lead (ns)")
    axes.set_ylabel("net charge a cycle (fC)")
    axes.set_title("Pump charge against lead, icp_sel 10 (schematic)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: pump_plot.py OUTPUT.png RUN_FOLDER...")
    main(sys.argv[2:], sys.argv[1])
