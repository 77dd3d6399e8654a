import pytest

from furb.primitives.mos import nmos, pmos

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
    ((0.3, 0.13, 1), {"fingers": 2}, "unknown parameter fingers"),
])
def test_bad_parameters(primitive, args, kwargs, words):
    with pytest.raises(ValueError, match=words):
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
