from furb import kit as kits
from furb.draw import Box, nm, snap_down
from furb.primitives.params import RING_MOST, check_choice, check_count, check_length

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# S/D bar width per um of diffusion width; the bars carry the whole drain current to the pin
BAR_PER_ACTIV = 0.5


class Rules:
    """The rule values the finger rows are drawn with, in nm, each read from the kit."""

    def __init__(self, kit):
        r = lambda key: nm(kit.rule(key))
        self.grid = nm(kit.grid)
        self.cont = r("Cnt_a")
        self.cont_space = r("Cnt_b")
        self.cont_crowded = (int(kit.rule("Cnt_b1_nr")), r("Cnt_b1"))
        self.cont_in_activ = r("Cnt_c")
        self.cont_in_poly = r("Cnt_d")
        self.poly_cont_to_activ = r("Cnt_e")
        self.cont_to_gate = r("Cnt_f")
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
        self.via1_crowded = (int(kit.rule("V1_b1_nr")), r("V1_b1"))
        self.m1_over_via1 = r("V1_c")
        self.m1_endcap_via1 = r("V1_c1")
        # Metal2 to Metal5 and Via2 to Via4 share their rules
        self.mn_width = r("Mn_a")
        self.mn_space = r("Mn_b")
        self.mn_area = round(kit.rule("Mn_d") * 1e6)
        self.mn_over_via_below = r("Mn_c")
        self.mn_endcap_via_below = r("Mn_c1")
        self.mn_wide = r("Mn_e_w")
        self.mn_wide_space = r("Mn_e")
        # lines at least this wide keep a wider space over a long run (M1.f, Mn.f); the source bar stays under it
        self.widest_line = min(r("M1_f_w"), r("Mn_f_w"))
        self.vian = r("Vn_a")
        self.vian_space = r("Vn_b")
        self.mn_over_via_above = r("Vn_c")
        self.mn_endcap_via_above = r("Vn_c1")
        self.psd_over_activ = r("pSD_c")
        self.psd_to_nactiv = r("pSD_d")
        self.psd_over_pgate = r("pSD_i")
        self.psd_to_ngate = r("pSD_j")
        self.nwell_over_ntie = r("NW_e")


def finger_minimum(kit, kind):
    """The narrowest finger that takes a contact row, and the kit's own minimum."""
    contact_fit = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    return max(kit.rule(f"{kind}_minW"), contact_fit)


