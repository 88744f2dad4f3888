#!/usr/bin/env python3
# ============================================================================
# area.py   Area estimate of the blocks from their netlists
# ============================================================================
import argparse
import ast
import math
import operator
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Footprints, um, from the bounding boxes of the kit's PCells and cells
# ----------------------------------------------------------------------------
MOS_DIFFUSION  = 0.36       # contacted source or drain strip, one per finger edge
MOS_ENDCAP     = 0.36       # poly endcaps over the width, both ends
PMOS_WELL      = 0.62       # n-well enclosure, both sides, endcaps inside it
HBT_WIDTH      = 6.70       # npn13G2 with its substrate ring, Nx = 1
HBT_EMITTER    = 1.85       # added width per further emitter
HBT_HEIGHT     = 7.11
MIM_ENCLOSURE  = 1.20       # Metal5 over the MIM, both sides
RES_ENCLOSURE  = 0.40       # rppd and rhigh body, both sides
RES_HEADS      = 1.22       # both contact heads together

STANDARD_CELLS = {          # LEF sizes of the kit's standard cells
    "sg13g2_inv_1":    (1.44, 3.78),
    "sg13g2_inv_2":    (1.92, 3.78),
    "sg13g2_inv_4":    (2.88, 3.78),
    "sg13g2_nand2_1":  (1.92, 3.78),
    "sg13g2_a21oi_1":  (2.40, 3.78),
    "sg13g2_dfrbp_1":  (13.92, 3.78),
    "sg13g2_tiehi":    (1.92, 3.78),
}

# ----------------------------------------------------------------------------
# Layout factors
# ----------------------------------------------------------------------------
# The device factor is the drawn div23_cml's bounding box over the device
# area of its schematic less its MIM, which is counted at MIM_FACTOR. MIM
# arrays abut at their enclosure and are wired over, so they get little more.
LAYOUT_FACTOR  = 2.8
MIM_FACTOR     = 1.1

# Coil: octagonal, centre-tapped, two turns of 10 um at 2.1 um spacing, outer
# diameter from the current-sheet expression, inside a ring kept clear of
# other metal and devices.
COIL_TURNS     = 2
COIL_WIDTH     = 10.0
COIL_SPACING   = 2.1
COIL_CLEARANCE = 25.0       # each side
COIL_SHAPE     = (1.07, 2.29, 0.0, 0.19)   # octagon, "Simple Accurate Expressions for Planar Spiral Inductances"

MU0            = 4e-7 * math.pi
SUFFIXES       = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
                  "n": 1e-9, "p": 1e-12, "f": 1e-15}
IGNORED        = {"cparasitic"}    # wire loads, no area of their own


