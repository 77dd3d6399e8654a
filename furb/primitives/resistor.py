from furb.cell import Cell, Device
from furb.draw import Box, nm
from furb.primitives.fingers import Rules, draw_ring, load_kit, ring_outline
from furb.primitives.params import check_choice, check_count, check_length, check_name, check_outline, check_unknown

CONNECTIONS = ("series", "parallel", "separate")
MAX_UNITS = 64  # stated bound, sixteen times the grid's largest array (4 units)


def rppd_array(name, w, l, units, connect, dummies=False, kit="ihp-sg13g2", **unknown):
    """units rppd resistors of w x l in a row, joined as connect says, in a substrate ring (SUB)."""
    check_unknown(unknown, rppd_array)
    return _array("rppd", name, w, l, units, connect, dummies, kit)


def rsil_array(name, w, l, units, connect, dummies=False, kit="ihp-sg13g2", **unknown):
    """units rsil resistors of w x l in a row, joined as connect says, in a substrate ring (SUB)."""
    check_unknown(unknown, rsil_array)
    return _array("rsil", name, w, l, units, connect, dummies, kit)


class Recipe:
    """Head, implant and block layers of one resistor kind, in nm, from the kit's rules."""

    def __init__(self, kit, kind):
        r = lambda key: nm(kit.rule(key))
        self.kind = kind
        self.cont, self.cont_space, self.cont_in_poly = r("Cnt_a"), r("Cnt_b"), r("Cnt_d")
        self.m1_over_cont = max(r("M1_c1"), r(f"{kind}_met_over_cont"))
        self.poly_space, self.m1_space = r("Gat_b"), r("M1_b")
        self.salblock_over_poly = r("Sal_c")
        if kind == "rppd":
            self.cont_to_body = r("Sal_e")
            self.implant_over_poly = r("Rppd_b")
        else:
            self.cont_to_body = r("Rsil_b")
            self.implant_over_poly = r("Rsil_d")
        self.m1_area = round(kit.rule("M1_d") * 1e6)
        self.grid = nm(kit.grid)
        # what the substrate tie's pSD must keep from the array's pSD and EXTBlock
        self.tie_clearance = max(r("pSD_b"), r("EXTB_c"))
        # neighbours' SalBlocks abut, so the row keeps one block and no notch
        self.gap = max(self.poly_space, self.m1_space, 2 * self.salblock_over_poly)

    def head(self, width):
        """Head length past the body: one contact row, which rppd's SalBlock rule (Rppd.c) fixes in place."""
        per_row = (width - 2 * self.cont_in_poly + self.cont_space) // (self.cont + self.cont_space)
        if per_row < 1:
            raise ValueError(f"w = {width / 1000:g} um takes no contact (Cnt_a + 2 Cnt_d)")
        return self.cont_to_body + self.cont + self.cont_in_poly


