#!/usr/bin/env python3
# ============================================================================
# crossings_table.py   Tables of the crossing runs for the datasheet
# ============================================================================
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

ROW = re.compile(r"^row (\w+), (.+?): (\S+)(?: (\S+))? \((.+?)\) at ([^;\s]+)(?:;.*)?$")
UNMEASURED = re.compile(r"^row (\w+), (not measured|failed)\b")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class TableError(RuntimeError):
    """A run whose log holds nothing to tabulate."""


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------
def rows_of(log_text):
    """Rows judged in one signoff sim log: name -> (status, value, unit, limit)."""
    rows = {}
    for line in log_text.splitlines():
        found = ROW.match(line.strip())
        if found:
            name, status, value, unit, limit, _ = found.groups()
            rows[name] = (status, value, unit or "", limit)
            continue
        found = UNMEASURED.match(line.strip())
        if found:
            rows[found[1]] = (found[2], "", "", "")
    return rows


def figures_of(run_log_text):
    """Every 'name = number' line a bench printed, the last value of a name kept."""
    figures = {}
    for line in run_log_text.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found[1]] = f"{float(found[2]):.5g}"
    return figures


def short_status(status):
    """met, or the miss in bold: missed, not measured or the tool's own words."""
    if status.startswith("met"):
        return "met"
    if status.startswith("missed") or status.startswith("not met"):
        return "**missed**"
    return f"**{status.split(':')[0]}**"


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def bench_tables(outs, bench, corners):
    """Markdown of one bench: its rows at each corner, then its other figures. Each
    corner's run is taken from the first folder of outs that holds it."""
    rows, figures = {}, {}
    for corner in corners:
        found = [Path(out) for out in outs if (Path(out) / f"{bench}-{corner}.log").exists()]
        if not found:
            continue
        out = found[0]
        rows[corner] = rows_of((out / f"{bench}-{corner}.log").read_text())
        logs = [path for kind in ("run", "post", "command")
                for path in sorted((out / f"{bench}-{corner}" / "spec" / bench).glob(f"{corner}/{kind}.log"))]
        figures[corner] = figures_of("\n".join(path.read_text() for path in logs))
    if not rows:
        raise TableError(f"no run of {bench} in {', '.join(map(str, outs))}")
    shown = [corner for corner in corners if corner in rows]
    names = list(dict.fromkeys(name for corner in shown for name in rows[corner]))
    lines = ["| Row | Limit | " + " | ".join(shown) + " |",
             "|---|---|" + "---|" * len(shown)]
    for name in names:
        limit = next((rows[c][name][3] + (f" {rows[c][name][2]}" if rows[c][name][2] else "")
                      for c in shown if name in rows[c] and rows[c][name][3]), "")
        cells = []
        for corner in shown:
            if name in rows[corner]:
                status, value, _, _ = rows[corner][name]
                cells.append(f"{value} {short_status(status)}".strip())
            else:
                cells.append("not run")
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
    others = list(dict.fromkeys(name for corner in shown for name in figures[corner]))
    if others:
        lines += ["", "| Figure | " + " | ".join(shown) + " |", "|---|" + "---|" * len(shown)]
        for name in others:
            lines.append(f"| {name} | " + " | ".join(figures[c].get(name, "") for c in shown) + " |")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Loop figures of the model bench
# ----------------------------------------------------------------------------
SPECIFICATION = "signoff/clkgen.limits.toml"
LOOP_BENCHES  = ("model_crossing", "model")          # first found at each corner
TWIN          = "crossing_"                          # prefix of a row's twin in benches/crossings.toml

# figure, row of the model bench (None: printed only), words, unit
LOOP_LINES = (
    ("band_overlap_mhz",       "band_overlap",        "Band overlap",                         "MHz"),
    ("phase_margin_deg",       "phase_margin",        "Phase margin",                         "deg"),
    ("crossover_min_mhz",      None,                  "Crossover, least",                     "MHz"),
    ("crossover_max_mhz",      None,                  "Crossover, largest",                   "MHz"),
    ("closed_bw_min_mhz",      None,                  "Closed-loop -3 dB bandwidth, least",   "MHz"),
    ("closed_bw_max_mhz",      None,                  "Closed-loop -3 dB bandwidth, largest", "MHz"),
    ("jitter_ps",              "jitter",              "Jitter, 10 kHz to 30 MHz (estimate)",  "ps"),
    ("ref_spur_dbc",           "ref_spur",            "Reference spur",                       "dBc"),
    ("frac_spur_dbc",          "frac_spur",           "Fractional spur",                      "dBc"),
    ("vctrl_min_v",            "vctrl_low",           "vctrl in lock, least",                 "V"),
    ("vctrl_max_v",            "vctrl_high",          "vctrl in lock, largest",               "V"),
    ("pulse_zero_lead_min_ns", "pump_zero_lead_low",  "Zero-charge lead, least",              "ns"),
    ("pulse_zero_lead_max_ns", "pump_zero_lead_high", "Zero-charge lead, largest",            "ns"),
    ("pulse_slope_error_pct",  "pump_slope",          "Pump slope error",                     "%"),
    ("pump_gain_ua",           None,                  "Pump slope at 0.6 V",                  "uA"),
    ("lock_time_us",           "lock_time",           "Lock from reset",                      "us"),
)


