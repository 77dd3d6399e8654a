import math

from furb import kit as kits
from furb.measure.hand import cmim_ff, rppd_ohm
from furb.measure.pad import hand_ff
from furb.models import inductor_pi
from furb.primitives.pad import plate_geometry, rf_pad

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50.0
LOAD_F = 150e-15
BAND = (3.9e9, 10.6e9)
FORMS = ("corrected", "printed")
RESISTOR_KEYS = ("r1", "rb2", "rb3", "rb4", "rg1")
CAPACITOR_KEYS = ("cx", "c1", "c2", "c4", "cg1")
COIL_KEYS = ("ls", "lg", "l1", "ld", "lo")

DEVICES = ("m1", "m2", "m3", "m4", "m6")
QUANTITIES = ("gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdg", "cdb", "csb", "cgsol", "cgdol", "cjs", "cjd", "sid")


# CHECKS
def check(devices):
    """Every device and quantity the model reads, each a finite number; anything else raises ValueError."""
    if not isinstance(devices, dict):
        raise ValueError(f"devices must be a dict of operating points, not {type(devices).__name__}")
    for key in DEVICES:
        if key not in devices:
            raise ValueError(f"device {key} missing from the operating point")
        for quantity in QUANTITIES:
            if quantity not in devices[key]:
                raise ValueError(f"{key} has no {quantity} in the operating point")
            value = devices[key][quantity]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{key} {quantity} = {value!r} is no finite number")


def _frequency(f):
    if isinstance(f, bool) or not isinstance(f, (int, float)) or not math.isfinite(f) or f <= 0:
        raise ValueError(f"frequency must be a positive number in Hz, not {f!r}")
    return 2 * math.pi * f


# PASSIVES
def rsil_ohm(kit, w, l, units):
    """Sheet resistance x squares plus both contact ends of every unit, in series."""
    return (kit.si("rsil_rspec") * l / w + 2 * kit.si("rsil_rzspec") / (w * 1e-6)) * units


def _resistor(kit, entry):
    kind, w, l, units = entry
    if kind == "rppd":
        return rppd_ohm(kit, w, l, units, "series")
    if kind == "rsil":
        return rsil_ohm(kit, w, l, units)
    raise ValueError(f"resistor kind {kind!r} is neither rppd nor rsil")


def _capacitor(kit, entry):
    w, l, cols, rows = entry
    return cmim_ff(kit, w, l, cols * rows) * 1e-15


def _coil(entry, temp):
    w, s, d, turns = entry
    return inductor_pi.elements(w * 1e-6, s * 1e-6, d * 1e-6, turns, temp)


def pad_farad(sizes, kit=None):
    """The RF pad's hand capacitance in F (its schematic cell holds no device)."""
    kit = kit or kits.load()
    area, perimeter = plate_geometry(rf_pad("uwb_lna_pad", sizes["pad"]))
    return hand_ff(kit, area, perimeter, "Metal1") * 1e-15


def passives(sizes, temp=inductor_pi.TNOM):
    """Resistors in ohm, capacitors and the pad in F, coils as pi-model elements."""
    if not isinstance(sizes, dict):
        raise ValueError(f"sizes must be a dict of the block's sizes, not {type(sizes).__name__}")
    for key in (*RESISTOR_KEYS, *CAPACITOR_KEYS, *COIL_KEYS):
        if key not in sizes:
            raise ValueError(f"sizes has no {key}, which the hand model reads")
        if not isinstance(sizes[key], (list, tuple)) or len(sizes[key]) != 4:
            raise ValueError(f"sizes {key} must be a list of four, not {sizes[key]!r}")
    if "pad" not in sizes:
        raise ValueError("sizes has no pad, which the hand model reads")
    kit = kits.load()
    values = {key: _resistor(kit, sizes[key]) for key in RESISTOR_KEYS}
    values.update({key: _capacitor(kit, sizes[key]) for key in CAPACITOR_KEYS})
    values.update({key: _coil(sizes[key], temp) for key in COIL_KEYS})
    values["pad"] = pad_farad(sizes, kit)
    return values


