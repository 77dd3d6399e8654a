import pytest

from furb import grid
from furb.geometry import GeometryError, tie_ring
from furb.primitives.mos import nmos, pmos
from tests.cases.cut_ring import cut_left_side, drop_tie

MOS = [name for name, primitive, _ in grid.cells() if primitive.startswith("mos.")]


@pytest.mark.parametrize("name", MOS)
def test_grid_rings_are_closed(built, name):
    out, _ = built
    closed, message = tie_ring(out / "gds" / f"{name}.gds", name[:4])
    assert closed, message


@pytest.mark.parametrize("primitive, kind", [(nmos, "nmos"), (pmos, "pmos")])
@pytest.mark.parametrize("gap", [5, 1000])
def test_cut_ring_fails(tmp_path, primitive, kind, gap):
    cell = cut_left_side(primitive("cut", 2.0, 0.13, 4), gap)
    path = tmp_path / "cut.gds"
    cell.write_gds(path)
    closed, message = tie_ring(path, kind)
    assert not closed
    assert "does not close" in message


def test_missing_tie_fails(tmp_path):
    cell = drop_tie(nmos("bare", 2.0, 0.13, 4))
    path = tmp_path / "bare.gds"
    cell.write_gds(path)
    assert not tie_ring(path, "nmos")[0]


def test_wrong_kind_fails(built):
    out, _ = built
    closed, _ = tie_ring(out / "gds" / f"{MOS[0]}.gds", "pmos")
    assert not closed


def test_missing_gds_fails(tmp_path):
    with pytest.raises(GeometryError, match="no GDS"):
        tie_ring(tmp_path / "none.gds", "nmos")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07" + bytes(range(200)))
    with pytest.raises(GeometryError, match="unreadable"):
        tie_ring(path, "nmos")


# MIRRORS AND PAIRS
from furb.geometry import common_centroid, mirror_symmetric  # noqa: E402
from furb.primitives.mirror import mirror  # noqa: E402
from furb.primitives.pair import pair  # noqa: E402
from tests.cases.move_finger import drop_label, move_gate_finger  # noqa: E402

MIRRORS = grid.of_primitive("mirror.mirror")
PAIRS = grid.of_primitive("pair.pair")


def drains_of(parameters):
    return [f"D{index}" for index in range(len(parameters["ratios"]))]


@pytest.mark.parametrize("name, parameters", MIRRORS, ids=[name for name, _ in MIRRORS])
def test_mirror_is_common_centroid(built, name, parameters):
    out, _ = built
    holds, message = common_centroid(out / "gds" / f"{name}.gds", drains_of(parameters))
    assert holds, f"common-centroid proof failed for {name}: {message}"


@pytest.mark.parametrize("name, parameters", PAIRS, ids=[name for name, _ in PAIRS])
def test_pair_is_mirror_symmetric(built, name, parameters):
    out, _ = built
    holds, message = mirror_symmetric(out / "gds" / f"{name}.gds")
    assert holds, f"symmetry proof failed for {name}: {message}"


@pytest.mark.parametrize("name, parameters", MIRRORS, ids=[name for name, _ in MIRRORS])
def test_moved_mirror_finger_fails(tmp_path, name, parameters):
    cell = move_gate_finger(mirror(name, **parameters), 3, 500)
    cell.write_gds(tmp_path / "moved.gds")
    holds, _ = common_centroid(tmp_path / "moved.gds", drains_of(parameters))
    assert not holds


@pytest.mark.parametrize("name, parameters", PAIRS, ids=[name for name, _ in PAIRS])
def test_moved_pair_finger_fails(tmp_path, name, parameters):
    cell = move_gate_finger(pair(name, **parameters), 3, 500)
    cell.write_gds(tmp_path / "moved.gds")
    assert not mirror_symmetric(tmp_path / "moved.gds")[0]


@pytest.mark.parametrize("shift, holds", [(10, True), (15, False)])
def test_centroid_tolerance_edges(tmp_path, shift, holds):
    # finger 6 is one of D0's two fingers in the 1:4 row (dummy, D1, D1, D0, D1, D1, dummy); moving it by
    # 10 nm moves D0 off the array centre by 4 nm, and by 15 nm by 6 nm, either side of the 5 nm step
    name, parameters = MIRRORS[1]
    assert parameters["ratios"] == [1, 4] and parameters["nf"] == 2
    cell = move_gate_finger(mirror(name, **parameters), 6, shift)
    cell.write_gds(tmp_path / "nudged.gds")
    result, message = common_centroid(tmp_path / "nudged.gds", drains_of(parameters))
    assert result is holds, message


def test_unlabelled_drain_fails(tmp_path):
    name, parameters = MIRRORS[0]
    cell = drop_label(mirror(name, **parameters), "D1")
    cell.write_gds(tmp_path / "unlabelled.gds")
    with pytest.raises(GeometryError, match="no label D1"):
        common_centroid(tmp_path / "unlabelled.gds", drains_of(parameters))


def test_unlabelled_pair_drain_fails(tmp_path):
    name, parameters = PAIRS[0]
    cell = drop_label(pair(name, **parameters), "DB")
    cell.write_gds(tmp_path / "unlabelled.gds")
    with pytest.raises(GeometryError, match="no label DB"):
        mirror_symmetric(tmp_path / "unlabelled.gds")


def test_missing_mirror_gds_fails(tmp_path):
    with pytest.raises(GeometryError, match="no GDS"):
        common_centroid(tmp_path / "none.gds", ["D0", "D1"])