def _array(kind, name, w, l, units, connect, dummies, kit_name):
    check_name(name)
    kit = load_kit(kit_name)
    grid = kit.grid
    w = check_length("w", w, grid, kit.rule(f"{kind}_maxW"), f"{kind}_maxW")
    l = check_length("l", l, grid, kit.rule(f"{kind}_maxL"), f"{kind}_maxL")
    units = check_count("units", units, 1, MAX_UNITS)
    check_choice("connect", connect, CONNECTIONS)
    if not isinstance(dummies, bool):
        raise ValueError(f"dummies must be True or False, not {dummies!r}")
    for label, value, key in (("w", w, "minW"), ("l", l, "minL")):
        least = kit.rule(f"{kind}_{key}")
        if value < least - 1e-9:
            raise ValueError(f"{label} = {value:g} um is under {kind}_{key} = {least:g} um")
    if nm(w) % (2 * nm(grid)):
        raise ValueError(f"w = {w:g} um is no multiple of 10 nm, so its contacts cannot be centred")

    cell = Cell(kit, name, {"kind": kind, "w": w, "l": l, "units": units, "connect": connect,
                            "dummies": dummies})
    rules, recipe = Rules(kit), Recipe(kit, kind)
    canvas = cell.canvas
    width, length = nm(w), nm(l)
    pitch = width + recipe.gap
    count = units + (2 if dummies else 0)
    heads = [_unit(canvas, recipe, index * pitch, width, length) for index in range(count)]
    active = heads[1:-1] if dummies else heads

    # IMPLANT AND BLOCK OVER THE WHOLE ROW
    implant = recipe.implant_over_poly
    head = recipe.head(width)
    outline = Box(-implant, -head - implant, (count - 1) * pitch + width + implant, length + head + implant)
    canvas.box("EXTBlock", outline)
    if kind == "rppd":
        canvas.box("pSD", outline)

    # CONNECTIONS ON METAL1
    ports = []
    if connect == "parallel":
        bottom = Box(active[0][0].left, active[0][0].bottom, active[-1][0].right, active[0][0].top)
        top = Box(active[0][1].left, active[0][1].bottom, active[-1][1].right, active[0][1].top)
        canvas.box("Metal1", bottom)
        canvas.box("Metal1", top)
        ports = [("A", bottom), ("B", top)]
    elif connect == "series":
        for index in range(units - 1):
            end = 1 if index % 2 == 0 else 0
            first, second = active[index][end], active[index + 1][end]
            canvas.box("Metal1", Box(first.left, first.bottom, second.right, first.top))
        last = active[-1][1 if units % 2 else 0]
        ports = [("A", active[0][0]), ("B", last)]
    else:
        for index, (bottom, top) in enumerate(active):
            ports += [(f"A{index}", bottom), (f"B{index}", top)]

    # SUBSTRATE RING, WITH THE DUMMIES TIED TO IT
    ring = nm(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"))
    outer = ring_outline(canvas, rules, ring, recipe.tie_clearance)
    if dummies:
        for head in heads[0]:
            canvas.box("Metal1", Box(outer.left, head.bottom, head.right, head.top))
        for head in heads[-1]:
            canvas.box("Metal1", Box(head.left, head.bottom, outer.right, head.top))
    sides = draw_ring(canvas, rules, "nmos", ring, outer)

    for port, box in ports:
        cell.add_port(port, "Metal1", box)
    cell.add_port("SUB", "Metal1", sides[0])

    size = {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0}
    nets = _unit_nets(connect, units)
    for index, (first, second) in enumerate(nets):
        cell.add_device(Device(f"R{index}", kind, [first, second, "SUB"], dict(size)))
    if dummies:
        for index in range(2):
            cell.add_device(Device(f"RD{index}", kind, ["SUB", "SUB", "SUB"], dict(size)))
    return check_outline(cell)


def _unit_nets(connect, units):
    if connect == "parallel":
        return [("A", "B")] * units
    if connect == "separate":
        return [(f"A{index}", f"B{index}") for index in range(units)]
    inner = [f"N{index}" for index in range(units - 1)]
    chain = ["A"] + inner + ["B"]
    return [(chain[index], chain[index + 1]) if index % 2 == 0 else (chain[index + 1], chain[index])
            for index in range(units)]


def _unit(canvas, recipe, left, width, length):
    """One resistor with its body from y = 0 to length; returns its bottom and top Metal1 heads."""
    body = Box(left, 0, left + width, length)
    head = recipe.head(width)
    canvas.box("GatPoly", Box(body.left, -head, body.right, length + head))
    canvas.box("PolyRes", body)
    if recipe.kind == "rppd":
        canvas.box("SalBlock", body.grow(recipe.salblock_over_poly, 0))
    else:
        canvas.box("RES", body)
    heads = []
    for low in (-recipe.cont_to_body - recipe.cont, length + recipe.cont_to_body):
        row = Box(body.left, low, body.right, low + recipe.cont)
        cuts = canvas.cut_array("Cont", row, recipe.cont, recipe.cont_space, recipe.cont_in_poly, 0)
        metal = Box(cuts[0].left, low, cuts[-1].right, low + recipe.cont).grow(recipe.m1_over_cont)
        short = -(-recipe.m1_area // metal.width) - metal.height
        if short > 0:
            # grow away from the body, which keeps its length
            grow = -(-short // recipe.grid) * recipe.grid
            metal = Box(metal.left, metal.bottom - grow, metal.right, metal.top) if low < 0 else \
                Box(metal.left, metal.bottom, metal.right, metal.top + grow)
        canvas.box("Metal1", metal)
        heads.append(metal)
    return heads
