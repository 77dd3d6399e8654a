import argparse
import json
import math
import statistics
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blocks.uwb_lna.design import PARAMS, build  # noqa: E402
from furb.measure import ngspice  # noqa: E402
from furb.models import gmid, inductor_pi  # noqa: E402

# SIZES
# Lengths in um. Coils are (w, s, d, turns); capacitors (w, l, cols, rows) of cap_cmim; resistors (kind, w, l,
# units in series). Every copy has its device's finger width and length, and its ratio is a count of fingers.
# The signal path's sizes come from derive(): the search (blocks/uwb_lna/search.py) chooses the free parameters
# and writes them to choice.json, and the gm/ID tables (furb/models/gmid.py, `make gmid`) turn each stage's
# gm/ID and current into a count of fingers. The bias keeps the sizes below: MN1 sits at its flat-temperature
# current, and MSK copies 5 of its 8 fingers.
CHOICE = Path(__file__).resolve().parent / "choice.json"
BIAS_SIZES = {
    "pad": 60.0,
    "m6": {"w": 0.3, "l": 0.13, "nf": 1},
    "msk": {"w": 2.5, "l": 2.0, "nf": 5},
    "mn1": {"w": 4.0, "l": 2.0, "nf": 8},
    "mn2": {"w": 20.0, "l": 1.0, "nf": 4},
    "msu2": {"w": 4.0, "l": 0.5, "nf": 1},
    "msu3": {"w": 0.3, "l": 4.0, "nf": 1},
    "switch": {"w": 1.0, "l": 0.5, "nf": 1},
    "pswitch": {"w": 2.0, "l": 0.5, "nf": 1},
    "trim_switch": {"w": 4.0, "l": 0.13, "nf": 2},
    "rs_switch": {"w": 10.0, "l": 0.13, "nf": 2},
    "startup_pull": {"w": 0.3, "l": 10.0, "nf": 1},
    "mirror": {"w": 2.0, "l": 1.0, "nf": 4, "rows": 2, "ring": 0.5},
    "cx": [18.0, 18.0, 5, 4], "c1": [18.0, 18.0, 5, 2], "c2": [15.0, 15.0, 2, 2], "cg1": [18.0, 18.0, 2, 2],
    "rb2": ["rppd", 1.0, 19.0, 4], "rb3": ["rppd", 1.0, 19.0, 4], "rb4": ["rppd", 1.0, 19.0, 4],
    "rg1": ["rppd", 1.0, 10.0, 4], "rs": ["rppd", 1.0, 20.0, 4], "rsh": ["rppd", 1.0, 20.0, 5],
}
# legs of the p-side mirror in units, as design.LEGS names them, but the follower's, which the choice sets
LEGS = [8, 8, 15, 1, 2, 4]
# what the bias gives at tt 27 degC and trim code 4 (params.json's branch table; tests/test_sizing.py holds these
# to it within 5 %): one unit of the mirror, and MB1's current, the fixed and 4-unit legs less MSK's shift
UNIT_UA = 2.87
REPLICA_UA = 41.1
# each signal device's finger (width, length) in um, and its copy in the bias
FINGERS = {"m1": (5.0, 0.13), "m2": (2.5, 0.13), "m3": (2.5, 0.13), "m4": (2.5, 0.5)}
REPLICAS = {"m1": "mb1", "m2": "mc1", "m3": "mr3", "m4": "mr4"}
GMID_POINT = ("tt", 27)
R1_WIDTH = 2.0
RSIL_STEP = 0.1
RSIL_LEAST = 0.5
SOURCE_OHM = 50.0
CHOICE_KEYS = {"gm_id": dict, "m1_ratio": int, "follower_ratio": int, "follower_units": int, "r1_ohm": float,
               "shift_v": float, "mirror_w": float, "m3_drain": str,
               "ls": list, "lg": list, "l1": list, "ld": list, "lo": list, "c4": list}


class ChoiceError(ValueError):
    """A choice that derive() cannot read as written."""


