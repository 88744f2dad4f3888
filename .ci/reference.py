#!/usr/bin/env python3
# ============================================================================
# reference.py   CPU seconds of the CI reference deck
# ============================================================================
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/reference.sp"
FIGURES = {f"{kind}_{tag}" for kind in ("wup", "wdn", "q") for tag in ("p1000", "p100", "zero", "m100", "m1000")}
END = "reference deck complete"
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|aborted|interrupted|failed|no such")


class ReferenceError(Exception):
    pass


def check(text, status):
    """Fail unless the run ended normally with every figure measured."""
    if status != 0:
        raise ReferenceError(f"ngspice exited with status {status}")
    failure = FAILURE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0].strip()
        raise ReferenceError(f"the log shows: {line}")
    if END not in text:
        raise ReferenceError("the run stopped before its end")
    found = set(re.findall(r"(?m)^(\w+)\s+=\s+-?\d", text))
    missing = sorted(FIGURES - found)
    if missing:
        raise ReferenceError(f"figures missing from the log: {', '.join(missing)}")


def run(folder):
    """Run the deck once on one thread in folder; return its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / "reference.log"

    # HOME is the run folder so that no user's .spiceinit reaches the deck
    environment = dict(os.environ, HOME=str(folder))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(DECK)], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    check(log_path.read_text(errors="replace"), os.waitstatus_to_exitcode(status))
    return usage.ru_utime + usage.ru_stime


def main(arguments):
    if len(arguments) != 1:
        print("usage: reference.py FOLDER", file=sys.stderr)
        return 2
    try:
        seconds = run(pathlib.Path(arguments[0]))
    except (ReferenceError, OSError) as error:
        print(f"reference deck failed: {error}", file=sys.stderr)
        return 1
    print(f"{seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
