import json
import os
import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KNOWN_KITS = ("ihp-sg13g2",)

# KIT FILES
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_FILE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
STACK_FILE = "libs.tech/parasitics/itf/sg13g2_typ.itf"
MISMATCH_FILE = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"

SCALE = {"": 1.0, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


class KitError(LookupError):
    pass


def _read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise KitError(f"kit file missing: {path}") from None
    except OSError as error:
        raise KitError(f"kit file unreadable: {path} ({error.strerror})") from None


def read_layers(path):
    """Layer name and purpose to (layer, datatype), from KLayout's layer properties file."""
    text = _read_text(path)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise KitError(f"layer file garbled: {path} ({error})") from None
    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if not match or "." not in name:
            continue
        layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise KitError(f"layer file holds no layers: {path}")
    return layers


def read_rules(path):
    text = _read_text(path)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise KitError(f"rule file garbled: {path} ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("techParams"), dict):
        raise KitError(f"rule file has no techParams: {path}")
    return data["techParams"]


def read_stack(path):
    """Conductors, dielectrics and vias of an itf file, each a dict of its numeric fields."""
    text = _read_text(path)
    stack = {"CONDUCTOR": {}, "DIELECTRIC": [], "VIA": {}, "ORDER": []}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("$") or line.startswith("TECHNOLOGY"):
            continue
        match = re.fullmatch(r"(CONDUCTOR|DIELECTRIC|VIA)\s+(\w+)\s*\{([^}]*)\}", line)
        if not match:
            raise KitError(f"stack file line {number} not understood: {path}: {line}")
        kind, name, body = match.groups()
        fields = {"name": name}
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", body):
            try:
                fields[key] = float(value)
            except ValueError:
                fields[key] = value
        if kind == "DIELECTRIC":
            stack[kind].append(fields)
        else:
            stack[kind][name] = fields
        if kind != "VIA":
            stack["ORDER"].append((kind, fields))
    if not stack["CONDUCTOR"]:
        raise KitError(f"stack file holds no conductors: {path}")
    return stack


SI = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def si_value(text):
    """A kit value such as '1.5m' or '40p' as a plain SI number."""
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([munpf]?)\s*", str(text))
    if not match:
        raise KitError(f"not a kit value: {text!r}")
    try:
        return float(match.group(1)) * SI[match.group(2)]
    except ValueError:
        raise KitError(f"not a kit value: {text!r}") from None


def length_um(text):
    """A kit length such as '0.15u' or '1m', in um."""
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([mun]?)\s*", str(text))
    if not match:
        raise KitError(f"not a kit length: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


class Kit:
    def __init__(self, name, root):
        self.name = name
        self.root = Path(root)
        self.layers = read_layers(self.root / LAYER_FILE)
        self.rules = read_rules(self.root / RULE_FILE)
        self.stack = read_stack(self.root / STACK_FILE)
        self.grid = self.rule("grid")

    def rule(self, key):
        """A rule value in um (or the kit's own unit), by its techParams key."""
        if key not in self.rules:
            raise KitError(f"rule {key} missing from {self.root / RULE_FILE}")
        value = self.rules[key]
        if isinstance(value, (int, float)):
            return value
        return length_um(value)

    def si(self, key):
        """A device value of the kit (sheet resistance, capacitance per area ...) in SI units."""
        return si_value(self.text(key))

    def text(self, key):
        if key not in self.rules:
            raise KitError(f"rule {key} missing from {self.root / RULE_FILE}")
        return str(self.rules[key])

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"layer {key} missing from {self.root / LAYER_FILE}")
        return self.layers[key]

    def mismatch(self, kind):
        """The kit's per-instance mismatch sigmas of sg13_lv_KIND: delvto, factuo, dw and dl."""
        path = self.root / MISMATCH_FILE
        values = dict(re.findall(r"^\.param\s+(\S+)\s*=\s*(\S+)", _read_text(path), re.MULTILINE))
        found = {}
        for name in ("delvto", "factuo", "dw", "dl"):
            key = f"sg13g2_lv_{kind}_{name}_mm"
            if key not in values:
                raise KitError(f"mismatch parameter {key} missing from {path}")
            try:
                found[name] = float(values[key])
            except ValueError:
                raise KitError(f"mismatch parameter {key} is no number in {path}: {values[key]}") from None
        return found

    def heights(self):
        """Bottom and top in um of every conductor, and every dielectric as (bottom, top, ER), from the stack.

        A conductor sits at the bottom of the dielectric listed just above it, as the itf format has it.
        """
        total = sum(fields["THICKNESS"] for kind, fields in self.stack["ORDER"] if kind == "DIELECTRIC")
        top = total
        conductors, dielectrics = {}, []
        above = None
        for kind, fields in self.stack["ORDER"]:
            if kind == "DIELECTRIC":
                bottom = top - fields["THICKNESS"]
                dielectrics.append((bottom, top, fields["ER"]))
                above, top = bottom, bottom
            else:
                if above is None:
                    raise KitError(f"conductor {fields['name']} has no dielectric above it in the stack")
                conductors[fields["name"]] = (above, above + fields["THICKNESS"])
        return conductors, dielectrics

    def _overlaps(self, low, high):
        """Thickness in um and relative permittivity of each dielectric's part between heights low and high."""
        found = []
        for bottom, top, permittivity in self.heights()[1]:
            overlap = min(top, high) - max(bottom, low)
            if overlap > 0:
                found.append((overlap, permittivity))
        if not found:
            raise KitError(f"no dielectric between {low:g} and {high:g} um in {self.root / STACK_FILE}")
        return found

    def dielectric_depth(self, low, high):
        """Sum of thickness over relative permittivity, in um, of the dielectrics between heights low and high."""
        return sum(overlap / permittivity for overlap, permittivity in self._overlaps(low, high))

    def permittivity_sum(self, low, high):
        """Sum of thickness times relative permittivity, in um, of the dielectrics between heights low and high."""
        return sum(overlap * permittivity for overlap, permittivity in self._overlaps(low, high))

    def conductor(self, name):
        if name not in self.stack["CONDUCTOR"]:
            raise KitError(f"conductor {name} missing from {self.root / STACK_FILE}")
        return self.stack["CONDUCTOR"][name]


def load(name="ihp-sg13g2", pdk_root=None):
    # the kits are cached by name, so a list would end in a bare "unhashable type"
    if not isinstance(name, str):
        raise KitError(f"unknown kit {name!r}: FURB knows {', '.join(KNOWN_KITS)}")
    return _load(name, pdk_root)


@lru_cache(maxsize=None)
def _load(name, pdk_root):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    if name not in KNOWN_KITS:
        raise KitError(f"unknown kit {name!r}: FURB knows {', '.join(KNOWN_KITS)}")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} missing: no folder {root}")
    return Kit(name, root)


# the cache behind load, which tests empty after they move PDK_ROOT
load.cache_clear = _load.cache_clear
