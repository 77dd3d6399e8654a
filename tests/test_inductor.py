import re

import klayout.db as db
import pytest

from blocks.uwb_lna.sizing import SIZES
from furb import grid
from furb.models import inductor_pi as model
from furb.pex import coil
from furb.pex import run as pex
from furb.primitives.inductor import MAX_TURNS, inductor

COILS = grid.of_primitive("inductor.inductor")

EXTRACTED = """* klayout-pex
.SUBCKT coil LA LB VSS
X$1 LA LB sub! inductor w=8e-06 s=2.1e-06 d=0.00015 nr_r=2
Cext_1 LA sub! 0.6f
.ENDS coil
"""


# PRIMITIVE
def test_ports_and_device():
    cell = inductor("coil", 8.0, 2.1, 150.0, 2)
    ports = {port.name: port.layer for port in cell.ports}
    # two turns feed through TopMetal1 underpasses; the tie ring is Metal1
    assert ports == {"LA": "TopMetal1", "LB": "TopMetal1", "VSS": "Metal1"}
    assert "XL1 LA LB VSS inductor2 w=8u s=2.1u d=150u nr_r=2" in cell.spice()


def test_one_turn_ports_on_topmetal2():
    cell = inductor("coil", 8.0, 2.1, 60.0, 1)
    assert {port.name: port.layer for port in cell.ports}["LA"] == "TopMetal2"


def test_inductor3_has_a_centre_tap():
    cell = inductor("coil", 4.0, 2.1, 100.0, 2, kind="inductor3")
    assert [port.name for port in cell.ports] == ["LA", "LB", "LC", "VSS"]


@pytest.mark.parametrize("change, words", [
    ({"w": 1.99}, "under the PCell's Wmin"),
    ({"s": 2.09}, "under the PCell's Smin"),
    ({"d": 45.52}, "inductor_minD"),
    ({"turns": 0}, "turns = 0 is under 1"),
    ({"turns": 5.0}, "turns must be an integer"),
    ({"w": "2u"}, "w must be a number"),
    ({"w": 2.001}, "off the"),
    ({"kind": "inductor4"}, "is none of inductor2, inductor3"),
    ({"kind": ["inductor2"]}, r"kind = \['inductor2'\] is none of inductor2, inductor3"),
    ({"ring": 1.0}, "unknown parameter ring"),
])
def test_bad_geometry_fails_before_the_pcell(change, words):
    parameters = {"w": 2.0, "s": 2.1, "d": 90.0, "turns": 5, **change}
    with pytest.raises(ValueError, match=words):
        inductor("coil", **parameters)


@pytest.mark.parametrize("change, words", [
    ({"d": 1000.0}, "d = 1000 um is over the pi model's largest = 999.995 um"),
    ({"w": 1000.0}, "w = 1000 um is over the pi model's largest = 999.995 um"),
    ({"s": 1000.0}, "s = 1000 um is over the pi model's largest = 999.995 um"),
    ({"turns": 17}, "turns = 17 is over 16"),
    ({"d": float("inf")}, "d = inf um is no finite number"),
    ({"w": float("nan")}, "w = nan um is no finite number"),
])
def test_past_the_bounds_fails_before_the_pcell(change, words):
    parameters = {"w": 2.0, "s": 2.1, "d": 90.0, "turns": 5, **change}
    with pytest.raises(ValueError, match=words):
        inductor("coil", **parameters)


def test_coil_at_the_bounds_builds_and_has_a_model():
    cell = inductor("coil", 2.0, 2.1, 999.995, MAX_TURNS)
    assert cell.parameters["d"] == 999.995 and cell.parameters["turns"] == 16
    assert model.elements(2e-6, 2.1e-6, 999.995e-6, 16)["lsheet"] > 0


def test_least_diameter_passes():
    # 45.53 um is the PCell's least inner diameter for w = 2, s = 2.1 and five turns
    assert inductor("coil", 2.0, 2.1, 45.53, 5).parameters["d"] == 45.53


def test_grid_spans_the_lna_coils():
    values = [model.elements(p["w"] * 1e-6, p["s"] * 1e-6, p["d"] * 1e-6, p["turns"])["lsheet"] for _, p in COILS]
    block = [model.elements(w * 1e-6, s * 1e-6, d * 1e-6, turns)["lsheet"]
             for w, s, d, turns in (SIZES[key] for key in ("ls", "lg", "l1", "ld", "lo"))]
    assert min(values) < 0.6e-9 and max(values) >= max(block)
    assert any(p["w"] > 5 for _, p in COILS)
    grid = {(p["w"], p["s"], p["d"], p["turns"]) for _, p in COILS}
    assert all(tuple(SIZES[key]) in grid for key in ("ls", "lg", "l1", "ld", "lo"))


