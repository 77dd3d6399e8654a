import math

import pytest

from blocks.uwb_lna.design import build
from blocks.uwb_lna.sizing import SIZES, operating_point
from furb.measure import ngspice
from furb.models import reach

TEMP = 27


@pytest.fixture(scope="module")
def m1(tmp_path_factory):
    path = tmp_path_factory.mktemp("uwb_lna") / "uwb_lna.spice"
    path.write_text(build(SIZES).spice())
    return operating_point(path, "tt", TEMP)[1]["m1"]


# GAMMA OVER ALPHA
def test_gamma_over_alpha_against_a_noise_analysis(m1):
    # M1 alone at the block's bias: the drain current noise a noise analysis reads at 6 GHz, over 4 k T (gm + gmb)
    size = SIZES["m1"]
    lines = ["M1 alone", f".temp {TEMP}", f"Vg g 0 dc {m1['vgs']} ac 1", f"Vd supply 0 {m1['vds']}",
             "Vsense supply d 0", f"XM1 d g 0 0 sg13_lv_nmos w={size['w']}u l={size['l']}u ng={size['nf']}",
             "Hout out 0 Vsense 1",
             ".control", "set num_threads=1", "op",
             "let gm = @n.xm1.nsg13_lv_nmos[gm]", 'echo "gm = $&gm"',
             "let gmb = @n.xm1.nsg13_lv_nmos[gmb]", 'echo "gmb = $&gmb"',
             "noise v(out) Vg lin 2 6e9 6.1e9", "setplot noise1", "let density = onoise_spectrum[0]^2",
             'echo "density = $&density"', ".endc", ".end"]
    found = ngspice.figures(ngspice.run(lines, {"mos": "mos_tt"}))
    kelvin = TEMP + reach.KELVIN
    simulated = found["density"] / (4 * reach.BOLTZMANN * kelvin * (found["gm"] + found["gmb"]))
    print(f"gamma/alpha {reach.gamma_over_alpha(m1, TEMP):.4f} from sid, {simulated:.4f} from the noise analysis")
    assert reach.gamma_over_alpha(m1, TEMP) == pytest.approx(simulated, rel=0.03)


# HAND CASES
def test_common_gate_floor_by_hand():
    # gamma/alpha = 0.7 at 16 mS + 2 mS and 27 degC: F - 1 = (300.15 / 290) 0.7 / (0.018 x 50)
    kelvin = TEMP + reach.KELVIN
    device = {"gm": 16e-3, "gmb": 2e-3, "sid": 0.7 * 4 * reach.BOLTZMANN * kelvin * 18e-3}
    excess, db = reach.common_gate_floor(device, TEMP)
    assert excess == pytest.approx(kelvin / 290 * 0.7 / 0.9, rel=1e-9)
    assert db == pytest.approx(10 * math.log10(1 + 0.80506), abs=1e-3)
    # twice the transconductance at the same gamma/alpha halves F - 1
    doubled = {"gm": 32e-3, "gmb": 4e-3, "sid": 2 * device["sid"]}
    assert reach.common_gate_floor(doubled, TEMP)[0] == pytest.approx(excess / 2, rel=1e-9)


def test_follower_iip3_by_hand():
    # 3 x 0.1 mA / (2 pi 6 GHz x 150 fF) = 53.05 mV at the input for a gain of 1, 10 log10(0.05305^2 / 0.1)
    assert reach.follower_iip3_dbm(1e-4, 6e9, 150e-15, 1.0) == pytest.approx(-15.506, abs=0.01)
    # twice the current is 6.02 dB more, twice the gain 6.02 dB less
    assert reach.follower_iip3_dbm(2e-4, 6e9, 150e-15, 1.0) - reach.follower_iip3_dbm(1e-4, 6e9, 150e-15, 1.0) == \
        pytest.approx(6.0206, abs=1e-3)
    assert reach.follower_iip3_dbm(1e-4, 6e9, 150e-15, 2.0) - reach.follower_iip3_dbm(1e-4, 6e9, 150e-15, 1.0) == \
        pytest.approx(-6.0206, abs=1e-3)


def test_follower_gain_by_hand():
    omega_c = 2 * math.pi * 10.6e9 * 150e-15
    assert reach.follower_gain(omega_c, 10.6e9, 150e-15) == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    assert reach.follower_gain(omega_c / 10, 10.6e9, 150e-15) < reach.follower_gain(omega_c, 10.6e9, 150e-15)


# REFUSALS
@pytest.mark.parametrize("device, words", [
    ({"gm": 16e-3, "gmb": 2e-3}, "no sid"),
    ({"gm": -16e-3, "gmb": 2e-3, "sid": 1e-22}, "gm = -0.016 is no positive"),
    ({"gm": 16e-3, "gmb": True, "sid": 1e-22}, "gmb = True"),
    ({"gm": 16e-3, "gmb": 2e-3, "sid": float("nan")}, "sid = nan"),
    ([16e-3, 2e-3], "is a dict"),
])
def test_garbled_operating_point_fails(device, words):
    with pytest.raises(ValueError, match=words):
        reach.common_gate_floor(device, TEMP)


@pytest.mark.parametrize("arguments, words", [
    ((0.0, 6e9, 150e-15, 1.0), "follower current"),
    ((1e-4, 6e9, 150e-15, -1.0), "gain"),
    ((1e-4, 0.0, 150e-15, 1.0), "frequency"),
])
def test_bad_iip3_inputs_fail(arguments, words):
    with pytest.raises(ValueError, match=words):
        reach.follower_iip3_dbm(*arguments)
