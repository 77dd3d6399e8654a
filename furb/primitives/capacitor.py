from furb.cell import Cell, Device
from furb.draw import Box, nm, snap_down
from furb.primitives.fingers import load_kit
from furb.primitives.params import check_count, check_length, check_name, check_outline, check_unknown

MAX_UNITS = 64  # stated bound, sixteen times the grid's largest array (2 x 2)


def cmim_array(name, w, l, cols, rows, joined=True, kit="ihp-sg13g2", **unknown):
    """cols x rows cap_cmim units of w x l on one Metal5 bottom plate; top plates joined on TopMetal1 or not."""
    check_unknown(unknown, cmim_array)
    check_name(name)
    kit = load_kit(kit)
    grid = kit.grid
    w = check_length("w", w, grid, kit.rule("cmim_maxLW"), "cmim_maxLW")
    l = check_length("l", l, grid, kit.rule("cmim_maxLW"), "cmim_maxLW")
    cols = check_count("cols", cols, 1, MAX_UNITS)
    rows = check_count("rows", rows, 1, MAX_UNITS)
    if cols * rows > MAX_UNITS:
        raise ValueError(f"{cols} x {rows} units is over {MAX_UNITS}")
    if not isinstance(joined, bool):
        raise ValueError(f"joined must be True or False, not {joined!r}")
    least = kit.rule("Mim_a")
    for label, value in (("w", w), ("l", l)):
        if value < least - 1e-9:
            raise ValueError(f"{label} = {value:g} um is under Mim_a = {least:g} um")
    if w * l < kit.rule("Mim_f") - 1e-9:
        raise ValueError(f"w x l = {w * l:g} um2 is under Mim_f = {kit.rule('Mim_f'):g} um2")
    if w * l > kit.rule("Mim_g") + 1e-9:
        raise ValueError(f"w x l = {w * l:g} um2 is over Mim_g = {kit.rule('Mim_g'):g} um2")

    r = lambda key: nm(kit.rule(key))
    via, via_space, top_over_via = r("TV1_a"), r("TV1_b"), r("TV1_d")
    # vias inset by their TopMetal1 enclosure, so that the top plate ends on the MIM edge and adds no fringe
    via_in_mim = max(r("Mim_d"), top_over_via)
    bottom_over_mim, mim_space, top_to_mim = r("Mim_c"), r("Mim_b"), r("Mim_e")
    top_space = r("TM1_b")
    step = nm(grid)
    width, length = nm(w), nm(l)

    cell = Cell(kit, name, {"w": w, "l": l, "cols": cols, "rows": rows, "joined": joined})
    canvas = cell.canvas

    # UNITS
    # a unit's TopMetal1 reaches past its MIM by the via enclosure, and must keep clear of the next MIM
    probe = _vias(Box(0, 0, width, length), via, via_space, via_in_mim, step)
    reach = max(0, max(-probe[0].left, probe[-1].right - width) + top_over_via)
    gap = max(mim_space, reach + top_to_mim, 2 * reach + top_space if not joined else 0)
    gap += gap % (2 * step)
    tops = []
    for row in range(rows):
        for col in range(cols):
            mim = Box(col * (width + gap), row * (length + gap), col * (width + gap) + width,
                      row * (length + gap) + length)
            canvas.box("MIM", mim)
            cuts = _vias(mim, via, via_space, via_in_mim, step)
            for cut in cuts:
                canvas.box("Vmim", cut)
            top = Box(cuts[0].left, cuts[0].bottom, cuts[-1].right, cuts[-1].top).grow(top_over_via)
            canvas.box("TopMetal1", top)
            tops.append(top)

    # PLATES
    bounds = canvas.bounds()
    plate = Box(bounds.left, bounds.bottom, bounds.right, bounds.top)
    bottom = Box(-bottom_over_mim, -bottom_over_mim, cols * (width + gap) - gap + bottom_over_mim,
                 rows * (length + gap) - gap + bottom_over_mim).union(plate)
    canvas.box("Metal5", bottom)
    if joined:
        # one TopMetal1 sheet over every unit's vias, so the joined plate has no notch
        sheet = Box(tops[0].left, tops[0].bottom, tops[-1].right, tops[-1].top)
        canvas.box("TopMetal1", sheet)
        cell.add_port("TOP", "TopMetal1", sheet)
    else:
        for index, top in enumerate(tops):
            cell.add_port(f"TOP{index}", "TopMetal1", top)
    for index in range(cols * rows):
        plus = "TOP" if joined else f"TOP{index}"
        cell.add_device(Device(f"C{index}", "cap_cmim", [plus, "BOT"], {"w": f"{w:g}u", "l": f"{l:g}u"}))
    cell.add_port("BOT", "Metal5", bottom)
    return check_outline(cell)


def _vias(mim, size, space, inset, step):
    columns = (mim.width - 2 * inset + space) // (size + space)
    rows = (mim.height - 2 * inset + space) // (size + space)
    if columns < 1 or rows < 1:
        raise ValueError("the unit takes no TopVia1 (Mim_d + TV1_a + Mim_d)")
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    left = mim.left + snap_down((mim.width - span_x) // 2, step)
    low = mim.bottom + snap_down((mim.height - span_y) // 2, step)
    return [Box(left + column * (size + space), low + row * (size + space),
                left + column * (size + space) + size, low + row * (size + space) + size)
            for row in range(rows) for column in range(columns)]
