import klayout.db as db

from furb import kit as kits
from furb.models import inductor_pi as model

COIL_MODELS = ("inductor2", "inductor")


class CoilError(RuntimeError):
    pass


def measure(gds, kit=None):
    """Oxide and underpass capacitance in F of the one coil under IND in a layout, from its drawn metal.

    The coil metal's area over the substrate and the TopMetal1 crossings under TopMetal2 that hold no via,
    each with the kit stack's capacitance per area, as the pi model counts them.
    """
    kit = kit or kits.load()
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()
    if len(top) != 1:
        raise CoilError(f"{gds} has {len(top)} top cells")
    top = top[0]

    def region(name):
        index = layout.find_layer(*kit.layer(name))
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    marker = region("IND")
    if marker.count() != 1:
        raise CoilError(f"{gds} holds {marker.count()} IND markers; one coil a cell is measured")
    def area(shapes):
        return shapes.area() * layout.dbu ** 2 * 1e-12

    tm2, tm1 = region("TopMetal2") & marker, region("TopMetal1") & marker
    crossings = (tm1 & tm2).merged().not_interacting(region("TopVia2"))
    values = model.stack(kit)
    return {"cox": values["cox_tm2"] * area(tm2) + values["cox_tm1"] * area(tm1),
            "cs": values["cs_area"] * area(crossings)}


def add_capacitance(text, gds, kit=None):
    """The extracted netlist with the coil's Cox and Cs beside its device, and ox=0 on the device so that the
    model does not count them again; klayout-pex leaves the metal under IND out (NoRCX).

    The capacitance between the coil's own turns stays in the model under ox=0, because the extraction sees
    the coil as one net and can't give it.
    """
    lines, coils = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][:1] in ("X", "x") and any(word.lower() in COIL_MODELS for word in words):
            coils += 1
            if any(word.lower().startswith("ox=") for word in words):
                raise CoilError(f"the coil device already has ox: {line}")
            first, second, ground = words[1:4]
            found = measure(gds, kit)
            lines += [f"{line} ox=0",
                      f"Ccoil_a {first} {ground} {found['cox'] / 2:.6g}",
                      f"Ccoil_b {second} {ground} {found['cox'] / 2:.6g}"]
            if found["cs"] > 0:
                lines.append(f"Ccoil_s {first} {second} {found['cs']:.6g}")
            continue
        lines.append(line)
    if coils != 1:
        raise CoilError(f"the extracted netlist holds {coils} coils; one coil a cell is measured")
    return "\n".join(lines) + "\n"
