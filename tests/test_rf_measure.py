import math

import pytest

from furb.measure import ngspice, rf

LOW, HIGH = 3.9e9, 10.6e9
Z0 = 50.0
# echo prints six significant digits
DIGITS = 1e-5


def _run(circuit, analysis, control, names):
    lines = ["FURB band figure check", *circuit, ".control", "set num_threads=1", rf.sweep(analysis), *control]
    lines += [f'echo "{name} = $&{name}"' for name in names] + [".endc", ".end"]
    found = ngspice.figures(ngspice.run(lines, {}))
    return {name: ngspice.require(found, name) for name in names}


def _grid(low, high):
    start, stop, step = rf.SWEEP
    frequencies = [start + index * step for index in range(round((stop - start) / step) + 1)]
    return [frequency for frequency in frequencies if low - step / 1000 <= frequency <= high + step / 1000]


# HAND S-PARAMETERS
def _pi(shunt_in, series, shunt_out):
    """ABCD of a shunt, series, shunt ladder, impedances in ohm."""
    first, last = 1 / shunt_in, 1 / shunt_out
    return 1 + series * last, series, first + last + first * last * series, 1 + series * first


def _tee(series_in, shunt, series_out):
    """ABCD of a series, shunt, series ladder, impedances in ohm."""
    middle = 1 / shunt
    return (1 + series_in * middle, series_in + series_out + series_in * series_out * middle, middle,
            1 + series_out * middle)


def _s_parameters(a, b, c, d):
    total = a + b / Z0 + c * Z0 + d
    return ((a + b / Z0 - c * Z0 - d) / total, 2 * (a * d - b * c) / total, 2 / total,
            (-a + b / Z0 - c * Z0 + d) / total)


def _mu(s11, s12, s21, s22, conjugate=True):
    delta = s11 * s22 - s12 * s21
    reflection = s11.conjugate() if conjugate else s11
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * reflection) + abs(s12 * s21))


# BAND EDGES
RC_OHM, RC_FARAD = 1e3, 30e-15
CORNER = 1 / (2 * math.pi * RC_OHM * RC_FARAD)


def _low_pass(frequency):
    return 1 / math.hypot(1, frequency / CORNER)


def _high_pass(frequency):
    return frequency / CORNER * _low_pass(frequency)


@pytest.fixture(scope="module")
def filters():
    circuit = ["Vin in 0 dc 0 ac 1",
               f"Rlow in low {RC_OHM:g}", f"Clow low 0 {RC_FARAD:g}",
               f"Chigh in high {RC_FARAD:g}", f"Rhigh high 0 {RC_OHM:g}"]
    control = ["let lowpass = mag(v(low))", "let highpass = mag(v(high))"]
    names = []
    for vector in ("lowpass", "highpass"):
        for sense in ("min", "max"):
            control += rf.band_extreme(vector, f"{vector}_{sense}", LOW, HIGH, sense)
            names.append(f"{vector}_{sense}")
    return _run(circuit, "ac", control, names)


@pytest.mark.parametrize("name, response, edge, outside", [
    ("lowpass_max", _low_pass, LOW, 3.8e9),
    ("lowpass_min", _low_pass, HIGH, 10.7e9),
    ("highpass_max", _high_pass, HIGH, 10.7e9),
    ("highpass_min", _high_pass, LOW, 3.8e9),
])
def test_extreme_on_a_band_edge(filters, name, response, edge, outside):
    # the neighbour outside the band is more extreme, and must be left out
    excess = response(outside) - response(edge)
    assert (excess if name.endswith("max") else -excess) > 100 * DIGITS
    assert filters[name] == pytest.approx(response(edge), rel=DIGITS)


def test_either_order_gives_the_same_extreme():
    # falling takes the values of rising in reverse over the band, and more extreme ones just outside it
    control = ["let ghz = real(frequency) / 1e9", "let rising = ghz", f"let falling = {(LOW + HIGH) / 1e9:g} - ghz"]
    names = []
    for vector in ("rising", "falling"):
        for sense in ("min", "max"):
            control += rf.band_extreme(vector, f"{vector}_{sense}", LOW, HIGH, sense)
            names.append(f"{vector}_{sense}")
    found = _run(["Vin in 0 dc 0 ac 1", "Rin in 0 1k"], "ac", control, names)
    assert found["rising_min"] == pytest.approx(found["falling_min"], rel=DIGITS)
    assert found["rising_max"] == pytest.approx(found["falling_max"], rel=DIGITS)
    assert found["rising_min"] == pytest.approx(LOW / 1e9, rel=DIGITS)
    assert found["rising_max"] == pytest.approx(HIGH / 1e9, rel=DIGITS)


