import json
import math
from pathlib import Path

import pytest

from furb.kit import KitError
from furb.measure import ngspice
from furb.studies import reference_spread as study

NINE = {point: 10.0 for point in study.NINE}


# SPREAD
@pytest.mark.parametrize("values", [[20.0, 25.0], [25.0, 20.0], [21.0, 25.0, 20.0], [20.0, 21.0, 25.0]])
def test_spread_is_largest_over_least_in_any_order(values):
    assert study.spread(values) == pytest.approx(1.25)


@pytest.mark.parametrize("values", [[10.0], [], [10.0, None], [10.0, math.nan], [10.0, math.inf], [10.0, 0.0],
                                    [10.0, -12.0], [10.0, "12"]])
def test_spread_refuses_a_missing_or_unusable_current(values):
    with pytest.raises(study.StudyError):
        study.spread(values)


@pytest.mark.parametrize("point", [("tt", 27), ("ss", -40), ("ff", 125)])
def test_nine_point_spread_fails_on_a_missing_point(point):
    currents = dict(NINE)
    del currents[point]
    with pytest.raises(study.StudyError, match=f"{point[0]} {point[1]}"):
        study.nine_point_spread(currents)


@pytest.mark.parametrize("point", study.NINE)
def test_nine_point_spread_finds_the_odd_point(point):
    for value in (12.6, 7.9):
        currents = {**NINE, point: value}
        assert study.nine_point_spread(currents) == pytest.approx(max(value, 10.0) / min(value, 10.0))


def test_shares_keep_each_corner_apart():
    currents = {**NINE, ("tt", -40): 9.0, ("tt", 125): 11.0, ("ss", 27): 1.0}
    alone = {("mos_ss", "res_typ"): 12.0, ("mos_ff", "res_typ"): 8.0,
             ("mos_tt", "res_wcs"): 10.5, ("mos_tt", "res_bcs"): 9.5}
    shares = study.shares(currents, alone)
    assert shares == pytest.approx({"mos": 1.5, "res": 10.5 / 9.5, "temp": 11.0 / 9.0})


def test_shares_fail_without_a_temperature_at_tt():
    currents = dict(NINE)
    del currents[("tt", 125)]
    alone = {pair: 10.0 for group in study.ALONE.values() for pair in group}
    with pytest.raises(study.StudyError, match="tt 125"):
        study.shares(currents, alone)


def test_shares_fail_without_a_corner_alone():
    alone = {("mos_ss", "res_typ"): 12.0, ("mos_ff", "res_typ"): 8.0, ("mos_tt", "res_wcs"): 10.5}
    with pytest.raises(study.StudyError, match="mos_tt with res_bcs"):
        study.shares(NINE, alone)


# NGSPICE OUTPUT
def test_missing_figure_fails():
    with pytest.raises(ngspice.MeasureError, match="iout_ua"):
        study.current(ngspice.figures("iown_ua = 12.5\n"), "iout_ua")


