# ============================================================================
# test_results_table.py   Tests of the generated results tables
# ============================================================================
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("results_table", ROOT / "benches" / "results_table.py")
results = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(results)

# cells of tests/cases/results_clkgen_known.csv and results_div23_known.csv, by hand
KNOWN = {
    "Lowest and highest frequency of the band set (GHz)": ["2.711, 3.271", "2.622, 3.142", "2.833, 3.413"],
    "Least band overlap inside the range (MHz)": ["40.1", "30.2", "20.3"],
    "Phase margin, worst band (deg)": ["60.1", "55.2", "52.3"],
    "Integrated jitter, 10 kHz to 30 MHz (ps)": ["0.71", "0.92", "0.63"],
    "Reference spur (dBc)": ["-70.1", "-71.2", "-60.3"],
    "Worst fractional spur (dBc)": ["-50.1", "-51.2", "-52.3"],
    "Lock from reset, band search included (us)": ["30.1", "32.2", "28.3"],
    "Pump mismatch, untrimmed / worst of 20 seeds (%)": ["0.11 / 1.41", "0.22 / 1.52", "0.33 / 1.63"],
    "Divider cycles off the commanded ratio, of 98": ["0", "1", "2"],
    "Settled frequency error, closed loop (ppm)": ["5.11", "6.22", "7.33"],
    "Divider cycles off the commanded ratio in lock": ["0", "3", "4"],
    "Pump correction opposes a phase offset (1 = right sign)": ["1", "0", "-1"],
    "Start of the settling run behind lock (ps)": ["1001", "1002", "1003"],
    "Model against transistors, response to the start (%)": ["11.1", "12.2", "13.3"],
    "Power of the locked loop (mW)": ["21.11", "", ""],
    "Spread spectrum at 0.5 %: peak reduction, 100 kHz RBW (dB)": ["19.1", "18.2", "17.3"],
    "Spread spectrum at 0.5 %: vctrl over a profile after a full temperature swing (V)":
        ["0.411 to 0.711", "0.322 to 0.822", "0.433 to 0.733"],
    "CML divider cell alone at 3.5 GHz, count errors / delay (ps)": ["0 / 42.9", "1 / 53.0", "2 / 37.1"],
    "HK-MASH period, 8 bits, one-LSB input": ["14,457,349", "", ""],
    "RTL words that differ from the model, modes 0 / 1 / 2 / 3": ["0 / 1 / 2 / 3", "", ""],
    "Logic bench failures / unknown outputs after reset": ["4 / 5", "", ""],
    "Logic routed: setup slack at slow, hold slack at fast (ns), violations": ["0.214, 0.091, 6", "", ""],
}


def values_of(clkgen="results_clkgen_known.csv", div23="results_div23_known.csv"):
    values, run = results.load({"clkgen": CASES / clkgen, "div23_cml": CASES / div23})
    return values, run


def table_cells(block):
    """Figure -> [tt, slow, fast] read back from a README block."""
    cells = {}
    for line in block.splitlines():
        if line.startswith("| ") and not line.startswith("| Figure"):
            parts = [part.strip() for part in line.strip().strip("|").split("|")]
            cells[parts[0]] = parts[2:5]
    return cells


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_values_in_their_corner_columns():
    values, (commit, run, note) = values_of()
    cells = table_cells(results.readme_block(values, commit, run, note))
    assert cells == KNOWN


def test_datasheet_table_holds_the_same_cells():
    values, (commit, run, note) = values_of()
    block = results.datasheet_block(values, commit, run, note)
    for line in block.splitlines():
        if line.startswith("| ") and not line.startswith("| Figure"):
            parts = [part.strip() for part in line.strip().strip("|").split("|")]
            assert parts[2:5] == KNOWN[parts[0]]


def test_block_names_the_run():
    values, (commit, run, note) = values_of()
    block = results.readme_block(values, commit, run, note)
    assert "commit 1234abc (a test run with known values)" in block
    assert "benches/results_table.py" in block