def load_choice(path=CHOICE):
    """The search's choice from its record; a missing file or key, or a value of another form, is refused."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise ChoiceError(f"{path}: no such file (blocks/uwb_lna/search.py writes it)") from None
    except json.JSONDecodeError as error:
        raise ChoiceError(f"{path}: no JSON object, {error.msg} at line {error.lineno}") from None
    if not isinstance(record, dict) or not isinstance(record.get("choice"), dict):
        raise ChoiceError(f"{path}: no object 'choice'")
    return record["choice"]


def check_choice(choice):
    if choice.get("m3_drain") not in ("X", "VDD"):
        raise ChoiceError(f"choice m3_drain must be \"X\" or \"VDD\", not {choice.get('m3_drain')!r}")
    for key, kind in CHOICE_KEYS.items():
        if key not in choice:
            raise ChoiceError(f"choice has no {key}")
        value = choice[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if isinstance(value, bool) or not isinstance(value, kind):
            raise ChoiceError(f"choice {key} must be {kind.__name__}, not {value!r}")
        if kind in (int, float) and not value > 0:
            raise ChoiceError(f"choice {key} must be positive, not {value!r}")
    for key in choice:
        if key not in CHOICE_KEYS:
            raise ChoiceError(f"choice has an unknown key {key} (it takes {', '.join(CHOICE_KEYS)})")
    for device in FINGERS:
        value = choice["gm_id"].get(device)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ChoiceError(f"choice gm_id.{device} must be a positive number, not {value!r}")


def copy_fingers(current_ua, device, gm_id, folder=None):
    """Fingers of device's kind that carry current_ua at gm/ID (tt 27 degC table), at least one."""
    finger, length = FINGERS[device]
    options = {} if folder is None else {"folder": folder}
    density = gmid.density("sg13_lv_nmos", length, *GMID_POINT, gm_id, finger=finger, **options) * 1e6
    return max(1, round(current_ua / (finger * density)))


def rsil_length(ohm, w, kit=None):
    """The length in um of one rsil of width w um whose hand resistance is ohm, on RSIL_STEP, at least RSIL_LEAST."""
    from furb import kit as kits
    from furb.models import lna_hand

    kit = kit or kits.load()
    contacts = lna_hand.rsil_ohm(kit, w, 0.0, 1)
    per_um = lna_hand.rsil_ohm(kit, w, 1.0, 1) - contacts
    return max(RSIL_LEAST, round(round((ohm - contacts) / per_um / RSIL_STEP) * RSIL_STEP, 3))


def rppd_length(ohm, w, kit=None):
    """The length in um of one rppd of width w um whose hand resistance is ohm, on RSIL_STEP, at least RSIL_LEAST."""
    from furb import kit as kits
    from furb.measure.hand import rppd_ohm

    kit = kit or kits.load()
    contacts = rppd_ohm(kit, w, 1.0, 1, "series") - kit.si("rppdG2_rspec") / w
    per_um = kit.si("rppdG2_rspec") / w
    return max(RSIL_LEAST, round(round((ohm - contacts) / per_um / RSIL_STEP) * RSIL_STEP, 3))


def currents(choice):
    """The stack's current through M1, the follower's and M2's (I1 + I3 when M3's drain is at X), in uA at tt 27
    degC and code 4."""
    stack = choice["m1_ratio"] * REPLICA_UA
    follower = choice["follower_ratio"] * choice["follower_units"] * UNIT_UA
    return {"m1": stack, "m3": follower, "m2": stack + (follower if choice["m3_drain"] == "X" else 0.0)}


