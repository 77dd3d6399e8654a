import argparse
import json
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


def build(sizes, name="uwb_lna"):
    """The LNA as a Block from the sizes that sizing.py chose."""
    block = Block(name, PORTS, source="blocks/uwb_lna/design.py")
    cells = {}

    def cell(key, function, *args, **kwargs):
        if key not in cells:
            cells[key] = function(f"{name}_{key}", *args, **kwargs)
        return cells[key]

    def mos(key, kind, size):
        return cell(key, nmos if kind == "n" else pmos, size["w"], size["l"], size["nf"], ring=size.get("ring", 0.5))

    def coil(key):
        w, s, d, turns = sizes[key]
        return cell(key, inductor, w, s, d, turns)

    def cap(key):
        w, l, cols, rows = sizes[key]
        return cell(key, cmim_array, w, l, cols, rows)

    def res(key):
        kind, w, l, units = sizes[key]
        return cell(key, rppd_array if kind == "rppd" else rsil_array, w, l, units, "series")

    def join(net, *terminals):
        block.connect(net, *terminals)

    # RF INPUT AND COMMON GATE
    block.place("PAD", cell("pad", rf_pad, sizes["pad"]))
    block.place("LS", coil("ls"))
    block.place("M1", mos("m1", "n", sizes["m1"]))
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
    block.place("M2", mos("m2", "n", sizes["m2"]))
    block.place("LD", coil("ld"))
    join("G2", "C1.BOT", "RB2.A", "M2.G")
    join("N2D", "M2.D", "LD.LB")
    block.connect("N1D", "C1.TOP")
    block.connect("X", "M2.S")

    # COMMON DRAIN, OUTPUT COIL, M4 AND M6
    block.place("C2", cap("c2"))
    block.place("RB3", res("rb3"))
    block.place("M3", mos("m3", "n", sizes["m3"]))
    block.place("LO", coil("lo"))
    block.place("M4", mos("m4", "n", sizes["m4"]))
    block.place("M6", mos("m6", "n", sizes["m6"]))
    block.connect("N2D", "C2.TOP")
    join("G3", "C2.BOT", "RB3.A", "M3.G")
    join("SO", "M3.S", "LO.LA")
    join("RFOUT", "LO.LB", "M4.D", "M6.D", "M6.G")

    # CONSTANT-GM REFERENCE WITH START-UP
    units = dict(zip(LEGS, sizes["legs"]))
    block.place("MP", cell("mp", mirror, **sizes["mirror"], ratios=[units[leg] for leg in LEGS], kind="pmos"))
    block.place("MN1", mos("mn1", "n", sizes["mn1"]))
    block.place("MN2", mos("mn2", "n", sizes["mn2"]))
    block.place("RS", res("rs"))
    join("VBP", "MP.G", "MP.D1", "MN2.D")
    join("VBN", "MP.D0", "MN1.D", "MN1.G", "MN2.G")
    join("RSN", "MN2.S", "RS.A")
    block.place("MSU1", mos("msu1", "p", sizes["startup_pull"]))
    block.place("MSU2", mos("msu2", "n", sizes["switch"]))
    block.place("MSU3", mos("msu3", "n", sizes["switch"]))
    join("SU", "MSU1.D", "MSU2.D", "MSU3.G")
    block.connect("VBN", "MSU2.G")
    block.connect("VBP", "MSU3.D")

    # M1 BIAS: FIXED AND TRIM LEGS INTO M1'S REPLICA
    block.place("MB1", mos("mb1", "n", sizes["mb1"]))
    block.place("RG1", res("rg1"))
    block.place("CG1", cap("cg1"))
    join("GB1", "MP.D2", "MB1.D", "MB1.G", "RG1.A")
    join("G1", "RG1.B", "CG1.TOP", "M1.G")
    for bit in range(3):
        block.place(f"MT{bit}", mos("switch", "n", sizes["switch"]))
        join(f"LEG{bit}", f"MP.D{3 + bit}", f"MT{bit}.D")
        block.connect(f"TRIM{bit}", f"MT{bit}.G")
        block.connect("GB1", f"MT{bit}.S")

    # FOLLOWER REPLICA AND M4 BIAS
    block.place("MR3", mos("mr3", "n", sizes["mr3"]))
    block.place("MR4", mos("mr4", "n", sizes["mr4"]))
    block.place("MB4", mos("mr4", "n", sizes["mr4"]))
    join("VR3", "MP.D6", "MR3.D", "MR3.G", "RB3.B")
    join("SR", "MR3.S", "MR4.D")
    join("GB4", "MP.D7", "MB4.D", "MB4.G", "MR4.G", "M4.G")

    # POWER-DOWN
    for key, node in (("MPD1", "VBN"), ("MPD2", "SU"), ("MPD3", "G1"), ("MPD4", "VR3"), ("MPD5", "GB4")):
        block.place(key, mos("switch", "n", sizes["switch"]))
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
    sizes = json.loads(Path(args.params).read_text())["sizes"]
    block = build(sizes)
    out = Path(args.out)
    for folder in ("spice", "sym"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    (out / "spice" / f"{block.name}.spice").write_text(block.spice())
    (out / "sym" / f"{block.name}.sym").write_text(block.symbol())


if __name__ == "__main__":
    main()
