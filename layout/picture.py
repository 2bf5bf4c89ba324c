import os
import sys

import klayout.db as db
import klayout.lay as lay

LONG_SIDE = 900
OVERSAMPLING = 2

# Marker layers repeat the device outlines and wash out the picture. PolyRes
# stays, because the resistor PCells draw their bodies on it and not on GatPoly.
HIDDEN = {
    "TEXT",
    "Substrate",
    "HeatTrans",
    "HeatRes",
    "EXTBlock",
    "DigiBnd",
    "IND",
    "NoRCX",
}


def fail(message):
    print(f"picture: {message}", file=sys.stderr)
    sys.exit(1)


def hidden(node):
    name = node.name.split(".")
    return name[0] in HIDDEN or (len(name) > 1 and name[1] in ("text", "pin"))


def main(arguments):
    if len(arguments) != 3:
        fail("usage: picture.py GDS PNG")
    source, target = arguments[1], arguments[2]

    # INPUT CHECKS
    if not os.path.isfile(source):
        fail(f"{source}: no such file")
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        fail(f"{source}: unreadable ({str(error).splitlines()[0].removesuffix(' in Layout.read')})")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{source}: expected one top cell, found {len(tops)}")
    properties = os.path.join(
        os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"
    )
    if not os.path.isfile(properties):
        fail(f"{properties}: layer properties not found")

    # VIEW SETUP
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(properties)

    # LAYER VISIBILITY
    nodes = view.begin_layers()
    while not nodes.at_end():
        node = nodes.current()
        node.visible = not hidden(node)
        nodes.next()

    # RENDER
    view.max_hier()
    view.zoom_fit()
    box = tops[0].dbbox()
    if box.width() >= box.height():
        width, height = LONG_SIDE, max(1, round(LONG_SIDE * box.height() / box.width()))
    else:
        width, height = max(1, round(LONG_SIDE * box.width() / box.height())), LONG_SIDE
    try:
        view.save_image_with_options(target, width, height, 0, OVERSAMPLING, 0, db.DBox(), False)
    except RuntimeError as error:
        fail(f"{target}: not written ({str(error).splitlines()[0]})")
    print(f"wrote {target} ({width} x {height})")


if __name__ == "__main__":
    main(sys.argv)
