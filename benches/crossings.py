#!/usr/bin/env python3
# ============================================================================
# crossings.py   Shortest bench of each block at the crossings
# ============================================================================
import argparse
import csv
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# ----------------------------------------------------------------------------
# Benches and crossings
# ----------------------------------------------------------------------------
CLKGEN    = "benches/crossings.toml"
DIV23     = "benches/crossings_div23.toml"
CROSSINGS = ("ss_cold", "ff_hot", "ss_rc_fast", "ff_rc_slow")
OUT       = Path("build/crossings")

# (block, config, bench, extra arguments), longest first so that two cores stay busy
BENCHES = (
    ("loop model",              CLKGEN, "model_crossing", ()),
    ("div23_cmos and cmos2cml", CLKGEN, "divider",    ()),
    ("oscillator, buffer, filter", CLKGEN, "vco_short", ()),
    ("pfd",                     CLKGEN, "pfd",        ()),
    ("obuf",                    CLKGEN, "obuf",       ()),
    ("cml2cmos",                CLKGEN, "cml2cmos",   ()),
    ("div23_cml",               DIV23,  "div23_cell", ()),
    ("bias",                    CLKGEN, "bias",       ()),
    ("cpump",                   CLKGEN, "pump",       ("--samples", "0")),
)


class RunError(RuntimeError):
    """A bench that could not be started or whose folder holds no table."""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def folder_of(bench, corner, out=OUT):
    return Path(out) / f"{bench}-{corner}"


def command_of(config, bench, corner, extra, folder, signoff="signoff"):
    return [signoff, "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(folder), *extra]


def run_one(config, bench, corner, extra, out=OUT, signoff="signoff"):
    """Run one bench at one corner. Returns (exit code, CPU seconds of the run and
    its children, wall seconds)."""
    folder = folder_of(bench, corner, out)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = command_of(config, bench, corner, extra, folder, signoff)
    log = Path(out) / f"{bench}-{corner}.log"
    start = time.monotonic()
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, time.monotonic() - start


def plan(corners, only=None, benches=BENCHES):
    chosen = [entry for entry in benches if only is None or entry[2] in only]
    if only is not None and len(chosen) != len(set(only)):
        known = ", ".join(entry[2] for entry in benches)
        raise RunError(f"unknown bench among {', '.join(only)}; known: {known}")
    return [(entry, corner) for entry in chosen for corner in corners]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Shortest bench of each block at the crossings")
    parser.add_argument("--corner", default=",".join(CROSSINGS), help="corners, with commas")
    parser.add_argument("--only", help="benches, with commas")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, one core each")
    parser.add_argument("--out", default=str(OUT))
    options = parser.parse_args(argv)
    runs = plan(options.corner.split(","), options.only.split(",") if options.only else None)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    def one(item):
        (block, config, bench, extra), corner = item
        code, cpu, wall = run_one(config, bench, corner, extra, out)
        print(f"{bench:10s} {corner:11s} exit {code}  {cpu:8.1f} CPU s  {wall:8.1f} s", flush=True)
        return {"block": block, "bench": bench, "corner": corner, "exit": code,
                "cpu_s": f"{cpu:.1f}", "wall_s": f"{wall:.1f}"}

    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        rows = list(pool.map(one, runs))

    path = out / "cpu.csv"
    old = []
    if path.exists():
        with open(path, newline="") as handle:
            done = {(row["bench"], row["corner"]) for row in rows}
            old = [row for row in csv.DictReader(handle) if (row["bench"], row["corner"]) not in done]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(old + rows)
    total = sum(float(row["cpu_s"]) for row in rows)
    print(f"{len(rows)} runs, {total:.1f} CPU s, table in {path}")
    return 1 if any(row["exit"] != 0 for row in rows) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)
