import argparse
import copy
import math
import re
import statistics

from furb import kit as kits
from furb.measure import ngspice

# POINTS
CORNERS = {"tt": ("mos_tt", "res_typ"), "ss": ("mos_ss", "res_wcs"), "ff": ("mos_ff", "res_bcs")}
TEMPS = (-40, 27, 125)
NINE = [(corner, temp) for corner in CORNERS for temp in TEMPS]
# each corner alone at 27 degC, beside tt 27 degC
ALONE = {"mos": [("mos_ss", "res_typ"), ("mos_ff", "res_typ")],
         "res": [("mos_tt", "res_wcs"), ("mos_tt", "res_bcs")]}
AIM = 1.25
BUDGET_UA = 60.0  # the reference's own current at ff 125 degC

# OUTPUT LEG
# a 14-unit leg of the block's mirror into MB1, as the trim bench loads it at code 4
UNIT = {"w": 2.0, "l": 1.0, "nf": 4}
OUT_UNITS = 14
MB1 = "w=15u l=0.13u ng=6"
OUT_DEVICE = "@n.xmb1.nsg13_lv_nmos[ids]"

# START-UP
RAMPS = (1e-6, 100e-6)
STARTUP_POINTS = [("ss", -40), ("tt", 27), ("ff", 125)]
STEPS = 4000             # time steps of one transient
SAMPLES = 100            # readings of the output current over it
SETTLED = 0.05           # band around the operating current
ZERO_STOP = 20e-6
ZERO_IC = ".ic v(xref.vbn)=0 v(xref.rsn)=0 v(xref.su)=0 v(vbp)=1.2 v(gb1)=0"

# MISMATCH
MC_SAMPLES = 30
MC_SECTIONS = {"mos": "mos_tt_mismatch", "res": "res_typ_mismatch"}
LEG_SIGMA_LIMIT = 0.05


class StudyError(RuntimeError):
    pass


# DEVICES
def pmos_units(name, drain, gate, units, unit=UNIT):
    w, l, nf = unit["w"], unit["l"], unit["nf"]
    return f"X{name} {drain} {gate} vdd vdd sg13_lv_pmos w={w * units:g}u l={l:g}u ng={nf * units}"


def transistor(name, kind, drain, gate, source, dims):
    body = "vdd" if kind == "pmos" else "vss"
    return f"X{name} {drain} {gate} {source} {body} sg13_lv_{kind} w={dims['w']:g}u l={dims['l']:g}u ng={dims['nf']}"


def series(name, top, resistor, bottom="vss"):
    """The resistor's units of w x l um from top to bottom, in a chain."""
    kind, w, l, units = resistor
    nodes = [top] + [f"{name.lower()}_{index}" for index in range(1, units)] + [bottom]
    return [f"X{name}{index} {nodes[index]} {nodes[index + 1]} vss {kind} w={w:g}u l={l:g}u b=0"
            for index in range(units)]


def size(w, l, nf=1):
    return {"w": w, "l": l, "nf": nf}


# CANDIDATES
# sizes in the form of the block's params.json: MOS as w, l (um) and fingers, resistors as kind, w, l, units
BLOCK = {"mn1": size(0.6, 0.13), "mn2": size(2.4, 0.13, 4), "rs": ["rppd", 1.0, 10.0, 2],
         "msu1": size(0.3, 10.0), "msu2": size(1.0, 0.13), "msu3": size(1.0, 0.13), "ref_units": 8}
RECOMMENDED = {"mn1": size(4.0, 2.0), "mn2": size(20.0, 1.0, 4), "rs": ["rppd", 1.0, 20.0, 4],
               "msu1": size(0.3, 10.0), "msu2": size(4.0, 0.5), "msu3": size(0.3, 4.0), "ref_units": 8}


def beta_multiplier(sizes):
    units = sizes["ref_units"]
    return [pmos_units("MP0", "vbn", "vbp", units), pmos_units("MP1", "vbp", "vbp", units),
            transistor("MN1", "nmos", "vbn", "vbn", "vss", sizes["mn1"]),
            transistor("MN2", "nmos", "vbp", "vbn", "rsn", sizes["mn2"]),
            *series("RS", "rsn", sizes["rs"]),
            transistor("MSU1", "pmos", "su", "pd", "vdd", sizes["msu1"]),
            transistor("MSU2", "nmos", "su", "vbn", "vss", sizes["msu2"]),
            transistor("MSU3", "nmos", "vbp", "su", "vss", sizes["msu3"])]


def threshold_reference(sizes):
    """MN1's gate-source voltage across RS; MN2 follows MN1's drain and feeds RS from MP's diode.

    MSU2 senses RSN, which sits only 0.43 to 0.51 V up, so it is wide enough to hold SU low against MSU1; at the
    switch size SU stays up. MSU3 is weak, so that a start-up left on adds microamperes, where a switch-size MSU3
    left on holds VBP low and the reference latches at ten times its current."""
    units = sizes["ref_units"]
    return [pmos_units("MP0", "vbn", "vbp", units), pmos_units("MP1", "vbp", "vbp", units),
            transistor("MN1", "nmos", "vbn", "rsn", "vss", sizes["mn1"]),
            transistor("MN2", "nmos", "vbp", "vbn", "rsn", sizes["mn2"]),
            *series("RS", "rsn", sizes["rs"]),
            transistor("MSU1", "pmos", "su", "pd", "vdd", sizes["msu1"]),
            transistor("MSU2", "nmos", "su", "rsn", "vss", sizes["msu2"]),
            transistor("MSU3", "nmos", "vbp", "su", "vss", sizes["msu3"])]


