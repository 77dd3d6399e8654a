from pathlib import Path

import klayout.db as db

from furb import kit as kits


class GeometryError(RuntimeError):
    pass


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"GDS unreadable: {path} ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GeometryError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, kit, name, purpose="drawing"):
    layer, datatype = kit.layer(name, purpose)
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def tie_ring(path, kind, kit_name="ihp-sg13g2"):
    """The substrate tie around a MOS cell's gates: (closed, message)."""
    kit = kits.load(kit_name)
    layout, top = read_top(path)
    activ = region(layout, top, kit, "Activ")
    poly = region(layout, top, kit, "GatPoly")
    psd = region(layout, top, kit, "pSD")
    nwell = region(layout, top, kit, "NWell")
    metal = region(layout, top, kit, "Metal1")
    gates = activ & poly
    if kind == "nmos":
        tie = (activ & psd) - nwell
    elif kind == "pmos":
        tie = (activ & nwell) - psd
    else:
        raise GeometryError(f"no tie ring is defined for kind {kind!r}")
    if gates.is_empty():
        raise GeometryError(f"{path} has no gate")
    for label, shapes in (("diffusion", tie), ("Metal1", metal & tie)):
        enclosed = db.Region()
        for polygon in shapes.each():
            if polygon.holes():
                enclosed += db.Region(db.Polygon(list(polygon.each_point_hull()))) - shapes
        if enclosed.is_empty() or not (gates - enclosed).is_empty():
            return False, f"the {label} of the tie does not close around every gate"
    return True, "closed around every gate"


