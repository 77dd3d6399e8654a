import argparse
import math
from pathlib import Path

from furb import kit as kits

# CURRENT SHEET AND WHEELER COEFFICIENTS (octagon)
CURRENT_SHEET = {"c1": 1.07, "c2": 2.29, "c3": 0.0, "c4": 0.19}
WHEELER = {"k1": 2.25, "k2": 3.55}

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# The kit's stack gives sheet resistance without a temperature coefficient, so the top metals and TopVia2
# take that of aluminium films.
METAL_TC1 = 3.9e-3
TNOM = 27.0

# skin-effect branch matched here, the centre of the band
BAND_CENTRE = 6e9

# Sakurai and Tamaru's line over a plane, C = eps (1.15 W/H + 2.80 (T/H)^0.222): the plate and the fringe of
# each of the two edges
SAKURAI = {"plate": 1.15, "edge": 1.40, "power": 0.222}

# Hilberg's closed form of K(k')/K(k) holds for k up to 1/sqrt(2), which is s up to (2 + 2 sqrt(2)) w
WIDE_SPACING = 2 + 2 * math.sqrt(2)

# PCell geometry in m: the extra step between turns and the feed from the pin to the outer turn
PCELL_STEP = 0.01e-6
FEED = 31e-6
# the gap between the feeds: s up to two turns, past the crossing and its vias from three
WIDE_FEED = 2 + math.sqrt(2)
WIDE_FEED_S = 3 + 2 * 0.4143
VIA_PITCH = 1.96e-6
VIA_MARGIN = 0.06e-6

LIBRARY = Path(__file__).resolve().parents[2] / "models" / "inductors.lib"
SUBCIRCUITS = ("inductor2", "inductor")


def stack(kit):
    """The stack values the model needs, in SI units, read from the kit."""
    conductors = kit.heights()[0]
    values = {}
    for key, metal in (("tm2", "TopMetal2"), ("tm1", "TopMetal1")):
        fields = kit.conductor(metal)
        values[f"rsh_{key}"] = fields["RPSQ"]
        values[f"t_{key}"] = fields["THICKNESS"] * 1e-6
        height = conductors[metal][0] * 1e-6
        values[f"cox_{key}"] = EPS0 / (kit.dielectric_depth(0.0, conductors[metal][0]) * 1e-6)
        values[f"plate_{key}"] = SAKURAI["plate"] * values[f"cox_{key}"]
        values[f"edge_{key}"] = (SAKURAI["edge"] * values[f"cox_{key}"] * height
                                 * (values[f"t_{key}"] / height) ** SAKURAI["power"])
    via = kit.stack["VIA"].get("TopVia2")
    if via is None or "RPV" not in via:
        raise kits.KitError("TopVia2 and its RPV missing from the kit's stack")
    values["rvia"] = via["RPV"]
    gap = kit.dielectric_depth(conductors["TopMetal1"][1], conductors["TopMetal2"][0])
    values["cs_area"] = EPS0 / (gap * 1e-6)
    bottom, top = conductors["TopMetal2"]
    values["side_tm2"] = kit.permittivity_sum(bottom, top) / (top - bottom)
    return values


def _layers(kit, start, upward):
    """Dielectrics met going up or down from height start (um), as (near, far, ER) in m from start.

    Neighbours of one permittivity merge, and the last layer reaches on without end.
    """
    layers = []
    for bottom, top, permittivity in sorted(kit.heights()[1], reverse=not upward):
        near, far = (bottom - start, top - start) if upward else (start - top, start - bottom)
        if far <= 0:
            continue
        near = max(near, 0.0)
        if layers and layers[-1][2] == permittivity and abs(layers[-1][1] - near) < 1e-9:
            layers[-1] = (layers[-1][0], far, permittivity)
        else:
            layers.append((near, far, permittivity))
    if not layers:
        raise kits.KitError(f"no dielectric {'above' if upward else 'below'} TopMetal2 in the kit's stack")
    return [(float(f"{near * 1e-6:.6g}"), float(f"{far * 1e-6:.6g}"), permittivity)
            for near, far, permittivity in layers]


def reach(kit, upward):
    """Expression in s (m) of thickness times ER of the dielectrics within s above or below TopMetal2."""
    bottom, top = kit.heights()[0]["TopMetal2"]
    layers = _layers(kit, top if upward else bottom, upward)
    terms = [f"{permittivity!r} * max(0, min(s, {far!r}) - {near!r})" for near, far, permittivity in layers[:-1]]
    near, _, permittivity = layers[-1]
    terms.append(f"{permittivity!r} * max(0, s - {near!r})")
    return " + ".join(terms)


