import math
import re

import klayout.db as db
import pytest

from furb import grid
from furb import kit as kits
from furb.measure import ngspice
from furb.models import inductor_pi as model
from furb.primitives.inductor import pcell_estimate

UM = 1e-6
ONE_TURN = (8 * UM, 2.1 * UM, 60 * UM, 1)
MANY_TURNS = (2 * UM, 2.1 * UM, 90 * UM, 5)
WHEELER_TOLERANCE = 0.10
COILS = grid.of_primitive("inductor.inductor")


def _si(parameters):
    return parameters["w"] * UM, parameters["s"] * UM, parameters["d"] * UM, parameters["turns"]


def _coil_deck(title, coil, temp, drive, control, extra=""):
    """The library's inductor2 driven into LA by I1, LB and the substrate grounded."""
    w, s, d, turns = coil
    return [title, f".include {model.LIBRARY}",
            f"X1 a 0 0 inductor2 w={w:g} s={s:g} d={d:g} nr_r={turns} {extra}",
            f"I1 0 a {drive}", f".temp {temp:g}",
            ".control", "set num_threads=1", *control, ".endc", ".end"]


def _simulate(coil, temp, extra=""):
    """Rdc, L at 100 MHz and Q at 6 GHz of the library's inductor2 into LA, LB and the substrate grounded."""
    control = ["op", "let rdc = v(a) / 1m", 'echo "rdc = $&rdc"',
               "ac lin 1 1e8 1e8", "let l = imag(v(a)) / (2 * pi * 1e8)", 'echo "l = $&l"',
               "ac lin 1 6e9 6e9", "let q = imag(v(a)) / real(v(a))", 'echo "q = $&q"']
    lines = _coil_deck("FURB inductor library check", coil, temp, "dc 1m ac 1", control, extra)
    found = ngspice.figures(ngspice.run(lines, {}))
    return {name: ngspice.require(found, name) for name in ("rdc", "l", "q")}


# NGSPICE AGAINST PYTHON
@pytest.mark.parametrize("coil", [ONE_TURN, MANY_TURNS], ids=["one_turn", "five_turns"])
@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_library_recovers_the_model(coil, temp):
    simulated = _simulate(coil, temp)
    values = model.elements(*coil, temp=temp)
    assert simulated["rdc"] == pytest.approx(values["rdc"], rel=0.01)
    assert simulated["l"] == pytest.approx(values["lsheet"], rel=0.01)
    assert simulated["q"] == pytest.approx(model.figures(*coil, 6e9, temp)[1], rel=0.01)


@pytest.mark.parametrize("extra, instance", [
    ("", "X1 a 0 0 inductor2 w=2e-06 s=2.1e-06 nr_r=3"),
    ("", "X1 a 0 0 inductor2 w=2e-06 s=2.1e-06 d=9e-05"),
    ("", "X1 a 0 0 inductor2 w=2e-06 s=2.1e-06 d=abc nr_r=3"),
], ids=["no_d", "no_nr_r", "garbled_d"])
def test_library_refuses_a_missing_or_garbled_parameter(extra, instance):
    lines = ["FURB inductor library check", f".include {model.LIBRARY}", instance, "V1 a 0 dc 0 ac 1",
             ".control", "op", "print i(v1)", ".endc", ".end"]
    with pytest.raises(ngspice.MeasureError):
        ngspice.run(lines, {})


def test_library_leaves_the_capacitance_out_with_ox_0():
    full, bare = _simulate(MANY_TURNS, 27), _simulate(MANY_TURNS, 27, "ox=0")
    assert bare["rdc"] == pytest.approx(full["rdc"], rel=1e-6)
    # at 100 MHz Cox's 20 fF still moves L by 0.2 % through R squared, so each is held to Python's own
    assert bare["l"] == pytest.approx(_bare(MANY_TURNS, 1e8).imag / (2 * math.pi * 1e8), rel=0.001)
    assert full["l"] == pytest.approx(model.figures(*MANY_TURNS, 1e8)[0], rel=0.001)
    bare_6g = _bare(MANY_TURNS, 6e9)
    assert bare["q"] == pytest.approx(bare_6g.imag / bare_6g.real, rel=0.01)


def _bare(coil, frequency):
    return model.impedance(model.elements(*coil, ox=0), frequency)


