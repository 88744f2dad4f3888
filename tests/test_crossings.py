# ============================================================================
# test_crossings.py   Tests of the crossing runner, tables and short vco bench
# ============================================================================
import importlib.util
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossings = load("crossings")
table = load("crossings_table")
short = load("vco_short")

LOG = """signoff sim benches/crossings.toml pfd --corner ss_cold -j 1 --out x
row pfd_reset_delay, met on the schematic: 218.1766 ps (at least 150, at most 300) at ss_cold
row pfd_gain_up, missed on the schematic: 141.5 ps (at least 80, at most 140) at ss_cold
row divider_ratio, met on the schematic: 0 (at most 0) at ss_cold
row obuf_rise, met on the schematic: 89.27 ps (at most 100) at ss_cold; 4 values from 55.16 to 89.27
row divider_duty, not measured: 1 of 1 runs gave no value: at ss_cold, ngspice: stop
"""


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
def test_plan_covers_every_bench_at_every_crossing():
    runs = crossings.plan(crossings.CROSSINGS)
    assert len(runs) == len(crossings.BENCHES) * 4
    assert {corner for _, corner in runs} == {"ss_cold", "ff_hot", "ss_rc_fast", "ff_rc_slow"}


def test_plan_refuses_an_unknown_bench():
    with pytest.raises(crossings.RunError):
        crossings.plan(["tt"], ["pfd", "nosuch"])


def test_command_runs_one_core_into_its_own_folder():
    command = crossings.command_of("c.toml", "pump", "ff_hot", ("--samples", "0"), Path("build/x/pump-ff_hot"))
    assert command[:4] == ["signoff", "sim", "c.toml", "pump"]
    assert command[command.index("-j") + 1] == "1"
    assert command[command.index("--corner") + 1] == "ff_hot"
    assert command[-2:] == ["--samples", "0"]


def test_run_one_counts_the_child_cpu(tmp_path):
    code, cpu, wall = crossings.run_one("c.toml", "b", "tt", (), tmp_path,
                                        signoff=str(ROOT / "tests" / "cases" / "busy_signoff.sh"))
    assert code == 3
    assert 0.1 < cpu < 5 and wall >= cpu * 0.5
    assert "busy" in (tmp_path / "b-tt.log").read_text()


