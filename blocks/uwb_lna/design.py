import argparse
import json
import math
import reprlib
import sys
from pathlib import Path

from furb.block import Block
from furb.draw import Box, nm
from furb.primitives.capacitor import cmim_array
from furb.primitives.guard_ring import guard_ring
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
CORE_SWITCHES = ("MPD3", "MPD4", "MPD5", "MPD6")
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
    # MPD3 to MPD6 switch the bias of M1 to M4 and sit with them inside the core's guard ring, as a cell of
    # their own name so that the guard-ring rule can tell them from the switches outside
    for key, node in (("MPD1", "VBN"), ("MPD2", "SU"), ("MPD3", "G1"), ("MPD4", "VR3T"), ("MPD5", "GB4"),
                      ("MPD6", "G2")):
        block.place(key, mos("core_switch" if key in CORE_SWITCHES else "switch", "n", "switch"))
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

    floorplan(block)
    # the RF core's guard ring: a p+ ring on VSS round M1 to M6 and their bias switches
    inner = core_box(block)
    block.place("GR", cell("guard", "the core's outline", guard_ring, round(inner.width / 1000, 2),
                           round(inner.height / 1000, 2), GUARD_RING), at=(inner.left / 1000, inner.bottom / 1000))
    block.connect("VSS", "GR.VSS")
    return block


# LAYOUT
# Placement follows the plan's section on the layout: the pad and five coils in two rows whose pins face a strip
# between them, each winding at least the larger outer diameter from every other winding and from the pad, the
# RF core in the strip inside one guard ring, the bias and the trim DAC beside the pad.
TOP_ROW = ("LS", "L1", "LD")
BOTTOM_ROW = ("LG", "LO")
CORE = ("M1", "M2", "M3", "M4", "M6", *CORE_SWITCHES)
GUARD_RING = 2.0          # um, width of the core's p+ ring
GUARD_MARGIN = 6.0        # um from the core's cells to the ring, room for the stacks and wires inside it
GAP = 6.0                 # um between the cells of the strip, room for stubs and wires
ROW_GAP = 8.0             # um between the cells of the bias rows, which take more stubs a cell
COIL_MARGIN = 2.0         # um over the least spacing of two windings
STRIP = 120.0             # um between the tie rings of the two coil rows
AREA_MOST = 0.7           # mm2, the plan's target for the block's area (section 8, the layout)


def _layer_box(instance, layer):
    """The outline of one layer of the instance's cell, in block nm."""
    cell = instance.cell
    local = cell.canvas.top.bbox_per_layer(cell.canvas.layout.find_layer(*cell.kit.layer(layer)))
    return instance.box(Box(local.left, local.bottom, local.right, local.top))


def _winding(instance):
    """The coil's or pad's outline on its top metal in block nm, and its outer diameter in nm."""
    box = _layer_box(instance, "TopMetal2")
    return box, max(box.width, box.height)


def _distance(a, b):
    dx = max(0, a.left - b.right, b.left - a.right)
    dy = max(0, a.bottom - b.top, b.bottom - a.top)
    return math.hypot(dx, dy)


def coil_spacing(block):
    """Each pair of windings (and the pad) with its spacing and the larger outer diameter, in um."""
    keys = ["PAD", *TOP_ROW, *BOTTOM_ROW]
    outlines = {key: _winding(block.instances[key]) for key in keys}
    pairs = []
    for n, a in enumerate(keys):
        for b in keys[n + 1:]:
            (box_a, d_a), (box_b, d_b) = outlines[a], outlines[b]
            pairs.append((a, b, _distance(box_a, box_b) / 1000, max(d_a, d_b) / 1000))
    return pairs


def check_floorplan(pairs, area):
    """What the floorplan misses: a pair of windings (or the pad) closer than the larger outer diameter, or an
    area at or over AREA_MOST mm2; pairs as coil_spacing writes them."""
    problems = [f"{a} and {b} are {gap:.2f} um apart, under the larger outer diameter {diameter:.2f} um"
                for a, b, gap, diameter in pairs if gap < diameter]
    if area >= AREA_MOST:
        problems.append(f"area {area:.4f} mm2 is not under {AREA_MOST} mm2")
    return problems


