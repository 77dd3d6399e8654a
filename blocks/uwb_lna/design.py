import argparse
import json
import math
import reprlib
import sys
from pathlib import Path

from furb.block import Block
from furb.primitives.capacitor import cmim_array
from furb.primitives.inductor import inductor
from furb.primitives.mirror import mirror
from furb.primitives.mos import nmos, pmos
from furb.primitives.pad import rf_pad
from furb.primitives.resistor import rppd_array, rsil_array

HERE = Path(__file__).resolve().parent
PARAMS = HERE / "params.json"
PORTS = ["RFIN", "RFOUT", "VDD", "VSS", "PD", "TRIM2", "TRIM1", "TRIM0"]

# legs of the p-side bias mirror, in unit currents: the reference's two branches, the fixed leg and the three
# trim legs into M1's replica, then the follower's replica and M4's bias diode
LEGS = ["ref_n", "ref_p", "fixed", "trim0", "trim1", "trim2", "follower", "sink"]
RESISTORS = {"rppd": rppd_array, "rsil": rsil_array}
COILS = ("ls", "l1", "ld", "lo")
CAPS = ("cx", "c1", "c2", "cg1")
RESISTOR_KEYS = ("r1", "rb2", "rb3", "rg1", "rs")
MOS = ("m1", "m2", "m3", "m4", "m6", "mb1", "mr3", "mr4", "mn1", "mn2", "switch", "startup_pull")


# FORMS OF PARAMS.JSON
class ParamsError(ValueError):
    """Sizes or a params.json that build() cannot read as written."""


class Value:
    def __init__(self, expected, test):
        self.expected, self.test = expected, test

    def check(self, value, where, source):
        if not self.test(value):
            raise ParamsError(f"{source}: {where} must be {self.expected}, not {reprlib.repr(value)}")


class Row:
    """A list of fixed length with one form at each position."""

    def __init__(self, names, forms):
        self.names, self.forms = list(names), list(forms)
        self.expected = f"a list of {len(self.forms)}, [{', '.join(self.names)}]"

    def check(self, value, where, source):
        if not isinstance(value, list) or len(value) != len(self.forms):
            raise ParamsError(f"{source}: {where} must be {self.expected}, not {reprlib.repr(value)}")
        for index, (name, form, item) in enumerate(zip(self.names, self.forms, value)):
            form.check(item, f"{where}[{index}] ({name})", source)


class Record:
    """An object with required and optional keys, refusing any other key."""

    def __init__(self, required, optional=None, expected=None):
        self.required, self.optional = required, optional or {}
        keys = ", ".join(self.required)
        if self.optional:
            keys += f" and optional {', '.join(self.optional)}"
        self.expected = expected or f"an object with keys {keys}"

    def check(self, value, where, source):
        if not isinstance(value, dict):
            raise ParamsError(f"{source}: {where or 'the file'} must be {self.expected}, not {reprlib.repr(value)}")
        forms = {**self.required, **self.optional}
        for key in value:
            if key not in forms:
                raise ParamsError(f"{source}: {_path(where, key)} is no known key "
                                  f"({where or 'the file'} takes {', '.join(forms)})")
        for key, form in self.required.items():
            if key not in value:
                raise ParamsError(f"{source}: {_path(where, key)} is missing (expected {form.expected})")
        for key, form in forms.items():
            if key in value:
                form.check(value[key], _path(where, key), source)


def _path(where, key):
    return f"{where}.{key}" if where else key


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


NUMBER = Value("a number", _number)
INTEGER = Value("an integer", _integer)
COUNT = Value("a positive integer", lambda value: _integer(value) and value > 0)
TEXT = Value("a string", lambda value: isinstance(value, str))
TEXTS = Value("a list of strings",
              lambda value: isinstance(value, list) and all(isinstance(item, str) for item in value))
OBJECT = Value("an object", lambda value: isinstance(value, dict))
KIND = Value(" or ".join(f'"{kind}"' for kind in RESISTORS),
             lambda value: isinstance(value, str) and value in RESISTORS)

