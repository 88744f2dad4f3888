#!/usr/bin/env python3
# ============================================================================
# run.py   Stock OpenROAD flow of the logic and its routed figures
# ============================================================================
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
FLOW  = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "clkgen" / "base"

# threads of the flow, two unless FLOW_CORES says otherwise
CORES = int(os.environ.get("FLOW_CORES", "2"))

# the kit's Liberty, one corner a session
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "crossings", "unbounded_crossings",
                  "area_um2", "cells", "flops")

# a worst slack this large means that no path was timed
SLACK_LIMIT_NS = 1000.0


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parsers
# ----------------------------------------------------------------------------

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def parse_figures(text, names, source="report"):
    """The named 'name = number' lines, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{source} gives {name} twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{source} gives {name} as {value!r}") from None
        if not math.isfinite(number):
            raise FlowError(f"{source} gives {name} as {value!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{source} lacks {', '.join(missing)}")
    return found


def parse_timing(text, source="timing report"):
    figures = parse_figures(text, TIMING_FIGURES, source)
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) >= SLACK_LIMIT_NS:
            raise FlowError(f"{source} gives {name} = {figures[name]:g}, so no path was timed")
    if figures["crossings"] < 1:
        raise FlowError(f"{source} times no path between the two clocks")
    return figures


def check_crossings(corners):
    """Every path between the clocks ends under a bound of the SDC, at every corner."""
    for corner, figures in corners.items():
        if figures["unbounded_crossings"] != 0:
            raise FlowError(f"the {corner} corner has paths between the clocks without "
                            f"a bound of their own: {figures['unbounded_crossings']:.0f}")


def parse_route_violations(text, source="route log"):
    """Violations left by the detailed router's last iteration."""
    count, complete = None, False
    for line in text.splitlines():
        if "Number of violations" in line:
            match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line.strip())
            if not match:
                raise FlowError(f"{source} has an unreadable count: {line.strip()!r}")
            count, complete = int(match.group(1)), False
        elif line.strip() == "[INFO DRT-0198] Complete detail routing.":
            complete = True
    if count is None:
        raise FlowError(f"{source} reports no violation count")

    # after an antenna repair the router runs again, and its last run counts
    if not complete:
        raise FlowError(f"{source} does not reach the end of detailed routing")
    return count


def count_drc_markers(text):
    """Markers in the detailed router's DRC file, one 'violation type' each."""
    return len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))


def route_violations(log_text, drc_text=None):
    """The last count of the log, which the DRC file, where written, must hold."""
    violations = parse_route_violations(log_text)
    if drc_text is not None and count_drc_markers(drc_text) != violations:
        raise FlowError(f"the DRC file holds {count_drc_markers(drc_text)} markers "
                        f"and the route log {violations} violations")
    return violations


def worst_of(corners):
    """Worst setup and hold slack over the corners."""
    if not corners:
        raise FlowError("no corner was timed")
    return {
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners.values()),
        "hold_slack_ns":  min(figures["hold_slack_ns"] for figures in corners.values()),
    }


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_logged(command, log, cwd, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command))} failed, see {log}")


def run_flow(flow_home):
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"NUM_CORES={CORES}", "finish"]
    run_logged(command, BUILD / "flow.log", BUILD)


def time_corner(flow_home, corner, library):
    results = BUILD / "results" / STAGE
    env = dict(os.environ,
               TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_SDC=str(FLOW / "clkgen.sdc"),
               TIMING_LIB=str(flow_home / "platforms" / "ihp-sg13g2" / "lib" / library))
    for name in ("TIMING_ODB", "TIMING_SPEF"):
        if not Path(env[name]).is_file():
            raise FlowError(f"{env[name]} is missing")
    log = BUILD / f"timing_{corner}.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
                str(FLOW / "timing.tcl")], log, BUILD, env)
    return parse_timing(read_report(log), log.name)


def routed_violations():
    log = read_report(BUILD / "logs" / STAGE / "5_2_route.log")
    markers = BUILD / "reports" / STAGE / "5_route_drc.rpt"
    return route_violations(log, markers.read_text() if markers.is_file() else None)


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS flow")

    start = time.time()
    run_flow(flow_home)
    corners = {corner: time_corner(flow_home, corner, library)
               for corner, library in CORNERS.items()}
    worst = worst_of(corners)
    violations = routed_violations()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    slow = corners["slow"]
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.3f}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.3f}")
    print(f"route_violations = {violations}")
    print(f"crossings = {slow['crossings']:.0f}")
    print(f"area_um2 = {slow['area_um2']:.1f}")
    print(f"cells = {slow['cells']:.0f}")
    print(f"flops = {slow['flops']:.0f}")
    print(f"flow CPU {usage.ru_utime + usage.ru_stime:.0f} s, wall {time.time() - start:.0f} s, "
          f"run folder {BUILD}", file=sys.stderr)
    check_crossings(corners)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