# TEMPERATURE
def test_resistance_follows_the_metal_coefficient():
    cold, room, hot = (model.elements(*MANY_TURNS, temp=temp)["rdc"] for temp in (-40, 27, 125))
    # 3.9e-3 per K over 98 K and over -67 K
    assert hot / room == pytest.approx(1 + 3.9e-3 * 98, rel=1e-6)
    assert cold / room == pytest.approx(1 - 3.9e-3 * 67, rel=1e-6)


def test_band_centre_resistance_rises_with_temperature_less_than_dc():
    room, hot = (model.elements(*MANY_TURNS, temp=temp) for temp in (27, 125))
    # the skin depth grows with resistivity, so the band-centre loss rises by less than the DC loss
    assert 1 < hot["rac"] / room["rac"] < hot["rdc"] / room["rdc"]


@pytest.mark.parametrize("name, parameters", COILS, ids=[name for name, _ in COILS])
@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_skin_branch_keeps_the_recorded_rac(name, parameters, temp):
    values = model.elements(*_si(parameters), temp=temp)
    # at the band centre the branch adds Rskin / 2, with Rskin carried by its fitted tc1 and tc2
    assert values["rdc"] + values["rskin"] / 2 == pytest.approx(values["rac"], rel=0.01)


def test_library_names_no_temperature():
    # a resistor whose value reaches temper is noiseless in ngspice
    assert not re.search(r"\btemper\b", model.LIBRARY.read_text(), re.IGNORECASE)


# NOISE
K_BOLTZMANN = 1.380649e-23


def _noise_density(coil, temp, frequency=1e6):
    """Output noise in V/rtHz across the library's inductor2, LB and the substrate grounded."""
    control = [f"noise v(a) I1 lin 1 {frequency:g} {frequency:g}",
               "let density = onoise_spectrum", 'echo "density = $&density"']
    lines = _coil_deck("FURB inductor noise check", coil, temp, "dc 0 ac 1", control)
    return ngspice.require(ngspice.figures(ngspice.run(lines, {})), "density")


@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_coil_noise_is_that_of_its_resistance(temp):
    # at 1 MHz the coil is its Rdc: the skin branch is shorted and wL is 30 mohm
    rdc = model.elements(*MANY_TURNS, temp=temp)["rdc"]
    hand = math.sqrt(4 * K_BOLTZMANN * (temp + 273.15) * rdc)
    assert _noise_density(MANY_TURNS, temp) == pytest.approx(hand, rel=0.02)


# HAND VALUES
def test_skin_depth_at_band_centre():
    values = model.elements(*ONE_TURN)
    # 11 mohm/sq x 3 um is 33 nohm m; sqrt(rho / (pi f mu0)) at 6 GHz is 1.180 um
    assert values["skin2"] == pytest.approx(1.180e-6, rel=0.005)


@pytest.mark.parametrize("coil, hand", [
    # one 8 um turn: the turn's centre line of 225.3 um, and the feed pair 2.1 um apart as one 18.1 um line
    # of 31 um; TopMetal2 3 um thick, 11.63 um up, in an eps of 4.18
    (ONE_TURN, 8.854e-18 * 4.18 * ((1.15 * 8 / 11.63 + 2.80 * (3 / 11.63) ** 0.222) * 225.3
                                   + (1.15 * 18.1 / 11.63 + 2.80 * (3 / 11.63) ** 0.222) * 31)),
    # five 2 um turns as one band of 18.44 um with a centre line of 359.3 um, and two TopMetal1 feeds 14.9 um
    # apart as lone lines of 31 um, 2 um thick, 6.83 um up, in an eps of 4.23
    (MANY_TURNS, 8.854e-18 * (4.18 * (1.15 * 18.44 / 11.63 + 2.80 * (3 / 11.63) ** 0.222) * 359.3
                              + 4.23 * 2 * (1.15 * 2 / 6.83 + 2.80 * (2 / 6.83) ** 0.222) * 31)),
], ids=["one_turn", "five_turns"])
def test_substrate_capacitance_by_hand(coil, hand):
    # halving the plate or the fringe moves either coil's Cox by 14 % or more
    assert model.elements(*coil)["cox"] == pytest.approx(hand, rel=0.05), \
        f"Cox {model.elements(*coil)['cox'] * 1e15:.2f} fF against the hand value {hand * 1e15:.2f} fF"


