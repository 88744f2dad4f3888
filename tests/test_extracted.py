# ============================================================================
# test_extracted.py   Finger merge of the extracted netlist
# ============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import extracted  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "extracted_fingers.spice").read_text()


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "Xx"]


def params(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_become_one_device():
    out = devices(extracted.prepare(CASE))
    tails = [words for words in out if words[5] == "sg13_lv_nmos" and params(words)["l"] == "1u"]
    assert len(tails) == 1
    tail = params(tails[0])
    assert tail["ng"] == "3"
    assert extracted.value(tail["w"]) == pytest.approx(6e-6)


def test_reversed_finger_swaps_its_areas():
    tail = [params(words) for words in devices(extracted.prepare(CASE))
            if words[5] == "sg13_lv_nmos" and params(words)["l"] == "1u"][0]
    # drain t: 0.38 + 0.38 (X1 reversed, its as) + 0.38, source vss: 0.68 + 0.38 + 0.38
    assert extracted.value(tail["ad"]) == pytest.approx(1.14e-12)
    assert extracted.value(tail["as"]) == pytest.approx(1.44e-12)
    assert extracted.value(tail["ps"]) == pytest.approx(9.44e-6)


def test_other_lengths_and_nets_stay_apart():
    mos = [words for words in devices(extracted.prepare(CASE)) if words[5] == "sg13_lv_nmos"]
    assert len(mos) == 3
    assert sorted(params(words)["l"] for words in mos) == ["0.13u", "0.5u", "1u"]


def test_self_heating_off_once():
    npn = [words for words in devices(extracted.prepare(CASE)) if words[5] == "npn13g2"]
    assert params(npn[0])["selft"] == "0"
    assert [word for word in npn[1] if word.startswith("selft")] == ["selft=1"]


def test_capacitors_and_resistors_kept():
    text = extracted.prepare(CASE)
    assert "Cw0 a b 1.5e-15" in text
    assert "X5 vcc a vss rppd l=2.68u w=0.5u b=0" in text
    assert text.index("XM0") < text.index(".ends")


def test_garbled_parameter_fails():
    with pytest.raises(extracted.NetlistError):
        extracted.prepare(CASE.replace("w=2u l=1u", "w=2u l=", 1))


def test_missing_subcircuit_fails():
    with pytest.raises(extracted.NetlistError):
        extracted.prepare("* nothing\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        extracted.main(["extracted.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
