#!/usr/bin/env python3
# ============================================================================
# crossings_table.py   Tables of the crossing runs for the datasheet
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of the crossing runs")
    parser.add_argument("benches", help="benches, with commas")
    parser.add_argument("--corner", required=True, help="corners, with commas")
    parser.add_argument("--out", action="append", required=True, help="run folders, searched in order")
    options = parser.parse_args(argv)
    corners = options.corner.split(",")
    for bench in options.benches.split(","):
        print(f"### {bench}\n\n{bench_tables(options.out, bench, corners)}\n")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        sys.exit(1)
