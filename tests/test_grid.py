from furb import grid


def test_names_are_unique_and_readable():
    names = grid.names()
    assert len(names) == len(set(names))
    assert grid.mos_name("nmos", 4.0, 0.13, 8, 0.5) == "nmos_w4u_l130n_nf8_r0u5"
    assert grid.mos_name("pmos", 0.3, 1.0, 1, 1.0) == "pmos_w0u3_l1u_nf1_r1u"


def test_mos_coverage():
    mos = [(primitive.split(".")[1], parameters) for _, primitive, parameters in grid.cells()
           if primitive.startswith("mos.")]
    for kind in ("nmos", "pmos"):
        cells = [parameters for each, parameters in mos if each == kind]
        assert len(cells) >= 6
        assert any(p["nf"] == 1 for p in cells)
        assert any(p["nf"] >= 16 for p in cells)
        assert any(p["l"] == 0.13 for p in cells)
        assert any(p["l"] >= 1 for p in cells)
        assert any(abs(p["w"] / p["nf"] - 0.3) < 1e-9 for p in cells)
        assert len({p["ring"] for p in cells}) >= 2


def test_unknown_cell():
    try:
        grid.find("nmos_nosuch")
    except KeyError as error:
        assert "not in the grid" in str(error)
    else:
        raise AssertionError("an unknown cell was found")