def mixed_reference():
    """A: MN1A's gate-source voltage over RA, below its flat-temperature current; B: a long beta multiplier
    near weak inversion. A 1:1 copy of each sums into MS, which MS2 copies into MP's diode."""
    small = size(2.0, 2.0, 2)
    weak_pull, sense, pull_up = size(0.3, 4.0), size(4.0, 0.5), size(0.3, 10.0)
    return [pmos_units("MPA0", "vbna", "vbpa", 2, small), pmos_units("MPA1", "vbpa", "vbpa", 2, small),
            pmos_units("MPA2", "sum", "vbpa", 2, small),
            transistor("MN1A", "nmos", "vbna", "rsa", "vss", size(8.0, 2.0, 2)),
            transistor("MN2A", "nmos", "vbpa", "vbna", "rsa", size(20.0, 1.0, 4)),
            *series("RA", "rsa", ["rppd", 1.0, 50.0, 4]),
            transistor("MSU1A", "pmos", "sua", "pd", "vdd", pull_up),
            transistor("MSU2A", "nmos", "sua", "rsa", "vss", sense),
            transistor("MSU3A", "nmos", "vbpa", "sua", "vss", weak_pull),
            pmos_units("MPB0", "vbnb", "vbpb", 2, small), pmos_units("MPB1", "vbpb", "vbpb", 2, small),
            pmos_units("MPB2", "sum", "vbpb", 2, small),
            transistor("MN1B", "nmos", "vbnb", "vbnb", "vss", size(8.0, 2.0, 2)),
            transistor("MN2B", "nmos", "vbpb", "vbnb", "rsb", size(32.0, 2.0, 8)),
            *series("RB", "rsb", ["rppd", 1.0, 17.0, 4]),
            transistor("MSU1B", "pmos", "sub", "pd", "vdd", pull_up),
            transistor("MSU2B", "nmos", "sub", "vbnb", "vss", sense),
            transistor("MSU3B", "nmos", "vbpb", "sub", "vss", weak_pull),
            transistor("MS", "nmos", "sum", "sum", "vss", size(4.0, 2.0, 4)),
            transistor("MS2", "nmos", "vbp", "sum", "vss", size(9.0, 2.0, 9)),
            pmos_units("MP1", "vbp", "vbp", 8)]


CANDIDATES = {
    "a": ("constant-gm reference with rppd (the block today)", lambda: beta_multiplier(BLOCK)),
    "b": ("constant-gm reference with rsil", lambda: beta_multiplier({**BLOCK, "rs": ["rsil", 0.5, 95.0, 4]})),
    "c": ("Vgs/R part and PTAT part summed", mixed_reference),
    "d": ("threshold reference, MN1 at its flat-temperature current, rppd",
          lambda: threshold_reference(RECOMMENDED)),
    "e": ("threshold reference below its flat-temperature current, rhigh",
          lambda: threshold_reference({**RECOMMENDED, "mn1": size(20.0, 2.0, 2), "rs": ["rhigh", 1.0, 5.0, 2]})),
    "f": ("threshold reference above its flat-temperature current, rsil",
          lambda: threshold_reference({**RECOMMENDED, "mn1": size(0.6, 2.0), "rs": ["rsil", 0.5, 160.0, 8]})),
}


def subcircuit(key, drop=()):
    if key not in CANDIDATES:
        raise StudyError(f"no candidate {key!r} (candidates: {', '.join(CANDIDATES)})")
    title, build = CANDIDATES[key]
    body = [line for line in build() if line.split()[0] not in drop]
    return [f"* {title}", f".subckt ref_{key} vdd vss pd vbp", *body, f".ends ref_{key}"]


# DECKS
def deck(key, temp, supply="1.2", control=None, seed=None, drop=()):
    lines = [f"FURB reference study: candidate {key}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", *subcircuit(key, drop), f"Vdd vdd 0 {supply}",
              "Xref vdd 0 0 vbp ref_" + key,
              pmos_units("MOUT", "gb1", "vbp", OUT_UNITS), f"XMB1 gb1 gb1 0 0 sg13_lv_nmos {MB1}"]
    lines += [".control", "set num_threads=1"] + (control or operating_point()) + [".endc", ".end"]
    return lines


def operating_point():
    return ["op",
            f"let iout_ua = {OUT_DEVICE} * 1e6",
            "let iown_ua = -i(vdd) * 1e6 - iout_ua",
            "let idiode_ua = @n.xref.xmp1.nsg13_lv_pmos[ids] * 1e6",
            'echo "iout_ua = $&iout_ua"', 'echo "iown_ua = $&iown_ua"', 'echo "idiode_ua = $&idiode_ua"']


def current(found, name="iout_ua"):
    """A current (or a voltage or gm of the operating point) that must be there, finite and positive."""
    value = ngspice.require(found, name)
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"{name} = {value} is no positive current")
    return value


def solve(key, mos, res, temp, kit_name="ihp-sg13g2"):
    found = ngspice.figures(ngspice.run(deck(key, temp), {"mos": mos, "res": res}, kit_name))
    return {name: current(found, name) for name in ("iout_ua", "iown_ua", "idiode_ua")}


# ARITHMETIC
def spread(values):
    """Largest over least of currents that must all be there, finite and positive."""
    values = list(values)
    if len(values) < 2:
        raise StudyError(f"a spread needs two currents or more, not {len(values)}")
    for value in values:
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"{value!r} is no positive current")
    return max(values) / min(values)


def nine_point_spread(currents):
    missing = [f"{corner} {temp}" for corner, temp in NINE if (corner, temp) not in currents]
    if missing:
        raise StudyError(f"no current at {', '.join(missing)}")
    return spread(currents[point] for point in NINE)


def shares(currents, alone):
    """Spread of each corner alone: MOS and resistor at 27 degC, and temperature at tt."""
    missing = [f"tt {temp}" for temp in TEMPS if ("tt", temp) not in currents]
    missing += [" with ".join(pair) for group in ALONE.values() for pair in group if pair not in alone]
    if missing:
        raise StudyError(f"no current at {', '.join(missing)}")
    base = currents[("tt", 27)]
    return {"mos": spread([base, *(alone[pair] for pair in ALONE["mos"])]),
            "res": spread([base, *(alone[pair] for pair in ALONE["res"])]),
            "temp": spread([currents[("tt", temp)] for temp in TEMPS])}