def derive(choice, folder=None):
    """Every size of the block from the search's choice and the gm/ID tables."""
    check_choice(choice)
    sizes = json.loads(json.dumps(BIAS_SIZES))
    gm_id, flow = choice["gm_id"], currents(choice)
    leg = choice["follower_units"] * UNIT_UA
    copies = {"m1": copy_fingers(REPLICA_UA, "m1", gm_id["m1"], folder),
              "m2": copy_fingers(REPLICA_UA, "m2", gm_id["m2"], folder),
              "m3": copy_fingers(leg, "m3", gm_id["m3"], folder),
              "m4": copy_fingers(leg, "m4", gm_id["m4"], folder)}
    counts = {"m1": choice["m1_ratio"] * copies["m1"],
              "m2": max(1, round(flow["m2"] / REPLICA_UA * copies["m2"])),
              "m3": choice["follower_ratio"] * copies["m3"],
              "m4": choice["follower_ratio"] * copies["m4"]}
    for device, replica in REPLICAS.items():
        finger, length = FINGERS[device]
        sizes[device] = {"w": round(finger * counts[device], 3), "l": length, "nf": counts[device]}
        sizes[replica] = {"w": round(finger * copies[device], 3), "l": length, "nf": copies[device]}
    sizes["m1"]["ring"] = 1.0
    # R1's replica R1R carries MB1's current, so it is M1's ratio of R1's units in series; RSR stands for what M1's
    # source sees at DC, Ls's Rdc beside the 50 ohm source, at M1's ratio
    r1 = rsil_length(choice["r1_ohm"], R1_WIDTH)
    sizes["r1"] = ["rsil", R1_WIDTH, r1, 1]
    sizes["r1r"] = ["rsil", R1_WIDTH, r1, choice["m1_ratio"]]
    w, s, d, turns = choice["ls"]
    rdc = inductor_pi.elements(w * 1e-6, s * 1e-6, d * 1e-6, turns)["rdc"]
    source = rdc * SOURCE_OHM / (rdc + SOURCE_OHM)
    sizes["rsr"] = ["rsil", R1_WIDTH, rsil_length(source, R1_WIDTH), choice["m1_ratio"]]
    # RD3 drops shift_v at the follower leg's current
    sizes["rd3"] = ["rppd", 1.0, rppd_length(choice["shift_v"] / (leg * 1e-6), 1.0), 1]
    for key in ("ls", "lg", "l1", "ld", "lo", "c4"):
        sizes[key] = list(choice[key])
    sizes["legs"] = [*LEGS, choice["follower_units"]]
    sizes["m3_drain"] = choice["m3_drain"]
    # a wider unit of the p-side mirror keeps its legs saturated with less Vsd; the follower's leg needs it
    sizes["mirror"]["w"] = choice["mirror_w"]
    return sizes


SIZES = derive(load_choice())

# POINTS AND LIMITS
CORNERS = {"tt": ("mos_tt", "res_typ", "cap_typ"), "ss": ("mos_ss", "res_wcs", "cap_wcs"),
           "ff": ("mos_ff", "res_bcs", "cap_bcs")}
TEMPS = (-40, 27, 125)
VDD = 1.2
BUDGET_MA = 1.25
HEADROOM_V = 0.05
GM1_LEAST_MS = 13.8
SPREAD_MOST = 1.25
POWER_MOST_MW = 1.5
RATIO_OFF_MOST = 0.10
TOP_CODE = 7

# MISMATCH SAMPLES
SAMPLES = 30                  # seeds 1 to 30
SAMPLE_POINTS = (("ss", -40), ("tt", 27), ("ff", 125))
POWER_SAMPLE_POINT = "ss_-40"

# devices whose operating point is read, as (key, instance path, model)
NMOS = {key: (f"x{key}.xm1", "nsg13_lv_nmos") for key in ("m1", "m2", "m3", "m4", "m6", "mb1", "mc1", "msk", "mn1", "mn2", "mr3",
                                                            "mr4")}
PMOS = {f"mp{index}": (f"xmp.xm{index}", "nsg13_lv_pmos") for index in range(7)}
QUANTITIES = ("ids", "gm", "gmb", "gds", "vds", "vgs", "vdss", "cgg", "cgs", "cgd", "cdg", "cdb", "csb", "cgsol", "cgdol", "cjs",
              "cjd", "sid")
# saturation is asked of the RF devices, of MB1 and of every mirror leg that is on at code 4 (the fixed leg, the
# 4-unit trim leg and the follower's), not of the reference's own branches, of M6 (a diode) or of MC1, which
# only sets MB1's drain and may run into triode at ff 125 degC
HEADROOM = ("m1", "m2", "m3", "m4", "mb1", "mr3", "mp2", "mp5", "mp6")
# every branch that sizing.py prints, in uA, as (name, device, what it carries)
BRANCHES = (("ref", ("mp0", "mp1"), "the reference's two branches"), ("fixed", ("mp2",), "the fixed leg into T1"),
            ("trim", ("mp3", "mp4", "mp5"), "the trim legs into T1"), ("shift", ("msk",), "MSK, from GB1"),
            ("mb1", ("mb1",), "M1's replica"), ("follower_leg", ("mp6",), "the follower's replica"),
            ("m1", ("m1",), "M1 and M2"), ("m3", ("m3",), "the follower"))
# each device and its copy in the bias, whose current ratio must stay near the drawn count of fingers
COPIES = (("m1", "mb1"), ("m2", "mc1"), ("m3", "mr3"), ("m4", "mr4"), ("msk", "mn1"))