class Coil:
    """The pi model as a two-port: one series admittance and the same shunt at both ends, with Cs, Ct and the
    -Cox/6 that spreads Cox along the winding across the coil."""

    def __init__(self, values, omega):
        skin = 1 / (1 / values["rskin"] + 1 / (1j * omega * values["lskin"]))
        self.series = (1 / (1j * omega * values["lmain"] + values["rdc"] + skin)
                       + 1j * omega * inductor_pi.across(values))
        self.shunt = 1j * omega * inductor_pi.grounded(values)

    def into(self, far):
        """Admittance into one end while the other end sees far to ground."""
        return self.shunt + self.series * (self.shunt + far) / (self.series + self.shunt + far)

    def transfer(self, far):
        """Voltage at the far end over the voltage at the driven end."""
        return self.series / (self.series + self.shunt + far)


# SMALL-SIGNAL CHAIN
# Each device is taken as gm, gmb and gds with two-terminal Cgs, Cgd and Cgb (overlap included) and the junctions
# at source and drain. PSP's drain charge also follows Vgs and Vbs, so gm lags by s Cdg and gmb by s Cdb, and its
# cdb is a transcapacitance, not a drain-bulk capacitance. Without Cdg, v(RFOUT) came out 13 to 14 degrees off
# ngspice.
def _gate_source(device):
    return device["cgs"] + device["cgsol"]


def _gate_drain(device):
    return device["cgd"] + device["cgdol"]


def _gate_bulk(device):
    return device["cgg"] - device["cgs"] - device["cgd"]


def _drain_bulk(device):
    return device["cjd"]


def _source_bulk(device):
    return device["csb"] + device["cjs"]


def _transconductance(device, s):
    return device["gm"] - s * device["cdg"]


def _body(device, s):
    return device["gmb"] - s * device["cdb"]