def specification_rows(path=ROOT / SPECIFICATION):
    with open(path, "rb") as handle:
        return {row["name"] for row in tomllib.load(handle).get("spec", [])}


def loop_run(outs, corner, benches=LOOP_BENCHES):
    """(bench, rows, figures, CPU seconds) of the first model run at corner in outs.
    The CPU comes from the runner's cpu.csv beside the run."""
    for out in map(Path, outs):
        for bench in benches:
            log = out / f"{bench}-{corner}.log"
            if not log.exists():
                continue
            command = out / f"{bench}-{corner}" / "spec" / bench / corner / "command.log"
            if not command.exists():
                raise TableError(f"{command}: missing")
            cpu = None
            if (out / "cpu.csv").exists():
                with open(out / "cpu.csv", newline="") as handle:
                    cpu = next((row["cpu_s"] for row in csv.DictReader(handle)
                                if row["bench"] == bench and row["corner"] == corner), None)
            if cpu is None:
                raise TableError(f"{out / 'cpu.csv'}: no CPU of {bench} at {corner}")
            return bench, rows_of(log.read_text()), figures_of(command.read_text()), cpu
    raise TableError(f"no model run at {corner} in {', '.join(map(str, outs))}")


def row_of(rows, name):
    return rows.get(TWIN + name) or rows.get(name)


def loop_table(outs, corners, specification=None):
    """Markdown of the loop figures at each corner, each judged by its row where it
    has one, and the CPU of each run."""
    specification = specification_rows() if specification is None else specification
    runs = {corner: loop_run(outs, corner) for corner in corners}
    lines = ["| Figure | Unit | Limit | Set by | " + " | ".join(corners) + " |",
             "|---|---|---|---|" + "---|" * len(corners)]
    for figure, row, words, unit in LOOP_LINES:
        limit, owner, cells = "", "", []
        for corner in corners:
            _, rows, figures, _ = runs[corner]
            value = figures.get(figure, "")
            if row is None:
                cells.append(value or "**no figure**")
                continue
            judged = row_of(rows, row)
            if judged is None:
                raise TableError(f"row {row} was not judged at {corner}")
            status, _, _, bound = judged
            limit = limit or bound
            cells.append(f"{value} {short_status(status)}".strip())
        if row is not None:
            owner = f"specification ({row})" if row in specification else f"project ({row})"
        lines.append(f"| {words} | {unit} | {limit} | {owner} | " + " | ".join(cells) + " |")
    lines.append("| CPU of the run | s | | | " + " | ".join(runs[c][3] for c in corners) + " |")
    return "\n".join(lines)


def loop_misses(outs, corners):
    """Markdown list of every row of the model runs that was not met, by corner."""
    lines = []
    for corner in corners:
        bench, rows, _, _ = loop_run(outs, corner)
        for name, (status, value, unit, bound) in rows.items():
            if not status.startswith("met"):
                figure = f"{value} {unit}".strip() or "no figure"
                lines.append(f"| {corner} | {name.removeprefix(TWIN)} | {figure} | {bound} | "
                             f"{short_status(status)} |")
    if not lines:
        return "Every row was met at every corner."
    return "\n".join(["| Corner | Row | Figure | Limit | Status |", "|---|---|---|---|---|", *lines])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of the crossing runs")
    parser.add_argument("benches", help="benches, with commas, or loop for the model bench's loop figures")
    parser.add_argument("--corner", required=True, help="corners, with commas")
    parser.add_argument("--out", action="append", required=True, help="run folders, searched in order")
    options = parser.parse_args(argv)
    corners = options.corner.split(",")
    if options.benches == "loop":
        print(f"{loop_table(options.out, corners)}\n\n{loop_misses(options.out, corners)}")
        return
    for bench in options.benches.split(","):
        print(f"### {bench}\n\n{bench_tables(options.out, bench, corners)}\n")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        sys.exit(1)