# EXPRESSIONS
# One text for both: Python evaluates it, and the library writes it as .param lines. Lengths are in m, and
# every value is that of 27 degC. The coil turns are TopMetal2; with two turns or more the feeds and the
# underpasses are TopMetal1, joined by 2 nr_r TopVia2 arrays. Each underpass crosses under one turn and each
# feed under nr_r - 1, which gives 3 (nr_r - 1) crossings of w x w.
EXPRESSIONS = [
    ("guard", "ln(w * s * d * nr_r)"),
    ("multi", "min(nr_r - 1, 1)"),
    ("pitch", "w + s + {step}"),
    ("din", "d"),
    ("dout", "d + 2 * nr_r * w + 2 * (nr_r - 1) * (s + {step})"),
    ("davg", "(dout + din) / 2"),
    ("rho", "(dout - din) / (dout + din)"),
    ("lsheet", "{mu0} * nr_r * nr_r * davg * {c1} / 2 * (ln({c2} / rho) + {c3} * rho + {c4} * rho * rho)"),
    ("feed", "{feed} + nr_r * w + (nr_r - 1) * s"),
    ("lturns", "8 * {tan8} * (nr_r * (d + w) + nr_r * (nr_r - 1) * pitch)"),
    ("len2", "lturns + (1 - multi) * 2 * {feed}"),
    ("len1", "multi * (2 * feed + (nr_r - 1) * 3 * (w + s))"),
    ("nvia", "floor((w + {via_margin}) / {via_pitch})"),
    ("rdc2", "{rsh_tm2} * len2 / w"),
    ("rdc1", "{rsh_tm1} * len1 / w"),
    ("rvias", "multi * 2 * nr_r * {rvia} / (nvia * nvia)"),
    ("rdc", "rdc2 + rdc1 + rvias + 0 * guard"),
    ("skin2", "sqrt({rsh_tm2} * {t_tm2} / ({pi} * {f0} * {mu0}))"),
    ("skin1", "sqrt({rsh_tm1} * {t_tm1} / ({pi} * {f0} * {mu0}))"),
    ("rac", "rdc2 * {t_tm2} / (skin2 * (1 - exp(-{t_tm2} / skin2)))"
            " + rdc1 * {t_tm1} / (skin1 * (1 - exp(-{t_tm1} / skin1))) + rvias"),
    ("rskin", "2 * (rac - rdc)"),
    ("lskin", "rskin / (2 * {pi} * {f0})"),
    ("lmain", "lsheet - lskin"),
    ("band", "nr_r * w + (nr_r - 1) * (s + {step})"),
    ("lband", "8 * {tan8} * (d + band)"),
    ("coxturns", "min(({plate_tm2} * band + 2 * {edge_tm2}) * lband, ({plate_tm2} * w + 2 * {edge_tm2}) * lturns)"),
    ("apart", "min(max(nr_r - 2, 0), 1)"),
    ("feedgap", "(1 - apart) * s + apart * ({wide_feed} * w + {wide_feed_s} * s)"),
    ("platefeed", "multi * {plate_tm1} + (1 - multi) * {plate_tm2}"),
    ("edgefeed", "multi * {edge_tm1} + (1 - multi) * {edge_tm2}"),
    ("coxfeed", "{feed} * min(platefeed * (2 * w + feedgap) + 2 * edgefeed, 2 * (platefeed * w + 2 * edgefeed))"),
    ("cox", "ox * (coxturns + coxfeed)"),
    ("cs", "ox * multi * 3 * (nr_r - 1) * w * w * {cs_area}"),
    ("kgap", "s / (s + 2 * w)"),
    ("fringe", "ln(2 * (1 + sqrt(sqrt(1 - kgap * kgap))) / (1 - sqrt(sqrt(1 - kgap * kgap)))) / {pi}"),
    ("above", "({above}) / s"),
    ("below", "({below}) / s"),
    ("cgap", "{eps0} * ({side_tm2} * {t_tm2} / s + (above + below) / 2 * fringe)"),
    ("shared", "8 * {tan8} * (nr_r - 1) * (d + 2 * w + s + (nr_r - 2) * pitch)"),
    ("ct", "cgap * shared / (nr_r * nr_r) + 0 * ln({wide} * w - s)"),
]

