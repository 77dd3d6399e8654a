import json
import math
from pathlib import Path

import pytest

from blocks.uwb_lna import sizing


def _point(total=1.0, headroom=0.2, gm=14.0, top=1.4):
    return {"budget": {"total_ma": total, "power_code7_mw": top}, "headroom_v": {"m1": headroom, "m2": 0.3},
            "gm1_gmb1_ms": gm}


@pytest.mark.parametrize("total, missed", [(1.2499, False), (1.2501, True)])
def test_budget_edge(total, missed):
    assert bool(sizing.misses("tt_27", _point(total=total))) is missed


@pytest.mark.parametrize("top, missed", [(1.4999, False), (1.5001, True)])
def test_code7_power_edge(top, missed):
    found = sizing.misses("ff_125", _point(top=top))
    assert bool(found) is missed
    if missed:
        assert "at code 7 over 1.5 mW" in found[0]


@pytest.mark.parametrize("headroom, missed", [(0.0501, False), (0.0499, True)])
def test_headroom_edge(headroom, missed):
    found = sizing.misses("tt_27", _point(headroom=headroom))
    assert bool(found) is missed
    if missed:
        assert "m1 Vds - Vdsat 50 mV under 50 mV" in found[0]


@pytest.mark.parametrize("name, gm, missed", [("ss_125", 13.81, False), ("ss_125", 13.79, True),
                                              ("tt_27", 13.79, False)])
def test_gm_at_ss_125_only(name, gm, missed):
    assert bool(sizing.misses(name, _point(gm=gm))) is missed


def test_budget_splits_the_supply_current():
    devices = {"m1": {"ids": 0.6e-3}, "m3": {"ids": 0.1e-3}}
    money = sizing.budget(0.8e-3, devices)
    assert money["bias_ma"] == pytest.approx(0.1) and money["power_mw"] == pytest.approx(0.96)


@pytest.mark.parametrize("first, second", [(0.30, 0.10), (0.10, 0.30)])
def test_headroom_of_pmos_and_nmos_alike(first, second):
    devices = {key: {"vds": 0.5, "vdss": 0.1} for key in sizing.HEADROOM}
    devices["m1"] = {"vds": first + 0.1, "vdss": 0.1}
    devices["mp2"] = {"vds": -(second + 0.1), "vdss": -0.1}
    values = sizing.headroom(devices)
    assert min(values.values()) == pytest.approx(min(first, second))


def test_missing_device_fails():
    with pytest.raises(KeyError):
        sizing.headroom({"m1": {"vds": 0.5, "vdss": 0.1}})


@pytest.mark.parametrize("first, second", [(1.20, 1.00), (1.00, 1.20)])
def test_spread_is_largest_over_least_in_either_order(first, second):
    assert sizing.spread({"a": first, "b": second, "c": 1.1}) == pytest.approx(1.2)


@pytest.mark.parametrize("supply, missed", [(1.2499, False), (1.2501, True)])
def test_spread_edge(supply, missed):
    assert bool(sizing.spread_misses(supply)) is missed


@pytest.mark.parametrize("totals", [{}, {"a": 1.0, "b": None}, {"a": 1.0, "b": 0.0}, {"a": 1.0, "b": "1.1"}])
def test_spread_refuses_a_missing_or_garbled_current(totals):
    with pytest.raises(ValueError):
        sizing.spread(totals)


def test_branches_sum_each_branch():
    devices = {key: {"ids": 1e-6} for _, keys, _ in sizing.BRANCHES for key in keys}
    devices["mp0"] = {"ids": -3e-6}
    found = sizing.branches(devices)
    assert found["ref"] == pytest.approx(4.0) and found["trim"] == pytest.approx(3.0) and found["m1"] == pytest.approx(1.0)
    del devices["msk"]
    with pytest.raises(KeyError):
        sizing.branches(devices)


# COPIES
def test_drawn_ratio_counts_fingers():
    sizes = {"m": {"w": 40.0, "l": 0.5, "nf": 16}, "r": {"w": 2.5, "l": 0.5, "nf": 1}}
    assert sizing.drawn_ratio(sizes, "m", "r") == 16


