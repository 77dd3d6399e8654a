from furb.cell import Cell, Device
from furb.primitives.fingers import MODELS, FingerRow, Rules, check_device, draw_ring, load_kit
from furb.primitives.params import check_name, check_outline, check_unknown

# gate straps on both ends above this finger count
BOTTOM_STRAP_FINGERS = 8


def nmos(name, w, l, nf, ring=0.5, kit="ihp-sg13g2", **unknown):
    check_unknown(unknown, nmos)
    return _mos("nmos", name, w, l, nf, ring, kit)


def pmos(name, w, l, nf, ring=0.5, kit="ihp-sg13g2", **unknown):
    check_unknown(unknown, pmos)
    return _mos("pmos", name, w, l, nf, ring, kit)


def _mos(kind, name, w, l, nf, ring, kit_name):
    check_name(name)
    kit = load_kit(kit_name)
    w, l, nf, ring, finger = check_device(kit, kind, w, l, nf, ring)
    cell = Cell(kit, name, {"kind": kind, "w": w, "l": l, "nf": nf, "ring": ring})
    rules = Rules(kit)
    row = FingerRow(cell.canvas, rules, kind, round(finger * 1000), round(l * 1000), [("M1", nf)],
                    {"M1": "G"}, bottom_strap=nf > BOTTOM_STRAP_FINGERS)
    sides = draw_ring(cell.canvas, rules, kind, round(ring * 1000))
    cell.add_port("D", *row.drain_bars["M1"])
    cell.add_port("G", "Metal1", row.straps["G"][0])
    cell.add_port("S", "Metal2", row.source_bar)
    cell.add_port("B", "Metal1", sides[0])
    cell.add_device(Device("M1", MODELS[kind], ["D", "G", "S", "B"],
                           {"w": f"{w:g}u", "l": f"{l:g}u", "ng": nf}))
    return check_outline(cell)
