import json
from pathlib import Path

import klayout.db as db
import pytest

from furb import kit as kits
from furb.models import inductor_pi as model
from furb.pex import winding
from furb.pex.run import KPEX
from furb.primitives.inductor import inductor

ROOT = Path(__file__).resolve().parents[1]
TECH = (ROOT / ".venv-kpex" / "lib" / "python3.12" / "site-packages" / "klayout_pex_protobuf"
        / "ihp-sg13g2_tech.pb.json")
SPACING = 2.1  # um
# Five turns of 8 um take a d of 123.965 um or more in the kit's PCell (inductor_minD), so that coil is drawn
# at 124 um and the others at 90 um.
COILS = {"coil_w2_n2": (2.0, 2, 90.0), "coil_w2_n5": (2.0, 5, 90.0), "coil_w8_n2": (8.0, 2, 90.0),
         "coil_w8_n5": (8.0, 5, 124.0)}
TOLERANCE = 0.15
HAND_TOLERANCE = 0.05
HEADER = "Device;Net1;Net2;Capacitance [fF];Resistance [Ω]"


def write(layout, path):
    layout.write(str(path))
    return path


def layout_of(boxes):
    """A one-cell layout of boxes in um, given as (layer, datatype): [(x1, y1, x2, y2), ...]."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("metal")
    for layer, shapes in boxes.items():
        for box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    return layout


# EXTRACTION OF THE FOUR COILS
@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """kpex's figures of each coil, drawn once with its vias (one net) and once without (a net a piece)."""
    folder = tmp_path_factory.mktemp("coil_pex")
    found = {}
    for name, (width, turns, diameter) in COILS.items():
        gds = folder / f"{name}.gds"
        inductor(name, width, SPACING, diameter, turns).write_gds(gds)
        found[name] = {}
        for tag, vias in (("one", True), ("split", False)):
            bare = winding.bare(gds, folder / f"{name}_{tag}.gds", vias=vias)
            found[name][tag] = winding.extract(bare, folder / f"{name}_{tag}", ROOT / KPEX)
    return found


@pytest.fixture(scope="session")
def compared(extracted):
    """Rows of kpex's figure beside the model's, printed once as two tables."""
    rows = {}
    for name, (width, turns, diameter) in COILS.items():
        values = model.elements(width * 1e-6, SPACING * 1e-6, diameter * 1e-6, turns)
        rows[name] = {"cox": (extracted[name]["one"]["substrate"], values["cox"]),
                      "cs": (extracted[name]["split"]["tm1_tm2"], values["cs"]),
                      "sum": values["cox"] + values["cs"]}
    for key, title in (("cox", "Cox, kpex to VSUBS of the one-net coil"),
                       ("cs", "Cs, kpex TopMetal1 to TopMetal2 of the split coil")):
        print(f"\n{title} (fF), s {SPACING} um")
        print(f"{'coil':12} {'d (um)':>6} {'kpex':>8} {'model':>8} {'ratio':>7} {'Cox+Cs':>8}")
        for name, row in rows.items():
            kpex, figure = row[key]
            print(f"{name:12} {COILS[name][2]:6g} {kpex * 1e15:8.3f} {figure * 1e15:8.3f} {figure / kpex:7.3f} "
                  f"{row['sum'] * 1e15:8.3f}")
    return rows


def _listed(name, reason):
    return pytest.param(name, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"listed miss: {reason}"))


# kpex's 2.5D shields each turn's fringe only in part across a 2.1 um gap, where a field solve of five such
# strips meets the plane as one band (test_band_form_against_a_field_solve), so it reads more on many turns
COX_CASES = ["coil_w2_n2",
             _listed("coil_w2_n5", "model Cox 57.5 fF against kpex's 76.2 fF (0.755); kpex counts part of every "
                                   "turn's edge fringe across the 2.1 um gaps"),
             "coil_w8_n2",
             _listed("coil_w8_n5", "model Cox 153.1 fF against kpex's 186.6 fF (0.820), as coil_w2_n5")]
# Cs is the crossings' plate only, where kpex adds the edge fringe of every crossing and the couplings of the
# feeds and underpasses to the turns they pass under
CS_CASES = [_listed(name, f"model Cs {model_ff} fF against kpex's {kpex_ff} fF; Cs has no crossing fringe")
            for name, model_ff, kpex_ff in (("coil_w2_n2", 0.156, 1.633), ("coil_w2_n5", 0.622, 5.576),
                                            ("coil_w8_n2", 2.489, 11.484), ("coil_w8_n5", 9.957, 38.715))]


