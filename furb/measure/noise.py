from furb.measure.rf import band_extreme, sweep

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50


def source(node, name="source"):
    """A 1 V ac source behind 50 ohm into node.

    ngspice gives the source resistor the circuit's temperature, not the 290 K that the noise figure is
    defined at, so the resistor is noiseless and F is formed from the amplifier's own input-referred noise.
    """
    return [f"V{name} {name} 0 dc 0 ac 1", f"R{name} {name} {node} {SOURCE_OHM} noisy=0"]


def noise_figure(output, result, low, high, name="source"):
    """Control lines of a noise sweep that set result to the greatest NF in dB over low to high Hz."""
    # a node that does not exist reads no noise at all, which would pass as a perfect amplifier, so the
    # operating point must know it first
    return ["op", f"let {result}_node = v({output})",
            f"noise v({output}) v{name} {sweep('ac').split(' ', 1)[1]}", "setplot noise1",
            f"let {result}_each = 10 * log10(1 + inoise_spectrum^2 / (4 * {BOLTZMANN} * {T0:g} * {SOURCE_OHM}))",
            ] + band_extreme(f"{result}_each", result, low, high, "max")


def output_noise(output, result, low, high, name="source", plot="noise4"):
    """Control lines that set result to the output noise in uV rms integrated from low to high Hz."""
    points = round((high - low) / 1e8) + 1
    return [f"noise v({output}) v{name} lin {points} {low:g} {high:g}", f"setplot {plot}",
            f"let {result} = onoise_total * 1e6"]
