from dataclasses import dataclass, field

from furb.draw import Box, Canvas
from furb.kit import KitError

# the kit's LVS deck reads labels from the text purpose alone
LABELS = ("pin", "text")


@dataclass
class Port:
    name: str
    layer: str
    box: Box


@dataclass
class Device:
    name: str          # instance name without the X prefix
    model: str         # kit subcircuit, such as sg13_lv_nmos
    nets: list         # terminal nets in the model's order
    params: dict = field(default_factory=dict)


class Cell:
    def __init__(self, kit, name, parameters=None):
        self.kit = kit
        self.name = name
        self.parameters = dict(parameters or {})
        self.canvas = Canvas(kit, name)
        self.ports = []
        self.devices = []

    def add_port(self, name, layer, box, purposes=LABELS):
        if any(port.name == name for port in self.ports):
            raise ValueError(f"port {name} given twice in {self.name}")
        for purpose in purposes:
            if f"{layer}.{purpose}" not in self.kit.layers:
                raise KitError(f"port {name} of {self.name} is on {layer}, which has no {purpose} purpose "
                               "in the kit's layer map")
        self.canvas.pin(layer, box, name, purposes)
        self.ports.append(Port(name, layer, box))

    def add_device(self, device):
        self.devices.append(device)

    @property
    def port_names(self):
        return [port.name for port in self.ports]

    def spice(self):
        from furb.views.spice import subcircuit
        return subcircuit(self)

    def lvs_spice(self):
        from furb.views.lvs import subcircuit
        return subcircuit(self)

    def symbol(self):
        from furb.views.symbol import symbol
        return symbol(self)

    def write_gds(self, path):
        self.canvas.write(path)
