# ======================================================================
# test_synth.py  mapping of the test design onto merged libraries
# ======================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from newcornerleak import standby

ROOT    = Path(__file__).resolve().parent.parent
BUILD   = ROOT / "build"
CASES   = ROOT / "tests" / "cases"
DESIGN  = CASES / "sensor_ctrl.v"
TOP     = "sensor_ctrl"
STANDBY = BUILD / "lib" / "newcornerleak_standby_hot.lib"

# A guard against a hang only. A run that reaches it fails the test.
TIMEOUT = 600


# ---- running the tools -----------------------------------------------

def run_tool(command, variables):
    """One run of Yosys or OpenSTA with variables added to its environment."""
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    env = dict(os.environ, **{name: str(value) for name, value in variables.items()})
    try:
        return subprocess.run(command, env=env, cwd=ROOT, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(command)} did not end within {TIMEOUT} s")


def map_design(lib, out, design=DESIGN, top=TOP):
    netlist, listing = out / f"{top}.v", out / f"{top}.stat"
    done = run_tool(["yosys", "-q", "-c", str(ROOT / "synth" / "map.tcl")],
                    {"NCL_LIB": lib, "NCL_DESIGN": design, "NCL_TOP": top,
                     "NCL_NETLIST": netlist, "NCL_STAT": listing})
    return done, netlist, listing


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make before the tests")
    return path


def without_cell(text, cell):
    """A library text with one cell group taken out."""
    match = re.search(rf"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)\s*\{{", text, re.MULTILINE)
    assert match, f"the library has no cell {cell}"
    depth = 0
    for index in range(match.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[:match.start()] + text[index + 1:]
    raise AssertionError(f"cell {cell} is not closed")


# ---- every built merged library --------------------------------------

def test_design_maps_onto_every_merged_library(tmp_path):
    libraries = sorted((BUILD / "lib").glob("newcornerleak_*.lib"))
    if not libraries:
        pytest.fail("build/lib holds no merged library; run make before the tests")
    problems = []
    for lib in libraries:
        done, netlist, listing = map_design(lib, tmp_path / lib.stem)
        if done.returncode != 0:
            problems.append(f"{lib.name}: yosys ends with {done.returncode}: {done.stderr}")
            continue
        cells = standby.read_library(lib)
        foreign = {i.cell for i in standby.read_netlist(netlist).instances} - set(cells)
        if foreign:
            problems.append(f"{lib.name}: netlist holds cells {sorted(foreign)}")
        if "Chip area" not in listing.read_text():
            problems.append(f"{lib.name}: the cell listing has no chip area")
    assert problems == []


# ---- a library rewritten in place ------------------------------------

def test_library_rewritten_in_place_is_read_again(tmp_path):
    lib = tmp_path / "merged.lib"
    lib.write_text(built(STANDBY).read_text())
    done, netlist, _ = map_design(lib, tmp_path / "first")
    assert done.returncode == 0, done.stderr
    assert "sg13g2_mux2_1" in {i.cell for i in standby.read_netlist(netlist).instances}

    # The rewritten file is dated back, so a cache of the first run's
    # conversion would look newer than the library.
    lib.write_text(without_cell(lib.read_text(), "sg13g2_mux2_1"))
    earlier = lib.stat().st_mtime - 3600
    os.utime(lib, (earlier, earlier))
    done, netlist, _ = map_design(lib, tmp_path / "second")
    assert done.returncode == 0, done.stderr
    assert "sg13g2_mux2_1" not in {i.cell for i in standby.read_netlist(netlist).instances}


# ---- failures ----------------------------------------------------------

@pytest.mark.parametrize("cell", ["sg13g2_nand2_1", "sg13g2_buf_1"])
def test_library_without_a_needed_cell_fails(tmp_path, cell):
    lib = tmp_path / f"without_{cell}.lib"
    lib.write_text(without_cell(built(STANDBY).read_text(), cell))
    stale = tmp_path / "out" / f"{TOP}.v"
    stale.parent.mkdir()
    stale.write_text("stale netlist of an earlier run\n")

    done, netlist, listing = map_design(lib, tmp_path / "out")
    assert done.returncode != 0
    assert "ERROR" in done.stderr
    assert not netlist.exists() and not listing.exists()


def test_instance_of_a_cell_the_library_lacks_fails(tmp_path):
    done, netlist, _ = map_design(built(STANDBY), tmp_path, CASES / "sensor_ctrl_foreign.v",
                                  "sensor_ctrl_foreign")
    assert done.returncode != 0
    assert "sg13g2_nand3_1" in done.stderr and "is not part of the design" in done.stderr
    assert not netlist.exists()


def test_missing_library_fails(tmp_path):
    done, netlist, _ = map_design(tmp_path / "nothing.lib", tmp_path)
    assert done.returncode != 0
    assert "nothing.lib is missing" in done.stderr
    assert not netlist.exists()
