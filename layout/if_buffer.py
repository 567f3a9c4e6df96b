# IF buffer layout

"""Draws if_buffer into build/gds/ with klayout.db and the kit's devices.

Run with $PYTHON_EXE layout/if_buffer.py [--out build/gds]. Prints the ports and the worst
DC current of each metal and via level against the kit's limit, and exits non-zero if a
wire or via is over its limit.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (CurrentCheck, Drawing, Kit, contacts, current_report, cut_array, fail,  # noqa: E402
                 fail_on_wide_space, npn_pins, open_kit, schematic_instances, substrate_tie, um,
                 wide_space_report)

# sizes that runs may change
FOLLOWER_NX = 8             # emitters of each follower
DIODE_NX = 8                # emitters of each level-shift diode
BYPASS_SIDE = 57.7          # cap_cmim w and l, um (5 pF)
TAIL_FINGERS = 42           # sg13_hv_nmos fingers of each tail
FINGER_W = 5.0
FINGER_L = 0.5

# Highest follower current at 85 C, mA. buffer_rout printed 5.76 mA at slow_hot, 7.40 at
# fast_hot_low and 7.20 at fast_devices_slow_passives; fast_hot_low at vdd 3.45 V, inside the
# specification's ranges but in no crossing, printed 8.53 mA, and the figure keeps 3 % above it.
FOLLOWER_MA = 8.8
FINGER_MA = FOLLOWER_MA / TAIL_FINGERS

# Floorplan: x = 0 on the edge that faces the core, y = 0 on the axis between the two IF
# inputs. The p side lies south of the axis and the n side is its mirror image; each side
# is drawn in coordinates whose y grows away from the axis.
INPUT_Y = 1.125             # IF inputs at the heights of the core's IF bars, 2.25 um apart
INPUT_WIDTH = 0.35          # Metal2 stub, base current only
DEVICE_EAST = -5.9          # east edge of the npn cells; the core's quad tie lies east of -5.6 below the IF bars
AXIS_GAP = 0.5              # between the two followers' cells, more than pSD.b
FOLLOWER_Y = AXIS_GAP / 2 + 3.33        # follower centre, base toward the axis
VDD_STRAP = (5.2, 9.4)      # Metal1 and Metal2 over the follower's collector side, for FOLLOWER_MA
DIODE_Y = 12.8              # diode centre, collector toward the follower
DIODE_STRAP = (9.8, 11.6)   # Metal2 over the diode's collector strip, under the fe plate
OUT_STRAP_TOP = 17.0        # Metal5 from the diode's emitters west to the MIM, 5 um for FOLLOWER_MA
LOOP = (1.25, 1.75)         # diode's base-collector loops, outside its strips
JOIN_X = (-28.0, -26.0)     # vdd join of the two sides, Metal1 to Metal4
MIM_EAST = -28.5            # east edge of the MIM cells
MIM_GAP = 11.1              # MIM cells north and south of the tail
FE_TOP_METAL = (2.9, 5.5)   # TopMetal1 from the follower's emitters to the MIM's top plate
FE_TOP_WEST = -33.0
FE_TOP_WIDTH = 3.0

# tail rows, one a side on the axis, sources inward onto a shared vss bar
TAIL_EAST = -33.0
VSS_BAR = 2.0               # half height, Metal1 to Metal4, for both tails
ROW_Y = 2.8
TIE = 0.4                   # half height of the substrate tie under the vss bar, two rows of contacts (Cnt.b1)
# The two buses keep 1.8 um apart, since 0.3 um put 32 fF between out_p and out_n.
INNER_BUS = (2.8, 4.4)      # the other side's drains, Metal2 and Metal3, 4.2 mA
OUTER_BUS = (6.2, 7.8)      # this side's drains, Metal2 to Metal4 under its out sheet, 4.6 mA
STRIP_WIDTH = 0.5           # Metal1 over each source and drain, two fingers' current
POLY_BAR = (8.35, 8.85)
GATE_M1 = (8.4, 8.8)
OUT_SHEET_TOP = 11.4        # Metal5 over the outer bus, onto the MIM's bottom plate
JUMPER = (0.5, 3.0)         # Metal5 jumper of each inner bus, beyond the row's end
GATE_LINK = (3.5, 4.5)      # Metal4 between the two rows' gate bars, east of the rows


class Side:
    """One half of the buffer in coordinates whose y grows away from the axis."""

    def __init__(self, drawing, sign, suffix):
        self.drawing = drawing
        self.sign = sign
        self.suffix = suffix

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, x1, self.sign * y1, x2, self.sign * y2)

    def vias(self, via, x1, y1, x2, y2):
        return self.drawing.vias(via, x1, self.sign * y1, x2, self.sign * y2)

    def stack(self, lower, upper, x1, y1, x2, y2):
        return self.drawing.stack(lower, upper, x1, self.sign * y1, x2, self.sign * y2)

    def contacts(self, x1, y1, x2, y2):
        low, high = sorted((self.sign * y1, self.sign * y2))
        return contacts(self.drawing, x1, low, x2, high)

    def label(self, metal, text, x, y):
        self.drawing.label(metal, text, x, self.sign * y)

    def place(self, cell, x, y, flip=False):
        self.drawing.place(cell, x, self.sign * y, flip != (self.sign < 0))


def shifted(rectangle, x, y, flip=False):
    """A pin rectangle of a cell placed at (x, y), mirrored in y if flip."""
    x1, y1, x2, y2 = rectangle
    if flip:
        y1, y2 = -y2, -y1
    return x + x1, y + y1, x + x2, y + y2


def check_schematic(folder):
    """The drawn devices must be the schematic's, or LVS fails late and unclearly."""
    path = folder / "if_buffer.spice"
    devices = schematic_instances(path, "if_buffer")
    followers = [d for d in devices if d[2] == "npn13g2" and d[1][0] != d[1][1]]
    diodes = [d for d in devices if d[2] == "npn13g2" and d[1][0] == d[1][1]]
    bypasses = [d for d in devices if d[2] == "cap_cmim"]
    tails = [d for d in devices if d[2] == "sg13_hv_nmos"]
    others = [d[0] for d in devices if d not in followers + diodes + bypasses + tails]
    if others:
        fail(f"{path} holds {', '.join(others)}, which this script does not draw")
    for what, found, nx in (("followers", followers, FOLLOWER_NX), ("diodes", diodes, DIODE_NX)):
        sizes = [int(float(d[3].get("nx", "1"))) for d in found]
        if sizes != [nx, nx]:
            fail(f"{path} has {what} of Nx {sizes} and this script draws two of Nx {nx}; "
                 "change the counts at the top of layout/if_buffer.py to the schematic's")
    sides = [(um(d[3].get("w", "0")), um(d[3].get("l", "0"))) for d in bypasses]
    if len(sides) != 2 or any(abs(w - BYPASS_SIDE) > 1e-6 or abs(l - BYPASS_SIDE) > 1e-6 for w, l in sides):
        fail(f"{path} gives the bypass MIMs {sides} um and this script draws two {BYPASS_SIDE} um square")
    expected = (TAIL_FINGERS * FINGER_W, FINGER_L, TAIL_FINGERS)
    given = [(um(d[3].get("w", "0")), um(d[3].get("l", "0")), int(float(d[3].get("ng", "1")))) for d in tails]
    if len(given) != 2 or any(abs(w - expected[0]) > 1e-6 or abs(l - expected[1]) > 1e-6 or ng != expected[2]
                              for w, l, ng in given):
        fail(f"{path} gives the tails (w, l, ng) {given} and this script draws two of {expected}")