# Only the form is checked here. The primitives check each number further (grid, kit minimum) and their refusal
# is passed on with the key it came from.
SIZES_FORM = Record({
    "pad": NUMBER,
    **{key: Row(("w", "s", "d", "turns"), (NUMBER, NUMBER, NUMBER, INTEGER)) for key in COILS},
    **{key: Record({"w": NUMBER, "l": NUMBER, "nf": INTEGER}, {"ring": NUMBER}) for key in MOS},
    "mirror": Record({"w": NUMBER, "l": NUMBER, "nf": INTEGER}, {"rows": INTEGER, "ring": NUMBER}),
    "legs": Row(LEGS, [COUNT] * len(LEGS)),
    **{key: Row(("w", "l", "cols", "rows"), (NUMBER, NUMBER, INTEGER, INTEGER)) for key in CAPS},
    **{key: Row(("kind", "w", "l", "units"), (KIND, NUMBER, NUMBER, INTEGER)) for key in RESISTOR_KEYS},
}, expected="an object of the block's sizes, as sizing.py writes them")
PARAMS_FORM = Record({"generated": TEXT, "sizes": SIZES_FORM, "points": OBJECT, "cannot_close": TEXTS})


class _Repeated(Exception):
    pass


def _unique(pairs):
    seen = set()
    for key, _ in pairs:
        if key in seen:
            raise _Repeated(key)
        seen.add(key)
    return dict(pairs)