HEATED = ("rdc2", "rdc1", "rvias", "rdc")  # rise by METAL_TC1
SKIN = ("skin2", "skin1")  # rise by its square root

# TO THE SUBSTRATE
# TopMetal2 lies 11.6 um over the substrate, several times the 2 to 4 um gaps between turns, so the substrate
# sees the winding as one band from its inner to its outer edge. Cox is the plate of that band and the fringe
# of its two edges, from Sakurai and Tamaru's line over a plane (Simple Formulas for Two- and Three-Dimensional
# Capacitances, the formula for a single line over a ground plane), H the metal's height and eps that of the
# stack below it. Filling the gaps with metal raises the capacitance, and so does parting the turns, so the band
# and the sum of the turns as lone lines both lie above it, and the model takes the lesser. The feeds outside
# the band are a pair of lines at their metal's height, taken the same way as one line or two. The underpasses
# lie in the band's shadow and add nothing.

# TURN TO TURN
# Adjacent TopMetal2 turns face each other across s along the gap's centre line, 8 tan(pi/8) times its
# diameter d + 2w + s + 2k pitch for the gap k = 0 .. n-2. Per metre a gap holds the sidewall plate,
# eps t/s with the oxide beside the metal, and the fringe of two coplanar strips, eps K(k')/K(k) with
# k = s/(s + 2w) and eps the mean of the permittivities within s above and below the metal (conformal
# mapping of coplanar strips; Gupta, Garg, Bahl and Bhartia, Microstrip Lines and Slotlines, the chapter on
# coplanar lines). K(k')/K(k) is Hilberg's closed form, exact to a few parts per million up to k = 1/sqrt(2).
# The n - 1 gaps lie in series across the turns between LA and LB. Below resonance the voltage falls evenly
# along the conductor, so every gap carries V/n, and their stored energy is that of Ct = sum(C_k) / n^2
# between the ends: the energy method that Zolfaghari, Chan and Razavi use for the capacitance between the
# spirals of a stacked inductor (Stacked Inductors and Transformers in CMOS Technology, the section on
# stacked inductors), applied to the gaps of one planar spiral.

# The pi network: L and the skin branch in series, Cox half at each end, Cs and Ct across. Cox lies along the
# winding, and with LB grounded the voltage falls evenly from LA, so it stores the energy of Cox/3 at LA. A
# -Cox/6 across the coil gives that while the common mode keeps all of Cox (the low-frequency pi of a uniform
# line), and the capacitance matrix stays positive. A coil whose skin branch
# outgrows its L gets a logarithm of a negative number, which ngspice refuses. The resistors carry the
# temperature by tc1 and tc2, because ngspice makes a resistor whose value names temper a behavioural element
# without thermal noise. The coefficients count from ngspice's tnom, so a deck must leave tnom at 27 degC.
# Lskin keeps its 27 degC value for the same reason: a behavioural inductor failed on the register's edges
# in the trim bench.
NETWORK = [
    "Lmain la mid {{lmain + 0 * ln(lmain)}}",
    "Rdc mid skin {{rdc}} tc1={tc1!r}",
    "Rskin skin lb {{rskin}} tc1={skin_tc1!r} tc2={skin_tc2!r}",
    "Lskin skin lb {{lskin}}",
    "Cla la sub {{cox / 2}}",
    "Clb lb sub {{cox / 2}}",
    "Cs la lb {{cs}}",
    "Cspread la lb {{-cox / 6}}",
    "Ct la lb {{ct}}",
]


def skin_ratio(rsh, thickness, temp):
    """Rac - Rdc of one metal at temp over its 27 degC value, with the skin depth following the resistivity."""
    heat = 1 + METAL_TC1 * (temp - TNOM)

    def excess(depth):
        x = thickness / depth
        return x / (1 - math.exp(-x)) - 1

    depth = math.sqrt(rsh * thickness / (math.pi * BAND_CENTRE * MU0))
    return heat * excess(depth * math.sqrt(heat)) / excess(depth)


