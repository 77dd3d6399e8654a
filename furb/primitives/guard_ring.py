from furb.cell import Cell
from furb.draw import Box, nm
from furb.primitives.fingers import Rules, draw_ring, load_kit
from furb.primitives.params import RING_MOST, check_choice, check_length, check_name, check_outline, check_unknown, die_side

KINDS = {"p+": ("nmos", "VSS"), "nwell": ("pmos", "VDD")}


def guard_ring(name, inner_w, inner_h, ring, kind="p+", kit="ihp-sg13g2", **unknown):
    """A closed p+ substrate ring (VSS) or n-well ring (VDD) of width ring around an inner box from the origin."""
    check_unknown(unknown, guard_ring)
    check_name(name)
    check_choice("kind", kind, KINDS)
    kit = load_kit(kit)
    grid = kit.grid
    side = die_side(kit)
    inner_w = check_length("inner_w", inner_w, grid, side, "the die side")
    inner_h = check_length("inner_h", inner_h, grid, side, "the die side")
    ring = check_length("ring", ring, grid, RING_MOST)
    tie = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    if ring < tie - 1e-9:
        raise ValueError(f"ring = {ring:g} um is under {tie:g} um (Cnt_a + 2 Cnt_c)")
    # the implant or well reaches into the inner box, and what is left there must not be a notch
    if kind == "p+":
        least, rules = 2 * kit.rule("pSD_c") + kit.rule("pSD_b"), "2 pSD_c + pSD_b"
    else:
        least, rules = 2 * kit.rule("NW_e") + kit.rule("NW_b"), "2 NW_e + NW_b"
    for label, value in (("inner_w", inner_w), ("inner_h", inner_h)):
        if value < least - 1e-9:
            raise ValueError(f"{label} = {value:g} um is under {least:g} um ({rules})")

    device_kind, port = KINDS[kind]
    cell = Cell(kit, name, {"inner_w": inner_w, "inner_h": inner_h, "ring": ring, "kind": kind})
    outer = Box(0, 0, nm(inner_w), nm(inner_h)).grow(nm(ring))
    sides = draw_ring(cell.canvas, Rules(kit), device_kind, nm(ring), outer, well="annulus")
    cell.add_port(port, "Metal1", sides[0])
    return check_outline(cell)