def test_swapped_corners_are_caught():
    text = (CASES / "results_clkgen_known.csv").read_text()
    swapped = text.replace("lock,slow,6.22", "lock,SWAP,6.22").replace(
        "lock,fast,7.33", "lock,slow,7.33").replace("lock,SWAP,6.22", "lock,fast,6.22")
    _, values = results.read_values(swapped)
    cells = dict(results.grid({"clkgen": values, "div23_cml": results.read_values(
        (CASES / "results_div23_known.csv").read_text())[1]}))
    line = next(line for line in results.LINES if line.rows == ("clkgen:lock",))
    assert cells[line] == ["5.11", "7.33", "6.22"]
    assert cells[line] != KNOWN[line.figure]


@pytest.mark.parametrize("order", [(1.41, 0.5), (0.5, 1.41)])
def test_worst_seed_in_either_order(order):
    text = ("row,where,value,unit,netlist\n"
            f"pump_mismatch_seeds,tt sample 0,{order[0]},%,schematic\n"
            f"pump_mismatch_seeds,tt sample 1,{order[1]},%,schematic\n")
    _, values = results.read_values(text)
    assert results.figure({"clkgen": values}, "clkgen:pump_mismatch_seeds", "tt", "largest") == 1.41
    assert results.figure({"clkgen": values}, "clkgen:pump_mismatch_seeds", "tt", "least") == 0.5


def test_samples_without_a_rule_fail():
    text = ("row,where,value,unit,netlist\n"
            "jitter,tt sample 0,0.7,ps,schematic\n"
            "jitter,tt sample 1,0.8,ps,schematic\n")
    _, values = results.read_values(text)
    with pytest.raises(results.ResultsError, match="2 samples"):
        results.figure({"clkgen": values}, "clkgen:jitter", "tt")


def test_values_file_as_signoff_writes_it():
    # signoff sim signoff/clkgen.toml pump --corner tt on commit bf5b064
    _, values = results.read_values((CASES / "results_pump_tt.csv").read_text())
    assert len(values[("pump_mismatch_seeds", "tt")]) == 20
    assert results.figure({"clkgen": values}, "clkgen:pump_mismatch_seeds", "tt", "largest") == 1.050445
    assert results.figure({"clkgen": values}, "clkgen:pump_mismatch", "tt") == 0.06524451
    with pytest.raises(results.ResultsError, match="no value of pump_mismatch at slow"):
        results.figure({"clkgen": values}, "clkgen:pump_mismatch", "slow")


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
def test_missing_figure_fails():
    values, (commit, run, note) = values_of(clkgen="results_clkgen_missing.csv")
    with pytest.raises(results.ResultsError, match="no value of lock at slow"):
        results.readme_block(values, commit, run, note)


def test_empty_value_of_a_needed_row_fails():
    text = (CASES / "results_clkgen_known.csv").read_text().replace("jitter,fast,0.63,", "jitter,fast,,")
    _, values = results.read_values(text)
    with pytest.raises(results.ResultsError, match="no value of jitter at fast"):
        results.cell({"clkgen": values}, results.LINES[3], "fast")


def test_garbled_line_fails():
    with pytest.raises(results.ResultsError, match=r"results_clkgen_garbled.csv:17: 3 fields"):
        values_of(clkgen="results_clkgen_garbled.csv")


@pytest.mark.parametrize("line, message", [
    ("jitter,tt,0.7x,ps,schematic", "no number"),
    ("jitter,tt,nan,ps,schematic", "not a number"),
    ("jitter,typical,0.7,ps,schematic", "cannot be read"),
    (",tt,0.7,ps,schematic", "cannot be read"),
    ("pump_mismatch_seeds,tt sample 3,0.7,%,schematic\npump_mismatch_seeds,tt sample 3,0.8,%,schematic",
     "given twice"),
])
def test_bad_lines_fail(line, message):
    with pytest.raises(results.ResultsError, match=message):
        results.read_values("row,where,value,unit,netlist\n" + line + "\n")


def test_row_given_twice_fails_where_the_table_reads_it():
    _, values = results.read_values("row,where,value,unit,netlist\njitter,tt,0.7,ps,schematic\n"
                                    "jitter,tt,0.8,ps,schematic\nobuf_duty,tt,50.9,%,schematic\n"
                                    "obuf_duty,tt,51.0,%,schematic\n")
    with pytest.raises(results.ResultsError, match="given twice"):
        results.figure({"clkgen": values}, "clkgen:jitter", "tt")


