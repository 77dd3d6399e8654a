from pathlib import Path

import klayout.db as db

from furb import kit as kits


class GeometryError(RuntimeError):
    pass


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"GDS unreadable: {path} ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GeometryError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, kit, name, purpose="drawing"):
    layer, datatype = kit.layer(name, purpose)
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def tie_ring(path, kind, kit_name="ihp-sg13g2"):
    """The substrate tie around a MOS cell's gates: (closed, message)."""
    kit = kits.load(kit_name)
    layout, top = read_top(path)
    activ = region(layout, top, kit, "Activ")
    poly = region(layout, top, kit, "GatPoly")
    psd = region(layout, top, kit, "pSD")
    nwell = region(layout, top, kit, "NWell")
    metal = region(layout, top, kit, "Metal1")
    gates = activ & poly
    if kind == "nmos":
        tie = (activ & psd) - nwell
    elif kind == "pmos":
        tie = (activ & nwell) - psd
    else:
        raise GeometryError(f"no tie ring is defined for kind {kind!r}")
    if gates.is_empty():
        raise GeometryError(f"{path} has no gate")
    for label, shapes in (("diffusion", tie), ("Metal1", metal & tie)):
        enclosed = db.Region()
        for polygon in shapes.each():
            if polygon.holes():
                enclosed += db.Region(db.Polygon(list(polygon.each_point_hull()))) - shapes
        if enclosed.is_empty() or not (gates - enclosed).is_empty():
            return False, f"the {label} of the tie does not close around every gate"
    return True, "closed around every gate"
