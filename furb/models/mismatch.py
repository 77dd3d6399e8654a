import argparse
import math

from furb import grid
from furb import kit as kits
from furb.measure import ngspice
from furb.primitives.params import check_positive, check_whole

# The kit gives every transistor instance its own draw (agauss, one sigma):
#   delvto = delvto_mm / sqrt(w l / um2), factuo = 1 + factuo_mm / sqrt(w l / um2), w + dw_mm, l + dl_mm.
# An extracted cell has one instance per finger, so a device of n fingers averages n draws.


def device_sigma(mismatch, finger_um, length_um, fingers, gm_over_id):
    """Relative sigma of one device's drain current in saturation."""
    check_positive("finger width", finger_um)
    check_positive("length", length_um)
    check_positive("gm/Id", gm_over_id)
    check_whole("fingers", fingers)
    area = finger_um * length_um
    per_finger = [
        gm_over_id * mismatch["delvto"] / math.sqrt(area),
        mismatch["factuo"] / math.sqrt(area),
        mismatch["dw"] * 1e6 / finger_um,
        mismatch["dl"] * 1e6 / length_um,
    ]
    return math.sqrt(sum(term * term for term in per_finger) / fingers)


def ratio_sigma(mismatch, finger_um, length_um, fingers_in, fingers_out, gm_over_id):
    """Relative sigma of an output current over the input current of a mirror."""
    return math.hypot(device_sigma(mismatch, finger_um, length_um, fingers_in, gm_over_id),
                      device_sigma(mismatch, finger_um, length_um, fingers_out, gm_over_id))


# SECOND SIMULATION
# A mirror of bare per-finger kit instances, one ngspice run per sample, to hold the hand sigma against.
def _deck(kit, kind, finger_um, length_um, fingers_in, fingers_out, current, seed, mismatch):
    model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[kind]
    corner = "mos_tt_mismatch" if mismatch else "mos_tt"
    library = f".lib {kit.root}/libs.tech/ngspice/models/cornerMOSlv.lib {corner}"
    rail, source = ("0", f"Iin vsup d0 {current:.6g}") if kind == "nmos" else ("vsup", f"Iin d0 0 {current:.6g}")
    lines = [f"mirror of bare {model} instances", library,
             f".option seed={seed}", "Vsup vsup 0 1.2", source, "Vdiode d0 g 0",
             "Ehold h 0 d0 0 1", "Vout h d1 0"]
    for name, drain, count in (("in", "d0", fingers_in), ("out", "d1", fingers_out)):
        for index in range(count):
            lines.append(f"X{name}{index} {drain} g {rail} {rail} {model} w={finger_um:g}u l={length_um:g}u ng=1")
    sign = "" if kind == "nmos" else "-"
    lines += [".control", "set num_threads=1", "op", f"let ratio = {sign}i(vout) / {current:.6g} * {fingers_in} / {fingers_out}",
              'echo "ratio = $&ratio"', f'echo "gm = $&@n.xin0.n{model}[gm]"', ".endc", ".end"]
    return lines


def simulate(kind, finger_um, length_um, fingers_in, fingers_out, current, seed=1, mismatch=True,
             kit_name="ihp-sg13g2"):
    """(output over input current, gm of one input finger) from ngspice."""
    kit = kits.load(kit_name)
    lines = _deck(kit, kind, finger_um, length_um, fingers_in, fingers_out, current, seed, mismatch)
    found = ngspice.figures(ngspice.run(lines, {}, kit_name))
    return ngspice.require(found, "ratio"), ngspice.require(found, "gm")


# GRID MIRRORS
def bench_point(parameters):
    """Finger width, input current and the finger counts of D0 and D1 of a grid mirror on its bench."""
    from furb.benches import UNIT_CURRENT
    w, l, nf, ratios = (parameters[key] for key in ("w", "l", "nf", "ratios"))
    return w / nf, UNIT_CURRENT * w / l * ratios[0], ratios[0] * nf, ratios[1] * nf


def mirror_sigma(mismatch, parameters, gm):
    """(unit area in um2, gm/Id, hand sigma of D1 over D0) of a grid mirror, from the gm of one input finger."""
    finger, current, fingers_in, fingers_out = bench_point(parameters)
    l = parameters["l"]
    gm_over_id = gm / (current / fingers_in)
    sigma = ratio_sigma(mismatch, finger, l, fingers_in, fingers_out, gm_over_id)
    return finger * l * parameters["nf"], gm_over_id, sigma


def grid_table(kit_name="ihp-sg13g2"):
    """Hand sigma of output D1 over D0 for every mirror of the grid, at its bench current, tt and 27 degC."""
    kit = kits.load(kit_name)
    rows = []
    for name, parameters in grid.of_primitive("mirror.mirror"):
        kind = parameters["kind"]
        finger, current, fingers_in, fingers_out = bench_point(parameters)
        _, gm = simulate(kind, finger, parameters["l"], fingers_in, fingers_out, current, mismatch=False,
                         kit_name=kit_name)
        rows.append((name, *mirror_sigma(kit.mismatch(kind), parameters, gm)))
    return rows


def main():
    argparse.ArgumentParser(description="hand sigma of the grid's mirrors from the kit's mismatch model").parse_args()
    print("| cell | unit area (um2) | gm/Id (1/V) | hand sigma/mean of D1/D0 |")
    print("|---|---:|---:|---:|")
    for name, area, gm_over_id, sigma in grid_table():
        print(f"| {name} | {area:g} | {gm_over_id:.2f} | {sigma * 100:.3f} % |")


if __name__ == "__main__":
    main()
