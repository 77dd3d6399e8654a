import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from furb import kit as kits  # noqa: E402
from furb.geometry import GeometryError, read_top  # noqa: E402

LABEL_PURPOSES = ("pin", "text")


def _region(layout, cell, kit, name, trans=db.ICplxTrans()):
    """Merged shapes of one layer in a cell and everything below it, placed by trans."""
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).transformed(trans).merged()


def _hull_holes(shapes):
    """The area inside the holes of every polygon of shapes."""
    inside = db.Region()
    for polygon in shapes.each():
        if polygon.holes():
            inside += db.Region(db.Polygon(list(polygon.each_point_hull()))) - shapes
    return inside.merged()


def _tie(layout, cell, kit, trans=db.ICplxTrans()):
    """Substrate (p+ outside NWell) and well (Activ in NWell outside pSD) ties of a cell."""
    activ = _region(layout, cell, kit, "Activ", trans)
    psd = _region(layout, cell, kit, "pSD", trans)
    nwell = _region(layout, cell, kit, "NWell", trans)
    return ((activ & psd) - nwell).merged(), ((activ & nwell) - psd).merged()


def _gates(layout, cell, kit, trans=db.ICplxTrans()):
    return (_region(layout, cell, kit, "GatPoly", trans) & _region(layout, cell, kit, "Activ", trans)).merged()


def _labels(layout, cell, kit, metal, text, trans=db.ICplxTrans()):
    """Points of the labels named text on a metal's pin or text purpose, in a cell and below, placed by trans."""
    points = []
    for purpose in LABEL_PURPOSES:
        index = layout.find_layer(*kit.layer(metal, purpose))
        if index is None:
            continue
        found = cell.begin_shapes_rec(index)
        found.shape_flags = db.Shapes.STexts
        while not found.at_end():
            shape = found.shape()
            if shape.text_string == text:
                # text_pos is a vector, which a transformation turns without moving; as a point it moves too
                position = shape.text_pos
                points.append((trans * found.trans()) * db.Point(position.x, position.y))
            found.next()
    return points


# GUARD RING
def guard_ring(path, core=None, kit_name="ihp-sg13g2"):
    """Markers of the guard-ring rule, and a line saying what was measured.

    A block is a layout whose top cell places cells that hold MOS. Its core, from core (a dict with the cell
    name of the ring instance and the cell names of the core devices), must sit in one closed p+ ring tied to
    VSS, each device inside it with a closed ring of its own. A block that names no core ring is flagged. With
    a core given, MOS gates that lie in no placed cell leave the proof undecided, which is flagged too.
    """
    kit = kits.load(kit_name)
    layout, top = read_top(path)
    placed = []
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        if not _gates(layout, cell, kit).is_empty():
            placed.append((cell.name, instance))
    if core is None:
        if not placed:
            return [], "not a block: no placed cell holds a MOS"
        return [f"block places {len(placed)} MOS cells and names no core ring: device rings only"], ""

    # A described core whose gates lie in no placed cell cannot be proven either way, so it fails.
    loose = _gates(layout, top, kit)
    for _, instance in placed:
        loose -= _gates(layout, layout.cell(instance.cell_index), kit, instance.dcplx_trans.to_itrans(layout.dbu))
    if not placed:
        return [f"undecided: core ring {core['ring']} is described but no placed cell holds a MOS "
                f"({loose.count()} gate areas flat in the top cell)"], ""
    if not loose.is_empty():
        return [f"undecided: {loose.count()} gate areas lie in no placed MOS cell (flat in the top cell)"], ""

    markers = []
    rings = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name == core["ring"]]
    if len(rings) != 1:
        return [f"core ring {core['ring']} is placed {len(rings)} times, not once"], ""
    ring_cell, ring_trans = layout.cell(rings[0].cell_index), rings[0].dcplx_trans.to_itrans(layout.dbu)
    tie = _tie(layout, ring_cell, kit, ring_trans)[0]
    metal = _region(layout, ring_cell, kit, "Metal1", ring_trans) & tie
    inside = _hull_holes(tie) & _hull_holes(metal)
    if inside.is_empty():
        markers.append(f"core ring {core['ring']}: its p+ tie and Metal1 do not close")
    points = _labels(layout, top, kit, "Metal1", "VSS") + _labels(layout, ring_cell, kit, "Metal1", "VSS", ring_trans)
    if not any(metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() for point in points):
        markers.append(f"core ring {core['ring']}: no VSS label on its Metal1")

    names = {name for name, _ in placed}
    for device in core["devices"]:
        if device not in names:
            markers.append(f"core device {device}: not placed in the block")
    for name, instance in placed:
        if name not in core["devices"]:
            continue
        trans = instance.dcplx_trans.to_itrans(layout.dbu)
        cell = layout.cell(instance.cell_index)
        outline = db.Region(instance.bbox())
        if not (outline - inside).is_empty():
            markers.append(f"core device {name}: not inside the core ring")
        gates = _gates(layout, cell, kit, trans)
        own = [_hull_holes(shapes) for shapes in _tie(layout, cell, kit, trans)]
        if not any((gates - holes).is_empty() for holes in own):
            markers.append(f"core device {name}: no closed ring of its own around its gates")
    measured = (f"core ring {core['ring']} closed and tied to VSS around {len(core['devices'])} devices"
                if not markers else "")
    return markers, measured


def check(path, core_path=None):
    """Every marker of FURB's own rules on one layout, and the report's lines."""
    core = None
    if core_path is not None and Path(core_path).is_file():
        try:
            core = json.loads(Path(core_path).read_text())
            core = {"ring": str(core["ring"]), "devices": [str(name) for name in core["devices"]]}
        except (ValueError, KeyError, TypeError) as error:
            raise GeometryError(f"core description unreadable: {core_path} ({error})") from None
    markers, measured = guard_ring(path, core)
    lines = [f"guard ring: {marker}" for marker in markers] or [f"guard ring: pass ({measured})"]
    return markers, lines


def main():
    parser = argparse.ArgumentParser(description="FURB's own layout rules on one GDS")
    parser.add_argument("gds")
    parser.add_argument("--core", help="the block's core description (default: NAME.core.json beside the GDS)")
    parser.add_argument("--out", required=True, help="report to write")
    args = parser.parse_args()
    gds = Path(args.gds)
    core = Path(args.core) if args.core else gds.with_name(gds.stem + ".core.json")
    try:
        markers, lines = check(gds, core)
    except GeometryError as error:
        print(f"furb_rules: {error}", file=sys.stderr)
        return 2
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(f"{gds.stem}: {line}" for line in lines))
    return 1 if markers else 0


if __name__ == "__main__":
    sys.exit(main())