def _bounds(instance):
    """The cell's outline in block nm where it stands now."""
    box = instance.cell.canvas.bounds()
    return instance.box(Box(box.left, box.bottom, box.right, box.top))


def _put(block, key, left, bottom, orientation="R0"):
    """Places key with its outline's lower-left corner at (left, bottom) in um."""
    instance = block.instances[key]
    instance.orientation = orientation
    instance.at = (0.0, 0.0)
    box = _bounds(instance)
    instance.at = (round(left - box.left / 1000, 2), round(bottom - box.bottom / 1000, 2))
    return _bounds(instance)


def _pack(block, keys, left, bottom, right, gap=GAP):
    """keys in rows from (left, bottom) up, each row as far as right; returns the top of the last row in um."""
    x, y, row_top = left, bottom, bottom
    for key in keys:
        width = _bounds(block.instances[key]).width / 1000
        if x > left and x + width > right:
            x, y = left, row_top + gap
        placed = _put(block, key, x, y)
        x = placed.right / 1000 + gap
        row_top = max(row_top, placed.top / 1000)
    return row_top


def floorplan(block):
    """Where each cell stands, in um; the block's lower-left corner ends at the origin.

    LS and LG face each other across the strip, with M1 between them, so that M1's source and gate reach their
    coils across the strip's height; L1 and LD follow LS in the top row, LO follows LG in the bottom row.
    """
    inst = block.instances
    outline = {key: _winding(inst[key]) for key in (*TOP_ROW, *BOTTOM_ROW)}
    radius = {key: outline[key][0].width / 2000 for key in outline}
    diameter = {key: outline[key][1] / 1000 for key in outline}

    def after(before, key, x):
        return x + radius[before] + radius[key] + max(diameter[before], diameter[key]) + COIL_MARGIN

    # COILS: the top row's pins face down at y = top, the bottom row's face up at y = 0; each coil's tie ring
    # reaches 6.5 um past its pins. The pad heads the top row, its exit down towards the strip.
    top = STRIP + 2 * 6.5
    _put(block, "PAD", 0, 0, "R180")
    pad_box, pad_side = _winding(inst["PAD"])
    inst["PAD"].at = (round(inst["PAD"].at[0] - pad_box.left / 1000, 2),
                      round(inst["PAD"].at[1] + top - pad_box.bottom / 1000, 2))
    pad_box, pad_side = _winding(inst["PAD"])
    x = pad_box.right / 1000 + max(pad_side / 1000, diameter[TOP_ROW[0]]) + radius[TOP_ROW[0]] + COIL_MARGIN
    for n, key in enumerate(TOP_ROW):
        if n:
            x = after(TOP_ROW[n - 1], key, x)
        inst[key].at, inst[key].orientation = (round(x, 2), round(top, 2)), "R0"
    # LG under LS
    x = inst[TOP_ROW[0]].at[0]
    for n, key in enumerate(BOTTOM_ROW):
        if n:
            x = after(BOTTOM_ROW[n - 1], key, x)
        inst[key].at, inst[key].orientation = (round(x, 2), 0.0), "MX"

    # THE STRIP: the core in a row inside the guard ring, caps and their bias resistors above it
    strip_bottom = 6.5
    ls_x, l1_x, ld_x = (inst[key].at[0] for key in TOP_ROW)
    lo_x = inst["LO"].at[0]
    core_bottom = strip_bottom + GAP + GUARD_RING + GUARD_MARGIN
    # each group stands at its coils or, where the group before reaches further, beside it
    x = None
    for keys, wanted in ((("M1", "R1", "MPD3"), ls_x - 10), (("MPD6", "M2"), (l1_x + ld_x) / 2 - 40),
                         (("M3", "M4", "M6", "MPD4", "MPD5"), lo_x - 20)):
        x = wanted if x is None else max(wanted, x)
        for key in keys:
            x = _put(block, key, x, core_bottom).right / 1000 + GAP
    core = core_box(block)
    above = core.top / 1000 + GUARD_RING + GAP
    x = _bounds(inst["M1"]).left / 1000
    for key in ("CG1", "RG1", "C1", "RB2", "C4", "RB4", "C2", "RB3"):
        x = _put(block, key, x, above).right / 1000 + GAP
    _put(block, "CX", core.right / 1000 + GUARD_RING + 2 * GAP, strip_bottom + GAP, "R90")

    # BIAS AND TRIM: the mirror upright under the pad, the rest in rows beside it as far as LG, and M1's
    # replica resistors beside LO
    lg, lo = _bounds(inst["LG"]), _bounds(inst["LO"])
    bottom = -lg.height / 1000 + 6.5
    mirror = _put(block, "MP", pad_box.left / 1000 - 10, bottom, "R90")
    rows = ["MN1", "MN2", "RS", "MRS", "MSU1", "MSU2", "MSU3", "MPD1", "MPD2", "MPU", "MPDP", "MPDN",
            "MB1", "MC1", "RSH", "MSK", "MFD", "MR3", "MR4", "RD3",
            *(f"{kind}{bit}" for bit in range(3) for kind in ("MT", "MTP", "MTN"))]
    _pack(block, rows, mirror.right / 1000 + ROW_GAP, bottom, lg.left / 1000 - ROW_GAP, ROW_GAP)
    _pack(block, ["R1R", "RSR"], lo.right / 1000 + 2 * GAP, bottom, lo.right / 1000 + 2 * GAP + 40)

    # the block's lower-left corner to the origin
    cells = [_bounds(instance) for key, instance in inst.items()]
    left = min(box.left for box in cells) / 1000
    low = min(box.bottom for box in cells) / 1000
    for instance in inst.values():
        instance.at = (round(instance.at[0] - left, 2), round(instance.at[1] - low, 2))