def study(key, kit_name="ihp-sg13g2"):
    currents, own, diode = {}, {}, {}
    for corner, temp in NINE:
        mos, res = CORNERS[corner]
        result = solve(key, mos, res, temp, kit_name)
        point = (corner, temp)
        currents[point], own[point], diode[point] = result["iout_ua"], result["iown_ua"], result["idiode_ua"]
    alone = {pair: solve(key, *pair, 27, kit_name)["iout_ua"] for group in ALONE.values() for pair in group}
    return {"currents": currents, "own": own, "alone": alone, "spread": nine_point_spread(currents),
            "diode_spread": nine_point_spread(diode), "shares": shares(currents, alone)}


# TABLES
def corner_table(results):
    head = " | ".join(f"{corner} {temp}" for corner, temp in NINE)
    lines = [f"| candidate | {head} | spread |", "|---|" + "---:|" * (len(NINE) + 1)]
    for key, result in results.items():
        cells = " | ".join(f"{result['currents'][point]:.2f}" for point in NINE)
        lines.append(f"| {key} | {cells} | {result['spread']:.3f} |")
    return lines


def share_table(results):
    lines = ["| candidate | MOS alone (ss, ff at 27 degC) | resistor alone (wcs, bcs at 27 degC) | "
             "temperature alone (tt -40, 125 degC) | MP diode's spread | own current at ff 125 degC (uA) |",
             "|---|---:|---:|---:|---:|---:|"]
    for key, result in results.items():
        base = result["currents"][("tt", 27)]
        ratio = lambda value: f"{value / base:.3f}"
        mos = ", ".join(ratio(result["alone"][pair]) for pair in ALONE["mos"])
        res = ", ".join(ratio(result["alone"][pair]) for pair in ALONE["res"])
        temp = ", ".join(ratio(result["currents"][("tt", temp)]) for temp in (-40, 125))
        share = result["shares"]
        lines.append(f"| {key} | {mos} ({share['mos']:.3f}) | {res} ({share['res']:.3f}) | {temp} "
                     f"({share['temp']:.3f}) | {result['diode_spread']:.3f} | {result['own'][('ff', 125)]:.1f} |")
    return lines


# LEVELS
LEVELS = {"vbn": "v(xref.vbn)", "vbp": "v(vbp)", "rsn": "v(xref.rsn)", "su": "v(xref.su)", "gb1": "v(gb1)"}


def levels(key, corner, temp, kit_name="ihp-sg13g2"):
    mos, res = CORNERS[corner]
    control = ["op"] + [f"let {name} = {vector}" for name, vector in LEVELS.items()]
    control += [f'echo "{name} = $&{name}"' for name in LEVELS]
    found = ngspice.figures(ngspice.run(deck(key, temp, control=control), {"mos": mos, "res": res}, kit_name))
    return {name: ngspice.require(found, name) for name in LEVELS}


def levels_table(key, kit_name="ihp-sg13g2"):
    """Node voltages of a reference built as a, b or d to f, with MP0's source-drain and MN2's drain-source."""
    lines = ["| point | VBN | VBP | RSN | SU | GB1 | MP0 Vsd | MN2 Vds |", "|---|" + "---:|" * 7]
    for corner, temp in NINE:
        found = levels(key, corner, temp, kit_name)
        cells = " | ".join(f"{found[name]:.3f}" for name in LEVELS)
        lines.append(f"| {corner} {temp} | {cells} | {1.2 - found['vbn']:.3f} | {found['vbp'] - found['rsn']:.3f} |")
    return lines


# START-UP
def startup_control(stop, extra=""):
    times = [stop * (index + 1) / SAMPLES for index in range(SAMPLES)]
    step = stop / STEPS
    # two steps past the last reading, so that it lies inside the run
    lines = [f"save all {OUT_DEVICE}", f"tran {step:.6g} {stop + 2 * step:.6g} 0 {step:.6g}{extra}",
             f"let iout_ua = {OUT_DEVICE} * 1e6"]
    for index, time in enumerate(times):
        lines += [f"meas tran i{index} find iout_ua at={time:.6g}", f'echo "i{index} = $&i{index}"']
    return lines, times


def settle_time(times, values, target, band=SETTLED):
    """First time after which every reading stays within band of target; None if the last one is outside."""
    if len(times) != len(values) or not values:
        raise StudyError("the start-up readings and their times differ in number")
    inside = [abs(value / target - 1) <= band for value in values]
    if not inside[-1]:
        return None
    index = len(inside) - 1
    while index > 0 and inside[index - 1]:
        index -= 1
    return times[index]


def readings(found, count):
    values = [ngspice.require(found, f"i{index}") for index in range(count)]
    for value in values:
        if not math.isfinite(value):
            raise StudyError(f"a start-up reading is no number: {value}")
    return values


def startup(key, corner, temp, ramp, kit_name="ihp-sg13g2"):
    """The output current after VDD ramps from 0 to 1.2 V in ramp seconds, against the operating point's."""
    mos, res = CORNERS[corner]
    target = solve(key, mos, res, temp, kit_name)["iout_ua"]
    control, times = startup_control(2 * ramp + 10e-6)
    supply = f"pwl(0 0 {ramp:.6g} 1.2)"
    found = ngspice.figures(ngspice.run(deck(key, temp, supply, control), {"mos": mos, "res": res}, kit_name))
    values = readings(found, len(times))
    return {"target": target, "final": values[-1], "settle": settle_time(times, values, target)}


def zero_state(key, corner, temp, pull=True, kit_name="ihp-sg13g2"):
    """The output current from every branch off at t = 0, VDD steady, with or without the start-up's MSU3.

    Here .ic holds the reference off at the start, so it can only delay the start-up, never cause it."""
    mos, res = CORNERS[corner]
    target = solve(key, mos, res, temp, kit_name)["iout_ua"]
    control, times = startup_control(ZERO_STOP, " uic")
    lines = deck(key, temp, control=control, drop=() if pull else ("XMSU3",))
    lines.insert(lines.index(".control"), ZERO_IC)
    found = ngspice.figures(ngspice.run(lines, {"mos": mos, "res": res}, kit_name))
    values = readings(found, len(times))
    return {"target": target, "final": values[-1], "settle": settle_time(times, values, target)}


