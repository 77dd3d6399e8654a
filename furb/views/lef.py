"""The LEF abstract of a block: its size, each port's pins on their own metal, and every other metal under OBS."""
import klayout.db as db

from furb.route import METALS

DIRECTIONS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
# metal closer than this is covered by one OBS rectangle, which keeps the abstract short
OBS_JOIN = 1000  # nm


def _um(value):
    return f"{value / 1000:.3f}"


def _rect(box):
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def lef(name, layout, top, kit, pins, outputs=()):
    """pins: list of (port, metal, Box in nm) in the top cell. The origin is the layout's lower-left corner, so
    the abstract's coordinates are the layout's own where the block starts at (0, 0)."""
    bounds = top.bbox()
    if bounds.empty():
        raise ValueError(f"{name} has no shapes to write a LEF of")
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {name}", "  CLASS BLOCK ;",
             f"  ORIGIN {_um(-bounds.left)} {_um(-bounds.bottom)} ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {_um(bounds.width())} BY {_um(bounds.height())} ;", "  SYMMETRY X Y ;"]
    ports = []
    for port, _, _ in pins:
        if port not in ports:
            ports.append(port)
    for port in ports:
        direction, use = DIRECTIONS.get(port, ("OUTPUT" if port in outputs else "INPUT", "SIGNAL"))
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, box in [(metal, box) for name_, metal, box in pins if name_ == port]:
            lines += [f"      LAYER {metal} ;", f"        {_rect(box)}"]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal in METALS:
        index = layout.find_layer(*kit.layer(metal))
        if index is None:
            continue
        shapes = db.Region(top.begin_shapes_rec(index)).merged()
        if shapes.is_empty():
            continue
        cover = shapes.sized(OBS_JOIN // 2).merged()
        boxes = sorted((polygon.bbox() for polygon in cover.each()), key=lambda b: (b.left, b.bottom))
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {_rect(box.enlarged(-OBS_JOIN // 2, -OBS_JOIN // 2) & bounds)}" for box in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
