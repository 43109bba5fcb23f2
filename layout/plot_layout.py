# ----------------------------------------------------------------------------
# plot_layout.py : PNG of the drawn core from its GDS
# ----------------------------------------------------------------------------
# Generates doc/plots/lna_core_layout.png (make layout-plot). Run with the
# Python that carries the klayout module ($PYTHON_EXE).

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT   = Path(__file__).resolve().parent.parent
GDS    = ROOT / "build" / "layout" / "lna_core.gds"
PLOT   = ROOT / "doc" / "plots" / "lna_core_layout.png"
COLORS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH  = 1000

# layers drawn, by GDS layer and datatype
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (82, 44)}


def main():
    for path in (GDS, COLORS):
        if not path.is_file():
            sys.exit(f"plot_layout: {path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(COLORS))
    view.max_hier()

    # hide everything but diffusion, poly and the metals
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN

    top = layout.top_cell()
    if top.name != "lna_core":
        sys.exit(f"plot_layout: top cell is {top.name}, not lna_core")
    box = top.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.zoom_fit()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PLOT), WIDTH, height)
    print(f"{PLOT.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
