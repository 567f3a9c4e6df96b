# layout kit access

"""The kit's layers, devices, via rules and DC current limits, shared by the layout scripts."""

import math
import os
import sys
from pathlib import Path

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "M1": (8, 0), "V1": (19, 0),
    "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0),
    "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0),
    "ThickGateOx": (44, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIAS = {("M1", "M2"): "V1", ("M2", "M3"): "V2", ("M3", "M4"): "V3", ("M4", "M5"): "V4", ("M5", "TM1"): "TV1"}
# size, space, enclosure by the lower and the upper metal
# (arrays of more than 3 by 3 cuts need 0.29 um, V1.b1 to V4.b1)
VIA_RULES = {"V1": (0.19, 0.29, 0.05, 0.05), "V2": (0.19, 0.29, 0.05, 0.05), "V3": (0.19, 0.29, 0.05, 0.05),
             "V4": (0.19, 0.29, 0.05, 0.05), "TV1": (0.42, 0.42, 0.1, 0.42)}

# kit's npn13G2 (Nx 1), pins relative to its origin
NPN_BOX = (-3.35, -3.33, 3.35, 3.78)
NPN_COLLECTOR = (-0.975, 1.02, 0.975, 1.26)
NPN_BASE = (-0.925, -1.25, 0.925, -1.01)
NPN_EMITTER_M1 = (-0.35, -0.77, 0.35, 0.785)
NPN_EMITTER_M2 = (-0.925, -0.77, 0.925, 0.785)

# kit's npn13G2 PCell with Nx above 1, emitters 1.85 um apart along x from its origin
NPN_PITCH = 1.85


def npn_pins(nx):
    """Box, collector, base and emitter strips of the npn13G2 PCell with nx emitters, relative to its origin."""
    span = NPN_PITCH * (nx - 1)
    return {
        "box": (-3.35, -3.33, 3.35 + span, 3.78),
        "collector": (-0.925, 1.02, 0.925 + span, 1.46),
        "base": (-0.975, -1.26, 0.975 + span, -1.02),
        "emitter_m2": (-0.925, -0.785, 0.925 + span, 0.77),
        "emitters_m1": [(NPN_PITCH * k - 0.35, -0.785, NPN_PITCH * k + 0.35, 0.77) for k in range(nx)],
    }

# kit's DC limits, SG13G2 process specification rev 1.2, section 2.15, for 11 years at 105 C,
# conservative against the macro's 85 C:
# metal (narrow width um, mA up to it, mA per um above it), mA per cut
LINE_LIMITS = {"M1": (0.36, 0.36, 1.0), "M2": (0.3, 0.6, 2.0), "M3": (0.3, 0.6, 2.0), "M4": (0.3, 0.6, 2.0),
               "M5": (0.3, 0.6, 2.0), "TM1": (0.0, 0.0, 15.0)}
CUT_LIMITS = {"V1": 0.4, "V2": 0.4, "V3": 0.4, "V4": 0.4, "TV1": 1.4}


def width_for(layer, current):
    """Narrowest width on a 0.05 um step that carries current within the kit's limit."""
    narrow, narrow_ma, per_um = LINE_LIMITS[layer]
    if current <= narrow_ma:
        return narrow
    return round(math.ceil(current / per_um / 0.05 - 1e-9) * 0.05, 3)


def fail(message):
    sys.exit(f"{Path(sys.argv[0]).as_posix()}: {message}")


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    kit = Path(root) / "ihp-sg13g2"
    paths = {
        "fixed": kit / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds",
        "pycells": kit / "libs.tech/klayout/python",
        "itf": kit / "libs.tech/parasitics/itf/sg13g2_typ.itf",
        "rules": kit / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    }
    for path in paths.values():
        if not path.exists():
            fail(f"the kit file {path} is missing")
    return paths


def sheet_resistances(itf):
    """Ohm per square of each metal and ohm per cut of each via, from the kit's ITF."""
    import re
    text = itf.read_text()
    names = {"Metal1": "M1", "Metal2": "M2", "Metal3": "M3", "Metal4": "M4", "Metal5": "M5", "TopMetal1": "TM1",
             "TopMetal2": "TM2", "Via1": "V1", "Via2": "V2", "Via3": "V3", "Via4": "V4", "TopVia1": "TV1",
             "TopVia2": "TV2"}
    found = {}
    for name, value in re.findall(r"^(?:CONDUCTOR|VIA)\s+(\w+)\s*\{[^}]*?(?:RPSQ|RPV)=([\d.]+)", text, re.M):
        if name in names:
            found[names[name]] = float(value)
    missing = sorted(set(names.values()) - set(found))
    if missing:
        fail(f"{itf} gives no resistance for {', '.join(missing)}")
    return found


def schematic_instances(path, cell):
    """Instances of the subcircuit cell in the SPICE file path, as (name, nets, model, parameters), lower case."""
    if not path.exists():
        fail(f"the schematic {path} is missing")
    lines = []
    for raw in path.read_text().lower().splitlines():
        stripped = raw.split(";", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    found = None
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            found = []
        elif tokens[0] == ".ends" and found is not None:
            return found
        elif found is not None and tokens[0].startswith("x"):
            words = [token for token in tokens if "=" not in token]
            parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
            found.append((words[0], words[1:-1], words[-1], parameters))
    fail(f"{path} holds no complete subcircuit {cell}")


def um(value):
    """A SPICE length in metres, such as 5e-6 or 5u, in um."""
    text = value.strip().lower()
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]] * 1e6
    return float(text) * 1e6


