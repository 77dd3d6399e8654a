import copy
import math

import pytest

from blocks.uwb_lna.design import build
from blocks.uwb_lna.sizing import ROOT, SIZES, operating_point
from furb import kit as kits
from furb.measure import ngspice
from furb.measure.hand import cmim_ff, rppd_ohm
from furb.models import inductor_pi, lna_hand

FREQUENCIES = (3.9e9, 6e9, 10.6e9)
TEMP = 27
BAR_DB = 1.0
CORNERS = {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ"}
GATE_STEP = 1e-3
GM_TOLERANCE = 0.01
# the nodes whose ratios stage_gains returns, from RFIN to RFOUT
STAGE_NODES = ("rfin", "xdut.n1d", "xdut.g2", "xdut.n2d", "xdut.g3", "rfout")
STAGES = ("CG", "C1 coupling", "CS", "C2 coupling", "output stage")

# The paper's follower term, (1 - gm3 Zout) without the output coil, misses the bar at every frequency.
PRINTED_MISSES = {3.9e9, 6e9, 10.6e9}
PRINTED_MISS = pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the paper's printed form")


def _label(f):
    return f"{f / 1e9:g}GHz"


def _db(hand, simulated):
    return 20 * math.log10(abs(hand) / abs(simulated))


# NGSPICE REFERENCE
@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("uwb_lna") / "uwb_lna.spice"
    path.write_text(build(SIZES).spice())
    return path


@pytest.fixture(scope="module")
def devices(schematic):
    return operating_point(schematic, "tt", TEMP)[1]


@pytest.fixture(scope="module")
def quiet_coils(tmp_path_factory):
    """The inductor library with the coils' resistors noiseless, as the hand model leaves their noise out."""
    lines = (ROOT / "models" / "inductors.lib").read_text().splitlines()
    quiet = [f"{line} noisy=0" if line.split()[:1] in (["Rdc"], ["Rskin"]) else line for line in lines]
    if sum(line.endswith("noisy=0") for line in quiet) != 4:
        raise AssertionError("expected Rdc and Rskin in each of the library's two coils")
    path = tmp_path_factory.mktemp("models") / "inductors.lib"
    path.write_text("\n".join(quiet) + "\n")
    return path


def _bench(title, schematic, library=ROOT / "models" / "inductors.lib"):
    # The pad cell's schematic holds no device, so the testbench adds the pad's hand capacitance on RFIN.
    pad = lna_hand.pad_farad(SIZES)
    return [title, f".temp {TEMP}", f".include {library}", f".include {schematic}",
            "Vdd vdd 0 1.2", "Vpd pd 0 0", "Vtrim2 trim2 0 1.2", "Vtrim1 trim1 0 0", "Vtrim0 trim0 0 0",
            "XDUT rfin rfout vdd 0 pd trim2 trim1 trim0 uwb_lna", "Cload rfout 0 150f", f"Cpad rfin 0 {pad:.6g}"]


@pytest.fixture(scope="module")
def simulated(schematic, quiet_coils):
    """Zin, v(RFOUT)/v(RFIN), each stage's node ratio and the output noise density at each frequency, from ac
    and noise runs."""
    # the source resistor and the coils are noiseless because the hand model leaves their noise out
    lines = _bench("uwb_lna hand model check", schematic, quiet_coils)
    lines += ["Vsource source 0 dc 0 ac 1", "Rsource source rfin 50 noisy=0", ".control", "set num_threads=1"]
    # every figure is echoed in the plot that holds it, since each run makes a new current plot
    echo = lambda *names: [f'echo "{name} = $&{name}"' for name in names]
    for index, f in enumerate(FREQUENCIES):
        lines += [f"ac lin 1 {f:g} {f:g}",
                  "let zin = v(rfin) / ((v(source) - v(rfin)) / 50)", "let gain = v(rfout) / v(rfin)",
                  f"let zin_re_{index} = real(zin)", f"let zin_im_{index} = imag(zin)",
                  f"let gain_re_{index} = real(gain)", f"let gain_im_{index} = imag(gain)",
                  *echo(f"zin_re_{index}", f"zin_im_{index}", f"gain_re_{index}", f"gain_im_{index}")]
        for stage, (node, before) in enumerate(zip(STAGE_NODES[1:], STAGE_NODES)):
            lines += [f"let stage_re_{index}_{stage} = real(v({node}) / v({before}))",
                      f"let stage_im_{index}_{stage} = imag(v({node}) / v({before}))",
                      *echo(f"stage_re_{index}_{stage}", f"stage_im_{index}_{stage}")]
        lines += [f"noise v(rfout) vsource lin 1 {f:g} {f:g}", f"let noise_{index} = onoise_spectrum",
                  *echo(f"noise_{index}")]
    lines += [".endc", ".end"]
    found = ngspice.figures(ngspice.run(lines, CORNERS))
    value = lambda name: ngspice.require(found, name)
    return {f: {"zin": complex(value(f"zin_re_{index}"), value(f"zin_im_{index}")),
                "gain": complex(value(f"gain_re_{index}"), value(f"gain_im_{index}")),
                "noise": value(f"noise_{index}"),
                "stages": [complex(value(f"stage_re_{index}_{stage}"), value(f"stage_im_{index}_{stage}"))
                           for stage in range(len(STAGES))]}
            for index, f in enumerate(FREQUENCIES)}


# HAND AGAINST NGSPICE
@pytest.mark.parametrize("f", FREQUENCIES, ids=_label)
def test_input_impedance(devices, simulated, f):
    hand, reference = lna_hand.input_impedance(devices, SIZES, f), simulated[f]["zin"]
    print(f"{_label(f)} Zin hand {hand:.1f} ohm, ngspice {reference:.1f} ohm, {_db(hand, reference):+.2f} dB")
    assert abs(_db(hand, reference)) <= BAR_DB


@pytest.mark.parametrize("f", FREQUENCIES, ids=_label)
def test_gain(devices, simulated, f):
    hand, reference = math.prod(lna_hand.stage_gains(devices, SIZES, f)), simulated[f]["gain"]
    print(f"{_label(f)} gain hand {20 * math.log10(abs(hand)):.2f} dB, "
          f"ngspice {20 * math.log10(abs(reference)):.2f} dB")
    assert abs(_db(hand, reference)) <= BAR_DB


@pytest.mark.parametrize("f", FREQUENCIES, ids=_label)
def test_stage_gains_are_node_ratios(devices, simulated, f):
    """Each factor against its node ratio in ngspice: M1 with LG, M2 with X, the output stage with M4 driven."""
    hand, reference = lna_hand.stage_gains(devices, SIZES, f), simulated[f]["stages"]
    misses = []
    for stage, ours, theirs in zip(STAGES, hand, reference):
        print(f"{_label(f)} {stage} hand {abs(ours):.3f}, ngspice {abs(theirs):.3f}, {_db(ours, theirs):+.2f} dB")
        if abs(_db(ours, theirs)) > BAR_DB:
            misses.append(stage)
    assert not misses


@pytest.mark.parametrize("f", FREQUENCIES, ids=_label)
def test_output_noise_corrected(devices, simulated, f):
    hand, reference = lna_hand.output_noise(devices, SIZES, f, TEMP), simulated[f]["noise"]
    print(f"{_label(f)} corrected noise hand {hand:.3e}, ngspice {reference:.3e} V/rtHz, "
          f"{_db(hand, reference):+.2f} dB")
    assert abs(_db(hand, reference)) <= BAR_DB


@pytest.mark.parametrize("f", [pytest.param(f, marks=PRINTED_MISS) if f in PRINTED_MISSES else f
                               for f in FREQUENCIES], ids=_label)
def test_output_noise_printed(devices, simulated, f):
    hand, reference = lna_hand.output_noise(devices, SIZES, f, TEMP, "printed"), simulated[f]["noise"]
    print(f"{_label(f)} printed noise hand {hand:.3e}, ngspice {reference:.3e} V/rtHz, "
          f"{_db(hand, reference):+.2f} dB")
    assert abs(_db(hand, reference)) <= BAR_DB


def test_gm1_is_the_gate_slope(devices, schematic):
    """M1 alone at its own Vgs and Vds, with the gate stepped by 1 mV either side."""
    m1 = devices["m1"]
    # the source sits on Ls's Rdc beside the 50 ohm source, over a bulk at ground
    w, s, d, turns = SIZES["ls"]
    rdc = inductor_pi.elements(w * 1e-6, s * 1e-6, d * 1e-6, turns, TEMP)["rdc"]
    source = m1["ids"] * rdc * 50 / (rdc + 50)
    lines = ["uwb_lna m1 gate step", f".temp {TEMP}", f".include {schematic}", "XM d g s 0 uwb_lna_m1",
             f"Vs s 0 {source:.6g}", f"Vd d 0 {source + m1['vds']:.6g}", f"Vg g 0 {source + m1['vgs']:.6g}",
             ".control", "set num_threads=1",
             f"dc Vg {source + m1['vgs'] - GATE_STEP:.6g} {source + m1['vgs'] + GATE_STEP:.6g} {GATE_STEP:g}",
             f"let slope = (i(vd)[0] - i(vd)[2]) / {2 * GATE_STEP:g}", 'echo "slope = $&slope"', ".endc", ".end"]
    slope = ngspice.require(ngspice.figures(ngspice.run(lines, {"mos": "mos_tt"})), "slope")
    print(f"gm1 operating point {m1['gm'] * 1e3:.3f} mS, gate slope {slope * 1e3:.3f} mS")
    assert m1["gm"] == pytest.approx(slope, rel=GM_TOLERANCE)


@pytest.mark.parametrize("form", lna_hand.FORMS)
def test_noise_terms_sum_to_the_output_noise(devices, form):
    terms = lna_hand.noise_terms(devices, SIZES, 6e9, TEMP, form)
    assert set(terms) == {"m1", "r1", "m2", "m3", "m4", "m6"}
    assert all(value > 0 for value in terms.values())
    assert math.sqrt(sum(terms.values())) == pytest.approx(lna_hand.output_noise(devices, SIZES, 6e9, TEMP, form))


def test_figures(devices, simulated):
    found = lna_hand.figures(devices, SIZES, TEMP)
    for index, f in enumerate(lna_hand.BAND):
        z_in = lna_hand.input_impedance(devices, SIZES, f)
        assert found["rin_ohm"][index] == pytest.approx(z_in.real)
        assert found["s11_db"][index] == pytest.approx(20 * math.log10(abs((z_in - 50) / (z_in + 50))))
        assert found["gain_db"][index] == pytest.approx(_db(math.prod(lna_hand.stage_gains(devices, SIZES, f)), 1))
    m3, m4, m6 = devices["m3"], devices["m4"], devices["m6"]
    assert found["m6_share"] == pytest.approx(
        m6["gm"] / (m3["gm"] + m3["gmb"] + m6["gm"] + m3["gds"] + m4["gds"] + m6["gds"]))


# REFUSED INPUTS
def _calls(devices):
    return [lambda: lna_hand.input_impedance(devices, SIZES, 6e9),
            lambda: lna_hand.stage_gains(devices, SIZES, 6e9),
            lambda: lna_hand.output_noise(devices, SIZES, 6e9, TEMP),
            lambda: lna_hand.output_noise(devices, SIZES, 6e9, TEMP, "printed"),
            lambda: lna_hand.noise_terms(devices, SIZES, 6e9, TEMP),
            lambda: lna_hand.figures(devices, SIZES, TEMP)]


def _missing_device(devices):
    del devices["m3"]


def _missing_quantity(devices):
    del devices["m1"]["sid"]


@pytest.mark.parametrize("spoil", [
    _missing_device, _missing_quantity,
    lambda devices: devices["m2"].update(gm="7.5m"),
    lambda devices: devices["m4"].update(gds=float("nan")),
    lambda devices: devices["m3"].update(cgs=float("inf")),
    lambda devices: devices["m6"].update(gm=None),
    lambda devices: devices["m1"].update(gmb=True),
], ids=["missing_device", "missing_quantity", "string", "nan", "infinite", "none", "bool"])
def test_bad_operating_point_raises(devices, spoil):
    spoiled = copy.deepcopy(devices)
    spoil(spoiled)
    for call in _calls(spoiled):
        with pytest.raises(ValueError):
            call()


@pytest.mark.parametrize("f", [0, -6e9, float("nan"), "6e9"])
def test_bad_frequency_raises(devices, f):
    with pytest.raises(ValueError):
        lna_hand.input_impedance(devices, SIZES, f)


def test_unknown_noise_form_raises(devices):
    with pytest.raises(ValueError):
        lna_hand.output_noise(devices, SIZES, 6e9, TEMP, "paper")


# SIZES
def test_passives_read_the_gate_coil_c4_and_rb4():
    kit = kits.load()
    sizes = copy.deepcopy(SIZES)
    sizes["c4"], sizes["rb4"], sizes["lg"] = [10.0, 12.0, 1, 2], ["rppd", 1.0, 7.0, 3], [4.0, 2.1, 100.0, 2]
    values = lna_hand.passives(sizes)
    assert values["c4"] == pytest.approx(cmim_ff(kit, 10.0, 12.0, 2) * 1e-15, rel=1e-9, abs=0)
    assert values["rb4"] == pytest.approx(rppd_ohm(kit, 1.0, 7.0, 3, "series"))
    assert values["lg"] == pytest.approx(inductor_pi.elements(4e-6, 2.1e-6, 100e-6, 2), rel=1e-9, abs=0)
    assert values["c4"] != pytest.approx(lna_hand.passives(SIZES)["c4"], rel=1e-3, abs=0)


@pytest.mark.parametrize("key", ["rb4", "c4", "lg", "pad"])
def test_missing_size_raises(devices, key):
    sizes = copy.deepcopy(SIZES)
    del sizes[key]
    with pytest.raises(ValueError, match=f"sizes has no {key},"):
        lna_hand.passives(sizes)
    with pytest.raises(ValueError, match=f"sizes has no {key},"):
        lna_hand.stage_gains(devices, sizes, 6e9)


@pytest.mark.parametrize("key, entry", [("c4", [18.0, 18.0, 5]), ("lg", "4 2.1 138.9 2"), ("rb4", None)])
def test_garbled_size_raises(key, entry):
    sizes = copy.deepcopy(SIZES)
    sizes[key] = entry
    with pytest.raises(ValueError, match=f"sizes {key} must be a list of four"):
        lna_hand.passives(sizes)