def bench_head(spice, temp):
    """What signoff puts ahead of a bench of the block: the supply's parameter, the temperature, the coil models and
    the block's netlist."""
    return [f".param vdd={VDD}", f".temp {temp:g}", f".include {ROOT / 'models' / 'inductors.lib'}",
            f".include {spice}"]


def operating_point(spice, corner, temp, code=4, seed=None):
    """Every device's operating point and the supply current, PD = 0, from ngspice on the block's schematic; with a
    seed, the kit's mismatch sections draw every device's own deviation."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    seeded = [f".option seed={seed}"] if seed is not None else []
    lines = ["uwb_lna operating point", f".temp {temp}", *seeded, f".include {ROOT / 'models' / 'inductors.lib'}",
             f".include {spice}", f"Vdd vdd 0 {VDD}", "Vpd pd 0 0",
             *(f"Vt{bit} t{bit} 0 {VDD * bits[bit]}" for bit in range(3)),
             "Rsource rfin 0 50", "Cload rfout 0 150f", "XDUT rfin rfout vdd 0 pd t2 t1 t0 uwb_lna",
             ".control", "set num_threads=1", "op", "let idd = -i(vdd)", 'echo "idd = $&idd"']
    for key, (path, model) in {**NMOS, **PMOS}.items():
        for quantity in QUANTITIES:
            lines += [f"let {key}_{quantity} = @n.xdut.{path}.{model}[{quantity}]",
                      f'echo "{key}_{quantity} = $&{key}_{quantity}"']
    lines += [".endc", ".end"]
    sections = dict(zip(("mos", "res", "cap"), CORNERS[corner]))
    if seed is not None:
        sections = {group: f"{section}_mismatch" for group, section in sections.items()}
    found = ngspice.figures(ngspice.run(lines, sections))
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


def drawn_ratio(sizes, device, copy):
    """Fingers of device over fingers of its copy; a copy with other fingers than its device's is refused."""
    first, second = sizes[device], sizes[copy]
    fingers = [size["w"] / size["nf"] for size in (first, second)]
    if not math.isclose(*fingers, rel_tol=1e-9) or not math.isclose(first["l"], second["l"], rel_tol=1e-9):
        raise ValueError(f"{copy} has fingers of {fingers[1]:g}/{second['l']:g} um where {device} has "
                         f"{fingers[0]:g}/{first['l']:g} um, so its ratio is no count of fingers")
    return first["nf"] / second["nf"]


def ratios(devices):
    """Current of each device over that of its copy."""
    found = {}
    for device, copy in COPIES:
        below = abs(devices[copy]["ids"])
        if not below > 0:
            raise ValueError(f"{copy} carries no current, so {device}/{copy} has no ratio")
        found[f"{device}/{copy}"] = abs(devices[device]["ids"]) / below
    return found


def ratio_misses(name, measured, drawn):
    """Every ratio more than RATIO_OFF_MOST away from the drawn one."""
    found = []
    for key, value in measured.items():
        off = value / drawn[key] - 1
        if abs(off) > RATIO_OFF_MOST:
            found.append(f"{name}: {key} {value:.2f} is {off * 100:+.1f} % off the drawn {drawn[key]:g}")
    return found


def evaluate(spice, corner, temp):
    from furb.models import lna_hand
    idd, devices = operating_point(spice, corner, temp)
    # the trim DAC at code 0 carries the fixed leg alone; the trim post script takes its floor from this
    _, code0 = operating_point(spice, corner, temp, code=0)
    top, _ = operating_point(spice, corner, temp, code=TOP_CODE)
    point = {"budget": {**budget(idd, devices), "power_code7_mw": top * VDD * 1e3},
             "headroom_v": headroom(devices), "branches_ua": branches(devices), "ratios": ratios(devices),
             "gm1_gmb1_ms": (devices["m1"]["gm"] + devices["m1"]["gmb"]) * 1e3,
             # MB1's Vds less M1's: the replica stack holds it near zero (M1 copies MB1 only when they agree)
             "replica_vds_mv": (devices["mb1"]["vds"] - devices["m1"]["vds"]) * 1e3,
             "trim_code0_ua": code0["mb1"]["ids"] * 1e6}
    point.update(lna_hand.figures(devices, SIZES, temp))
    return point, devices


def headroom_misses(where, values):
    """Every saturated device with less than HEADROOM_V of Vds - Vdsat."""
    return [f"{where}: {key} Vds - Vdsat {value * 1e3:.0f} mV under {HEADROOM_V * 1e3:.0f} mV"
            for key, value in values.items() if value < HEADROOM_V]


