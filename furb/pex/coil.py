import klayout.db as db

from furb import kit as kits
from furb.models import inductor_pi as model

COIL_MODELS = ("inductor2", "inductor")


class CoilError(RuntimeError):
    pass


def one_cell(gds, error):
    """A layout read from gds and its one top cell; error is raised on any other count."""
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{gds} has {len(tops)} top cells, where a coil has one")
    return layout, tops[0]


def merged(layout, top, kit, name):
    """The merged shapes of one kit layer under top, empty where the layout lacks the layer."""
    index = layout.find_layer(*kit.layer(name))
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def measure(gds, s, kit=None, within=None):
    """Capacitance in F to the substrate and across the underpasses of the one coil under IND in a layout, or
    of the one whose IND marker meets within (a klayout.db.Box) in a block of several.

    The turns on TopMetal2, their gaps (s, in m) closed, give the band whose plate and edges the pi model counts,
    and the turns alone give the sum of lone lines; the lesser stands, as in the model. The TopMetal1 outside the
    band is the feeds. The TopMetal1 crossings under TopMetal2 that hold no via give Cs.
    """
    kit = kit or kits.load()
    layout, top = one_cell(gds, CoilError)

    def region(name):
        return merged(layout, top, kit, name)

    marker = region("IND")
    if within is not None:
        marker = marker.interacting(db.Region(within))
    if marker.count() != 1:
        raise CoilError(f"{gds} holds {marker.count()} IND markers; one coil a cell is measured")
    if not 0 < s < 1e-3:
        raise CoilError(f"the coil's spacing {s!r} m is no length")

    def area(shapes):
        return shapes.area() * layout.dbu ** 2 * 1e-12

    def perimeter(shapes):
        return shapes.edges().length() * layout.dbu * 1e-6

    tm2, tm1 = region("TopMetal2") & marker, region("TopMetal1") & marker
    if tm2.is_empty():
        raise CoilError(f"{gds} holds no TopMetal2 under IND")
    values = model.stack(kit)

    # the band: the turns and the underpasses beside them, gaps closed with 50 nm to spare for the PCell's
    # extra step between turns
    half = int(round((s * 1e6 / 2 + 0.05) / layout.dbu))
    winding = tm2 + (tm1 & tm2.sized(2 * half))
    band = _outline(winding.sized(half).sized(-half).merged())
    turns = min(values["plate_tm2"] * area(band) + values["edge_tm2"] * perimeter(band),
                values["plate_tm2"] * area(tm2) + values["edge_tm2"] * perimeter(tm2))

    # the feeds beyond it as a pair, apart or joined across their gap, without the edges that meet the band
    def feed_form(feeds):
        edges = feeds.edges().outside_part(band.sized(1))
        return values["plate_tm1"] * area(feeds) + values["edge_tm1"] * edges.length() * layout.dbu * 1e-6

    feeds = tm1 - band
    feed = min(feed_form(feeds), feed_form(feeds.sized(half).sized(-half).merged()))

    crossings = (tm1 & tm2).merged().not_interacting(region("TopVia2"))
    return {"cox": turns + feed, "cs": values["cs_area"] * area(crossings)}


def add_capacitance(text, gds, kit=None):
    """The extracted netlist with the coil's Cox and Cs beside its device, and ox=0 on the device so that the
    model does not count them again; klayout-pex leaves the metal under IND out (NoRCX). Cox goes half to each
    end with -Cox/6 across, as in the model.

    The capacitance between the coil's own turns stays in the model under ox=0, because the extraction sees
    the coil as one net and can't give it.
    """
    kit = kit or kits.load()
    markers = _markers(gds, kit)
    lines, coils, used = [], 0, set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][:1] in ("X", "x") and any(word.lower() in COIL_MODELS for word in words):
            coils += 1
            if any(word.lower().startswith("ox=") for word in words):
                raise CoilError(f"the coil device already has ox: {line}")
            first, second, ground = words[1:4]
            within = None
            if len(markers) > 1:
                within = _marker_of(words, markers, used)
            found = measure(gds, _spacing(words), kit, within)
            tag = str(coils) if len(markers) > 1 else ""
            lines.append(f"{line} ox=0")
            # an end on the ground itself (Ls's foot) takes no capacitor
            lines += [f"Ccoil_{end}{tag} {node} {ground} {found['cox'] / 2:.6g}"
                      for end, node in (("a", first), ("b", second)) if node != ground]
            lines.append(f"Ccoil_d{tag} {first} {second} {-found['cox'] / 6:.6g}")
            if found["cs"] > 0:
                lines.append(f"Ccoil_s{tag} {first} {second} {found['cs']:.6g}")
            continue
        lines.append(line)
    if coils != len(markers):
        raise CoilError(f"the extracted netlist holds {coils} coils where the layout holds {len(markers)} IND "
                        "markers; each coil is measured under its own")
    return "\n".join(lines) + "\n"


def _markers(gds, kit):
    """Each IND marker of a layout as (box, outer width of its TopMetal2 in m)."""
    layout, top = one_cell(gds, CoilError)
    tm2 = merged(layout, top, kit, "TopMetal2")
    found = []
    for polygon in merged(layout, top, kit, "IND").each():
        box = polygon.bbox()
        turns = tm2 & db.Region(polygon)
        found.append((box, turns.bbox().width() * layout.dbu * 1e-6))
    return found


def _value(words, key):
    for word in words:
        name, _, value = word.partition("=")
        if name.lower() == key:
            try:
                return float(value)
            except ValueError:
                raise CoilError(f"the coil's {key} is no number: {word}") from None
    raise CoilError(f"the coil device gives no {key}: {' '.join(words)}")


def _marker_of(words, markers, used):
    """The IND marker, not taken yet, whose winding is as wide as the device's outer diameter, as the pi model
    counts it: d + 2 n w + 2 (n - 1)(s + 10 nm), within 0.5 um."""
    w, s, d, turns = (_value(words, key) for key in ("w", "s", "d", "nr_r"))
    outer = d + 2 * turns * w + 2 * (turns - 1) * (s + 10e-9)
    for index, (box, width) in enumerate(markers):
        if index not in used and abs(width - outer) <= 0.5e-6:
            used.add(index)
            return box
    raise CoilError(f"no IND marker of the layout holds a winding {outer * 1e6:.2f} um wide for {' '.join(words)}")


def _outline(region):
    """Each polygon with its largest hole only: the coil's centre stays open, and the gaps where an underpass
    takes the turn's place are filled."""
    filled = db.Region()
    for polygon in region.each():
        holes = [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
        outline = db.Polygon(list(polygon.each_point_hull()))
        if holes:
            outline.insert_hole(max(holes, key=lambda points: db.SimplePolygon(points).area()))
        filled.insert(outline)
    return filled.merged()


def _spacing(words):
    """The s= of a coil's device line, in m."""
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == "s":
            try:
                return float(value)
            except ValueError:
                raise CoilError(f"the coil's s is no number: {word}") from None
    raise CoilError(f"the coil device gives no s: {' '.join(words)}")
