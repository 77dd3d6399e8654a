import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every grid cell built once into a folder of the session's own."""
    from furb import build, grid
    out = tmp_path_factory.mktemp("build")
    cells = {name: build.build(name, out) for name in grid.names()}
    return out, cells


@pytest.fixture
def xschem_home(tmp_path):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    return {**os.environ, "HOME": str(home)}


@pytest.fixture(scope="session")
def register_library(tmp_path_factory):
    """The control register built by Verilator through ngspice, as make cosim builds it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("cosim")
    source = ROOT / "blocks" / "uwb_lna" / "control.v"
    run = subprocess.run(["ngspice", "vlnggen", str(source)], cwd=folder, capture_output=True, text=True,
                         timeout=300)
    if run.returncode or not (folder / "control.so").is_file():
        pytest.fail(f"vlnggen did not build the register: {run.stdout[-500:]}{run.stderr[-500:]}")
    return folder / "control.so"
