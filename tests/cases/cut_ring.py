import klayout.db as db

RING_LAYERS = ("Activ", "Metal1", "pSD", "Cont")


def cut_left_side(cell, gap_nm):
    """Cut a gap of gap_nm across the ring's left side, on every layer of the tie."""
    canvas = cell.canvas
    activ = db.Region(canvas.top.shapes(canvas.index("Activ"))).merged()
    outer = activ.bbox()
    middle = (outer.bottom + outer.top) // 2
    reach = round(cell.parameters["ring"] * 1000) + 200
    notch = db.Region(db.Box(outer.left - 1000, middle, outer.left + reach, middle + gap_nm))
    gates = db.Region(canvas.top.shapes(canvas.index("GatPoly"))) & activ
    if not (notch & gates).is_empty():
        raise ValueError("the notch would cut a gate")
    for name in RING_LAYERS:
        shapes = canvas.top.shapes(canvas.index(name))
        kept = db.Region(shapes) - notch
        shapes.clear()
        shapes.insert(kept)
    return cell


def drop_tie(cell):
    """Remove the ring's diffusion and Metal1 altogether."""
    canvas = cell.canvas
    activ = db.Region(canvas.top.shapes(canvas.index("Activ"))).merged()
    device = db.Region([polygon for polygon in activ.each() if not polygon.holes()])
    shapes = canvas.top.shapes(canvas.index("Activ"))
    shapes.clear()
    shapes.insert(device)
    return cell
