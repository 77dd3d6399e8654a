import math

from furb.cell import Cell
from furb.draw import Box, nm, snap_down
from furb.primitives.fingers import load_kit
from furb.primitives.params import check_choice, check_length, check_name, check_outline, check_unknown, die_side

SHIELDS = ("Metal1", "Metal2")

# shield strips and slots: strips well under the slit width limit, slots narrow beside the
# distance to the pad, so the pad still sees a plane while no loop is left for eddy currents
STRIP = 5.0
SLOT = 1.5


def rf_pad(name, size, shield="Metal1", kit="ihp-sg13g2", **unknown):
    """A square TopMetal2 pad with its passivation opening and exit, over a slotted shield (VSS)."""
    check_unknown(unknown, rf_pad)
    check_name(name)
    check_choice("shield", shield, SHIELDS)
    kit = load_kit(kit)
    size = check_length("size", size, kit.grid, die_side(kit), "the die side")
    least = kit.rule("Pad_aR")
    if size < least - 1e-9:
        raise ValueError(f"size = {size:g} um is under Pad_aR = {least:g} um")
    if nm(size) % (2 * nm(kit.grid)):
        raise ValueError(f"size = {size:g} um is no multiple of 10 nm, so the exit cannot be centred on the pad")

    r = lambda key: nm(kit.rule(key))
    step = nm(kit.grid)
    cell = Cell(kit, name, {"size": size, "shield": shield})
    canvas = cell.canvas
    side = nm(size)

    # PAD, OPENING AND EXIT
    pad = Box(0, 0, side, side)
    canvas.box("TopMetal2", pad)
    canvas.box("dfpad", pad)
    canvas.box("Passiv", pad.grow(-r("Pas_c")))
    exit_width = max(r("TM2_a"), snap_down(side // 3, 2 * step))
    exit_box = Box((side - exit_width) // 2, side, (side + exit_width) // 2, side + r("Pad_fR"))
    canvas.box("TopMetal2", exit_box)

    # SLOTTED SHIELD
    # the shield reaches past the pad by the distance between them, which catches most of the fringe
    conductors, _ = kit.heights()
    distance = conductors["TopMetal2"][0] - conductors[shield][1]
    margin = nm(math.ceil(distance))
    area = pad.union(exit_box).grow(margin)
    strip, slot = nm(STRIP), nm(SLOT)
    spine = Box(area.left, area.bottom, area.right, area.bottom + strip)
    canvas.box(shield, spine)
    # strips fill the pad's width exactly and the margins outside it, so that no strip straddles a
    # side of the pad, where it would read as a short metal exit (Pad.fR)
    count = max(1, round((side + slot) / (strip + slot)))
    inner = snap_down((side - (count - 1) * slot) // count, step)
    lefts = [index * (inner + slot) for index in range(count - 1)] + [side - inner]
    spans = [(left, left + inner) for left in lefts]
    right = -slot
    while right - strip >= area.left:
        spans.append((right - strip, right))
        spans.append((side - right, side - right + strip))
        right -= strip + slot
    for left, right in spans:
        canvas.box(shield, Box(left, spine.top, right, area.top))

    cell.add_port("PAD", "TopMetal2", exit_box)
    cell.add_port("VSS", shield, spine)
    return check_outline(cell)


def plate_geometry(cell):
    """Area in um2 and perimeter in um of the pad's TopMetal2, exit included."""
    boxes = cell.canvas.boxes[("TopMetal2", "drawing")]
    pad, exit_box = boxes
    area = (pad.width * pad.height + exit_box.width * exit_box.height) / 1e6
    perimeter = (2 * (pad.width + pad.height) + 2 * exit_box.height) / 1e3
    return area, perimeter