# A 2D finite-difference solve of strips over a ground plane in one dielectric, per metre over eps
def _field_solve(strips, height, thickness, step=0.25, half=80.0, top=70.0):
    import numpy
    from scipy import sparse
    from scipy.sparse import linalg
    nx, ny = int(2 * half / step) + 1, int(top / step) + 1
    x, y = numpy.meshgrid(-half + step * numpy.arange(nx), step * numpy.arange(ny), indexing="ij")
    metal = numpy.zeros((nx, ny), bool)
    for left, right in strips:
        metal |= (x >= left - 1e-9) & (x <= right + 1e-9) & (y >= height - 1e-9) & (y <= height + thickness + 1e-9)
    fixed = metal.copy()
    fixed[:, 0] = True
    value = numpy.where(metal, 1.0, 0.0)
    index = -numpy.ones((nx, ny), int)
    index[~fixed] = numpy.arange((~fixed).sum())
    rows, columns, entries = [], [], []
    source = numpy.zeros((~fixed).sum())
    i, j = numpy.nonzero(~fixed)
    for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        ni, nj = i + di, j + dj
        inside = (ni >= 0) & (ni < nx) & (nj >= 0) & (nj < ny)
        node = index[i[inside], j[inside]]
        rows.append(node)
        columns.append(node)
        entries.append(numpy.ones(inside.sum()))
        free = ~fixed[ni[inside], nj[inside]]
        rows.append(node[free])
        columns.append(index[ni[inside][free], nj[inside][free]])
        entries.append(-numpy.ones(free.sum()))
        numpy.add.at(source, node[~free], value[ni[inside][~free], nj[inside][~free]])
    size = (~fixed).sum()
    matrix = sparse.csc_matrix((numpy.concatenate(entries), (numpy.concatenate(rows), numpy.concatenate(columns))),
                               shape=(size, size))
    value[~fixed] = linalg.spsolve(matrix, source)
    return float(numpy.sum(numpy.diff(value, axis=0) ** 2) + numpy.sum(numpy.diff(value, axis=1) ** 2))


def _strips(turns, w, s):
    span = turns * w + (turns - 1) * s
    return [(-span / 2 + k * (w + s), -span / 2 + k * (w + s) + w) for k in range(turns)]


@pytest.mark.parametrize("turns, w, s", [(5, 2.0, 2.0), (2, 8.0, 2.0)], ids=["five_narrow", "two_wide"])
def test_band_form_against_a_field_solve(turns, w, s):
    # five 2 um strips 2 um apart meet the plane as one 18 um line, where lone lines would count 2.9 times as
    # much; the sum of lone lines stays above the solve
    height, thickness = 11.6, 3.0
    solve = _field_solve(_strips(turns, w, s), height, thickness)
    span = turns * w + (turns - 1) * s
    band = 1.15 * span / height + 2.80 * (thickness / height) ** 0.222
    lone = turns * (1.15 * w / height + 2.80 * (thickness / height) ** 0.222)
    print(f"\n{turns} strips of {w:g} um, {s:g} um apart: solve {solve:.3f}, band {band:.3f}, lone lines {lone:.3f}")
    assert band == pytest.approx(solve, rel=0.03)
    assert lone > solve


@pytest.mark.parametrize("w, s, d, turns", [(5, 2.1, 60, 2), (8, 2.1, 150, 2), (4, 2.1, 90, 4)])
def test_current_sheet_agrees_with_wheeler(w, s, d, turns):
    coil = (w * UM, s * UM, d * UM, turns)
    sheet, second = model.elements(*coil)["lsheet"], model.wheeler(*coil)
    assert abs(sheet / second - 1) < WHEELER_TOLERANCE, \
        f"current-sheet L disagrees with Wheeler: {sheet * 1e9:.3f} nH against {second * 1e9:.3f} nH"


def test_current_sheet_agrees_with_the_pcells_estimate():
    stated = pcell_estimate("inductor2")
    coil = tuple(kits.si_value(stated[key]) for key in ("w", "s", "d")) + (int(stated["nr_r"]),)
    sheet = model.elements(*coil)["lsheet"]
    assert sheet == pytest.approx(kits.si_value(stated["lEstim"].rstrip("H")), rel=WHEELER_TOLERANCE)


