import json

import pytest

from furb import kit as kits
from furb.cell import Cell
from furb.draw import Box
from furb.primitives.mos import nmos, pmos
from furb.primitives.params import RING_MOST, check_length, check_outline, die_side
from tests.cases.fake_kit import copy_kit

KINDS = [nmos, pmos]


@pytest.mark.parametrize("primitive", KINDS)
def test_smallest_allowed_values_build(primitive):
    cell = primitive("edge", 0.3, 0.13, 1, ring=0.3)
    assert cell.port_names == ["D", "G", "S", "B"]


@pytest.mark.parametrize("primitive", KINDS)
@pytest.mark.parametrize("args, kwargs, words", [
    ((0.29, 0.13, 1), {}, "under 0.3 um"),
    ((0.58, 0.13, 2), {}, "under 0.3 um"),
    ((0.3, 0.125, 1), {}, "minL"),
    ((0.3, 0.13, 0), {}, "nf = 0 is under 1"),
    ((10.01, 0.13, 1), {}, "maxW"),
    ((0.3, 10.005, 1), {}, "maxL"),
    ((0.3025, 0.13, 1), {}, "w = 0.3025 um is off"),
    ((0.3, 0.1325, 1), {}, "l = 0.1325 um is off"),
    ((0.615, 0.13, 1), {}, "no multiple of 10 nm"),
    ((0.3, 0.13, 1), {"ring": 0.295}, "ring = 0.295 um is under 0.3 um"),
    ((0.3, 0.13, 1), {"ring": 0.5025}, "ring = 0.5025 um is off"),
    (("2", 0.13, 1), {}, "w must be a number"),
    ((0.3, None, 1), {}, "l must be a number"),
    ((0.6, 0.13, 2.0), {}, "nf must be an integer"),
    ((0.3, 0.13, True), {}, "nf must be an integer"),
    ((True, 0.13, 1), {}, "w must be a number"),
    ((-0.3, 0.13, 1), {}, "above zero"),
    ((0.3, 0.13, 1), {"fingers": 2}, "unknown parameter fingers; [np]mos takes name, w, l, nf, ring, kit"),
    # a finger far under the least width is blamed on its width, not on the 10 nm multiple it also misses
    ((0.1, 0.13, 4), {}, "w/nf = 0.025 um is under 0.3 um"),
    ((0.3, 0.13, 1), {"kit": ["ihp-sg13g2"]}, "unknown kit"),
])
def test_bad_parameters(primitive, args, kwargs, words):
    with pytest.raises((ValueError, kits.KitError), match=words):
        primitive("bad", *args, **kwargs)


@pytest.mark.parametrize("primitive", KINDS)
def test_largest_allowed_values_build(primitive):
    cell = primitive("edge", 10.0, 0.13, 1)
    assert cell.devices[0].params["w"] == "10u"


def test_finger_count_limit():
    with pytest.raises(ValueError, match="nf = 101 is over 100"):
        nmos("bad", 30.3, 0.13, 101)


@pytest.mark.parametrize("name", ["1cell", "a-b", "", None, "a b"])
def test_bad_names(name):
    with pytest.raises(ValueError, match="no cell name"):
        nmos(name, 0.3, 0.13, 1)


def test_every_coordinate_on_grid():
    cell = nmos("grid", 4.0, 0.13, 8)
    for (layer, purpose), boxes in cell.canvas.boxes.items():
        for box in boxes:
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), (layer, box)


# NON-FINITE AND HUGE LENGTHS
@pytest.mark.parametrize("label, args, kwargs", [
    ("w", (float("inf"), 0.13, 1), {}),
    ("w", (float("nan"), 0.13, 1), {}),
    ("l", (0.3, float("inf"), 1), {}),
    ("l", (0.3, float("-inf"), 1), {}),
    ("ring", (0.3, 0.13, 1), {"ring": float("inf")}),
    ("ring", (0.3, 0.13, 1), {"ring": float("nan")}),
])
def test_non_finite_lengths_fail_at_the_entry(label, args, kwargs):
    with pytest.raises(ValueError, match=f"^{label} = .* um is no finite number"):
        nmos("bad", *args, **kwargs)


