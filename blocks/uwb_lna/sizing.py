import argparse
import json
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blocks.uwb_lna.design import PARAMS, build  # noqa: E402
from furb.measure import ngspice  # noqa: E402

# SIZES
# Lengths in um. Coils are (w, s, d, turns); capacitors (w, l, cols, rows) of cap_cmim; resistors (kind, w, l,
# units in series). M1's replica stack (MB1, MC1, R1R, RSR) runs at 1/20 of M1, M2, R1 and Ls's Rdc, and the
# follower's at 1/32 of M3 and M4. MN1 sits at its flat-temperature current, and MSK at 5/8 of its width.
SIZES = {
    "pad": 60.0,
    "ls": [4.0, 3.0, 97.5, 4], "l1": [2.0, 2.1, 91.6, 5], "ld": [2.3, 2.1, 113.2, 4], "lo": [4.4, 2.1, 87.3, 4],
    "m1": {"w": 200.0, "l": 0.13, "nf": 40, "ring": 1.0},
    "m2": {"w": 50.0, "l": 0.13, "nf": 10},
    "m3": {"w": 80.0, "l": 0.13, "nf": 16},
    "m4": {"w": 9.6, "l": 0.5, "nf": 2},
    "m6": {"w": 0.3, "l": 0.13, "nf": 1},
    "mb1": {"w": 10.0, "l": 0.13, "nf": 4},
    "mc1": {"w": 2.5, "l": 0.13, "nf": 1},
    "msk": {"w": 2.5, "l": 2.0, "nf": 1},
    "mr3": {"w": 2.5, "l": 0.13, "nf": 1},
    "mr4": {"w": 0.3, "l": 0.5, "nf": 1},
    "mn1": {"w": 4.0, "l": 2.0, "nf": 1},
    "mn2": {"w": 20.0, "l": 1.0, "nf": 4},
    "msu2": {"w": 4.0, "l": 0.5, "nf": 1},
    "msu3": {"w": 0.3, "l": 4.0, "nf": 1},
    "switch": {"w": 1.0, "l": 0.5, "nf": 1},
    "pswitch": {"w": 2.0, "l": 0.5, "nf": 1},
    "trim_switch": {"w": 4.0, "l": 0.13, "nf": 2},
    "rs_switch": {"w": 10.0, "l": 0.13, "nf": 2},
    "startup_pull": {"w": 0.3, "l": 10.0, "nf": 1},
    "mirror": {"w": 2.0, "l": 1.0, "nf": 4, "rows": 2, "ring": 0.5},
    "legs": [8, 8, 14, 1, 2, 4, 1, 1],
    "cx": [18.0, 18.0, 5, 4], "c1": [18.0, 18.0, 5, 2], "c2": [15.0, 15.0, 2, 2], "cg1": [18.0, 18.0, 2, 2],
    "r1": ["rsil", 2.0, 16.0, 1], "r1r": ["rsil", 2.0, 16.0, 20],
    "rsr": ["rsil", 2.0, 14.2, 3], "rb2": ["rppd", 1.0, 19.0, 4], "rb3": ["rppd", 1.0, 19.0, 4],
    "rg1": ["rppd", 1.0, 10.0, 4], "rs": ["rppd", 1.0, 20.0, 4], "rsh": ["rppd", 1.0, 20.0, 6],
}

# POINTS AND LIMITS
CORNERS = {"tt": ("mos_tt", "res_typ", "cap_typ"), "ss": ("mos_ss", "res_wcs", "cap_wcs"),
           "ff": ("mos_ff", "res_bcs", "cap_bcs")}
TEMPS = (-40, 27, 125)
VDD = 1.2
BUDGET_MA = 1.25
HEADROOM_V = 0.05
GM1_LEAST_MS = 13.8
SPREAD_MOST = 1.25

# devices whose operating point is read, as (key, instance path, model)
NMOS = {key: (f"x{key}.xm1", "nsg13_lv_nmos") for key in ("m1", "m2", "m3", "m4", "m6", "mb1", "mc1", "msk", "mn1", "mn2", "mr3",
                                                            "mr4")}