class Drawing:
    """One top cell with helpers in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        import klayout.db as db
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.cell.shapes(self.layers[layer]).insert(db.DBox(x1, y1, x2, y2))

    def vias(self, via, x1, y1, x2, y2, lower_enclosure=None, upper_enclosure=None):
        """Fill the overlap (x1..x2, y1..y2) of two metals with cuts; returns the count."""
        size, space, low, high = VIA_RULES[via]
        inset = max(low if lower_enclosure is None else lower_enclosure, high if upper_enclosure is None else upper_enclosure)
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns, rows = cut_array(via, x1, y1, x2, y2, inset)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {via} in ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left = snap(x1 + (x2 - x1 - width) / 2)
        bottom = snap(y1 + (y2 - y1 - height) / 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.box(via, x, y, x + size, y + size)
        return columns * rows

    def stack(self, lower, upper, x1, y1, x2, y2):
        """Pads on every metal from lower to upper over one rectangle, joined by cuts; returns cut counts."""
        order = METALS[METALS.index(lower):METALS.index(upper) + 1]
        counts = {}
        for metal in order:
            self.box(metal, x1, y1, x2, y2)
        for below, above in zip(order, order[1:]):
            via = VIAS[below, above]
            counts[via] = self.vias(via, x1, y1, x2, y2)
        return counts

    def label(self, metal, text, x, y):
        import klayout.db as db
        number, _ = LAYERS[metal]
        layer = self.layout.layer(number, 25)
        self.cell.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def place(self, child, x, y, flip=False):
        import klayout.db as db
        transform = db.DCplxTrans(1, 0, flip, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), transform))


def cut_array(via, x1, y1, x2, y2, inset=None):
    """Columns and rows of cuts that Drawing.vias puts in (x1..x2, y1..y2)."""
    size, space, low, high = VIA_RULES[via]
    inset = max(low, high) if inset is None else inset
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    columns = int((x2 - x1 - 2 * inset + space) / (size + space) + 1e-6)
    rows = int((y2 - y1 - 2 * inset + space) / (size + space) + 1e-6)
    return columns, rows


def open_kit(out):
    """The klayout.db module, the kit's paths, its sheet resistances and the output folder, made."""
    try:
        import klayout.db as db
    except ImportError:
        fail("the klayout module is missing; run this script with $PYTHON_EXE")
    paths = kit_paths()
    sheets = sheet_resistances(paths["itf"])
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    return db, paths, sheets, out


