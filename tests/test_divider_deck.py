# ============================================================================
# test_divider_deck.py   Reference, presets and length of the divider deck
# ============================================================================
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "divider.sp"
MMD = ROOT / "cells" / "mmd.spice"

# tail gate lines of mmd, the only nodes that are at rest with the supplies off
TAIL_LINES = {"v(ib)", "v(xdut.ibt)"}


def statements(path):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def element(lines, name):
    found = [line.split() for line in lines if line.split()[0].lower() == name]
    if len(found) != 1:
        raise AssertionError("%s appears %d times" % (name, len(found)))
    return found[0]


def preset_nodes(lines):
    presets = [line for line in lines if line.lower().startswith(".ic")]
    if len(presets) != 1:
        raise AssertionError("expected one .ic line, found %d" % len(presets))
    return {m.group(1).lower() for m in re.finditer(r"(v\([^)]+\))\s*=", presets[0])}


# ----------------------------------------------------------------------------
# Reference current
# ----------------------------------------------------------------------------
def test_reference_copies_the_current_of_an_rppd_resistor():
    lines = statements(DECK)
    into_ib = [f for f in lines if f.split()[0].lower().startswith(("i", "f", "g"))
               and "ib" in f.split()[1:3]]
    assert len(into_ib) == 1, into_ib
    source = into_ib[0].split()
    assert source[0].lower().startswith("f")
    meter = element(lines, source[3].lower())
    resistors = [f.split() for f in lines if "rppd" in f.split()]
    assert any(meter[1] in r[1:3] for r in resistors), "meter is not in series with rppd"


def test_no_fixed_current_feeds_the_chain():
    lines = statements(DECK)
    fixed = [f for f in lines if f.split()[0].lower().startswith("i")
             and "ib" in f.split()[1:3]]
    assert fixed == []


# ----------------------------------------------------------------------------
# Start-up and length
# ----------------------------------------------------------------------------
def test_only_the_tail_gate_lines_are_preset():
    assert preset_nodes(statements(DECK)) == TAIL_LINES


def test_preset_lines_exist_in_mmd():
    mmd = statements(MMD)
    for node in TAIL_LINES - {"v(ib)"}:
        name = node[len("v(xdut."):-1]
        assert any(name in line.split()[1:3] for line in mmd), name


def test_run_outlasts_the_last_compared_cycle_and_power_window():
    text = DECK.read_text()
    stop = float(re.search(r"^tran\s+\S+\s+([\d.]+)n", text, re.M).group(1))
    closes = float(re.search(r"closes by ([\d.]+) ns", text).group(1))
    windows = [float(x) for x in re.findall(r"to=([\d.]+)n", text)]
    assert stop > closes
    assert windows and max(windows) < stop


@pytest.mark.parametrize("text", ["", ".ic v(ib)=0.5\n.ic v(xdut.vck)=0.9\n"])
def test_preset_reader_refuses_a_missing_or_doubled_line(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 a 0 1k\n" + text)
    with pytest.raises(AssertionError):
        preset_nodes(statements(deck))


def test_first_cell_tails_run_from_their_own_line():
    mmd = statements(MMD)
    first = element(mmd, "x1")
    assert first[-8] == "ibt"
    second = element(mmd, "x2")
    assert second[-8] == "ib"
