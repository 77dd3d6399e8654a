import subprocess
import sys

import pytest

from furb import grid
from furb.geometry import GeometryError
from rules import furb_rules
from tests.cases.blocks import block

SCRIPT = furb_rules.__file__
# blk_m2 spans 14805 to 19535 nm and the ring's inner edge lies at 30000 nm
TOUCHING = 30000 - 19535


def _markers(folder, **changes):
    path = block(folder, **changes)
    return furb_rules.check(path, folder / "blk.core.json")[0]


def test_ring_present_passes(tmp_path):
    assert _markers(tmp_path) == []


def test_device_at_the_inner_edge_passes(tmp_path):
    assert _markers(tmp_path, shift=(TOUCHING, 0)) == []


def test_device_5nm_across_the_inner_edge_is_flagged(tmp_path):
    assert _markers(tmp_path, shift=(TOUCHING + 5, 0)) == ["core device blk_m2: not inside the core ring"]


def test_ring_with_one_side_cut_is_flagged(tmp_path):
    assert "core ring blk_core_ring: its p+ tie and Metal1 do not close" in _markers(tmp_path, ring="cut")


def test_ring_missing_is_flagged(tmp_path):
    assert _markers(tmp_path, ring="missing") == ["core ring blk_core_ring is placed 0 times, not once"]


def test_device_rings_only_are_flagged(tmp_path):
    assert _markers(tmp_path, core=False) == ["block places 2 MOS cells and names no core ring: device rings only"]


def test_device_without_its_own_ring_is_flagged(tmp_path):
    assert _markers(tmp_path, own_ring=False) == ["core device blk_m1: no closed ring of its own around its gates"]


def test_ring_without_vss_is_flagged(tmp_path):
    assert _markers(tmp_path, vss_label=False) == ["core ring blk_core_ring: no VSS label on its Metal1"]


def test_core_device_not_placed_is_flagged(tmp_path):
    path = block(tmp_path)
    (tmp_path / "blk.core.json").write_text('{"ring": "blk_core_ring", "devices": ["blk_m1", "blk_m3"]}')
    assert furb_rules.check(path, tmp_path / "blk.core.json")[0] == ["core device blk_m3: not placed in the block"]


def test_flat_block_with_a_core_description_is_undecided(tmp_path):
    assert _markers(tmp_path, devices="flat") == [
        "undecided: core ring blk_core_ring is described but no placed cell holds a MOS (8 gate areas flat in the "
        "top cell)"]


def test_block_without_mos_and_with_a_core_description_is_undecided(tmp_path):
    assert _markers(tmp_path, devices="none") == [
        "undecided: core ring blk_core_ring is described but no placed cell holds a MOS (0 gate areas flat in the "
        "top cell)"]


def test_one_flat_device_beside_a_placed_one_is_undecided(tmp_path):
    assert _markers(tmp_path, devices="m2 flat") == [
        "undecided: 4 gate areas lie in no placed MOS cell (flat in the top cell)"]


def test_flat_layout_without_a_core_description_is_not_a_block(tmp_path):
    path = block(tmp_path, devices="flat", core=False)
    assert furb_rules.check(path, tmp_path / "blk.core.json") == (
        [], ["guard ring: pass (not a block: no placed cell holds a MOS)"])


def test_missing_gds_fails(tmp_path):
    with pytest.raises(GeometryError, match="no GDS"):
        furb_rules.check(tmp_path / "none.gds")


def test_unreadable_gds_fails(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"not a layout")
    with pytest.raises(GeometryError, match="unreadable"):
        furb_rules.check(tmp_path / "bad.gds")


@pytest.mark.parametrize("text", ['{"ring": "blk_core_ring"}', "ring = blk_core_ring", '{"ring": 1, "devices": 3}'])
def test_unreadable_core_description_fails(tmp_path, text):
    path = block(tmp_path)
    (tmp_path / "blk.core.json").write_text(text)
    with pytest.raises(GeometryError, match="core description unreadable"):
        furb_rules.check(path, tmp_path / "blk.core.json")


def test_command_exits_on_a_marker_and_on_a_missing_file(tmp_path):
    path = block(tmp_path, ring="missing")
    run = subprocess.run([sys.executable, SCRIPT, str(path), "--out", str(tmp_path / "blk.txt")],
                         capture_output=True, text=True)
    assert run.returncode == 1 and "guard ring: core ring blk_core_ring is placed 0 times" in run.stdout
    run = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.gds"), "--out", str(tmp_path / "x.txt")],
                         capture_output=True, text=True)
    assert run.returncode == 2 and "no GDS" in run.stderr


def test_command_fails_on_an_undecided_core(tmp_path):
    path = block(tmp_path, devices="flat")
    run = subprocess.run([sys.executable, SCRIPT, str(path), "--out", str(tmp_path / "blk.txt")],
                         capture_output=True, text=True)
    assert run.returncode == 1 and "blk: guard ring: undecided: core ring blk_core_ring" in run.stdout


@pytest.mark.parametrize("name", grid.names())
def test_every_grid_cell_passes(built, name):
    out, _ = built
    markers, lines = furb_rules.check(out / "gds" / f"{name}.gds")
    assert markers == [] and lines == ["guard ring: pass (not a block: no placed cell holds a MOS)"]


# a ring placed away from the origin: its label moves with it (text_pos is a vector, which a transformation
# alone does not move)
def test_ring_away_from_the_origin_passes(tmp_path):
    assert _markers(tmp_path, origin=(137000, 231000)) == []


def test_ring_away_from_the_origin_without_vss_is_flagged(tmp_path):
    assert _markers(tmp_path, origin=(137000, 231000), vss_label=False) == [
        "core ring blk_core_ring: no VSS label on its Metal1"]