PMOS = {f"mp{index}": (f"xmp.xm{index}", "nsg13_lv_pmos") for index in range(8)}
QUANTITIES = ("ids", "gm", "gmb", "gds", "vds", "vgs", "vdss", "cgg", "cgs", "cgd", "cdb", "csb", "cgsol", "cgdol", "cjs",
              "cjd", "sid")
# saturation is asked of the RF devices, of MB1 and of every mirror leg that is on at code 4 (the fixed leg, the
# 4-unit trim leg, the follower's and M4's), not of the reference's own branches, of M6 (a diode) or of MC1, which
# only sets MB1's drain and may run into triode at ff 125 degC
HEADROOM = ("m1", "m2", "m3", "m4", "mb1", "mr3", "mp2", "mp5", "mp6", "mp7")
# every branch that sizing.py prints, in uA, as (name, device, what it carries)
BRANCHES = (("ref", ("mp0", "mp1"), "the reference's two branches"), ("fixed", ("mp2",), "the fixed leg into T1"),
            ("trim", ("mp3", "mp4", "mp5"), "the trim legs into T1"), ("shift", ("msk",), "MSK, from GB1"),
            ("mb1", ("mb1",), "M1's replica"), ("follower_leg", ("mp6",), "the follower's replica"),
            ("m4_leg", ("mp7",), "M4's bias diode"), ("m1", ("m1",), "M1 and M2"), ("m3", ("m3",), "the follower"))