def skin_coefficients(kit):
    """tc1 and tc2 of Rskin, through TopMetal2's Rac - Rdc at -40 and 125 degC.

    The turns hold most of every coil's skin term. TopMetal1 rises 0.7 % more by 125 degC, which moves a
    coil's Rac by well under 0.1 %.
    """
    values = stack(kit)
    cold, hot = -40.0 - TNOM, 125.0 - TNOM
    rise_cold, rise_hot = (skin_ratio(values["rsh_tm2"], values["t_tm2"], TNOM + dt) - 1 for dt in (cold, hot))
    det = cold * hot * (hot - cold)
    tc1 = (rise_cold * hot * hot - rise_hot * cold * cold) / det
    tc2 = (rise_hot * cold - rise_cold * hot) / det
    return tc1, tc2


def constants(kit):
    values = {**CURRENT_SHEET, **stack(kit)}
    values.update(mu0=MU0, eps0=EPS0, pi=math.pi, tan8=math.tan(math.pi / 8), step=PCELL_STEP, feed=FEED,
                  via_pitch=VIA_PITCH, via_margin=VIA_MARGIN, f0=BAND_CENTRE, wide=WIDE_SPACING,
                  wide_feed=WIDE_FEED, wide_feed_s=WIDE_FEED_S)
    return values


def _expressions(kit):
    numbers = {key: repr(float(value)) for key, value in constants(kit).items()}
    numbers.update(above=reach(kit, True), below=reach(kit, False))
    return [(name, text.format(**numbers)) for name, text in EXPRESSIONS]


FUNCTIONS = {"ln": math.log, "exp": math.exp, "sqrt": math.sqrt, "floor": math.floor, "min": min, "max": max}