@pytest.mark.parametrize("copy", [{"w": 2.0, "l": 0.5, "nf": 1}, {"w": 2.5, "l": 0.13, "nf": 1}])
def test_drawn_ratio_refuses_unlike_fingers(copy):
    sizes = {"m": {"w": 40.0, "l": 0.5, "nf": 16}, "r": copy}
    with pytest.raises(ValueError, match="no count of fingers"):
        sizing.drawn_ratio(sizes, "m", "r")


def test_committed_copies_are_finger_copies():
    choice = sizing.load_choice()
    drawn = [sizing.drawn_ratio(sizing.SIZES, device, copy) for device, copy in sizing.COPIES]
    stack = sizing.currents(choice)["m2"] / sizing.REPLICA_UA
    assert drawn[0] == choice["m1_ratio"] and drawn[2] == drawn[3] == choice["follower_ratio"]
    assert drawn[1] == pytest.approx(stack, rel=0.05) and drawn[4] == 0.625


@pytest.mark.parametrize("value, missed", [(1.0999, False), (1.1001, True), (0.9001, False), (0.8999, True)])
def test_ratio_edge(value, missed):
    found = sizing.ratio_misses("tt_27", {"m4/mr4": 16 * value}, {"m4/mr4": 16})
    assert bool(found) is missed
    if missed:
        assert "m4/mr4" in found[0] and "off the drawn 16" in found[0]


def test_ratios_read_each_copy():
    devices = {key: {"ids": 1e-6} for pair in sizing.COPIES for key in pair}
    devices["m4"] = {"ids": 16.5e-6}
    assert sizing.ratios(devices)["m4/mr4"] == pytest.approx(16.5)
    devices["mr4"] = {"ids": 0.0}
    with pytest.raises(ValueError, match="no current"):
        sizing.ratios(devices)
    del devices["mr4"]
    with pytest.raises(KeyError):
        sizing.ratios(devices)


def test_committed_ratios_hold_at_every_point():
    record = json.loads(sizing.PARAMS.read_text())
    drawn = {f"{device}/{copy}": sizing.drawn_ratio(record["sizes"], device, copy) for device, copy in sizing.COPIES}
    for name, point in record["points"].items():
        assert set(point["ratios"]) == set(drawn)
        assert not sizing.ratio_misses(name, point["ratios"], drawn)


# MISMATCH SAMPLES
def _sample(total, least, device="mp6"):
    return {"total_ma": total, "headroom_v": {"m1": 0.3, device: least}}


@pytest.mark.parametrize("first, second", [(0.070, 0.090), (0.090, 0.070)])
def test_sample_summary_takes_the_least_in_either_order(first, second):
    summary = sizing.sample_summary({1: _sample(1.0, first), 2: _sample(1.2, second, "m4"), 3: _sample(1.1, 0.2)})
    seed = 1 if first < second else 2
    assert summary["seed"] == seed and summary["least_headroom_mv"] == pytest.approx(70)
    assert summary["device"] == ("mp6" if seed == 1 else "m4")
    assert summary["total_ma"]["max"] == pytest.approx(1.2) and summary["total_ma"]["sigma"] == pytest.approx(0.1)


def test_sample_summary_refuses_a_single_sample():
    with pytest.raises(ValueError, match="too few"):
        sizing.sample_summary({1: _sample(1.0, 0.1)})


@pytest.mark.parametrize("least, missed", [(0.0501, False), (0.0499, True)])
def test_sample_headroom_edge(least, missed):
    found = sizing.sample_misses("ss_-40", {1: _sample(1.0, 0.2), 7: _sample(1.0, least)})
    assert bool(found) is missed
    if missed:
        assert found == ["ss_-40 seed 7: mp6 Vds - Vdsat 50 mV under 50 mV"]


@pytest.mark.parametrize("sigma, missed", [(0.0999, False), (0.1001, True)])
def test_power_plus_three_sigma_edge(sigma, missed):
    assert bool(sizing.mismatch_power_misses(1.2, sigma)) is missed