def check_device(kit, kind, w, l, nf, ring):
    """Checks a device of nf fingers of w/nf; returns w, l, nf, ring and the finger width in um."""
    check_choice("kind", kind, MODELS)
    grid = kit.grid
    most_fingers = int(kit.rule(f"{kind}_maxNG"))
    w = check_length("w", w, grid, most_fingers * kit.rule(f"{kind}_maxW"), f"{kind}_maxNG x {kind}_maxW")
    l = check_length("l", l, grid, kit.rule(f"{kind}_maxL"), f"{kind}_maxL")
    ring = check_length("ring", ring, grid, RING_MOST)
    nf = check_count("nf", nf, 1, most_fingers)
    finger = w / nf
    # the bounds go before the 10 nm multiple, so a finger far too narrow is blamed on its width
    smallest = finger_minimum(kit, kind)
    if finger < smallest - 1e-9:
        raise ValueError(f"w/nf = {finger:g} um is under {smallest:g} um "
                         f"({kind}_minW and Cnt_a + 2 Cnt_c)")
    if finger > kit.rule(f"{kind}_maxW") + 1e-9:
        raise ValueError(f"w/nf = {finger:g} um is over {kind}_maxW = {kit.rule(f'{kind}_maxW'):g} um")
    if nm(w) % nf or (nm(w) // nf) % (2 * nm(grid)):
        raise ValueError(f"w/nf = {finger:g} um is no multiple of 10 nm, which the kit's contact rows need")
    if l < kit.rule(f"{kind}_minL") - 1e-9:
        raise ValueError(f"l = {l:g} um is under {kind}_minL = {kit.rule(f'{kind}_minL'):g} um")
    tie = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    if ring < tie - 1e-9:
        raise ValueError(f"ring = {ring:g} um is under {tie:g} um (Cnt_a + 2 Cnt_c)")
    return w, l, nf, ring, finger


def load_kit(name):
    return kits.load(name)


class FingerRow:
    """One row of fingers on a shared diffusion, drawn onto a canvas.

    slots is a list of (device, fingers), with None for a dummy; gate_nets maps each device to its gate
    net. Slots begin and end on a source column, so every slot but a lone one has an even finger count.
    Dummies sit at the row ends with gate and drains tied to the source. drains is "merged" (one Metal2
    bar per device over its own columns) or "stacked" (one Metal3 bar per device, in the order given).
    """

    def __init__(self, canvas, rules, kind, finger, length, slots, gate_nets, drains="merged",
                 bottom_strap=False, devices=None, bar_per_activ=BAR_PER_ACTIV):
        self.canvas, self.r, self.kind = canvas, rules, kind
        self.bar_per_activ = bar_per_activ
        self.finger, self.length = finger, length
        self.slots, self.gate_nets = slots, gate_nets
        self.devices = devices or sorted({device for device, _ in slots if device is not None})
        if len(slots) > 1 and any(count % 2 for _, count in slots):
            raise ValueError("every slot of a shared row needs an even finger count")
        dummies = [index for index, (device, _) in enumerate(slots) if device is None]
        if any(0 < index < len(slots) - 1 for index in dummies):
            raise ValueError("dummies stand only at the row ends")
        self._layout()
        self._contacts()
        self._gates(bottom_strap)
        self._sources()
        if drains == "merged":
            self._merged_drains()
        elif drains == "stacked":
            self._stacked_drains()
        else:
            raise ValueError(f"no drain style {drains!r}")
        if kind == "pmos":
            canvas.box("pSD", self.activ.grow(rules.psd_over_activ, rules.psd_over_pgate))

    # COLUMNS AND FINGERS
    def _layout(self):
        r = self.r
        self.pitch = self.length + 2 * r.cont_to_gate + r.cont
        self.owners = [device for device, count in self.slots for _ in range(count)]
        fingers = len(self.owners)
        self.activ = Box(0, 0, 2 * r.cont_in_activ + r.cont + fingers * self.pitch, self.finger)
        self.canvas.box("Activ", self.activ)
        self.columns = [r.cont_in_activ + index * self.pitch for index in range(fingers + 1)]
        self.centers = [left + r.cont // 2 for left in self.columns]
        self.gate_lefts = [r.cont_in_activ + r.cont + r.cont_to_gate + index * self.pitch
                           for index in range(fingers)]
        self.column_owner = [None] * (fingers + 1)
        start = 0
        for device, count in self.slots:
            for local in range(count + 1):
                if local % 2 and device is not None:
                    self.column_owner[start + local] = device
            start += count
        self.drain_columns = {device: [self.centers[index] for index, owner in enumerate(self.column_owner)
                                       if owner == device] for device in self.devices}
        self.source_columns = [index for index, owner in enumerate(self.column_owner) if owner is None]
        # drain columns of dummies are tied to the source but carry no current, so they stay narrow
        self.tied_columns = set()
        start = 0
        for device, count in self.slots:
            if device is None:
                self.tied_columns.update(start + local for local in range(1, count, 2))
            start += count

    def _contacts(self):
        r, grid, finger = self.r, self.r.grid, self.finger
        self.column_m1 = max(r.cont + 2 * r.m1_over_cont, r.via1 + 2 * r.m1_over_via1)
        self.column_m1 += (self.column_m1 - r.cont) % (2 * grid)
        via_count = max(1, (finger - 2 * r.cont_in_activ + r.via1_space) // (r.via1 + r.via1_space))
        via_span = via_count * r.via1 + (via_count - 1) * r.via1_space
        self.via_bottom = snap_down((finger - via_span) // 2, grid)
        self.via_top = self.via_bottom + via_span
        rows = (finger - 2 * r.cont_in_activ + r.cont_space) // (r.cont + r.cont_space)
        span = rows * r.cont + (rows - 1) * r.cont_space
        bottom = snap_down((finger - span) // 2, grid)
        self.m1_bottom = min(bottom - r.m1_endcap, self.via_bottom - r.m1_endcap_via1)
        self.m1_top = max(bottom + span + r.m1_endcap, self.via_top + r.m1_endcap_via1)
        short = r.m1_area // self.column_m1 + grid - (self.m1_top - self.m1_bottom)
        if short > 0:
            grow = -(-short // (2 * grid)) * grid
            self.m1_bottom, self.m1_top = self.m1_bottom - grow, self.m1_top + grow
        for left in self.columns:
            self.canvas.cut_array("Cont", Box(left, 0, left + r.cont, finger), r.cont, r.cont_space,
                                  0, r.cont_in_activ)
        # the sources take wider Metal1 than the drains, because their resistance sets the current
        self.pad_width = max(r.cont + 2 * r.m1_endcap, r.via1 + 2 * r.m1_endcap_via1)
        self.pad_height = -(-r.m1_area // self.pad_width)
        self.pad_height += -self.pad_height % (2 * grid)
        self.source_half = min(self.pitch - self.column_m1 // 2 - r.m1_wide_space, self.column_m1)

    # GATE STRAPS
    def _gates(self, bottom_strap):
        r, canvas, grid = self.r, self.canvas, self.r.grid
        self.strap_m1 = max(r.cont + 2 * r.m1_endcap, r.via1 + 2 * r.m1_endcap_via1)
        strap_poly = r.cont + 2 * r.cont_in_poly
        cont_y = max(self.finger + r.poly_cont_to_activ, self.finger + r.poly_to_activ + r.cont_in_poly,
                     self.m1_top + r.m1_space + (self.strap_m1 - r.cont) // 2)
        poly_low = cont_y - r.cont_in_poly
        metal_low = cont_y - (self.strap_m1 - r.cont) // 2
        gap = max(r.poly_space, r.m1_space)
        reach = snap_down((self.pitch - self.length - gap) // 2, grid)
        self.straps = {}
        self.strap_tops = []
        self.dummy_joins = {}
        runs = []
        for index, owner in enumerate(self.owners):
            net = self.gate_nets[owner] if owner is not None else None
            if runs and runs[-1][0] == net:
                runs[-1][2] = index
            else:
                runs.append([net, index, index])
        last = len(self.owners) - 1
        for net, first, final in runs:
            left = self.activ.left if first == 0 else self.gate_lefts[first] - reach
            right = self.activ.right if final == last else self.gate_lefts[final] + self.length + reach
            poly = Box(left, poly_low, right, poly_low + strap_poly)
            metal = Box(left, metal_low, right, metal_low + self.strap_m1)
            canvas.box("GatPoly", poly)
            canvas.cut_array("Cont", Box(left, cont_y, right, cont_y + r.cont), r.cont, r.cont_space,
                             r.cont_in_poly, 0)
            self.strap_tops.append(max(poly.top, metal.top))
            if net is None:
                column = 0 if first == 0 else last + 1
                self.dummy_joins[column] = metal.top
                canvas.box("Metal1", metal)
            else:
                self.straps.setdefault(net, []).append(metal)
        self.top_poly_bottom = poly_low
        self.strap_top = max(self.strap_tops)
        self.poly_bottom = -r.poly_endcap
        self.lowest_other_m1 = self.m1_bottom
        self.gate_bar = None
        if bottom_strap:
            self._bottom_strap()
        for net, metals in self.straps.items():
            for metal in metals:
                canvas.box("Metal1", metal)
        for left in self.gate_lefts:
            canvas.box("GatPoly", Box(left, self.poly_bottom, left + self.length, self.top_poly_bottom))

    def _bottom_strap(self):
        # pads under the drain columns, joined on Metal2 and taken up the left side to the top strap,
        # so that the sources keep a via-free path on Metal1
        r, canvas = self.r, self.canvas
        if len(self.straps) != 1 or len(self.devices) != 1 or self.dummy_joins:
            raise ValueError("a bottom gate strap needs one device with one gate and no dummies")
        (net, metals), = self.straps.items()
        top_metal = metals[0]
        drains = self.drain_columns[self.devices[0]]
        self.source_half = min(self.source_half, self.pitch - self.pad_width // 2 - r.m1_space)
        half_bar = r.via1 // 2 + r.mn_endcap_via_below
        cont_top = min(-r.poly_cont_to_activ, -r.poly_to_activ - r.cont_in_poly,
                       self.m1_bottom - r.m1_space - (self.pad_height - r.cont) // 2,
                       self.via_bottom - r.mn_endcap_via_below - r.mn_space - half_bar + r.cont // 2)
        pad_y = cont_top - r.cont // 2
        bottom_poly = Box(self.activ.left, cont_top - r.cont - r.cont_in_poly, self.activ.right,
                          cont_top + r.cont_in_poly)
        canvas.box("GatPoly", bottom_poly)
        self.poly_bottom = bottom_poly.top
        for cx in drains:
            canvas.box("Cont", Box(cx - r.cont // 2, cont_top - r.cont, cx + r.cont // 2, cont_top))
            canvas.box("Metal1", Box(cx - self.pad_width // 2, pad_y - self.pad_height // 2,
                                     cx + self.pad_width // 2, pad_y + self.pad_height // 2))
            canvas.box("Via1", Box(cx - r.via1 // 2, pad_y - r.via1 // 2, cx + r.via1 // 2, pad_y + r.via1 // 2))
        self.lowest_other_m1 = pad_y - self.pad_height // 2
        riser_width = max(r.mn_width, r.via1 + 2 * r.mn_over_via_below)
        riser = Box(self.activ.left - r.mn_space - riser_width, 0, self.activ.left - r.mn_space, 0)
        riser_x = (riser.left + riser.right) // 2
        self.gate_bar = Box(riser.left, pad_y - half_bar, drains[-1] + half_bar, pad_y + half_bar)
        top_y = (top_metal.bottom + top_metal.top) // 2
        canvas.box("Metal2", self.gate_bar)
        canvas.box("Metal2", Box(riser.left, self.gate_bar.bottom, riser.right, top_y + half_bar))
        canvas.box("Via1", Box(riser_x - r.via1 // 2, top_y - r.via1 // 2, riser_x + r.via1 // 2, top_y + r.via1 // 2))
        metals[0] = Box(riser_x - r.via1 // 2 - r.m1_endcap_via1, top_metal.bottom, top_metal.right, top_metal.top)

    # SOURCE BAR ON METAL1 AND METAL2
    def _sources(self):
        r, canvas, grid = self.r, self.canvas, self.r.grid
        self.source_half = snap_down(max(self.source_half, self.column_m1 // 2), grid)
        self.bar = max(r.mn_wide - grid, snap_down(int(self.activ.width * self.bar_per_activ), grid))
        self.bar = min(self.bar, r.widest_line - grid)
        m1_bar_space = r.m1_wide_space if self.bar >= r.m1_wide else r.m1_space
        self.bar_space = r.mn_wide_space if self.bar >= r.mn_wide else r.mn_space
        top = self.lowest_other_m1 - m1_bar_space
        first, final = self.centers[self.source_columns[0]], self.centers[self.source_columns[-1]]
        source_m1 = Box(min(self.activ.left, first - self.source_half), top - self.bar,
                        max(self.activ.right, final + self.source_half), top)
        canvas.box("Metal1", source_m1)
        for index in self.source_columns:
            cx = self.centers[index]
            half = self.column_m1 // 2 if index in self.tied_columns else self.source_half
            canvas.box("Metal1", Box(cx - half, source_m1.bottom, cx + half, self.dummy_joins.get(index, self.m1_top)))
        m2_top = top if self.gate_bar is None else min(top, self.gate_bar.bottom - self.bar_space)
        self.source_bar = Box(source_m1.left, source_m1.bottom, source_m1.right, m2_top)
        canvas.box("Metal2", self.source_bar)
        margin = max(r.m1_endcap_via1, r.mn_endcap_via_below)
        canvas.cut_array("Via1", self.source_bar, r.via1, r.via1_space, margin, crowded=r.via1_crowded)

    # DRAINS
    def _drain_columns(self, stripe_top):
        r, canvas = self.r, self.canvas
        half = self.column_m1 // 2
        for device in self.devices:
            for cx in self.drain_columns[device]:
                canvas.box("Metal1", Box(cx - half, self.m1_bottom, cx + half, self.m1_top))
                canvas.cut_array("Via1", Box(cx - r.via1 // 2, self.via_bottom, cx + r.via1 // 2, self.via_top),
                                 r.via1, r.via1_space, 0, 0)
                canvas.box("Metal2", Box(cx - self.stripe // 2, self.via_bottom - r.mn_endcap_via_below,
                                         cx + self.stripe // 2, stripe_top(device)))

    def _stripe_width(self):
        r, grid = self.r, self.r.grid
        stripe = max(r.mn_width, r.via1 + 2 * r.mn_over_via_below,
                     min(self.pitch - r.mn_space, r.mn_wide - grid))
        return stripe - (stripe - r.via1) % (2 * grid)

    def _merged_drains(self):
        r = self.r
        self.stripe = self._stripe_width()
        high = max(self.strap_top, self.via_top + r.mn_endcap_via_below + self.bar_space)
        self.drain_bars = {}
        for device in self.devices:
            centers = self.drain_columns[device]
            self.drain_bars[device] = ("Metal2", Box(centers[0] - self.stripe // 2, high,
                                                     centers[-1] + self.stripe // 2, high + self.bar))
        self._drain_columns(lambda device: self.drain_bars[device][1].top)
        for _, bar in self.drain_bars.values():
            self.canvas.box("Metal2", bar)
        self.top = max(bar.top for _, bar in self.drain_bars.values())

    def _stacked_drains(self):
        r, canvas, grid = self.r, self.canvas, self.r.grid
        self.stripe = self._stripe_width()
        height = max(r.mn_width, r.vian + 2 * r.mn_endcap_via_below)
        self.zone_bottom = max(self.strap_top, self.via_top + r.mn_endcap_via_below + r.mn_space) \
            + r.mn_space + self.pad_overhang()
        self.drain_bars = {}
        via_tops = {}
        for order, device in enumerate(self.devices):
            bottom = self.zone_bottom + order * (height + r.mn_space)
            centers = self.drain_columns[device]
            reach = r.vian // 2 + r.mn_endcap_via_below
            left, right = centers[0] - reach, centers[-1] + reach
            short = -(-r.mn_area // height) - (right - left)
            if short > 0:
                grow = -(-short // (2 * grid)) * grid
                left, right = left - grow, right + grow
            bar = Box(left, bottom, right, bottom + height)
            self.drain_bars[device] = ("Metal3", bar)
            middle = bottom + height // 2
            via_tops[device] = middle + r.vian // 2
            for cx in centers:
                canvas.box("Via2", Box(cx - r.vian // 2, middle - r.vian // 2, cx + r.vian // 2, middle + r.vian // 2))
        self._drain_columns(lambda device: via_tops[device] + r.mn_endcap_via_above)
        for _, bar in self.drain_bars.values():
            canvas.box("Metal3", bar)
        self.top = max(bar.top for _, bar in self.drain_bars.values())

    def pad_overhang(self):
        """How far a Metal2 or Metal3 landing pad on the gate strap reaches past the strap."""
        return (self.landing()[1] - self.strap_m1) // 2

    def landing(self):
        r, grid = self.r, self.r.grid
        width = max(r.vian, r.via1) + 2 * max(r.mn_over_via_below, r.mn_over_via_above)
        width += width % (2 * grid)
        height = max(-(-r.mn_area // width), self.strap_m1)
        height += height % (2 * grid)
        return width, height


def ring_outline(canvas, r, ring, clearance=0):
    """The outer edge of the substrate tie that draw_ring will place around everything drawn so far.

    The tie's pSD keeps the larger of clearance and the MOS implant spacings from what is drawn.
    """
    bounds = canvas.bounds()
    core = Box(bounds.left, bounds.bottom, bounds.right, bounds.top)
    margin = r.psd_over_activ + max(r.psd_to_nactiv, r.psd_to_ngate, r.psd_over_pgate, clearance)
    return core.grow(margin + ring)


def draw_ring(canvas, r, kind, ring, outer=None, well="box"):
    """A closed substrate tie around everything drawn so far, or with the outline given; returns its sides.

    For pmos the NWell covers the whole ring and what it holds, or with well="annulus" the ring alone.
    """
    outer = outer or ring_outline(canvas, r, ring)
    sides = canvas.ring("Activ", outer, ring)
    canvas.ring("Metal1", outer, ring)
    inner = outer.grow(-ring)
    # the side arrays stop short of the corners so that cuts of two sides keep their space
    clear = r.cont_space - r.cont_in_activ
    for side in (Box(outer.left, outer.bottom, outer.right, inner.bottom),
                 Box(outer.left, inner.top, outer.right, outer.top),
                 Box(outer.left, inner.bottom + clear, inner.left, inner.top - clear),
                 Box(inner.right, inner.bottom + clear, outer.right, inner.top - clear)):
        canvas.cut_array("Cont", side, r.cont, r.cont_space, r.cont_in_activ, crowded=r.cont_crowded)
    if kind == "nmos":
        canvas.ring("pSD", outer.grow(r.psd_over_activ), ring + 2 * r.psd_over_activ)
    elif well == "annulus":
        canvas.ring("NWell", outer.grow(r.nwell_over_ntie), ring + 2 * r.nwell_over_ntie)
    else:
        canvas.box("NWell", outer.grow(r.nwell_over_ntie))
    return sides