def _chain(devices, sizes, f, temp=inductor_pi.TNOM):
    """Node admittances, stage gains and the transfers the noise terms need, from the output back to RFIN."""
    check(devices)
    omega = _frequency(f)
    parts = passives(sizes, temp)
    m1, m2, m3, m4, m6 = (devices[key] for key in DEVICES)
    s = 1j * omega
    gm1, gm2, gm3, gm4 = (_transconductance(device, s) for device in (m1, m2, m3, m4))
    gmb1, gmb2, gmb3 = (_body(device, s) for device in (m1, m2, m3))
    chain = {"omega": omega, "parts": parts}

    # FOLLOWER AND OUTPUT COIL
    # M6 is a diode, so it loads RFOUT with 1/gm6 rather than its rds
    output = Coil(parts["lo"], omega)
    rfout = (s * LOAD_F + m4["gds"] + s * (_drain_bulk(m4) + _gate_drain(m4))
             + m6["gm"] + m6["gds"] + s * (_gate_source(m6) + _gate_bulk(m6) + _drain_bulk(m6)))
    source_node = output.into(rfout) + m3["gds"] + s * _source_bulk(m3)
    z_out = 1 / source_node
    feedforward = gm3 + s * _gate_source(m3)
    follower_source = feedforward * z_out / (1 + (feedforward + gmb3) * z_out)
    follower = follower_source * output.transfer(rfout)
    through = gm3 + gmb3 + m3["gds"]
    held = through + s * (_source_bulk(m3) + _gate_source(m3))
    z_rfout = 1 / (rfout + output.into(held))

    # DRIVEN M4
    # RFOUT and SO per volt at G4 with G3 held
    m4_drive = -(gm4 - s * _gate_drain(m4)) * z_rfout
    m4_source = m4_drive * output.transfer(held)
    chain.update(output=output, rfout=rfout, z_out=z_out, z_rfout=z_rfout, held=held, through=through,
                 m3_source=z_out / (1 + (gm3 + gmb3) * z_out), follower=follower, m4_drive=m4_drive)

    # SECOND COUPLING
    g3 = 1 / parts["rb3"] + s * (_gate_drain(m3) + _gate_bulk(m3) + _gate_source(m3) * (1 - follower_source))
    c2 = s * parts["c2"]
    coupling_g3 = c2 / (c2 + g3)
    c2_branch = c2 * g3 / (c2 + g3)

    # NODE X
    # X is held by CX and is M2's degeneration. M3's drain sits there too, so M3's signal current leaves X:
    # m3_drain per volt at G3, and m3_drain_g4 per volt at G4, since M4 moves SO and M3 then carries M4's current
    # as well. L1 with R1 behind it is an admittance at X with N1D held, plus a source into X (l1_norton per volt
    # at N1D).
    l1 = Coil(parts["l1"], omega)
    x_node = (s * (parts["cx"] + _source_bulk(m2) + _gate_source(m2) + _drain_bulk(m3) + _gate_drain(m3))
              + m3["gds"] + l1.into(1 / parts["r1"]))
    z_x = 1 / x_node
    n1l_share = 1 / (1 + parts["r1"] * (l1.series + l1.shunt))
    l1_norton = l1.series * n1l_share
    m3_drain = gm3 - s * _gate_drain(m3) - through * follower_source
    m3_drain_g4 = -through * m4_source

    # COMMON SOURCE
    # M3's drain current follows N2D through C2, so it grows M2's degeneration by (1 + m3_drain coupling_g3 z_d2).
    # M2's Cgd feeds G2 forward into N2D, and its Cgs and Cgd into X.
    drain_load = 1 / inductor_pi.impedance(parts["ld"], f) + c2_branch + s * (_drain_bulk(m2) + _gate_drain(m2))
    z_d2 = 1 / drain_load
    source_total = gm2 + gmb2 + m2["gds"]
    degeneration = 1 + source_total * z_x * (1 + m3_drain * coupling_g3 * z_d2) + m2["gds"] * z_d2
    gate_feed = s * (_gate_drain(m2) + _gate_source(m2))
    common_source = -z_d2 * (gm2 - s * _gate_drain(m2) - source_total * z_x * gate_feed) / degeneration
    x_to_n2d = source_total * z_x * z_d2 / degeneration
    chain.update(z_d2=z_d2, degeneration_m2=degeneration, common_source=common_source,
                 x_to_rfout=x_to_n2d * coupling_g3 * follower, l1_norton=l1_norton,
                 n1l_share=n1l_share)

    # FIRST COUPLING
    g2 = (1 / parts["rb2"] + s * (_gate_source(m2) + _gate_bulk(m2))
          + s * _gate_drain(m2) * (1 - common_source))
    c1 = s * parts["c1"]
    coupling_g2 = c1 / (c1 + g2)
    c1_branch = c1 * g2 / (c1 + g2)

    # M4 GATE
    # G4 follows N1D through C4 (coupling_g4), loaded by RB4, Cgs4, Cgb4 and Cgd4. Cgd4 goes to RFOUT, which M4
    # moves against G4 (m4_drive), so it is Miller-multiplied, and M3's share of RFOUT (through_m3) feeds G4
    # through it. C4's current (c4_branch) loads N1D.
    through_m3 = coupling_g2 * common_source * coupling_g3 * follower
    g4 = 1 / parts["rb4"] + s * (_gate_source(m4) + _gate_bulk(m4))
    c4 = s * parts["c4"]
    coupling_g4 = ((c4 + s * _gate_drain(m4) * through_m3)
                   / (c4 + g4 + s * _gate_drain(m4) * (1 - m4_drive)))
    c4_branch = c4 * (1 - coupling_g4)

    # OUTPUT STAGE
    # M4 pulls RFOUT with gm4 coupling_g4 v(N1D) while M3 pushes it with G3, so M4 adds to the output stage's
    # transconductance. Its share is divided by v(G3)/v(N1D), so that the stage gains still multiply to
    # v(RFOUT)/v(RFIN). The currents into X from N1D (through L1, and M4's through M3) reach N2D through M2.
    x_feed = l1_norton - m3_drain_g4 * coupling_g4
    stage_cs = common_source + x_to_n2d * x_feed / coupling_g2
    n1d_to_g3 = coupling_g2 * stage_cs * coupling_g3
    stage_out = follower + m4_drive * coupling_g4 / n1d_to_g3

    # R1 AND L1
    # X swings with M2's and M3's currents, and that moves R1's branch current by 0.1 to 0.3 dB
    x_swing = z_x * (gate_feed * coupling_g2 - (drain_load + m3_drain * coupling_g3) * coupling_g2 * stage_cs
                     + x_feed)
    branch = (l1.shunt + l1.series * (1 - x_swing)) * n1l_share

    # COMMON GATE
    # M1's gate sits on LG, whose far end G1 is held by CG1 beside RG1. LG resonates with M1's gate capacitance
    # near the top of the band, where GM1 swings more than RFIN. M1's overlap capacitances drag GM1 along with
    # RFIN and N1D, so GM1 is taken as a fraction of each (gate_source, gate_drain).
    gate_coil = Coil(parts["lg"], omega)
    gate = (gate_coil.into(s * parts["cg1"] + 1 / parts["rg1"])
            + s * (_gate_source(m1) + _gate_drain(m1) + _gate_bulk(m1)))
    gate_source, gate_drain = s * _gate_source(m1) / gate, s * _gate_drain(m1) / gate
    n1d = branch + c1_branch + c4_branch + s * (_drain_bulk(m1) + _gate_drain(m1))
    forward = gm1 * (1 - gate_source) + gmb1 + m1["gds"]
    backward = m1["gds"] + gm1 * gate_drain

    # RFIN AND N1D
    # the currents out of RFIN and N1D per volt at each, GM1 eliminated
    rfin = 1 / inductor_pi.impedance(parts["ls"], f) + s * (parts["pad"] + _source_bulk(m1))
    matrix = ((rfin + s * _gate_source(m1) * (1 - gate_source) + forward,
               -s * _gate_source(m1) * gate_drain - backward),
              (-forward - s * _gate_drain(m1) * gate_source, n1d + backward - s * _gate_drain(m1) * gate_drain))
    common_gate = -matrix[1][0] / matrix[1][1]
    chain.update(matrix=matrix, z_in=1 / (matrix[0][0] + matrix[0][1] * common_gate), c1=c1, c1_branch=c1_branch,
                 g2_fixed=1 / parts["rb2"] + s * (_gate_source(m2) + _gate_bulk(m2)),
                 m4_branch=m4_drive * coupling_g4, n1d_to_rfout=n1d_to_g3 * stage_out,
                 gains=(common_gate, coupling_g2, stage_cs, coupling_g3, stage_out))
    return chain


