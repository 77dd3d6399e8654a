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
