#!/usr/bin/env python3
# ============================================================================
# results_table.py   Results tables of one whole sign-off run
# ============================================================================
"""Write the results tables of README section 3 and datasheet section 14.

The tables are read from the values files that `signoff run` leaves in
build/signoff/NAME/spec/values.csv, one line a row and corner. Given --values,
the script copies each file to doc/results/NAME-values.csv under a header that
holds the run's commit and description, and then writes the tables. Without
--values it reads those committed copies again, so the tables can be made
anew from the tree alone.

    python3 benches/results_table.py --commit d8e8de4 \\
        --run ".ci/run on a clean clone, 8 cores" \\
        --values clkgen=build/signoff/clkgen/spec/values.csv \\
        --values div23_cml=build/signoff/div23_cml/spec/values.csv

A figure that the table needs and the files do not give, a line that cannot
be read, or files from different commits stop the script with no table
written.
"""
import argparse
import csv
import io
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "doc" / "results"
README = ROOT / "README.md"
DATASHEET = ROOT / "doc" / "datasheet.md"

CORNERS = ("tt", "slow", "fast")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(tt|slow|fast)(?: sample (\d+))?$")
HEADER = re.compile(r"^#\s*(\w+):\s*(.*?)\s*$")
CONFIGURATIONS = ("clkgen", "div23_cml")

BEGIN = "<!-- results_table.py: begin -->"
END = "<!-- results_table.py: end -->"


class ResultsError(RuntimeError):
    """A values file or a document that the tables cannot be made from."""


# ----------------------------------------------------------------------------
# Lines of the table
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Line:
    figure: str
    limit: str
    rows: tuple
    digits: str
    source: str
    corners: tuple = CORNERS
    join: str = ", "
    worst: str = ""


# Each row is CONFIGURATION:ROW. A row judged at one corner only (the logic,
# the modulator and the power) fills the tt column and leaves the others empty.
# worst picks over the mismatch seeds, whose lines carry "CORNER sample N".
LINES = (
    Line("Lowest and highest frequency of the band set (GHz)", "at most 2.90, at least 3.04",
         ("clkgen:band_low", "clkgen:band_high"), ".3f", "model bench (transistors)"),
    Line("Least band overlap inside the range (MHz)", "at least 0",
         ("clkgen:band_overlap",), ".1f", "model bench (transistors)"),
    Line("Phase margin, worst band (deg)", "at least 50",
         ("clkgen:phase_margin",), ".1f", "model"),
    Line("Integrated jitter, 10 kHz to 30 MHz (ps)", "at most 1.5",
         ("clkgen:jitter",), ".2f", "model, estimate"),
    Line("Reference spur (dBc)", "at most -45",
         ("clkgen:ref_spur",), ".1f",
         "model with the pump's locked current and the measured oscillator gain"),
    Line("Worst fractional spur (dBc)", "at most -40",
         ("clkgen:frac_spur",), ".1f", "model with the measured pump curve"),
    Line("Lock from reset, band search included (us)", "at most 40",
         ("clkgen:lock_time",), ".1f", "RTL under cocotb with the fitted model"),
    Line("Pump mismatch, untrimmed / worst of 20 seeds (%)", "at most 3",
         ("clkgen:pump_mismatch", "clkgen:pump_mismatch_seeds"), ".2f",
         "pump bench (transistors)", join=" / ", worst="largest"),
    Line("Divider cycles off the commanded ratio, of 98", "0",
         ("clkgen:divider_ratio",), ".0f", "divider bench, extracted divider"),
    Line("Settled frequency error, closed loop (ppm)", "at most 10",
         ("clkgen:lock",), ".2f", "loop bench, settling run"),
    Line("Divider cycles off the commanded ratio in lock", "0",
         ("clkgen:lock_count",), ".0f", "loop bench, all transistors, extracted divider"),
    Line("Pump correction opposes a phase offset (1 = right sign)", "1",
         ("clkgen:lock_sign",), ".0f",
         "loop bench, ten-cycle run at +400 ps, all transistors, extracted divider"),
    Line("Start of the settling run behind lock (ps)", "at least 950",
         ("clkgen:loop_start",), ".0f", "loop bench, settling run"),
    Line("Model against transistors, response to the start (%)", "at most 20",
         ("clkgen:model_agreement",), ".1f", "loop bench and model"),
    Line("Power of the locked loop (mW)", "at most 90",
         ("clkgen:power",), ".2f", "loop bench, all transistors, extracted divider",
         corners=("tt",)),
    Line("Spread spectrum at 0.5 %: peak reduction, 100 kHz RBW (dB)", "at least 10",
         ("clkgen:ssc_peak_reduction",), ".1f", "model"),
    Line("Spread spectrum at 0.5 %: vctrl over a profile after a full temperature swing (V)",
         "0.30 to 0.85", ("clkgen:ssc_vctrl_min", "clkgen:ssc_vctrl_max"), ".3f",
         "model, words that the registers accept", join=" to "),
    Line("CML divider cell alone at 3.5 GHz, count errors / delay (ps)", "0 / at most 140",
         ("div23_cml:cell_count", "div23_cml:cell_delay"), ".1f",
         "div23_cell bench, extracted", join=" / "),
    Line("HK-MASH period, 8 bits, one-LSB input", "14,457,349",
         ("clkgen:mash_period",), ",.0f", "mash bench (model)", corners=("tt",)),
    Line("RTL words that differ from the model, modes 0 / 1 / 2 / 3", "0 each",
         ("clkgen:mash_match", "clkgen:mash_match_conventional",
          "clkgen:mash_match_dithered", "clkgen:mash_match_integer"), ".0f",
         "mash bench (Icarus against the model)", corners=("tt",), join=" / "),
    Line("Logic bench failures / unknown outputs after reset", "0 / 0",
         ("clkgen:logic_bench", "clkgen:logic_reset"), ".0f",
         "logic bench (Icarus under cocotb)", corners=("tt",), join=" / "),
    Line("Logic routed: setup slack at slow, hold slack at fast (ns), violations",
         "at least 0, 0", ("clkgen:flow_setup", "clkgen:flow_hold", "clkgen:flow_route"),
         ".3f", "flow bench (OpenROAD, routed layout)", corners=("tt",)),
)

