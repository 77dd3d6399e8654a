import os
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
