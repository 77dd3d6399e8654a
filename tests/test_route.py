import klayout.db as db
import pytest

from furb.block import Block
from furb.draw import Box
from furb.primitives.fingers import load_kit
from furb.primitives.mos import nmos
from furb.route import (Grid, Pass, Router, Rules, Shapes, Stack, access, candidates, fits, route_block,
                        wire_boxes)


@pytest.fixture(scope="module")
def rules():
    return Rules(load_kit("ihp-sg13g2"))


def _grid(rules, size=20000, pitch=1000, widths=None):
    return Grid(rules, Box(0, 0, size, size), pitch, [("Metal3", "h"), ("Metal4", "v")], widths or {}, 380)


# RULES FROM THE KIT
def test_pads_meet_the_kits_width_and_area(rules):
    # one Via2 on Metal3: 0.19 + 2 x 0.05 = 0.29 um, raised to 0.38 um by the least area 0.144 um2
    assert rules.pad("Metal3", [(1, "above"), (2, "below")], 1) == 190
    # 2 x 2 TopVia1 (0.42 um, space 0.42 um) in TopMetal1 with 0.42 um enclosure: 2.1 um
    assert rules.pad("TopMetal1", [(4, "above")], 2) == 1050
    assert rules.space["TopMetal2"] == 2000 and rules.width["TopMetal1"] == 1640


def test_stack_has_a_via_between_each_pair_of_metals(rules):
    stack = Stack(rules, (0, 0), "Metal1", "Metal4", 1, skip=("Metal1",))
    layers = [layer for layer, _ in stack.shapes]
    assert sorted(set(layers)) == ["Metal2", "Metal3", "Metal4", "Via1", "Via2", "Via3"]
    assert "Metal1" not in layers


# A VIA ON A PORT
def test_via_fits_a_strap_exactly_as_tall_as_via_and_end_enclosures(rules):
    # Via1 0.19 um with 0.05 um end enclosure on one axis and 0.01 um on the other
    strap = Box(0, 0, 1000, 290)
    assert fits(rules, strap, 0, "below", 1, (500, 145))


def test_via_does_not_fit_a_strap_5nm_too_short(rules):
    strap = Box(0, 0, 1000, 205)
    assert not fits(rules, strap, 0, "below", 1, (500, 100))


def test_via_fits_a_narrow_strap_with_its_side_enclosure(rules):
    # 0.21 um tall: the end enclosure runs along the strap, the side one across it
    assert fits(rules, Box(0, 0, 1000, 210), 0, "below", 1, (500, 105))


def test_no_candidates_in_a_box_smaller_than_the_margin():
    assert candidates(Box(0, 0, 100, 100), 60) == []


def test_candidates_start_at_the_centre_and_reach_both_ends():
    points = candidates(Box(0, 0, 2000, 300), 100)
    assert points[0] == (1000, 150)
    assert (100, 150) in points and (1900, 150) in points


# CLEARANCE
def _shapes(rules, boxes=(), ports=()):
    base = {"Metal3": db.Region()}
    for box in boxes:
        base["Metal3"].insert(box.to_db())
    return Shapes(rules, base, {"Metal3": list(ports)})


def test_shape_at_the_spacing_from_another_nets_is_clear(rules):
    shapes = _shapes(rules)
    shapes.add("A", [("Metal3", Box(0, 0, 380, 380))])
    assert shapes.clear("B", [("Metal3", Box(380 + 240, 0, 1000, 380))])


def test_shape_5nm_inside_the_spacing_is_not_clear(rules):
    shapes = _shapes(rules)
    shapes.add("A", [("Metal3", Box(0, 0, 380, 380))])
    assert not shapes.clear("B", [("Metal3", Box(380 + 235, 0, 1000, 380))])


def test_a_nets_own_metal_is_clear_but_its_own_via_is_not(rules):
    shapes = _shapes(rules)
    shapes.add("A", [("Metal3", Box(0, 0, 380, 380)), ("Via3", Box(0, 0, 190, 190))])
    assert shapes.clear("A", [("Metal3", Box(400, 0, 800, 380))])
    assert not shapes.clear("A", [("Via3", Box(300, 0, 490, 190))])


def test_a_cell_shape_of_unknown_net_is_not_clear_but_a_port_of_the_net_is(rules):
    cell = Box(0, 0, 1000, 380)
    shapes = _shapes(rules, [cell], [("A", cell)])
    # the port's own net may touch it or keep the spacing, but not stand a notch away
    assert shapes.clear("A", [("Metal3", Box(1000, 0, 1500, 380))])
    assert shapes.clear("A", [("Metal3", Box(1240, 0, 1600, 380))])
    assert not shapes.clear("A", [("Metal3", Box(1100, 0, 1500, 380))])
    assert not shapes.clear("B", [("Metal3", Box(1235, 0, 1600, 380))])


def test_a_keepout_refuses_a_via_but_not_a_top_metal(rules):
    shapes = _shapes(rules)
    shapes.keepouts = [Box(0, 0, 1000, 1000)]
    assert not shapes.clear("A", [("Via4", Box(900, 900, 1090, 1090))])
    assert shapes.clear("A", [("TopMetal1", Box(900, 900, 3000, 3000))])
    assert shapes.clear("A", [("Via4", Box(1000, 1000, 1190, 1190))])


# THE GRID
def test_mark_leaves_a_node_at_the_clearance_free(rules):
    grid = _grid(rules)
    # Metal3 wide spacing 0.24 um plus half the widest wire 0.19 um: 430 nm
    grid.mark("Metal3", Box(5000 + 430, 5000, 6000, 6000), "A")
    assert grid.owner[0, 5, 5] == Grid.FREE
    grid.mark("Metal3", Box(7000 + 425, 7000, 8000, 8000), "A")
    assert grid.owner[0, 7, 7] == grid.net_id("A")


