#!/usr/bin/env python3
# ============================================================================
# logic.py   Self-checking logic bench around the loop plant
# ============================================================================
import argparse
import json
import os
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import plant  # noqa: E402

TOP     = "clkgen_ctrl"
TB      = ROOT / "tb" / "logic"
CORNERS = ("tt", "slow", "fast")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Icarus under cocotb
# ----------------------------------------------------------------------------

def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(source.stem == TOP for source in sources):
        raise BenchError(f"rtl/{TOP}.sv is missing")
    return sources


def run_cocotb(folder, module, environment, testcase=None, sources=None):
    """Build the RTL in folder and run one test module, returning the tests that failed."""
    from cocotb_tools.runner import get_runner

    folder  = Path(folder)
    results = folder / f"{module}.jsonl"
    xml     = folder / f"{module}.xml"
    results.unlink(missing_ok=True)

    for path in (str(TB), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    runner = get_runner("icarus")
    runner.build(sources=sources or rtl_sources(), hdl_toplevel=TOP, build_dir=folder / "sim_build",
                 timescale=("1ns", "1ps"), log_file=folder / "build.log")
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                test_dir=folder, results_xml=str(xml), testcase=testcase, seed=1,
                extra_env={**environment, "LOGIC_RESULTS": str(results)},
                log_file=folder / f"{module}.log")
    return read_failed_tests(xml)


def read_results(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing, so no case ran")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            records.append(json.loads(line))
        except json.JSONDecodeError:
            raise BenchError(f"{path} line {number} is not a record: {line!r}")
    return records


def read_failed_tests(path):
    """Names of the tests that ended in an error or a failed assertion."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    tree = ElementTree.parse(path)
    failed = []
    for case in tree.iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    if not list(tree.iter("testcase")):
        raise BenchError(f"{path} lists no test")
    return failed


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def summary(records, failed_tests):
    checks   = [record for record in records if "check" in record]
    failures = [record for record in checks if not record["passed"]]
    figures  = {record["figure"]: record["value"] for record in records if "figure" in record}
    if "unknown_outputs" not in figures:
        raise BenchError("the reset test gave no count of unknown outputs")
    return {
        "failures":        len(failures) + len(failed_tests),
        "checks":          len(checks),
        "unknown_outputs": figures["unknown_outputs"],
        "failed":          [f"{r['case']}: {r['check']} ({r['detail']})" for r in failures]
                           + [f"test {name} stopped with an error" for name in failed_tests],
    }


def main():
    parser = argparse.ArgumentParser(description="logic bench")
    parser.add_argument("--curves", default=str(ROOT / "model" / "curves"),
                        help="folder of tt.csv, slow.csv and fast.csv")
    parser.add_argument("--testcase", default=None, help="run only the named tests (comma list)")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    curves = Path(args.curves).resolve()
    for corner in CORNERS:
        plant.TuningCurves.from_csv(curves / f"{corner}.csv")

    testcase = args.testcase.split(",") if args.testcase else None
    failed_tests = run_cocotb(folder, "test_logic", {"LOGIC_CURVES": str(curves)}, testcase)
    records = read_results(folder / "test_logic.jsonl")
    result = summary(records, failed_tests)

    for line in result["failed"]:
        print(f"failed: {line}", file=sys.stderr)
    print(f"failures = {result['failures']}")
    print(f"checks = {result['checks']}")
    print(f"unknown_outputs = {result['unknown_outputs']}")
    print(f"run folder: {folder}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, plant.CurveError, OSError, RuntimeError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