# integer counts keep no decimals even on a line of decimals
COUNTS = {"div23_cml:cell_count", "clkgen:flow_route"}


# ----------------------------------------------------------------------------
# Values files
# ----------------------------------------------------------------------------
def read_values(text, name="values"):
    """Header and lines of one values file: ({key: text}, {(row, corner): [(sample, value)]})."""
    header = {}
    body = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            found = HEADER.match(line)
            if not found:
                raise ResultsError(f"{name}:{number}: header line not of the form '# key: text'")
            header[found[1]] = found[2]
        elif line.strip():
            body.append((number, line))
    if not body or body[0][1].strip() != ",".join(COLUMNS):
        raise ResultsError(f"{name}: first line after the header must be {','.join(COLUMNS)}")

    values = {}
    for number, line in body[1:]:
        fields = next(csv.reader(io.StringIO(line)))
        if len(fields) != len(COLUMNS):
            raise ResultsError(f"{name}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
        row, where, value, _, _ = (field.strip() for field in fields)
        found = WHERE.match(where)
        if not row or not found:
            raise ResultsError(f"{name}:{number}: row '{row}' at '{where}' cannot be read")
        if value == "":
            continue
        try:
            number_value = float(value)
        except ValueError:
            raise ResultsError(f"{name}:{number}: value '{value}' of {row} is no number") from None
        if number_value != number_value:
            raise ResultsError(f"{name}:{number}: value of {row} is not a number")
        sample = None if found[2] is None else int(found[2])
        # signoff writes some rows twice at a corner (a bench that prints its
        # figure for two inputs), so a repeat fails only where a table reads it
        entries = values.setdefault((row, found[1]), [])
        if sample is not None and any(old == sample for old, _ in entries):
            raise ResultsError(f"{name}:{number}: {row} at {found[1]} sample {sample} is given twice")
        entries.append((sample, number_value))
    return header, values


def load(paths):
    """Every configuration's values, with the one commit and run that they share."""
    values = {}
    runs = set()
    for configuration, path in paths.items():
        header, values[configuration] = read_values(Path(path).read_text(), str(path))
        if not header.get("commit") or not header.get("run"):
            raise ResultsError(f"{path}: header must give '# commit:' and '# run:'")
        runs.add((header["commit"], header["run"], header.get("note", "")))
    if len(runs) != 1:
        raise ResultsError("the values files come from different runs: "
                           + "; ".join(sorted(f"{commit} ({run})" for commit, run, _ in runs)))
    return values, runs.pop()


def copy_values(configuration, source, commit, run, note=""):
    """Committed copy of one run's values file under its header."""
    text = Path(source).read_text()
    read_values(text, str(source))
    lines = [f"# commit: {commit}", f"# run: {run}"]
    if note:
        lines.append(f"# note: {note}")
    target = RESULTS / f"{configuration}-values.csv"
    RESULTS.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n" + text)
    return target


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figure(values, key, corner, worst=""):
    """One row at one corner, the largest or least sample where the row has seeds."""
    configuration, row = key.split(":")
    entries = values.get(configuration, {}).get((row, corner))
    if not entries:
        raise ResultsError(f"{configuration} gives no value of {row} at {corner}")
    plain = [value for sample, value in entries if sample is None]
    if len(plain) > 1:
        raise ResultsError(f"{configuration}: {row} at {corner} is given twice")
    if len(entries) > 1 and worst not in ("largest", "least"):
        raise ResultsError(f"{configuration} gives {len(entries)} samples of {row} at {corner}")
    numbers = [value for _, value in entries]
    return min(numbers) if worst == "least" else max(numbers)


def cell(values, line, corner):
    if corner not in line.corners:
        return ""
    parts = []
    for key in line.rows:
        value = figure(values, key, corner, line.worst)
        digits = ".0f" if key in COUNTS else line.digits
        text = format(value, digits)
        if text.lstrip("-").strip("0.,") == "":
            text = text.lstrip("-")
        parts.append(text)
    return line.join.join(parts)


def grid(values):
    """Every line's cells at tt, slow and fast."""
    return [(line, [cell(values, line, corner) for corner in CORNERS]) for line in LINES]


# ----------------------------------------------------------------------------
# Documents
# ----------------------------------------------------------------------------
def run_text(commit, run, note):
    text = (f"The table below is generated by benches/results_table.py from the values files "
            f"of the whole sign-off run of commit {commit} ({run}), whose copies are kept in "
            f"doc/results/ (clkgen-values.csv and div23_cml-values.csv).")
    if note:
        text += f" {note[0].upper()}{note[1:].rstrip('.')}."
    return text


def readme_block(values, commit, run, note):
    lines = [BEGIN, "", run_text(commit, run, note), "",
             "| Figure | Limit | tt | slow | fast | Source |", "|---|---|---|---|---|---|"]
    for line, cells in grid(values):
        lines.append(f"| {line.figure} | {line.limit} | {' | '.join(cells)} | {line.source} |")
    lines += ["", END]
    return "\n".join(lines)


def datasheet_block(values, commit, run, note):
    lines = [BEGIN, "", run_text(commit, run, note), "",
             "| Figure | Source | tt | slow | fast | Limit |", "|---|---|---|---|---|---|"]
    for line, cells in grid(values):
        lines.append(f"| {line.figure} | {line.source} | {' | '.join(cells)} | {line.limit} |")
    lines += ["", END]
    return "\n".join(lines)


def replace_block(text, block, name="document"):
    """The document with the text between its one pair of markers replaced."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ResultsError(f"{name} must hold exactly one pair of results markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + block + tail


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", action="append", default=[], metavar="NAME=PATH",
                        help="values file of one configuration, copied to doc/results/")
    parser.add_argument("--commit", help="commit of the run, with --values")
    parser.add_argument("--run", help="how the run was made, with --values")
    parser.add_argument("--note", default="", help="caveat kept in the copies' header")
    parser.add_argument("--check", action="store_true",
                        help="fail if a document differs from the tables, write nothing")
    args = parser.parse_args(argv)

    try:
        if args.values:
            if not args.commit or not args.run:
                raise ResultsError("--values needs --commit and --run")
            given = dict(item.split("=", 1) for item in args.values)
            if sorted(given) != sorted(CONFIGURATIONS):
                raise ResultsError(f"--values must name {' and '.join(CONFIGURATIONS)}")
            for configuration in CONFIGURATIONS:
                read_values(Path(given[configuration]).read_text(), given[configuration])
            for configuration in CONFIGURATIONS:
                copy_values(configuration, given[configuration], args.commit, args.run, args.note)

        paths = {name: RESULTS / f"{name}-values.csv" for name in CONFIGURATIONS}
        values, (commit, run, note) = load(paths)
        documents = {README: readme_block(values, commit, run, note),
                     DATASHEET: datasheet_block(values, commit, run, note)}
        texts = {}
        for path, block in documents.items():
            old = path.read_text()
            texts[path] = (old, replace_block(old, block, path.name))

        stale = [path.name for path, (old, new) in texts.items() if new != old]
        if args.check and stale:
            raise ResultsError(f"tables differ from the values files in {', '.join(stale)}")
        if not args.check:
            for path, (old, new) in texts.items():
                if new != old:
                    path.write_text(new)
    except (ResultsError, OSError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