def test_wrong_column_line_fails():
    with pytest.raises(results.ResultsError, match="first line"):
        results.read_values("row,corner,value,unit,netlist\njitter,tt,0.7,ps,schematic\n")


def test_empty_file_fails():
    with pytest.raises(results.ResultsError, match="first line"):
        results.read_values("")


def test_files_of_two_runs_fail(tmp_path):
    other = tmp_path / "div23.csv"
    other.write_text((CASES / "results_div23_known.csv").read_text().replace("1234abc", "5678def"))
    with pytest.raises(results.ResultsError, match="different runs"):
        results.load({"clkgen": CASES / "results_clkgen_known.csv", "div23_cml": other})


def test_file_without_commit_fails(tmp_path):
    bare = tmp_path / "bare.csv"
    bare.write_text("row,where,value,unit,netlist\ncell_count,tt,0,,layout\n")
    with pytest.raises(results.ResultsError, match="commit"):
        results.load({"div23_cml": bare})


# ----------------------------------------------------------------------------
# Documents
# ----------------------------------------------------------------------------
def test_block_replaces_only_the_marked_text():
    text = f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n"
    assert results.replace_block(text, "NEW") == "head\nNEW\ntail\n"


@pytest.mark.parametrize("text", ["no markers\n", f"{results.BEGIN}\n{results.END}\n{results.BEGIN}\n{results.END}\n"])
def test_markers_must_be_one_pair(text):
    with pytest.raises(results.ResultsError, match="one pair"):
        results.replace_block(text, "NEW")


def point_at(tmp_path, monkeypatch):
    for name in ("README.md", "datasheet.md"):
        (tmp_path / name).write_text(f"before\n{results.BEGIN}\n{results.END}\nafter\n")
    monkeypatch.setattr(results, "RESULTS", tmp_path / "results")
    monkeypatch.setattr(results, "README", tmp_path / "README.md")
    monkeypatch.setattr(results, "DATASHEET", tmp_path / "datasheet.md")


def test_run_copies_the_values_and_writes_both_tables(tmp_path, monkeypatch):
    point_at(tmp_path, monkeypatch)
    plain = tmp_path / "values.csv"
    plain.write_text("\n".join((CASES / "results_clkgen_known.csv").read_text().splitlines()[2:]) + "\n")
    div23 = tmp_path / "div23.csv"
    div23.write_text("\n".join((CASES / "results_div23_known.csv").read_text().splitlines()[2:]) + "\n")
    assert results.main(["--commit", "abc1234", "--run", "a whole run", "--values", f"clkgen={plain}",
                         "--values", f"div23_cml={div23}"]) == 0
    copy = (tmp_path / "results" / "clkgen-values.csv").read_text()
    assert copy.startswith("# commit: abc1234\n# run: a whole run\nrow,where,value,unit,netlist\n")
    for name in ("README.md", "datasheet.md"):
        text = (tmp_path / name).read_text()
        assert "commit abc1234 (a whole run)" in text
        assert "| 5.11 | 6.22 | 7.33 |" in text
        assert text.startswith("before\n") and text.endswith("after\n")
    assert results.main(["--check"]) == 0


def test_missing_figure_writes_no_table(tmp_path, monkeypatch):
    point_at(tmp_path, monkeypatch)
    (tmp_path / "results").mkdir()
    shutil.copy(CASES / "results_clkgen_missing.csv", tmp_path / "results" / "clkgen-values.csv")
    shutil.copy(CASES / "results_div23_known.csv", tmp_path / "results" / "div23_cml-values.csv")
    assert results.main([]) == 1
    for name in ("README.md", "datasheet.md"):
        assert (tmp_path / name).read_text() == f"before\n{results.BEGIN}\n{results.END}\nafter\n"


def test_check_finds_a_stale_table(tmp_path, monkeypatch):
    point_at(tmp_path, monkeypatch)
    (tmp_path / "results").mkdir()
    shutil.copy(CASES / "results_clkgen_known.csv", tmp_path / "results" / "clkgen-values.csv")
    shutil.copy(CASES / "results_div23_known.csv", tmp_path / "results" / "div23_cml-values.csv")
    assert results.main(["--check"]) == 1
    assert results.main([]) == 0
    assert results.main(["--check"]) == 0


def test_committed_documents_match_their_values():
    assert results.main(["--check"]) == 0