# ----------------------------------------------------------------------------
# Model bench at the crossings
# ----------------------------------------------------------------------------
def specs(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def test_every_model_row_has_its_crossing_twin():
    crossing = {row["name"]: row for row in specs("benches/crossings.toml")["spec"]}
    originals = [row for path in ("signoff/clkgen.limits.toml", "signoff/clkgen.toml")
                 for row in specs(path)["spec"] if row["figure"].startswith("model.")]
    assert len(originals) > 20
    for row in originals:
        twin = crossing[f"crossing_{row['name']}"]
        assert twin["figure"] == "model_crossing." + row["figure"].split(".", 1)[1]
        for key in ("min", "max", "stretch", "corners", "at", "samples"):
            assert twin.get(key) == row.get(key), (row["name"], key)
    twins = [name for name, row in crossing.items() if row["figure"].startswith("model_crossing.")]
    assert len(twins) == len(originals)


def test_model_bench_sweeps_the_pump_at_every_crossing():
    config = specs("benches/crossings.toml")
    bench = next(entry for entry in config["bench"] if entry["name"] == "model_crossing")
    model = next(entry for entry in specs("signoff/clkgen.toml")["bench"] if entry["name"] == "model")
    listed = re.search(r"--pulse-corners (\S+)", bench["command"])[1].split(",")
    assert set(listed) == {"tt"} | {corner["name"] for corner in config["corner"]}
    assert set(listed) - {"tt"} == set(crossings.CROSSINGS)
    assert bench["cell"] == model["cell"]
    assert bench["command"].split()[:2] == model["command"].split()[:2]
    assert ("loop model", crossings.CLKGEN, "model_crossing", ()) in crossings.BENCHES


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def test_rows_keep_status_value_unit_and_limit():
    rows = table.rows_of(LOG)
    assert rows["pfd_reset_delay"] == ("met on the schematic", "218.1766", "ps", "at least 150, at most 300")
    assert rows["pfd_gain_up"][0] == "missed on the schematic"
    assert rows["divider_ratio"] == ("met on the schematic", "0", "", "at most 0")
    assert rows["divider_duty"] == ("not measured", "", "", "")
    assert rows["obuf_rise"] == ("met on the schematic", "89.27", "ps", "at most 100")


def test_status_marks_a_miss():
    assert table.short_status("met on the schematic") == "met"
    assert table.short_status("missed on the schematic") == "**missed**"
    assert table.short_status("not measured") == "**not measured**"


def test_figures_keep_the_last_number_and_skip_words():
    figures = table.figures_of("a = 1.5\nb = nan\nnote: c = 2\na = 2.25e-3\nd = 3 V\n")
    assert figures == {"a": "0.00225"}


def test_tables_put_each_crossing_in_its_column(tmp_path):
    (tmp_path / "pfd-ss_cold.log").write_text(LOG)
    other = LOG.replace("218.1766", "250.5").replace("ss_cold", "ff_hot")
    (tmp_path / "pfd-ff_hot.log").write_text(other)
    text = table.bench_tables([tmp_path], "pfd", ["ff_hot", "ss_cold"])
    line = next(row for row in text.splitlines() if row.startswith("| pfd_reset_delay"))
    assert line.index("250.5") < line.index("218.1766")
    assert "**missed**" in text


def test_tables_fail_without_a_run(tmp_path):
    with pytest.raises(table.TableError):
        table.bench_tables([tmp_path], "pfd", ["ss_cold"])


# ----------------------------------------------------------------------------
# Short oscillator bench
# ----------------------------------------------------------------------------
def lowpass(corner_hz):
    freq = np.geomspace(1e3, 1e9, 121)
    return freq, 1 / (1 + 1j * freq / corner_hz)


def test_third_pole_picks_the_table_at_each_lock_point():
    ratios = {0.40: lowpass(6e6), 0.70: lowpass(12e6)}
    lock = [(2.95e9, 3, 0.41), (3.0e9, 4, 0.69)]
    low, high = short.third_pole(ratios, lock)
    assert low == pytest.approx(6e6, rel=0.02)
    assert high == pytest.approx(12e6, rel=0.02)
    low, high = short.third_pole(ratios, list(reversed(lock)))
    assert (low, high) == pytest.approx((6e6, 12e6), rel=0.02)


def test_third_pole_needs_lock_points():
    with pytest.raises(short.MeasureError):
        short.third_pole({0.5: lowpass(6e6)}, [])


def straight_table(low=2.80e9, step=25e6, kvco=150e6):
    """16 bands, band 0 highest, each straight in vtune."""
    return {band: [(v, low + (15 - band) * step + kvco * (v - 0.30)) for v in short.VTUNES]
            for band in range(16)}


def points_of(table_):
    return [{"band": band, "vtune": v, "freq_hz": f, "amplitude_v": 0.4, "buf_cm_v": 0.65,
             "buf_swing_v": 0.9, "vco_current_ma": 5.0, "buf_current_ma": 2.3,
             "vce_peak_v": 1.3 + 0.01 * band, "vcb_peak_v": 1.0}
            for band, rows in table_.items() for v, f in rows]


def test_tuning_figures_of_a_straight_set():
    t = straight_table()
    figures, lock = short.tuning_figures(t, points_of(t), 0.60)
    assert figures["band_low_ghz"] == pytest.approx(2.80)
    assert figures["band_high_ghz"] == pytest.approx(2.80 + (15 * 25e6 + 0.55 * 150e6) / 1e9)
    assert figures["band_overlap_mhz"] == pytest.approx(0.55 * 150 - 25)
    assert figures["vco_vce_peak_v"] == pytest.approx(1.45)
    assert 0.30 <= figures["vctrl_min_v"] < figures["vctrl_max_v"] <= 0.85
    assert lock


def test_tuning_figures_fail_on_a_falling_band():
    t = straight_table()
    t[7] = [(v, f) for (v, _), (_, f) in zip(t[7], reversed(t[7]))]
    with pytest.raises(short.oscillator.MeasureError):
        short.tuning_figures(t, points_of(t), 0.60)


# ----------------------------------------------------------------------------
# Loop figures of the model bench
# ----------------------------------------------------------------------------
LOOP_CASE = ROOT / "tests" / "cases" / "crossings_loop"


def loop_line(text, words):
    line = next(line for line in text.splitlines() if line.startswith(f"| {words} |"))
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def test_loop_table_judges_each_crossing_in_its_column():
    for order in (["ss_cold", "ff_hot"], ["ff_hot", "ss_cold"]):
        text = table.loop_table([LOOP_CASE], order)
        cold, hot = (4 + order.index(corner) for corner in ("ss_cold", "ff_hot"))
        margin = loop_line(text, "Phase margin")
        assert margin[cold] == "61.2 met" and margin[hot] == "48.7 **missed**"
        assert margin[2:4] == ["at least 50", "specification (phase_margin)"]
        high = loop_line(text, "vctrl in lock, largest")
        assert high[cold] == "0.812 **missed**" and high[hot] == "0.74 met"
        assert high[3] == "project (vctrl_high)"
        closed = loop_line(text, "Closed-loop -3 dB bandwidth, least")
        assert closed[cold] == "0.95" and closed[hot] == "1.02" and closed[2:4] == ["", ""]
        assert loop_line(text, "Lock from reset")[hot] == "**not measured**"
        cpu = loop_line(text, "CPU of the run")
        assert cpu[cold] == "912.3" and cpu[hot] == "850.0"


def test_loop_misses_list_every_row_not_met():
    text = table.loop_misses([LOOP_CASE], ["ss_cold", "ff_hot"])
    assert "| ss_cold | vctrl_high | 0.812 V | at most 0.8 | **missed** |" in text
    assert "| ff_hot | phase_margin | 48.7 deg | at least 50 | **missed** |" in text
    assert "| ff_hot | lock_time | no figure |  | **not measured** |" in text
    assert text.count("\n| ") == 3


def test_loop_row_falls_back_to_the_model_bench_name():
    rows = {"phase_margin": ("met", "63", "deg", "at least 50")}
    assert table.row_of(rows, "phase_margin")[1] == "63"
    rows["crossing_phase_margin"] = ("missed", "48", "deg", "at least 50")
    assert table.row_of(rows, "phase_margin")[1] == "48"


def copy_case(tmp_path):
    shutil.copytree(LOOP_CASE, tmp_path / "case")
    return tmp_path / "case"


@pytest.mark.parametrize("damage", ["no run", "no cpu", "no command log", "row not judged"])
def test_loop_table_fails_on_a_missing_input(tmp_path, damage):
    case = copy_case(tmp_path)
    corners = ["ss_cold", "ff_hot"]
    if damage == "no run":
        corners.append("ff_rc_slow")
    elif damage == "no cpu":
        (case / "cpu.csv").write_text("block,bench,corner,exit,cpu_s,wall_s\n"
                                      "loop model,model_crossing,ss_cold,0,912.3,930.1\n")
    elif damage == "no command log":
        (case / "model_crossing-ff_hot/spec/model_crossing/ff_hot/command.log").unlink()
    else:
        log = case / "model_crossing-ss_cold.log"
        log.write_text("".join(line for line in log.read_text().splitlines(True)
                               if "crossing_jitter," not in line))
    with pytest.raises(table.TableError):
        table.loop_table([case], corners)


# ----------------------------------------------------------------------------
# Clock level extremes
# ----------------------------------------------------------------------------
def configuration(name):
    with open(ROOT / "benches" / name, "rb") as handle:
        return tomllib.load(handle)


def corners_of(name):
    return {corner["name"]: corner for corner in configuration(name).get("corner", [])}


def range_end(corner):
    return corner["process"], corner["hbt"], corner["temp"], corner["params"]["vcc"]


def test_level_extremes_sit_at_the_ends_of_every_range():
    lowest = corners_of("crossings.toml")["ss_cold"]
    level = corners_of("crossings_level.toml")
    assert range_end(lowest) == ("ss", "wcs", -40, 1.425)
    assert range_end(level["ff_hot_high"]) == ("ff", "bcs", 125, 1.575)
    assert range_end(level["ff_cold_low"]) == ("ff", "bcs", -40, 1.425)
    assert range_end(level["ss_hot_high"]) == ("ss", "wcs", 125, 1.575)
    assert level["ff_hot_high"]["vdd"] == level["ss_hot_high"]["vdd"] == 1.26
    assert level["ff_cold_low"]["vdd"] == 1.14


def test_level_files_add_the_same_corners_to_their_crossings():
    assert configuration("crossings_level.toml")["include"] == "benches/crossings.toml"
    assert configuration("crossings_level_div23.toml")["include"] == "benches/crossings_div23.toml"
    level = corners_of("crossings_level.toml")
    assert level == corners_of("crossings_level_div23.toml")
    assert not set(level) & set(corners_of("crossings.toml"))
