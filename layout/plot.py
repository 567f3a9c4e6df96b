# layout figure

"""Renders a drawn cell from its GDS to a small PNG with the kit's layer colours.

Run with $PYTHON_EXE layout/plot.py [--gds build/gds/mixer_core.gds] [--out doc/figures/core_layout.png]
[--script layout/core.py], where --script names the script that drew the GDS, for the figure's title.
"""

import argparse
import os
import sys
from pathlib import Path


def fail(message):
    sys.exit(f"layout/plot.py: {message}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/gds/mixer_core.gds")
    parser.add_argument("--out", default="doc/figures/core_layout.png")
    parser.add_argument("--script", default="layout/core.py", help="the script that drew the GDS, named in the title")
    parser.add_argument("--pixels", type=int, default=900, help="height of the image")
    arguments = parser.parse_args()
    try:
        import klayout.lay as lay
    except ImportError:
        fail("the klayout module is missing; run this script with $PYTHON_EXE")
    gds = Path(arguments.gds)
    if not gds.exists():
        fail(f"{gds} is missing; run `make gds` first")
    root = os.environ.get("PDK_ROOT")
    colours = Path(root or "") / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not root or not colours.exists():
        fail(f"the kit's layer properties {colours} are missing; set PDK_ROOT")

    # a title drawn as Metal1 shapes above the cell, since the image has no caption
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    bbox = top.dbbox()
    generator = db.TextGenerator.default_generator()
    top_edge = bbox.top + 2
    for line in (f"by {arguments.script}", f"{top.name} as drawn"):
        title = generator.text(line, layout.dbu, 1.0)
        title = generator.text(line, layout.dbu, 0.9 * bbox.width() / (title.bbox().width() * layout.dbu))
        title.move(db.Vector(int(bbox.left / layout.dbu), int(top_edge / layout.dbu)))
        top_edge += title.bbox().height() * layout.dbu * 1.3
        top.shapes(layout.layer(8, 0)).insert(title)

    # the drawn layers only, so that the figure shows wiring and devices
    view = lay.LayoutView()
    view.show_layout(layout, True)
    view.load_layer_props(str(colours))
    shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = top.dbbox().enlarged(2, 2)
    width = int(arguments.pixels * box.width() / box.height())
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, arguments.pixels, 0, 0, 0, box, False)
    size = out.stat().st_size
    print(f"plot: wrote {out}, {width} by {arguments.pixels} pixels, {size // 1024} kB")


if __name__ == "__main__":
    main()