class AreaError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise AreaError(f"not a number: {text}")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, names):
    """A parameter's value: a SPICE number or a braced expression of numbers and names."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return number(text)
    source = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])(?![\w])",
                    lambda m: repr(number(m[0])), text[1:-1].lower())
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError as problem:
        raise AreaError(f"bad expression {text}") from problem

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise AreaError(f"unknown parameter {node.id} in {text}")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise AreaError(f"unsupported expression {text}")

    return walk(tree)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise AreaError(f"continuation with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def split_parameters(tokens):
    """Positional tokens and name=value pairs, with spaces around = allowed."""
    joined = re.sub(r"\{[^{}]*\}", lambda m: re.sub(r"\s+", "", m[0]), " ".join(tokens))
    joined = re.sub(r"\s*=\s*", "=", joined)
    positional, named = [], {}
    for token in joined.split():
        if "=" in token:
            name, value = token.split("=", 1)
            if not name or not value:
                raise AreaError(f"bad parameter {token}")
            named[name.lower()] = value
        else:
            if named:
                raise AreaError(f"positional {token} after parameters")
            positional.append(token)
    return positional, named


def read_netlists(paths):
    """Subcircuits by name: ports, default parameters, .param lines and instances."""
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(pathlib.Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise AreaError(f"{path}: .subckt {words[1]} inside {current['name']}")
                if len(words) < 2:
                    raise AreaError(f"{path}: .subckt without a name")
                ports, defaults = split_parameters(words[2:])
                current = {"name": words[1].lower(), "defaults": defaults, "params": [], "instances": []}
            elif keyword == ".ends":
                if current is None:
                    raise AreaError(f"{path}: .ends without .subckt")
                subcircuits[current["name"]] = current
                current = None
            elif keyword == ".param":
                if current is None:
                    raise AreaError(f"{path}: .param outside a subcircuit")
                _, named = split_parameters(words[1:])
                if not named:
                    raise AreaError(f"{path}: empty .param")
                current["params"].extend(named.items())
            elif keyword.startswith("."):
                continue
            else:
                if current is None:
                    raise AreaError(f"{path}: device {words[0]} outside a subcircuit")
                positional, named = split_parameters(words[1:])
                if len(positional) < 2:
                    raise AreaError(f"{path}: {words[0]} has no nodes or model")
                current["instances"].append({"name": words[0].lower(), "model": positional[-1].lower(),
                                             "nodes": positional[:-1], "params": named})
        if current is not None:
            raise AreaError(f"{path}: .subckt {current['name']} has no .ends")
    return subcircuits


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def needed(values, name, device):
    if name not in values:
        raise AreaError(f"{device} has no {name}")
    if values[name] <= 0:
        raise AreaError(f"{device} has {name} = {values[name]:g}")
    return values[name]


def mos_area(values, device, pmos):
    width, length = needed(values, "w", device) * 1e6, needed(values, "l", device) * 1e6
    fingers = round(values.get("ng", 1.0))
    if fingers < 1:
        raise AreaError(f"{device} has ng = {fingers}")
    across = fingers * length + (fingers + 1) * MOS_DIFFUSION
    along = width / fingers + (PMOS_WELL if pmos else MOS_ENDCAP)
    if pmos:
        across += PMOS_WELL
    return across * along


def hbt_area(values, device):
    emitters = round(values.get("nx", 1.0))
    if emitters < 1:
        raise AreaError(f"{device} has Nx = {emitters}")
    return (HBT_WIDTH + HBT_EMITTER * (emitters - 1)) * HBT_HEIGHT


def mim_area(values, device):
    width, length = needed(values, "w", device) * 1e6, needed(values, "l", device) * 1e6
    return (width + MIM_ENCLOSURE) * (length + MIM_ENCLOSURE)


def resistor_area(values, device):
    width, length = needed(values, "w", device) * 1e6, needed(values, "l", device) * 1e6
    return (width + RES_ENCLOSURE) * (length + RES_HEADS)


def coil_diameter(inductance):
    """Outer diameter (um) of the octagonal coil with this inductance (H)."""
    c1, c2, c3, c4 = COIL_SHAPE
    track = COIL_TURNS * COIL_WIDTH + (COIL_TURNS - 1) * COIL_SPACING

    def inductance_at(outer):
        inner = outer - 2 * track
        average, fill = (outer + inner) / 2, (outer - inner) / (outer + inner)
        return MU0 * COIL_TURNS ** 2 * average * 1e-6 * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)

    low, high = 2 * track + 1.0, 5000.0
    if not inductance_at(low) < inductance < inductance_at(high):
        raise AreaError(f"no coil of {COIL_TURNS} turns gives {inductance:g} H")
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if inductance_at(middle) < inductance else (low, middle)
    return (low + high) / 2


def coil_area(inductance):
    side = coil_diameter(inductance) + 2 * COIL_CLEARANCE
    return side * side


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
def empty_sum():
    return {"mos": 0.0, "hbt": 0.0, "mim": 0.0, "resistor": 0.0, "standard": 0.0, "inductance": 0.0}


def device_sum(subcircuits, name, overrides=None, depth=0, skip=()):
    """Device area (um2) of one subcircuit by kind, with the inductance of
    its plain inductors (H), instances of other subcircuits included except
    those of the blocks in skip."""
    if depth > 20:
        raise AreaError(f"{name}: hierarchy too deep")
    if name not in subcircuits:
        raise AreaError(f"no subcircuit {name}")
    cell = subcircuits[name]
    names = {}
    for key, text in cell["defaults"].items():
        names[key] = evaluate(text, names)
    for key, text in (overrides or {}).items():
        names[key] = text
    for key, text in cell["params"]:
        names[key.lower()] = evaluate(text, names)

    total = empty_sum()
    for instance in cell["instances"]:
        device = f"{name}.{instance['name']}"
        values = {key: evaluate(text, names) for key, text in instance["params"].items()}
        copies = values.pop("m", 1.0)
        model = instance["model"]
        kind = instance["name"][0]
        if kind == "l":
            total["inductance"] += number(model) * copies
            continue
        if kind in "rc":
            number(model)
            continue
        if kind != "x":
            raise AreaError(f"{device}: unknown device kind {instance['name']}")
        if model in IGNORED or model in skip:
            continue
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            total["mos"] += copies * mos_area(values, device, model.endswith("pmos"))
        elif model == "npn13g2":
            total["hbt"] += copies * hbt_area(values, device)
        elif model == "cap_cmim":
            total["mim"] += copies * mim_area(values, device)
        elif model in ("rppd", "rhigh"):
            total["resistor"] += copies * resistor_area(values, device)
        elif model in STANDARD_CELLS:
            width, height = STANDARD_CELLS[model]
            total["standard"] += copies * width * height
        elif model in subcircuits:
            inner = device_sum(subcircuits, model, values, depth + 1, skip)
            for key in total:
                total[key] += copies * inner[key]
        else:
            raise AreaError(f"{device}: unknown model {model}")
    return total


def instance_counts(subcircuits, top, leaves):
    """How many times each leaf block and each parent above them is placed under top."""
    counts = {top: 1}

    def walk(name, copies):
        for instance in subcircuits[name]["instances"]:
            model = instance["model"]
            if model not in leaves and model not in subcircuits:
                continue
            if set(instance["params"]) - {"m"}:
                raise AreaError(f"{name}.{instance['name']}: block {model} placed with parameters")
            placed = copies * round(evaluate(instance["params"].get("m", "1"), {}))
            counts[model] = counts.get(model, 0) + placed
            if model not in leaves:
                walk(model, placed)

    walk(top, 1)
    return counts


def estimate(parts, factor=LAYOUT_FACTOR, mim_factor=MIM_FACTOR):
    """Estimated layout area (um2) of one block from its device sum."""
    devices = parts["mos"] + parts["hbt"] + parts["resistor"] + parts["standard"]
    area = factor * devices + mim_factor * parts["mim"]
    if parts["inductance"] > 0:
        area += coil_area(parts["inductance"])
    return area


def basis(parts):
    words = []
    for key, label in (("mos", "MOS"), ("hbt", "HBT"), ("resistor", "resistors"), ("standard", "standard cells"),
                       ("mim", "MIM")):
        if parts[key] > 0:
            words.append(f"{label} {parts[key]:.0f}")
    if parts["inductance"] > 0:
        side = coil_diameter(parts["inductance"]) + 2 * COIL_CLEARANCE
        words.append(f"coil of {parts['inductance'] * 1e9:.2f} nH, {side:.0f} um square")
    return ", ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Area estimate of the blocks from their netlists")
    parser.add_argument("netlists", nargs="*", help="SPICE files (default cells/*.spice)")
    parser.add_argument("--top", default="clkgen")
    parser.add_argument("--blocks", default="bias,pfd,cpump,lpf,vco,coil,vco_buf,div23_cml,cml2cmos,cmos2cml,"
                                            "div23_cmos,obuf")
    parser.add_argument("--factor", type=float, default=LAYOUT_FACTOR)
    parser.add_argument("--mim-factor", type=float, default=MIM_FACTOR)
    parser.add_argument("--drawn", action="append", default=[], metavar="BLOCK=UM2",
                        help="drawn area that takes the place of a block's estimate")
    arguments = parser.parse_args(argv)
    if arguments.factor <= 0 or arguments.mim_factor <= 0:
        raise AreaError("layout factors must be positive")

    paths = arguments.netlists or sorted(str(path) for path in (ROOT / "cells").glob("*.spice"))
    subcircuits = read_netlists(paths)
    blocks = [block.strip().lower() for block in arguments.blocks.split(",") if block.strip()]
    drawn = {}
    for item in arguments.drawn:
        block, _, value = item.partition("=")
        drawn[block.lower()] = number(value)
    counts = instance_counts(subcircuits, arguments.top, set(blocks)) if arguments.top in subcircuits else {}

    print(f"{'block':<12} {'placed':>6} {'devices um2':>12} {'estimate um2':>13}  basis")
    total = 0.0
    for block in blocks:
        parts = device_sum(subcircuits, block)
        devices = sum(value for key, value in parts.items() if key != "inductance")
        area = estimate(parts, arguments.factor, arguments.mim_factor)
        placed = counts.get(block, 1)
        used = drawn.get(block, area)
        total += placed * used
        print(f"{block:<12} {placed:>6} {devices:>12.0f} {area:>13.0f}  {basis(parts)}")
        print(f"area_{block}_um2 = {area:.6g}")

    # devices of the parents outside their blocks
    for parent in (name for name in counts if name not in blocks):
        parts = device_sum(subcircuits, parent, skip=set(blocks) | (set(counts) - {parent}))
        devices = sum(value for key, value in parts.items() if key != "inductance")
        if devices == 0 and parts["inductance"] == 0:
            continue
        area = estimate(parts, arguments.factor, arguments.mim_factor)
        total += counts[parent] * area
        print(f"{parent + ' own':<12} {counts[parent]:>6} {devices:>12.0f} {area:>13.0f}  {basis(parts)}")
        print(f"area_{parent}_own_um2 = {area:.6g}")
    print(f"area_total_um2 = {total:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AreaError, OSError) as problem:
        print(f"area failed: {problem}", file=sys.stderr)
        sys.exit(1)
