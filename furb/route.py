"""Wires of a block: via stacks onto the ports of its placed cells, and a grid router on two metals.

Every rule value is read from the kit. A terminal is reached by a stack of vias that rises from its port to the
router's lower metal at a point where each pad clears every other shape by the wide-line spacing; a stub joins
that point to the nearest grid node. The router then joins the terminals of a net, one at a time, by an A*
search over the nodes that no shape of another net comes near. What it cannot join it lists; the caller fails.
"""
import heapq
import math

import klayout.db as db
import numpy as np

from furb.draw import Box, nm

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# the via above each metal: layer, size, space, enclosure below (side, end), enclosure above (side, end)
VIAS = [
    ("Via1", "V1_a", "V1_b", ("V1_c", "V1_c1"), ("Mn_c", "Mn_c1")),
    ("Via2", "Vn_a", "Vn_b", ("Vn_c", "Vn_c1"), ("Mn_c", "Mn_c1")),
    ("Via3", "Vn_a", "Vn_b", ("Vn_c", "Vn_c1"), ("Mn_c", "Mn_c1")),
    ("Via4", "Vn_a", "Vn_b", ("Vn_c", "Vn_c1"), ("Mn_c", "Mn_c1")),
    ("TopVia1", "TV1_a", "TV1_b", ("TV1_c", "TV1_c"), ("TV1_d", "TV1_d")),
    ("TopVia2", "TV2_a", "TV2_b", ("TV2_c", "TV2_c"), ("TV2_d", "TV2_d")),
]
# least width, spacing beside a wide line, and least area (None where the kit states none) of each metal
METAL_RULES = {
    "Metal1": ("M1_a", "M1_e", "M1_d"),
    "TopMetal1": ("TM1_a", "TM1_b", None),
    "TopMetal2": ("TM2_a", "TM2_b", None),
}
for _name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    METAL_RULES[_name] = ("Mn_a", "Mn_e", "Mn_d")


class RouteError(RuntimeError):
    pass