# CONNECTIVITY
ALL_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
ALL_VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def _stack_netlist(path, layout, top, kit, bottom, metals):
    """The top cell's netlist from a bottom region up through Cont, the vias and metals, named by pin labels.

    bottom(l2n, layer) makes the bottom region; returns (l2n, circuit, layer, bottom region).
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name, purpose="drawing"):
        number, datatype = kit.layer(name, purpose)
        index = layout.find_layer(number, datatype)
        return layout.layer(number, datatype) if index is None else index

    base = bottom(l2n, layer)
    cuts = [l2n.make_polygon_layer(layer(name), name) for name in ["Cont"] + ALL_VIAS[:len(metals) - 1]]
    conductors = [l2n.make_polygon_layer(layer(name), name) for name in metals]
    labels = [l2n.make_text_layer(layer(name, "pin"), f"{name}_pin") for name in metals]
    for shapes in [base] + cuts + conductors:
        l2n.connect(shapes)
    for lower, cut, upper in zip([base] + conductors[:-1], cuts, conductors):
        l2n.connect(lower, cut)
        l2n.connect(cut, upper)
    for metal, text in zip(conductors, labels):
        l2n.connect(metal, text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise GeometryError(f"{path}: no circuit {top.name} after extraction")
    return l2n, circuit, layer, base


# CONNECTIVITY FROM DIFFUSION TO THE DRAIN LABELS
CONDUCTORS = ["Metal1", "Metal2", "Metal3", "Metal4"]


def drain_gates(path, drains, kit_name="ihp-sg13g2"):
    """Gate regions (GatPoly over Activ) of each drain net, found through the diffusion each gate borders.

    Returns ({drain: Region}, Region of dummy gates whose both sides are on no drain net, [faults seen]).
    A fault (a short, a gate between two drains, a drain with no gate) makes any proof fail.
    """
    kit = kits.load(kit_name)
    layout, top = read_top(path)

    def split_at_gates(l2n, layer):
        region = l2n.make_polygon_layer(layer("Activ"), "activ") - l2n.make_polygon_layer(layer("GatPoly"), "poly")
        l2n.register(region, "diffusion")
        return region

    l2n, circuit, layer, diffusion = _stack_netlist(path, layout, top, kit, split_at_gates, CONDUCTORS)

    # a net that carries two labels is a short, and its name joins theirs with commas
    named = {}
    for net in circuit.each_net():
        for label in (net.name or "").split(","):
            if label:
                named[label] = net
    pieces = {}
    shorts = []
    for drain in drains:
        net = named.get(drain)
        if net is None:
            raise GeometryError(f"{path}: no label {drain} on a metal, so its gates cannot be found")
        if "," in net.name:
            shorts.append(f"{drain} is shorted to {net.name}")
        pieces[drain] = l2n.shapes_of_net(net, diffusion, True)

    grid = nm_grid(kit)
    gates = (db.Region(top.begin_shapes_rec(layer("Activ"))) & db.Region(top.begin_shapes_rec(layer("GatPoly"))))
    found = {drain: db.Region() for drain in drains}
    dummies = db.Region()
    for polygon in gates.merged().each():
        gate = db.Region(polygon)
        touching = [drain for drain in drains if not (gate.sized(grid) & pieces[drain]).is_empty()]
        if len(touching) > 1:
            shorts.append(f"a gate at {polygon.bbox().center()} borders {' and '.join(touching)}")
        elif touching:
            found[touching[0]] += gate
        else:
            dummies += gate
    for drain, region in found.items():
        if region.is_empty():
            shorts.append(f"no gate borders the diffusion of {drain}")
    return found, dummies, shorts


def nm_grid(kit):
    return round(kit.grid * 1000)


def centroid(region):
    """Area-weighted centre of a region, in database units."""
    area = 0
    x = y = 0.0
    for polygon in region.merged().each():
        box_area = polygon.area()
        center = polygon.bbox().center()
        if polygon.num_points() != 4 or box_area != polygon.bbox().area():
            raise GeometryError(f"gate at {center} is not a rectangle")
        area += box_area
        x += center.x * box_area
        y += center.y * box_area
    if not area:
        raise GeometryError("no gate area")
    return x / area, y / area


def common_centroid(path, drains, kit_name="ihp-sg13g2"):
    """(holds, message): every device's gate centroid lies within one grid step of the array's."""
    gates, _, faults = drain_gates(path, drains, kit_name)
    if faults:
        return False, "; ".join(faults)
    step = nm_grid(kits.load(kit_name))
    everything = db.Region()
    for region in gates.values():
        everything += region
    center = centroid(everything)
    misses = []
    for drain, region in gates.items():
        x, y = centroid(region)
        dx, dy = x - center[0], y - center[1]
        if abs(dx) > step or abs(dy) > step:
            misses.append(f"{drain} gate centroid off the array centre by ({dx / 1000:.4f}, {dy / 1000:.4f}) um")
    if misses:
        return False, "; ".join(misses)
    return True, f"every centroid within {step} nm of the array centre"


def mirror_symmetric(path, first="DA", second="DB", kit_name="ihp-sg13g2"):
    """(holds, message): the first device's gates mirrored about the vertical axis equal the second's."""
    gates, _, faults = drain_gates(path, [first, second], kit_name)
    if faults:
        return False, "; ".join(faults)
    both = (gates[first] + gates[second]).bbox()
    twice_axis = both.left + both.right
    mirrored = gates[first].transformed(db.Trans(db.Trans.M90, twice_axis, 0))
    difference = (mirrored ^ gates[second]).merged()
    if difference.is_empty():
        return True, f"{first} mirrored about x = {twice_axis / 2000:.4f} um equals {second}"
    box = difference.bbox()
    return False, (f"{first} mirrored about x = {twice_axis / 2000:.4f} um differs from {second} "
                   f"by {difference.area() / 1e6:.4f} um2 around {box.center()}")


# SUBSTRATE AND WELL RINGS
def guard_closed(path, kind, kit_name="ihp-sg13g2"):
    """(closed, message): the ring's tie diffusion and its Metal1 each close around the cell's centre."""
    kit = kits.load(kit_name)
    layout, top = read_top(path)
    activ = region(layout, top, kit, "Activ")
    psd = region(layout, top, kit, "pSD")
    nwell = region(layout, top, kit, "NWell")
    metal = region(layout, top, kit, "Metal1")
    if kind == "p+":
        tie = (activ & psd) - nwell
    elif kind == "nwell":
        tie = (activ & nwell) - psd
    else:
        raise GeometryError(f"no guard ring is defined for kind {kind!r}")
    if tie.is_empty():
        return False, "no tie diffusion"
    centre = db.Region(db.Box(top.bbox().center(), top.bbox().center()).enlarged(1, 1))
    for label, shapes in (("diffusion", tie), ("Metal1", metal & tie)):
        enclosed = db.Region()
        for polygon in shapes.each():
            if polygon.holes():
                enclosed += db.Region(db.Polygon(list(polygon.each_point_hull()))) - shapes
        if not (centre - enclosed).is_empty():
            return False, f"the {label} of the ring does not close around the inner box"
    return True, "closed around the inner box"


# PORTS AND SHORTS


def ports_and_shorts(path, ports, kit_name="ihp-sg13g2"):
    """(holds, message): every port is labelled on metal and no two ports share a net.

    What lvs compares for a cell that holds no device, from diffusion through every metal and via.
    """
    kit = kits.load(kit_name)
    layout, top = read_top(path)
    # the extractor owns the circuit, so it must stay referenced while the nets are read
    l2n, circuit, _, _ = _stack_netlist(path, layout, top, kit,
                                        lambda l2n, layer: l2n.make_polygon_layer(layer("Activ"), "activ"),
                                        ALL_METALS)
    nets = {}
    for net in circuit.each_net():
        for label in (net.name or "").split(","):
            if label:
                nets.setdefault(label, net.name)
    problems = [f"no label {port} on a metal" for port in ports if port not in nets]
    shared = sorted({nets[port] for port in ports if port in nets and "," in nets[port]})
    problems += [f"ports {name} share one net" for name in shared]
    if problems:
        return False, "; ".join(problems)
    return True, f"every port ({', '.join(ports)}) on a net of its own"
