import math

import pytest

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
