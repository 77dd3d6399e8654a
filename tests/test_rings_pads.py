import re

import klayout.db as db
import pytest

from furb import grid
from furb import kit as kits
from furb.geometry import GeometryError, guard_closed, ports_and_shorts
from furb.measure import hand
from furb.measure.ngspice import MeasureError
from furb.measure.pad import TOLERANCE, extracted_ff, hand_ff, stack_gap
from furb.primitives.guard_ring import guard_ring
from furb.primitives.pad import plate_geometry, rf_pad
from tests.cases.cut_ring import cut_left_side

RINGS = grid.of_primitive("guard_ring.guard_ring")
PADS = grid.of_primitive("pad.rf_pad")


@pytest.mark.parametrize("name, parameters", RINGS, ids=[name for name, _ in RINGS])
def test_grid_rings_close_and_keep_their_port(built, name, parameters):
    out, _ = built
    path = out / "gds" / f"{name}.gds"
    closed, message = guard_closed(path, parameters["kind"])
    assert closed, message
    port = "VSS" if parameters["kind"] == "p+" else "VDD"
    holds, message = ports_and_shorts(path, [port])
    assert holds, message


@pytest.mark.parametrize("kind", ["p+", "nwell"])
@pytest.mark.parametrize("gap", [5, 1000])
def test_cut_guard_ring_fails(tmp_path, kind, gap):
    cell = cut_left_side(guard_ring("cut", 20.0, 20.0, 1.0, kind=kind), gap)
    cell.write_gds(tmp_path / "cut.gds")
    closed, message = guard_closed(tmp_path / "cut.gds", kind)
    assert not closed and "does not close" in message


def test_wrong_ring_kind_fails(built):
    out, _ = built
    name, _ = RINGS[0]
    assert not guard_closed(out / "gds" / f"{name}.gds", "nwell")[0]


@pytest.mark.parametrize("name, parameters", PADS, ids=[name for name, _ in PADS])
def test_pad_ports_on_their_own_nets(built, name, parameters):
    out, _ = built
    holds, message = ports_and_shorts(out / "gds" / f"{name}.gds", ["PAD", "VSS"])
    assert holds, message


def test_pad_shorted_to_its_shield_fails(tmp_path):
    cell = rf_pad("short", 60.0)
    canvas = cell.canvas
    # a label VSS on the pad metal puts both names on one net
    canvas.top.shapes(canvas.index("TopMetal2", "pin")).insert(db.Text("VSS", db.Trans(30000, 30000)))
    cell.write_gds(tmp_path / "short.gds")
    holds, message = ports_and_shorts(tmp_path / "short.gds", ["PAD", "VSS"])
    assert not holds and "share one net" in message


def test_missing_port_label_fails(built):
    out, _ = built
    name, _ = PADS[0]
    holds, message = ports_and_shorts(out / "gds" / f"{name}.gds", ["PAD", "VSS", "VDD"])
    assert not holds and "no label VDD" in message


def test_missing_ring_gds_fails(tmp_path):
    with pytest.raises(GeometryError, match="no GDS"):
        guard_closed(tmp_path / "none.gds", "p+")


@pytest.mark.parametrize("kwargs, words", [
    ({"inner_w": 0.66}, "under 0.67 um"),
    ({"inner_h": 0.66}, "under 0.67 um"),
    ({"inner_w": 1.09, "kind": "nwell"}, "under 1.1 um"),
    ({"ring": 0.295}, "under 0.3 um"),
    ({"kind": "n+"}, "is none of p+, nwell"),
    ({"kind": ["p+"]}, "kind = ['p+'] is none of p+, nwell"),
    ({"inner_w": 20.0025}, "off the 0.005 um grid"),
    ({"width": 1.0}, "unknown parameter width"),
])
def test_guard_ring_bad_parameters(kwargs, words):
    parameters = {"inner_w": 20.0, "inner_h": 20.0, "ring": 1.0}
    parameters.update(kwargs)
    with pytest.raises(ValueError, match=re.escape(words)):
        guard_ring("bad", **parameters)


# UPPER BOUNDS
@pytest.mark.parametrize("kwargs, words", [
    ({"ring": 10.005}, "ring = 10.005 um is over 10 um"),
    ({"inner_w": 25000.005}, "inner_w = 25000.005 um is over the die side = 25000 um"),
    ({"inner_h": float("inf")}, "inner_h = inf um is no finite number"),
    ({"inner_w": float("nan")}, "inner_w = nan um is no finite number"),
    ({"ring": float("inf")}, "ring = inf um is no finite number"),
])
def test_guard_ring_past_its_bounds_fails(kwargs, words):
    parameters = {"inner_w": 20.0, "inner_h": 20.0, "ring": 1.0, **kwargs}
    with pytest.raises(ValueError, match=re.escape(words)):
        guard_ring("bad", **parameters)


def test_widest_guard_ring_builds():
    assert guard_ring("edge", 20.0, 20.0, 10.0).parameters["ring"] == 10.0


