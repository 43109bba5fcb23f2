# ----------------------------------------------------------------------------
# gate_geometry.py : gate path geometry read from the core's GDS
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE, which has the klayout module. It compares the drawing
# with the geometry typed into runs/rerun.py and exits 1 on any difference.

import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from runs import rerun  # noqa: E402

GDS    = ROOT / "build" / "layout" / "lna_core.gds"
ISLAND = "sky130_fd_pr__nfet_01v8_"
LAYERS = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
          "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20)}
NM     = 1000


def um(value):
    return value / NM


def box(x1, y1, x2, y2):
    return db.Region(db.Box(round(x1 * NM), round(y1 * NM), round(x2 * NM), round(y2 * NM)))


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def load():
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        # Cuts stay apart, but are copied too: a region read from the layout
        # goes empty once the layout is released.
        region = db.Region(top.begin_shapes_rec(layout.find_layer(layer, datatype)))
        shapes[name] = db.Region(list(region.each())) if name in ("licon", "via1", "via2", "via3") \
            else region.merged()

    # the 16-finger islands are the only nfet cells placed 23 times a row
    cells = {}
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name
        if name.startswith(ISLAND):
            cells.setdefault(name, []).append(instance.bbox())
    rows = sorted((sorted(boxes, key=lambda item: item.left) for boxes in cells.values() if len(boxes) == 23),
                  key=lambda boxes: boxes[0].bottom)
    if len(rows) != 2:
        raise SystemExit(f"gate_geometry: found {len(rows)} rows of 23 islands in {GDS}, expected 2")
    return shapes, rows


def cuts(shapes, layer, region):
    return [(um(item.bbox().center().x), um(item.bbox().center().y)) for item in (shapes[layer] & region).each()]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def finger(shapes, island):
    # the first finger of an M1 island, contacted below the diffusion
    window = db.Box(island.left + 800, island.bottom, island.left + 1250, island.bottom + 3600)
    poly = next((shapes["poly"] & db.Region(window)).each())
    xs = sorted({um(point.x) for point in poly.each_point_hull()})
    ys = sorted({um(point.y) for point in poly.each_point_hull()})
    diffusion = min(um(item.bbox().bottom) for item in (shapes["diff"] & db.Region(window)).each())
    licon = max(um(item.bbox().top) for item in (shapes["licon"] & box(xs[0], ys[0], xs[-1], ys[1])).each())
    return {"neck width": xs[2] - xs[1], "head width": xs[-1] - xs[0],
            "neck length": diffusion - ys[1], "head length": ys[1] - licon}


def island_cuts(shapes, island, centre):
    # via cuts of each gate bar, c +- 0.895 to 1.155 um
    found = {}
    for side in (-1, 1):
        y1, y2 = sorted((centre + side * 0.895, centre + side * 1.155))
        strip = box(um(island.left), y1, um(island.right), y2)
        bars = [item.bbox() for item in (shapes["met1"] & strip).each() if item.bbox().width() > 5 * NM]
        if len(bars) != 1:
            raise SystemExit(f"gate_geometry: {len(bars)} gate bars at {um(island.left):.3f}, {y1:.3f} um")
        found[side] = {"bar": (um(bars[0].left), um(bars[0].right), y2 - y1),
                       "via1": len(cuts(shapes, "via1", strip)),
                       "via2": len(cuts(shapes, "via2", strip.sized(200)))}
    found["via3"] = len(cuts(shapes, "via3", box(um(island.left), centre - 0.5, um(island.right), centre + 0.5)))
    found["tracks"] = sorted({x for x, _ in cuts(shapes, "via2", box(um(island.left), centre - 1.155,
                                                                      um(island.right), centre - 0.895))})
    return found


def contacts(shapes, island, centre, side, track):
    y1, y2 = sorted((centre + side * 0.895, centre + side * 1.155))
    found = cuts(shapes, "licon", box(um(island.left) + 0.8, y1, um(island.right) - 0.8, y2))
    return sorted(round(x - track, 3) for x, _ in found)


