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

DEVICES = ("m1", "m2", "m3", "m4", "m6")
QUANTITIES = ("gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdb", "csb", "cgsol", "cgdol", "cjs", "cjd", "sid")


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
    kit = kits.load()
    values = {key: _resistor(kit, sizes[key]) for key in ("r1", "rb2", "rb3", "rg1")}
    values.update({key: _capacitor(kit, sizes[key]) for key in ("cx", "c1", "c2", "cg1")})
    values.update({key: _coil(sizes[key], temp) for key in ("ls", "l1", "ld", "lo")})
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
def _gate_source(device):
    return device["cgs"] + device["cgsol"]


def _gate_drain(device):
    return device["cgd"] + device["cgdol"]


def _gate_bulk(device):
    return device["cgg"] - device["cgs"] - device["cgd"]


def _drain_bulk(device):
    return device["cdb"] + device["cjd"]


def _source_bulk(device):
    return device["csb"] + device["cjs"]


def _chain(devices, sizes, f, temp=inductor_pi.TNOM):
    """Node admittances, stage gains and the impedances the noise terms need, from the output back to RFIN."""
    check(devices)
    omega = _frequency(f)
    parts = passives(sizes, temp)
    m1, m2, m3, m4, m6 = (devices[key] for key in DEVICES)
    s = 1j * omega
    chain = {"omega": omega, "parts": parts}

    # FOLLOWER AND OUTPUT COIL
    # M6 is a diode, so it loads RFOUT with 1/gm6 rather than its rds
    output = Coil(parts["lo"], omega)
    rfout = (s * LOAD_F + m4["gds"] + s * (_drain_bulk(m4) + _gate_drain(m4))
             + m6["gm"] + m6["gds"] + s * (_gate_source(m6) + _gate_bulk(m6) + _drain_bulk(m6)))
    source_node = output.into(rfout) + m3["gds"] + s * _source_bulk(m3)
    z_out = 1 / source_node
    feedforward = m3["gm"] + s * _gate_source(m3)
    follower_source = feedforward * z_out / (1 + (feedforward + m3["gmb"]) * z_out)
    follower = follower_source * output.transfer(rfout)
    held = m3["gm"] + m3["gmb"] + m3["gds"] + s * (_source_bulk(m3) + _gate_source(m3))
    chain.update(output=output, rfout=rfout, z_out=z_out, follower=follower,
                 z_rfout=1 / (rfout + output.into(held)))

    # SECOND COUPLING
    g3 = 1 / parts["rb3"] + s * (_gate_drain(m3) + _gate_bulk(m3) + _gate_source(m3) * (1 - follower_source))
    c2 = s * parts["c2"]
    coupling_g3 = c2 / (c2 + g3)
    c2_branch = c2 * g3 / (c2 + g3)

    # COMMON SOURCE
    # X is held by CX, so M2's degeneration is CX with L1's end and M2's own source capacitance
    l1 = Coil(parts["l1"], omega)
    x_node = s * parts["cx"] + l1.shunt + s * _source_bulk(m2)
    z_x = 1 / x_node
    drain_load = 1 / inductor_pi.impedance(parts["ld"], f) + c2_branch + s * (_drain_bulk(m2) + _gate_drain(m2))
    z_d2 = 1 / drain_load
    degeneration = 1 + (m2["gm"] + m2["gmb"] + m2["gds"]) * z_x + m2["gds"] * z_d2
    common_source = -m2["gm"] * z_d2 / degeneration
    chain.update(z_d2=z_d2, degeneration_m2=degeneration)

    # FIRST COUPLING
    g2 = (1 / parts["rb2"] + s * (_gate_source(m2) + _gate_bulk(m2))
          + s * _gate_drain(m2) * (1 - common_source))
    c1 = s * parts["c1"]
    coupling_g2 = c1 / (c1 + g2)
    c1_branch = c1 * g2 / (c1 + g2)

    # COMMON GATE
    # CG1 holds G1 only to about 20 ohm at 4 GHz, and M1's overlap capacitance drags G1 along with its source
    # and its drain, so G1 is taken as a fraction of each (gate_source, gate_drain)
    g1 = 1 / (s * parts["cg1"] + 1 / parts["rg1"] + s * (_gate_source(m1) + _gate_drain(m1) + _gate_bulk(m1)))
    gate_source, gate_drain = s * _gate_source(m1) * g1, s * _gate_drain(m1) * g1
    branch = 1 / (parts["r1"] + 1 / l1.into(x_node))
    n1d = branch + c1_branch + s * (_drain_bulk(m1) + _gate_drain(m1))
    z_l1 = 1 / n1d
    forward = m1["gm"] * (1 - gate_source) + m1["gmb"] + m1["gds"]
    backward = m1["gds"] + m1["gm"] * gate_drain
    common_gate = z_l1 * forward / (1 + backward * z_l1)
    r_in = (1 + backward * z_l1) / forward

    # RFIN
    shunt = (1 / inductor_pi.impedance(parts["ls"], f) + s * (parts["pad"] + _source_bulk(m1))
             + s * _gate_source(m1) * (1 - gate_source - gate_drain * common_gate))
    chain.update(z_l1=z_l1, r_in=r_in, rfin_shunt=shunt, branch=branch, n1d=n1d, forward=forward, backward=backward,
                 g2_fixed=1 / parts["rb2"] + s * (_gate_source(m2) + _gate_bulk(m2)), c1=c1, c1_branch=c1_branch,
                 gains=(common_gate, coupling_g2, common_source, coupling_g3, follower))
    return chain