def test_network_refuses_a_coil_it_cannot_fit():
    # the PCell's default coil: 35 pH, and a skin branch of 55 pH at the band centre
    stated = pcell_estimate("inductor2")
    coil = tuple(kits.si_value(stated[key]) for key in ("w", "s", "d")) + (int(stated["nr_r"]),)
    with pytest.raises(ValueError, match="does not fit"):
        model.figures(*coil, 6e9)
    with pytest.raises(ngspice.MeasureError):
        _simulate(coil, 27)


def test_network_refuses_a_zero_main_inductance():
    # the library's ln(lmain) fails at zero, so the Python network must refuse it there too
    values = model.elements(*MANY_TURNS)
    values["lskin"] = values["lsheet"]
    values["lmain"] = 0.0
    with pytest.raises(ValueError, match="does not fit"):
        model.impedance(values, 6e9)


@pytest.mark.xfail(strict=True, reason="listed miss: for one thin turn (rho = 0.03) the current-sheet L is "
                                       "13% above Wheeler's")
def test_current_sheet_agrees_with_wheeler_for_one_thin_turn():
    coil = (2 * UM, 2.1 * UM, 60 * UM, 1)
    sheet, second = model.elements(*coil)["lsheet"], model.wheeler(*coil)
    assert abs(sheet / second - 1) < WHEELER_TOLERANCE


# DRAWN LENGTHS
def _drawn(path):
    """Area in um2 of each coil metal and the count of TopVia2 cuts in a built coil."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    kit = kits.load()
    found = {}
    for metal in ("TopMetal2", "TopMetal1", "TopVia2"):
        index = layout.find_layer(*kit.layer(metal))
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
        found[metal] = region.count() if metal == "TopVia2" else region.area() * layout.dbu ** 2
    return found


@pytest.mark.parametrize("name, parameters", COILS, ids=[name for name, _ in COILS])
def test_lengths_and_vias_match_the_drawn_coil(built, name, parameters):
    out, _ = built
    drawn = _drawn(out / "gds" / f"{name}.gds")
    values = model.elements(*_si(parameters))
    w, turns = parameters["w"], parameters["turns"]
    assert drawn["TopMetal2"] / w == pytest.approx(values["len2"] / UM, rel=0.05)
    assert drawn["TopMetal1"] / w == pytest.approx(values["len1"] / UM, rel=0.05)
    assert drawn["TopVia2"] == (2 * turns * values["nvia"] ** 2 if turns > 1 else 0)


# LOSS BY HAND
HAND_COIL = "ind2_w5u_s2u1_d60u_n2"
HAND_TOLERANCE = 0.03


def _hand_loss(path, w, frequency):
    """Rdc and Rac (ohm) of a built coil from its drawn metal and the kit's stack, lengths as area / w."""
    kit = kits.load()
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]

    def region(name):
        index = layout.find_layer(*kit.layer(name))
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    # each metal's drawn length at its sheet resistance, and its skin factor at frequency
    rdc, rac = 0.0, 0.0
    for metal in ("TopMetal2", "TopMetal1"):
        fields = kit.conductor(metal)
        length = region(metal).area() * layout.dbu ** 2 * 1e-12 / w
        thickness = fields["THICKNESS"] * 1e-6
        resistivity = fields["RPSQ"] * thickness
        delta = math.sqrt(resistivity / (math.pi * frequency * 4e-7 * math.pi))
        resistance = fields["RPSQ"] * length / w
        rdc += resistance
        rac += resistance * (thickness / delta) / (1 - math.exp(-thickness / delta))

    # TopVia2 arrays in series, the cuts of each in parallel; cuts 1.96 um apart merge into one array
    cuts = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer("TopVia2"))))
    arrays = cuts.sized(int(round(1.0 / layout.dbu))).merged()
    per_cut = kit.stack["VIA"]["TopVia2"]["RPV"]
    vias = sum(per_cut / cuts.interacting(db.Region(array)).count() for array in arrays.each())
    return rdc + vias, rac + vias


