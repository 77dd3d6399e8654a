SWEEP = (1e9, 30e9, 1e8)  # start, stop and step of the band sweeps, in Hz
PICK = {"min": "vecmin", "max": "vecmax"}


def sweep(analysis):
    """The ac or sp line of the band sweep."""
    start, stop, step = SWEEP
    points = round((stop - start) / step) + 1
    return f"{analysis} lin {points} {start:g} {stop:g}"


def band_extreme(vector, result, low, high, sense, step=SWEEP[2]):
    """ngspice control lines that set result to the least (min) or greatest (max) of a real vector
    over the sweep points from low to high Hz, both included."""
    if sense not in PICK:
        raise ValueError(f"sense of {result} must be min or max, not {sense!r}")
    if low >= high:
        raise ValueError(f"band of {result} runs from {low:g} to {high:g} Hz")
    tolerance = step / 1000
    band, fill = f"{result}_band", f"{result}_fill"
    opposite = PICK["max" if sense == "min" else "min"]
    return [
        f"let {band} = (real(frequency) ge {low - tolerance:.12g}) * (real(frequency) le {high + tolerance:.12g})",
        # the run must stop here, since vecmin of an all-fill vector would print a plausible figure
        f"if vecmax({band}) = 0",
        f'  echo "Error: no sweep point of {result} lies in {low:g} to {high:g} Hz"',
        "  quit 1",
        "end",
        # points outside the band take the vector's opposite extreme, so they are never picked
        f"let {fill} = {band} * ({vector}) + (1 - {band}) * {opposite}({vector})",
        f"let {result} = {PICK[sense]}({fill})",
    ]


def mu(result, low, high, step=SWEEP[2]):
    """ngspice control lines that set result to the least stability factor mu (Edwards and Sinsky) over the
    band, from the S-parameters of an sp analysis with ports 1 and 2."""
    delta, each = f"{result}_delta", f"{result}_each"
    return [
        f"let {delta} = S_1_1 * S_2_2 - S_1_2 * S_2_1",
        f"let {each} = (1 - mag(S_1_1)^2) / (mag(S_2_2 - {delta} * conj(S_1_1)) + mag(S_1_2 * S_2_1))",
    ] + band_extreme(each, result, low, high, "min", step)
