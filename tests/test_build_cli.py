import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import furb.primitives
from furb import build, grid

ROOT = Path(__file__).resolve().parents[1]


# IMPORTS
def test_every_primitive_imports_from_the_package():
    from furb.primitives import (cmim_array, guard_ring, inductor, mirror, nmos, pair, pmos,  # noqa: F401
                                 rf_pad, rppd_array, rsil_array)
    used = {primitive.split(".")[1] for _, primitive, _ in grid.cells()}
    assert used <= set(furb.primitives.PRIMITIVES)
    for name, function in furb.primitives.PRIMITIVES.items():
        assert getattr(furb.primitives, name) is function


# NAMES
@pytest.mark.parametrize("name, primitive, values", grid.cells())
def test_grid_values_give_the_grid_name(name, primitive, values):
    assert build.cell_name(primitive.split(".")[1], values) == name


@pytest.mark.parametrize("text, value", [
    ("2", 2), ("0.13", 0.13), ("1,2,4", [1, 2, 4]), ("true", True), ("False", False), ("p+", "p+"),
    ("Metal1", "Metal1"), ("1e-3", 1e-3),
])
def test_values_parse(text, value):
    parsed = build.parse_value(text)
    assert parsed == value and type(parsed) is type(value)


# COMMAND LINE
def test_command_builds_a_primitive_in_no_grid(tmp_path):
    name = "nmos_w2u_l130n_nf4_r0u6"
    assert name not in grid.names()
    run = subprocess.run([sys.executable, "-m", "furb.build", "nmos", "w=2", "l=0.13", "nf=4", "ring=0.6",
                          "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    spice = (tmp_path / "spice" / f"{name}.spice").read_text()
    assert f".subckt {name} D G S B" in spice
    assert "XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=4" in spice
    assert f"{name}" in (tmp_path / "sym" / f"{name}.sym").read_text()
    assert "MM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=4 m=1" in (tmp_path / "lvs" / f"{name}.cdl").read_text()
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{name}.gds"))
    assert layout.top_cell().name == name


def test_name_option(tmp_path):
    assert build.main(["pmos", "w=1", "l=0.5", "nf=2", "--name", "bias_p", "--out", str(tmp_path)]) == 0
    assert ".subckt bias_p D G S B" in (tmp_path / "spice" / "bias_p.spice").read_text()


def test_default_folder_is_not_build(tmp_path, monkeypatch):
    # signoff's rebuilt check holds every view under build/ against the committed ones
    monkeypatch.chdir(tmp_path)
    assert build.main(["nmos", "w=1", "l=0.5", "nf=2"]) == 0
    assert (tmp_path / "cells" / "spice" / "nmos_w1u_l500n_nf2_r0u5.spice").is_file()
    assert not (tmp_path / "build").exists()


def test_grid_cell_by_name(tmp_path):
    name = grid.names()[0]
    assert build.main([name, "--out", str(tmp_path)]) == 0
    assert (tmp_path / "gds" / f"{name}.gds").is_file()


@pytest.mark.parametrize("words, message", [
    (["nmoss", "w=2"], "'nmoss' is neither a kind of primitive (nmos, pmos, mirror,"),
    (["nmos_w2u_l130n_nf4_r0u6"], "nor a grid cell"),
    (["nmos", "w=2", "l=0.13", "nf=4", "wl=3"], "nmos takes no parameter 'wl'; it takes w, l, nf, ring, kit"),
    (["nmos", "w=2", "l=0.13"], "nmos needs nf; it takes w, l, nf, ring, kit"),
    (["nmos", "w=2", "l=0.13", "nf"], "'nf' is no NAME=VALUE pair"),
    (["nmos", "w=2", "l=0.13", "nf="], "'nf=' is no NAME=VALUE pair"),
    (["nmos", "w=2", "w=3", "l=0.13", "nf=4"], "w is given twice"),
    (["nmos", "w=0.1", "l=0.13", "nf=4"], "nmos: w/nf = 0.025 um is under 0.3 um"),
    (["nmos", "w=2", "l=0.13", "nf=4", "kit=nokit"], "unknown kit 'nokit'"),
    (["guard_ring", "inner_w=20", "inner_h=20", "ring=1", "kind=p+,nwell"],
     "guard_ring: kind = ['p+', 'nwell'] is none of p+, nwell"),
    (["mirror", "w=4", "l=4", "nf=2", "ratios=4"], "mirror: ratios must be a list"),
    (["cmim_array", "w=10", "l=10", "cols=1", "rows=1", "joined=maybe"], "joined must be True or False"),
    (["nmos_w2u_l130n_nf1_r0u5", "--name", "x"], "--name is for a cell built from its kind"),
    ([], "the following arguments are required"),
])
def test_refusals_are_one_line(tmp_path, capsys, words, message):
    assert build.main(words + ["--out", str(tmp_path)]) == 2
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("furb.build: "), captured.err
    assert message in lines[0]
    assert not list(tmp_path.iterdir())


def test_command_refusal_has_no_traceback(tmp_path):
    run = subprocess.run([sys.executable, "-m", "furb.build", "nmos", "w=0.1", "l=0.13", "nf=4", "--out",
                          str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 2
    assert run.stderr.strip() == ("furb.build: nmos: w/nf = 0.025 um is under 0.3 um "
                                  "(nmos_minW and Cnt_a + 2 Cnt_c)")
    assert not run.stdout


# MESSAGES OF THE PRIMITIVES
def test_unknown_keyword_names_the_accepted_ones():
    with pytest.raises(ValueError, match="unknown parameter width; guard_ring takes name, inner_w, inner_h, ring, "
                                         "kind, kit"):
        furb.primitives.guard_ring("ring", 20.0, 20.0, 1.0, width=2.0)


@pytest.mark.parametrize("kind", [["p+"], ("p+",), 1, None])
def test_guard_ring_kind_of_another_type(kind):
    with pytest.raises(ValueError, match=r"kind = .* is none of p\+, nwell"):
        furb.primitives.guard_ring("ring", 20.0, 20.0, 1.0, kind=kind)