def _simulate_at(coil, frequency):
    """Rdc, and L and Q at frequency, of the library's inductor2 at 27 degC."""
    control = ["op", "let rdc = v(a) / 1m", 'echo "rdc = $&rdc"',
               f"ac lin 1 {frequency:g} {frequency:g}",
               f"let l = imag(v(a)) / (2 * pi * {frequency:g})", 'echo "l = $&l"',
               "let q = imag(v(a)) / real(v(a))", 'echo "q = $&q"']
    lines = _coil_deck("FURB inductor hand check", coil, 27, "dc 1m ac 1", control)
    found = ngspice.figures(ngspice.run(lines, {}))
    return {name: ngspice.require(found, name) for name in ("rdc", "l", "q")}


def test_loss_matches_the_drawn_coil_by_hand(built):
    # A factor of 2 on one term of the 5 um two-turn coil moves Rdc by at least 7.6 % (rdc1 halved) and R at
    # 6 GHz by at least 8.2 % (rdc1 halved): rdc2 -21 %/-30 %, rvias -22 %/-12 %, rskin 0/-23 %.
    out, _ = built
    parameters = dict(COILS)[HAND_COIL]
    coil = _si(parameters)
    frequency = 6e9
    rdc, rac = _hand_loss(out / "gds" / f"{HAND_COIL}.gds", coil[0], frequency)
    simulated = _simulate_at(coil, frequency)

    # the series branch alone: the model's shunt at LA taken off the simulated impedance
    omega = 2 * math.pi * frequency
    values = model.elements(*coil)
    into = omega * simulated["l"] / simulated["q"] + 1j * omega * simulated["l"]
    series = 1 / (1 / into - 1j * omega * (model.grounded(values) + model.across(values)))
    hand_q = series.imag / rac
    assert simulated["rdc"] == pytest.approx(rdc, rel=HAND_TOLERANCE), \
        f"Rdc of {HAND_COIL} disagrees with the hand value: {simulated['rdc']:.3f} ohm against {rdc:.3f} ohm"
    simulated["q"] = series.imag / series.real
    assert simulated["q"] == pytest.approx(hand_q, rel=HAND_TOLERANCE), \
        f"Q at 6 GHz of {HAND_COIL} disagrees with the hand value: {simulated['q']:.3f} against {hand_q:.3f}"


# PARAMETER CHECKS
@pytest.mark.parametrize("w, s, d, turns", [
    (0.0, 2.1e-6, 60e-6, 2), (-2e-6, 2.1e-6, 60e-6, 2), (2e-6, 2.1e-6, float("nan"), 2), (2e-6, "2.1u", 60e-6, 2),
    (2e-6, 2.1e-6, 60e-6, 0), (2e-6, 2.1e-6, 60e-6, 2.0), (2.0, 2.1e-6, 60e-6, 2), (None, 2.1e-6, 60e-6, 2),
])
def test_bad_parameters_fail(w, s, d, turns):
    with pytest.raises(ValueError):
        model.elements(w, s, d, turns)


@pytest.mark.parametrize("ox", [2, 0.5, "0"])
def test_ox_is_zero_or_one(ox):
    with pytest.raises(ValueError, match="ox must be 0 or 1"):
        model.elements(*MANY_TURNS, ox=ox)


def test_missing_parameter_fails():
    with pytest.raises(TypeError):
        model.elements(2e-6, 2.1e-6, 60e-6)


def test_one_turn_is_the_least():
    values = model.elements(2e-6, 2.1e-6, 60e-6, 1)
    assert values["cs"] == 0 and values["ct"] == 0


@pytest.mark.parametrize("s, refused", [(0.99 * model.WIDE_SPACING * 2e-6, False),
                                        (1.01 * model.WIDE_SPACING * 2e-6, True)], ids=["under", "past"])
def test_spacing_beyond_the_fringe_expression_is_refused(s, refused):
    coil = (2e-6, s, 90e-6, 3)
    if refused:
        with pytest.raises(ValueError, match="fringe expression"):
            model.elements(*coil)
        with pytest.raises(ngspice.MeasureError):
            _simulate(coil, 27)
    else:
        assert model.elements(*coil)["ct"] > 0
        assert _simulate(coil, 27)["rdc"] > 0


