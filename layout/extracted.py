#!/usr/bin/env python3
# ============================================================================
# extracted.py   Extracted netlist prepared for simulation
# ============================================================================
"""Merge the parallel fingers of Magic's extraction and turn self-heating off.

Magic writes every finger of a multi-finger MOS as a device of its own, which
costs the simulator about 2.4 times the schematic's CPU for the same circuit.
Fingers that share gate, bulk, model, length and the same two diffusion nets
are written back as one device with ng fingers, w, areas and perimeters
summed. Every npn13G2 gets selft=0, as in the schematic.
"""

import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED     = ("w", "ad", "as", "pd", "ps")
SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def value(text):
    """SPICE number with an optional scale letter."""
    try:
        if text and text[-1].lower() in SCALE:
            return float(text[:-1]) * SCALE[text[-1].lower()]
        return float(text)
    except ValueError:
        raise NetlistError(f"not a number: {text!r}") from None


def parameters(words, line):
    found = OrderedDict()
    for word in words:
        if word.count("=") != 1:
            raise NetlistError(f"not a parameter: {word!r} in {line!r}")
        key, text = word.split("=")
        found[key.lower()] = text
    return found


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

def merged_mos(index, fingers):
    """One device line for fingers [(drain, gate, source, bulk, model, params)]."""
    drain, gate, source, bulk, model, first = fingers[0]
    totals = {key: 0.0 for key in SUMMED if key in first}
    count = 0
    for finger_drain, _, _, _, _, params in fingers:
        same = finger_drain == drain
        count += int(value(params.get("ng", "1")))
        for key in totals:
            if key not in params:
                raise NetlistError(f"finger of {gate} lacks {key}")
            # a finger drawn the other way round swaps its drain and source
            named = key if same or key not in ("ad", "as", "pd", "ps") else \
                {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
            totals[key] += value(params[named])
    words = [f"XM{index}", drain, gate, source, bulk, model]
    for key, text in first.items():
        if key in totals:
            words.append(f"{key}={totals[key]:.6g}")
        elif key == "ng":
            continue
        else:
            words.append(f"{key}={text}")
    words.append(f"ng={count}")
    return " ".join(words)


def prepare(text):
    """Netlist text with fingers merged and self-heating off."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the netlist")

    out, groups, inside = [], OrderedDict(), False
    for line in lines:
        words = line.split()
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = True
        elif lower.startswith(".ends"):
            for index, fingers in enumerate(groups.values()):
                out.append(merged_mos(index, fingers))
            groups.clear()
            inside = False
        elif inside and words and words[0][0] in "Xx":
            if len(words) >= 6 and words[5].lower() in MOS_MODELS:
                drain, gate, source, bulk, model = words[1:6]
                params = parameters(words[6:], line)
                if "l" not in params or "w" not in params:
                    raise NetlistError(f"MOS without w or l: {line!r}")
                key = (frozenset((drain, source)), gate, bulk, model.lower(),
                       value(params["l"]))
                groups.setdefault(key, []).append(
                    (drain, gate, source, bulk, model, params))
                continue
            if len(words) >= 6 and words[5].lower() == "npn13g2":
                params = parameters(words[6:], line)
                if "selft" not in params:
                    line = line + " selft=0"
        out.append(line)
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: extracted.py MAGIC_NETLIST OUTPUT", file=sys.stderr)
        return 2
    with open(argv[1]) as source:
        text = source.read()
    try:
        result = prepare(text)
    except NetlistError as error:
        print(f"extracted.py: {argv[1]}: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