def operating_point(spice, corner, temp, code=4):
    """Every device's operating point and the supply current, PD = 0, from ngspice on the block's schematic."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = ["uwb_lna operating point", f".temp {temp}", f".include {ROOT / 'models' / 'inductors.lib'}",
             f".include {spice}", f"Vdd vdd 0 {VDD}", "Vpd pd 0 0",
             *(f"Vt{bit} t{bit} 0 {VDD * bits[bit]}" for bit in range(3)),
             "Rsource rfin 0 50", "Cload rfout 0 150f", "XDUT rfin rfout vdd 0 pd t2 t1 t0 uwb_lna",
             ".control", "set num_threads=1", "op", "let idd = -i(vdd)", 'echo "idd = $&idd"']
    for key, (path, model) in {**NMOS, **PMOS}.items():
        for quantity in QUANTITIES:
            lines += [f"let {key}_{quantity} = @n.xdut.{path}.{model}[{quantity}]",
                      f'echo "{key}_{quantity} = $&{key}_{quantity}"']
    lines += [".endc", ".end"]
    mos, res, cap = CORNERS[corner]
    found = ngspice.figures(ngspice.run(lines, {"mos": mos, "res": res, "cap": cap}))
    devices = {key: {quantity: ngspice.require(found, f"{key}_{quantity}") for quantity in QUANTITIES}
               for key in {**NMOS, **PMOS}}
    return ngspice.require(found, "idd"), devices


def budget(idd, devices):
    stack, follower = devices["m1"]["ids"], devices["m3"]["ids"]
    return {"stack_ma": stack * 1e3, "follower_ma": follower * 1e3, "bias_ma": (idd - stack - follower) * 1e3,
            "total_ma": idd * 1e3, "power_mw": idd * VDD * 1e3}


def headroom(devices):
    """Vds - Vdsat in V of every device that must stay saturated."""
    return {key: abs(devices[key]["vds"]) - abs(devices[key]["vdss"]) for key in HEADROOM}


def branches(devices):
    """The current of every branch in uA, as BRANCHES names them."""
    return {name: sum(abs(devices[key]["ids"]) for key in keys) * 1e6 for name, keys, _ in BRANCHES}


def spread(totals):
    """Largest over least of the supply currents of the points; a missing or non-positive value is refused."""
    values = list(totals.values())
    if not values:
        raise ValueError("no supply current to spread")
    for name, value in totals.items():
        if not isinstance(value, (int, float)) or not value > 0:
            raise ValueError(f"{name}: supply current {value!r} is no positive number")
    return max(values) / min(values)


def evaluate(spice, corner, temp):
    from furb.models import lna_hand
    idd, devices = operating_point(spice, corner, temp)
    # the trim DAC at code 0 carries the fixed leg alone; the trim post script takes its floor from this
    _, code0 = operating_point(spice, corner, temp, code=0)
    point = {"budget": budget(idd, devices), "headroom_v": headroom(devices), "branches_ua": branches(devices),
             "gm1_gmb1_ms": (devices["m1"]["gm"] + devices["m1"]["gmb"]) * 1e3,
             # MB1's Vds less M1's: the replica stack holds it near zero (M1 copies MB1 only when they agree)
             "replica_vds_mv": (devices["mb1"]["vds"] - devices["m1"]["vds"]) * 1e3,
             "trim_code0_ua": code0["mb1"]["ids"] * 1e6}
    point.update(lna_hand.figures(devices, SIZES, temp))
    return point


def misses(name, point):
    """What cannot close at one point, with the numbers."""
    found = []
    if point["budget"]["total_ma"] > BUDGET_MA:
        found.append(f"{name}: total {point['budget']['total_ma']:.3f} mA over {BUDGET_MA} mA")
    for key, value in point["headroom_v"].items():
        if value < HEADROOM_V:
            found.append(f"{name}: {key} Vds - Vdsat {value * 1e3:.0f} mV under {HEADROOM_V * 1e3:.0f} mV")
    if name == "ss_125" and point["gm1_gmb1_ms"] < GM1_LEAST_MS:
        found.append(f"{name}: gm1 + gmb1 {point['gm1_gmb1_ms']:.2f} mS under {GM1_LEAST_MS} mS")
    return found


def spread_misses(supply):
    """The spread of the supply current, if it is over SPREAD_MOST."""
    return [f"supply current spread {supply:.3f} over {SPREAD_MOST}"] if supply > SPREAD_MOST else []


def main():
    parser = argparse.ArgumentParser(description="evaluate the LNA's sizes at nine points and write params.json")
    parser.add_argument("--out", default=str(PARAMS))
    args = parser.parse_args()
    points = {}
    with tempfile.TemporaryDirectory() as folder:
        spice = Path(folder) / "uwb_lna.spice"
        spice.write_text(build(SIZES, source="blocks/uwb_lna/sizing.py SIZES").spice())
        for corner in CORNERS:
            for temp in TEMPS:
                points[f"{corner}_{temp}"] = evaluate(spice, corner, temp)
    print("| point | stack mA | follower mA | bias mA | total mA | gm1+gmb1 mS | least Vds-Vdsat mV |"
          " S11 3.9/10.6 dB | gain 3.9/10.6 dB | M6 share |")
    print("|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|")
    found = []
    for name, point in points.items():
        money = point["budget"]
        least = min(point["headroom_v"], key=point["headroom_v"].get)
        print(f"| {name} | {money['stack_ma']:.3f} | {money['follower_ma']:.3f} | {money['bias_ma']:.3f} | "
              f"{money['total_ma']:.3f} | {point['gm1_gmb1_ms']:.2f} | {least} {point['headroom_v'][least] * 1e3:.0f} | "
              f"{point['s11_db'][0]:.1f}/{point['s11_db'][1]:.1f} | {point['gain_db'][0]:.1f}/{point['gain_db'][1]:.1f} | "
              f"{point['m6_share']:.3f} |")
        found += misses(name, point)
    print()
    print("| point | " + " | ".join(f"{name} uA" for name, _, _ in BRANCHES) + " | MB1 - M1 Vds mV |")
    print("|---|" + "---:|" * (len(BRANCHES) + 1))
    for name, point in points.items():
        print(f"| {name} | " + " | ".join(f"{value:.2f}" for value in point["branches_ua"].values()) +
              f" | {point['replica_vds_mv']:.0f} |")
    print("Branches: " + "; ".join(f"{name}, {about}" for name, _, about in BRANCHES) + ".")
    totals = {name: point["budget"]["total_ma"] for name, point in points.items()}
    supply = spread(totals)
    print(f"supply current spread over the nine points: {supply:.3f} (largest {max(totals.values()):.3f} mA at "
          f"{max(totals, key=totals.get)}, least {min(totals.values()):.3f} mA at {min(totals, key=totals.get)}; "
          f"at most {SPREAD_MOST})")
    found += spread_misses(supply)
    for line in found:
        print(f"cannot close: {line}")
    record = {"generated": "by blocks/uwb_lna/sizing.py from its SIZES and ngspice runs of the kit's models; "
                           "do not edit", "sizes": SIZES, "points": points, "supply_spread": supply,
              "cannot_close": found}
    Path(args.out).write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