def misses(name, point):
    """What cannot close at one point, with the numbers."""
    found = []
    if point["budget"]["total_ma"] > BUDGET_MA:
        found.append(f"{name}: total {point['budget']['total_ma']:.3f} mA over {BUDGET_MA} mA")
    if point["budget"]["power_code7_mw"] > POWER_MOST_MW:
        found.append(f"{name}: {point['budget']['power_code7_mw']:.3f} mW at code {TOP_CODE} over {POWER_MOST_MW} mW")
    found += headroom_misses(name, point["headroom_v"])
    if name == "ss_125" and point["gm1_gmb1_ms"] < GM1_LEAST_MS:
        found.append(f"{name}: gm1 + gmb1 {point['gm1_gmb1_ms']:.2f} mS under {GM1_LEAST_MS} mS")
    return found


def spread_misses(supply):
    """The spread of the supply current, if it is over SPREAD_MOST."""
    return [f"supply current spread {supply:.3f} over {SPREAD_MOST}"] if supply > SPREAD_MOST else []


# MISMATCH
def sample(spice, corner, temp, seed):
    """Supply current in mA and every saturated device's Vds - Vdsat in V, for one seed of the mismatch draw."""
    idd, devices = operating_point(spice, corner, temp, seed=seed)
    return {"total_ma": idd * 1e3, "headroom_v": headroom(devices)}


def sample_summary(samples):
    """The least Vds - Vdsat over the samples, with its device and seed, and the supply current's statistics."""
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} sample(s), too few for a sigma")
    seed, least = min(((seed, min(found["headroom_v"].items(), key=lambda item: item[1]))
                       for seed, found in samples.items()), key=lambda item: item[1][1])
    totals = [found["total_ma"] for found in samples.values()]
    return {"least_headroom_mv": least[1] * 1e3, "device": least[0], "seed": seed,
            "total_ma": {"mean": statistics.fmean(totals), "sigma": statistics.stdev(totals), "max": max(totals)}}


def sample_misses(name, samples):
    """Every sample in which a saturated device has less than HEADROOM_V."""
    return [line for seed, result in samples.items() for line in headroom_misses(f"{name} seed {seed}",
                                                                                  result["headroom_v"])]


def hand_supply_sigma(devices, sizes, trim_sigma, kit_name="ihp-sg13g2"):
    """Pelgrom sigma in mA of the supply current: M1 copies MB1 (and so the trim current), M4 copies MR4.

    The stack carries I(M1) with the copy's sigma and the trim current's, the follower I(M3) with MR4 to M4's copy.
    The reference, the legs and the rest of the bias are left out, because they carry a tenth of the current."""
    from furb import kit as kits
    from furb.models.mismatch import ratio_sigma

    mismatch = kits.load(kit_name).mismatch("nmos")

    def copy_sigma(device, copy):
        size = sizes[device]
        gm_over_id = devices[device]["gm"] / devices[device]["ids"]
        return ratio_sigma(mismatch, size["w"] / size["nf"], size["l"], sizes[copy]["nf"], size["nf"], gm_over_id)

    stack = devices["m1"]["ids"] * math.hypot(copy_sigma("m1", "mb1"), trim_sigma)
    follower = devices["m3"]["ids"] * copy_sigma("m4", "mr4")
    return math.hypot(stack, follower) * 1e3


def mismatch_power_misses(highest_mw, sigma_mw):
    """The highest point's power plus three sigma, if it is over POWER_MOST_MW."""
    total = highest_mw + 3 * sigma_mw
    return [f"highest point {highest_mw:.3f} mW plus three sigma {3 * sigma_mw:.3f} mW is {total:.3f} mW, over "
            f"{POWER_MOST_MW} mW"] if total > POWER_MOST_MW else []


def sample_point(spice, corner, temp, jobs):
    """The mismatch samples of one point, seeds 1 to SAMPLES, run jobs at a time."""
    seeds = range(1, SAMPLES + 1)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = pool.map(lambda seed: sample(spice, corner, temp, seed), seeds)
        return dict(zip(seeds, found))


def trim_sigma():
    """Pelgrom sigma/mean of the code-4 trim current, from the reference study's estimate of the block."""
    from furb.studies import reference_spread

    estimate = reference_spread.block_estimate(reference_spread.block_operating_point(),
                                               reference_spread.block_draws())
    return estimate["total"]