def snap(value):
    return round(value * 200) / 200   # 5 nm grid


class Kit:
    """The kit's devices as cells of one layout."""

    def __init__(self, layout, paths):
        import klayout.db as db
        library = db.Layout()
        library.read(str(paths["fixed"]))
        if not library.has_cell("npn13G2"):
            fail(f"{paths['fixed']} holds no cell npn13G2")
        self.npn = layout.create_cell("npn13G2")
        self.npn.copy_tree(library.cell("npn13G2"))

        # the kit's PCells register themselves as the library SG13_dev
        for folder in ("", "pycell4klayout-api/source/python"):
            sys.path.insert(0, str(paths["pycells"] / folder))
        os.environ.setdefault("KLAYOUT_PATH", str(paths["pycells"].parent))

        # The library writes each PCell module, preprocessed, to the temporary folder
        # under a fixed name, loads it and deletes it, so two scripts that load it at
        # once delete each other's files. Each process gets a folder of its own.
        import shutil
        import tempfile
        private = tempfile.mkdtemp(prefix="pycells-")
        shared, tempfile.tempdir = tempfile.tempdir, private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        except Exception as error:  # the library's own import errors vary
            fail(f"the kit's PCell library did not load from {paths['pycells']}: {error}")
        finally:
            tempfile.tempdir = shared
            shutil.rmtree(private, ignore_errors=True)
        layout.technology_name = "sg13g2"
        self.layout = layout

    def pcell(self, name, parameters, cell_name):
        """A static copy of the kit's PCell name, so that the GDS needs no PCell library."""
        variant = self.layout.create_cell(name, "SG13_dev", parameters)
        if variant is None or variant.bbox().empty():
            fail(f"the kit's PCell {name} drew nothing for {parameters}")
        static = self.layout.cell(self.layout.convert_cell_to_static(variant.cell_index()))
        static.name = cell_name
        return static


class CurrentCheck:
    """DC current of each wire and via level against the kit's limits.

    A wire on stacked metals shares its current by each metal's conductance.
    """

    def __init__(self, sheets):
        self.sheets = sheets
        self.rows = []

    def wire(self, what, layers, width, current):
        conductances = {layer: width / self.sheets[layer] for layer in layers}
        total = sum(conductances.values())
        for layer, conductance in conductances.items():
            narrow, narrow_ma, per_um = LINE_LIMITS[layer]
            limit = narrow_ma if width <= narrow + 1e-9 else per_um * width
            self.rows.append((layer, what, f"{width:.2f} um", current * conductance / total, limit))

    def cuts(self, what, via, count, current):
        self.rows.append((via, what, f"{count} cuts", current / count, CUT_LIMITS[via]))

    def stack(self, what, counts, current):
        for via, count in counts.items():
            self.cuts(what, via, count, current)


def substrate_tie(drawing, x1, y1, x2, y2):
    """A p+ strip with contacts and Metal1 on it."""
    drawing.box("Activ", x1, y1, x2, y2)
    drawing.box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    drawing.box("M1", x1, y1, x2, y2)
    contacts(drawing, x1, y1, x2, y2)


def contacts(drawing, x1, y1, x2, y2):
    """Contacts centred in (x1..x2, y1..y2), 0.07 um in from its edges; returns the count."""
    size, space = 0.16, 0.18
    columns = int((x2 - x1 - 0.14 + space) / (size + space))
    rows = int((y2 - y1 - 0.14 + space) / (size + space))
    left = snap(x1 + (x2 - x1 - (columns * size + (columns - 1) * space)) / 2)
    bottom = snap(y1 + (y2 - y1 - (rows * size + (rows - 1) * space)) / 2)
    for i in range(columns):
        for j in range(rows):
            drawing.box("Cont", left + i * (size + space), bottom + j * (size + space),
                        left + i * (size + space) + size, bottom + j * (size + space) + size)
    return columns * rows