def startup_sizes_table(kit_name="ihp-sg13g2"):
    """Candidate d with MSU2 and MSU3 at the block's switch size or at the recommended sizes."""
    lines = ["| MSU2 | MSU3 | spread | highest SU over the nine points (V) | after a 1 us ramp at ss -40 degC (uA) |",
             "|---|---|---:|---:|---:|"]
    label = lambda size: f"{size['w']:g}/{size['l']:g}"
    for msu2 in (BLOCK["msu2"], RECOMMENDED["msu2"]):
        for msu3 in (BLOCK["msu3"], RECOMMENDED["msu3"]):
            sizes = {**RECOMMENDED, "msu2": msu2, "msu3": msu3}
            CANDIDATES["trial"] = ("candidate d with other start-up sizes", lambda: threshold_reference(sizes))
            try:
                result = study("trial", kit_name)
                highest = max(levels("trial", corner, temp, kit_name)["su"] for corner, temp in NINE)
                ramp = startup("trial", "ss", -40, RAMPS[0], kit_name)["final"]
            finally:
                del CANDIDATES["trial"]
            lines.append(f"| {label(msu2)} | {label(msu3)} | {result['spread']:.3f} | {highest:.3f} | {ramp:.2f} |")
    return lines


def startup_table(key, kit_name="ihp-sg13g2"):
    lines = ["| point | start | operating current (uA) | current at the end (uA) | "
             "within 5 % from (us) |", "|---|---|---:|---:|---:|"]

    def row(corner, temp, start, result):
        settle = "never" if result["settle"] is None else f"{result['settle'] * 1e6:.2f}"
        lines.append(f"| {corner} {temp} | {start} | {result['target']:.2f} | {result['final']:.2f} | {settle} |")

    for corner, temp in STARTUP_POINTS:
        for ramp in RAMPS:
            row(corner, temp, f"VDD ramp of {ramp * 1e6:g} us", startup(key, corner, temp, ramp, kit_name))
    for corner, temp in STARTUP_POINTS:
        for pull in (True, False):
            start = "all off, VDD steady" + ("" if pull else ", MSU3 removed")
            row(corner, temp, start, zero_state(key, corner, temp, pull, kit_name))
    return lines


# MISMATCH
def sample(key, seed, kit_name="ihp-sg13g2"):
    found = ngspice.figures(ngspice.run(deck(key, 27, seed=seed), MC_SECTIONS, kit_name))
    return current(found, "iout_ua")


def sigma_over_mean(values):
    values = list(values)
    if len(values) < 2:
        raise StudyError(f"sigma over mean needs two samples or more, not {len(values)}")
    for value in values:
        if not math.isfinite(value) or value <= 0:
            raise StudyError(f"{value!r} is no positive current")
    if len(set(values)) == 1:
        raise StudyError(f"all {len(values)} samples gave {values[0]}, so nothing shows that mismatch acts")
    return statistics.stdev(values) / statistics.mean(values)


def model_text(name, kit_name="ihp-sg13g2"):
    path = kits.load(kit_name).root / "libs.tech/ngspice/models" / name
    try:
        return path, path.read_text()
    except OSError as error:
        raise StudyError(f"kit model file unreadable: {path} ({error.strerror})") from None


