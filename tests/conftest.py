# ======================================================================
# conftest.py  shared kit, corner table and cell fixtures
# ======================================================================

from pathlib import Path

import pytest

from newcornerleak import corners, netlist, pdk

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def kit():
    return pdk.locate()


@pytest.fixture(scope="session")
def table():
    return corners.load(ROOT / "corners.toml")


@pytest.fixture(scope="session")
def cell(kit):
    def load(name):
        return netlist.load_cell(kit, name)
    return load