def test_mark_of_two_nets_blocks_the_node_for_both(rules):
    grid = _grid(rules)
    grid.mark("Metal3", Box(5000, 5000, 5100, 5100), "A")
    grid.mark("Metal3", Box(5000, 5000, 5100, 5100), "B")
    assert grid.owner[0, 5, 5] == Grid.BLOCKED


def test_search_goes_round_a_wall(rules):
    grid = _grid(rules)
    for layer in ("Metal3", "Metal4"):
        grid.mark(layer, Box(10000, 0, 10000, 15000), None)
    path = grid.search("A", {(0, 5, 5)}, [(0, 15, 5)], 100000)
    assert path is not None and path[-1] == (0, 15, 5)
    assert max(j for _, _, j in path) >= 16


def test_search_through_a_closed_wall_finds_nothing(rules):
    grid = _grid(rules)
    for layer in ("Metal3", "Metal4"):
        grid.mark(layer, Box(10000, 0, 10000, 20000), None)
    assert grid.search("A", {(0, 5, 5)}, [(0, 15, 5)], 100000) is None


def test_router_lists_what_it_cannot_join(rules):
    grid = _grid(rules)
    for layer in ("Metal3", "Metal4"):
        grid.mark(layer, Box(10000, 0, 10000, 20000), None)
    block = Block("blk", ["A"])
    block.nets["A"] = []
    router = Router(rules, grid, block, _shapes(rules))
    router.route_net("A", [("left", (0, 5, 5)), ("right", (0, 15, 5))])
    assert router.unrouted == ["A: right"]


def test_wire_boxes_fill_the_corner():
    boxes = wire_boxes([(0, 0), (1000, 0), (1000, 1000)], 200)
    assert [(b.left, b.bottom, b.right, b.top) for b in boxes] == [(-100, -100, 1100, 100), (900, -100, 1100, 1100)]


# ACCESS AND A WHOLE PASS
def test_access_refuses_a_port_too_small_for_any_via(rules):
    grid = _grid(rules)
    assert access(rules, _shapes(rules), grid, "A", "Metal1", Box(5000, 5000, 5150, 5150), "Metal3", (1,)) is None


def test_access_reaches_a_free_node_from_a_metal2_port(rules):
    grid = _grid(rules)
    records, node, drawn = access(rules, _shapes(rules), grid, "A", "Metal2", Box(5000, 5000, 6000, 6000),
                                  "Metal3", (1,))
    assert records[0][0] == "via" and records[-1][0] == "route"
    assert node[0] == 0 and grid.node(node[1], node[2]) in ((5000, 5000), (6000, 6000), (5000, 6000), (6000, 5000))


def test_two_transistors_are_wired_and_the_miss_of_a_walled_net_is_listed(tmp_path):
    kit = load_kit("ihp-sg13g2")
    block = Block("pair2", ["D", "G", "S", "B"])
    cell = nmos("pair2_m", 2.0, 0.13, 2)
    block.place("MA", cell, at=(0.0, 0.0))
    block.place("MB", cell, at=(12.0, 0.0))
    for net in ("D", "G", "S", "B"):
        block.connect(net, f"MA.{net}", f"MB.{net}")
    passes = [Pass(["D", "G", "S", "B"], [("Metal3", "h"), ("Metal4", "v")], 1000, 380)]
    assert route_block(block, kit, passes) == []
    # a keep-out between the two cells leaves no way round for any net
    block.routes, block.vias = [], []
    wall = Box(6500, -100000, 8500, 100000)
    missing = route_block(block, kit, passes, keepouts=[wall])
    assert sorted(missing) == ["B: MB.B", "D: MB.D", "G: MB.G", "S: MB.S"]


# DRAWING THE BLOCK
def _two_wires(net_b):
    block = Block("notch", ["A", "B"])
    block.nets["A"], block.nets["B"] = [], []
    block.route("A", "Metal3", [(0, 0), (10, 0)], 0.38)
    # 0.1 um above the first wire, under Metal3's 0.21 um spacing
    block.route(net_b, "Metal3", [(0, 0.58), (10, 0.58)], 0.38)
    return block


def _metal3(block):
    canvas = block.layout(load_kit("ihp-sg13g2"))
    return db.Region(canvas.top.shapes(canvas.index("Metal3"))).merged()


def test_a_gap_under_the_spacing_within_one_net_is_filled():
    assert _metal3(_two_wires("A")).count() == 1


def test_a_gap_between_two_nets_is_left_for_the_deck_to_see():
    assert _metal3(_two_wires("B")).count() == 2


def test_mx_places_a_port_mirrored_in_y():
    block = Block("mx", ["D"])
    cell = nmos("mx_m", 2.0, 0.13, 2)
    upright = block.place("MA", cell, at=(10.0, 20.0))
    mirrored = block.place("MB", cell, at=(10.0, 20.0), orientation="MX")
    _, a = upright.port("D")
    _, b = mirrored.port("D")
    assert (a.left, a.right) == (b.left, b.right)
    assert a.bottom - 20000 == -(b.top - 20000)


def test_an_edge_pin_asked_for_outside_stays_inside(rules):
    from furb.route import _edge
    grid = _grid(rules)
    node, box, metal = _edge(grid, "A", "bottom", -5000)
    assert node == (1, 1, 1) and metal == "Metal4" and box.left >= 0 and box.bottom == 0


def test_a_route_in_an_unknown_unit_fails():
    block = Block("unit", ["A"])
    block.nets["A"] = []
    with pytest.raises(ValueError, match="neither um nor nm"):
        block.route("A", "Metal3", [(0, 0), (1, 0)], 0.38, unit="mm")