def widths(region, y1, y2, x1, x2):
    # metal height over each stretch of x between y1 and y2, as (x1, x2, width)
    region = region & box(x1, y1, x2, y2)
    edges = sorted({um(point.x) for item in region.each() for point in item.each_point_hull()})
    pieces, joined = [], False
    for left, right in zip(edges, edges[1:]):
        column = region & box(left + 0.001, y1, right - 0.001, y2)
        height = sum(um(item.bbox().height()) for item in column.each())
        if joined and math.isclose(pieces[-1][2], height, abs_tol=1e-6):
            pieces[-1] = (pieces[-1][0], right, height)
        elif height > 0:
            pieces.append((left, right, height))
        joined = height > 0
    return pieces


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(name, measured, typed, failures):
    same = (all(math.isclose(a, b, abs_tol=2e-3) for a, b in zip(measured, typed)) and len(measured) == len(typed)
            if isinstance(typed, (list, tuple)) else math.isclose(measured, typed, abs_tol=2e-3))
    print(f"{name:<22} {'same' if same else 'DIFFERS'}  drawn {measured}  typed {typed}")
    if not same:
        failures.append(name)


def main():
    shapes, rows = load()
    failures = []
    centres = [um(row[0].bottom + row[0].top) / 2 for row in rows]
    mains = [k for k in range(1, 22) if k != 11]

    for name, value in finger(shapes, rows[0][1]).items():
        typed = {"neck width": rerun.NECK_WIDTH, "head width": rerun.HEAD_WIDTH,
                 "head length": rerun.HEAD_LENGTH, "neck length": rerun.NECK_LENGTH}[name]
        compare(name, round(value, 3), typed, failures)

    for row, device in enumerate((rerun.M1, rerun.M2)):
        tracks = []
        for k in mains:
            found = island_cuts(shapes, rows[row][k], centres[row])
            tracks += found["tracks"]
            expected = {-1: (rerun.FEED_VIA1, rerun.VIA2_CUTS),
                        1: ((rerun.FEED_VIA1, rerun.VIA2_CUTS) if device == rerun.M1
                            else (rerun.PLATE_VIA1, rerun.VIA2_CUTS))}
            for side in (-1, 1):
                drawn = (found[side]["via1"], found[side]["via2"])
                if drawn != expected[side]:
                    failures.append(f"{device.name} island {k} bar {side:+d}")
                    print(f"{device.name} island {k} bar {side:+d}: via 1 and via 2 cuts {drawn}, "
                          f"typed {expected[side]}")
            via3 = rerun.VIA3_CUTS if device == rerun.M1 else 0
            if found["via3"] != via3:
                failures.append(f"{device.name} island {k} via 3")
                print(f"{device.name} island {k}: {found['via3']} via 3 cuts, typed {via3}")
        compare(f"{device.name} gate tracks", [round(x, 3) for x in tracks], rerun.TRACKS, failures)

        island, track = rows[row][1], rerun.TRACKS[0]
        bar = island_cuts(shapes, island, centres[row])[-1]["bar"]
        compare(f"{device.name} bar span", [round(bar[0] - track, 3), round(bar[1] - track, 3)],
                list(rerun.BAR_SPAN), failures)
        compare(f"{device.name} bar width", round(bar[2], 3), rerun.BAR_WIDTH, failures)
        compare(f"{device.name} lower contacts", contacts(shapes, island, centres[row], -1, track),
                rerun.LOWER_CONTACTS, failures)
        compare(f"{device.name} upper contacts", contacts(shapes, island, centres[row], 1, track),
                rerun.UPPER_CONTACTS, failures)

    # rfg bus and Cc's drops, vcas plate
    bus_y = centres[0]
    bus_y = centres[0]
    compare("rfg bus", [value for piece in widths(shapes["met4"], bus_y - 0.45, bus_y + 0.45, 0, 260)
                        for value in piece], [value for piece in rerun.BUS for value in piece], failures)
    drops = widths(shapes["met4"], 30.0, bus_y - 0.45, 0, 260)
    compare("Cc drops", [round((left + right) / 2, 3) for left, right, _ in drops], rerun.DROPS, failures)

    # the plate is the metal 2 joined to the west lane
    plate_y = centres[1] + 0.875
    lane, riser = rerun.PLATE_FEEDS[0][0], rerun.PLATE_FEEDS[-1][0]
    vcas = shapes["met2"].interacting(box(lane - 0.1, plate_y, lane, plate_y + 0.1))
    plate = widths(vcas, plate_y, plate_y + 1.525, lane, riser)
    compare("vcas plate", [value for piece in plate for value in piece],
            [value for piece in rerun.PLATE for value in piece], failures)

    if failures:
        sys.exit(f"gate_geometry: the drawing differs from runs/rerun.py in {', '.join(failures)}")


if __name__ == "__main__":
    main()