# TURN TO TURN
FIT_COIL = (8.22 * UM, 3.74 * UM, 141.975 * UM, 4)
# an independent lumped fit of the kit's inductor2 PCell from an openEMS simulation of the drawn cell, at
# 27 degC, as filed in the issue "The coil model's turn-to-turn capacitance, held against an independent fit"
FIT = {"l1": 4.27e-9, "q_peak": 11.4, "f_peak": 3.8e9, "srf": 9.4e9, "l6": 6.85e-9}
# and the model's figures with Cox the plate under the metal, before its fringe (commit 96fa836)
BEFORE = {"l1": 4.60e-9, "q_peak": 11.35, "f_peak": 3.79e9, "srf": 10.33e9, "l6": 6.66e-9}
FIT_TOLERANCE = 0.10


def _elliptic_ratio(k):
    """K(k')/K(k) through the arithmetic-geometric mean, a second route to Hilberg's closed form."""
    def complete(modulus):
        a, b = 1.0, math.sqrt(1 - modulus * modulus)
        for _ in range(40):
            a, b = (a + b) / 2, math.sqrt(a * b)
        return math.pi / (2 * a)
    return complete(math.sqrt(1 - k * k)) / complete(k)


def test_turn_to_turn_capacitance_by_hand():
    # TopMetal2 3 um thick in oxide of 4.1; above it 0.4 um of nitride (6.6) under air, below it 4.8 um of oxide
    w, s, d, turns = 8.22, 3.74, 141.975, 4
    side = 4.1 * 3.0 / s
    above = (0.4 * 6.6 + (s - 0.4) * 1.0) / s
    below = 4.1
    per_um = 8.854e-18 * (side + (above + below) / 2 * _elliptic_ratio(s / (s + 2 * w)))
    # the three gaps' centre lines, and V/4 across each
    pitch = w + s + 0.01
    shared = sum(8 * math.tan(math.pi / 8) * (d + 2 * w + s + 2 * k * pitch) for k in range(turns - 1))
    hand = per_um * shared / turns ** 2
    assert model.elements(*FIT_COIL)["ct"] == pytest.approx(hand, rel=0.02), \
        f"Ct {model.elements(*FIT_COIL)['ct'] * 1e15:.3f} fF against the hand value {hand * 1e15:.3f} fF"


def test_fringe_reaches_through_the_stack():
    values = model.elements(4e-6, 12e-6, 90e-6, 3)
    # within 12 um below TopMetal2: 10.79 um of oxide, 0.04 um of nitride, 0.4 um of field oxide, then trench
    assert values["below"] == pytest.approx((4.1 * 10.79 + 6.5 * 0.04 + 3.95 * 0.4 + 8.85 * 0.77) / 12, rel=1e-3)
    assert values["above"] == pytest.approx((6.6 * 0.4 + 11.6) / 12, rel=1e-3)


def _figures_against_the_fit(ct=None):
    """L at 1 and 6 GHz, peak Q and its frequency, and the self-resonance of the fit's coil, with Ct replaced."""
    values = model.elements(*FIT_COIL)
    if ct is not None:
        values["ct"] = ct

    found = {f"l{label}": model.impedance(values, frequency).imag / (2 * math.pi * frequency)
             for label, frequency in (("1", 1e9), ("6", 6e9))}
    found["q_peak"], found["f_peak"] = model.greatest_q(values, 1e9, 20e9)
    found["srf"] = model.resonance(values, 1e9, 50e9)
    return found


def test_fit_coil_against_the_independent_fit():
    found = _figures_against_the_fit()
    values = model.elements(*FIT_COIL)
    gaps = [values["cgap"] * 8 * math.tan(math.pi / 8) * (FIT_COIL[2] + 2 * FIT_COIL[0] + FIT_COIL[1]
                                                          + 2 * k * values["pitch"]) for k in range(3)]
    series = _figures_against_the_fit(1 / sum(1 / gap for gap in gaps))
    rows = [("L at 1 GHz (nH)", "l1", 1e9), ("peak Q", "q_peak", 1), ("at (GHz)", "f_peak", 1e-9),
            ("self-resonance (GHz)", "srf", 1e-9), ("L at 6 GHz (nH)", "l6", 1e9)]
    print(f"\nw 8.22 um, s 3.74 um, d 141.975 um, 4 turns, 27 degC; Ct {values['ct'] * 1e15:.2f} fF, "
          f"plain series {1e15 / sum(1 / gap for gap in gaps):.2f} fF")
    print(f"{'figure':22} {'plate':>8} {'model':>8} {'series':>8} {'fit':>8}")
    for label, key, scale in rows:
        print(f"{label:22} {BEFORE[key] * scale:8.2f} {found[key] * scale:8.2f} {series[key] * scale:8.2f} "
              f"{FIT[key] * scale:8.2f}")
    assert found["srf"] == pytest.approx(FIT["srf"], rel=FIT_TOLERANCE), \
        f"self-resonance {found['srf'] / 1e9:.2f} GHz against the fit's 9.4 GHz"
    assert found["l1"] == pytest.approx(FIT["l1"], rel=FIT_TOLERANCE), \
        f"L at 1 GHz {found['l1'] * 1e9:.3f} nH against the fit's 4.27 nH"