# EXTRACTED NETLIST
def test_rewrite_names_the_substrate_and_the_model():
    text = pex.rewrite(EXTRACTED, "coil", ["LA", "LB", "VSS"], {"inductor2"})
    assert "X$1 LA LB VSS inductor2 w=8e-06" in text
    assert "sub!" not in text


def test_rewrite_keeps_a_model_the_schematic_names():
    text = pex.rewrite(EXTRACTED, "coil", ["LA", "LB", "VSS"], {"inductor"})
    assert "VSS inductor w=" in text


@pytest.mark.parametrize("ports", [["LB", "LA", "VSS"], ["LA", "LB"]])
def test_rewrite_refuses_other_ports(ports):
    with pytest.raises(pex.PexError, match="not the schematic's"):
        pex.rewrite(EXTRACTED, "coil", ports, {"inductor2"})


def test_rewrite_refuses_a_netlist_without_device():
    with pytest.raises(pex.PexError, match="holds no device"):
        pex.rewrite(EXTRACTED.replace("X$1", "*X$1"), "coil", ["LA", "LB", "VSS"], {"inductor2"})


def test_rewrite_refuses_another_cell():
    with pytest.raises(pex.PexError, match="no .subckt other"):
        pex.rewrite(EXTRACTED, "other", ["LA", "LB", "VSS"], {"inductor2"})


def test_missing_kpex_fails(tmp_path):
    with pytest.raises(pex.PexError, match="not installed"):
        pex.extract("coil", tmp_path / "coil.gds", tmp_path / "coil.spice", tmp_path, kpex=tmp_path / "kpex")


def test_missing_layout_fails(tmp_path):
    kpex = tmp_path / "kpex"
    kpex.write_text("")
    with pytest.raises(pex.PexError, match="missing input"):
        pex.extract("coil", tmp_path / "coil.gds", tmp_path / "coil.spice", tmp_path, kpex=kpex)


# LIBRARY
def test_committed_library_is_the_generated_one():
    assert model.LIBRARY.read_text() == model.library(), "models/inductors.lib is stale: make update-views"


# COIL CAPACITANCE FROM THE LAYOUT
@pytest.mark.parametrize("name, parameters", COILS, ids=[name for name, _ in COILS])
def test_drawn_capacitance_is_the_models(built, name, parameters):
    out, _ = built
    found = coil.measure(out / "gds" / f"{name}.gds", parameters["s"] * 1e-6)
    values = model.elements(parameters["w"] * 1e-6, parameters["s"] * 1e-6, parameters["d"] * 1e-6,
                            parameters["turns"])
    assert found["cox"] == pytest.approx(values["cox"], rel=0.03)
    assert found["cs"] == pytest.approx(values["cs"], rel=0.03)


def test_two_coils_in_one_layout_fail(tmp_path):
    cell = inductor("coil", 8.0, 2.1, 60.0, 1)
    canvas = cell.canvas
    canvas.top.shapes(canvas.index("IND")).insert(db.Box(-500000, -500000, -400000, -400000))
    cell.write_gds(tmp_path / "coil.gds")
    with pytest.raises(coil.CoilError, match="2 IND markers"):
        coil.measure(tmp_path / "coil.gds", 2.1e-6)


def test_capacitance_goes_beside_the_coil(tmp_path):
    cell = inductor("coil", 8.0, 2.1, 150.0, 2)
    cell.write_gds(tmp_path / "coil.gds")
    text = coil.add_capacitance(pex.rewrite(EXTRACTED, "coil", ["LA", "LB", "VSS"], {"inductor2"}),
                                tmp_path / "coil.gds")
    assert "nr_r=2 ox=0" in text
    # Cox 86.9 fF from the band and the feed pair, half at each end and -Cox/6 across
    half = re.search(r"^Ccoil_a LA VSS (4\.3\d+e-14)$", text, re.MULTILINE)
    assert half
    assert re.search(r"^Ccoil_s LA LB 2\.4\d+e-15$", text, re.MULTILINE)
    spread = re.search(r"^Ccoil_d LA LB (-\S+)$", text, re.MULTILINE)
    assert spread and float(spread.group(1)) == pytest.approx(-float(half.group(1)) / 3, rel=1e-5)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("X$1", "*X$1"), "holds 0 coils"),
    (lambda text: text.replace("nr_r=2", "nr_r=2 ox=1"), "already has ox"),
    (lambda text: text.replace(" s=2.1e-06", ""), "gives no s"),
    (lambda text: text.replace("s=2.1e-06", "s=wide"), "s is no number"),
])
def test_capacitance_refuses_a_netlist_without_one_plain_coil(tmp_path, change, words):
    cell = inductor("coil", 8.0, 2.1, 150.0, 2)
    cell.write_gds(tmp_path / "coil.gds")
    with pytest.raises(coil.CoilError, match=words):
        coil.add_capacitance(change(EXTRACTED), tmp_path / "coil.gds")


