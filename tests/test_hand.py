import math
import re

import pytest

from furb import grid
from furb import kit as kits
from furb.measure import hand, ngspice

TOLERANCE = 0.05


def test_rppd_hand_value():
    kit = kits.load()
    # 260 ohm/sq x 10 squares plus 35 ohm um / 1 um at each end, four units in series
    assert hand.rppd_ohm(kit, 1.0, 10.0, 4, "series") == pytest.approx(4 * (2600 + 70))
    assert hand.rppd_ohm(kit, 1.0, 10.0, 4, "parallel") == pytest.approx((2600 + 70) / 4)


def test_cmim_hand_value():
    # 1.5 fF/um2 x 100 um2 plus 0.04 fF/um x 40 um
    assert hand.cmim_ff(kits.load(), 10.0, 10.0, 1) == pytest.approx(150 + 1.6)


def test_separate_units_each_give_the_unit_value():
    kit = kits.load()
    assert hand.rppd_ohm(kit, 1.0, 10.0, 4, "separate") == pytest.approx(2600 + 70)


@pytest.mark.parametrize("connect", ["serie", None, "Series", "", "chain"])
def test_rppd_unknown_connection_fails(connect):
    with pytest.raises(ValueError, match="is none of series, parallel, separate"):
        hand.rppd_ohm(kits.load(), 1.0, 10.0, 4, connect)


BAD_SIZES = [
    ((float("nan"), 10.0, 1), "w = nan"),
    ((float("inf"), 10.0, 1), "w = inf"),
    ((0.0, 10.0, 1), "w = 0.0"),
    ((-10.0, 10.0, 1), "w = -10.0"),
    ((10.0, float("nan"), 1), "l = nan"),
    ((10.0, float("inf"), 1), "l = inf"),
    ((10.0, 0, 1), "l = 0"),
    ((10.0, -1.0, 1), "l = -1.0"),
    ((10.0, 10.0, -4), "units = -4"),
    ((10.0, 10.0, 0), "units = 0"),
    ((10.0, 10.0, 2.5), "units = 2.5"),
    ((10.0, 10.0, 2.0), "units = 2.0"),
    ((10.0, 10.0, True), "units = True"),
    ((True, 10.0, 1), "w = True"),
    (("10", 10.0, 1), "w = '10'"),
]


@pytest.mark.parametrize("args, words", BAD_SIZES)
def test_cmim_bad_sizes_fail(args, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        hand.cmim_ff(kits.load(), *args)


@pytest.mark.parametrize("args, words", BAD_SIZES)
def test_rppd_bad_sizes_fail(args, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        hand.rppd_ohm(kits.load(), *args, "series")


# PICKERS
def rppd(units, l, connect="series", w=1.0):
    return {"w": w, "l": l, "units": units, "connect": connect}


def cmim(cols, rows, w, joined=True):
    return {"w": w, "l": w, "cols": cols, "rows": rows, "joined": joined}


@pytest.mark.parametrize("order", [1, -1])
def test_resistor_picker_takes_the_most_squares(order):
    # 4 x 10 squares against 1 x 2; the parallel array of 3 x 40 squares is no candidate
    entries = [("big", rppd(4, 10.0)), ("small", rppd(1, 2.0)), ("parallel", rppd(3, 40.0, "parallel"))]
    assert hand.largest_series_rppd(entries[::order])[0] == "big"


@pytest.mark.parametrize("order", [1, -1])
def test_resistor_picker_weighs_the_width(order):
    # 2 x 10 / 4 = 5 squares against 1 x 6 / 1 = 6
    entries = [("wide", rppd(2, 10.0, w=4.0)), ("narrow", rppd(1, 6.0))]
    assert hand.largest_series_rppd(entries[::order])[0] == "narrow"


@pytest.mark.parametrize("order", [1, -1])
def test_capacitor_picker_takes_the_most_area(order):
    # 2 x 2 x 18 x 18 um2 against 1 x 10 x 10; the apart array of 8 x 8 x 20 x 20 is no candidate
    entries = [("big", cmim(2, 2, 18.0)), ("small", cmim(1, 1, 10.0)), ("apart", cmim(8, 8, 20.0, joined=False))]
    assert hand.largest_joined_cmim(entries[::order])[0] == "big"


def test_pickers_without_a_candidate_fail():
    with pytest.raises(ngspice.MeasureError, match="no series rppd array"):
        hand.largest_series_rppd([("parallel", rppd(3, 40.0, "parallel"))])
    with pytest.raises(ngspice.MeasureError, match="no joined MIM array"):
        hand.largest_joined_cmim([])


def test_grid_picks():
    assert hand.largest_series_rppd(grid.of_primitive("resistor.rppd_array"))[0] == "rppd_w1u_l10u_n4_ser_dum"
    assert hand.largest_joined_cmim(grid.of_primitive("capacitor.cmim_array"))[0] == "cmim_w18u_l18u_2x2_join"


@pytest.mark.parametrize("measured, holds", [(104.99, True), (105.01, False), (95.01, True), (94.99, False)])
def test_compare_edges(measured, holds):
    assert hand.compare(measured, 100.0, TOLERANCE)[0] is holds


@pytest.mark.parametrize("measured", [None, float("nan"), -1.0, 0.0, "12"])
def test_compare_refuses_bad_values(measured):
    with pytest.raises(ngspice.MeasureError):
        hand.compare(measured, 100.0, TOLERANCE)


def test_garbled_output_fails():
    with pytest.raises(ngspice.MeasureError, match="unparsed figure line"):
        ngspice.figures("Circuit: x\nvalue = 1.2.3e\n")


def test_missing_value_fails():
    with pytest.raises(ngspice.MeasureError, match="no figure value"):
        ngspice.require(ngspice.figures("Circuit: x\nother = 1\n"), "value")


def test_failed_run_fails():
    with pytest.raises(ngspice.MeasureError, match="ngspice failed"):
        ngspice.run(["broken deck", "V1 a 0 1", "X1 a 0 nosuchcell", ".control", "op", ".endc", ".end"], {})


def test_hand_against_schematic_simulation():
    rows = hand.grid_comparisons()
    assert {unit for _, unit, _, _ in rows} == {"ohm", "fF"}
    for name, unit, value, simulated in rows:
        holds, deviation = hand.compare(simulated, value, TOLERANCE)
        assert holds, f"{name}: schematic {simulated:g} {unit} is {deviation * 100:+.2f} % off the hand value"
        assert math.isfinite(deviation)


def test_printed_deviation_is_a_percentage(monkeypatch, capsys):
    monkeypatch.setattr(hand, "grid_comparisons", lambda: [("cell", "ohm", 100.0, 101.0)])
    monkeypatch.setattr("sys.argv", ["hand"])
    hand.main()
    assert capsys.readouterr().out.splitlines()[-1] == "| cell | 100.0 ohm | 101.0 ohm | +1.00 % |"