def main():
    parser = argparse.ArgumentParser(description="evaluate the LNA's sizes at nine points and write params.json")
    parser.add_argument("--out", default=str(PARAMS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time for the mismatch samples")
    args = parser.parse_args()
    points, operating = {}, {}
    drawn = {f"{device}/{copy}": drawn_ratio(SIZES, device, copy) for device, copy in COPIES}
    with tempfile.TemporaryDirectory() as folder:
        spice = Path(folder) / "uwb_lna.spice"
        spice.write_text(build(SIZES, source="blocks/uwb_lna/sizing.py SIZES").spice())
        for corner in CORNERS:
            for temp in TEMPS:
                name = f"{corner}_{temp}"
                points[name], operating[name] = evaluate(spice, corner, temp)
        samples = {f"{corner}_{temp}": sample_point(spice, corner, temp, args.jobs) for corner, temp in SAMPLE_POINTS}

    # NOMINAL POINTS
    print("| point | stack mA | follower mA | bias mA | total mA | code 7 mW | gm1+gmb1 mS | least Vds-Vdsat mV |"
          " S11 3.9/10.6 dB | gain 3.9/10.6 dB | M6 share |")
    print("|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|")
    found = []
    for name, point in points.items():
        money = point["budget"]
        least = min(point["headroom_v"], key=point["headroom_v"].get)
        print(f"| {name} | {money['stack_ma']:.3f} | {money['follower_ma']:.3f} | {money['bias_ma']:.3f} | "
              f"{money['total_ma']:.3f} | {money['power_code7_mw']:.3f} | {point['gm1_gmb1_ms']:.2f} | "
              f"{least} {point['headroom_v'][least] * 1e3:.0f} | "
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

    # COPIES
    print()
    print("| point | " + " | ".join(drawn) + " |")
    print("|---|" + "---:|" * len(drawn))
    print("| drawn | " + " | ".join(f"{value:g}" for value in drawn.values()) + " |")
    for name, point in points.items():
        print(f"| {name} | " + " | ".join(f"{value:.2f}" for value in point["ratios"].values()) + " |")
        found += ratio_misses(name, point["ratios"], drawn)

    totals = {name: point["budget"]["total_ma"] for name, point in points.items()}
    supply = spread(totals)
    print(f"supply current spread over the nine points: {supply:.3f} (largest {max(totals.values()):.3f} mA at "
          f"{max(totals, key=totals.get)}, least {min(totals.values()):.3f} mA at {min(totals, key=totals.get)}; "
          f"at most {SPREAD_MOST})")
    found += spread_misses(supply)

    # MISMATCH
    summaries = {name: sample_summary(results) for name, results in samples.items()}
    print()
    print(f"| point, {SAMPLES} seeds | least Vds-Vdsat mV | device | seed | supply mean mA | sigma mA | max mA |")
    print("|---|---:|---|---:|---:|---:|---:|")
    for name, summary in summaries.items():
        total = summary["total_ma"]
        print(f"| {name} | {summary['least_headroom_mv']:.0f} | {summary['device']} | {summary['seed']} | "
              f"{total['mean']:.4f} | {total['sigma']:.4f} | {total['max']:.4f} |")
        found += sample_misses(name, samples[name])
    highest = max(totals, key=totals.get)
    trim = trim_sigma()
    hand = {name: hand_supply_sigma(operating[name], SIZES, trim) for name in (highest, POWER_SAMPLE_POINT)}
    print(f"hand sigma of the supply current (trim current {trim:.4f} of its mean at tt 27 degC): "
          f"{hand[POWER_SAMPLE_POINT] * 1e3:.1f} uA at {POWER_SAMPLE_POINT} against "
          f"{summaries[POWER_SAMPLE_POINT]['total_ma']['sigma'] * 1e3:.1f} uA over the samples; "
          f"{hand[highest] * 1e3:.1f} uA at the highest point, {highest}")
    found += mismatch_power_misses(totals[highest] * VDD, hand[highest] * VDD)

    for line in found:
        print(f"cannot close: {line}")
    record = {"generated": "by blocks/uwb_lna/sizing.py from its SIZES and ngspice runs of the kit's models; "
                           "do not edit", "sizes": SIZES, "points": points, "supply_spread": supply,
              "samples": summaries, "cannot_close": found}
    Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    # the record is kept either way, so that a miss can be read
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
