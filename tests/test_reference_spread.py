import math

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
