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
# trim legs into the top of M1's replica stack, then the follower's replica stack
LEGS = ["ref_n", "ref_p", "fixed", "trim0", "trim1", "trim2", "follower"]
RESISTORS = {"rppd": rppd_array, "rsil": rsil_array}
COILS = ("ls", "lg", "l1", "ld", "lo")
CAPS = ("cx", "c1", "c2", "c4", "cg1")
RESISTOR_KEYS = ("r1", "r1r", "rsr", "rb2", "rb3", "rb4", "rd3", "rg1", "rs", "rsh")
MOS = ("m1", "m2", "m3", "m4", "m6", "mb1", "mc1", "msk", "mr3", "mr4", "mn1", "mn2", "msu2", "msu3", "switch",
       "pswitch", "trim_switch", "rs_switch", "startup_pull")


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
DRAINS = ("X", "VDD")
DRAIN = Value(" or ".join(f'"{drain}"' for drain in DRAINS), lambda value: isinstance(value, str) and value in DRAINS)

# Only the form is checked here. The primitives check each number further (grid, kit minimum) and their refusal
# is passed on with the key it came from.
SIZES_FORM = Record({
    "pad": NUMBER,
    "m3_drain": DRAIN,
    **{key: Row(("w", "s", "d", "turns"), (NUMBER, NUMBER, NUMBER, INTEGER)) for key in COILS},
    **{key: Record({"w": NUMBER, "l": NUMBER, "nf": INTEGER}, {"ring": NUMBER}) for key in MOS},
    "mirror": Record({"w": NUMBER, "l": NUMBER, "nf": INTEGER}, {"rows": INTEGER, "ring": NUMBER}),
    "legs": Row(LEGS, [COUNT] * len(LEGS)),
    **{key: Row(("w", "l", "cols", "rows"), (NUMBER, NUMBER, INTEGER, INTEGER)) for key in CAPS},
    **{key: Row(("kind", "w", "l", "units"), (KIND, NUMBER, NUMBER, INTEGER)) for key in RESISTOR_KEYS},
}, expected="an object of the block's sizes, as sizing.py writes them")
PARAMS_FORM = Record({"generated": TEXT, "sizes": SIZES_FORM, "points": OBJECT, "supply_spread": NUMBER,
                      "samples": OBJECT, "cannot_close": TEXTS})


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
    # M1's gate reaches its bypassed bias node G1 through the gate coil LG, which with M1's Cgs lifts the input
    # stage's transconductance towards the upper band edge, so that a small R1 holds S11 with less noise
    block.place("PAD", cell("pad", "pad", rf_pad, sizes["pad"]))
    block.place("LS", coil("ls"))
    block.place("M1", mos("m1", "n"))
    block.place("LG", coil("lg"))
    join("GM1", "M1.G", "LG.LA")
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

    # COMMON DRAIN, OUTPUT COIL, DRIVEN M4 AND M6
    # M3's drain sits at X, so that M2's current feeds M1 and M3 alike, or at VDD, which leaves M3 the headroom
    # that X takes; sizes.m3_drain says which. M4's gate is AC-coupled from N1D, so M4 pulls RFOUT down while M3
    # pushes it up.
    block.place("C2", cap("c2"))
    block.place("RB3", res("rb3"))
    block.place("M3", mos("m3", "n"))
    block.place("LO", coil("lo"))
    block.place("M4", mos("m4", "n"))
    block.place("M6", mos("m6", "n"))
    block.place("C4", cap("c4"))
    block.place("RB4", res("rb4"))
    block.connect("N2D", "C2.TOP")
    block.connect(sizes["m3_drain"], "M3.D")
    join("G3", "C2.BOT", "RB3.A", "M3.G")
    join("SO", "M3.S", "LO.LA")
    join("RFOUT", "LO.LB", "M4.D", "M6.D", "M6.G")
    block.connect("N1D", "C4.TOP")
    join("G4", "C4.BOT", "RB4.A", "M4.G")

    # THRESHOLD REFERENCE WITH START-UP
    # MN1's gate-source voltage stands across RS, and MN2, a follower on MN1's drain, feeds RS from MP's diode
    # leg. MN1 runs at the current where its Vgs hardly moves with temperature, so the current follows rppd.
    # MSU1 lifts SU while RSN is low, MSU3 then draws current from VBP, and MSU2 pulls SU back down once RSN has
    # risen.
    block.place("MP", cell("mp", "mirror and sizes.legs", mirror, **sizes["mirror"], ratios=sizes["legs"],
                           kind="pmos"))
    block.place("MN1", mos("mn1", "n"))
    block.place("MN2", mos("mn2", "n"))
    block.place("RS", res("rs"))
    join("VBN", "MP.D0", "MN1.D", "MN2.G")
    join("VBP", "MP.G", "MP.D1", "MN2.D")
    join("RSN", "MN2.S", "RS.A", "MN1.G")
    block.place("MRS", mos("rs_switch", "n"))
    join("RSB", "RS.B", "MRS.D")
    block.place("MSU1", mos("msu1", "p", "startup_pull"))
    block.place("MSU2", mos("msu2", "n"))
    block.place("MSU3", mos("msu3", "n"))
    join("SU", "MSU1.D", "MSU2.D", "MSU3.G")
    block.connect("RSN", "MSU2.G")
    block.connect("VBP", "MSU3.D")

    # M1 BIAS: A REPLICA STACK WHOSE MB1 SEES M1'S VDS
    # MB1, R1R and MC1 copy M1, R1 and M2 at their current densities, and MC1's gate sits on M2's feed, so MB1's
    # drain follows N1D. RSR in MB1's source stands for what M1's source sees at DC, Ls's Rdc beside the 50 ohm
    # source. A diode MB1 would sit 0.1 V under N1D at ff 125 degC and 0.18 V over it at ss -40 degC, and M1
    # would copy it 15 % apart.
    # RSH, carrying MSK's copy of MN1's current, holds MB1's gate GB1 under the stack's top T1.
    block.place("MB1", mos("mb1", "n"))
    block.place("MC1", mos("mc1", "n"))
    block.place("R1R", res("r1r"))
    block.place("RSR", res("rsr"))
    block.place("RSH", res("rsh"))
    block.place("MSK", mos("msk", "n"))
    block.place("RG1", res("rg1"))
    block.place("CG1", cap("cg1"))
    join("T1", "MP.D2", "MC1.D", "RSH.A")
    join("XR", "MC1.S", "R1R.A")
    join("D1R", "R1R.B", "MB1.D")
    join("S1R", "MB1.S", "RSR.A")
    join("GB1", "RSH.B", "MB1.G", "MSK.D", "RG1.A")
    block.connect("RSN", "MSK.G")
    join("G1", "RG1.B", "CG1.TOP", "LG.LB")

    # TRIM: PMOS SWITCHES FROM THE 1, 2 AND 4 UNIT LEGS TO T1, EACH DRIVEN BY AN INVERTER OF ITS BIT
    for bit in range(3):
        block.place(f"MT{bit}", mos("trim_switch", "p"))
        block.place(f"MTP{bit}", mos("pswitch", "p"))
        block.place(f"MTN{bit}", mos("switch", "n"))
        join(f"LEG{bit}", f"MP.D{3 + bit}", f"MT{bit}.S")
        block.connect("T1", f"MT{bit}.D")
        join(f"TRIM{bit}B", f"MT{bit}.G", f"MTP{bit}.D", f"MTN{bit}.D")
        block.connect(f"TRIM{bit}", f"MTP{bit}.G", f"MTN{bit}.G")

    # FOLLOWER REPLICA AND M4 BIAS
    # One leg runs down MR3 over the MR4 diode, copies of fingers of M3 and of M4, so that one current defines
    # VR3T, VR3 and GB4. RD3 in MR3's drain drops VR3, M3's bias, under MR3's gate, so RFOUT settles that drop
    # under GB4 and M3 gains the same in Vds at X; with RFOUT at GB4 M3 sat in triode at ss -40 degC.
    block.place("MR3", mos("mr3", "n"))
    block.place("MR4", mos("mr4", "n"))
    block.place("RD3", res("rd3"))
    join("VR3T", "MP.D6", "MR3.G", "RD3.A")
    join("VR3", "RD3.B", "MR3.D", "RB3.B")
    join("GB4", "MR3.S", "MR4.D", "MR4.G", "RB4.B")

    # POWER-DOWN
    # NMOS switches take every NMOS bias gate and M2's gate to VSS; a PMOS switch lifts the mirror's gate VBP to
    # VDD, and another, off under PD, is RB2's feed G2F from VDD. MRS, on while PD = 0, opens RS's foot under PD,
    # so MN2's leakage from VBP at VDD finds no path to VSS.
    for key, node in (("MPD1", "VBN"), ("MPD2", "SU"), ("MPD3", "G1"), ("MPD4", "VR3T"), ("MPD5", "GB4"),
                      ("MPD6", "G2")):
        block.place(key, mos("switch", "n"))
        block.connect(node, f"{key}.D")
        block.connect("PD", f"{key}.G")
    block.place("MPDP", mos("pswitch", "p"))
    block.place("MPDN", mos("switch", "n"))
    join("PDB", "MPDP.D", "MPDN.D")
    block.place("MPU", mos("pswitch", "p"))
    join("VBP", "MPU.D")
    block.connect("PDB", "MPU.G", "MRS.G")
    block.place("MFD", mos("pswitch", "p"))
    join("G2F", "MFD.D", "RB2.B", "MC1.G")
    block.connect("PD", "MSU1.G", "MPDP.G", "MPDN.G", "MFD.G")

    # SUPPLIES
    supply = [f"{key}.VSS" for key in ("PAD", "LS", "LG", "L1", "LD", "LO")]
    grounded = ["LS.LB", "CX.BOT", "CG1.BOT", "MRS.S", "MN1.S", "MSU2.S", "MSU3.S", "RSR.B", "MSK.S", "MR4.S",
                "M4.S", "M6.S", "MPDN.S", *(f"MTN{bit}.S" for bit in range(3))]
    grounded += [f"{key}.S" for key in ("MPD1", "MPD2", "MPD3", "MPD4", "MPD5", "MPD6")]
    mos_cells = {key: item.cell for key, item in block.instances.items()
                 if item.cell.port_names == ["D", "G", "S", "B"]}
    p_side = [key for key, item in mos_cells.items() if item.parameters["kind"] == "pmos"]
    bodies = [f"{key}.B" for key in mos_cells if key not in p_side]
    subs = [f"{key}.SUB" for key, item in block.instances.items() if "SUB" in item.cell.port_names]
    join("VSS", *supply, *grounded, *bodies, *subs)
    # every PMOS sits in a well on VDD
    sources = ["MSU1.S", "MPDP.S", "MPU.S", "MFD.S", *(f"MTP{bit}.S" for bit in range(3))]
    join("VDD", "LD.LA", "MP.S", "MP.B", *sources, *(f"{key}.B" for key in p_side))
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