def input_impedance(devices, sizes, f, temp=inductor_pi.TNOM):
    """Zin at RFIN in ohm, with the LS, pad and M1's source-side capacitance beside M1."""
    return _chain(devices, sizes, f, temp)["z_in"]


def stage_gains(devices, sizes, f, temp=inductor_pi.TNOM):
    """(CG, C1 coupling, CS, C2 coupling, output stage into 150 fF), whose product is v(RFOUT)/v(RFIN).

    Each is the ratio of the node voltages (N1D/RFIN, G2/N1D, N2D/G2, G3/N2D, RFOUT/G3), so the CS factor holds
    what reaches N2D through X and the output stage holds M4's drive from N1D.
    """
    return _chain(devices, sizes, f, temp)["gains"]


# OUTPUT NOISE
# Equations 6 to 9 of "Design and Simulation of 1.2 mW Power Consumption Ultra-Wideband Low Noise Amplifier"
# (Section IV.A). The printed form keeps the paper's (1 - gm3 Zout) with Zout = rds3 || rds4 || rds6 || 1/(jw CL)
# and rds6 = 1/gds6, and takes the noise at G3 (the paper's Rn term) through gm3 alone.
# The corrected form takes each channel noise (sid) and R1's thermal noise from where it enters to RFOUT:
# - M1's and R1's through N1D, from where they reach RFOUT both through M3 and through C4 and M4's gate
# - M2's with the loop that its Cgd and C1 close through G2 and N1D
# - M3's at SO, and through M2 as the current M3 draws from X
# - M4's and M6's at RFOUT, and through M2 as the share that M3 then draws from X
# Induced gate noise, the bias network, RB2, RB3, RB4, the coils' own thermal noise and the 50 ohm source are
# left out.
def _solve(matrix, injected):
    """Node voltages of RFIN and N1D for currents injected into each."""
    (a, b), (c, d) = matrix
    determinant = a * d - b * c
    return (injected[0] * d - b * injected[1]) / determinant, (a * injected[1] - c * injected[0]) / determinant


def output_noise(devices, sizes, f, temp, form="corrected"):
    """Output noise density at RFOUT in V/sqrt(Hz) with a 50 ohm source."""
    return math.sqrt(sum(noise_terms(devices, sizes, f, temp, form).values()))


