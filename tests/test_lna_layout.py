import json

import klayout.db as db
import pytest

from blocks.uwb_lna import design
from furb import kit as kits
from rules import furb_rules

KIT = kits.load("ihp-sg13g2")


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    """The LNA drawn and routed once from the committed params.json (about 40 s)."""
    out = tmp_path_factory.mktemp("lna")
    block = design.build(design.load_params(design.PARAMS)["sizes"])
    status = design.write_layout(block, out)
    return block, out, status


def _region(path, name):
    shapes = db.Layout()
    shapes.read(str(path))
    top = shapes.top_cells()[0]
    index = shapes.find_layer(*KIT.layer(name))
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def test_every_net_is_joined_and_the_floorplan_holds(layout):
    block, out, status = layout
    report = (out / "gds" / "uwb_lna.report.txt").read_text()
    assert status == 0, report
    assert "open:" not in report and "floorplan:" not in report


def test_area_is_under_the_plans_target(layout):
    _, out, _ = layout
    bounds = db.Layout()
    bounds.read(str(out / "gds" / "uwb_lna.gds"))
    box = bounds.top_cells()[0].bbox()
    assert box.left == 0 and box.bottom == 0
    assert box.width() * box.height() / 1e12 < design.AREA_MOST


def test_spacing_of_lg_and_lo_by_hand(layout):
    # outer diameter of an octagon of the PCell: d + 2 n w + 2 (n - 1)(s + 10 nm), as the pi model counts it
    block, _, _ = layout
    sizes = design.load_params(design.PARAMS)["sizes"]
    outer = {}
    for key in ("lg", "lo"):
        w, s, d, turns = sizes[key]
        outer[key] = d + 2 * turns * w + 2 * (turns - 1) * (s + 0.01)
    gap = (block.instances["LO"].at[0] - block.instances["LG"].at[0]) - (outer["lg"] + outer["lo"]) / 2
    pairs = {(a, b): (spacing, diameter) for a, b, spacing, diameter in design.coil_spacing(block)}
    spacing, diameter = pairs[("LG", "LO")]
    assert spacing == pytest.approx(gap, abs=0.02)
    assert diameter == pytest.approx(max(outer.values()), abs=0.02)


def test_ls_and_lg_face_each_other_across_the_strip(layout):
    block, _, _ = layout
    assert block.instances["LS"].at[0] == block.instances["LG"].at[0]
    _, source = block.instances["M1"].port("S")
    assert _bounds_x(block, "LS")[0] < source.center[0] < _bounds_x(block, "LS")[1]


def _bounds_x(block, key):
    box = design._bounds(block.instances[key])
    return box.left, box.right


def test_every_pair_of_windings_is_a_diameter_apart(layout):
    block, _, _ = layout
    pairs = design.coil_spacing(block)
    assert len(pairs) == 15
    assert all(spacing >= diameter for _, _, spacing, diameter in pairs)


# THE FLOORPLAN CHECK
def test_spacing_just_under_the_diameter_is_a_miss():
    assert design.check_floorplan([("LS", "LG", 155.21, 155.22)], 0.4) == [
        "LS and LG are 155.21 um apart, under the larger outer diameter 155.22 um"]


def test_spacing_equal_to_the_diameter_passes():
    assert design.check_floorplan([("LS", "LG", 155.22, 155.22), ("LG", "LS", 200.0, 94.86)], 0.4) == []


def test_area_at_the_target_is_a_miss_and_just_under_passes():
    assert design.check_floorplan([], 0.7) == ["area 0.7000 mm2 is not under 0.7 mm2"]
    assert design.check_floorplan([], 0.6999) == []


# THE CORE, THE CAPS AND THE COILS
def test_guard_ring_rule_passes_on_the_block(layout):
    _, out, _ = layout
    core = json.loads((out / "gds" / "uwb_lna.core.json").read_text())
    assert core["ring"] == "uwb_lna_guard"
    assert set(core["devices"]) == {"uwb_lna_m1", "uwb_lna_m2", "uwb_lna_m3", "uwb_lna_m4", "uwb_lna_m6",
                                    "uwb_lna_core_switch"}
    markers, lines = furb_rules.check(out / "gds" / "uwb_lna.gds", out / "gds" / "uwb_lna.core.json")
    assert markers == [], lines


def test_no_mim_cap_under_a_coil(layout):
    block, _, _ = layout
    coils = design.keepouts(block)
    for key in ("CX", "C1", "C2", "C4", "CG1"):
        cap = design._bounds(block.instances[key])
        assert all(not (cap.left < c.right and c.left < cap.right and cap.bottom < c.top and c.bottom < cap.top)
                   for c in coils), key


def test_no_wire_under_a_coil_or_the_pad_but_at_the_pins(layout):
    # the top cell's own shapes (wires, vias, pads) inside a coil's IND area or the pad's square: only TopMetal1
    # and TopMetal2 stubs that end on a coil's pins, within the pins' 1 um overhang of the area's edge
    block, out, _ = layout
    shapes = db.Layout()
    shapes.read(str(out / "gds" / "uwb_lna.gds"))
    top = shapes.top_cells()[0]
    for key, area in zip((*design.TOP_ROW, *design.BOTTOM_ROW, "PAD"), design.keepouts(block), strict=True):
        inner = db.Region(db.Box(area.left, area.bottom, area.right, area.top).enlarged(0, -1000))
        for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2", "Via1", "Via2",
                     "Via3", "Via4", "TopVia1", "TopVia2"):
            index = shapes.find_layer(*KIT.layer(name))
            if index is None:
                continue
            own = db.Region(top.shapes(index))
            assert (own & inner).is_empty(), f"{name} of the top cell under {key}"


# THE LEF
def test_lef_names_every_port_and_covers_every_metal(layout):
    block, out, _ = layout
    text = (out / "lef" / "uwb_lna.lef").read_text()
    for port in design.PORTS:
        assert f"PIN {port}\n" in text
    rects = {}
    layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            box = db.Box(*(round(float(value) * 1000) for value in words[1:5]))
            rects.setdefault(layer, db.Region()).insert(box)
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        metal = _region(out / "gds" / "uwb_lna.gds", name)
        assert (metal - rects.get(name, db.Region())).is_empty(), name


def test_lef_of_an_empty_layout_fails():
    from furb.views.lef import lef
    layout = db.Layout()
    top = layout.create_cell("empty")
    with pytest.raises(ValueError, match="no shapes"):
        lef("empty", layout, top, KIT, [])


def test_rf_wire_resistance_by_hand():
    # 100 um of TopMetal1 2.2 um wide at the stack's 0.018 ohm/sq: 0.818 ohm
    from furb.block import Block
    block = Block("rf", ["RFIN"])
    block.nets["RFIN"] = []
    block.route("RFIN", "TopMetal1", [(0, 0), (60, 0), (60, 40)], 2.2)
    assert design.rf_wiring(block, KIT) == [("RFIN", "TopMetal1", 100.0, 2.2, pytest.approx(0.8182, abs=1e-3))]


def test_no_other_cell_stands_in_a_coils_area(layout):
    block, _, _ = layout
    areas = dict(zip((*design.TOP_ROW, *design.BOTTOM_ROW), design.keepouts(block)))
    for key, instance in block.instances.items():
        outline = design._bounds(instance)
        for coil, c in areas.items():
            if coil == key:
                continue
            assert not (outline.left < c.right and c.left < outline.right and outline.bottom < c.top
                        and c.bottom < outline.top), f"{key} in {coil}'s area"
