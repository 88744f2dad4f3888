# ============================================================================
# div23_cml.py   Layout of the CML 2/3 divider cell
# ============================================================================
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
pycells = os.path.join(kit, "libs.tech", "klayout", "python")
sys.path[:0] = [pycells, os.path.join(pycells, "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCells

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
POLY, CONT = (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2 = (8, 0), (19, 0), (10, 0), (29, 0)
METAL3, VIA3, METAL4, VIA4 = (30, 0), (49, 0), (50, 0), (66, 0)
METAL5, TOPMETAL1 = (67, 0), (126, 0)
PIN = {METAL4: (50, 2), TOPMETAL1: (126, 2)}

VIA      = 0.19     # every cut from Via1 to Via4
PAD      = 0.29     # Metal1 landing, 0.05 endcap all round
PAD2     = 0.32     # Metal2 landing, long enough for its 0.144 um2 minimum area
STRAP    = 0.22     # Metal3 stubs and Metal4 tracks
SPACE    = 0.21     # Metal2 to Metal4 spacing
SLOT     = 5.8      # npn13G2 pitch, substrate rings overlapping
ROW      = 6.21     # npn13G2 row pitch, same
BLOCK    = 17.4     # one latch, three npn slots

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("div23_cml")
shapes = {}         # (layer, net) -> Region, for the spacing check below


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2, net=None):
    shape = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(shape)
    if net is not None:
        shapes.setdefault((layer, net), pya.Region()).insert(shape)


def square(layer, x, y, size, net=None):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def place(cell, x, y, rotation=0):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, False, um(x), um(y))))


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
primitives = pya.Layout()
primitives.read(os.path.join(kit, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
npn_cell = layout.create_cell("npn13G2")
npn_cell.copy_tree(primitives.cell("npn13G2"))
pcells = {}


def pcell(name, **values):
    key = (name, tuple(sorted(values.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", values)
    return pcells[key]


# ----------------------------------------------------------------------------
# Taps, stubs and tracks
# ----------------------------------------------------------------------------
# Every device pin is lifted to a vertical Metal3 stub, and the stub ends on
# the Metal4 track of its net. tracks holds the x of every stub end.
tracks = {}


def tap(net, x, y, level=1, lean=0):
    """Lift a Metal1 (level 1) or Metal2 (level 2) pin to Metal3, return the via's y."""
    if level == 2:
        square(VIA2, x, y, VIA)
        return y
    box(METAL1, x - PAD / 2, y - PAD / 2 - 0.06 * (lean < 0), x + PAD / 2, y + PAD / 2 + 0.06 * (lean > 0))
    square(VIA1, x, y, VIA)
    top_y = y + 0.2 * lean
    box(METAL2, x - PAD2 / 2, min(y, top_y) - 0.145 - (0.2 if lean == 0 else 0),
        x + PAD2 / 2, max(y, top_y) + 0.145 + (0.2 if lean == 0 else 0) + 0.015, net)
    square(VIA2, x, top_y, VIA)
    return top_y


def stub(net, x, y_from, y_to, to_metal2=False):
    """Metal3 from y_from to the Metal4 track at y_to, or to a Metal2 pin there."""
    low, high = min(y_from, y_to), max(y_from, y_to)
    if high - low < 0.4 and y_to > y_from:
        low = high - 0.4
    elif high - low < 0.4:
        high = low + 0.4
    box(METAL3, x - STRAP / 2, low - 0.15, x + STRAP / 2, high + 0.15, net)
    if to_metal2:
        square(VIA2, x, y_to, VIA)
    else:
        square(VIA3, x, y_to, VIA)
        tracks.setdefault((net, y_to), []).append(x)


def pin(net, x, y, y_track, level=1, lean=0):
    stub(net, x, tap(net, x, y, level, lean), y_track)


def jumper(net, x, y_from, y_to):
    square(VIA2, x, y_from, VIA)
    stub(net, x, y_from, y_to, to_metal2=True)


def connector(net, x, y_a, y_b):
    box(METAL3, x - STRAP / 2, min(y_a, y_b) - 0.15, x + STRAP / 2, max(y_a, y_b) + 0.15, net)
    for y in (y_a, y_b):
        square(VIA3, x, y, VIA)
        tracks.setdefault((net, y), []).append(x)


# ----------------------------------------------------------------------------
# Track heights
# ----------------------------------------------------------------------------
# upper channel, over the input row
U_TAIL, U_REF, U_2, U_3, U_4, U_5, U_6, U_7 = 1.9, 2.4, 2.9, 3.4, 3.9, 4.4, 4.9, 5.9
# lower channel, under the hold row
L_HOLD, L_TAIL, L_P, L_4, L_N = -8.0, -8.5, -9.0, -9.5, -10.0
# clock channel, the two lines 3 um apart to keep their coupling low
C_GP, C_GN = -13.7, -16.7
# bias channel
B_VBN, B_VBX, B_VSS, B_VCK = -20.0, -20.5, -21.2, -22.0
Y_VCC = 11.3
CLOCK = {"gp": C_GP, "gn": C_GN}

UPPER = {"vref": U_REF,
         "sq": U_2, "mon": U_2, "min": U_2, "en": U_2, "an": U_2, "fn": U_2,
         "sqb": U_3, "cp": U_3, "ep": U_3, "fp": U_3,
         "rp": U_4, "mop": U_4, "pn": U_4, "ap": U_4,
         "dn": U_5, "cn": U_5, "qp": U_5,
         "dp": U_6, "qn": U_7}
LOWER = {"ep": L_P, "ap": L_P, "qp": L_P, "fp": L_P, "cp": L_P, "mop": L_P,
         "en": L_N, "an": L_N, "qn": L_N, "fn": L_N, "cn": L_N, "mon": L_N, "sq": L_N,
         "dn": L_4}

Y_RESISTOR = 4.7    # load resistor origin
Y_SWITCH   = -12.3  # clock switch origin
Y_TAIL     = -19.0  # tail source origin


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def npn(x, y, collector, base, emitter, tracks_cbe):
    place(npn_cell, x, y)
    box(METAL2, x - 0.925, y - 0.785, x + 0.925, y + 0.77, emitter)
    y_c, y_b, y_e = tracks_cbe
    pin(collector, x - 0.5, y + 1.145, y_c, lean=1)
    pin(base, x + 0.5, y - 1.155, y_b, lean=-1)
    pin(emitter, x, y, y_e, level=2)


def resistor(x, y, length, bottom, top_net, y_bottom, y_top):
    place(pcell("rppd", w="0.5u", l=f"{length}u"), x - 0.25, y)
    pin(bottom, x, y - 0.28, y_bottom, lean=-1)
    pin(top_net, x, y + length + 0.28, y_top, lean=1)


def nmos(x, y, width, length, fingers, gate_finger, source, drain):
    """Place an nmos centred on x, with sources and drains joined on Metal2 bars.

    Returns the y of the source bar and the drain bar, and the gate contact.
    """
    pitch = length + 0.38
    left = x - (fingers * pitch + 0.3) / 2
    place(pcell("nmos", w=f"{width}u", l=f"{length}u", ng=fingers), left, y)
    strips = [left + 0.15 + k * pitch for k in range(fingers + 1)]

    # source and drain bars
    for k, strip in enumerate(strips):
        level = 0.35 if k % 2 == 0 else 1.65
        square(METAL1, strip, y + level, PAD)
        square(VIA1, strip, y + level, VIA)
    box(METAL2, strips[0] - 0.145, y + 0.2, strips[-1] + 0.145, y + 0.5, source)
    box(METAL2, strips[0] - 0.145, y + 1.5, strips[-1] + 0.145, y + 1.8, drain)

    # gate bar and contact
    box(POLY, left + 0.34, y - 0.5, left + 0.34 + (fingers - 1) * pitch + length, y - 0.18)
    gate_x = strips[gate_finger]
    square(CONT, gate_x, y - 0.34, 0.16)
    return y + 0.35, y + 1.65, (gate_x, y - 0.34)


def ptap(net, x, y, y_track):
    place(pcell("ptap1", w="0.78u", l="0.78u"), x - 0.39, y - 0.39)
    pin(net, x, y, y_track, lean=-1)


# ----------------------------------------------------------------------------
# Latch
# ----------------------------------------------------------------------------
def latch(x, loads, inputs, holds, switches, tail):
    """One CML latch centred on x.

    loads    nets under the two load resistors (p side, n side)
    inputs   (collector, base, emitter) of the input row, left to right
    holds    (collector, base, emitter) of the cross-coupled pair
    switches (drain, gate) of the two clock switches, input side first
    """
    p_side, n_side = loads

    # loads
    resistor(x - 2.9, Y_RESISTOR, 2.68, p_side, "vcc", UPPER[p_side], Y_VCC)
    resistor(x + 2.9, Y_RESISTOR, 2.68, n_side, "vcc", UPPER[n_side], Y_VCC)

    # input row, the n side in the middle of a three-transistor row
    slots = [-SLOT, 0, SLOT] if len(inputs) == 3 else [-SLOT, SLOT]
    for slot, (collector, base, emitter) in zip(slots, inputs):
        npn(x + slot, 0, collector, base, emitter, (UPPER[collector], UPPER[base], U_TAIL))

    # cross-coupled pair
    for slot, (collector, base, emitter) in zip([-2.9, 2.9], holds):
        npn(x + slot, -ROW, collector, base, emitter, (LOWER[collector], LOWER[base], L_HOLD))

    # rows joined
    connector(p_side, x - 4.3, UPPER[p_side], LOWER[p_side])
    connector(n_side, x + 4.3, UPPER[n_side], LOWER[n_side])
    connector(inputs[0][2], x - 1.45, U_TAIL, L_TAIL)

    # clock switches
    for side, (drain, gate), drain_track in zip([-1, 1], switches, [L_TAIL, L_HOLD]):
        source_y, drain_y, gate_point = nmos(x + 0.9 * side, Y_SWITCH, 4, 0.13, 2, 1, tail, drain)
        pin(drain, x + 0.9 * side, drain_y, drain_track, level=2)
        pin(gate, *gate_point, CLOCK[gate], lean=-1)
        jumper(tail, x + 1.45 * side, source_y, Y_TAIL + 1.65)

    # tail source
    source_y, drain_y, gate_point = nmos(x, Y_TAIL, 16, 1, 8, 4, "vss", tail)
    pin("vbn", *gate_point, B_VBN, lean=-1)
    for side in (-1, 1):
        pin("vss", x + 2.5 * side, source_y, B_VSS, level=2)
    ptap("vss", x + 8.0, Y_TAIL + 1.0, B_VSS)


# ----------------------------------------------------------------------------
# Followers and stretch
# ----------------------------------------------------------------------------
def followers(x):
    npn(x - 2.9, 0, "vcc", "qp", "fp", (Y_VCC, UPPER["qp"], UPPER["fp"]))
    npn(x + 2.9, 0, "vcc", "qn", "fn", (Y_VCC, UPPER["qn"], UPPER["fn"]))
    connector("fp", x - 4.3, UPPER["fp"], LOWER["fp"])
    connector("fn", x + 4.3, UPPER["fn"], LOWER["fn"])

    # sinks, one above the other
    for y, drain, gate_finger, drain_x in ((Y_SWITCH, "fp", 5, -3.5), (Y_TAIL, "fn", 3, 3.5)):
        source_y, drain_y, gate_point = nmos(x, y, 20, 1, 10, gate_finger, "vss", drain)
        pin(drain, x + drain_x, drain_y, LOWER[drain], level=2)
        pin("vbf", *gate_point, B_VBX, lean=-1)
        pin("vss", x + 5.5, source_y, B_VSS, level=2)
    ptap("vss", x + 8.0, Y_TAIL + 1.0, B_VSS)


def stretch(x):
    # loads
    for offset, net, track in ((-2.9, "sq", U_2), (2.9, "sqb", U_3), (-7.5, "dn", U_5), (7.5, "dp", U_6)):
        resistor(x + offset, Y_RESISTOR, 5.63, net, "vcc", track, Y_VCC)

    # set gate, sq in the middle pair
    for slot, (collector, base) in zip([-SLOT, 0, SLOT], [("sq", "rp"), ("sqb", "vref"), ("sq", "dn")]):
        npn(x + slot, 0, collector, base, "ss1", (UPPER[collector], UPPER[base], U_TAIL))

    # output gate, the reference side lifted straight to the upper channel
    npn(x - 2.9, -ROW, "dn", "mop", "ss2", (L_4, L_P, L_HOLD))
    npn(x + 2.9, -ROW, "dn", "sq", "ss2", (L_4, L_N, L_HOLD))
    npn(x + 8.7, -ROW, "dp", "vref", "ss2", (U_6, U_REF, L_HOLD))

    # rows joined
    connector("sq", x - 4.35, U_2, L_N)
    connector("ss1", x - 1.45, U_TAIL, L_TAIL)
    connector("dn", x + 1.45, U_5, L_4)

    # tails
    for side, drain, drain_track in ((-1, "ss1", L_TAIL), (1, "ss2", L_HOLD)):
        source_y, drain_y, gate_point = nmos(x + 3.2 * side, Y_TAIL, 8, 1, 4, 2, "vss", drain)
        pin(drain, x + 1.95 * side, drain_y, drain_track, level=2)
        pin("vbs", *gate_point, B_VBX, lean=-1)
        pin("vss", x + 5.0 * side, source_y, B_VSS, level=2)
    ptap("vss", x + 8.0, Y_TAIL + 1.0, B_VSS)


# ----------------------------------------------------------------------------
# Clock coupling
# ----------------------------------------------------------------------------
CLOCK_LEFT = -37.6


def coupling(x_gn, clock_right):
    cap = pcell("cmim", w="12u", l="12u")
    for net, port, cap_x, track in (("gp", "ckp", x_gn - 14.2, C_GP), ("gn", "ckn", x_gn, C_GN)):
        place(cap, cap_x, -12.0)
        centre = cap_x + 6.0
        box(METAL5, centre - 0.5, -12.3, centre + 0.5, track - 0.3)
        square(VIA4, centre, track, VIA)
        tracks.setdefault((net, track), []).append(centre)
        label(port, TOPMETAL1, centre, -6.0)

    # bias resistors, folded under the cell
    for net, x, y, track in (("gp", 2.0, -23.25, C_GP), ("gn", 3.0, -24.85, C_GN)):
        place(pcell("rppd", w="0.5u", l="39u"), x, y, rotation=1)
        pin(net, x - 39.28, y + 0.25, track)
        pin("vck", x + 0.28, y + 0.25, B_VCK)

    # clock lines of equal length, side by side
    for net, y in CLOCK.items():
        tracks[(net, y)] += [CLOCK_LEFT, clock_right]


# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
def label(net, layer, x, y):
    square(PIN[layer], x, y, 0.2)
    top.shapes(layout.layer(*PIN[layer])).insert(pya.Text(net, pya.Trans(um(x), um(y))))


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
S, D, C, E, A, B, F = (BLOCK * k for k in range(7))

latch(E, ("ep", "en"),
      [("ep", "cn", "se"), ("en", "vref", "se"), ("ep", "pn", "se")],
      [("en", "ep", "he"), ("ep", "en", "he")],
      [("se", "gp"), ("he", "gn")], "te")
latch(A, ("ap", "an"),
      [("ap", "qp", "sa"), ("an", "vref", "sa"), ("ap", "ep", "sa")],
      [("an", "ap", "ha"), ("ap", "an", "ha")],
      [("sa", "gn"), ("ha", "gp")], "ta")
latch(B, ("qp", "qn"),
      [("qn", "ap", "sb"), ("qp", "an", "sb")],
      [("qn", "qp", "hb"), ("qp", "qn", "hb")],
      [("sb", "gp"), ("hb", "gn")], "tb")
followers(F)
latch(C, ("cp", "cn"),
      [("cp", "qn", "sc"), ("cn", "vref", "sc"), ("cp", "min", "sc")],
      [("cn", "cp", "hc"), ("cp", "cn", "hc")],
      [("sc", "gn"), ("hc", "gp")], "tc")
latch(D, ("mop", "mon"),
      [("mon", "cp", "sd"), ("mop", "cn", "sd")],
      [("mon", "mop", "hd"), ("mop", "mon", "hd")],
      [("sd", "gp"), ("hd", "gn")], "td")
stretch(S)
coupling(S - 23.1, B + 7.0)

# ports with no device, kept so the cell matches its symbol
for k, net in enumerate(("mip", "pp", "rn")):
    box(METAL4, 2.0 * k, 12.2, 2.0 * k + 1.0, 12.5, net)
    label(net, METAL4, 2.0 * k + 0.5, 12.35)

# ----------------------------------------------------------------------------
# Tracks and port labels
# ----------------------------------------------------------------------------
RAILS = {("vcc", Y_VCC), ("vss", B_VSS)}
for (net, y), xs in tracks.items():
    width = 0.6 if (net, y) in RAILS else STRAP
    left, right = min(xs) - 0.3, max(xs) + 0.3
    if right - left < 1.2:
        left, right = (left + right) / 2 - 0.6, (left + right) / 2 + 0.6
    box(METAL4, left, y - width / 2, right, y + width / 2, net)

PORTS = ["min", "pn", "qp", "qn", "fp", "fn", "mop", "mon", "rp", "dp", "dn",
         "vbn", "vbf", "vbs", "vck", "vref", "vcc", "vss"]
for net in PORTS:
    y = min((y for (name, y) in tracks if name == net), key=abs)
    label(net, METAL4, min(tracks[(net, y)]) - 0.1, y)

# ----------------------------------------------------------------------------
# Spacing of the wiring between nets
# ----------------------------------------------------------------------------
failures = []
for layer in (METAL2, METAL3, METAL4):
    nets = {net: region.merged() for (shape_layer, net), region in shapes.items() if shape_layer == layer}
    for net, region in nets.items():
        others = pya.Region()
        for other, other_region in nets.items():
            if other != net:
                others += other_region
        near = region.sized(um(SPACE) - 1) & others
        if not near.is_empty():
            failures.append(f"{layer}: {net} near {near.bbox().to_s()}")
if failures:
    sys.exit("wiring too close:\n  " + "\n  ".join(sorted(failures)))

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/div23_cml.gds"
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