def noise_terms(devices, sizes, f, temp, form="corrected"):
    """Each source's share of the output noise at RFOUT in V^2/Hz, keyed by device (m1, r1, m2, m3, m4, m6)."""
    if form not in FORMS:
        raise ValueError(f"form must be one of {FORMS}, not {form!r}")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise ValueError(f"temp must be a number in degC, not {temp!r}")
    chain = _chain(devices, sizes, f, temp)
    m1, m2, m3, m4, m6 = (devices[key] for key in DEVICES)
    _, coupling_g2, stage_cs, coupling_g3, _ = chain["gains"]
    s = 1j * chain["omega"]
    r1 = chain["parts"]["r1"]
    r1_density = 4 * BOLTZMANN * (temp + 273.15) / r1

    # NOISE AT N1D
    # The source's 50 ohm joins RFIN's row. R1's noise current leaves N1D for N1L, and the part that L1 passes
    # on enters X.
    (a, b), (c, d) = chain["matrix"]
    matrix = ((a + 1 / SOURCE_OHM, b), (c, d))
    m1_n1d = _solve(matrix, (1, -1))[1]
    r1_n1d = _solve(matrix, (0, chain["n1l_share"] - 1))[1]

    # M2'S LOOP
    # M2's own noise at N2D returns to G2 through its Cgd, which C1 ties to N1D. That loop lowers it by 0.6 to
    # 1.1 dB from 6 GHz up, and what reaches N1D drives M4 as well.
    n1d_rest = d - b * c / matrix[0][0] - chain["c1_branch"]
    c1 = chain["c1"]
    g2 = chain["g2_fixed"] + c1 * n1d_rest / (c1 + n1d_rest)
    overlap = s * _gate_drain(m2)
    returned = chain["common_source"] * overlap / (overlap + g2)
    m2_n2d = chain["z_d2"] / chain["degeneration_m2"] / (1 - returned)
    m2_n1d = m2_n2d * overlap / (overlap + g2) * c1 / (c1 + n1d_rest)

    if form == "printed":
        z_out = 1 / (m3["gds"] + m4["gds"] + m6["gds"] + s * LOAD_F)
        printed = abs(z_out / (1 - m3["gm"] * z_out)) ** 2
        g3 = printed * abs(m3["gm"] * coupling_g3) ** 2
        n1d = g3 * abs(coupling_g2 * stage_cs) ** 2
        return {"m1": n1d * abs(m1_n1d) ** 2 * m1["sid"], "r1": n1d * abs(r1_n1d) ** 2 * r1_density,
                "m2": g3 * abs(m2_n2d) ** 2 * m2["sid"], "m3": printed * m3["sid"], "m4": printed * m4["sid"],
                "m6": printed * m6["sid"]}

    # TO RFOUT
    # A current drawn from X reaches RFOUT through M2 (x_to_rfout). M3 draws from X what its noise sends into
    # the load, and what M4 and M6 inject at RFOUT moves SO, which M3 then draws from X too.
    n1d_to_rfout, x_to_rfout = chain["n1d_to_rfout"], chain["x_to_rfout"]
    output, through, m3_source = chain["output"], chain["through"], chain["m3_source"]
    m1_out = m1_n1d * n1d_to_rfout
    r1_out = r1_n1d * n1d_to_rfout + r1 * chain["l1_norton"] * x_to_rfout
    m2_out = m2_n2d * coupling_g3 * chain["follower"] + m2_n1d * chain["m4_branch"]
    m3_out = m3_source * output.transfer(chain["rfout"]) - (1 - through * m3_source) * x_to_rfout
    rfout_out = chain["z_rfout"] * (1 + through * output.transfer(chain["held"]) * x_to_rfout)
    return {"m1": abs(m1_out) ** 2 * m1["sid"], "r1": abs(r1_out) ** 2 * r1_density,
            "m2": abs(m2_out) ** 2 * m2["sid"], "m3": abs(m3_out) ** 2 * m3["sid"],
            "m4": abs(rfout_out) ** 2 * m4["sid"], "m6": abs(rfout_out) ** 2 * m6["sid"]}


# FIGURES
def reflection(z, reference=SOURCE_OHM):
    return (z - reference) / (z + reference)


def m6_share(devices):
    check(devices)
    m3, m4, m6 = devices["m3"], devices["m4"], devices["m6"]
    total = m3["gm"] + m3["gmb"] + m6["gm"] + m3["gds"] + m4["gds"] + m6["gds"]
    return m6["gm"] / total


def figures(devices, sizes, temp):
    """S11, gain and Re Zin at both band edges, each stage's gain and M6's share of the output conductance."""
    check(devices)
    points = {}
    for f in BAND:
        chain = _chain(devices, sizes, f, temp)
        points[f] = (chain["z_in"], chain["gains"])
    db = lambda value: 20 * math.log10(abs(value))
    return {
        "s11_db": [db(reflection(z_in)) for z_in, _ in points.values()],
        "gain_db": [db(math.prod(gains)) for _, gains in points.values()],
        "stage_db": [[db(gain) for gain in gains] for _, gains in points.values()],
        "m6_share": m6_share(devices),
        "rin_ohm": [z_in.real for z_in, _ in points.values()],
    }