def input_impedance(devices, sizes, f, temp=inductor_pi.TNOM):
    """Zin at RFIN in ohm: M1's Rin in parallel with LS, the pad and M1's source-side capacitance."""
    chain = _chain(devices, sizes, f, temp)
    return 1 / (1 / chain["r_in"] + chain["rfin_shunt"])


def stage_gains(devices, sizes, f, temp=inductor_pi.TNOM):
    """(CG, C1 coupling, CS, C2 coupling, follower into 150 fF), whose product is v(RFOUT)/v(RFIN)."""
    return _chain(devices, sizes, f, temp)["gains"]


# OUTPUT NOISE
# Equations 6 to 9 of "Design and Simulation of 1.2 mW Power Consumption Ultra-Wideband Low Noise Amplifier"
# (Section IV.A). The channel noise of M3, M4 and M6 (their sid) is taken at RFOUT through the follower's
# output impedance. The noise reaching G3 (the paper's Rn term) holds M1's and M2's sid and the thermal noise
# of R1, each taken through the stage gains. Induced gate noise, the bias network, RB2, RB3, the coils' own
# thermal noise and the 50 ohm source are left out. The printed form keeps the paper's (1 - gm3 Zout) with Zout =
# rds3 || rds4 || rds6 || 1/(jw CL) and rds6 = 1/gds6. The corrected form uses (1 + (gm3 + gmb3) Zout),
# loads RFOUT with 1/gm6 and takes the output coil as a two-port.
def output_noise(devices, sizes, f, temp, form="corrected"):
    """Output noise density at RFOUT in V/sqrt(Hz) with a 50 ohm source."""
    if form not in FORMS:
        raise ValueError(f"form must be one of {FORMS}, not {form!r}")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise ValueError(f"temp must be a number in degC, not {temp!r}")
    chain = _chain(devices, sizes, f, temp)
    m1, m2, m3, m4, m6 = (devices[key] for key in DEVICES)
    common_gate, coupling_g2, common_source, coupling_g3, follower = chain["gains"]

    # NOISE AT N1D
    z_source = 1 / (1 / SOURCE_OHM + chain["rfin_shunt"])
    z_l1, forward, backward = chain["z_l1"], chain["forward"], chain["backward"]
    m1_out = z_l1 / (1 + forward * z_source + backward * z_l1)
    m1_port = backward / (1 + forward * z_source)
    r1_out = chain["branch"] / (chain["n1d"] + m1_port)
    n1d = abs(m1_out) ** 2 * m1["sid"] + abs(r1_out) ** 2 * 4 * BOLTZMANN * (temp + 273.15) * chain["parts"]["r1"]

    # NOISE AT G3
    # M2's own noise at N2D returns to G2 through its gate-drain overlap, which C1 ties to N1D, and that loop
    # lowers it by 1 to 2 dB in the upper band
    s = 1j * chain["omega"]
    n1d_rest = chain["n1d"] - chain["c1_branch"] + m1_port
    g2 = chain["g2_fixed"] + chain["c1"] * n1d_rest / (chain["c1"] + n1d_rest)
    overlap = s * _gate_drain(m2)
    returned = common_source * overlap / (overlap + g2)
    m2_out = chain["z_d2"] / chain["degeneration_m2"] / (1 - returned)
    g3 = abs(coupling_g3) ** 2 * (abs(m2_out) ** 2 * m2["sid"] + abs(coupling_g2 * common_source) ** 2 * n1d)

    # FOLLOWER
    if form == "corrected":
        z_out = chain["z_out"]
        m3_out = z_out / (1 + (m3["gm"] + m3["gmb"]) * z_out) * chain["output"].transfer(chain["rfout"])
        rfout = abs(m3_out) ** 2 * m3["sid"] + abs(chain["z_rfout"]) ** 2 * (m4["sid"] + m6["sid"])
        return math.sqrt(rfout + abs(follower) ** 2 * g3)
    z_out = 1 / (m3["gds"] + m4["gds"] + m6["gds"] + 1j * chain["omega"] * LOAD_F)
    printed = z_out / (1 - m3["gm"] * z_out)
    rfout = abs(printed) ** 2 * (m3["sid"] + m4["sid"] + m6["sid"])
    return math.sqrt(rfout + abs(m3["gm"] * printed) ** 2 * g3)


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
        z_in = 1 / (1 / chain["r_in"] + chain["rfin_shunt"])
        points[f] = (z_in, chain["gains"])
    db = lambda value: 20 * math.log10(abs(value))
    return {
        "s11_db": [db(reflection(z_in)) for z_in, _ in points.values()],
        "gain_db": [db(math.prod(gains)) for _, gains in points.values()],
        "stage_db": [[db(gain) for gain in gains] for _, gains in points.values()],
        "m6_share": m6_share(devices),
        "rin_ohm": [z_in.real for z_in, _ in points.values()],
    }
