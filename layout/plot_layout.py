# ----------------------------------------------------------------------------
# plot_layout.py : PNG of the drawn core from its GDS
# ----------------------------------------------------------------------------
# Generates doc/plots/lna_core_layout.png (make layout-plot). Run with the
# Python that carries the klayout module ($PYTHON_EXE).

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT   = Path(__file__).resolve().parent.parent
GDS    = ROOT / "build" / "layout" / "lna_core.gds"
PLOT   = ROOT / "doc" / "plots" / "lna_core_layout.png"
COLORS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH  = 1400

# layers drawn, by GDS layer and datatype: diffusion, poly, local
# interconnect, metals 1 to 5 and both MIM plates
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
         (89, 44), (97, 44)}

# port labels on metals 1 to 5, and the layer that carries their copies
LABELS = {(68, 5), (69, 5), (70, 5), (71, 5), (72, 5)}
NAMES  = db.LayerInfo(1000, 0)

# um between the cell's edge and the first line of port names, and beyond
# the names; pixels taken by a character and a line of the view's font
GAP       = 1.0
MARGIN    = {"west": 2.0, "south": 7.0, "east": 11.0, "north": 2.0}
CHAR_PX   = 10
LINE_PX   = 16


def port_labels(layout, top):
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in LABELS:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                yield shape.text_string, shape.dtext.x, shape.dtext.y


# Each port name is copied to just outside the edge its pin lies on, where
# no drawn shape covers it. Names along the south or north edge that would
# run into each other take further lines out from the edge.
def place_names(layout, top, box, um_per_px):
    names = layout.layer(NAMES)
    line = LINE_PX * um_per_px
    line_ends = {"south": [], "north": []}
    placed = []
    for name, x, y in sorted(port_labels(layout, top), key=lambda label: label[1]):
        edges = {"west": x - box.left, "south": y - box.bottom,
                 "east": box.right - x, "north": box.top - y}
        edge = min(edges, key=edges.get)
        if edge in line_ends:
            half = len(name) * CHAR_PX * um_per_px / 2.0
            ends = line_ends[edge]
            row = next((i for i, end in enumerate(ends) if end < x - half), len(ends))
            if row == len(ends):
                ends.append(0.0)
            ends[row] = x + half + CHAR_PX * um_per_px
            if edge == "south":
                position = db.DVector(x, box.bottom - GAP - row * line)
                valign = db.VAlign.VAlignTop
            else:
                position = db.DVector(x, box.top + GAP + row * line)
                valign = db.VAlign.VAlignBottom
            halign = db.HAlign.HAlignCenter
        elif edge == "east":
            position = db.DVector(box.right + GAP, y)
            halign, valign = db.HAlign.HAlignLeft, db.VAlign.VAlignCenter
        else:
            position = db.DVector(box.left - GAP, y)
            halign, valign = db.HAlign.HAlignRight, db.VAlign.VAlignCenter
        text = db.DText(name, db.DTrans(position))
        text.halign, text.valign = halign, valign
        top.shapes(names).insert(text)
        placed.append(name)
    return placed


def main():
    for path in (GDS, COLORS):
        if not path.is_file():
            sys.exit(f"plot_layout: {path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-font-size", "2")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(COLORS))
    view.max_hier()

    # hide everything but the shown layers
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN

    top = layout.top_cell()
    if top.name != "lna_core":
        sys.exit(f"plot_layout: top cell is {top.name}, not lna_core")
    box = top.dbbox()

    frame = db.DBox(box.left - MARGIN["west"], box.bottom - MARGIN["south"],
                    box.right + MARGIN["east"], box.top + MARGIN["north"])
    height = max(1, round(WIDTH * frame.height() / frame.width()))

    placed = place_names(layout, top, box, frame.width() / WIDTH)
    if not placed:
        sys.exit("plot_layout: the top cell has no port labels")
    node = lay.LayerPropertiesNode()
    node.source = f"{NAMES.layer}/{NAMES.datatype}@1"
    view.insert_layer(view.end_layers(), node)

    view.zoom_box(frame)
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PLOT), WIDTH, height)
    print(f"{PLOT.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um, "
          f"ports {' '.join(sorted(placed))}")


if __name__ == "__main__":
    main()