# WIRING
# The RF nets run on TopMetal1 and TopMetal2, 2.2 um wide (over TopMetal2's least width and as wide as the pad of
# a 2 x 2 TopVia1 array), so that 100 um of line adds about 1 ohm; the bias and supply nets run on Metal3 and
# Metal4, 0.38 um wide (the pad that a single via needs for the least area) and 0.6 um for the supplies and the
# gates that the caps drive.
RF_NETS = ("RFIN", "GM1", "G1", "N1D", "N1L", "X", "N2D", "SO", "RFOUT")
RF_WIDTH = 2.2
RF_PITCH = 4.0
BIAS_WIDTH = 0.38
WIDE_NETS = {"VDD": 0.6, "VSS": 0.6, "G2": 0.6, "G3": 0.6, "G4": 0.6}
BIAS_PITCH = 1.0
EDGE_PORTS = ("VDD", "VSS", "PD", "TRIM2", "TRIM1", "TRIM0")
EDGE_STEP = 12.0          # um between the bias ports at the bottom edge


def keepouts(block):
    """The coils' IND areas and the pad's square in block nm: no wire of another net enters them."""
    return [*(_layer_box(block.instances[key], "IND") for key in (*TOP_ROW, *BOTTOM_ROW)),
            _layer_box(block.instances["PAD"], "dfpad")]


def wire(block, kit):
    """Routes every net of the block; returns what could not be joined."""
    from furb.route import Pass, route_block
    cx = _bounds(block.instances["CX"])
    mirror = _bounds(block.instances["MP"])
    # RFOUT leaves at the right edge over CX, the nearest edge to M4 and LO that no coil stands at
    rf = Pass(RF_NETS, [("TopMetal1", "h"), ("TopMetal2", "v")], nm(RF_PITCH), nm(RF_WIDTH),
              edge=[("RFOUT", "right", cx.top + nm(8))])
    bias_nets = [net for net in block.nets if net not in RF_NETS and net not in ("VDD", "VSS")] + ["VDD", "VSS"]
    edge = [(net, "bottom", mirror.left + nm(EDGE_STEP) * (n + 1)) for n, net in enumerate(EDGE_PORTS)]
    bias = Pass(bias_nets, [("Metal3", "h"), ("Metal4", "v")], nm(BIAS_PITCH), nm(BIAS_WIDTH),
                {net: nm(width) for net, width in WIDE_NETS.items()}, counts=(1,), edge=edge)
    missing = route_block(block, kit, [rf, bias], keepouts(block))
    # RFIN's port is the pad itself
    pad_layer, pad_box = block.instances["PAD"].port("PAD")
    block.pin("RFIN", pad_layer, pad_box)
    return missing


