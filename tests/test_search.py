import json
import math
import random

import pytest

from blocks.uwb_lna import search, sizing


def _point(power=1.3, code7=1.45, s11=-9.0, mu=1.05, headroom=0.08, gain=3.0, nf=10.0):
    return {"power_mw": power, "power_code7_mw": code7, "s11_max_db": s11, "mu_min": mu, "headroom_v": headroom,
            "headroom_device": "m3", "gain_min_db": gain, "nf_max_db": nf}


# LIMITS
@pytest.mark.parametrize("changes, words", [
    ({"gain": -5.001}, "least gain -5.00 dB under -5.0 dB"), ({"code7": 1.5001}, "at code 7 over 1.5 mW"), ({"power": 1.3801}, "leaves under 0.12 mW"),
    ({"s11": -7.999}, "S11 -8.00 dB over -8.0 dB"), ({"mu": 0.9999}, "mu 1.000 under 1.0"),
    ({"headroom": 0.0499}, "m3 Vds - Vdsat 50 mV under 50 mV")])
def test_failures_just_past_each_limit(changes, words):
    found = search.failures({"ss_-40": _point(**changes)})
    assert len(found) == 1 and words in found[0]


def test_failures_just_inside_every_limit():
    assert search.failures({"ss_-40": _point(power=1.3799, code7=1.4999, s11=-8.001, mu=1.0001, headroom=0.0501,
                                             gain=-4.999)}) == []


def test_a_larger_budget_keeps_the_power():
    assert search.failures({"ss_-40": _point(power=1.8, code7=2.0)}, budget_mw=2.0) == []


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_best_takes_the_greatest_least_gain_in_either_order(first, second):
    items = [{"index": 0, "failures": [], "gain_min_db": first}, {"index": 1, "failures": [], "gain_min_db": second},
             {"index": 2, "failures": ["S11 over"], "gain_min_db": 9.0}]
    assert search.best(items)["gain_min_db"] == 3.0


def test_best_takes_the_earlier_draw_on_a_tie_and_none_when_none_is_kept():
    items = [{"index": 4, "failures": [], "gain_min_db": 2.0}, {"index": 1, "failures": [], "gain_min_db": 2.0}]
    assert search.best(items)["index"] == 1
    assert search.best([{"index": 0, "failures": ["x"], "gain_min_db": 1.0}]) is None


@pytest.mark.parametrize("first, second", [(1.0, 4.0), (4.0, 1.0)])
def test_least_and_worst_in_either_order(first, second):
    results = {"a": _point(gain=first, nf=first), "b": _point(gain=second, nf=second)}
    assert search.least(results, "gain_min_db") == 1.0 and search.worst(results, "nf_max_db") == 4.0


def test_least_of_no_point_fails():
    with pytest.raises(search.SearchError):
        search.least({}, "gain_min_db")
    with pytest.raises(KeyError):
        search.least({"a": {"gain": 1}}, "gain_min_db")


def test_score_takes_a_penalty_for_each_miss():
    item = {"gain_min_db": 3.0, "budget_mw": 1.5, "points": {"a": _point()}}
    assert search.score(item) == pytest.approx(3.0)
    item["points"]["a"] = _point(s11=-7.0, headroom=0.03)
    assert search.score(item) == pytest.approx(3.0 - 1.0 - 1.0)
    item.update(gain_min_db=-6.0, points={"a": _point()})
    assert search.score(item) == pytest.approx(-6.0 - 2.0)
    assert search.score({"gain_min_db": -math.inf}) == -math.inf


# DRAWS
def test_coil_fits_holds_the_self_resonance():
    assert search.coil_fits(4.0, 139.0, 2)       # 25.6 GHz in the coil model
    assert not search.coil_fits(3.0, 83.0, 5)    # 15.7 GHz
    assert not search.coil_fits(5.0, 50.0, 3)    # under the least diameter


def test_draws_repeat_from_a_seed_and_hold_the_ranges():
    first = [search.draw(random.Random(7)) for _ in range(2)]
    assert json.dumps(first[0]) == json.dumps(first[1])
    rng = random.Random(11)
    for _ in range(5):
        choice = search.change(rng, search.draw(rng))
        sizing.check_choice(choice)
        for key in ("m1_ratio", "follower_ratio", "follower_units"):
            low, high = search.RANGES[key]
            assert low <= choice[key] <= high
        for device, (low, high) in search.RANGES["gm_id"].items():
            assert low <= choice["gm_id"][device] <= high
        for key in ("ls", "lg", "l1", "ld", "lo"):
            w, _, d, turns = choice[key]
            assert search.coil_fits(w, d, turns)


def test_estimate_against_the_dc_bench():
    """The code 7 power estimate against the committed sizing run's code 7 power at tt 27 degC, within 5 %."""
    record = json.loads(sizing.PARAMS.read_text())
    assert search.estimate_mw(sizing.load_choice()) == pytest.approx(
        record["points"]["tt_27"]["budget"]["power_code7_mw"], rel=0.05)


def test_estimate_counts_the_follower_from_either_drain():
    """M3's current reaches the supply through M2 or from VDD directly, so the estimate is the same."""
    choice = sizing.load_choice()
    other = dict(choice, m3_drain="X" if choice["m3_drain"] == "VDD" else "VDD")
    assert search.estimate_mw(other) == pytest.approx(search.estimate_mw(choice))
