import json

import klayout.db as db

from furb.primitives.guard_ring import guard_ring
from furb.primitives.mos import nmos
from tests.cases.cut_ring import cut_left_side, drop_tie

# the core ring's inner box in nm, and where the two devices sit in it
INNER = (30000, 20000)
DEVICES = {"blk_m1": (3000, 5000), "blk_m2": (16000, 5000)}
RING = "blk_core_ring"


def block(folder, ring="closed", core=True, shift=(0, 0), own_ring=True, vss_label=True, devices="placed",
          origin=(0, 0)):
    """A block of two nmos cells inside a p+ core ring, written as folder/blk.gds (and blk.core.json).

    ring is "closed", "cut" or "missing"; shift moves blk_m2 in nm; own_ring=False drops blk_m1's tie.
    devices is "placed", "flat" (their shapes copied into the top cell, no device cell left), "m2 flat" or "none".
    origin moves the ring and both devices together, in nm.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    cells = {name: nmos(name, 2.0, 0.13, 4, ring=0.5) for name in DEVICES if devices != "none"}
    if not own_ring:
        drop_tie(cells["blk_m1"])
    if ring != "missing":
        cells[RING] = guard_ring(RING, INNER[0] / 1000, INNER[1] / 1000, 1.0)
        if ring == "cut":
            cut_left_side(cells[RING], 5)
        if not vss_label:
            for purpose in ("pin", "text"):
                canvas = cells[RING].canvas
                index = canvas.layout.find_layer(*canvas.kit.layer("Metal1", purpose))
                if index is not None:
                    canvas.top.shapes(index).clear()
    for name, cell in cells.items():
        child = layout.create_cell(name)
        child.copy_tree(cell.canvas.top)
        x, y = (0, 0) if name == RING else DEVICES[name]
        if name == "blk_m2":
            x, y = x + shift[0], y + shift[1]
        x, y = x + origin[0], y + origin[1]
        placed = top.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))
        if devices == "flat" and name in DEVICES or devices == "m2 flat" and name == "blk_m2":
            placed.flatten()
            layout.delete_cell(child.cell_index())
    path = folder / "blk.gds"
    layout.write(str(path))
    if core:
        (folder / "blk.core.json").write_text(json.dumps({"ring": RING, "devices": list(DEVICES)}))
    return path