def _up(value, step):
    return -(-value // step) * step


class Rules:
    """The metals' and vias' rule values in nm (areas in nm2), each read from the kit."""

    def __init__(self, kit):
        self.grid = nm(kit.grid)
        self.width, self.space, self.area = {}, {}, {}
        for metal, (width, space, area) in METAL_RULES.items():
            self.width[metal] = nm(kit.rule(width))
            self.space[metal] = nm(kit.rule(space))
            self.area[metal] = round(kit.rule(area) * 1e6) if area else 0
        self.vias = []
        for layer, size, space, below, above in VIAS:
            self.vias.append({"layer": layer, "size": nm(kit.rule(size)), "space": nm(kit.rule(space)),
                              "below": tuple(nm(kit.rule(key)) for key in below),
                              "above": tuple(nm(kit.rule(key)) for key in above)})

    def array(self, step, count):
        """Side of a count x count array of the via above METALS[step]."""
        via = self.vias[step]
        return count * via["size"] + (count - 1) * via["space"]

    def pad(self, metal, steps, count):
        """Half side of a square pad on metal that encloses the via arrays of steps on every side by their end
        enclosure and meets the metal's least width and area."""
        side = self.width[metal]
        for step, where in steps:
            side = max(side, self.array(step, count) + 2 * self.vias[step][where][1])
        if self.area[metal]:
            side = max(side, math.isqrt(self.area[metal] - 1) + 1)
        return _up(side, 2 * self.grid) // 2


class Stack:
    """Vias and pads from one metal to another at a point; shapes is a list of (layer, Box)."""

    def __init__(self, rules, point, low, high, count, skip=()):
        self.point, self.low, self.high, self.count = point, low, high, count
        self.shapes = []
        x, y = point
        a, b = METALS.index(low), METALS.index(high)
        for step in range(a, b):
            half = rules.array(step, count) // 2
            via = rules.vias[step]
            pitch = via["size"] + via["space"]
            for i in range(count):
                for j in range(count):
                    left = x - half + i * pitch
                    bottom = y - half + j * pitch
                    self.shapes.append((via["layer"], Box(left, bottom, left + via["size"], bottom + via["size"])))
        for index in range(a, b + 1):
            metal = METALS[index]
            if metal in skip:
                continue
            steps = ([(index - 1, "above")] if index > a else []) + ([(index, "below")] if index < b else [])
            half = rules.pad(metal, steps, count)
            self.shapes.append((metal, Box(x - half, y - half, x + half, y + half)))


def fits(rules, port_box, step, where, count, point):
    """True when the port's box holds the via array above or below it at point with its enclosure, the end
    enclosure on one axis and the side enclosure on the other."""
    half = rules.array(step, count) // 2
    side, end = rules.vias[step][where]
    x, y = point
    for ex, ey in ((end, side), (side, end)):
        inner = Box(x - half - ex, y - half - ey, x + half + ex, y + half + ey)
        if (port_box.left <= inner.left and port_box.bottom <= inner.bottom and port_box.right >= inner.right
                and port_box.top >= inner.top):
            return True
    return False


def region(boxes):
    result = db.Region()
    for box in boxes:
        result.insert(box.to_db())
    return result


class Grid:
    """Nodes at a pitch over an area, on two metals, each node free, taken by a net or blocked."""

    FREE, BLOCKED = 0, -1

    def __init__(self, rules, area, pitch, layers, widths, default_width):
        self.rules, self.area, self.pitch = rules, area, pitch
        self.layers = layers                  # [(metal, "h" or "v"), (metal, "h" or "v")]
        self.metals = [metal for metal, _ in layers]
        self.x0 = _up(area.left, pitch)
        self.y0 = _up(area.bottom, pitch)
        self.nx = (area.right - self.x0) // pitch + 1
        self.ny = (area.top - self.y0) // pitch + 1
        self.owner = np.zeros((2, self.nx, self.ny), dtype=np.int32)
        self.widths, self.default_width = widths, default_width
        # a mark keeps room for the widest wire of the grid beside it
        self.widest = max([default_width, *widths.values()])
        self.ids = {}

    def net_id(self, net):
        return self.ids.setdefault(net, len(self.ids) + 1)

    def width(self, net, metal):
        width = self.widths.get(net, self.default_width)
        return max(width, self.rules.width[metal])

    def node(self, i, j):
        return (self.x0 + i * self.pitch, self.y0 + j * self.pitch)

    def nearest(self, point):
        i = round((point[0] - self.x0) / self.pitch)
        j = round((point[1] - self.y0) / self.pitch)
        return min(max(i, 0), self.nx - 1), min(max(j, 0), self.ny - 1)

    def span(self, box, clearance):
        """Index ranges of the nodes that lie inside box grown by clearance (on its edge is outside)."""
        grown = box.grow(clearance - 1)
        i0 = max(0, math.ceil((grown.left - self.x0) / self.pitch))
        i1 = min(self.nx - 1, math.floor((grown.right - self.x0) / self.pitch))
        j0 = max(0, math.ceil((grown.bottom - self.y0) / self.pitch))
        j1 = min(self.ny - 1, math.floor((grown.top - self.y0) / self.pitch))
        return i0, i1, j0, j1

    def mark(self, layer, box, net=None):
        """Nodes near box on layer: blocked for every net (net None) or kept for net."""
        if layer not in self.metals:
            return
        k = self.metals.index(layer)
        i0, i1, j0, j1 = self.span(box, self.rules.space[layer] + self.widest // 2)
        if i0 > i1 or j0 > j1:
            return
        view = self.owner[k, i0:i1 + 1, j0:j1 + 1]
        if net is None:
            view[...] = self.BLOCKED
            return
        own = self.net_id(net)
        view[(view != self.FREE) & (view != own)] = self.BLOCKED
        view[view == self.FREE] = own

    def claim(self, node, net):
        """A terminal's node stays its net's, whatever marks came near it; the stack at it was checked
        against every other net's shapes."""
        k, i, j = node
        self.owner[k, i, j] = self.net_id(net)

    def usable(self, k, i, j, own):
        value = self.owner[k, i, j]
        return value == self.FREE or value == own

    def search(self, net, sources, targets, limit):
        """Least-cost path from any source node to any target node, as a list of (k, i, j), or None."""
        own = self.net_id(net)
        targets = set(targets)
        tx = [t[1] for t in targets]
        ty = [t[2] for t in targets]
        box = (min(tx), max(tx), min(ty), max(ty))

        def guess(i, j):
            dx = box[0] - i if i < box[0] else (i - box[1] if i > box[1] else 0)
            dy = box[2] - j if j < box[2] else (j - box[3] if j > box[3] else 0)
            return dx + dy

        best = {}
        heap = []
        for node in sources:
            best[node] = 0
            heapq.heappush(heap, (guess(node[1], node[2]), 0, node, None))
        came = {}
        expanded = 0
        while heap:
            _, cost, node, parent = heapq.heappop(heap)
            if node in came:
                continue
            came[node] = parent
            if node in targets:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            expanded += 1
            if expanded > limit:
                return None
            k, i, j = node
            along = self.layers[k][1]
            steps = [(k, i + 1, j, 1 if along == "h" else 4), (k, i - 1, j, 1 if along == "h" else 4),
                     (k, i, j + 1, 1 if along == "v" else 4), (k, i, j - 1, 1 if along == "v" else 4),
                     (1 - k, i, j, 6)]
            for k2, i2, j2, step in steps:
                if not (0 <= i2 < self.nx and 0 <= j2 < self.ny):
                    continue
                if not self.usable(k2, i2, j2, own):
                    continue
                if k2 != k and not self.usable(k, i, j, own):
                    continue
                nxt = (k2, i2, j2)
                total = cost + step
                if nxt in came or best.get(nxt, 1 << 60) <= total:
                    continue
                best[nxt] = total
                heapq.heappush(heap, (total + guess(i2, j2), total, nxt, node))
        return None


class Router:
    """Joins the terminals of nets on a grid of two metals; each wire and via goes to the block as a record."""

    def __init__(self, rules, grid, block, shapes, limit=2000000):
        self.rules, self.grid, self.block, self.shapes, self.limit = rules, grid, block, shapes, limit
        self.unrouted = []

    def route_net(self, net, terminals):
        """terminals: list of (name, (k, i, j)); joins them into one tree, the terminal nearest to it first."""
        if not terminals:
            return
        tree = {terminals[0][1]}
        left = list(terminals[1:])
        while left:
            left.sort(key=lambda item: min(abs(item[1][1] - i) + abs(item[1][2] - j) for _, i, j in tree))
            name, target = left.pop(0)
            if target in tree:
                continue
            path = self.grid.search(net, tree, [target], self.limit)
            if path is None:
                self.unrouted.append(f"{net}: {name}")
                continue
            self._record(net, path)
            tree.update(path)

    def _record(self, net, path):
        grid = self.grid
        start = 0
        for index in range(1, len(path) + 1):
            if index == len(path) or path[index][0] != path[start][0]:
                run = path[start:index]
                metal = grid.metals[run[0][0]]
                points = _corners([grid.node(i, j) for _, i, j in run])
                width = grid.width(net, metal)
                self.block.route(net, metal, points, width, unit="nm")
                for box in wire_boxes(points, width):
                    grid.mark(metal, box, net)
                    self.shapes.add(net, [(metal, box)])
                if index < len(path):
                    low, high = sorted(grid.metals, key=METALS.index)
                    point = grid.node(run[-1][1], run[-1][2])
                    self.block.via(net, point, low, high, 1, unit="nm")
                    for layer, box in Stack(self.rules, point, low, high, 1).shapes:
                        grid.mark(layer, box, net)
                        self.shapes.add(net, [(layer, box)])
                start = index


def _corners(points):
    """points with the ones inside a straight stretch left out."""
    kept = [points[0]]
    for previous, current, following in zip(points, points[1:], points[2:]):
        if (current[0] - previous[0], current[1] - previous[1]) != (following[0] - current[0],
                                                                     following[1] - current[1]):
            kept.append(current)
    if len(points) > 1:
        kept.append(points[-1])
    return kept


def wire_boxes(points, width):
    """Boxes of a Manhattan wire through points, each end carried on by half the width so corners fill."""
    half = width // 2
    if all(point == points[0] for point in points):
        x, y = points[0]
        return [Box(x - half, y - half, x + half, y + half)]
    boxes = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if (x1, y1) != (x2, y2):
            boxes.append(Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))
    return boxes


# ACCESS TO THE PORTS
class Shapes:
    """What is drawn so far, by layer: the cells' shapes (net unknown unless they touch a port) and the
    stacks, stubs and wires of each net."""

    def __init__(self, rules, base, ports):
        self.rules = rules
        self.base = base                  # layer: merged db.Region of every cell's shapes
        self.ports = ports                # layer: list of (net, Box)
        self.drawn = {}                   # layer: list of (net, Box)
        self.buckets = {}                 # layer: {(column, row): [(net, Box)]}
        self._own = {}
        self._indexes = {}
        self.keepouts = []

    def space(self, layer):
        if layer in self.rules.space:
            return self.rules.space[layer]
        for via in self.rules.vias:
            if via["layer"] == layer:
                return via["space"]
        raise RouteError(f"no spacing known for {layer}")

    def own(self, net):
        """The cells' shapes that net holds, by layer: its ports' shapes and what joins them through the cells'
        vias, taken up and down the stack twice."""
        if net in self._own:
            return self._own[net]
        found = {}
        for layer, items in self.ports.items():
            boxes = [box for owner, box in items if owner == net]
            if boxes:
                found[layer] = self.base.get(layer, db.Region()).interacting(region(boxes)) + region(boxes)
        for _ in range(2):
            for order in (range(len(VIAS)), reversed(range(len(VIAS)))):
                for step in order:
                    via = VIAS[step][0]
                    low, high = METALS[step], METALS[step + 1]
                    for near, far in ((low, high), (high, low)):
                        if near not in found:
                            continue
                        cuts = self.base.get(via, db.Region()).interacting(found[near])
                        if cuts.is_empty():
                            continue
                        joined = self.base.get(far, db.Region()).interacting(cuts)
                        found[far] = (found.get(far, db.Region()) + joined).merged()
                        found[via] = (found.get(via, db.Region()) + cuts).merged()
        self._own[net] = found
        return found

    def clear(self, net, shapes):
        """True when every (layer, Box) keeps the layer's spacing from what other nets hold."""
        for layer, box in shapes:
            # nothing but a coil's own pin metal enters a keep-out, where the kit's deck reads the coil
            if layer not in KEEPOUT_METALS and any(_overlap(box, other) for other in self.keepouts):
                return False
            # a via keeps its space from every other via, its own net's too; a metal only from other nets
            metal = layer in METALS
            grown = box.grow(self.space(layer) - 1)
            for owner, other in self._near(layer, grown):
                if (owner != net or not metal) and _overlap(grown, other):
                    return False
            index = self._index(layer)
            if index is None:
                continue
            probe = None
            own = self.own(net).get(layer) if metal else None
            for shape in index.each_overlapping(grown.to_db()):
                polygon = shape.polygon
                probe = probe or db.Region(grown.to_db())
                touched = db.Region(polygon)
                if touched.interacting(probe).is_empty():
                    continue
                # the net's own cell metal may touch the new shape, but not stand a notch away from it
                if own is not None and not own.interacting(touched).is_empty() and \
                        not touched.interacting(db.Region(box.to_db())).is_empty():
                    continue
                return False
        return True

    def _index(self, layer):
        if layer not in self._indexes:
            shapes = self.base.get(layer)
            if shapes is None or shapes.is_empty():
                self._indexes[layer] = None
            else:
                index = db.Shapes()
                index.insert(shapes)
                self._indexes[layer] = index
        return self._indexes[layer]

    def _near(self, layer, box):
        buckets = self.buckets.get(layer, {})
        seen = set()
        for bx in range(box.left // BUCKET, box.right // BUCKET + 1):
            for by in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                for item in buckets.get((bx, by), ()):
                    if id(item) not in seen:
                        seen.add(id(item))
                        yield item

    def add(self, net, shapes):
        for layer, box in shapes:
            item = (net, box)
            self.drawn.setdefault(layer, []).append(item)
            buckets = self.buckets.setdefault(layer, {})
            for bx in range(box.left // BUCKET, box.right // BUCKET + 1):
                for by in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                    buckets.setdefault((bx, by), []).append(item)


BUCKET = 10000   # nm, the side of the squares that index the drawn shapes
# the metals of a coil's pins, which a stub may lay over the edge of the coil's keep-out
KEEPOUT_METALS = ("TopMetal1", "TopMetal2")


def _overlap(a, b):
    return a.left < b.right and b.left < a.right and a.bottom < b.top and b.bottom < a.top


def candidates(box, margin, most=48):
    """Points inside box shrunk by margin, centre first, then a spread of others, on a 5 nm grid."""
    left, right = box.left + margin, box.right - margin
    bottom, top = box.bottom + margin, box.top - margin
    if left > right or bottom > top:
        return []

    def spread(low, high):
        count = min(most, max(1, (high - low) // 100 + 1))
        if count == 1:
            return [(low + high) // 2]
        even = [low + (high - low) * n // (count - 1) for n in range(count)]
        # the ends of a strap in 20 nm steps, where a via clears the bars beside it
        ends = [value for n in range(16) for value in (low + 20 * n, high - 20 * n) if low <= value <= high]
        return sorted(set(even + ends))

    centre = ((left + right) // 2, (bottom + top) // 2)
    xs, ys = spread(left, right), spread(bottom, top)
    # the centre lines too, where a narrow strap holds its via only on its middle
    points = [(x, y) for x in xs for y in ys] + [(x, centre[1]) for x in xs] + [(centre[0], y) for y in ys]
    points.sort(key=lambda p: abs(p[0] - centre[0]) + abs(p[1] - centre[1]))
    return [(p[0] - p[0] % 5, p[1] - p[1] % 5) for p in [centre] + points]


JOGS = (1000, 1500, 2000, 3000)   # nm a stack may step aside on the metal above a port before it rises


def access(rules, shapes, grid, net, port_layer, port_box, target, counts=(2, 1), toward=None):
    """A stack from a port up or down to metal target, and a stub to a grid node on it.

    Where the pads would crowd the port's neighbours, the first via up lands on a short wire on the next
    metal, which steps aside by one of JOGS before the rest of the stack rises. Returns (records, node
    (k, i, j), shapes), records being ("via", point, low, high, count) and ("route", metal, points, width),
    or None where nothing fits. toward, a point, puts the stack at the end of the port nearest to it.
    """
    a, b = METALS.index(port_layer), METALS.index(target)
    # the via that lands on the port: the one above it on the way up, the one below it on the way down
    touching = a if a < b else a - 1
    for count in counts:
        margin = rules.width[port_layer] // 2 if a == b else rules.array(touching, count) // 2
        points = candidates(port_box, margin)
        if toward is not None:
            points.sort(key=lambda p: abs(p[0] - toward[0]) + abs(p[1] - toward[1]))
        for point in points:
            if a < b and not fits(rules, port_box, a, "below", count, point):
                continue
            if a > b and not fits(rules, port_box, touching, "above", count, point):
                continue
            if a == b:
                found = _stub(rules, shapes, grid, net, target, point, [], [])
            else:
                low, high = sorted((port_layer, target), key=METALS.index)
                stack = Stack(rules, point, low, high, count, skip=(port_layer,)).shapes
                records = [("via", point, low, high, count, (port_layer,))]
                found = _stub(rules, shapes, grid, net, target, point, records, stack) \
                    if shapes.clear(net, stack) else None
            if found:
                return found
    if a + 1 < b:
        # a jog on the metal above the port, for ports whose neighbours leave no room for a straight stack
        step = METALS[a + 1]
        points = candidates(port_box, rules.array(a, 1) // 2)
        if toward is not None:
            points.sort(key=lambda p: abs(p[0] - toward[0]) + abs(p[1] - toward[1]))
        for point in points:
            if not fits(rules, port_box, a, "below", 1, point):
                continue
            via = rules.vias[a]
            half = via["size"] // 2
            cut = (via["layer"], Box(point[0] - half, point[1] - half, point[0] + half, point[1] + half))
            width = rules.width[step]
            end = half + via["above"][1] - width // 2
            for jog in JOGS:
                for dx, dy in ((-jog, 0), (jog, 0), (0, -jog), (0, jog)):
                    unit = (dx // jog, dy // jog)
                    back = (point[0] - unit[0] * end, point[1] - unit[1] * end)
                    aside = (point[0] + dx, point[1] + dy)
                    wire = [(step, box) for box in wire_boxes([back, aside], width)]
                    rise = Stack(rules, aside, step, target, 1).shapes
                    records = [("via", point, port_layer, step, 1, (port_layer, step)),
                               ("route", step, [back, aside], width), ("via", aside, step, target, 1)]
                    if not shapes.clear(net, [cut] + wire + rise):
                        continue
                    found = _stub(rules, shapes, grid, net, target, aside, records, [cut] + wire + rise)
                    if found:
                        return found
    return None


def _stub(rules, shapes, grid, net, target, point, records, drawn):
    """A stub on target from point to a free grid node near it, added to records; None where none is clear."""
    k = grid.metals.index(target)
    i, j = grid.nearest(point)
    options = sorted(((i + di, j + dj) for di in (-2, -1, 0, 1, 2) for dj in (-2, -1, 0, 1, 2)
                      if 0 <= i + di < grid.nx and 0 <= j + dj < grid.ny),
                     key=lambda n: abs(grid.node(*n)[0] - point[0]) + abs(grid.node(*n)[1] - point[1]))
    width = grid.width(net, target)
    for node in options:
        if not grid.usable(k, node[0], node[1], grid.net_id(net)):
            continue
        x, y = grid.node(*node)
        stub = _corners([point, (x, point[1]), (x, y)])
        stub_shapes = [(target, box) for box in wire_boxes(stub, width)]
        if shapes.clear(net, drawn + stub_shapes):
            return records + [("route", target, stub, width)], (k, node[0], node[1]), drawn + stub_shapes
    return None


# THE BLOCK'S WIRING
class Pass:
    """One router run: its nets in order, two metals with their directions, a pitch and widths in nm, and the
    block ports it brings to an edge as (net, side, position in nm)."""

    def __init__(self, nets, layers, pitch, width, widths=None, counts=(2, 1), edge=()):
        self.nets, self.layers, self.pitch, self.width = list(nets), list(layers), pitch, width
        self.widths, self.counts, self.edge = dict(widths or {}), counts, list(edge)


def _base(block, kit):
    """Every placed cell's shapes by layer, merged, in block nm; and every port's box by layer with its net."""
    layers = METALS + [via[0] for via in VIAS]
    base = {name: db.Region() for name in layers}
    ports = {}
    for instance in block.instances.values():
        cell = instance.cell
        for name in layers:
            index = cell.canvas.layout.find_layer(*kit.layer(name))
            if index is None:
                continue
            base[name] += db.Region(cell.canvas.top.begin_shapes_rec(index)).transformed(instance.trans)
        for port in cell.ports:
            ports.setdefault(port.layer, []).append((block.net_of(instance.name, port.name),
                                                     instance.box(port.box)))
    return {name: shapes.merged() for name, shapes in base.items()}, ports


def _targets(grid, port_layer):
    """The grid metals a port on port_layer is reached on, the likelier first."""
    low, high = sorted(grid.metals, key=METALS.index)
    index = METALS.index(port_layer)
    if index < METALS.index(low):
        return [low, high]
    if index > METALS.index(high):
        return [high, low]
    other = high if port_layer == low else low
    return [port_layer, other]


def route_block(block, kit, passes, keepouts=()):
    """Wires every net of each pass; keepouts are boxes in block nm that no wire of any pass enters (the coils).
    Returns the list of what could not be reached or joined; each wire, via and pin goes to the block."""
    rules = Rules(kit)
    base, ports = _base(block, kit)
    shapes = Shapes(rules, base, ports)
    shapes.keepouts = list(keepouts)
    bounds = None
    for instance in block.instances.values():
        box = instance.box(Box(*_ltrb(instance.cell.canvas.bounds())))
        bounds = box if bounds is None else bounds.union(box)
    missing = []
    for plan in passes:
        grid = Grid(rules, bounds, plan.pitch, plan.layers, plan.widths, plan.width)
        for metal in grid.metals:
            owners = {}
            for net, box in ports.get(metal, []):
                owners.setdefault(net, []).append(box)
            owners = {net: region(boxes) for net, boxes in owners.items()}
            for polygon in base[metal].each():
                box = Box(*_ltrb(polygon.bbox()))
                shape = db.Region(polygon)
                nets = [net for net, shapes_of in owners.items() if not shape.interacting(shapes_of).is_empty()]
                grid.mark(metal, box, nets[0] if len(nets) == 1 else None)
            for net, box in shapes.drawn.get(metal, []):
                grid.mark(metal, box, net)
        for box in keepouts:
            for metal in grid.metals:
                grid.mark(metal, box, None)
        # a wire on the outermost nodes would stick out of the block by half its width
        grid.owner[:, 0, :] = grid.owner[:, -1, :] = Grid.BLOCKED
        grid.owner[:, :, 0] = grid.owner[:, :, -1] = Grid.BLOCKED
        # the smallest ports take their stacks first, while the room round them is still free
        terminals = {net: [] for net in plan.nets}
        order = []
        for net in plan.nets:
            centres = {terminal: block.instances[terminal.partition(".")[0]].port(terminal.partition(".")[2])[1]
                       .center for terminal in block.nets[net]}
            for terminal in block.nets[net]:
                name, _, port = terminal.partition(".")
                layer, box = block.instances[name].port(port)
                others = [centre for key, centre in centres.items() if key != terminal]
                toward = (sum(x for x, _ in others) // len(others), sum(y for _, y in others) // len(others)) \
                    if others else None
                order.append((box.width * box.height, net, terminal, name, layer, box, toward))
        for _, net, terminal, name, layer, box, toward in sorted(order, key=lambda item: item[0]):
            reached = None
            for option_layer, option_box in _options(shapes, block.instances[name], net, layer, box):
                for target in _targets(grid, option_layer):
                    reached = access(rules, shapes, grid, net, option_layer, option_box, target, plan.counts,
                                     toward)
                    if reached:
                        break
                if reached:
                    break
            if reached is None:
                missing.append(f"{net}: {terminal} (no room for a stack and stub)")
                continue
            records, node, drawn = reached
            for record in records:
                if record[0] == "via":
                    block.via(net, *record[1:], unit="nm")
                else:
                    block.route(net, *record[1:], unit="nm")
            shapes.add(net, drawn)
            for layer_name, box in drawn:
                grid.mark(layer_name, box, net)
            terminals[net].append((terminal, node))
        for name, side, position in plan.edge:
            node, box, metal = _edge(grid, name, side, position)
            block.pin(name, metal, box)
            shapes.add(name, [(metal, box)])
            grid.mark(metal, box, name)
            terminals[name].append((f"pin {name} at the {side} edge", node))
        for net, found in terminals.items():
            for _, node in found:
                grid.claim(node, net)
        router = Router(rules, grid, block, shapes)
        for net in plan.nets:
            router.route_net(net, terminals[net])
        missing += router.unrouted
    return missing


def _options(shapes, instance, net, layer, box):
    """The port, then the rectangles of the cell's metal above it that the cell joins to it through its vias
    (a gate strap's bus on the next metal), as places to land a stack."""
    options = [(layer, box)]
    outline = instance.box(Box(*_ltrb(instance.cell.canvas.bounds())))
    own = shapes.own(net)
    for metal in METALS[METALS.index(layer) + 1:]:
        for polygon in own.get(metal, db.Region()).each():
            for part in polygon.decompose_trapezoids():
                if not part.is_box():
                    continue
                found = Box(*_ltrb(part.bbox()))
                if outline.left <= found.left and found.right <= outline.right and \
                        outline.bottom <= found.bottom and found.top <= outline.top:
                    options.append((metal, found))
    return options


def _ltrb(box):
    return box.left, box.bottom, box.right, box.top


def _edge(grid, net, side, position):
    """A pin at the block's edge: its node, its box (the wire's width square carried out to the edge) and
    metal, the grid metal that runs across that edge."""
    vertical = side in ("bottom", "top")
    k = next(n for n, (_, way) in enumerate(grid.layers) if way == ("v" if vertical else "h"))
    metal = grid.metals[k]
    half = grid.width(net, metal) // 2
    # the node next to the outermost one, whose wire stays inside the block
    if vertical:
        i = min(max(grid.nearest((position, grid.y0))[0], 1), grid.nx - 2)
        j = 1 if side == "bottom" else grid.ny - 2
    else:
        j = min(max(grid.nearest((grid.x0, position))[1], 1), grid.ny - 2)
        i = 1 if side == "left" else grid.nx - 2
    x, y = grid.node(i, j)
    area = grid.area
    box = {"bottom": Box(x - half, area.bottom, x + half, y + half),
           "top": Box(x - half, y - half, x + half, area.top),
           "left": Box(area.left, y - half, x + half, y + half),
           "right": Box(x - half, y - half, area.right, y + half)}[side]
    return (k, i, j), box, metal

