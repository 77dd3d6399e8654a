from dataclasses import dataclass, field

import klayout.db as db

from furb.draw import Box, Canvas, nm
from furb.primitives.params import check_name

# rotation in quarter turns and mirror at the x axis before it, as klayout.db.Trans takes them
ORIENTATIONS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
                "MX": (0, True), "MY": (2, True), "MXR90": (1, True), "MYR90": (3, True)}
LABELS = ("pin", "text")


@dataclass
class Instance:
    name: str
    cell: object
    at: tuple = (0.0, 0.0)        # um
    orientation: str = "R0"

    @property
    def trans(self):
        rotation, mirror = ORIENTATIONS[self.orientation]
        return db.Trans(rotation, mirror, nm(self.at[0]), nm(self.at[1]))

    def box(self, box):
        """A box of the cell in the block's nm."""
        placed = self.trans * box.to_db()
        return Box(placed.left, placed.bottom, placed.right, placed.top)

    def port(self, name):
        for port in self.cell.ports:
            if port.name == name:
                return port.layer, self.box(port.box)
        raise ValueError(f"{self.name} ({self.cell.name}) has no port {name}")


def _scale(unit):
    """um to nm, or nm kept as integers."""
    if unit not in ("um", "nm"):
        raise ValueError(f"unit {unit!r} is neither um nor nm")
    return nm if unit == "um" else int


@dataclass
class Route:
    net: str
    layer: str
    points: list                  # nm
    width: int                    # nm


@dataclass
class Via:
    net: str
    point: tuple                  # nm
    low: str                      # metal below
    high: str                     # metal above
    count: int                    # vias a side of the array
    bare: tuple = ()              # metals that get no pad (the port's own, or a wire's)


@dataclass
class Pin:
    net: str
    layer: str
    box: Box                      # nm