# 75 kHz lies inside a tolerance of step / 1000 (100 kHz) and outside step / 2000; 101 kHz just past the tolerance
@pytest.mark.parametrize("offset, expected", [(-50e3, 3.9), (50e3, 3.9), (75e3, 3.9), (101e3, 4.0), (200e3, 4.0)])
def test_edge_tolerance_is_a_thousandth_of_the_step(offset, expected):
    control = ["let ghz = real(frequency) / 1e9"] + rf.band_extreme("ghz", "least", LOW + offset, HIGH, "min")
    found = _run(["Vin in 0 dc 0 ac 1", "Rin in 0 1k"], "ac", control, ["least"])
    assert found["least"] == pytest.approx(expected, rel=DIGITS)


# STABILITY FACTOR
@pytest.mark.parametrize("shape, values", [
    ("pi", (150.48, 37.35, 150.48)),
    ("pi", (100.0, 30.0, 200.0)),
    ("tee", (20.0, 80.0, 10.0)),
], ids=["matched_pi_6db", "unmatched_pi", "unmatched_tee"])
def test_mu_of_a_resistive_pad(shape, values):
    first, middle, last = values
    if shape == "pi":
        circuit = [f"R1 p1 0 {first:g}", f"R2 p1 p2 {middle:g}", f"R3 p2 0 {last:g}"]
        abcd = _pi(*values)
    else:
        circuit = [f"R1 p1 m {first:g}", f"R2 m 0 {middle:g}", f"R3 m p2 {last:g}"]
        abcd = _tee(*values)
    circuit += ["V1 p1 0 dc 0 ac 1 portnum 1 z0 50", "V2 p2 0 dc 0 ac 0 portnum 2 z0 50"]
    found = _run(circuit, "sp", rf.mu("mu_min", LOW, HIGH), ["mu_min"])
    assert found["mu_min"] == pytest.approx(_mu(*_s_parameters(*abcd)), abs=1e-3)


def test_mu_of_a_reactive_pad():
    # a series capacitor makes S11 complex, so a lost conjugate shows in the figure
    shunt_in, series, farad, shunt_out = 100.0, 30.0, 0.5e-12, 200.0
    circuit = [f"R1 p1 0 {shunt_in:g}", f"R2 p1 m {series:g}", f"C2 m p2 {farad:g}", f"R3 p2 0 {shunt_out:g}",
               "V1 p1 0 dc 0 ac 1 portnum 1 z0 50", "V2 p2 0 dc 0 ac 0 portnum 2 z0 50"]
    parameters = [_s_parameters(*_pi(shunt_in, series + 1 / (2j * math.pi * frequency * farad), shunt_out))
                  for frequency in _grid(LOW, HIGH)]
    hand = min(_mu(*each) for each in parameters)
    assert abs(hand - min(_mu(*each, conjugate=False) for each in parameters)) > 1e-2
    found = _run(circuit, "sp", rf.mu("mu_min", LOW, HIGH), ["mu_min"])
    assert found["mu_min"] == pytest.approx(hand, abs=1e-3)


# REFUSALS
@pytest.mark.parametrize("low, high", [(3.91e9, 3.99e9), (30.5e9, 31e9)], ids=["between_points", "above_sweep"])
def test_band_without_a_sweep_point_fails(low, high):
    control = ["let ghz = real(frequency) / 1e9"] + rf.band_extreme("ghz", "least", low, high, "min")
    with pytest.raises(ngspice.MeasureError, match="no sweep point"):
        _run(["Vin in 0 dc 0 ac 1", "Rin in 0 1k"], "ac", control, ["least"])


@pytest.mark.parametrize("sense", ["mean", "MIN", "", None])
def test_unknown_sense_is_refused(sense):
    with pytest.raises(ValueError, match="min or max"):
        rf.band_extreme("ghz", "least", LOW, HIGH, sense)


@pytest.mark.parametrize("low, high", [(HIGH, LOW), (LOW, LOW)])
def test_empty_or_reversed_band_is_refused(low, high):
    with pytest.raises(ValueError, match="band"):
        rf.band_extreme("ghz", "least", low, high, "min")


def test_garbled_figure_fails():
    with pytest.raises(ngspice.MeasureError, match="unparsed figure line"):
        ngspice.figures("Circuit: band\nx = 1.2.3\n")