def test_hand_supply_sigma_by_hand():
    """One point worked by hand from the kit's Pelgrom terms: M1's copy of MB1 and M4's of MR4."""
    from furb import kit as kits

    terms = kits.load().mismatch("nmos")
    sizes = {"m1": {"w": 200.0, "l": 0.13, "nf": 40}, "mb1": {"w": 10.0, "l": 0.13, "nf": 2},
             "m4": {"w": 40.0, "l": 0.5, "nf": 16}, "mr4": {"w": 2.5, "l": 0.5, "nf": 1}}
    devices = {"m1": {"ids": 0.8e-3, "gm": 0.8e-3 * 16}, "m3": {"ids": 0.1e-3},
               "m4": {"ids": 0.1e-3, "gm": 0.1e-3 * 10}}

    def finger(area, length, width, gm_over_id):
        return (gm_over_id * terms["delvto"]) ** 2 / area + terms["factuo"] ** 2 / area + \
            (terms["dw"] * 1e6 / width) ** 2 + (terms["dl"] * 1e6 / length) ** 2

    one = finger(5 * 0.13, 0.13, 5, 16)
    stack = 0.8 * math.sqrt(one / 2 + one / 40 + 0.01 ** 2)
    two = finger(2.5 * 0.5, 0.5, 2.5, 10)
    follower = 0.1 * math.sqrt(two / 1 + two / 16)
    assert sizing.hand_supply_sigma(devices, sizes, 0.01) == pytest.approx(math.hypot(stack, follower), rel=1e-6)


def test_params_json_holds_the_points_sizing_evaluates():
    # the names main() gives the points, corner then temperature
    params = json.loads((Path(sizing.__file__).parent / "params.json").read_text())
    expected = {f"{corner}_{temp}" for corner in sizing.CORNERS for temp in sizing.TEMPS}
    assert set(params["points"]) == expected


# gm1 + gmb1 at ss 125 degC, held to 13.8 mS since design review B2, reads 10.6 mS in attempt 3: with the gate
# coil on M1 the match needs less, and the stack's current is the follower's (doc/lna.md, "NF, attempt 3 of 3")
LISTED_CLOSE_MISSES = ("ss_125: gm1 + gmb1 ",)


def test_committed_sizes_close_at_every_point_and_sample():
    params = json.loads((Path(sizing.__file__).parent / "params.json").read_text())
    assert all(line.startswith(LISTED_CLOSE_MISSES) for line in params["cannot_close"])
    assert set(params["samples"]) == {f"{corner}_{temp}" for corner, temp in sizing.SAMPLE_POINTS}
    assert all(sample["least_headroom_mv"] >= sizing.HEADROOM_V * 1e3 for sample in params["samples"].values())


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: gm1 + gmb1 at ss 125 degC under 13.8 mS")
def test_committed_sizes_have_no_listed_miss():
    params = json.loads((Path(sizing.__file__).parent / "params.json").read_text())
    assert params["cannot_close"] == []


# SIZES FROM THE CHOICE
CHOICE = {"gm_id": {"m1": 16.0, "m2": 12.0, "m3": 16.0, "m4": 16.0}, "m1_ratio": 15, "follower_ratio": 16, "shift_v": 0.1,
          "follower_units": 8, "r1_ohm": 100.0, "mirror_w": 2.0, "m3_drain": "X", "ls": [2.4, 2.1, 64.0, 5], "lg": [4.0, 2.1, 138.9, 2],
          "l1": [2.0, 2.1, 54.0, 6], "ld": [2.0, 2.1, 54.0, 6], "lo": [4.0, 2.1, 119.7, 2], "c4": [18.0, 18.0, 5, 2]}


def _choice(**changes):
    choice = json.loads(json.dumps(CHOICE))
    choice.update(changes)
    return choice


