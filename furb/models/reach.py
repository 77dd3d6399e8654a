import math

BOLTZMANN = 1.380649e-23
T0 = 290.0  # K, the noise figure's reference
KELVIN = 273.15
SOURCE_OHM = 50.0


def _positive(label, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{label} = {value!r} is no positive finite number")
    return float(value)


def _device(device, *quantities):
    if not isinstance(device, dict):
        raise ValueError(f"an operating point is a dict of quantities, not {type(device).__name__}")
    for quantity in quantities:
        if quantity not in device:
            raise ValueError(f"the operating point has no {quantity}")
    return [_positive(quantity, device[quantity]) for quantity in quantities]


# NOISE
def gamma_over_alpha(device, temp_c):
    """The channel's white noise over 4 k T (gm + gmb), from the model's own sid at the operating point."""
    sid, gm, gmb = _device(device, "sid", "gm", "gmb")
    kelvin = _positive("temperature in K", temp_c + KELVIN)
    return sid / (4 * BOLTZMANN * kelvin * (gm + gmb))


def common_gate_floor(device, temp_c, source_ohm=SOURCE_OHM):
    """F - 1 that the matched common-gate device alone adds, (T / T0) (gamma / alpha) / ((gm + gmb) Rs), and its
    noise figure in dB."""
    gm, gmb = _device(device, "gm", "gmb")
    excess = (temp_c + KELVIN) / T0 * gamma_over_alpha(device, temp_c) / ((gm + gmb) * _positive("Rs", source_ohm))
    return excess, 10 * math.log10(1 + excess)


# LINEARITY
def follower_iip3_dbm(current, f, load_f, gain):
    """Input intercept per tone at which the follower's peak output current 3 I reaches what omega C draws at the
    output, referred to the input through the voltage gain: 10 log10((3 I / (omega C Av))^2 / 0.1) dBm."""
    omega = 2 * math.pi * _positive("frequency", f)
    swing = 3 * _positive("follower current", current) / (omega * _positive("load", load_f) * _positive("gain", gain))
    return 10 * math.log10(swing ** 2 / 0.1)


# GAIN
def follower_gain(gm, f, load_f):
    """|gm / (gm + j omega C)|, a follower of transconductance gm into C alone, with no output coil to tune C."""
    omega = 2 * math.pi * _positive("frequency", f)
    gm = _positive("gm", gm)
    return gm / abs(complex(gm, omega * _positive("load", load_f)))