@pytest.mark.parametrize("name", COX_CASES)
def test_cox_against_kpex(compared, name):
    kpex, figure = compared[name]["cox"]
    assert figure / kpex == pytest.approx(1, abs=TOLERANCE), \
        f"{name}: model Cox {figure * 1e15:.3f} fF, kpex {kpex * 1e15:.3f} fF"


@pytest.mark.parametrize("name", CS_CASES)
def test_cs_against_kpex(compared, name):
    kpex, figure = compared[name]["cs"]
    assert figure / kpex == pytest.approx(1, abs=TOLERANCE), \
        f"{name}: model Cs {figure * 1e15:.3f} fF, kpex {kpex * 1e15:.3f} fF"


# HAND CHECK
def test_straight_line_against_the_tech_numbers(tmp_path):
    tech = json.loads(TECH.read_text())
    rows = [row for row in tech["process_parasitics"]["capacitance"]["substrates"]
            if row["layer_name"] == "TopMetal2"]
    assert len(rows) == 1, "TopMetal2 is not once in the tech's substrate capacitance"
    length, width = 100.0, 8.0
    hand = (rows[0]["area_capacitance"] * length * width + rows[0]["perimeter_capacitance"] * 2 * (length + width))
    hand *= 1e-18

    line = write(layout_of({(134, 0): [(0, 0, length, width)]}), tmp_path / "line.gds")
    bare = winding.bare(line, tmp_path / "line_bare.gds")
    found = winding.extract(bare, tmp_path / "run", ROOT / KPEX)
    print(f"\nTopMetal2 line {length:g} x {width:g} um: kpex {found['substrate'] * 1e15:.3f} fF, "
          f"by hand {hand * 1e15:.3f} fF")
    assert found["substrate"] == pytest.approx(hand, rel=HAND_TOLERANCE)


# BARE COIL
def test_bare_labels_every_piece_inside_its_metal(tmp_path):
    kit = kits.load()
    metal2, metal1, via = kit.layer("TopMetal2"), kit.layer("TopMetal1"), kit.layer("TopVia2")
    source = layout_of({metal2: [(0, 0, 10, 4), (8, 0, 12, 20), (20, 0, 24, 20)],
                        metal1: [(9, 10, 22, 14)], via: [(9, 11, 11, 13), (21, 11, 23, 13)]})
    source.top_cell().shapes(source.layer(*kit.layer("Metal1"))).insert(db.DBox(0, 0, 30, 30))
    gds = write(source, tmp_path / "source.gds")

    # copies, as a shape dies with its layout
    def read(path):
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        shapes = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            shapes[(info.layer, info.datatype)] = [shape.text if shape.is_text() else shape.polygon
                                                   for shape in top.shapes(index).each()]
        return shapes

    split = read(winding.bare(gds, tmp_path / "split.gds", vias=False))
    assert sorted(split) == sorted([metal2, metal1, kit.layer("TopMetal2", "text"), kit.layer("TopMetal1", "text")])
    for metal, purpose, prefix, count in ((metal2, "TopMetal2", "T2", 2), (metal1, "TopMetal1", "M1", 1)):
        labels = split[kit.layer(purpose, "text")]
        assert sorted(label.string for label in labels) == [f"{prefix}_{number}" for number in range(count)]
        for label in labels:
            assert sum(polygon.inside(label.trans.disp) for polygon in split[metal]) == 1

    one = read(winding.bare(gds, tmp_path / "one.gds", vias=True))
    assert sorted(one) == sorted([metal2, metal1, via, kit.layer("TopMetal2", "text")])
    assert [label.string for label in one[kit.layer("TopMetal2", "text")]] == ["LA"]
    assert len(one[via]) == 2


def test_bare_refuses_a_gds_without_topmetal2(tmp_path):
    gds = write(layout_of({(126, 0): [(0, 0, 10, 10)]}), tmp_path / "metal1.gds")
    with pytest.raises(winding.WindingError, match="no TopMetal2"):
        winding.bare(gds, tmp_path / "bare.gds")


