import pytest

from furb.primitives.mirror import _palindrome, _spread, mirror, placement
from furb.primitives.pair import pair


def centroid_of(sequences, device):
    points = [(column, row) for row, sequence in enumerate(sequences)
              for column, each in enumerate(sequence) if each == device]
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


@pytest.mark.parametrize("ratios, nf, rows", [
    ([1, 1], 4, 1), ([1, 4], 2, 1), ([1, 4], 4, 1), ([1, 2, 4], 2, 1), ([1, 2, 4], 4, 2),
    ([1, 3], 4, 2), ([2, 3, 5], 4, 1), ([1, 1, 1, 1], 4, 2), ([3, 2], 2, 1), ([1, 8], 4, 2),
])
def test_placement_centres_every_device(ratios, nf, rows):
    slot, sequences = placement(ratios, nf, rows)
    assert slot * (2 if nf % 4 == 0 else 1) == nf
    columns = len(sequences[0])
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    for device, ratio in enumerate(ratios):
        units = sum(sequence.count(device) for sequence in sequences)
        assert units == ratio * (2 if nf % 4 == 0 else 1)
        assert centroid_of(sequences, device) == pytest.approx(centre)
    assert all(len(sequence) == columns for sequence in sequences)


@pytest.mark.parametrize("ratios, nf, rows, words", [
    ([1, 1], 2, 1, "D0, D1 with an odd number of slots"),
    ([1, 1, 2], 2, 1, "no order in one row"),
    ([1, 2, 4], 2, 2, "two rows need an even number"),
    ([1, 1], 3, 1, "nf = 3 is odd"),
])
def test_placement_refuses_what_cannot_be_centred(ratios, nf, rows, words):
    with pytest.raises(ValueError, match=words):
        placement(ratios, nf, rows)


def test_spread_interleaves():
    assert _spread([1, 1]) == [0, 1]
    assert _spread([1, 3]).count(1) == 3
    assert _palindrome([1, 4]) == [1, 1, 0, 1, 1]


@pytest.mark.parametrize("kwargs, words", [
    ({"ratios": [1]}, "2 to 8 devices"),
    ({"ratios": [1] * 9}, "2 to 8 devices"),
    ({"ratios": "14"}, "list of unit counts"),
    ({"ratios": [1, 0]}, "ratio = 0 is under 1"),
    ({"ratios": [1, 2.0]}, "ratio must be an integer"),
    ({"ratios": [32, 33]}, "over 64"),
    ({"ratios": [1, 1], "rows": 3}, "rows = 3 is over 2"),
    ({"ratios": [1, 1], "rows": 0}, "rows = 0 is under 1"),
    ({"ratios": [1, 1], "kind": "npn"}, "is none of nmos, pmos"),
    ({"ratios": [1, 1], "kind": ["nmos"]}, r"kind = \['nmos'\] is none of nmos, pmos"),
    ({"ratios": [1, 1], "w": 1.0}, "under 0.3 um"),
    ({"ratios": [1, 1], "l": 0.125}, "minL"),
    ({"ratios": [1, 1], "unit": 2}, "unknown parameter unit"),
])
def test_mirror_bad_parameters(kwargs, words):
    parameters = {"w": 4.0, "l": 4.0, "nf": 4, "ring": 0.5}
    parameters.update(kwargs)
    with pytest.raises(ValueError, match=words):
        mirror("bad", **parameters)


def test_mirror_ports_follow_the_ratios():
    cell = mirror("ports", 4.0, 4.0, 2, [1, 2, 4])
    assert cell.port_names == ["D0", "D1", "D2", "G", "S", "B"]


@pytest.mark.parametrize("nf, words", [(3, "nf = 3 is odd"), (0, "nf = 0 is under 1")])
def test_pair_bad_finger_counts(nf, words):
    with pytest.raises(ValueError, match=words):
        pair("bad", 3.0 if nf else 1.0, 1.0, nf)


def test_pair_ports():
    assert pair("ports", 4.0, 1.0, 2).port_names == ["DA", "DB", "GA", "GB", "S", "B"]


# UPPER BOUNDS
def test_mirror_of_the_most_units_builds():
    cell = mirror("edge", 0.6, 0.13, 2, [32, 32])
    assert [device.params["ng"] for device in cell.devices[:2]] == [64, 64]


def test_mirror_of_the_most_devices_builds():
    assert len(mirror("edge", 1.2, 0.13, 4, [1] * 8).port_names) == 8 + 3


@pytest.mark.parametrize("kwargs, words", [
    ({"ring": 10.005}, "ring = 10.005 um is over 10 um"),
    ({"ring": float("inf")}, "ring = inf um is no finite number"),
    ({"w": float("nan")}, "w = nan um is no finite number"),
    ({"l": 10.005}, "l = 10.005 um is over nmos_maxL = 10 um"),
])
def test_mirror_and_pair_bounds(kwargs, words):
    parameters = {"w": 4.0, "l": 4.0, "nf": 4, "ring": 0.5, **kwargs}
    with pytest.raises(ValueError, match=words):
        mirror("bad", ratios=[1, 1], **parameters)
    with pytest.raises(ValueError, match=words):
        pair("bad", **parameters)


def test_pair_at_its_bounds_builds():
    assert pair("edge", 0.6, 10.0, 2, ring=10.0).parameters["ring"] == 10.0