def check_cells(npn, pins, tail):
    """The kit's PCells must draw what the wiring below lands on."""
    import klayout.db as db
    layout = npn.layout()
    emitter = db.Region(npn.begin_shapes_rec(layout.layer(10, 0))).bbox().to_dtype(layout.dbu)
    expected = pins["emitter_m2"]
    if any(abs(a - b) > 1e-3 for a, b in zip((emitter.left, emitter.bottom, emitter.right, emitter.top), expected)):
        fail(f"the kit's npn13G2 PCell drew its emitter strip at {emitter}, where this script expects {expected}")
    strips = db.Region(tail.begin_shapes_rec(layout.layer(8, 0))).merged().count()
    if strips != TAIL_FINGERS + 1:
        fail(f"the kit's nmosHV PCell drew {strips} source and drain strips for {TAIL_FINGERS} fingers")


def draw_follower_and_diode(side, npn, pins, x0, currents):
    """The follower and the level-shift diode of one side, their straps and the fe plate."""
    west, east = x0 + pins["emitter_m2"][0], x0 + pins["emitter_m2"][2]

    # follower, base toward the axis
    side.place(npn, x0, FOLLOWER_Y)
    base = shifted(pins["base"], x0, FOLLOWER_Y)
    emitter = shifted(pins["emitter_m2"], x0, FOLLOWER_Y)
    collector = shifted(pins["collector"], x0, FOLLOWER_Y)

    # IF input: a Metal1 tab off the base strip's east end, one cut, a narrow stub to the edge
    tab = (base[2] - 0.7, base[2])
    stub = (INPUT_Y - INPUT_WIDTH / 2, INPUT_Y + INPUT_WIDTH / 2)
    side.box("M1", tab[0], stub[0] - 0.1, tab[1], base[3])
    side.vias("V1", tab[0], stub[0], tab[1], stub[1])
    side.box("M2", tab[0], stub[0], 0.0, stub[1])
    side.label("M2", f"if_{side.suffix}", -0.15, INPUT_Y)

    # collector onto the vdd strap
    side.box("M1", west, collector[1], east, VDD_STRAP[1])
    side.box("M1", JOIN_X[0], VDD_STRAP[0], east, VDD_STRAP[1])
    side.box("M2", JOIN_X[0], VDD_STRAP[0], east, VDD_STRAP[1])
    cuts = side.vias("V1", west, VDD_STRAP[0], east, VDD_STRAP[1])
    currents.wire("follower collector onto the vdd strap", ["M1"], east - west, FOLLOWER_MA)
    currents.cuts("follower collector onto the vdd strap", "V1", cuts, FOLLOWER_MA)
    currents.wire("vdd strap", ["M1", "M2"], VDD_STRAP[1] - VDD_STRAP[0], FOLLOWER_MA)

    # diode, collector toward the follower
    side.place(npn, x0, DIODE_Y, flip=True)
    diode_collector = shifted(pins["collector"], x0, DIODE_Y, flip=True)
    diode_emitter = shifted(pins["emitter_m2"], x0, DIODE_Y, flip=True)
    diode_base = shifted(pins["base"], x0, DIODE_Y, flip=True)

    # fe plate: the follower's emitters down to the diode's collector strap, Metal3 and Metal4
    side.box("M3", west, emitter[1], east, DIODE_STRAP[1])
    side.box("M4", west, emitter[1], east, DIODE_STRAP[1])
    emitter_cuts = side.vias("V2", west, emitter[1], east, emitter[3])
    plate_cuts = side.vias("V3", west, emitter[1], east, DIODE_STRAP[1])
    side.box("M1", west, DIODE_STRAP[0], east, diode_collector[3])
    side.box("M2", west, DIODE_STRAP[0], east, DIODE_STRAP[1])
    collector_cuts = {"V2": side.vias("V2", west, DIODE_STRAP[0], east, DIODE_STRAP[1]),
                      "V1": side.vias("V1", west, DIODE_STRAP[0], east, DIODE_STRAP[1])}
    side.label("M3", f"fe_{side.suffix}", (west + east) / 2, (FOLLOWER_Y + DIODE_Y) / 2)
    currents.cuts("follower emitter into the fe plate", "V2", emitter_cuts, FOLLOWER_MA)
    currents.cuts("fe plate, Metal3 to Metal4", "V3", plate_cuts, FOLLOWER_MA)
    currents.wire("fe plate", ["M3", "M4"], east - west, FOLLOWER_MA)
    currents.stack("fe plate onto the diode's collector", collector_cuts, FOLLOWER_MA)
    currents.wire("diode collector strap", ["M1"], east - west, FOLLOWER_MA)

    # fe up to TopMetal1, which runs west to the MIM's top plate
    side.box("M5", west, emitter[1], east, emitter[3])
    side.vias("V4", west, emitter[1], east, emitter[3])
    side.box("TM1", FE_TOP_WEST, FE_TOP_METAL[0], east, FE_TOP_METAL[1])
    side.vias("TV1", west, FE_TOP_METAL[0], east, emitter[3])

    # diode's base onto its collector, a Metal1 loop at each end
    for sign, edge in ((-1, diode_base[0]), (1, diode_base[2])):
        near = edge - sign * 0.075
        far = edge + sign * (LOOP[1] - 0.975)
        inner = edge + sign * (LOOP[0] - 0.975)
        side.box("M1", near, diode_base[1], far, diode_base[3])
        side.box("M1", near, diode_collector[1], far, diode_collector[3])
        side.box("M1", inner, diode_collector[1], far, diode_base[3])

    # diode's emitters up to the out strap, which runs west onto the MIM's bottom plate
    for metal in ("M3", "M4"):
        side.box(metal, west, diode_emitter[1], east, diode_emitter[3])
    counts = {via: side.vias(via, west, diode_emitter[1], east, diode_emitter[3]) for via in ("V2", "V3", "V4")}
    side.box("M5", MIM_EAST - 0.5, diode_emitter[1], east, OUT_STRAP_TOP)
    currents.stack("diode emitter up to the out strap", counts, FOLLOWER_MA)
    currents.wire("out strap from the diode", ["M5"], OUT_STRAP_TOP - diode_emitter[1], FOLLOWER_MA)