@pytest.mark.parametrize("value, words", [
    (float("inf"), "no finite number"),
    (float("nan"), "no finite number"),
    (10 ** 400, "no finite number"),
    (1e300, "over 10 um"),
    (0, "above zero"),
    (-0.005, "above zero"),
    (10.005, "x = 10.005 um is over 10 um"),
])
def test_check_length_refuses(value, words):
    with pytest.raises(ValueError, match=words):
        check_length("x", value, 0.005, 10.0)


def test_check_length_takes_its_bound():
    assert check_length("x", 10.0, 0.005, 10.0) == 10.0
    assert check_length("x", 10, 0.005, 10.0, "nmos_maxL") == 10.0


def test_check_length_names_the_source():
    with pytest.raises(ValueError, match="l = 10.005 um is over nmos_maxL = 10 um"):
        check_length("l", 10.005, 0.005, 10.0, "nmos_maxL")


# UPPER BOUNDS OF THE DEVICE
def test_largest_total_width_builds():
    # nmos_maxNG x nmos_maxW, 100 fingers of 10 um
    assert nmos("edge", 1000.0, 0.13, 100).devices[0].params["w"] == "1000u"


def test_total_width_past_the_kit_fails():
    with pytest.raises(ValueError, match="w = 1000.01 um is over nmos_maxNG x nmos_maxW = 1000 um"):
        nmos("bad", 1000.01, 0.13, 100)


@pytest.mark.parametrize("primitive", KINDS)
def test_longest_gate_builds(primitive):
    assert primitive("edge", 0.3, 10.0, 1).devices[0].params["l"] == "10u"


@pytest.mark.parametrize("primitive", KINDS)
def test_widest_ring_builds(primitive):
    assert primitive("edge", 0.3, 0.13, 1, ring=RING_MOST).parameters["ring"] == RING_MOST


@pytest.mark.parametrize("primitive", KINDS)
def test_ring_past_its_bound_fails(primitive):
    with pytest.raises(ValueError, match="ring = 10.005 um is over 10 um"):
        primitive("bad", 0.3, 0.13, 1, ring=RING_MOST + 0.005)


def test_ring_bound_keeps_the_contact_array_under_30_rows():
    cell = nmos("edge", 0.3, 0.13, 1, ring=RING_MOST)
    ring = cell.ports[-1].box
    rows = {box.bottom for box in cell.canvas.boxes[("Cont", "drawing")] if ring.bottom <= box.bottom < ring.top}
    assert 1 < len(rows) < 30


# CELL SIZE
def test_die_side_is_the_kits():
    # the seal ring PCell draws dies up to 25000 x 32000 um
    assert die_side(kits.load()) == 25000.0


def test_die_side_missing_from_the_kit_fails(tmp_path):
    root = copy_kit(tmp_path)
    path = root / kits.RULE_FILE
    data = json.loads(path.read_text())
    del data["techParams"]["sealring_complete_maxL"]
    path.write_text(json.dumps(data))
    kits.load.cache_clear()
    try:
        with pytest.raises(kits.KitError, match="rule sealring_complete_maxL missing"):
            die_side(kits.load("ihp-sg13g2", str(tmp_path)))
    finally:
        kits.load.cache_clear()


def outline_cell(width, height):
    cell = Cell(kits.load(), "outline")
    cell.canvas.box("Metal1", Box(0, 0, width, height))
    return cell


@pytest.mark.parametrize("width, height", [(25_000_000, 1000), (1000, 25_000_000)])
def test_outline_at_the_die_side_passes(width, height):
    assert check_outline(outline_cell(width, height)).name == "outline"


@pytest.mark.parametrize("width, height, words", [
    (25_000_005, 1000, "25000.005 um in width, over the 25000 um side"),
    (1000, 25_000_005, "25000.005 um in height, over the 25000 um side"),
])
def test_outline_past_the_die_side_fails(width, height, words):
    with pytest.raises(ValueError, match=words):
        check_outline(outline_cell(width, height))