# SEVERAL COILS IN ONE LAYOUT (A BLOCK)
TWO_COILS = """* klayout-pex
.SUBCKT pair A B C VSS
X$1 A B VSS inductor w=8e-06 s=2.1e-06 d=0.00015 nr_r=2
X$2 B C VSS inductor w=5e-06 s=2.1e-06 d=6e-05 nr_r=2
.ENDS pair
"""


def _two_coils(path):
    """Two coils of the grid placed 400 um apart in one layout, as a block places them."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    for n, cell in enumerate((inductor("pair_big", 8.0, 2.1, 150.0, 2), inductor("pair_small", 5.0, 2.1, 60.0, 2))):
        child = layout.create_cell(cell.name)
        child.copy_tree(cell.canvas.top)
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(400000 * n, 0)))
        cell.write_gds(path.parent / f"{cell.name}.gds")
    layout.write(str(path))
    return path


def test_each_coil_of_a_block_takes_its_own_capacitance(tmp_path):
    gds = _two_coils(tmp_path / "pair.gds")
    text = coil.add_capacitance(TWO_COILS, gds)
    alone = {name: coil.measure(tmp_path / f"{name}.gds", 2.1e-6) for name in ("pair_big", "pair_small")}
    first = float(re.search(r"^Ccoil_a1 A VSS (\S+)$", text, re.MULTILINE).group(1))
    second = float(re.search(r"^Ccoil_a2 B VSS (\S+)$", text, re.MULTILINE).group(1))
    assert first == pytest.approx(alone["pair_big"]["cox"] / 2, rel=1e-5)
    assert second == pytest.approx(alone["pair_small"]["cox"] / 2, rel=1e-5)
    assert first > 2 * second


def test_coils_listed_in_the_other_order_take_the_same_values(tmp_path):
    gds = _two_coils(tmp_path / "pair.gds")
    lines = TWO_COILS.splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n"
    text = coil.add_capacitance(swapped, gds)
    straight = coil.add_capacitance(TWO_COILS, gds)
    big = re.search(r"^Ccoil_a\d A VSS (\S+)$", straight, re.MULTILINE).group(1)
    assert re.search(rf"^Ccoil_a2 A VSS {re.escape(big)}$", text, re.MULTILINE)


def test_a_coil_that_no_marker_holds_fails(tmp_path):
    gds = _two_coils(tmp_path / "pair.gds")
    with pytest.raises(coil.CoilError, match="no IND marker"):
        coil.add_capacitance(TWO_COILS.replace("d=6e-05", "d=8e-05"), gds)


def test_a_block_netlist_with_one_coil_too_few_fails(tmp_path):
    gds = _two_coils(tmp_path / "pair.gds")
    with pytest.raises(coil.CoilError, match="holds 1 coils where the layout holds 2"):
        coil.add_capacitance(TWO_COILS.replace("X$2", "*X$2"), gds)


def test_a_coil_end_on_the_ground_takes_no_capacitor(tmp_path):
    cell = inductor("coil", 8.0, 2.1, 150.0, 2)
    cell.write_gds(tmp_path / "coil.gds")
    text = coil.add_capacitance(EXTRACTED.replace("X$1 LA LB sub!", "X$1 LA sub! sub!"), tmp_path / "coil.gds")
    assert "Ccoil_b" not in text and re.search(r"^Ccoil_a LA sub! ", text, re.MULTILINE)


def test_an_unknown_extraction_mode_fails(tmp_path):
    with pytest.raises(pex.PexError, match="mode 'R' is none of RC, CC"):
        pex.extract("coil", tmp_path / "coil.gds", tmp_path / "coil.spice", tmp_path, mode="R")
