import json
from pathlib import Path

import pytest

from blocks.uwb_lna import sizing


def _point(total=1.0, headroom=0.2, gm=14.0):
    return {"budget": {"total_ma": total}, "headroom_v": {"m1": headroom, "m2": 0.3}, "gm1_gmb1_ms": gm}


@pytest.mark.parametrize("total, missed", [(1.2499, False), (1.2501, True)])
def test_budget_edge(total, missed):
    assert bool(sizing.misses("tt_27", _point(total=total))) is missed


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


def test_params_json_holds_the_points_sizing_evaluates():
    # the names main() gives the points, corner then temperature
    params = json.loads((Path(sizing.__file__).parent / "params.json").read_text())
    expected = {f"{corner}_{temp}" for corner in sizing.CORNERS for temp in sizing.TEMPS}
    assert set(params["points"]) == expected
