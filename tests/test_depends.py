# ======================================================================
# test_depends.py  package files that each command reads
# ======================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from newcornerleak import depends

ROOT = Path(__file__).resolve().parent.parent


# ---- static closure --------------------------------------------------

def test_characterise_reads_no_liberty_or_report_code():
    modules = depends.command_modules("characterise")
    assert {"cli", "simulator", "deck", "netlist", "cache", "records"} <= modules
    assert not {"liberty", "report", "search", "split", "merge"} & modules


def test_a_module_imported_inside_a_function_is_read():
    # report imports kit at the top and kit imports liberty, so written reads liberty.
    assert {"report", "kit", "liberty"} <= depends.command_modules("written")


def test_files_hold_the_templates_of_a_module_that_renders_decks():
    paths = depends.files(depends.command_modules("characterise"))
    assert "newcornerleak/simulator.py" in paths and "decks/cell.sp.j2" in paths
    assert "corners.toml" in paths and "newcornerleak/liberty.py" not in paths


def test_unknown_command_fails():
    with pytest.raises(depends.DependsError, match="has no function cmd_nokit"):
        depends.command_modules("nokit")


def test_garbled_or_missing_module_fails(tmp_path, monkeypatch):
    (tmp_path / "broken.py").write_text("from . import (\n")
    monkeypatch.setattr(depends, "PACKAGE", tmp_path)
    with pytest.raises(depends.DependsError, match=r"broken\.py: does not parse"):
        depends.closure({"broken"})
    with pytest.raises(depends.DependsError, match="module nothing of the package is missing"):
        depends.closure({"nothing"})


# ---- against the modules a real run loads ----------------------------

# Each command is run in a process of its own, which prints the package
# modules loaded when it ends; every one must be in the static closure.
RUN = """
import atexit, runpy, sys
atexit.register(lambda: print("LOADED", " ".join(sorted(
    name.split(".")[1] for name in sys.modules if name.startswith("newcornerleak.")))))
sys.argv = ["newcornerleak"] + sys.argv[1:]
runpy.run_module("newcornerleak", run_name="__main__")
"""


@pytest.mark.parametrize("argv", [
    ["liberty", "--cell", "sg13g2_inv_8", "--corner", "standby_hot"],
    ["split-check", "--corner", "standby_hot", "--cells", "sg13g2_inv_8"],
    ["kitfacts", "--cells", "sg13g2_inv_8", "--out", "{tmp}/facts.json"],
], ids=["liberty", "split_check", "kitfacts"])
def test_a_run_loads_no_module_outside_its_closure(tmp_path, argv):
    build = tmp_path / "build"
    build.mkdir()
    for folder in ("records", "lib", "floor", "reports", "kit"):
        source = ROOT / "build" / folder
        if not source.is_dir():
            pytest.fail(f"build/{folder} is missing; run make before the tests")
        shutil.copytree(source, build / folder)
    argv = [a.replace("{tmp}", str(tmp_path)) for a in argv]
    done = subprocess.run([sys.executable, "-c", RUN, "--build", str(build), *argv],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    loaded = set(done.stdout.split("LOADED", 1)[1].split())
    assert loaded <= depends.command_modules(argv[0].replace("-", "_"))