@pytest.mark.parametrize("text", ["iout_ua = 3.9e-05x\n", "iout_ua = \n", "iout_ua = ****\n", "iout_ua 39.7\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(ngspice.MeasureError):
        study.current(ngspice.figures(text), "iout_ua")


@pytest.mark.parametrize("value", ["nan", "inf", "-39.7", "0"])
def test_current_that_is_no_positive_number_fails(value):
    with pytest.raises(study.StudyError, match="no positive current"):
        study.current(ngspice.figures(f"iout_ua = {value}\n"), "iout_ua")


# START-UP READINGS
def test_settle_time_is_the_start_of_the_last_run_inside_the_band():
    times = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert study.settle_time(times, [0.0, 96.0, 80.0, 95.1, 104.9], 100.0) == 4.0
    assert study.settle_time(times, [95.5, 96.0, 99.0, 100.0, 100.0], 100.0) == 1.0


@pytest.mark.parametrize("last", [94.9, 105.1])
def test_settle_time_is_none_when_the_last_reading_is_just_outside(last):
    assert study.settle_time([1.0, 2.0], [100.0, last], 100.0) is None


def test_settle_time_fails_on_unequal_readings():
    with pytest.raises(study.StudyError):
        study.settle_time([1.0, 2.0], [100.0], 100.0)


# MISMATCH ARITHMETIC
@pytest.mark.parametrize("values", [[9.0, 11.0], [11.0, 9.0]])
def test_sigma_over_mean(values):
    assert study.sigma_over_mean(values) == pytest.approx(math.sqrt(2) / 10)


@pytest.mark.parametrize("values", [[10.0], [10.0, math.nan], [10.0, -1.0]])
def test_sigma_over_mean_refuses_too_few_or_bad_samples(values):
    with pytest.raises(study.StudyError):
        study.sigma_over_mean(values)


def test_hand_estimate_scales_the_threshold_share_with_area():
    op = {"x": 0.465, "i1": 22e-6, "gm1": 165e-6, "ip": 22e-6, "gmp": 237e-6}
    small = study.hand_threshold(op=op)
    large = study.hand_threshold({**study.RECOMMENDED, "mn1": study.size(8.0, 4.0)}, op=op)
    depth = op["x"] - op["i1"] / op["gm1"]
    assert small["shares"]["MN1 threshold"] == pytest.approx(0.0039 / math.sqrt(8.0) / depth)
    assert large["shares"]["MN1 threshold"] == pytest.approx(small["shares"]["MN1 threshold"] / 2)
    assert small["total"] > small["reference"] > small["shares"]["MN1 threshold"]


# KIT AND CANDIDATES
def test_kit_table_reads_each_resistor_kind():
    rows = {line.split("|")[1].strip(): line for line in study.kit_table()[2:]}
    assert set(rows) == {"rppd", "rsil", "rhigh"}
    for kind, line in rows.items():
        cells = [cell.strip() for cell in line.split("|")[2:-1]]
        assert float(cells[0]) < float(cells[1]) < float(cells[2]), kind


def test_unknown_candidate_fails():
    with pytest.raises(study.StudyError, match="no candidate"):
        study.subcircuit("z")


def test_unknown_kit_fails():
    with pytest.raises(KitError):
        study.kit_table("nokit")


def test_recommended_reference_holds_its_current_at_one_point():
    result = study.solve("d", "mos_tt", "res_typ", 27)
    assert 35.0 < result["iout_ua"] < 45.0
    assert result["iout_ua"] / result["idiode_ua"] == pytest.approx(study.OUT_UNITS / 8, rel=0.03)


def test_sigma_over_mean_fails_when_mismatch_does_not_act():
    with pytest.raises(study.StudyError, match="mismatch acts"):
        study.sigma_over_mean([39.66] * 30)


def test_recommended_reference_clears_its_start_up_at_one_point():
    found = study.levels("d", "ss", -40)
    assert found["su"] < 0.05
    assert found["vbp"] - found["rsn"] > 0.1


def test_coefficient_table_lists_both_devices_and_the_resistor():
    text = "\n".join(study.coefficient_table())
    for name in ("sg13_lv_nmos", "sg13_lv_pmos", "| rppd |"):
        assert name in text


# THE BLOCK'S TRIM CURRENT
def block_op(gds=1e-15, **changes):
    """An operating point of the block's form: MSK at MN1's gm/I, so A - B = 1, and the gds of every device but the
    two switches set to gds."""
    op = {}
    for key, current, ratio in (("mn1", 22e-6, 7.5), ("ref_n", 22e-6, 10.6), ("ref_p", 22e-6, 10.6),
                                ("fixed", 38e-6, 10.6), ("trim", 11e-6, 10.6), ("msk", 12e-6, 7.5),
                                ("mb1", 37e-6, 16.0), ("mc1", 37e-6, 11.0), ("mrs", 22e-6, 1.1), ("mt", 11e-6, 2.8)):
        op.update({f"{key}_ids": current, f"{key}_gm": current * ratio, f"{key}_gds": gds,
                   f"{key}_gmb": current * ratio * 0.15})
    op.update(mrs_gds=16e-3, mt_gds=1e-3, v_rsn=0.465, v_rsh=0.38, v_r1r=0.05)
    op.update(changes)
    return op


def block_draws(**changes):
    draws = {key: (1.5e-3, 2e-3) for key in study.BLOCK_DEVICES}
    draws.update(rs=(2e-3,), rsh=(1.7e-3,), r1r=(0.5e-3,))
    draws.update(changes)
    return draws


def test_copy_of_mn1_cancels_the_reference_and_rs_passes_whole():
    estimate = study.block_estimate(block_op(), block_draws())
    overdrive = 1 / 7.5
    depth = 0.465 - overdrive
    shift = 12 / 37
    through = 1 - shift * depth / overdrive
    assert estimate["legs"] == pytest.approx(49 / 37)
    assert estimate["through"] == pytest.approx(through, rel=1e-6)
    assert estimate["resistor_through"] == pytest.approx(1.0, rel=1e-6)
    assert estimate["shares"]["RS"] == pytest.approx(0.465 * 2e-3 / depth, rel=1e-6)
    assert estimate["shares"]["MN1"] == pytest.approx(abs(through) / depth * math.hypot(1.5e-3, overdrive * 2e-3),
                                                      rel=1e-6)
    assert estimate["diode"] > estimate["shares"]["MN1"]


def test_msk_current_moves_the_legs_through_rsh_drop():
    bare = study.block_estimate(block_op(), block_draws())
    loaded = study.block_estimate(block_op(fixed_gds=4e-6, trim_gds=1e-6), block_draws())
    assert loaded["shift"] == pytest.approx((12e-6 + 5e-6 * 0.38) / 37e-6, rel=1e-6)
    assert loaded["shares"]["MSK"] / bare["shares"]["MSK"] == pytest.approx(loaded["shift"] / bare["shift"])
    assert loaded["through"] < bare["through"]


def test_devices_inside_the_loop_enter_only_through_output_conductance():
    inner = ("MB1", "MC1", "R1R", "RSH", "MT2, the trim switch")
    bare = study.block_estimate(block_op(), block_draws())
    loaded = study.block_estimate(block_op(gds=3e-6, mc1_gds=40e-6, mb1_gds=40e-6), block_draws())
    for name in inner:
        assert bare["shares"][name] < 1e-8, name
        assert 0 < loaded["shares"][name] < 0.2 * loaded["total"], name


@pytest.mark.parametrize("shares, name", [({"a": 0.002, "b": 0.005}, "b"), ({"b": 0.005, "a": 0.002}, "b"),
                                          ({"a": 0.007, "b": 0.005, "c": 0.001}, "a"),
                                          ({"a": 0.001, "b": 0.005, "c": 0.009}, "c")])
def test_greatest_share_in_any_order(shares, name):
    assert study.greatest(shares) == (name, shares[name])


@pytest.mark.parametrize("shares", [{}, {"a": 0.002, "b": math.nan}, {"a": 0.002, "b": None},
                                    {"a": -0.005, "b": 0.002}, {"a": "0.005"}])
def test_greatest_refuses_missing_or_garbled_shares(shares):
    with pytest.raises(study.StudyError):
        study.greatest(shares)


@pytest.mark.parametrize("msk, name", [(10e-3, "MSK"), (1e-3, "ref_p")])
def test_block_estimate_names_the_greatest_share(msk, name):
    estimate = study.block_estimate(block_op(), block_draws(msk=(msk, 2e-3)))
    assert estimate["greatest"][0] == name
    assert estimate["greatest"][1] == max(estimate["shares"].values())


@pytest.mark.parametrize("name", ["mn1_gm", "msk_ids", "mb1_gds", "mt_gmb", "v_rsn", "v_rsh"])
def test_block_estimate_fails_without_an_operating_point_figure(name):
    op = block_op()
    del op[name]
    with pytest.raises(study.StudyError, match=name):
        study.block_estimate(op, block_draws())


@pytest.mark.parametrize("value", [math.nan, math.inf, -37e-6, 0.0, "37e-6", None, True])
def test_block_estimate_fails_on_a_garbled_figure(value):
    with pytest.raises(study.StudyError, match="mb1_ids"):
        study.block_estimate(block_op(mb1_ids=value), block_draws())


@pytest.mark.parametrize("changes", [{"msk": (1.7e-3,)}, {"rs": (2e-3, 1e-3)}, {"fixed": (math.nan, 2e-3)},
                                     {"trim": (-1e-3, 2e-3)}, {"r1r": 0.5e-3}])
def test_block_estimate_fails_on_a_garbled_sigma(changes):
    with pytest.raises(study.StudyError, match=next(iter(changes))):
        study.block_estimate(block_op(), block_draws(**changes))


def test_block_estimate_fails_without_a_sigma():
    draws = block_draws()
    del draws["rsh"]
    with pytest.raises(study.StudyError, match="rsh"):
        study.block_estimate(block_op(), draws)


def test_block_estimate_fails_when_rsn_sits_just_under_mn1_overdrive():
    overdrive = 1 / 7.5
    assert study.block_estimate(block_op(v_rsn=overdrive + 1e-3), block_draws())["total"] > 0
    with pytest.raises(study.StudyError, match="V\\(RSN\\)"):
        study.block_estimate(block_op(v_rsn=overdrive - 1e-3), block_draws())


@pytest.mark.parametrize("key, field, before, after, fingers", [("mn1", "w", 4.0, 4.08, 8), ("msk", "w", 2.5, 2.55, 5),
                                                                ("msk", "w", 2.5, 2.53, 1), ("rs", 2, 20.0, 20.2, None)])
def test_nudge_is_the_least_grid_step_past_one_percent(key, field, before, after, fingers):
    sizes = {key: {field: before, "nf": fingers} if field == "w" else ["rppd", 1.0, before, 4]}
    assert study.nudged(sizes, key, field)[key][field] == after
    assert sizes[key][field] == before


def test_unknown_nudge_fails():
    with pytest.raises(study.StudyError, match="no nudge"):
        study.nudge("MN2 wider", base={})


def test_block_operating_point_matches_sizing_record_and_the_mn1_nudge():
    points = json.loads((Path(__file__).parents[1] / "blocks/uwb_lna/params.json").read_text())["points"]
    recorded = points["tt_27"]["branches_ua"]
    op = study.block_operating_point()
    for key, branch in (("fixed", "fixed"), ("trim", "trim"), ("msk", "shift"), ("mb1", "mb1")):
        assert op[f"{key}_ids"] * 1e6 == pytest.approx(recorded[branch], rel=2e-3), key
    estimate = study.block_estimate(op, study.block_draws())
    found = study.nudge("MN1 wider", base=op)
    assert found["ratio"] == pytest.approx(estimate["through"], abs=0.02)