def check(w, s, d, nr_r):
    """The coil's parameters as the library takes them: lengths in m above zero, nr_r an integer of 1 or more."""
    for name, value in (("w", w), ("s", s), ("d", d)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number in m, not {value!r}")
        if not 0 < value < 1e-3:
            raise ValueError(f"{name} = {value!r} m is outside 0 to 1 mm; lengths are in m")
    if isinstance(nr_r, bool) or not isinstance(nr_r, int) or nr_r < 1:
        raise ValueError(f"nr_r must be an integer of 1 or more, not {nr_r!r}")
    if s >= WIDE_SPACING * w:
        raise ValueError(f"s = {s!r} m is {WIDE_SPACING:.3f} w or more, beyond the fringe expression of the "
                         "turn-to-turn capacitance")


def elements(w, s, d, nr_r, temp=TNOM, kit=None, ox=1):
    """Every named value of the model at temp (degC), lengths in m; ox = 0 leaves Cox and Cs out."""
    check(w, s, d, nr_r)
    if ox not in (0, 1):
        raise ValueError(f"ox must be 0 or 1, not {ox!r}")
    kit = kit or kits.load()
    names = {**FUNCTIONS, "w": w, "s": s, "d": d, "nr_r": nr_r, "ox": ox}
    texts = dict(_expressions(kit))
    for name, text in texts.items():
        names[name] = eval(text, {"__builtins__": {}}, names)

    # the resistors as ngspice heats them
    dt = temp - TNOM
    heat = 1 + METAL_TC1 * dt
    skin_tc1, skin_tc2 = skin_coefficients(kit)
    for name in HEATED:
        names[name] *= heat
    names["rskin"] *= 1 + skin_tc1 * dt + skin_tc2 * dt * dt

    # the recorded Rac at temp: skin depth and Rdc both follow the resistivity
    for name in SKIN:
        names[name] *= math.sqrt(heat)
    names["rac"] = eval(texts["rac"], {"__builtins__": {}}, names)
    return {name: names[name] for name in texts}


def wheeler(w, s, d, nr_r, kit=None):
    """The modified Wheeler L of the same octagon, the second calculation."""
    values = elements(w, s, d, nr_r, kit=kit)
    return WHEELER["k1"] * MU0 * nr_r ** 2 * values["davg"] / (1 + WHEELER["k2"] * values["rho"])


def grounded(values):
    """The capacitance from each end to the substrate, as NETWORK places it (F)."""
    return values["cox"] / 2


def across(values):
    """The capacitance between LA and LB, as NETWORK places it (F)."""
    return values["cs"] + values["ct"] - values["cox"] / 6


def impedance(values, frequency):
    """Impedance into LA with LB and the substrate grounded."""
    if values["lmain"] <= 0:
        raise ValueError(f"the skin branch ({values['lskin']:.3g} H) exceeds the coil's L ({values['lsheet']:.3g} H), "
                         "so the network does not fit this coil")
    omega = 2 * math.pi * frequency
    skin = 1 / (1 / values["rskin"] + 1 / (1j * omega * values["lskin"]))
    series = 1j * omega * values["lmain"] + values["rdc"] + skin
    shunt = 1j * omega * (grounded(values) + across(values))
    return 1 / (1 / series + shunt)


def figures(w, s, d, nr_r, frequency, temp=TNOM, kit=None):
    """L (H) and Q at one frequency, from the impedance into LA."""
    z = impedance(elements(w, s, d, nr_r, temp, kit), frequency)
    return z.imag / (2 * math.pi * frequency), z.imag / z.real


def resonance(values, start=0.1e9, stop=500e9):
    """First frequency (Hz) where the reactance of a coil's values, LB and the substrate grounded, turns capacitive."""
    steps = 2000
    ratio = (stop / start) ** (1 / steps)
    low = start
    if impedance(values, low).imag <= 0:
        raise ValueError(f"the coil is capacitive already at {start:g} Hz")
    for _ in range(steps):
        high = low * ratio
        if impedance(values, high).imag <= 0:
            for _ in range(60):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if impedance(values, middle).imag > 0 else (low, middle)
            return math.sqrt(low * high)
        low = high
    raise ValueError(f"no self-resonance of the coil below {stop:g} Hz")


def greatest_q(values, start=0.1e9, stop=50e9):
    """Highest Q into LA of a coil's values and its frequency (Hz), on a sweep of 1 % steps."""
    best = (-math.inf, None)
    frequency = start
    while frequency <= stop:
        z = impedance(values, frequency)
        best = max(best, (z.imag / z.real, frequency))
        frequency *= 1.01
    return best


def self_resonance(w, s, d, nr_r, temp=TNOM, kit=None, start=0.1e9, stop=500e9):
    return resonance(elements(w, s, d, nr_r, temp, kit), start, stop)


def peak_q(w, s, d, nr_r, temp=TNOM, kit=None, start=0.1e9, stop=50e9):
    return greatest_q(elements(w, s, d, nr_r, temp, kit), start, stop)


# LIBRARY
def library(kit=None):
    kit = kit or kits.load()
    lines = ["* generated by furb/models/inductor_pi.py (python -m furb.models.inductor_pi); do not edit",
             "* FURB's lumped pi model of the SG13_dev spiral inductors: current-sheet L, TopMetal2 and",
             "* TopMetal1 resistance with temperature and a skin branch matched at "
             f"{BAND_CENTRE / 1e9:g} GHz, oxide, underpass and turn-to-turn capacitance.",
             "* Every value is that of 27 degC, and the resistors follow the temperature by tc1 and tc2.",
             "* No field solver: coupling to other coils and substrate loss are not modelled.",
             "* ox = 0 leaves Cox and Cs out, for an extracted netlist that carries them beside the device;",
             "* Ct stays, because the extraction sees the coil as one net."]
    for name in SUBCIRCUITS:
        # a parameter left at its zero default makes guard infinite and Rdc no number, which ngspice refuses
        lines += ["", f".subckt {name} la lb sub w=0 s=0 d=0 nr_r=0 ox=1"]
        lines += [f".param {key} = {{{text}}}" for key, text in _expressions(kit)]
        skin_tc1, skin_tc2 = skin_coefficients(kit)
        lines += [line.format(tc1=METAL_TC1, skin_tc1=skin_tc1, skin_tc2=skin_tc2) for line in NETWORK]
        lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the inductor library or print one coil's model")
    parser.add_argument("--out", default=str(LIBRARY), help="library to write")
    parser.add_argument("--coil", nargs=4, metavar=("W_UM", "S_UM", "D_UM", "TURNS"), help="print one coil")
    args = parser.parse_args()
    if args.coil:
        w, s, d = (float(value) * 1e-6 for value in args.coil[:3])
        turns = int(args.coil[3])
        for temp in (-40.0, TNOM, 125.0):
            values = elements(w, s, d, turns, temp)
            print(f"{temp:6g} degC  L {values['lsheet'] * 1e9:.4f} nH  Rdc {values['rdc']:.4f} ohm  "
                  f"Rac {values['rac']:.4f} ohm  Cox {values['cox'] * 1e15:.3f} fF  Cs {values['cs'] * 1e15:.3f} fF  "
                  f"Ct {values['ct'] * 1e15:.3f} fF")
        return
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(library())


if __name__ == "__main__":
    main()
