# mixer core layout

"""Draws mixer_core and replica into build/gds/ with klayout.db and the kit's devices.

Run with $PYTHON_EXE layout/core.py [--out build/gds]. Prints the wiring resistance of
every emitter path, counted in squares, and the worst DC current of each metal and via
level against the kit's limit, and exits non-zero if a path exceeds 1 ohm or a wire or
via its current limit.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (LINE_LIMITS, METALS, NPN_BASE, NPN_BOX, NPN_COLLECTOR,  # noqa: E402
                 NPN_EMITTER_M1, NPN_EMITTER_M2, CurrentCheck, Drawing, Kit, current_report, fail,
                 fail_on_wide_space, open_kit, snap, substrate_tie, wide_space_report, width_for)

# sizes that runs may change
DEGENERATION_UNITS = 1      # rsil units in each transconductor emitter
TRANSCONDUCTORS_PER_SIDE = 4
REPLICA_TRANSCONDUCTORS = 1
UNIT_W = 1.0                # rsil unit width, um
UNIT_L = 5.9                # rsil unit length, um (50 ohm)
LOAD_UNITS = 6              # units in each load string
LOAD_STRINGS_PER_SIDE = 3
REPLICA_LOAD_UNITS = 8
BRIDGE_SIDE = 25.8          # cap_cmim w and l, um
BYPASS = (3.6, 7.05)        # cap_cmim w and l between the emitters of each p and n pair, um (39 fF)
STOPPER = (24.0, 0.5)       # rppd w and l of each base stopper, um (8.3 ohm)
EMITTER_LIMIT_OHM = 1.0

# DC currents at the hottest operating point, 85 C with the fastest rsil (res corner bcs), mA.
# Electromigration acts at high temperature, so the check takes the highest current that flows
# hot and not fast_cold's 10.7 mA, which flows at -20 C where it does not act.
# The trimmed tail is 0.8 V over R_L. rsil at bcs and 85 C is 6.02 / 7.0 of typical sheet
# resistance times 1 + 3100e-6 * 58 + 0.3e-6 * 58^2 (1.181), so R_L is 101.5 ohm a side; the
# kit's model, whose head resistance keeps its typical value, gives 104.3 ohm and 3.83 mA,
# and the figures below keep 3 % above that.
TAIL_MA = 7.88              # trimmed tail, both sides
SIDE_MA = TAIL_MA / 2       # one transconductor side, one qe node, one IF node
GM_MA = SIDE_MA / TRANSCONDUCTORS_PER_SIDE
QUAD_MA = SIDE_MA / 2       # one quad instance at the LO peak
STRING_MA = SIDE_MA / LOAD_STRINGS_PER_SIDE
REPLICA_MA = GM_MA          # the replica carries one transconductor's current

def quad_share(names):
    """Largest DC current of a wire that serves the quad instances names, over the LO's phase.

    An instance on lo_p carries QUAD_MA times the LO's share a, one on lo_n QUAD_MA times 1 - a,
    so their sum peaks at QUAD_MA times the larger count.
    """
    lo = [QUAD_NETS[name[2]][1] for name in names]
    return QUAD_MA * max(lo.count("lo_p"), lo.count("lo_n"))


# quad rows, north to south, (west, east) instances; rows 1 and 3 are flipped
# so that bases face bases and collectors face collectors
QUAD_ROWS = [("xq3a", "xq6a"), ("xq4a", "xq5a"), ("xq5b", "xq4b"), ("xq6b", "xq3b")]
QUAD_NETS = {"3": ("if_p", "lo_p", "qe_p"), "4": ("if_n", "lo_n", "qe_p"),
             "5": ("if_p", "lo_n", "qe_n"), "6": ("if_n", "lo_p", "qe_n")}

# load strings west to east; the mirror about the axis swaps the sides
LOAD_PATTERN = "pnnppn"

# rsil PCell, w 1u l 5.9u: body from (0, 0); pads and heads relative to it
UNIT_PAD_BOTTOM = (0.02, -0.33, 0.98, -0.07)
UNIT_PAD_TOP = (0.02, UNIT_L + 0.07, 0.98, UNIT_L + 0.33)
# Stacked units keep their heads 0.18 um apart (Gat.b) and let their EXTBlock
# overlap, since two blocks closer than 0.31 um fail EXTB.b.
UNIT_PITCH = UNIT_L + 0.35 + 0.2 + 0.35

GM_PITCH = 7.1             # npn cells 0.4 um apart, more than pSD.b
LEG_OUT = 5.75              # emitter leg, west of the device centre
LEG_IN = 1.6
NECK = 1.6                 # leg width under the RF lines
STRING_TOP = 6.8           # first degeneration pad, south of the device centre
BAND_TRIM = 0.3            # emitter band top, below the emitter's top
LINK_OVERHANG = 0.45       # Metal1 between stacked units, 1.9 um wide, above a load string's 1.31 mA


class EmitterPath:
    """Resistance of one emitter path, segment by segment."""

    def __init__(self, sheets):
        self.sheets = sheets
        self.parts = []

    def wire(self, what, layers, length, width, weight=1):
        sheet = 1 / sum(1 / self.sheets[layer] for layer in layers)
        self.parts.append((what, weight * sheet * length / width))

    def cuts(self, what, via, count, weight=1):
        self.parts.append((what, weight * self.sheets[via] / count))

    def total(self):
        return sum(ohm for _, ohm in self.parts)


def check_schematics(folder):
    """The script's counts must be the schematics' counts, or LVS fails late and unclearly."""
    import re
    expected = {
        "mixer_core": {"npn13g2": 8 + 2 * TRANSCONDUCTORS_PER_SIDE,
                       "rsil": 2 * LOAD_STRINGS_PER_SIDE * LOAD_UNITS + 2 * TRANSCONDUCTORS_PER_SIDE * DEGENERATION_UNITS},
        "replica": {"npn13g2": 1 + REPLICA_TRANSCONDUCTORS,
                    "rsil": REPLICA_LOAD_UNITS + REPLICA_TRANSCONDUCTORS * DEGENERATION_UNITS},
    }
    for cell, counts in expected.items():
        path = folder / f"{cell}.spice"
        if not path.exists():
            fail(f"the schematic {path} is missing")
        text = path.read_text().lower()
        for model, count in counts.items():
            found = len(re.findall(rf"^x\S+\s.*\s{model}\b", text, re.M))
            if found != count:
                fail(f"{path} has {found} {model} instances and this script draws {count}; "
                     "change the counts at the top of layout/core.py to the schematic's")
        # sizes, as .param unit_w and unit_l or written on each line
        sizes = {"w": UNIT_W, "l": UNIT_L}
        for key, value in sizes.items():
            given = re.findall(rf"unit_{key}\s*=\s*([\d.e+-]+)", text) or \
                re.findall(rf"^x\S+\s.*\srsil\b.*\s{key}\s*=\s*([\d.e+-]+)", text, re.M)
            if not given or any(abs(float(number) * 1e6 - value) > 1e-6 for number in given):
                fail(f"{path} gives the rsil unit {key} {sorted(set(given))} and this script draws {value} um")
    core = (folder / "mixer_core.spice").read_text()
    drawn = {"cap_cmim": [(BRIDGE_SIDE, BRIDGE_SIDE)] + [BYPASS] * TRANSCONDUCTORS_PER_SIDE,
             "rppd": [STOPPER] * 2}
    for model, sizes in drawn.items():
        given = re.findall(rf"{model}\s+w\s*=\s*([\d.e+-]+)\s+l\s*=\s*([\d.e+-]+)", core)
        given = sorted((round(float(w) * 1e6, 6), round(float(l) * 1e6, 6)) for w, l in given)
        if given != sorted(sizes):
            fail(f"{folder / 'mixer_core.spice'} gives {model} of w, l {given} um; this script draws {sorted(sizes)}")


# ---------------------------------------------------------------------------
# shared pieces


def unit_string(drawing, kit, x_body, y_top_pad_top, count):
    """count units stacked north to south, body centred on x_body; returns (origins, link squares)."""
    origins = []
    y0 = y_top_pad_top - UNIT_PAD_TOP[3]
    for k in range(count):
        origin = (x_body - UNIT_W / 2, y0 - k * UNIT_PITCH)
        drawing.place(kit.unit, *origin)
        origins.append(origin)
    links = []
    for upper, lower in zip(origins, origins[1:]):
        x, y_upper = upper
        _, y_lower = lower
        top = y_upper + UNIT_PAD_BOTTOM[3]
        bottom = y_lower + UNIT_PAD_TOP[1]
        drawing.box("M1", x - LINK_OVERHANG, bottom, x + UNIT_W + LINK_OVERHANG, top)
        # current runs between the pad centres through the pad's width
        distance = (y_upper + (UNIT_PAD_BOTTOM[1] + UNIT_PAD_BOTTOM[3]) / 2) - (y_lower + (UNIT_PAD_TOP[1] + UNIT_PAD_TOP[3]) / 2)
        links.append(distance / (UNIT_W + 2 * LINK_OVERHANG))
    return origins, links


def transconductor(drawing, kit, sheets, x, y, rf_line_y, collector_top, tail_band, tail_region, emitter_net,
                   current=GM_MA):
    """One Nx 1 transconductor at (x, y) with its base tap, emitter leg, rsil string and tail patch.

    rf_line_y is the (bottom, top) of the RF line that its base joins, on Metal2 south of the device;
    collector_top the top of its collector riser, or None where the caller wires the collector;
    tail_band the patch's (bottom, top); tail_region the part of it under its own tail bar;
    emitter_net the schematic's name of the emitter node, which labels the leg so that the
    extracted netlist keeps it for the benches' probes. Returns the emitter path.
    """
    path = EmitterPath(sheets)
    drawing.place(kit.npn, x, y)

    # collector riser
    if collector_top is not None:
        drawing.box("M1", x + NPN_COLLECTOR[0], y + NPN_COLLECTOR[1], x + NPN_COLLECTOR[2], collector_top)
        drawing.currents.wire("transconductor collector riser", ["M1"], NPN_COLLECTOR[2] - NPN_COLLECTOR[0], current)

    # base tap: Metal1 down to its RF line on Metal2, under the other line if need be
    stub = (x - STUB / 2, x + STUB / 2)
    drawing.box("M1", stub[0], rf_line_y[0], stub[1], y + NPN_BASE[3])
    drawing.vias("V1", stub[0], rf_line_y[0], stub[1], rf_line_y[1])

    # emitter band and leg: Metal1 and Metal2 side by side down to the RF lines,
    # then Metal1 alone, so that the RF lines cross the leg at a distance
    x_body = x - (LEG_OUT + LEG_IN) / 2
    y_pad_top = y - STRING_TOP
    m2_bottom = y - 1.9
    origins, links = unit_string(drawing, kit, x_body, y_pad_top, DEGENERATION_UNITS)
    pad_bottom = origins[0][1] + UNIT_PAD_TOP[1]
    # the band keeps away from the base strip, whose side coupling is the RF node's,
    # and from the collector strip, whose side coupling is the qe node's
    band = (y + NPN_EMITTER_M1[1] + 0.32, y + NPN_EMITTER_M1[3] - BAND_TRIM)
    drawing.box("M1", x - LEG_IN, band[0], x + NPN_EMITTER_M1[0], band[1])
    # the leg narrows to a neck south of the device, where the RF lines cross it
    neck_top = y - 2.3
    drawing.box("M1", x - LEG_OUT, neck_top, x - LEG_IN, band[1])
    drawing.box("M1", x_body - NECK / 2, pad_bottom, x_body + NECK / 2, neck_top)
    drawing.box("M2", x - LEG_OUT, band[0], x + NPN_EMITTER_M2[0], band[1])
    drawing.box("M2", x - LEG_OUT, m2_bottom, x - LEG_IN, band[1])
    leg_cuts = drawing.vias("V1", x - LEG_OUT, m2_bottom, x - LEG_IN, band[1])
    drawing.label("M2", emitter_net, x - (LEG_OUT + LEG_IN) / 2, y - 1.0)
    leg_width = LEG_OUT - LEG_IN
    path.wire("emitter band", ["M1", "M2"], LEG_IN, band[1] - band[0])
    path.wire("emitter leg, two metals", ["M1", "M2"], y - m2_bottom, leg_width)
    path.wire("emitter leg, Metal1", ["M1"], m2_bottom - neck_top, leg_width)
    path.wire("leg neck under the RF lines", ["M1"], neck_top - y_pad_top, NECK)
    path.wire("leg onto the first unit", ["M1"], 0.5, UNIT_PAD_TOP[2] - UNIT_PAD_TOP[0])
    currents = drawing.currents
    currents.wire("transconductor emitter band", ["M1", "M2"], band[1] - band[0], current)
    currents.wire("transconductor emitter leg", ["M1", "M2"], leg_width, current)
    currents.cuts("transconductor emitter leg", "V1", leg_cuts, current)
    currents.wire("transconductor leg neck", ["M1"], NECK, current)
    currents.wire("degeneration link", ["M1"], UNIT_W + 2 * LINK_OVERHANG, current)
    for n, squares in enumerate(links, 1):
        path.wire(f"link {n}", ["M1"], squares, 1)

    # tail patch: Metal1 from the last pad, cuts to a Metal2 patch, cuts to the tail bar
    last = origins[-1]
    pad_top = last[1] + UNIT_PAD_BOTTOM[3]
    drawing.box("M1", x - LEG_OUT, tail_band[0], x - LEG_IN, pad_top)
    drawing.box("M2", x - LEG_OUT, tail_band[0], x - LEG_IN, tail_band[1])
    patch_cuts = drawing.vias("V1", x - LEG_OUT, tail_band[0], x - LEG_IN, tail_band[1])
    bar_cuts = drawing.vias("V2", x - LEG_OUT, tail_region[0], x - LEG_IN, tail_region[1])
    path.wire("last unit onto the patch", ["M1"], 0.5, UNIT_PAD_BOTTOM[2] - UNIT_PAD_BOTTOM[0])
    path.wire("tail patch", ["M1", "M2"], pad_top - (tail_region[0] + tail_region[1]) / 2, leg_width)
    path.cuts("Via1 onto the patch", "V1", patch_cuts)
    path.cuts("Via2 into the tail bar", "V2", bar_cuts)
    currents.wire("tail patch", ["M1", "M2"], leg_width, current)
    currents.cuts("tail patch", "V1", patch_cuts, current)
    currents.cuts("tail patch into the tail bar", "V2", bar_cuts, current)
    return path


# ---------------------------------------------------------------------------
# transconductor rows

# RF lines on Metal2 south of the devices, 2 um apart since their coupling
# counts twice in the differential input; rf_p takes the lower one, since its
# line is the shorter and its stubs can be the longer
RF_UPPER = (-3.95, -3.65)
RF_LOWER = (-5.95, -5.65)
STUB = 0.6                  # base stub width


def last_pad_top(y):
    """Top of the south pad of the last degeneration unit under a device at y."""
    first_origin = y - STRING_TOP - UNIT_PAD_TOP[3]
    return first_origin - (DEGENERATION_UNITS - 1) * UNIT_PITCH + UNIT_PAD_BOTTOM[3]


def row_pattern(count):
    """p and n along a row of 2 count devices: both sides centred on the row's middle,
    and the row's mirror about its middle swaps the sides."""
    import itertools
    size = 2 * count
    best = None
    for first in itertools.combinations(range(count), count // 2):
        sides = ["n"] * size
        for k in range(count):
            sides[k] = "p" if k in first else "n"
            sides[size - 1 - k] = "n" if k in first else "p"
        p = [k for k in range(size) if sides[k] == "p"]
        if abs(sum(p) / len(p) - (size - 1) / 2) > 1e-9:
            continue
        changes = sum(a != b for a, b in zip(sides, sides[1:]))
        if best is None or changes > best[0]:
            best = (changes, "".join(sides))
    if best is None:
        fail(f"no common-centroid order exists for {count} transconductors a side; change the count")
    return best[1]


TM1_SPACE = 1.64            # TopMetal1 width and space, TM1.a and TM1.b
BYPASS_PLATE = 0.6          # the PCell's Metal5 beyond the MIM
LEG_STACK = (-1.9, -1.0)    # Metal2 to Metal5 stack on an emitter leg, y
NECK_STACK = (-7.05, -6.75) # Metal1 to Metal5 stack on a neck, y, 0.8 um south of the RF lines
NECK_PAD = 1.3              # the stack's width at the neck's east edge, 0.5 um clear of a MIM plate (Mn.e)
STOPPER_PAD = (0.02, STOPPER[0] - 0.02)         # the rppd PCell's Metal1 pads in x, from its body
STOPPER_PADS = {"bottom": (-0.43, -0.13), "top": (0.63, 0.93)}


def bypass(drawing, kit, x, target, floor):
    """The MIM between the emitters of the transconductors at x and target: bottom plate on
    the leg of the one at x, top plate through TopMetal1 onto the neck of the one at target.

    The MIM stands over the unit of the device at x, its top plate TM1_SPACE above floor,
    the top of tail_n's TopMetal1, where no other Metal5 or TopMetal1 runs.
    """
    w, l = BYPASS
    top = kit.bypass.dbbox_per_layer(drawing.layers["TM1"])
    origin = (x - w / 2, floor + TM1_SPACE - top.bottom)
    drawing.place(kit.bypass, *origin)
    plate_top = origin[1] + l + BYPASS_PLATE

    # bottom plate up to the leg, stack onto its Metal2
    drawing.box("M5", x - w / 2 - BYPASS_PLATE, plate_top - 0.5, x - LEG_IN, LEG_STACK[1])
    drawing.stack("M2", "M5", x - w / 2 - BYPASS_PLATE, LEG_STACK[0], x - LEG_IN, LEG_STACK[1])

    # top plate across to the other neck
    # The bar stays south of the RF lines and lands on the neck, since a TopMetal1 finger up
    # to the leg added 0.14 fF to qe_n alone and cost 2.3 dB of feedthrough. Its one
    # TopVia1 sits at the pad's east end, so that a bar from the east keeps TM1.b to the top
    # plate of the next MIM.
    neck = target - (LEG_OUT + LEG_IN) / 2 + NECK / 2
    span = (neck - NECK_PAD, neck)
    drawing.stack("M1", "M5", span[0], NECK_STACK[0], span[1], NECK_STACK[1])
    via = (neck - 0.31, NECK_STACK[0] - 0.3)
    drawing.box("M5", span[0], via[1] - 0.45, span[1], NECK_STACK[1])
    drawing.vias("TV1", neck - 0.62, via[1] - 0.31, neck, via[1] + 0.31, upper_enclosure=0.1)
    drawing.box("TM1", min(origin[0] + top.left, via[0] - TM1_SPACE / 2), via[1] - TM1_SPACE / 2,
                max(origin[0] + top.right, via[0] + TM1_SPACE / 2), via[1] + TM1_SPACE / 2)


def base_stopper(drawing, kit, net, x, line, upper):
    """The rppd stopper of one RF port at x, its inner pad on the base line (bottom, top).

    The upper line takes the stopper's bottom pad and the port leaves from its top pad;
    the lower line the reverse, so the two stoppers stand apart north and south.
    """
    inner, outer = ("bottom", "top") if upper else ("top", "bottom")
    y = line[0] - STOPPER_PADS[inner][0]
    drawing.place(kit.stopper, x, y)
    drawing.vias("V1", x + STOPPER_PAD[0], line[0], x + STOPPER_PAD[1], line[1])
    port = (y + STOPPER_PADS[outer][0], y + STOPPER_PADS[outer][1])
    drawing.box("M2", x + STOPPER_PAD[0], port[0], x + STOPPER_PAD[1], port[1])
    drawing.vias("V1", x + STOPPER_PAD[0], port[0], x + STOPPER_PAD[1], port[1])
    drawing.label("M2", net, x + 0.5, sum(port) / 2)


# ---------------------------------------------------------------------------
# replica


def draw_replica(layout, kit, sheets):
    """Load of REPLICA_LOAD_UNITS units, the switch and the transconductors, as in the core."""
    drawing = Drawing(layout, "replica")
    drawing.currents = CurrentCheck(sheets)
    paths = {}

    # transconductors, side by side at the core's pitch
    columns = [(k - (REPLICA_TRANSCONDUCTORS - 1) / 2) * GM_PITCH for k in range(REPLICA_TRANSCONDUCTORS)]
    tail_band = (last_pad_top(0.0) - 0.4 - 5.0, last_pad_top(0.0) - 0.4)
    qe_top = 6.0
    for n, x in enumerate(columns, 1):
        name = "xqt" if REPLICA_TRANSCONDUCTORS == 1 else f"xqt{n}"
        emitter = "rep_t" if REPLICA_TRANSCONDUCTORS == 1 else f"rep_t{n}"
        paths[name] = transconductor(drawing, kit, sheets, x, 0.0, RF_UPPER, qe_top, tail_band, tail_band, emitter)
    west = columns[0] - LEG_OUT - 0.5
    east = columns[-1] + 3.35 + 0.5

    # rf_bias line and tail bar
    drawing.box("M2", west, RF_UPPER[0], east, RF_UPPER[1])
    drawing.label("M2", "rf_bias", west + 0.3, sum(RF_UPPER) / 2)
    drawing.box("M3", west, tail_band[0], east, tail_band[1])
    drawing.box("M4", west, tail_band[0], east, tail_band[1])
    drawing.vias("V3", west, tail_band[0], east, tail_band[1])
    drawing.label("M3", "tail_rep", west + 0.5, sum(tail_band) / 2)

    # rep_e: the collectors and the switch's emitter
    drawing.box("M1", min(columns[0] + NPN_COLLECTOR[0], -3.0), qe_top - REPLICA_STRIP, columns[-1] + NPN_COLLECTOR[2], qe_top)
    switch_x, switch_y = 0.0, qe_top + 0.5 - NPN_BOX[1]
    drawing.place(kit.npn, switch_x, switch_y)
    drawing.box("M2", -3.0, switch_y + NPN_EMITTER_M2[1], switch_x + NPN_EMITTER_M2[0], switch_y + NPN_EMITTER_M2[3])
    drawing.box("M2", -3.0, qe_top - 1.0, -1.5, switch_y + NPN_EMITTER_M2[3])
    cuts = drawing.vias("V1", -3.0, qe_top - 1.0, -1.5, qe_top)
    currents = drawing.currents
    currents.wire("rep_e strip", ["M1"], REPLICA_STRIP, REPLICA_MA)
    currents.cuts("rep_e onto the switch emitter", "V1", cuts, REPLICA_MA)
    currents.wire("rep_e to the switch emitter", ["M2"], 1.5, REPLICA_MA)
    drawing.label("M1", "rep_e", columns[-1] + NPN_COLLECTOR[0], qe_top - 0.5)

    # base of the switch west to lo_bias
    drawing.box("M1", west, switch_y + NPN_BASE[1], switch_x + NPN_BASE[2], switch_y + NPN_BASE[3])
    drawing.label("M1", "lo_bias", west + 0.3, switch_y + (NPN_BASE[1] + NPN_BASE[3]) / 2)

    # load, two stacks of half the units, joined at their south ends
    half = REPLICA_LOAD_UNITS // 2
    load_x = [-1.5, 1.5]
    bottom_origin = switch_y + NPN_BOX[3] + 1.2
    top_pad_top = bottom_origin + (half - 1) * UNIT_PITCH + UNIT_PAD_TOP[3]
    stacks = [unit_string(drawing, kit, x, top_pad_top, half)[0] for x in load_x]
    south = stacks[0][-1][1]
    join = (south + UNIT_PAD_BOTTOM[3] - REPLICA_STRIP, south + UNIT_PAD_BOTTOM[3])
    drawing.box("M1", load_x[0] - 0.48, join[0], load_x[1] + 0.48, join[1])
    top = stacks[0][0][1] + UNIT_PAD_TOP[1]
    # vdd at the top of the west stack, rep_c at the top of the east stack
    drawing.box("M1", load_x[0] - 2.5, top, load_x[0] + 0.48, top + 1.5)
    drawing.label("M1", "vdd", load_x[0] - 2.0, top + 1.0)
    rep_c_x = 3.5
    drawing.box("M1", load_x[1] - 0.48, top, rep_c_x + 1.0, top + REPLICA_STRIP)
    drawing.box("M2", rep_c_x, switch_y + NPN_COLLECTOR[1], rep_c_x + 1.0, top + REPLICA_STRIP)
    top_cuts = drawing.vias("V1", rep_c_x, top, rep_c_x + 1.0, top + REPLICA_STRIP)
    switch_strip = (switch_y + NPN_COLLECTOR[1], switch_y + NPN_COLLECTOR[1] + REPLICA_STRIP)
    drawing.box("M1", switch_x + NPN_COLLECTOR[0], switch_strip[0], rep_c_x + 1.0, switch_strip[1])
    switch_cuts = drawing.vias("V1", rep_c_x, switch_strip[0], rep_c_x + 1.0, switch_strip[1])
    currents.wire("replica load join", ["M1"], REPLICA_STRIP, REPLICA_MA)
    currents.wire("replica load link", ["M1"], UNIT_W + 2 * LINK_OVERHANG, REPLICA_MA)
    currents.wire("vdd onto the replica load", ["M1"], 1.5, REPLICA_MA)
    currents.wire("rep_c from the load", ["M1"], REPLICA_STRIP, REPLICA_MA)
    currents.cuts("rep_c from the load", "V1", top_cuts, REPLICA_MA)
    currents.wire("rep_c down to the switch", ["M2"], 1.0, REPLICA_MA)
    currents.cuts("rep_c onto the switch collector", "V1", switch_cuts, REPLICA_MA)
    currents.wire("switch collector to rep_c", ["M1"], REPLICA_STRIP, REPLICA_MA)
    drawing.label("M2", "rep_c", rep_c_x + 0.5, top - 2.0)

    substrate_tie(drawing, east + 1.0, -10.0, east + 2.0, 10.0)
    drawing.label("M1", "vss", east + 1.5, 0.0)
    return drawing, paths


# ---------------------------------------------------------------------------
# mixer core

QUAD_X = 4.55               # quad column centres at -QUAD_X and +QUAD_X, a channel between them
IF_OFFSET = 1.6             # IF lines on Metal5, either side of a quad column's centre
LO_CHANNEL = 0.8
IF_CHANNEL = 0.8
QUAD_BOTTOM_ROW = 8.0
# quad emitter straps in the channel between the columns, one a net: each takes
# the upper pair of one column and the lower pair of the other, so the two
# straps change sides once, between rows 2 and 3, each on its own metal. Each
# segment is as wide as the current of the emitters north of it, which is one
# quad instance's down to the first emitter of the lower pair and two below it.
STRAP_METAL = {"qe_p": "M2", "qe_n": "M4"}
STRAP_OUTER = {"M2": 2.0, "M4": 1.49}   # outer edges; Metal4 here keeps qe_n within 0.2 fF of qe_p
# lower stretch (metals, outer edge); a parallel Metal5 on qe_n alone upset the balance
# of qe_p against qe_n, which the feedthrough follows
LOWER_STRAP = {"qe_p": (["M2"], 2.0), "qe_n": (["M4"], 1.49)}
TURN_GAP = 1.0              # between the two straps' turns, where they cross
BAND_HEIGHT = 1.4           # quad emitter bands, Metal2, above one quad instance's 1.97 mA
JOINT_PAD = 1.25            # 3 by 3 cuts a level in each joint, 1.97 mA at 0.4 mA a cut and 1 ohm a level
JOINT_GAP = 0.24            # Metal2 band end to Metal2 strap, under a Metal3 bridge; Mn.e, both wide
JOINT_STACK_X = 1.27        # inner edge of a Metal4 strap's joint stack, outside the other lower strap
# qe bars over the transconductor row, on two metals with 1.2 um between them
QE_BARS = {"qe_p": ("M3", (3.1, 4.5)), "qe_n": ("M5", (0.5, 1.9))}
BAR_MIN_HEIGHT = 0.8        # holds a riser's 2 by 3 cuts
RISER_WIDTH = 1.4           # transconductor collector risers, Metal1, 0.99 mA at 1 mA per um
RAIL_GAP = 0.5              # shield rails keep this far from a Metal4 strap
LO_ENDS = {"lo_n": 10.6, "lo_p": 12.6}
TIE_X = (14.0, 15.0)
LOAD_PITCH = 2.8
REPLICA_STRIP = 1.4         # replica's Metal1 strips, for its 0.99 mA at 1 mA per um


def pin(box, x, y, flip):
    x1, y1, x2, y2 = box
    if flip:
        y1, y2 = -y2, -y1
    return x + x1, y + y1, x + x2, y + y2


def draw_core(layout, kit, sheets):
    drawing = Drawing(layout, "mixer_core")
    drawing.currents = CurrentCheck(sheets)
    paths = {}
    count = TRANSCONDUCTORS_PER_SIDE
    pattern = row_pattern(count)

    # tail bars under the strings: tail_n north, tail_p south, the bridge below
    bar_top = last_pad_top(0.0) - 0.4
    tail_n_band = (bar_top - 5.0, bar_top)
    tail_p_band = (bar_top - 10.4, bar_top - 5.4)
    regions = {"p": tail_p_band, "n": tail_n_band}

    # transconductor row
    columns = [(k - (2 * count - 1) / 2) * GM_PITCH for k in range(2 * count)]
    names = {"p": iter(f"xq1{chr(97 + k)}" for k in range(count)), "n": iter(f"xq2{chr(97 + k)}" for k in range(count))}
    taps = {"p": [], "n": []}
    collectors = []
    for x, side in zip(columns, pattern):
        name = next(names[side])
        line = RF_LOWER if side == "p" else RF_UPPER
        emitter = ("ep" if side == "p" else "en") + str(ord(name[-1]) - 96)
        paths[name] = transconductor(drawing, kit, sheets, x, 0.0, line, None, (tail_p_band[0], bar_top),
                                     regions[side], emitter)
        taps[side].append((name, x - (LEG_OUT + LEG_IN) / 2))
        collectors.append((x, "qe_p" if side == "p" else "qe_n"))
    west, east = columns[0] - LEG_OUT, columns[-1] - LEG_IN
    row_east = columns[-1] + NPN_BOX[2]

    # base lines on Metal2 from the stoppers in the west, each as far east as its last base
    stopper_east = west - 3.9
    stopper_west = stopper_east - STOPPER[0]
    for net, side, line in (("rf_p", "p", RF_LOWER), ("rf_n", "n", RF_UPPER)):
        last = max(x for x, s in zip(columns, pattern) if s == side)
        drawing.box("M2", stopper_west + STOPPER_PAD[0], line[0], last + STUB / 2, line[1])
        drawing.label("M2", f"base_{side}", columns[0], sum(line) / 2)
        base_stopper(drawing, kit, net, stopper_west, line, upper=(side == "n"))

    # tail bars, Metal3 to TopMetal1
    half = BRIDGE_SIDE / 2 + 0.6
    drawing.box("M3", west, tail_n_band[0], east, tail_n_band[1])
    drawing.box("M4", west, tail_n_band[0], east, tail_n_band[1])
    drawing.box("M5", west, tail_n_band[0], east, tail_n_band[1])
    drawing.vias("V3", west, tail_n_band[0], east, tail_n_band[1])
    drawing.vias("V4", west, tail_n_band[0], east, tail_n_band[1])
    tail_n_top = (bar_top - 3.2, bar_top)
    tail_p_top = (tail_p_band[0], bar_top - 5.0)

    # degeneration bypass
    # Each pair's MIM stands over the device farther from the axis, so that the mirror about
    # the axis swaps the sides of both plates and each side carries two bottom plates.
    for k in range(0, 2 * count, 2):
        pair = columns[k:k + 2]
        if sorted(pattern[k:k + 2]) != ["n", "p"] or pair[0] < 0 < pair[1]:
            fail(f"the transconductors {k + 1} and {k + 2} of {pattern} are not one p and one n on one side of the axis")
        outer, inner = pair if pair[0] < 0 else pair[::-1]
        bypass(drawing, kit, outer, inner, tail_n_top[1])
    drawing.box("TM1", west, tail_n_top[0], east, tail_n_top[1])
    drawing.vias("TV1", west, tail_n_top[0], east, tail_n_top[1])
    drawing.box("M3", west, tail_p_band[0], east, tail_p_band[1])
    drawing.box("M4", west, tail_p_band[0], east, tail_p_band[1])
    drawing.vias("V3", west, tail_p_band[0], east, tail_p_band[1])
    drawing.box("TM1", west, tail_p_top[0], east, tail_p_top[1])
    for x1, x2 in ((west, -half - 1.0), (half + 1.0, east)):
        if x2 - x1 > 2.0:
            drawing.box("M5", x1, tail_p_band[0], x2, tail_p_band[1])
            drawing.vias("V4", x1, tail_p_band[0], x2, tail_p_band[1])
            drawing.vias("TV1", x1, tail_p_band[0], x2, tail_p_band[1])

    # bridge: tail_n's Metal5 runs south under tail_p's TopMetal1 onto the bottom plate
    cap_m5_top = tail_p_band[0] - 0.6
    cap_origin = (-BRIDGE_SIDE / 2, cap_m5_top - BRIDGE_SIDE - 0.6)
    drawing.place(kit.bridge, *cap_origin)
    drawing.box("M5", -half, cap_m5_top - 1.0, half, tail_n_band[0] + 1.0)
    top_plate = cap_origin[1] + BRIDGE_SIDE - 0.3
    drawing.box("TM1", -BRIDGE_SIDE / 2 + 0.3, top_plate - 1.0, BRIDGE_SIDE / 2 - 0.3, tail_p_top[0] + 1.0)
    drawing.label("TM1", "tail_p", 0.0, cap_origin[1] + 2.0)
    drawing.label("M5", "tail_n", -half + 0.3, cap_origin[1] + BRIDGE_SIDE / 2)

    # tail bars and bridge joins carry one side's current
    currents = drawing.currents
    currents.wire("tail_n bar", ["M3", "M4", "M5"], tail_n_band[1] - tail_n_band[0], SIDE_MA)
    currents.wire("tail_p bar", ["M3", "M4"], tail_p_band[1] - tail_p_band[0], SIDE_MA)
    currents.wire("tail_n onto the bridge", ["M5"], 2 * half, SIDE_MA)
    currents.wire("tail_p onto the bridge", ["TM1"], BRIDGE_SIDE - 0.6, SIDE_MA)

    # shared tail wiring, each segment counted once for every emitter whose current it carries
    bar_ohm_per_um = {"n": 1 / (5.0 * 3 / sheets["M3"] + 3.2 / sheets["TM1"]),
                      "p": 1 / (5.0 * 2 / sheets["M3"] + 5.4 / sheets["TM1"])}
    joins = {"n": ("tail_n Metal5 onto the bridge", ["M5"], tail_n_band[0] - cap_m5_top, 2 * half),
             "p": ("tail_p TopMetal1 onto the bridge", ["TM1"], tail_p_top[0] - top_plate, BRIDGE_SIDE - 0.6)}
    reach = {"n": half, "p": BRIDGE_SIDE / 2 - 0.3}
    for side in "pn":
        for name, x in taps[side]:
            weighted = 0.0
            # walk from the tap towards the bridge, counting the taps outside each step
            points = sorted({abs(other) for _, other in taps[side] if (other < 0) == (x < 0) and abs(other) <= abs(x)} | {reach[side]})
            points = [point for point in points if point >= reach[side]]
            for inner, outer in zip(points, points[1:]):
                carried = sum(1 for _, other in taps[side] if (other < 0) == (x < 0) and abs(other) >= outer)
                weighted += carried * bar_ohm_per_um[side] * (outer - inner)
            paths[name].parts.append(("tail bar, weighted", weighted))
            what, layers, length, width = joins[side]
            paths[name].wire(what + ", weighted", layers, length, width, weight=count)

    straps = draw_quad(drawing, kit)
    draw_qe_wiring(drawing, collectors, straps)
    draw_loads(drawing, kit)

    # substrate ties beside the row
    row_tie_west = west - 2.5
    substrate_tie(drawing, row_tie_west, -3.0, row_tie_west + 1.0, 3.0)
    substrate_tie(drawing, row_east + 0.6, -3.0, row_east + 1.6, 3.0)
    return drawing, paths


def quad_rows():
    """(y, flipped) of each quad row, north to south."""
    y3 = QUAD_BOTTOM_ROW
    y2 = y3 - NPN_BOX[1] + LO_CHANNEL - NPN_BOX[1]
    y1 = y2 + NPN_BOX[3] + IF_CHANNEL + NPN_BOX[3]
    y0 = y1 - NPN_BOX[1] + LO_CHANNEL - NPN_BOX[1]
    return [(y0, False), (y1, True), (y2, False), (y3, True)]


def draw_quad(drawing, kit):
    rows = quad_rows()
    # LO lines over the outer part of each row's cells, either side of an LO channel,
    # as far apart as the bases allow
    lines = {"lo_p": [], "lo_n": []}
    channels = []
    for (upper_y, _), (lower_y, _), (upper_net, lower_net) in ((rows[0], rows[1], ("lo_p", "lo_n")),
                                                                (rows[2], rows[3], ("lo_n", "lo_p"))):
        lines[upper_net].append((upper_y - 2.9, upper_y - 2.6))
        lines[lower_net].append((lower_y + 2.6, lower_y + 2.9))
        channels.append((lower_y - NPN_BOX[1], upper_y + NPN_BOX[1]))
    west = -QUAD_X + NPN_BASE[0] - 0.1
    for net, found in lines.items():
        end = LO_ENDS[net]
        for y1, y2 in found:
            drawing.box("M3", west, y1, end, y2)
        # connector on the east side, and the port
        drawing.box("M3", end - 0.3, min(y for y, _ in found), end, max(y for _, y in found))
        drawing.label("M3", net, end - 0.15, (min(y for y, _ in found) + max(y for _, y in found)) / 2)

    if_lines = {}
    straps = {}
    for (y, flip), row in zip(rows, QUAD_ROWS):
        for x, name in zip((-QUAD_X, QUAD_X), row):
            collector_net, base_net, emitter_net = QUAD_NETS[name[2]]
            drawing.place(kit.npn, x, y, flip)

            # base onto its LO line
            base = pin(NPN_BASE, x, y, flip)
            line = [found for found in lines[base_net] if abs(sum(found) / 2 - y) < 3.0][0]
            if flip:
                drawing.box("M1", base[0], base[1], base[2], line[1])
                drawing.box("M2", base[0], base[3] + 0.3, base[2], line[1])
                drawing.vias("V1", base[0], base[3] + 0.3, base[2], line[0] - 0.05)
            else:
                drawing.box("M1", base[0], line[0], base[2], base[3])
                drawing.box("M2", base[0], line[0], base[2], base[1] - 0.3)
                drawing.vias("V1", base[0], line[1] + 0.05, base[2], base[1] - 0.3)
            drawing.vias("V2", base[0], line[0], base[2], line[1])

            straps.setdefault(emitter_net, []).append((x, y, name))

            # collector onto its IF line: Metal2 across, then a narrow stack to Metal5.
            # West to east the lines are if_p, if_n, if_p, if_n; the axis mirror swaps them.
            line_x = x + (-IF_OFFSET if collector_net == "if_p" else IF_OFFSET)
            # the Metal1 above the collector strip is as wide as its current needs, which covers the strip
            c = pin(NPN_COLLECTOR, x, y, flip)
            jog = (y - 2.7, y - 1.3) if flip else (y + 1.3, y + 2.7)
            drawing.box("M1", x - COLLECTOR_WIDTH / 2, min(c[1], jog[0]), x + COLLECTOR_WIDTH / 2, max(c[3], jog[1]))
            drawing.box("M2", min(c[0], line_x - IF_WIDTH / 2), jog[0], max(c[2], line_x + IF_WIDTH / 2), jog[1])
            jog_cuts = drawing.vias("V1", c[0], jog[0], c[2], jog[1])
            line_cuts = drawing.stack("M2", "M5", line_x - IF_WIDTH / 2, jog[0], line_x + IF_WIDTH / 2, jog[1])
            currents = drawing.currents
            currents.wire("quad collector riser, Metal1", ["M1"], COLLECTOR_WIDTH, QUAD_MA)
            currents.cuts("quad collector onto Metal2", "V1", jog_cuts, QUAD_MA)
            currents.wire("quad collector jog", ["M2"], jog[1] - jog[0], QUAD_MA)
            currents.stack("quad collector up to its IF line", line_cuts, QUAD_MA)
            if_lines.setdefault(line_x, (collector_net, []))[1].append((jog, name))

    # IF lines north over the quad to the loads, each segment as wide as the
    # current of the collectors south of it
    bars = if_bars()
    for x, (net, jogs) in if_lines.items():
        jogs.sort()
        ends = [jog[0] for jog, _ in jogs] + [bars[net][1]]
        for k in range(len(jogs)):
            current = quad_share([name for _, name in jogs[:k + 1]])
            width = width_for("M5", current)
            drawing.box("M5", x - width / 2, ends[k], x + width / 2, ends[k + 1])
            drawing.currents.wire(f"IF line north of {k + 1} collectors", ["M5"], width, current)

    # shields: a grounded Metal4 plate under every IF line where it crosses an LO
    # line, joined beside the line to a Metal4 rail that runs to the substrate ties
    # over the row's cells, 0.7 um from the LO line on the side of the bases
    for (y, flip), found in ((rows[0], lines["lo_p"][0]), (rows[1], lines["lo_n"][0]),
                             (rows[2], lines["lo_n"][1]), (rows[3], lines["lo_p"][1])):
        rail = (found[1] + 0.7, found[1] + 1.0) if not flip else (found[0] - 1.0, found[0] - 0.7)
        # each half of the rail reaches its own tie, so a Metal4 strap can pass between them
        split = STRAP_OUTER["M4"] + RAIL_GAP
        drawing.box("M4", -TIE_X[1], rail[0], -split, rail[1])
        drawing.box("M4", split, rail[0], TIE_X[1], rail[1])
        # each plate's tie lies on the side away from the axis, so the plates are mirror images
        for x in if_lines:
            out = 1 if x > 0 else -1
            inner = x - out * (IF_WIDTH / 2 + 0.15)
            outer = x + out * (IF_WIDTH / 2 + 0.6)
            drawing.box("M4", inner, found[0] - 0.25, outer, found[1] + 0.25)
            drawing.box("M4", outer - out * 0.3, min(found[0], rail[0]), outer, max(found[1], rail[1]))
        for sign in (-1, 1):
            x1, x2 = sorted((sign * TIE_X[0], sign * TIE_X[1]))
            drawing.stack("M1", "M4", x1, rail[0] - 0.3, x2, rail[1] + 0.3)
    for sign in (-1, 1):
        x1, x2 = sorted((sign * TIE_X[0], sign * TIE_X[1]))
        substrate_tie(drawing, x1, rows[3][0] - 3.3, x2, rows[0][0] + 3.3)
    drawing.label("M1", "vss", -(TIE_X[0] + TIE_X[1]) / 2, rows[3][0])
    return straps


def draw_qe_wiring(drawing, collectors, straps):
    """The qe bars, the transconductor collectors up to them and the quad's emitters in to the straps.

    collectors holds (x, net) of each transconductor, straps net: [(x, y)] of each quad emitter.
    """
    check_qe_layers()
    currents = drawing.currents
    crossing = (quad_rows()[1][0] + quad_rows()[2][0]) / 2
    landings = {}
    verticals = []
    for net, emitters in straps.items():
        metal, bar = QE_BARS[net]
        strap_metal = STRAP_METAL[net]
        outer = STRAP_OUTER[strap_metal]
        upper = -1 if max(emitters, key=lambda e: e[1])[0] < 0 else 1
        lower = -upper
        lower_metals, lower_outer = LOWER_STRAP[net]
        turn = crossing + (TURN_GAP / 2 if net == "qe_n" else -TURN_GAP / 2)
        emitters = sorted(emitters, key=lambda e: -e[1])
        upper_pair = [e for e in emitters if (e[0] < 0) == (upper < 0)]
        lower_pair = [e for e in emitters if (e[0] < 0) != (upper < 0)]

        def span(side, edge, width):
            return sorted((side * edge, side * (edge - width)))

        # upper stretch, one segment below each emitter, down to the turn
        ends = [upper_pair[0][1] + BAND_HEIGHT / 2] + [e[1] for e in upper_pair[1:]]
        spans = {}
        for k, (x, y, name) in enumerate(upper_pair):
            current = quad_share([e[2] for e in upper_pair[:k + 1]])
            width = width_for(strap_metal, current)
            spans[name] = span(upper, outer, width)
            bottom = ends[k + 1] if k + 1 < len(upper_pair) else turn - width / 2
            drawing.box(strap_metal, spans[name][0], bottom, spans[name][1], ends[k])
            currents.wire(f"{net} strap below {k + 1} of its upper pair", [strap_metal], width, current)

        # turn, as wide as the upper pair's current
        carried = [e[2] for e in upper_pair]
        turn_width = width_for(strap_metal, quad_share(carried))
        upper_span = span(upper, outer, turn_width)
        first_lower = span(lower, lower_outer, width_for(lower_metals[0], quad_share(carried)))
        drawing.box(strap_metal, min(upper_span[0], first_lower[0]), turn - turn_width / 2,
                    max(upper_span[1], first_lower[1]), turn + turn_width / 2)
        currents.wire(f"{net} strap turn", [strap_metal], turn_width, quad_share(carried))

        # lower stretch, from the turn past each emitter down to the bar
        ends = [turn + turn_width / 2] + [e[1] for e in lower_pair] + [bar[0]]
        for k in range(len(lower_pair) + 1):
            current = quad_share(carried + [e[2] for e in lower_pair[:k]])
            width = width_for(lower_metals[0], current)
            lower_span = span(lower, lower_outer, width)
            if k < len(lower_pair):
                spans[lower_pair[k][2]] = lower_span
            for layer in lower_metals:
                drawing.box(layer, lower_span[0], ends[k + 1], lower_span[1], ends[k])
            currents.wire(f"{net} strap below {k} of its lower pair", lower_metals, width, current)
        for x, y, name in emitters:
            band_joint(drawing, strap_metal, x, y, spans[name])

        # landing on the bar over the strap's whole width
        low, high = sorted((strap_metal, metal), key=METALS.index)
        counts = drawing.stack(low, high, lower_span[0], bar[0], lower_span[1], bar[1])
        below = sum(1 for layer in lower_metals if layer != metal) / len(lower_metals)
        currents.stack(f"{net} strap onto its bar", counts, SIDE_MA * below)
        landings[net] = [(sum(lower_span) / 2, lower_span, SIDE_MA)]
        verticals.append((net, lower_span, bar[0], turn))

    # collector risers, placed along the collector strip as far from the other net's
    # straps as it allows, and else as near the axis, which keeps the bars short
    for x, net in collectors:
        metal, bar = QE_BARS[net]
        pad = bar_pad(net)
        bottom = NPN_COLLECTOR[3] - 0.1
        reach = max((NPN_COLLECTOR[2] - NPN_COLLECTOR[0] - RISER_WIDTH) / 2, 0.0)
        best = None
        for step in range(-10, 11):
            centre = snap(x + reach * step / 10)
            gaps = [max(s[0] - (centre + RISER_WIDTH / 2), (centre - RISER_WIDTH / 2) - s[1])
                    for other, s, low, high in verticals if other != net and low < bar[1] and high > bottom]
            score = (min(min(gaps, default=2.0), 2.0), -abs(centre))
            if best is None or score > best[0]:
                best = (score, centre)
        centre = best[1]
        span = (centre - RISER_WIDTH / 2, centre + RISER_WIDTH / 2)
        drawing.box("M1", span[0], bottom, span[1], pad[1])
        counts = drawing.stack("M1", metal, span[0], pad[0], span[1], pad[1])
        currents.wire("transconductor collector riser", ["M1"], RISER_WIDTH, GM_MA)
        currents.stack("transconductor collector onto its bar", counts, GM_MA)
        landings[net].append((centre, span, -GM_MA))

    # bars, each segment as tall as the current it carries, grown away from the other bar
    for net, points in landings.items():
        metal, bar = QE_BARS[net]
        points.sort()
        flowing = 0.0
        for (x1, span1, current), (x2, span2, _) in zip(points, points[1:]):
            flowing += current
            height = max(BAR_MIN_HEIGHT, snap(abs(flowing) / LINE_LIMITS[metal][2] + 0.05))
            y1, y2 = bar_span(net, height)
            drawing.box(metal, span1[0], y1, span2[1], y2)
            currents.wire(f"{net} bar", [metal], height, abs(flowing))


def bar_span(net, height):
    """(bottom, top) of a bar segment height tall: qe_p grows up from its bottom, qe_n down from its top."""
    _, bar = QE_BARS[net]
    return (bar[0], bar[0] + height) if net == "qe_p" else (bar[1] - height, bar[1])


def bar_pad(net):
    """The part of a bar that every segment covers, where the risers land."""
    return bar_span(net, BAR_MIN_HEIGHT)


def band_joint(drawing, strap_metal, x, y, span):
    """The band of the quad emitter at (x, y) in to its strap over span, through two via levels.

    Every emitter reaches its strap through the same two levels of cuts, so that the two quad
    halves see the same emitter resistance: a Metal4 strap through a stack from the Metal2 band,
    a Metal2 strap through a Metal3 bridge over a gap in the band. Extraction sees no
    resistance, but 9 ohm more in one half's emitters cut the LO feedthrough to 36 dB in a
    schematic trial. The joints sit outside the other net's lower strap on Metal2, so every
    joint of one net has the same shape.
    """
    side = 1 if x > 0 else -1
    edge = x - side * NPN_EMITTER_M2[2]
    band = (y - BAND_HEIGHT / 2, y + BAND_HEIGHT / 2)
    currents = drawing.currents
    if strap_metal == "M2":
        hop = sorted((side * (STRAP_OUTER["M2"] + JOINT_GAP), side * (STRAP_OUTER["M2"] + JOINT_GAP + JOINT_PAD)))
        on_strap = sorted((side * STRAP_OUTER["M2"], side * (STRAP_OUTER["M2"] - JOINT_PAD)))
        drawing.box("M2", edge, band[0], side * (STRAP_OUTER["M2"] + JOINT_GAP), band[1])
        up = drawing.stack("M2", "M3", hop[0], band[0], hop[1], band[1])
        down = drawing.stack("M2", "M3", on_strap[0], band[0], on_strap[1], band[1])
        drawing.box("M3", min(hop[0], on_strap[0]), band[0], max(hop[1], on_strap[1]), band[1])
        currents.stack("quad emitter up onto its Metal3 bridge", up, QUAD_MA)
        currents.stack("quad emitter down onto its strap", down, QUAD_MA)
        currents.wire("quad emitter Metal3 bridge", ["M3"], BAND_HEIGHT, QUAD_MA)
    else:
        pad = sorted((side * JOINT_STACK_X, side * (JOINT_STACK_X + JOINT_PAD)))
        drawing.box("M2", edge, band[0], side * JOINT_STACK_X, band[1])
        up = drawing.stack("M2", strap_metal, pad[0], band[0], pad[1], band[1])
        drawing.box(strap_metal, min(pad[0], span[0]), band[0], max(pad[1], span[1]), band[1])
        currents.stack("quad emitter up to its strap", up, QUAD_MA)
    currents.wire("quad emitter band", ["M2"], BAND_HEIGHT, QUAD_MA)


def check_qe_layers():
    """The nets cross where no jumper is drawn, so their metals must differ there."""
    lower, upper = sorted(QE_BARS, key=lambda net: QE_BARS[net][1][0])
    crossings = {
        "the two straps": (STRAP_METAL[lower], STRAP_METAL[upper]),
        f"the {lower} strap and the {upper} bar": (STRAP_METAL[lower], QE_BARS[upper][0]),
        f"the {upper} risers and the {lower} bar": ("M1", QE_BARS[lower][0]),
    }
    for what, (first, second) in crossings.items():
        if first == second:
            fail(f"{what} cross on {first}; give them different metals in STRAP_METAL and QE_BARS")
    if any(len(metals) != 1 for metals, _ in LOWER_STRAP.values()):
        fail("draw_qe_wiring draws each lower strap stretch on one metal; give LOWER_STRAP one metal a net")
    if sorted(STRAP_METAL.values()) != ["M2", "M4"]:
        fail("band_joint draws two via levels for straps on Metal2 and Metal4 only")


IF_WIDTH = width_for("M5", QUAD_MA)          # widest IF line segment, one quad instance's current
COLLECTOR_WIDTH = width_for("M1", QUAD_MA)   # Metal1 riser over a quad collector
LOAD_TAP = 1.9              # Metal1 from a load string to its bar, 1.31 mA
IF_BAR = 1.26               # IF bar height, a load string's 1.31 mA at 2 mA per um, and 3 rows of cuts under each IF line
IF_BAR_METAL = {"if_p": "M2", "if_n": "M3"}


def if_bars():
    """(bottom, top) of the if_p bar (Metal2) and the if_n bar (Metal3) under the loads."""
    top_row = quad_rows()[0][0]
    bottom = top_row + NPN_BOX[3] + 1.0
    return {"if_p": (bottom, bottom + IF_BAR), "if_n": (bottom + IF_BAR + 1.0, bottom + 2 * IF_BAR + 1.0)}


def draw_loads(drawing, kit):
    """Six load strings north of the quad, their IF bars and the vdd rail.

    The if_p bar on Metal2 lies south of the if_n bar on Metal3: the if_p strings
    reach theirs on Metal1 under the if_n bar, and the if_p lines from the quad stop first.
    """
    bars = if_bars()
    xs = [(k - (len(LOAD_PATTERN) - 1) / 2) * LOAD_PITCH for k in range(len(LOAD_PATTERN))]
    origin_bottom = bars["if_n"][1] + 0.5 - UNIT_PAD_BOTTOM[1]
    top_pad_top = origin_bottom + (LOAD_UNITS - 1) * UNIT_PITCH + UNIT_PAD_TOP[3]
    tops = []
    for x, side in zip(xs, LOAD_PATTERN):
        origins, _ = unit_string(drawing, kit, x, top_pad_top, LOAD_UNITS)
        pad_top = origins[-1][1] + UNIT_PAD_BOTTOM[3]
        bar = bars["if_p" if side == "p" else "if_n"]
        drawing.box("M1", x - LOAD_TAP / 2, bar[0], x + LOAD_TAP / 2, pad_top)
        drawing.currents.wire("load string down to its IF bar", ["M1"], LOAD_TAP, STRING_MA)
        drawing.currents.wire("load string link", ["M1"], UNIT_W + 2 * LINK_OVERHANG, STRING_MA)
        net = "if_p" if side == "p" else "if_n"
        cuts = drawing.stack("M1", IF_BAR_METAL[net], x - LOAD_TAP / 2, bar[0], x + LOAD_TAP / 2, bar[1])
        drawing.currents.stack(f"load string onto the {net} bar", cuts, STRING_MA)
        tops.append(origins[0][1] + UNIT_PAD_TOP[1])

    lines = sorted(quad_if_lines())
    for net, strings, line_xs in (("if_p", [x for x, s in zip(xs, LOAD_PATTERN) if s == "p"], lines[0::2]),
                                  ("if_n", [x for x, s in zip(xs, LOAD_PATTERN) if s == "n"], lines[1::2])):
        layer = IF_BAR_METAL[net]
        y1, y2 = bars[net]
        x1 = min(strings + line_xs) - 1.0
        x2 = max(strings + line_xs) + 1.0
        drawing.box(layer, x1, y1, x2, y2)
        for x in line_xs:
            cuts = drawing.stack(layer, "M5", x - IF_WIDTH / 2, y1, x + IF_WIDTH / 2, y2)
            drawing.currents.stack("IF line onto its bar", cuts, QUAD_MA)
        drawing.currents.wire(f"{net} bar", [layer], y2 - y1, bar_current(strings, line_xs))
        drawing.label(layer, net, x1 + 0.3 if net == "if_p" else x2 - 0.3, (y1 + y2) / 2)

    # vdd rail over the string tops
    top = tops[0]
    drawing.box("M1", xs[0] - 1.0, top, xs[-1] + 1.0, top + 3.0)
    drawing.box("M2", xs[0] - 1.0, top + 0.5, xs[-1] + 1.0, top + 3.0)
    cuts = drawing.vias("V1", xs[0] - 1.0, top + 0.5, xs[-1] + 1.0, top + 3.0)
    drawing.currents.wire("vdd rail", ["M1", "M2"], 2.5, SIDE_MA)
    drawing.currents.cuts("vdd rail", "V1", cuts, TAIL_MA)
    drawing.label("M2", "vdd", 0.0, top + 1.5)


def bar_current(strings, lines):
    """Largest current along an IF bar: each string feeds STRING_MA in, each IF line takes QUAD_MA out."""
    events = sorted([(x, STRING_MA) for x in strings] + [(x, -QUAD_MA) for x in lines])
    flowing, worst = 0.0, 0.0
    for _, current in events:
        flowing += current
        worst = max(worst, abs(flowing))
    return worst


def quad_if_lines():
    return [-QUAD_X - IF_OFFSET, -QUAD_X + IF_OFFSET, QUAD_X - IF_OFFSET, QUAD_X + IF_OFFSET]


# ---------------------------------------------------------------------------


def report(title, paths):
    print(f"{title}: emitter path wiring resistance, counted in squares")
    worst = 0.0
    for name, path in paths.items():
        total = path.total()
        worst = max(worst, total)
        print(f"  {name:8s} {total:6.3f} ohm  ({'; '.join(f'{what} {ohm:.3f}' for what, ohm in path.parts)})")
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gds", help="folder for mixer_core.gds and replica.gds")
    parser.add_argument("--schematics", default="cells", help="folder of mixer_core.spice and replica.spice")
    arguments = parser.parse_args()
    check_schematics(Path(arguments.schematics))
    db, paths, sheets, out = open_kit(arguments.out)

    worst = 0.0
    density = 0.0
    spacing = 0
    for name, draw in (("mixer_core", draw_core), ("replica", draw_replica)):
        layout = db.Layout()
        layout.dbu = 0.001
        kit = Kit(layout, paths)
        kit.unit = kit.pcell("rsil", {"w": f"{UNIT_W:g}u", "l": f"{UNIT_L:g}u"}, "rsil_unit")
        kit.bridge = kit.pcell("cmim", {"w": f"{BRIDGE_SIDE:g}u", "l": f"{BRIDGE_SIDE:g}u"}, "cmim_bridge")
        kit.bypass = kit.pcell("cmim", {"w": f"{BYPASS[0]:g}u", "l": f"{BYPASS[1]:g}u"}, "cmim_bypass")
        kit.stopper = kit.pcell("rppd", {"w": f"{STOPPER[0]:g}u", "l": f"{STOPPER[1]:g}u"}, "rppd_stopper")
        drawing, emitter_paths = draw(layout, kit, sheets)
        worst = max(worst, report(name, emitter_paths))
        density = max(density, current_report(name, drawing.currents, "currents at 85 C and res bcs"))
        spacing += wide_space_report(name, drawing, paths["rules"])
        target = out / f"{name}.gds"
        drawing.cell.write(str(target))
        print(f"layout: wrote {target}")
    if worst > EMITTER_LIMIT_OHM:
        fail(f"an emitter path has {worst:.3f} ohm of wiring, more than {EMITTER_LIMIT_OHM} ohm")
    if density > 1 + 1e-6:
        fail(f"a DC wire or via carries {density * 100:.0f} % of the kit's current limit")
    fail_on_wide_space(spacing)


if __name__ == "__main__":
    main()
