from furb import kit as kits
from furb.cell import Cell, Device
from furb.draw import Box, nm, snap_down
from furb.primitives.params import check_count, check_length, check_name, check_unknown

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# S/D bar width per um of device extent; the bars carry the whole drain current to the pin
BAR_PER_ACTIV = 0.5

# gate straps on both ends above this finger count
BOTTOM_STRAP_FINGERS = 8


def nmos(name, w, l, nf, ring=0.5, kit="ihp-sg13g2", **unknown):
    return _mos("nmos", name, w, l, nf, ring, kit, unknown)


def pmos(name, w, l, nf, ring=0.5, kit="ihp-sg13g2", **unknown):
    return _mos("pmos", name, w, l, nf, ring, kit, unknown)


class Rules:
    """The rule values this primitive draws with, in nm, each read from the kit."""

    def __init__(self, kit):
        r = lambda key: nm(kit.rule(key))
        self.grid = nm(kit.grid)
        self.cont = r("Cnt_a")
        self.cont_space = r("Cnt_b")
        self.cont_crowded = (int(kit.rule("Cnt_b1_nr")), r("Cnt_b1"))
        self.via1_crowded = (int(kit.rule("V1_b1_nr")), r("V1_b1"))
        self.cont_in_activ = r("Cnt_c")
        self.cont_in_poly = r("Cnt_d")
        self.poly_cont_to_activ = r("Cnt_e")
        self.cont_to_gate = r("Cnt_f")
        self.activ_space = r("Act_b")
        self.poly_space = r("Gat_b")
        self.poly_endcap = r("Gat_c")
        self.poly_to_activ = r("Gat_d")
        self.m1_space = r("M1_b")
        self.m1_area = round(kit.rule("M1_d") * 1e6)
        self.m1_wide = r("M1_e_w")
        self.m1_wide_space = r("M1_e")
        self.m1_over_cont = r("M1_c")
        self.m1_endcap = r("M1_c1")
        self.via1 = r("V1_a")
        self.via1_space = r("V1_b")
        self.m1_over_via1 = r("V1_c")
        self.m1_endcap_via1 = r("V1_c1")
        self.m2_width = r("Mn_a")
        self.m2_space = r("Mn_b")
        self.m2_over_via1 = r("Mn_c")
        self.m2_endcap_via1 = r("Mn_c1")
        self.m2_wide = r("Mn_e_w")
        self.m2_wide_space = r("Mn_e")
        self.psd_over_activ = r("pSD_c")
        self.psd_to_nactiv = r("pSD_d")
        self.psd_over_pgate = r("pSD_i")
        self.psd_to_ngate = r("pSD_j")
        self.nwell_over_pactiv = r("NW_c")
        self.nwell_over_ntie = r("NW_e")


def finger_minimum(kit, kind):
    """The narrowest finger that takes a contact row, and the kit's own minimum."""
    contact_fit = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    return max(kit.rule(f"{kind}_minW"), contact_fit)