def rf_wiring(block, kit):
    """Each RF net's wire on each metal: length in um, width in um and DC resistance in ohm, from the drawn
    routes (stubs included) and the kit's sheet resistance (RPSQ of the layer stack); vias are left out."""
    rows = []
    for net in RF_NETS:
        for metal in ("TopMetal1", "TopMetal2"):
            routes = [route for route in block.routes if route.net == net and route.layer == metal]
            if not routes:
                continue
            length = sum(abs(x2 - x1) + abs(y2 - y1) for route in routes
                         for (x1, y1), (x2, y2) in zip(route.points, route.points[1:])) / 1000
            width = max(route.width for route in routes) / 1000
            rows.append((net, metal, length, width, kit.conductor(metal)["RPSQ"] * length / width))
    return rows


def core_cell(name, key):
    """The cell name of a core device, as build() names it, so that the description names a device that is not
    placed too."""
    return f"{name}_{'core_switch' if key in CORE_SWITCHES else key.lower()}"


def core_box(block):
    """The inner box of the core's guard ring, in block nm: the core's cells and GUARD_MARGIN round them."""
    boxes = [_bounds(block.instances[key]) for key in CORE]
    margin = nm(GUARD_MARGIN)
    return Box(min(b.left for b in boxes) - margin, min(b.bottom for b in boxes) - margin,
               max(b.right for b in boxes) + margin, max(b.top for b in boxes) + margin)


def main():
    parser = argparse.ArgumentParser(description="write the LNA's schematic and symbol")
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--out", default="build")
    parser.add_argument("--gds", action="store_true", help="draw and route the layout as well")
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
    if args.gds:
        return write_layout(block, out)
    return 0


def write_layout(block, out):
    """The block's GDS, its core description for the guard-ring rule and its report; 1 where a net is left
    open."""
    from furb.primitives.fingers import load_kit
    kit = load_kit("ihp-sg13g2")
    missing = wire(block, kit)
    canvas = block.layout(kit)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    canvas.write(out / "gds" / f"{block.name}.gds")
    # the ring's cell name is written whether or not the ring is placed, so that the rule can miss it
    core = {"ring": f"{block.name}_guard", "devices": sorted({core_cell(block.name, key) for key in CORE})}
    (out / "gds" / f"{block.name}.core.json").write_text(json.dumps(core, indent=1) + "\n")
    from furb.views.lef import lef
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "lef" / f"{block.name}.lef").write_text(
        lef(block.name, canvas.layout, canvas.top, kit, [(pin.net, pin.layer, pin.box) for pin in block.pins],
            outputs=("RFOUT",)))
    bounds = canvas.bounds()
    area = bounds.width() * bounds.height() / 1e12
    pairs = coil_spacing(block)
    problems = check_floorplan(pairs, area)
    lines = [f"# generated by blocks/uwb_lna/design.py --gds from blocks/uwb_lna/params.json",
             f"area: {bounds.width() / 1000:.2f} x {bounds.height() / 1000:.2f} um = {area:.4f} mm2",
             *(f"spacing {a}-{b}: {gap:.1f} um, larger outer diameter {d:.1f} um" for a, b, gap, d in pairs),
             *(f"rf {net} {metal}: {length:.1f} um of {width:.2f} um, {ohm:.2f} ohm"
               for net, metal, length, width, ohm in rf_wiring(block, kit)),
             *(f"open: {item}" for item in missing), *(f"floorplan: {item}" for item in problems)]
    (out / "gds" / f"{block.name}.report.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if missing or problems else 0


if __name__ == "__main__":
    sys.exit(main())
