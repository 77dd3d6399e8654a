from furb.cell import Cell, Device
from furb.draw import nm
from furb.primitives.fingers import MODELS, FingerRow, Rules, check_device, draw_ring, load_kit
from furb.primitives.params import check_name, check_outline, check_unknown

DUMMY_FINGERS = 2


def pair(name, w, l, nf, ring=0.5, kind="nmos", kit="ihp-sg13g2", **unknown):
    """Matched pair: A and B of w, l and nf fingers each, mirror images about the vertical axis."""
    check_unknown(unknown, pair)
    check_name(name)
    kit = load_kit(kit)
    w, l, nf, ring, finger = check_device(kit, kind, w, l, nf, ring)
    if nf % 2:
        raise ValueError(f"nf = {nf} is odd: A and B must end on source columns to share the one on the axis")

    cell = Cell(kit, name, {"kind": kind, "w": w, "l": l, "nf": nf, "ring": ring})
    rules = Rules(kit)
    slots = [(None, DUMMY_FINGERS), ("A", nf), ("B", nf), (None, DUMMY_FINGERS)]
    row = FingerRow(cell.canvas, rules, kind, nm(finger), nm(l), slots, {"A": "GA", "B": "GB"},
                    devices=["A", "B"])
    sides = draw_ring(cell.canvas, rules, kind, nm(ring))

    cell.add_port("DA", *row.drain_bars["A"])
    cell.add_port("DB", *row.drain_bars["B"])
    cell.add_port("GA", "Metal1", row.straps["GA"][0])
    cell.add_port("GB", "Metal1", row.straps["GB"][0])
    cell.add_port("S", "Metal2", row.source_bar)
    cell.add_port("B", "Metal1", sides[0])

    model = MODELS[kind]
    size = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": nf}
    cell.add_device(Device("MA", model, ["DA", "GA", "S", "B"], dict(size)))
    cell.add_device(Device("MB", model, ["DB", "GB", "S", "B"], dict(size)))
    cell.add_device(Device("MD", model, ["S", "S", "S", "B"],
                           {"w": f"{finger * 2 * DUMMY_FINGERS:g}u", "l": f"{l:g}u", "ng": 2 * DUMMY_FINGERS}))
    return check_outline(cell)