def draw_tail_row(side, tail, bus_sides, currents):
    """One row of the interleaved tails: sources onto the vss bar, drains onto two buses, gates onto a bar.

    bus_sides gives each drain's side, "own" for this side's out node and "other" for the other's.
    """
    import klayout.db as db
    layout = tail.layout()
    activ = tail.dbbox_per_layer(layout.layer(1, 0))
    origin = TAIL_EAST - activ.right
    side.place(tail, origin, ROW_Y)
    strips = sorted(polygon.bbox().center().x for polygon in db.Region(tail.begin_shapes_rec(layout.layer(8, 0))).merged().each())
    fingers = sorted((polygon.bbox().left, polygon.bbox().right)
                     for polygon in db.Region(tail.begin_shapes_rec(layout.layer(5, 0))).merged().each())
    dbu = layout.dbu
    strips = [origin + x * dbu for x in strips]
    fingers = [(origin + left * dbu, origin + right * dbu) for left, right in fingers]
    row = (origin + activ.left, origin + activ.right)
    top = ROW_Y + FINGER_W

    # sources inward onto the vss bar, drains onto their own bus
    for k, x in enumerate(strips):
        if k % 2 == 0:
            side.box("M1", x - STRIP_WIDTH / 2, VSS_BAR, x + STRIP_WIDTH / 2, top)
            continue
        bus = OUTER_BUS if bus_sides[k // 2] == "own" else INNER_BUS
        side.box("M1", x - STRIP_WIDTH / 2, ROW_Y, x + STRIP_WIDTH / 2, top)
        cuts = side.vias("V1", x - STRIP_WIDTH / 2, bus[0], x + STRIP_WIDTH / 2, bus[1])
        currents.cuts("tail drain onto its bus", "V1", cuts, 2 * FINGER_MA)
    currents.wire("tail source strip", ["M1"], STRIP_WIDTH, 2 * FINGER_MA)
    currents.wire("tail drain strip", ["M1"], STRIP_WIDTH, 2 * FINGER_MA)

    # buses: this side's under its out sheet, the other side's toward the axis
    own = bus_sides.count("own") * 2 * FINGER_MA
    other = bus_sides.count("other") * 2 * FINGER_MA
    counts = side.stack("M2", "M4", row[0], OUTER_BUS[0], row[1], OUTER_BUS[1])
    counts["V4"] = side.vias("V4", row[0], OUTER_BUS[0], row[1], OUTER_BUS[1])
    side.box("M5", row[0] - JUMPER[1], OUTER_BUS[0], row[1] + JUMPER[1], OUT_SHEET_TOP)
    currents.wire("tail bus of this side", ["M2", "M3", "M4"], OUTER_BUS[1] - OUTER_BUS[0], own)
    currents.stack("tail bus of this side up to its out sheet", {"V2": counts["V2"], "V3": counts["V3"], "V4": counts["V4"]}, own)
    currents.wire("out sheet over the tail", ["M5"], OUT_SHEET_TOP - OUTER_BUS[0], FOLLOWER_MA)
    reach = (row[0] - JUMPER[1], row[1]) if side.sign < 0 else (row[0], row[1] + JUMPER[1])
    side.stack("M2", "M3", reach[0], INNER_BUS[0], reach[1], INNER_BUS[1])
    currents.wire("tail bus of the other side", ["M2", "M3"], INNER_BUS[1] - INNER_BUS[0], other)

    # gates: each finger north onto a contacted poly bar, Metal1 over it east to the gate link
    for left, right in fingers:
        side.box("GatPoly", left, top, right, POLY_BAR[0] + 0.05)
    side.box("GatPoly", fingers[0][0], POLY_BAR[0], fingers[-1][1], POLY_BAR[1])
    side.contacts(fingers[0][0], POLY_BAR[0], fingers[-1][1], POLY_BAR[1])
    side.box("M1", fingers[0][0], GATE_M1[0], TAIL_EAST + GATE_LINK[1], GATE_M1[1])
    side.stack("M1", "M4", TAIL_EAST + GATE_LINK[0], GATE_M1[0], TAIL_EAST + GATE_LINK[1], GATE_M1[1])
    side.box("ThickGateOx", row[0] - 0.27, ROW_Y - 0.52, row[1] + 0.27, POLY_BAR[1] + 0.3)
    return row, other


def draw_tails(drawing, tail, currents):
    """Both tails in two rows on the axis, their drains alternating between the sides.

    Drain j of a row serves its own side when j is even, so each row holds 11 drains of its
    own side and 10 of the other, each centred on the row's middle, and the two rows together
    hold 21 a side. The inner buses reach their out sheets by Metal5 jumpers, the p one east
    of the rows and the n one west of them.
    """
    drains = TAIL_FINGERS // 2
    bus_sides = ["own" if j % 2 == 0 else "other" for j in range(drains)]
    rows = {}
    for sign, suffix in ((-1, "p"), (1, "n")):
        rows[suffix] = draw_tail_row(Side(drawing, sign, suffix), tail, bus_sides, currents)
    row, other = rows["n"]

    # jumpers of the inner buses
    for x, sign in ((row[1] + JUMPER[0], 1), (row[0] - JUMPER[1], -1)):
        y1, y2 = sorted((sign * INNER_BUS[0], sign * INNER_BUS[1]))
        counts = drawing.stack("M3", "M5", x, y1, x + JUMPER[1] - JUMPER[0], y2)
        reach = -sign * (OUTER_BUS[0] + 0.5)
        drawing.box("M5", x, min(reach, sign * INNER_BUS[1]), x + JUMPER[1] - JUMPER[0], max(reach, sign * INNER_BUS[1]))
        currents.stack("tail bus of the other side up to its jumper", {v: counts[v] for v in ("V3", "V4")}, other)
        currents.wire("jumper to the other side's out sheet", ["M5"], JUMPER[1] - JUMPER[0], other)

    # vss bar on the axis over a substrate tie, and the gate link east of the rows
    counts = drawing.stack("M1", "M4", row[0] - 5.0, -VSS_BAR, row[1] + 0.3, VSS_BAR)
    substrate_tie(drawing, row[0] - 4.5, -TIE, row[1], TIE)
    drawing.label("M1", "vss", row[0] - 4.5, 0.0)
    currents.wire("vss bar", ["M1", "M2", "M3", "M4"], 2 * VSS_BAR, 2 * FOLLOWER_MA)
    link = (TAIL_EAST + GATE_LINK[0], TAIL_EAST + GATE_LINK[1])
    drawing.box("M4", link[0], -GATE_M1[1], link[1], GATE_M1[1])
    drawing.label("M4", "vg_tail", sum(link) / 2, 0.0)


def draw_buffer(layout, kit, sheets):
    drawing = Drawing(layout, "if_buffer")
    currents = CurrentCheck(sheets)
    pins = npn_pins(FOLLOWER_NX)
    npn = kit.pcell("npn13G2", {"Nx": FOLLOWER_NX}, f"npn13G2_nx{FOLLOWER_NX}")
    tail = kit.pcell("nmosHV", {"w": f"{TAIL_FINGERS * FINGER_W:g}u", "l": f"{FINGER_L:g}u", "ng": TAIL_FINGERS},
                     "nmos_hv_tail")
    mim = kit.pcell("cmim", {"w": f"{BYPASS_SIDE:g}u", "l": f"{BYPASS_SIDE:g}u"}, "cmim_bypass")
    check_cells(npn, pins, tail)
    x0 = DEVICE_EAST - pins["box"][2]
    mim_box = mim.dbbox()
    mim_origin = (MIM_EAST - mim_box.right, MIM_GAP - mim_box.bottom)

    for sign, suffix in ((-1, "p"), (1, "n")):
        side = Side(drawing, sign, suffix)
        draw_follower_and_diode(side, npn, pins, x0, currents)

        # bypass MIM, bottom plate on out, top plate on fe
        side.place(mim, *mim_origin)
        plate = mim_origin[1] + 0.5
        side.box("TM1", FE_TOP_WEST, FE_TOP_METAL[0], FE_TOP_WEST + FE_TOP_WIDTH, plate + 0.8)
        side.label("M5", f"out_{suffix}", mim_origin[0] + mim_box.left + 0.3, mim_origin[1] + BYPASS_SIDE / 2)
    currents.wire("out across the MIM's bottom plate", ["M5"], BYPASS_SIDE, FOLLOWER_MA)

    # vdd join of the two straps
    drawing.stack("M1", "M4", JOIN_X[0], -VDD_STRAP[1], JOIN_X[1], VDD_STRAP[1])
    columns, rows = cut_array("V2", JOIN_X[0], VDD_STRAP[0], JOIN_X[1], VDD_STRAP[1])
    currents.wire("vdd join", ["M1", "M2", "M3", "M4"], JOIN_X[1] - JOIN_X[0], FOLLOWER_MA)
    currents.stack("vdd join onto a strap", {"V2": columns * rows, "V3": columns * rows}, FOLLOWER_MA)
    drawing.label("M2", "vdd", sum(JOIN_X) / 2, 0.0)

    draw_tails(drawing, tail, currents)
    return drawing, currents


def report_ports(drawing):
    print("if_buffer: ports")
    names = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5"}
    for index in drawing.layout.layer_indexes():
        info = drawing.layout.get_info(index)
        if info.datatype != 25:
            continue
        for shape in drawing.cell.shapes(index).each():
            if shape.is_text():
                position = shape.dtext.trans.disp
                print(f"  {shape.text_string:8s} {names.get(info.layer, info.layer)} ({position.x:.2f}, {position.y:.2f})")
    box = drawing.cell.dbbox()
    print(f"if_buffer: {box.width():.1f} by {box.height():.1f} um, x {box.left:.1f} to {box.right:.1f}, "
          f"y {box.bottom:.1f} to {box.top:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gds", help="folder for if_buffer.gds")
    parser.add_argument("--schematics", default="cells", help="folder of if_buffer.spice")
    arguments = parser.parse_args()
    check_schematic(Path(arguments.schematics))
    db, paths, sheets, out = open_kit(arguments.out)

    layout = db.Layout()
    layout.dbu = 0.001
    kit = Kit(layout, paths)
    drawing, currents = draw_buffer(layout, kit, sheets)
    report_ports(drawing)
    density = current_report("if_buffer", currents, f"{FOLLOWER_MA} mA a follower at 85 C")
    spacing = wide_space_report("if_buffer", drawing, paths["rules"])
    target = out / "if_buffer.gds"
    drawing.cell.write(str(target))
    print(f"layout: wrote {target}")
    if density > 1 + 1e-6:
        fail(f"a DC wire or via carries {density * 100:.0f} % of the kit's current limit")
    fail_on_wide_space(spacing)


if __name__ == "__main__":
    main()