# the outline is the inner box, two rings and the implant (pSD_c) or well (NW_e) past them on each side
@pytest.mark.parametrize("kind, inner", [("p+", 24999.04), ("nwell", 24998.92)])
def test_guard_ring_at_the_die_side_builds(kind, inner):
    cell = guard_ring("edge", inner, 20.0, 0.3, kind=kind)
    assert cell.canvas.bounds().width() == 25_000_000


@pytest.mark.parametrize("kind, inner", [("p+", 24999.045), ("nwell", 24998.925)])
def test_guard_ring_past_the_die_side_fails(kind, inner):
    with pytest.raises(ValueError, match="25000.005 um in width, over the 25000 um side"):
        guard_ring("bad", inner, 20.0, 0.3, kind=kind)


def test_smallest_guard_rings_build():
    assert guard_ring("edge", 0.67, 0.67, 0.3).port_names == ["VSS"]
    assert guard_ring("edge", 1.1, 1.1, 0.3, kind="nwell").port_names == ["VDD"]


@pytest.mark.parametrize("kwargs, words", [
    ({"size": 29.995}, "under Pad_aR"),
    ({"size": 60.005}, "size = 60.005 um is no multiple of 10 nm"),
    ({"shield": "Metal3"}, "is none of Metal1, Metal2"),
    ({"shield": ("Metal1",)}, r"shield = \('Metal1',\) is none of Metal1, Metal2"),
    ({"size": "60"}, "size must be a number"),
    ({"opening": 50.0}, "unknown parameter opening"),
])
def test_pad_bad_parameters(kwargs, words):
    parameters = {"size": 60.0}
    parameters.update(kwargs)
    with pytest.raises(ValueError, match=words):
        rf_pad("bad", **parameters)


# the shield reaches past the pad and its 7 um exit by ceil of the distance to TopMetal2 (10 um over Metal1,
# 9 um over Metal2), so the cell is size + 27 um or size + 25 um tall
@pytest.mark.parametrize("shield, size", [("Metal1", 24973.0), ("Metal2", 24975.0)])
def test_pad_at_the_die_side_builds(shield, size):
    assert rf_pad("edge", size, shield=shield).canvas.bounds().height() == 25_000_000


@pytest.mark.parametrize("shield, size", [("Metal1", 24973.01), ("Metal2", 24975.01)])
def test_pad_past_the_die_side_fails(shield, size):
    with pytest.raises(ValueError, match="25000.01 um in height, over the 25000 um side"):
        rf_pad("bad", size, shield=shield)


@pytest.mark.parametrize("size, words", [
    (25000.005, "size = 25000.005 um is over the die side = 25000 um"),
    (float("inf"), "size = inf um is no finite number"),
    (float("nan"), "size = nan um is no finite number"),
])
def test_pad_size_past_its_bound_fails(size, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        rf_pad("bad", size)


def test_stack_gap_of_the_shields():
    kit = kits.load()
    distance, permittivity = stack_gap(kit, "TopMetal2", "Metal1")
    # (ox1 - Metal1) + ox2 + ox3 + ox4 + ox5 + oxTopMetal1 of the itf stack
    assert distance == pytest.approx(0.92 - 0.42 + 3 * 1.03 + 1.34 + 4.8)
    assert permittivity == pytest.approx(4.1)
    with pytest.raises(MeasureError):
        stack_gap(kit, "Metal1", "TopMetal2")


def test_hand_value_of_a_plate():
    kit = kits.load()
    distance, permittivity = stack_gap(kit, "TopMetal2", "Metal1")
    plate_only = 8.854e-18 * permittivity * 1.15 * 3600 / distance * 1e15
    value = hand_ff(kit, 3600.0, 240.0, "Metal1")
    assert plate_only == pytest.approx(15.6, rel=0.01)
    assert 1.5 * plate_only < value < 1.8 * plate_only


def test_plate_geometry_counts_the_exit():
    area, perimeter = plate_geometry(rf_pad("geometry", 60.0))
    assert area == pytest.approx(3600 + 20 * 7)
    assert perimeter == pytest.approx(240 + 14)


@pytest.mark.parametrize("extracted, holds", [(13.99, False), (14.01, True), (25.99, True), (26.01, False)])
def test_pad_tolerance_edges(extracted, holds):
    # 30 % either side of a 20 fF hand value is 14 to 26 fF
    assert hand.compare(extracted, 20.0, TOLERANCE)[0] is holds


def test_extracted_sum(tmp_path):
    path = tmp_path / "pad.spice"
    path.write_text("* pad\n.subckt pad PAD VSS\nCw0 PAD VSS 1.5e-14\nCw1 PAD__a sub 5f\nCw2 VSS sub 1e-13\n.ends\n")
    assert extracted_ff(path) == pytest.approx(20.0)


@pytest.mark.parametrize("text, words", [
    ("Cw0 PAD VSS wide\n", "unparsed capacitor value"),
    ("Cw0 PAD\n", "unparsed capacitor line"),
    ("Cw0 VSS sub 1e-14\n", "no capacitor on PAD"),
])
def test_extracted_bad_input_fails(tmp_path, text, words):
    path = tmp_path / "pad.spice"
    path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        extracted_ff(path)


def test_extracted_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no extracted netlist"):
        extracted_ff(tmp_path / "none.spice")
