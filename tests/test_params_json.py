import copy
import filecmp
import subprocess
import sys

import pytest

from blocks.uwb_lna import design, sizing
from blocks.uwb_lna.design import ParamsError, build, load_params
from tests.cases.garbled_params import CASES

SCRIPT = design.__file__


def _garbled(folder, case):
    path = folder / "params.json"
    path.write_text(case.garble(design.PARAMS.read_text()))
    return path


@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_garbled_file_is_refused_by_name_and_key(tmp_path, case):
    path = _garbled(tmp_path, case)
    with pytest.raises(ParamsError) as refusal:
        load_params(path)
    message = str(refusal.value)
    assert message.startswith(f"{path}: ")
    assert case.key in message and case.expected in message, message


def test_missing_file_is_named(tmp_path):
    with pytest.raises(ParamsError, match="none.json: no such file"):
        load_params(tmp_path / "none.json")


@pytest.mark.parametrize("kind", ["rpdd", "", None])
def test_build_refuses_a_resistor_kind(kind):
    sizes = copy.deepcopy(sizing.SIZES)
    sizes["rb2"][0] = kind
    with pytest.raises(ParamsError, match=r'build\(\): sizes.rb2\[0\] \(kind\) must be "rppd" or "rsil"'):
        build(sizes)


# the first three cells that build() draws, so that each refusal comes early
@pytest.mark.parametrize("path, value, words", [
    (("pad",), -60.0, "sizes.pad: size = -60.0 um must be above zero"),
    (("ls", 1), 2.1025, "sizes.ls: s = 2.1025 um is off"),
    (("m1", "w"), 200.0025, "sizes.m1: w = 200.0025 um is off"),
])
def test_primitive_refusal_names_the_key(path, value, words):
    sizes = copy.deepcopy(sizing.SIZES)
    parent = sizes
    for step in path[:-1]:
        parent = parent[step]
    parent[path[-1]] = value
    with pytest.raises(ParamsError, match=f"^build\\(\\): {words}"):
        build(sizes)


def test_command_refuses_a_garbled_file(tmp_path):
    case = next(case for case in CASES if case.name == "kind_rpdd")
    path = _garbled(tmp_path, case)
    run = subprocess.run([sys.executable, SCRIPT, "--params", str(path), "--out", str(tmp_path / "out")],
                         capture_output=True, text=True)
    assert run.returncode == 2 and "Traceback" not in run.stderr
    assert f"{path}: sizes.rb2[0] (kind) must be" in run.stderr
    assert not (tmp_path / "out").exists()


def test_command_writes_the_committed_schematic(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, "--params", str(design.PARAMS), "--out", str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    views = design.HERE.parents[1] / "views"
    for folder, suffix in (("spice", "spice"), ("sym", "sym")):
        assert filecmp.cmp(tmp_path / folder / f"uwb_lna.{suffix}", views / folder / f"uwb_lna.{suffix}", shallow=False)