def test_derive_draws_every_copy_by_fingers():
    sizes = sizing.derive(CHOICE)
    for device, replica in sizing.REPLICAS.items():
        finger, length = sizing.FINGERS[device]
        for key in (device, replica):
            assert sizes[key]["w"] == pytest.approx(finger * sizes[key]["nf"]) and sizes[key]["l"] == length
    assert sizes["m1"]["nf"] == 15 * sizes["mb1"]["nf"]
    assert sizes["m3"]["nf"] == 16 * sizes["mr3"]["nf"] and sizes["m4"]["nf"] == 16 * sizes["mr4"]["nf"]
    assert sizes["legs"][-1] == 8 and sizes["r1r"][3] == 15 and sizes["rsr"][3] == 15


def test_copy_fingers_by_hand():
    """M4's replica at gm/ID 16 carries 8 units: the table's density at tt 27 degC, by hand."""
    from furb.models import gmid

    density = gmid.density("sg13_lv_nmos", 0.5, "tt", 27, 16.0, finger=2.5) * 1e6
    current = 8 * sizing.UNIT_UA
    assert sizing.copy_fingers(current, "m4", 16.0) == max(1, round(current / (2.5 * density)))
    # a higher gm/ID is a lower density, so more fingers for the same current
    assert sizing.copy_fingers(current, "m4", 20.0) > sizing.copy_fingers(current, "m4", 12.0)


def test_m2_carries_the_stack_and_the_follower():
    flow = sizing.currents(CHOICE)
    assert flow["m1"] == pytest.approx(15 * sizing.REPLICA_UA)
    assert flow["m3"] == pytest.approx(16 * 8 * sizing.UNIT_UA) and flow["m2"] == pytest.approx(flow["m1"] + flow["m3"])
    sizes = sizing.derive(CHOICE)
    assert sizes["m2"]["nf"] / sizes["mc1"]["nf"] == pytest.approx(flow["m2"] / sizing.REPLICA_UA, rel=0.05)


def test_rsil_length_by_hand():
    """100 ohm of rsil 2 um wide: sheet 7 ohm/sq, squares l/w, and two contact ends."""
    from furb import kit as kits
    from furb.models import lna_hand

    kit = kits.load()
    length = sizing.rsil_length(100.0, 2.0)
    assert abs(lna_hand.rsil_ohm(kit, 2.0, length, 1) - 100.0) <= kit.si("rsil_rspec") * sizing.RSIL_STEP / 2 / 2 + 1e-9
    assert sizing.rsil_length(0.1, 2.0) == sizing.RSIL_LEAST


@pytest.mark.parametrize("changes, words", [
    ({"m1_ratio": 0}, "m1_ratio must be positive"), ({"m1_ratio": 15.5}, "m1_ratio must be int"),
    ({"follower_units": True}, "follower_units must be int"), ({"r1_ohm": "100"}, "r1_ohm must be float"),
    ({"gm_id": {"m1": 16.0, "m2": 12.0, "m3": 16.0}}, "gm_id.m4 must be a positive number"),
    ({"spare": 1}, "unknown key spare"), ({"ls": "coil"}, "ls must be list")])
def test_check_choice_refuses(changes, words):
    with pytest.raises(sizing.ChoiceError, match=words):
        sizing.derive(_choice(**changes))


def test_check_choice_refuses_a_missing_key():
    choice = _choice()
    del choice["lo"]
    with pytest.raises(sizing.ChoiceError, match="no lo"):
        sizing.derive(choice)


@pytest.mark.parametrize("text, words", [(None, "no such file"), ("{\"choice\": ", "no JSON object"),
                                         ("[1, 2]", "no object 'choice'")])
def test_load_choice_refuses(tmp_path, text, words):
    path = tmp_path / "choice.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.ChoiceError, match=words):
        sizing.load_choice(path)


def test_bias_constants_follow_the_branch_table():
    """UNIT_UA and REPLICA_UA against the committed branch table at tt 27 degC, within 5 %."""
    record = json.loads(sizing.PARAMS.read_text())
    branches = record["points"]["tt_27"]["branches_ua"]
    assert branches["fixed"] / 15 == pytest.approx(sizing.UNIT_UA, rel=0.05)
    assert branches["mb1"] == pytest.approx(sizing.REPLICA_UA, rel=0.05)