@pytest.mark.parametrize("coil", [FIT_COIL, MANY_TURNS], ids=["fit_coil", "five_turns"])
@pytest.mark.parametrize("ox", [1, 0])
def test_library_resonates_where_python_does(coil, ox):
    # with ox = 0 the turn-to-turn capacitance alone stays, as in the extracted netlist
    python = model.resonance(model.elements(*coil, ox=ox), 1e9, 400e9)
    control = ["ac dec 400 1e9 400e9", "meas ac srf when vp(a)=0 fall=1", 'echo "srf = $&srf"']
    lines = _coil_deck("FURB inductor resonance check", coil, 27, "dc 0 ac 1", control, f"ox={ox}")
    simulated = ngspice.require(ngspice.figures(ngspice.run(lines, {})), "srf")
    assert simulated == pytest.approx(python, rel=0.01)


@pytest.mark.parametrize("name, parameters", [entry for entry in COILS if entry[1]["turns"] > 1],
                         ids=[name for name, parameters in COILS if parameters["turns"] > 1])
def test_shared_length_matches_the_drawn_gaps(built, name, parameters):
    # facing TopMetal2 edges at the coil's spacing, each gap the mean of its two edges; the crossings cut the
    # drawn gaps short by 3 to 8 % of the centre-line length the model counts
    out, _ = built
    kit = kits.load()
    layout = db.Layout()
    layout.read(str(out / "gds" / f"{name}.gds"))
    top = layout.top_cells()[0]
    marker, metal = (db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer(layer)))).merged()
                     for layer in ("IND", "TopMetal2"))
    reach = int(round((parameters["s"] + 0.05) / layout.dbu))
    pairs = (metal & marker).space_check(reach, False, db.Metrics.Projection)
    drawn = sum(pair.first.length() + pair.second.length() for pair in pairs.each()) / 2 * layout.dbu
    modelled = model.elements(*_si(parameters))["shared"] / UM
    assert 0.90 < drawn / modelled <= 1.0, f"drawn gaps {drawn:.1f} um against the model's {modelled:.1f} um"


def test_self_resonance_is_where_the_reactance_turns():
    frequency = model.self_resonance(*FIT_COIL)
    values = model.elements(*FIT_COIL)
    assert model.impedance(values, frequency * 0.999).imag > 0 > model.impedance(values, frequency * 1.001).imag


@pytest.mark.parametrize("start, stop, message", [(1e8, 5e9, "no self-resonance"), (20e9, 50e9, "capacitive already")],
                         ids=["stop_below", "start_above"])
def test_self_resonance_outside_the_sweep_fails(start, stop, message):
    with pytest.raises(ValueError, match=message):
        model.self_resonance(*FIT_COIL, start=start, stop=stop)


@pytest.mark.parametrize("start, stop, edge", [(1e9, 2.5e9, "stop"), (6e9, 9e9, "start")],
                         ids=["rising", "falling"])
def test_peak_q_takes_the_greatest_of_the_sweep(start, stop, edge):
    # the fit coil's Q peaks near 3.8 GHz, so below it the last step holds the greatest Q and above it the first
    q, frequency = model.peak_q(*FIT_COIL, start=start, stop=stop)
    assert frequency == pytest.approx(stop if edge == "stop" else start, rel=0.011)
    whole, _ = model.peak_q(*FIT_COIL)
    assert q < whole