@dataclass
class Block:
    """Instances of primitive cells joined by named nets; writes its schematic from them, never from a layout."""

    name: str
    ports: list
    source: str = "furb/block.py"
    instances: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)
    routes: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    def __post_init__(self):
        check_name(self.name)
        if len(set(self.ports)) != len(self.ports):
            raise ValueError(f"block {self.name} lists a port twice: {' '.join(self.ports)}")

    @property
    def port_names(self):
        return list(self.ports)

    def place(self, name, cell, at=(0.0, 0.0), orientation="R0"):
        check_name(name)
        if name in self.instances:
            raise ValueError(f"instance {name} placed twice in {self.name}")
        if orientation not in ORIENTATIONS:
            raise ValueError(f"orientation {orientation!r} is none of {', '.join(ORIENTATIONS)}")
        for other in self.instances.values():
            if other.cell.name == cell.name and other.cell is not cell and other.cell.spice() != cell.spice():
                raise ValueError(f"two different cells are named {cell.name}")
        self.instances[name] = Instance(name, cell, at, orientation)
        return self.instances[name]

    def connect(self, net, *terminals):
        """Join instance ports, written INSTANCE.PORT, on one net."""
        check_name(net)
        for terminal in terminals:
            instance, _, port = terminal.partition(".")
            if instance not in self.instances:
                raise ValueError(f"no instance {instance} in {self.name} for {terminal}")
            if port not in self.instances[instance].cell.port_names:
                raise ValueError(f"{instance} ({self.instances[instance].cell.name}) has no port {port}")
            for name, members in self.nets.items():
                if terminal in members:
                    raise ValueError(f"{terminal} is on {name} already, so it can't join {net}")
            self.nets.setdefault(net, []).append(terminal)

    def route(self, net, layer, points, width, unit="um"):
        """A wire for the layout, kept until the block is drawn; points and width in um or nm."""
        if net not in self.nets:
            raise ValueError(f"no net {net} in {self.name} to route")
        scale = _scale(unit)
        self.routes.append(Route(net, layer, [(scale(x), scale(y)) for x, y in points], scale(width)))

    def via(self, net, point, low, high, count=1, bare=(), unit="um"):
        """A stack of via arrays from metal low to metal high, with a pad on each metal between."""
        if net not in self.nets:
            raise ValueError(f"no net {net} in {self.name} for a via")
        scale = _scale(unit)
        self.vias.append(Via(net, (scale(point[0]), scale(point[1])), low, high, count, tuple(bare)))

    def pin(self, net, layer, box):
        """A port of the block: its pin box in nm, labelled with the net's name in the top cell."""
        if net not in self.ports:
            raise ValueError(f"{net} is no port of {self.name}")
        self.pins.append(Pin(net, layer, box))

    def layout(self, kit):
        """The block as one klayout.db layout: each cell placed once as a subcell, the wires, vias and pins
        in the top cell."""
        from furb.route import Rules
        canvas = Canvas(kit, self.name)
        made = {}
        for instance in self.instances.values():
            cell = instance.cell
            if cell.name not in made:
                made[cell.name] = canvas.layout.create_cell(cell.name)
                made[cell.name].copy_tree(cell.canvas.top)
            canvas.top.insert(db.CellInstArray(made[cell.name].cell_index(), instance.trans))
        rules = Rules(kit)
        drawn = self._shapes(rules)
        for _, layer, box in drawn:
            canvas.box(layer, box)
        for pin in self.pins:
            canvas.pin(pin.layer, pin.box, pin.net, LABELS)
        self._fill_notches(canvas, rules, drawn)
        return canvas

    def _shapes(self, rules):
        """Every (net, layer, Box) that the routes, vias and pins draw in the top cell."""
        from furb.route import Stack, wire_boxes
        shapes = [(route.net, route.layer, box) for route in self.routes
                  for box in wire_boxes(route.points, route.width)]
        shapes += [(via.net, layer, box) for via in self.vias
                   for layer, box in Stack(rules, via.point, via.low, via.high, via.count, skip=via.bare).shapes]
        shapes += [(pin.net, pin.layer, pin.box) for pin in self.pins]
        return shapes

    def _fill_notches(self, canvas, rules, drawn):
        """Fills each gap under the metal's spacing between two wires or pads of one net, which the kit's
        deck reads as a notch: the net's shapes on a metal grown by half the spacing and shrunk back."""
        by_net = {}
        for net, layer, box in drawn:
            if layer in rules.space:
                by_net.setdefault((net, layer), db.Region()).insert(box.to_db())
        for (net, layer), shapes in by_net.items():
            shapes.merge()
            half = rules.space[layer] // 2
            fill = shapes.sized(half).sized(-half) - shapes
            if not fill.is_empty():
                canvas.top.shapes(canvas.index(layer)).insert(fill)

    def net_of(self, instance, port):
        terminal = f"{instance}.{port}"
        for name, members in self.nets.items():
            if terminal in members:
                return name
        raise ValueError(f"{terminal} is on no net of {self.name}")

    def check(self):
        """Every instance port on a net, and every block port a net that reaches an instance."""
        for instance in self.instances.values():
            for port in instance.cell.port_names:
                self.net_of(instance.name, port)
        for port in self.ports:
            if port not in self.nets:
                raise ValueError(f"port {port} of {self.name} reaches no instance")
        for net, members in self.nets.items():
            if len(members) < 2 and net not in self.ports:
                raise ValueError(f"net {net} of {self.name} has one terminal only ({members[0]})")

    def spice(self):
        """The block's subcircuit after those of its cells, one each."""
        self.check()
        cells = {}
        for instance in self.instances.values():
            cells.setdefault(instance.cell.name, instance.cell)
        lines = [f"* generated by furb/block.py from {self.source}"]
        for cell in cells.values():
            lines += ["", cell.spice().rstrip("\n")]
        lines += ["", f".subckt {self.name} {' '.join(self.ports)}"]
        for instance in self.instances.values():
            nets = [self.net_of(instance.name, port) for port in instance.cell.port_names]
            lines.append(f"X{instance.name} {' '.join(nets)} {instance.cell.name}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def symbol(self):
        from furb.views.symbol import symbol
        return symbol(self)