def resistor_mismatch(kind, kit_name="ihp-sg13g2"):
    """smm_rsh (% um), smm_w and smm_l (um^1.5) of one resistor kind, from the kit's resistor models."""
    path, text = model_text("resistors_mod.lib", kit_name)
    section = re.search(rf"^\.subckt {kind}\b(.*?)^\.ends", text, re.S | re.M)
    if not section:
        raise StudyError(f"no subcircuit {kind} in {path}")
    found = {}
    for name in ("smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"^\+{name}=(\S+)", section.group(1), re.M)
        if not match:
            raise StudyError(f"{name} missing from {kind} in {path}")
        found[name] = float(match.group(1))
    return found


def resistor_sigma(resistor, kit_name="ihp-sg13g2"):
    """Relative sigma of a chain of units, given as kind, w, l (um) and units, each unit drawn on its own."""
    kind, w, l, count = resistor
    smm = resistor_mismatch(kind, kit_name)
    unit = math.sqrt((smm["smm_rsh"] / 100 / math.sqrt(w * l)) ** 2 + (smm["smm_w"] / math.sqrt(l) / w) ** 2
                     + (smm["smm_l"] / math.sqrt(w) / l) ** 2)
    return unit / math.sqrt(count)


def hand_operating_point(key, kit_name="ihp-sg13g2"):
    names = {"x": "v(xref.rsn)", "i1": "@n.xref.xmn1.nsg13_lv_nmos[ids]", "gm1": "@n.xref.xmn1.nsg13_lv_nmos[gm]",
             "ip": "@n.xref.xmp1.nsg13_lv_pmos[ids]", "gmp": "@n.xref.xmp1.nsg13_lv_pmos[gm]"}
    control = ["op"] + [f"let {name} = {vector}" for name, vector in names.items()]
    control += [f'echo "{name} = $&{name}"' for name in names]
    found = ngspice.figures(ngspice.run(deck(key, 27, control=control), {"mos": "mos_tt", "res": "res_typ"},
                                        kit_name))
    return {name: current(found, name) for name in names}


def device_sigma(kind, w, l, kit_name="ihp-sg13g2"):
    """Sigma of Vth (V) and of beta (relative) of one device of w x l um, as the kit draws them."""
    mismatch = kits.load(kit_name).mismatch(kind)
    area = w * l
    vth = mismatch["delvto"] / math.sqrt(area)
    beta = math.sqrt((mismatch["factuo"] / math.sqrt(area)) ** 2 + (mismatch["dw"] * 1e6 / w) ** 2
                     + (mismatch["dl"] * 1e6 / l) ** 2)
    return vth, beta


def hand_threshold(sizes=RECOMMENDED, kit_name="ihp-sg13g2", op=None):
    """Pelgrom estimate of sigma/mean of candidate d's diode current and of its 14-unit leg, with each share.

    RS carries V(RSN)/RS while MN1 must sink the mirrored current at that V(RSN), so a threshold shift dV of MN1
    moves the current by dV / (V(RSN) - I/gm1); a mirror error or a beta error enters through I/gm1."""
    op = op or hand_operating_point("d", kit_name)
    overdrive = op["i1"] / op["gm1"]
    depth = op["x"] - overdrive
    slope = op["gmp"] / op["ip"]
    units = sizes["ref_units"]
    vth1, beta1 = device_sigma("nmos", sizes["mn1"]["w"], sizes["mn1"]["l"], kit_name)
    unit_w, unit_l = UNIT["w"], UNIT["l"]
    vth_ref, beta_ref = device_sigma("pmos", unit_w * units, unit_l, kit_name)
    vth_out, beta_out = device_sigma("pmos", unit_w * OUT_UNITS, unit_l, kit_name)
    ratio = math.sqrt(2 * (slope * vth_ref) ** 2 + 2 * beta_ref ** 2)
    shares = {
        "MN1 threshold": vth1 / depth,
        "MN1 beta": overdrive * beta1 / depth,
        "MP ref_n against ref_p": overdrive * ratio / depth,
        "RS": op["x"] * resistor_sigma(sizes["rs"], kit_name) / depth,
    }
    reference = math.sqrt(sum(value ** 2 for value in shares.values()))
    leg = math.sqrt((slope * vth_out) ** 2 + (slope * vth_ref) ** 2 + beta_out ** 2 + beta_ref ** 2)
    shares["14-unit leg against ref_p"] = leg
    total = math.sqrt(reference ** 2 + leg ** 2)
    rest = math.sqrt(max(total ** 2 - shares["MN1 threshold"] ** 2, 0.0))
    room = LEG_SIGMA_LIMIT ** 2 - rest ** 2
    least_area = (kits.load(kit_name).mismatch("nmos")["delvto"] / depth) ** 2 / room if room > 0 else math.inf
    return {"op": op, "shares": shares, "reference": reference, "total": total, "least_mn1_area": least_area}


def mismatch_table(key, samples=MC_SAMPLES, kit_name="ihp-sg13g2"):
    values = [sample(key, seed, kit_name) for seed in range(1, samples + 1)]
    lines = [f"| figure | {samples} samples at tt 27 degC |", "|---|---:|",
             f"| mean of the 14-unit leg (uA) | {statistics.mean(values):.3f} |",
             f"| sigma (uA) | {statistics.stdev(values):.3f} |",
             f"| sigma/mean | {sigma_over_mean(values):.4f} |",
             f"| least, greatest (uA) | {min(values):.3f}, {max(values):.3f} |"]
    return lines, values


def hand_table(hand):
    op = hand["op"]
    lines = ["| operating point at tt 27 degC | value |", "|---|---:|",
             f"| V(RSN) (V) | {op['x']:.3f} |", f"| I/gm of MN1 (V) | {op['i1'] / op['gm1']:.3f} |",
             f"| gm/I of MP's diode (1/V) | {op['gmp'] / op['ip']:.2f} |", ""]
    lines += ["| source | sigma/mean |", "|---|---:|"]
    lines += [f"| {name} | {value:.4f} |" for name, value in hand["shares"].items()]
    lines += [f"| reference (diode current) | {hand['reference']:.4f} |",
              f"| 14-unit leg, reference included | {hand['total']:.4f} |",
              f"| least MN1 area for {LEG_SIGMA_LIMIT:g}, other shares held (um2) | {hand['least_mn1_area']:.3f} |"]
    return lines


# THE BLOCK'S TRIM CURRENT
# At code 4 the fixed leg and the 4-unit trim leg feed T1, and MB1 carries T1's current less MSK's.
BLOCK_TEMP = 27
TRIM_BIT = 2
BLOCK_QUANTITIES = ("ids", "gm", "gds", "gmb")
BLOCK_LEVELS = {"v_rsn": "v(xdut.rsn)", "v_rsh": "v(xdut.t1) - v(xdut.gb1)", "v_r1r": "v(xdut.xr) - v(xdut.d1r)"}
BLOCK_DEVICES = ("mn1", "ref_n", "ref_p", "fixed", "trim", "msk", "mb1", "mc1", "mrs", "mt")
BLOCK_OP = tuple(f"{key}_{quantity}" for key in BLOCK_DEVICES for quantity in BLOCK_QUANTITIES) + tuple(BLOCK_LEVELS)
# a MOS draws Vth and beta, a resistor its value
BLOCK_DRAWS = {**{key: 2 for key in BLOCK_DEVICES}, "rs": 1, "rsh": 1, "r1r": 1}
BLOCK_ROWS = (("MN1", "reference", "mn1"), ("ref_n", "reference", "ref_n"), ("RS", "reference", "rs"),
              ("MRS, at RS's foot", "reference", "mrs"),
              ("ref_p", "18 units into T1 against ref_p", "ref_p"),
              ("fixed leg, 14 units", "18 units into T1 against ref_p", "fixed"),
              ("trim leg, 4 units", "18 units into T1 against ref_p", "trim"),
              ("MSK", "MSK against MN1", "msk"),
              ("MB1", "inside the loop", "mb1"), ("MC1", "inside the loop", "mc1"), ("R1R", "inside the loop", "r1r"),
              ("RSH", "inside the loop", "rsh"), ("MT2, the trim switch", "inside the loop", "mt"))
# each nudge is the least 10 nm step at or above 1 %, small enough to stay linear
NUDGE = 1.01
# (name, sizes key, entry, current read against); RS's entry 2 is its unit length
NUDGES = (("MN1 wider", "mn1", "w", "diode"), ("RS longer", "rs", 2, "diode"), ("MSK wider", "msk", "w", "msk"))


def block_paths():
    """Instance path and model under XDUT of each device that the block's estimate reads."""
    from blocks.uwb_lna.design import LEGS

    nmos, pmos = "nsg13_lv_nmos", "nsg13_lv_pmos"
    leg = lambda name: (f"xmp.xm{LEGS.index(name)}", pmos)
    return {"mn1": ("xmn1.xm1", nmos), "ref_n": leg("ref_n"), "ref_p": leg("ref_p"), "fixed": leg("fixed"),
            "trim": leg(f"trim{TRIM_BIT}"), "msk": ("xmsk.xm1", nmos), "mb1": ("xmb1.xm1", nmos),
            "mc1": ("xmc1.xm1", nmos), "mrs": ("xmrs.xm1", nmos), "mt": (f"xmt{TRIM_BIT}.xm1", pmos)}


def block_deck(control, sizes=None):
    """The block's schematic, by default from sizing.py's SIZES, at PD = 0 and code 4, loaded as sizing.py loads it."""
    from blocks.uwb_lna.design import build
    from blocks.uwb_lna.sizing import ROOT, SIZES, VDD

    source = "blocks/uwb_lna/sizing.py SIZES" if sizes is None else "the study's sizes"
    spice = build(SIZES if sizes is None else sizes, source=source).spice()
    return ["FURB reference study: the uwb_lna block at code 4", f".temp {BLOCK_TEMP}",
            f".include {ROOT / 'models' / 'inductors.lib'}", *spice.splitlines(), f"Vdd vdd 0 {VDD}", "Vpd pd 0 0",
            *(f"Vt{bit} t{bit} 0 {VDD if bit == TRIM_BIT else 0}" for bit in range(3)),
            "Rsource rfin 0 50", "Cload rfout 0 150f", "XDUT rfin rfout vdd 0 pd t2 t1 t0 uwb_lna",
            ".control", "set num_threads=1", *control, ".endc", ".end"]


def block_operating_point(kit_name="ihp-sg13g2", sizes=None):
    """Currents, gm, gds and gmb (magnitudes) of the estimate's devices and its voltages, at tt 27 degC."""
    from blocks.uwb_lna.sizing import CORNERS

    vectors = {f"{key}_{quantity}": f"abs(@n.xdut.{path}.{model}[{quantity}])"
               for key, (path, model) in block_paths().items() for quantity in BLOCK_QUANTITIES}
    vectors.update(BLOCK_LEVELS)
    control = ["op"] + [f"let {name} = {vector}" for name, vector in vectors.items()]
    control += [f'echo "{name} = $&{name}"' for name in vectors]
    mos, res, cap = CORNERS["tt"]
    found = ngspice.figures(ngspice.run(block_deck(control, sizes), {"mos": mos, "res": res, "cap": cap}, kit_name))
    return {name: current(found, name) for name in vectors}


def block_draws(kit_name="ihp-sg13g2"):
    """The kit's sigma of each device: Vth (V) and beta (relative) of a MOS, the value (relative) of a resistor."""
    from blocks.uwb_lna.design import LEGS
    from blocks.uwb_lna.sizing import SIZES

    units = dict(zip(LEGS, SIZES["legs"]))
    unit = SIZES["mirror"]
    mos = lambda kind, key: device_sigma(kind, SIZES[key]["w"], SIZES[key]["l"], kit_name)
    leg = lambda name: device_sigma("pmos", unit["w"] * units[name], unit["l"], kit_name)
    return {"mn1": mos("nmos", "mn1"), "ref_n": leg("ref_n"), "ref_p": leg("ref_p"), "fixed": leg("fixed"),
            "trim": leg(f"trim{TRIM_BIT}"), "msk": mos("nmos", "msk"), "mb1": mos("nmos", "mb1"),
            "mc1": mos("nmos", "mc1"), "mrs": mos("nmos", "rs_switch"), "mt": mos("pmos", "trim_switch"),
            **{key: (resistor_sigma(SIZES[key], kit_name),) for key in ("rs", "rsh", "r1r")}}


def checked(record, names, what):
    """The named entries of record, each a finite positive number; a missing or unusable one fails."""
    found = {}
    for name in names:
        if name not in record:
            raise StudyError(f"no {what} {name}")
        value = record[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"{what} {name} = {value!r} is no positive number")
        found[name] = float(value)
    return found


def greatest(shares):
    """Name and value of the largest share."""
    if not shares:
        raise StudyError("no shares to choose from")
    values = checked(shares, list(shares), "share")
    name = max(values, key=values.get)
    return name, values[name]


def block_estimate(op, draws):
    """Pelgrom estimate of sigma/mean of MB1's current at code 4, with the share of every device.

    MB1 carries the legs' current less MSK's, and MSK's gate sits on RSN, so an error that moves the diode
    current by x, and V(RSN) with it, reaches MB1 as x (A - B gm/I(MSK) V(RSN)). A is the legs' current over
    MB1's. B is MSK's over MB1's, plus the legs' gds times RSH's drop over MB1's current, because MSK's current
    also sets RSH's drop and so the legs' Vsd. RS moves V(RSN) by its own error as well. MB1, MC1, R1R, RSH and
    MT2 carry currents that the loop sets, so they move only node voltages, which reach MB1 through the output
    conductance of the legs and of MSK."""
    op = checked(op, BLOCK_OP, "operating point figure")
    for key, count in BLOCK_DRAWS.items():
        if key not in draws:
            raise StudyError(f"no mismatch sigma of {key}")
        if not isinstance(draws[key], (tuple, list)) or len(draws[key]) != count:
            raise StudyError(f"the mismatch sigma of {key} must be {count} number(s), not {draws[key]!r}")
        checked(dict(enumerate(draws[key])), range(count), f"mismatch sigma of {key}, entry")

    ids = lambda key: op[f"{key}_ids"]
    ratio = lambda key: op[f"{key}_gm"] / op[f"{key}_ids"]

    def mirrored(key):
        vth, beta = draws[key]
        return math.hypot(ratio(key) * vth, beta)

    def source_shift(key):
        # gate and drain held, current fixed
        vth, beta = draws[key]
        held = op[f"{key}_gm"] + op[f"{key}_gmb"] + op[f"{key}_gds"]
        return math.hypot(op[f"{key}_gm"] * vth, ids(key) * beta) / held

    def drain_shift(key):
        # gate and source held, current fixed
        vth, beta = draws[key]
        return math.hypot(op[f"{key}_gm"] * vth, ids(key) * beta) / op[f"{key}_gds"]

    # LOOP GAINS
    v_rsn = op["v_rsn"]
    overdrive = 1 / ratio("mn1")
    depth = v_rsn - overdrive
    if depth <= 0:
        raise StudyError(f"V(RSN) {v_rsn:.3f} V does not exceed MN1's I/gm {overdrive:.3f} V")
    out = ids("mb1")
    leg_gds = op["fixed_gds"] + op["trim_gds"]
    legs = (ids("fixed") + ids("trim")) / out
    shift = (ids("msk") + leg_gds * op["v_rsh"]) / out
    through = legs - shift * ratio("msk") * v_rsn
    gate_side = through / depth
    resistor_side = gate_side + shift * ratio("msk")
    outer = (leg_gds * (1 + op["msk_gds"] * op["v_rsh"] / ids("msk")) + op["msk_gds"]) / out
    follow = op["mb1_gds"] / op["mb1_gm"]  # GB1's shift per volt of MB1's drain

    # SHARES
    vth1, beta1 = draws["mn1"]
    vth_msk, beta_msk = draws["msk"]
    vth_mb1, beta_mb1 = draws["mb1"]
    device = {
        "mn1": abs(gate_side) * math.hypot(vth1, overdrive * beta1),
        "ref_n": abs(gate_side) * overdrive * mirrored("ref_n"),
        "rs": abs(resistor_side) * v_rsn * draws["rs"][0],
        "mrs": abs(resistor_side) * drain_shift("mrs"),
        "ref_p": abs(gate_side * overdrive + legs) * mirrored("ref_p"),
        "fixed": ids("fixed") / out * mirrored("fixed"),
        "trim": ids("trim") / out * mirrored("trim"),
        "msk": shift * math.hypot(ratio("msk") * vth_msk, beta_msk),
        "mb1": outer * math.hypot(vth_mb1, beta_mb1 / ratio("mb1")),
        "mc1": outer * follow * source_shift("mc1"),
        "r1r": outer * follow * op["v_r1r"] * draws["r1r"][0],
        "rsh": leg_gds / out * op["v_rsh"] * draws["rsh"][0],
        "mt": op["trim_gds"] / out * source_shift("mt"),
    }
    shares = {name: device[key] for name, _, key in BLOCK_ROWS}
    diode = math.hypot(vth1, overdrive * beta1, overdrive * mirrored("ref_n"), overdrive * mirrored("ref_p"),
                       v_rsn * draws["rs"][0], drain_shift("mrs")) / depth
    return {"op": op, "shares": shares, "total": math.sqrt(sum(value ** 2 for value in shares.values())),
            "diode": diode, "legs": legs, "shift": shift, "through": through,
            "resistor_through": resistor_side * depth, "greatest": greatest(shares)}


# NUDGES
def nudged(sizes, key, field):
    """sizes with one entry raised to the least step at or above NUDGE times its value: 10 nm, or 10 nm a finger
    for a transistor's width."""
    changed = copy.deepcopy(sizes)
    entry = changed[key]
    step = 0.01 * entry["nf"] if field == "w" and isinstance(entry, dict) else 0.01
    entry[field] = round(math.ceil(round(entry[field] * NUDGE / step, 6)) * step, 6)
    return changed


def nudge(name, kit_name="ihp-sg13g2", base=None):
    """MB1's relative change over that of the diode current (or of MSK's current) under one nudge."""
    from blocks.uwb_lna.sizing import SIZES

    label = {entry[0]: entry for entry in NUDGES}
    if name not in label:
        raise StudyError(f"no nudge {name!r} (nudges: {', '.join(label)})")
    _, key, field, against = label[name]
    base = base or block_operating_point(kit_name)
    moved = block_operating_point(kit_name, nudged(SIZES, key, field))
    change = lambda figure: moved[figure] / base[figure] - 1
    reference = change("ref_p_ids" if against == "diode" else "msk_ids")
    if reference == 0:
        raise StudyError(f"{name} does not move the current it is read against")
    return {"diode": change("ref_p_ids"), "msk": change("msk_ids"), "mb1": change("mb1_ids"),
            "ratio": change("mb1_ids") / reference}


def share_figure(value):
    return f"{value:.4f}" if value >= 1e-4 else f"{value:.1e}"


def block_table(estimate):
    op = estimate["op"]
    micro = lambda key: f"{op[key + '_ids'] * 1e6:.2f}"
    lines = ["| operating point at tt 27 degC, code 4 | value |", "|---|---:|",
             f"| V(RSN) (V) | {op['v_rsn']:.3f} |",
             f"| gm/I of MN1, MSK (1/V) | {op['mn1_gm'] / op['mn1_ids']:.2f}, {op['msk_gm'] / op['msk_ids']:.2f} |",
             f"| MN1, ref_p (uA) | {micro('mn1')}, {micro('ref_p')} |",
             f"| fixed leg, trim leg, MSK, MB1 (uA) | {micro('fixed')}, {micro('trim')}, {micro('msk')}, "
             f"{micro('mb1')} |",
             f"| RSH's drop (V) | {op['v_rsh']:.3f} |",
             f"| A, B | {estimate['legs']:.3f}, {estimate['shift']:.3f} |",
             f"| A - B gm/I(MSK) V(RSN) | {estimate['through']:+.3f} |", ""]
    lines += ["| group | source | sigma/mean of MB1's current |", "|---|---|---:|"]
    lines += [f"| {group} | {name} | {share_figure(estimate['shares'][name])} |" for name, group, _ in BLOCK_ROWS]
    name, value = estimate["greatest"]
    lines += [f"| | MB1's current at code 4, every share | {share_figure(estimate['total'])} |",
              f"| | greatest share: {name} | {share_figure(value)} |",
              f"| | the reference's diode current alone | {share_figure(estimate['diode'])} |"]
    return lines


def nudge_table(estimate, kit_name="ihp-sg13g2"):
    """Each nudge's ratio on the schematic beside the estimate's."""
    expected = {"MN1 wider": estimate["through"], "RS longer": estimate["resistor_through"],
                "MSK wider": -estimate["shift"]}
    lines = ["| nudge | diode current | MSK | MB1 | MB1 over | ratio | estimate |",
             "|---|---:|---:|---:|---|---:|---:|"]
    for name, _, _, against in NUDGES:
        found = nudge(name, kit_name, estimate["op"])
        lines.append(f"| {name} | {found['diode'] * 100:+.3f} % | {found['msk'] * 100:+.3f} % | "
                     f"{found['mb1'] * 100:+.3f} % | {'diode current' if against == 'diode' else 'MSK'} | "
                     f"{found['ratio']:+.3f} | {expected[name]:+.3f} |")
    return lines


def coefficient_table(kit_name="ihp-sg13g2"):
    """The kit's mismatch coefficients that the hand estimate uses, as read from its model files."""
    lines = ["| device | Vth (mV um) | mobility (% um) | dW (nm) | dL (nm) |", "|---|---:|---:|---:|---:|"]
    for kind in ("nmos", "pmos"):
        found = kits.load(kit_name).mismatch(kind)
        lines.append(f"| sg13_lv_{kind} | {found['delvto'] * 1e3:g} | {found['factuo'] * 1e2:g} | "
                     f"{found['dw'] * 1e9:g} | {found['dl'] * 1e9:g} |")
    smm = resistor_mismatch(RECOMMENDED["rs"][0], kit_name)
    lines += ["", "| resistor | sheet (% um) | w (um^1.5) | l (um^1.5) |", "|---|---:|---:|---:|",
              f"| {RECOMMENDED['rs'][0]} | {smm['smm_rsh']:g} | {smm['smm_w']:g} | {smm['smm_l']:g} |"]
    return lines


# KIT FIGURES
def kit_table(kit_name="ihp-sg13g2"):
    """Sheet resistance at each resistor corner and TC1 of each kind, read from the kit's model files."""
    corners = model_text("cornerRES.lib", kit_name)[1]
    models = model_text("resistors_mod.lib", kit_name)[1]
    lines = ["| kind | res_bcs (ohm/sq) | res_typ | res_wcs | wcs over bcs | TC1 (ppm/K) |",
             "|---|---:|---:|---:|---:|---:|"]
    for kind in ("rppd", "rsil", "rhigh"):
        sheet = {}
        for section in ("res_bcs", "res_typ", "res_wcs"):
            body = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL", corners, re.S | re.M)
            match = body and re.search(rf"\.param rsh_{kind}\s*=\s*(\S+)", body.group(1))
            if not match:
                raise StudyError(f"rsh_{kind} missing from {section} of cornerRES.lib")
            sheet[section] = float(match.group(1))
        model = re.search(rf"^\.subckt {kind}\b(.*?)^\.ends", models, re.S | re.M)
        match = model and re.search(r"^\+tc1=(\S+)", model.group(1), re.M)
        if not match:
            raise StudyError(f"tc1 of {kind} missing from resistors_mod.lib")
        lines.append(f"| {kind} | {sheet['res_bcs']:g} | {sheet['res_typ']:g} | {sheet['res_wcs']:g} | "
                     f"{sheet['res_wcs'] / sheet['res_bcs']:.3f} | {float(match.group(1)) * 1e6:+.0f} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description="bias reference candidates over the nine points")
    parser.add_argument("--candidates", default="".join(CANDIDATES), help="keys of the candidates, e.g. ad")
    parser.add_argument("--startup", metavar="KEY", help="VDD ramps of 1 and 100 us at ss -40, tt 27, ff 125 degC")
    parser.add_argument("--mismatch", metavar="KEY", help=f"{MC_SAMPLES} mismatch samples at tt 27 degC")
    parser.add_argument("--hand", action="store_true", help="Pelgrom estimate of candidate d")
    parser.add_argument("--hand-block", action="store_true", help="Pelgrom estimate of the block's code-4 current")
    parser.add_argument("--startup-sizes", action="store_true", help="candidate d's start-up at other sizes")
    parser.add_argument("--levels", metavar="KEY", help="node voltages at the nine points")
    parser.add_argument("--netlist", metavar="KEY", help="print the candidate's subcircuit")
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args()

    if args.netlist:
        print("\n".join(subcircuit(args.netlist)))
        return
    if args.startup_sizes:
        print("\n".join(startup_sizes_table(args.kit)))
        return
    if args.levels:
        print("\n".join(levels_table(args.levels, args.kit)))
        return
    if args.startup:
        print("\n".join(startup_table(args.startup, args.kit)))
        return
    if args.hand:
        print("\n".join(coefficient_table(args.kit)))
        print()
        print("\n".join(hand_table(hand_threshold(kit_name=args.kit))))
        return
    if args.hand_block:
        estimate = block_estimate(block_operating_point(args.kit), block_draws(args.kit))
        print("\n".join(block_table(estimate)))
        print()
        print("\n".join(nudge_table(estimate, args.kit)))
        return
    if args.mismatch:
        print("\n".join(mismatch_table(args.mismatch, kit_name=args.kit)[0]))
        return

    for key in args.candidates:
        subcircuit(key)
    print("\n".join(kit_table(args.kit)))
    print()
    results = {key: study(key, args.kit) for key in args.candidates}
    print("Current of the 14-unit leg into MB1 (uA):")
    print()
    print("\n".join(corner_table(results)))
    print()
    print("Each corner alone, over tt 27 degC (spread in parentheses):")
    print()
    print("\n".join(share_table(results)))
    print()
    for key, result in results.items():
        verdict = "meets" if result["spread"] <= AIM else "misses"
        budget = "within" if result["own"][("ff", 125)] <= BUDGET_UA else "over"
        print(f"- {key}: {CANDIDATES[key][0]}: spread {result['spread']:.3f} {verdict} {AIM}; "
              f"own current {budget} {BUDGET_UA:g} uA at ff 125 degC")


if __name__ == "__main__":
    main()