def load_params(path):
    """params.json checked against PARAMS_FORM; every refusal is a ParamsError naming the file and the key."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ParamsError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ParamsError(f"{path}: unreadable ({error})") from None
    try:
        record = json.loads(text, object_pairs_hook=_unique)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path}: no JSON object, {error.msg} at line {error.lineno} column {error.colno} "
                          "(a truncated or garbled file)") from None
    except _Repeated as error:
        raise ParamsError(f"{path}: key {error.args[0]!r} is written twice in one object") from None
    PARAMS_FORM.check(record, "", path)
    return record


def build(sizes, name="uwb_lna", source="build()"):
    """The LNA as a Block from the sizes that sizing.py chose; source names them in a refusal."""
    SIZES_FORM.check(sizes, "sizes", source)
    block = Block(name, PORTS, source="blocks/uwb_lna/design.py")
    cells = {}

    def cell(key, part, function, *args, **kwargs):
        if key not in cells:
            try:
                cells[key] = function(f"{name}_{key}", *args, **kwargs)
            except ValueError as error:
                raise ParamsError(f"{source}: sizes.{part}: {error}") from None
        return cells[key]

    def mos(key, kind, part=None):
        part = part or key
        size = sizes[part]
        return cell(key, part, nmos if kind == "n" else pmos, size["w"], size["l"], size["nf"],
                    ring=size.get("ring", 0.5))

    def coil(key):
        w, s, d, turns = sizes[key]
        return cell(key, key, inductor, w, s, d, turns)

    def cap(key):
        w, l, cols, rows = sizes[key]
        return cell(key, key, cmim_array, w, l, cols, rows)

    def res(key):
        kind, w, l, units = sizes[key]
        return cell(key, key, RESISTORS[kind], w, l, units, "series")

    def join(net, *terminals):
        block.connect(net, *terminals)

    # RF INPUT AND COMMON GATE
    block.place("PAD", cell("pad", "pad", rf_pad, sizes["pad"]))
    block.place("LS", coil("ls"))
    block.place("M1", mos("m1", "n"))
    block.place("R1", res("r1"))
    block.place("L1", coil("l1"))
    block.place("CX", cap("cx"))
    join("RFIN", "PAD.PAD", "LS.LA", "M1.S")
    join("N1D", "M1.D", "R1.A")
    join("N1L", "R1.B", "L1.LA")
    join("X", "L1.LB", "CX.TOP")

    # COMMON SOURCE, STACKED ON M1
    block.place("C1", cap("c1"))
    block.place("RB2", res("rb2"))
    block.place("M2", mos("m2", "n"))
    block.place("LD", coil("ld"))
    join("G2", "C1.BOT", "RB2.A", "M2.G")
    join("N2D", "M2.D", "LD.LB")
    block.connect("N1D", "C1.TOP")
    block.connect("X", "M2.S")

    # COMMON DRAIN, OUTPUT COIL, M4 AND M6
    block.place("C2", cap("c2"))
    block.place("RB3", res("rb3"))
    block.place("M3", mos("m3", "n"))
    block.place("LO", coil("lo"))
    block.place("M4", mos("m4", "n"))
    block.place("M6", mos("m6", "n"))
    block.connect("N2D", "C2.TOP")
    join("G3", "C2.BOT", "RB3.A", "M3.G")
    join("SO", "M3.S", "LO.LA")
    join("RFOUT", "LO.LB", "M4.D", "M6.D", "M6.G")

    # CONSTANT-GM REFERENCE WITH START-UP
    units = dict(zip(LEGS, sizes["legs"]))
    ratios = [units[leg] for leg in LEGS]
    block.place("MP", cell("mp", "mirror and sizes.legs", mirror, **sizes["mirror"], ratios=ratios, kind="pmos"))
    block.place("MN1", mos("mn1", "n"))
    block.place("MN2", mos("mn2", "n"))
    block.place("RS", res("rs"))
    join("VBP", "MP.G", "MP.D1", "MN2.D")
    join("VBN", "MP.D0", "MN1.D", "MN1.G", "MN2.G")
    join("RSN", "MN2.S", "RS.A")
    block.place("MSU1", mos("msu1", "p", "startup_pull"))
    block.place("MSU2", mos("msu2", "n", "switch"))
    block.place("MSU3", mos("msu3", "n", "switch"))
    join("SU", "MSU1.D", "MSU2.D", "MSU3.G")
    block.connect("VBN", "MSU2.G")
    block.connect("VBP", "MSU3.D")

    # M1 BIAS: FIXED AND TRIM LEGS INTO M1'S REPLICA
    block.place("MB1", mos("mb1", "n"))
    block.place("RG1", res("rg1"))
    block.place("CG1", cap("cg1"))
    join("GB1", "MP.D2", "MB1.D", "MB1.G", "RG1.A")
    join("G1", "RG1.B", "CG1.TOP", "M1.G")
    for bit in range(3):
        block.place(f"MT{bit}", mos("switch", "n"))
        join(f"LEG{bit}", f"MP.D{3 + bit}", f"MT{bit}.D")
        block.connect(f"TRIM{bit}", f"MT{bit}.G")
        block.connect("GB1", f"MT{bit}.S")

    # FOLLOWER REPLICA AND M4 BIAS
    block.place("MR3", mos("mr3", "n"))
    block.place("MR4", mos("mr4", "n"))
    block.place("MB4", mos("mr4", "n"))
    join("VR3", "MP.D6", "MR3.D", "MR3.G", "RB3.B")
    join("SR", "MR3.S", "MR4.D")
    join("GB4", "MP.D7", "MB4.D", "MB4.G", "MR4.G", "M4.G")

    # POWER-DOWN
    for key, node in (("MPD1", "VBN"), ("MPD2", "SU"), ("MPD3", "G1"), ("MPD4", "VR3"), ("MPD5", "GB4")):
        block.place(key, mos("switch", "n"))
        block.connect(node, f"{key}.D")
        block.connect("PD", f"{key}.G")
    block.connect("PD", "MSU1.G")

    # SUPPLIES
    supply = [f"{key}.VSS" for key in ("PAD", "LS", "L1", "LD", "LO")]
    grounded = ["LS.LB", "CX.BOT", "CG1.BOT", "RS.B", "MN1.S", "MSU2.S", "MSU3.S", "MB1.S", "MR4.S", "MB4.S", "M4.S", "M6.S"]
    grounded += [f"{key}.S" for key in ("MPD1", "MPD2", "MPD3", "MPD4", "MPD5")]
    bodies = [f"{key}.B" for key, item in block.instances.items()
              if item.cell.port_names == ["D", "G", "S", "B"] and key != "MSU1"]
    subs = [f"{key}.SUB" for key, item in block.instances.items() if "SUB" in item.cell.port_names]
    join("VSS", *supply, *grounded, *bodies, *subs)
    join("VDD", "LD.LA", "RB2.B", "M3.D", "MP.S", "MP.B", "MSU1.S", "MSU1.B")
    return block


def main():
    parser = argparse.ArgumentParser(description="write the LNA's schematic and symbol")
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--out", default="build")
    args = parser.parse_args()
    try:
        block = build(load_params(args.params)["sizes"], source=args.params)
    except ParamsError as error:
        print(f"design.py: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    for folder in ("spice", "sym"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    (out / "spice" / f"{block.name}.spice").write_text(block.spice())
    (out / "sym" / f"{block.name}.sym").write_text(block.symbol())


if __name__ == "__main__":
    sys.exit(main())