# kit rules on the space beside a wide line: layer, rule name, key in the kit's rule values
WIDE_SPACE_RULES = [("M1", "M1.e", "M1_e"), ("M1", "M1.f", "M1_f")] + [
    (metal, f"{metal}.{letter}", f"Mn_{letter}") for metal in ("M2", "M3", "M4", "M5") for letter in "ef"]


def wide_space_faults(drawing, rules_path):
    """Places in the drawing's top cell that break the kit's rules on the space beside a wide line.

    Each rule asks a larger space where at least one of two lines is wider than its width and
    they run side by side for more than its length. The kit's deck checks each layer against
    a copy of it cut down to its wide parts, and passed two Metal2 lines that are both wide, since
    the near line stands in that copy too; its checks of the other rules here are built the same
    way. This reads the rules as the kit's manual words them.
    Returns (rule, x, y) for each place, in um.
    """
    import json
    import klayout.db as db
    try:
        values = json.loads(rules_path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"the kit's rule values in {rules_path} can't be read: {error}")
    dbu = drawing.layout.dbu
    faults = []
    for layer, rule, key in WIDE_SPACE_RULES:
        if not all(name in values for name in (key, f"{key}_w", f"{key}_cr")):
            fail(f"{rules_path} gives no {key}, {key}_w and {key}_cr for {rule}")
        space, width, run = (round(float(values[name]) / dbu) for name in (key, f"{key}_w", f"{key}_cr"))
        metal = db.Region(drawing.cell.begin_shapes_rec(drawing.layers[layer])).merged()
        wide = metal.sized(-(width // 2)).sized(width // 2).edges()
        pairs = metal.space_check(space, False, db.Metrics.Euclidian, None, run + 1, None)
        for pair in pairs.each():
            # an edge of a wide line lies on the wide parts' outline, not just touches it
            if any((db.Edges([edge]) & wide).length() > 0 for edge in (pair.first, pair.second)):
                centre = pair.bbox().center()
                faults.append((rule, centre.x * dbu, centre.y * dbu))
    return sorted(faults)


def wide_space_report(title, drawing, rules_path):
    """Prints the places of the drawing that break the space beside a wide line; returns their count."""
    faults = wide_space_faults(drawing, rules_path)
    print(f"{title}: space beside wide lines (the kit's M1.e, M1.f, Mn.e and Mn.f): {len(faults)} places")
    for rule, x, y in faults:
        print(f"  {rule} at ({x:.3f}, {y:.3f})")
    return len(faults)


def fail_on_wide_space(count):
    if count:
        fail(f"{count} places break the kit's space beside a wide line")


def current_report(title, check, conditions):
    """Worst DC current against the kit's limit on each metal and via level; returns the worst ratio.

    conditions names the operating point of the currents, such as "currents at 85 C and res bcs".
    """
    print(f"{title}: worst DC current density per layer, {conditions}, limits at 105 C")
    order = METALS + list(CUT_LIMITS)
    worst = 0.0
    for layer in order:
        rows = [row for row in check.rows if row[0] == layer]
        if not rows:
            continue
        layer_name, what, size, current, limit = max(rows, key=lambda row: row[3] / row[4])
        ratio = current / limit
        worst = max(worst, ratio)
        verdict = "over" if ratio > 1 + 1e-6 else "ok"
        print(f"  {layer_name:4s} {current:5.2f} mA of {limit:5.2f} mA ({ratio * 100:5.1f} %) {verdict:4s} {what}, {size}")
    listed = set()
    for row in check.rows:
        if row[3] > row[4] * (1 + 1e-6) and row[:3] not in listed:
            listed.add(row[:3])
            print(f"  over: {row[0]} {row[1]}, {row[2]}, {row[3]:.2f} mA of {row[4]:.2f} mA")
    return worst