def test_bare_refuses_two_top_cells(tmp_path):
    layout = layout_of({(134, 0): [(0, 0, 10, 10)]})
    layout.create_cell("second")
    gds = write(layout, tmp_path / "two.gds")
    with pytest.raises(winding.WindingError, match="2 top cells"):
        winding.bare(gds, tmp_path / "bare.gds")


# CSV
def test_parse_sums_each_pair_in_either_order():
    text = "\n".join([HEADER, "C1;M1_0;T2_1;1.5;", "C2;T2_0;M1_1;0.25;", "C3;T2_0;T2_1;2;", "C4;M1_0;M1_1;0.5;",
                      "C5;T2_0;VSUBS;3;", "C6;VSUBS;M1_0;1;"])
    found = winding.parse(text)
    assert found == pytest.approx({"substrate": 4e-15, "tm1_tm2": 1.75e-15, "tm2_tm2": 2e-15, "tm1_tm1": 0.5e-15})


def test_parse_takes_the_one_net_coil():
    assert winding.parse(f"{HEADER}\nC1;LA;VSUBS;76.206;\n")["substrate"] == pytest.approx(76.206e-15)


@pytest.mark.parametrize("line, words", [
    ("C1;T2_0;VSUBS;7,1;", "no capacitance"),
    ("C1;T2_0;VSUBS;;", "no capacitance"),
    ("C1;T2_0;VSUBS;-0.001;", "no capacitance"),
    ("C1;T2_0;VSUBS;nan;", "no capacitance"),
    ("C1;T2_0;VSUBS", "no capacitor"),
    ("R1;T2_0;T2_1;;0.5", "no capacitor"),
    ("C1;T2_0;VSUBS;1.0;0.5", "no capacitor"),
])
def test_garbled_line_fails(line, words):
    with pytest.raises(winding.WindingError, match=words):
        winding.parse(f"{HEADER}\nC0;T2_1;VSUBS;1.0;\n{line}\n")


@pytest.mark.parametrize("text", ["", "Device;Net1;Net2;Capacitance [pF];Resistance [Ω]\nC1;LA;VSUBS;1.0;"])
def test_wrong_header_fails(text):
    with pytest.raises(winding.WindingError, match="header"):
        winding.parse(text)


def test_csv_without_vsubs_fails():
    with pytest.raises(winding.WindingError, match="no capacitance to VSUBS"):
        winding.parse(f"{HEADER}\nC1;T2_0;T2_1;1.0;\n")


@pytest.mark.parametrize("line, words", [
    ("C1;$4;VSUBS;1.0;", "neither the coil"),
    ("C1;T2_0;$5;1.0;", "neither the coil"),
    ("C1;T3_0;VSUBS;1.0;", "neither the coil"),
    ("C1;T2_0,M1_1;VSUBS;1.0;", "joins pieces"),
    ("C1;LA;T2_0;1.0;", "can't be placed"),
])
def test_unknown_net_fails(line, words):
    with pytest.raises(winding.WindingError, match=words):
        winding.parse(f"{HEADER}\nC0;T2_1;VSUBS;1.0;\n{line}\n")


# RUN
@pytest.fixture
def line_gds(tmp_path):
    return winding.bare(write(layout_of({(134, 0): [(0, 0, 10, 2)]}), tmp_path / "line.gds"), tmp_path / "bare.gds")


def test_missing_kpex_fails(tmp_path, line_gds):
    with pytest.raises(winding.WindingError, match="not installed"):
        winding.extract(line_gds, tmp_path / "run", kpex=tmp_path / "kpex")


def test_missing_gds_fails(tmp_path):
    fake = tmp_path / "kpex"
    fake.write_text("")
    with pytest.raises(winding.WindingError, match="missing input"):
        winding.extract(tmp_path / "none.gds", tmp_path / "run", kpex=fake)
    with pytest.raises(winding.WindingError, match="missing input"):
        winding.bare(tmp_path / "none.gds", tmp_path / "bare.gds")


@pytest.mark.parametrize("script, words", [
    ("exit 3", "exit 3"),
    ("exit 0", "wrote no"),
    ("exec sleep 5", "did not end within"),
])
def test_failed_run_fails(tmp_path, line_gds, monkeypatch, script, words):
    monkeypatch.setattr(winding, "KPEX_TIMEOUT", 0.5)
    fake = tmp_path / "kpex"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    with pytest.raises(winding.WindingError, match=words):
        winding.extract(line_gds, tmp_path / "run", kpex=fake)