def _mos(kind, name, w, l, nf, ring, kit_name, unknown):
    check_unknown(unknown)
    check_name(name)
    kit = kits.load(kit_name)
    grid = kit.grid
    w = check_length("w", w, grid)
    l = check_length("l", l, grid)
    ring = check_length("ring", ring, grid)
    nf = check_count("nf", nf, 1, int(kit.rule(f"{kind}_maxNG")))

    finger = w / nf
    if nm(w) % nf or (nm(w) // nf) % (2 * nm(grid)):
        raise ValueError(f"w/nf = {finger:g} um is no multiple of 10 nm, which the kit's contact rows need")
    smallest = finger_minimum(kit, kind)
    if finger < smallest - 1e-9:
        raise ValueError(f"w/nf = {finger:g} um is under {smallest:g} um "
                         f"({kind}_minW and Cnt_a + 2 Cnt_c)")
    if finger > kit.rule(f"{kind}_maxW") + 1e-9:
        raise ValueError(f"w/nf = {finger:g} um is over {kind}_maxW = {kit.rule(f'{kind}_maxW'):g} um")
    if l < kit.rule(f"{kind}_minL") - 1e-9:
        raise ValueError(f"l = {l:g} um is under {kind}_minL = {kit.rule(f'{kind}_minL'):g} um")
    if l > kit.rule(f"{kind}_maxL") + 1e-9:
        raise ValueError(f"l = {l:g} um is over {kind}_maxL = {kit.rule(f'{kind}_maxL'):g} um")
    tie = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    if ring < tie - 1e-9:
        raise ValueError(f"ring = {ring:g} um is under {tie:g} um (Cnt_a + 2 Cnt_c)")

    cell = Cell(kit, name, {"kind": kind, "w": w, "l": l, "nf": nf, "ring": ring})
    _draw(cell, Rules(kit), kind, nm(finger), nm(l), nf, nm(ring))
    cell.add_device(Device("M1", MODELS[kind], ["D", "G", "S", "B"],
                           {"w": f"{w:g}u", "l": f"{l:g}u", "ng": nf}))
    return cell


def _draw(cell, rules, kind, finger, length, nf, ring):
    canvas = cell.canvas
    r = rules
    grid = r.grid

    # FINGERS
    pitch = length + 2 * r.cont_to_gate + r.cont
    activ = Box(0, 0, 2 * r.cont_in_activ + r.cont + nf * pitch, finger)
    canvas.box("Activ", activ)
    columns = [r.cont_in_activ + i * pitch for i in range(nf + 1)]
    centers = [left + r.cont // 2 for left in columns]
    sources, drains = centers[0::2], centers[1::2]
    gates = [r.cont_in_activ + r.cont + r.cont_to_gate + i * pitch for i in range(nf)]

    # S/D CONTACTS
    column_m1 = max(r.cont + 2 * r.m1_over_cont, r.via1 + 2 * r.m1_over_via1)
    column_m1 += (column_m1 - r.cont) % (2 * grid)
    via_count = max(1, (finger - 2 * r.cont_in_activ + r.via1_space) // (r.via1 + r.via1_space))
    via_span = via_count * r.via1 + (via_count - 1) * r.via1_space
    via_bottom = snap_down((finger - via_span) // 2, grid)
    via_top = via_bottom + via_span
    cont_rows = (finger - 2 * r.cont_in_activ + r.cont_space) // (r.cont + r.cont_space)
    cont_span = cont_rows * r.cont + (cont_rows - 1) * r.cont_space
    cont_bottom = snap_down((finger - cont_span) // 2, grid)
    m1_bottom = min(cont_bottom - r.m1_endcap, via_bottom - r.m1_endcap_via1)
    m1_top = max(cont_bottom + cont_span + r.m1_endcap, via_top + r.m1_endcap_via1)
    short = r.m1_area // column_m1 + grid - (m1_top - m1_bottom)
    if short > 0:
        grow = -(-short // (2 * grid)) * grid
        m1_bottom, m1_top = m1_bottom - grow, m1_top + grow
    for left in columns:
        canvas.cut_array("Cont", Box(left, 0, left + r.cont, finger), r.cont, r.cont_space, 0, r.cont_in_activ)

    # TOP GATE STRAP
    # one height on Metal1 for the poly contacts and for the via of the bottom strap's riser
    strap_m1 = max(r.cont + 2 * r.m1_endcap, r.via1 + 2 * r.m1_endcap_via1)
    strap_poly = r.cont + 2 * r.cont_in_poly
    cont_y = max(finger + r.poly_cont_to_activ, finger + r.poly_to_activ + r.cont_in_poly,
                 m1_top + r.m1_space + (strap_m1 - r.cont) // 2)
    top_poly = Box(activ.left, cont_y - r.cont_in_poly, activ.right, cont_y - r.cont_in_poly + strap_poly)
    top_metal = Box(activ.left, cont_y - (strap_m1 - r.cont) // 2, activ.right,
                    cont_y - (strap_m1 - r.cont) // 2 + strap_m1)
    canvas.box("GatPoly", top_poly)
    canvas.cut_array("Cont", Box(top_poly.left, cont_y, top_poly.right, cont_y + r.cont),
                     r.cont, r.cont_space, r.cont_in_poly, 0)
    poly_bottom = -r.poly_endcap
    lowest_other_m1 = m1_bottom

    # the sources take wider Metal1 than the drains, because their resistance sets the current
    pad_width = max(r.cont + 2 * r.m1_endcap, r.via1 + 2 * r.m1_endcap_via1)
    pad_height = -(-r.m1_area // pad_width)
    pad_height += -pad_height % (2 * grid)
    source_half = min(pitch - column_m1 // 2 - r.m1_wide_space, column_m1)
    if nf > BOTTOM_STRAP_FINGERS:
        source_half = min(source_half, pitch - pad_width // 2 - r.m1_space)
    source_half = snap_down(max(source_half, column_m1 // 2), grid)
    gate_bar = None

    # BOTTOM GATE STRAP
    # pads under the drain columns, joined on Metal2 and taken up the left side to the top strap,
    # so that the sources keep a via-free path on Metal1
    if nf > BOTTOM_STRAP_FINGERS:
        half_bar = r.via1 // 2 + r.m2_endcap_via1
        cont_top = min(-r.poly_cont_to_activ, -r.poly_to_activ - r.cont_in_poly,
                       m1_bottom - r.m1_space - (pad_height - r.cont) // 2,
                       via_bottom - r.m2_endcap_via1 - r.m2_space - half_bar + r.cont // 2)
        pad_y = cont_top - r.cont // 2
        bottom_poly = Box(activ.left, cont_top - r.cont - r.cont_in_poly, activ.right, cont_top + r.cont_in_poly)
        canvas.box("GatPoly", bottom_poly)
        poly_bottom = bottom_poly.top
        for cx in drains:
            canvas.box("Cont", Box(cx - r.cont // 2, cont_top - r.cont, cx + r.cont // 2, cont_top))
            canvas.box("Metal1", Box(cx - pad_width // 2, pad_y - pad_height // 2,
                                     cx + pad_width // 2, pad_y + pad_height // 2))
            canvas.box("Via1", Box(cx - r.via1 // 2, pad_y - r.via1 // 2, cx + r.via1 // 2, pad_y + r.via1 // 2))
        lowest_other_m1 = pad_y - pad_height // 2
        riser_width = max(r.m2_width, r.via1 + 2 * r.m2_over_via1)
        riser = Box(activ.left - r.m2_space - riser_width, 0, activ.left - r.m2_space, 0)
        riser_x = (riser.left + riser.right) // 2
        gate_bar = Box(riser.left, pad_y - half_bar, drains[-1] + half_bar, pad_y + half_bar)
        top_y = (top_metal.bottom + top_metal.top) // 2
        canvas.box("Metal2", gate_bar)
        canvas.box("Metal2", Box(riser.left, gate_bar.bottom, riser.right, top_y + half_bar))
        canvas.box("Via1", Box(riser_x - r.via1 // 2, top_y - r.via1 // 2, riser_x + r.via1 // 2, top_y + r.via1 // 2))
        top_metal = Box(riser_x - r.via1 // 2 - r.m1_endcap_via1, top_metal.bottom, top_metal.right, top_metal.top)
    canvas.box("Metal1", top_metal)
    for left in gates:
        canvas.box("GatPoly", Box(left, poly_bottom, left + length, top_poly.bottom))

    # SOURCE BAR ON METAL1 AND METAL2
    bar = max(r.m2_wide - grid, snap_down(int(activ.width * BAR_PER_ACTIV), grid))
    m1_bar_space = r.m1_wide_space if bar >= r.m1_wide else r.m1_space
    m2_bar_space = r.m2_wide_space if bar >= r.m2_wide else r.m2_space
    half = column_m1 // 2
    source_top = lowest_other_m1 - m1_bar_space
    source_m1 = Box(min(activ.left, sources[0] - source_half), source_top - bar,
                    max(activ.right, sources[-1] + source_half), source_top)
    canvas.box("Metal1", source_m1)
    for cx in sources:
        canvas.box("Metal1", Box(cx - source_half, source_m1.bottom, cx + source_half, m1_top))
    source_m2_top = source_top if gate_bar is None else min(source_top, gate_bar.bottom - m2_bar_space)
    source_bar = Box(source_m1.left, source_m1.bottom, source_m1.right, source_m2_top)
    canvas.box("Metal2", source_bar)
    margin = max(r.m1_endcap_via1, r.m2_endcap_via1)
    canvas.cut_array("Via1", source_bar, r.via1, r.via1_space, margin, crowded=r.via1_crowded)

    # DRAIN COLUMNS AND BAR ON METAL2
    stripe = max(r.m2_width, r.via1 + 2 * r.m2_over_via1, min(pitch - r.m2_space, r.m2_wide - grid))
    stripe -= (stripe - r.via1) % (2 * grid)
    high_edge = max(top_poly.top, top_metal.top, via_top + r.m2_endcap_via1 + m2_bar_space)
    drain_bar = Box(drains[0] - stripe // 2, high_edge, drains[-1] + stripe // 2, high_edge + bar)
    for cx in drains:
        canvas.box("Metal1", Box(cx - half, m1_bottom, cx + half, m1_top))
        canvas.cut_array("Via1", Box(cx - r.via1 // 2, via_bottom, cx + r.via1 // 2, via_top),
                         r.via1, r.via1_space, 0, 0)
        canvas.box("Metal2", Box(cx - stripe // 2, via_bottom - r.m2_endcap_via1, cx + stripe // 2, drain_bar.top))
    canvas.box("Metal2", drain_bar)

    # IMPLANT OF THE DEVICE
    if kind == "pmos":
        canvas.box("pSD", activ.grow(r.psd_over_activ, r.psd_over_pgate))

    # SUBSTRATE RING
    core = Box(*_bounds(canvas))
    margin = r.psd_over_activ + max(r.psd_to_nactiv, r.psd_to_ngate, r.psd_over_pgate)
    inner = core.grow(margin)
    outer = inner.grow(ring)
    sides = canvas.ring("Activ", outer, ring)
    canvas.ring("Metal1", outer, ring)
    _ring_contacts(canvas, r, outer, ring)
    if kind == "nmos":
        canvas.ring("pSD", outer.grow(r.psd_over_activ), ring + 2 * r.psd_over_activ)
    else:
        canvas.box("NWell", outer.grow(r.nwell_over_ntie))

    # PORTS
    cell.add_port("D", "Metal2", drain_bar)
    cell.add_port("G", "Metal1", top_metal)
    cell.add_port("S", "Metal2", source_bar)
    cell.add_port("B", "Metal1", sides[0])


def _ring_contacts(canvas, r, outer, ring):
    inner = outer.grow(-ring)
    # the side arrays stop short of the corners so that cuts of two sides keep their space
    clear = r.cont_space - r.cont_in_activ
    for side in (Box(outer.left, outer.bottom, outer.right, inner.bottom),
                 Box(outer.left, inner.top, outer.right, outer.top)):
        canvas.cut_array("Cont", side, r.cont, r.cont_space, r.cont_in_activ, crowded=r.cont_crowded)
    for side in (Box(outer.left, inner.bottom + clear, inner.left, inner.top - clear),
                 Box(inner.right, inner.bottom + clear, outer.right, inner.top - clear)):
        canvas.cut_array("Cont", side, r.cont, r.cont_space, r.cont_in_activ, crowded=r.cont_crowded)


def _bounds(canvas):
    box = canvas.bounds()
    return box.left, box.bottom, box.right, box.top
