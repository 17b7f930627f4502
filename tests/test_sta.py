# ======================================================================
# test_sta.py  OpenSTA library reads and the standby hand sum
# ======================================================================

import copy
import functools
import json
import re
import tempfile
from pathlib import Path

import pytest

from newcornerleak import liberty, standby
from test_synth import BUILD, CASES, ROOT, STANDBY, TOP, built, map_design, run_tool

TINY_LIB   = CASES / "standby_tiny.lib"
TINY       = CASES / "standby_tiny.v"
TINY_SLEEP = CASES / "standby_tiny_sleep.txt"
SLEEP      = CASES / "sensor_ctrl_sleep.txt"
JSON_TCL   = CASES / "standby_tiny_json.tcl"

# Leakage of standby_tiny in its sleep state, read off standby_tiny.lib:
# u1 NAND2 at A&!B, u2 inverter at A, u3 NAND2 at A&B.
TINY_STATES = {"u1": "A&!B", "u2": "A", "u3": "A&B"}
TINY_WATTS  = {"u1": 0.37e-9, "u2": 3.5e-9, "u3": 0.53e-9}
TINY_TOTAL  = 4.40e-9

# OpenSTA holds Liberty values as single-precision floats.
FLOAT_ROUNDING = 1e-6


def sta(script, variables):
    return run_tool(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "sta" / script)],
                    variables)


def printed(done):
    """OpenSTA sends Tcl's stderr channel to its own report on stdout, so both are read."""
    return done.stdout + done.stderr


def read_libs(libs, report):
    return sta("read_libs.tcl", {"NCL_LIBS": " ".join(str(p) for p in libs),
                                 "NCL_REPORT": report})


def standby_power(lib, netlist, top, sleep, out):
    return sta("standby_power.tcl", {"NCL_LIB": lib, "NCL_NETLIST": netlist, "NCL_TOP": top,
                                     "NCL_SLEEP": sleep, "NCL_OUT": out})


def renamed(path, name):
    """A library text under another library name."""
    text = built(path).read_text()
    assert text.count("library (") == 1
    start = text.index("library (")
    return text[:start] + f"library ({name})" + text[text.index(")", start) + 1:]


# ---- reading every library -------------------------------------------

# A library at a bias point has the wells as pg_pins, which the unbiased
# library of the same cell lacks, so OpenSTA warns when both are read in one
# run (Warning 1110). Each kind is read in a run of its own, as make reads them.
@pytest.mark.parametrize("biased", [False, True], ids=["unbiased", "biased"])
def test_every_written_library_reads_clean(tmp_path, biased):
    per_cell = [path for path in sorted((BUILD / "lib").glob("*/*.lib"))
                if ("_rbb" in path.parent.name) == biased]
    merged   = [path for path in sorted((BUILD / "lib").glob("newcornerleak_*.lib"))
                if ("_rbb" in path.name) == biased]
    if not per_cell or not merged:
        pytest.fail("build/lib lacks per-cell or merged libraries; run make before the tests")
    libs   = per_cell + merged
    report = tmp_path / "read_libs.txt"

    done = read_libs(libs, report)
    assert done.returncode == 0, printed(done)
    lines = report.read_text().splitlines()
    assert lines[-1] == "PASS"
    assert sorted(line.split()[1] for line in lines if line.startswith("read ")) == \
        sorted(str(p) for p in libs)


def test_two_files_of_one_library_name_fail(tmp_path):
    first  = tmp_path / "sg13g2_inv_8.lib"
    second = tmp_path / "sg13g2_nand2_1.lib"
    first.write_text(built(BUILD / "lib" / "standby_hot" / "sg13g2_inv_8.lib").read_text())
    second.write_text(renamed(BUILD / "lib" / "standby_hot" / "sg13g2_nand2_1.lib",
                              "newcornerleak_standby_hot_sg13g2_inv_8"))

    done = read_libs([first, second], tmp_path / "read_libs.txt")
    assert done.returncode == 1
    assert "Warning 1140" in printed(done) and str(second) in printed(done)


def test_library_that_does_not_parse_fails(tmp_path):
    text = renamed(BUILD / "lib" / "standby_hot" / "sg13g2_nand2_1.lib", "nokit_cut")
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:len(text) // 2])

    done = read_libs([cut], tmp_path / "read_libs.txt")
    assert done.returncode == 1
    assert "syntax error" in printed(done) and str(cut) in printed(done)


def test_missing_library_fails(tmp_path):
    done = read_libs([tmp_path / "nothing.lib"], tmp_path / "read_libs.txt")
    assert done.returncode == 1
    assert "cannot read file" in printed(done)


def test_printed_lines_are_classified(tmp_path):
    script = tmp_path / "classify.tcl"
    script.write_text(
        f"source {ROOT / 'sta' / 'common.tcl'}\n"
        "foreach problem [ncl::problems \"\\nWarning 1: w\\nError: e\\nsome text\\n\"] {\n"
        "    puts \"found <$problem>\"\n"
        "}\n"
        "puts \"caught <[ncl::captured {error stopped}]>\"\n")
    done = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], {})
    assert done.returncode == 0, printed(done)
    assert done.stdout.splitlines() == ["found <Warning 1: w>", "found <Error: e>",
                                        "found <unclassified: some text>",
                                        "caught <", "Error: stopped>"]


# ---- OpenSTA's leakage with case analysis -----------------------------

def test_opensta_takes_the_value_of_each_state(tmp_path):
    out = tmp_path / "tiny.txt"
    done = standby_power(TINY_LIB, TINY, "standby_tiny", TINY_SLEEP, out)
    assert done.returncode == 0, printed(done)

    instances, total = standby.read_sta(out)
    assert {name: cell for name, (cell, _) in instances.items()} == \
        {"u1": "sg13g2_nand2_1", "u2": "sg13g2_inv_8", "u3": "sg13g2_nand2_1"}
    for name, watts in TINY_WATTS.items():
        assert instances[name][1] == pytest.approx(watts, rel=FLOAT_ROUNDING, abs=0)
    assert total == pytest.approx(TINY_TOTAL, rel=FLOAT_ROUNDING, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ("b[0]   1\n", "",                     r"input b\[0\] of standby_tiny has no level"),
    ("b[0]   1\n", "b[0]   1\nc      0\n", r"line 10: c is not an input of standby_tiny, "
                                           r"whose inputs are a, b\[1\], b\[0\]"),
    ("b[0]   1\n", "bb[0]  1\n",           r"line 9: bb\[0\] is not an input of standby_tiny"),
    ("b[0]   1\n", "b[0]   high\n",        r"line 9: 'b\[0\]   high' is not a port and a level"),
    ("b[0]   1\n", "b[0]   1\nb[0]   0\n", r"line 10: b\[0\] is given twice"),
])
def test_opensta_refuses_a_faulty_sleep_vector(tmp_path, old, new, message):
    text = TINY_SLEEP.read_text()
    assert old in text
    sleep = tmp_path / "sleep.txt"
    sleep.write_text(text.replace(old, new))
    out = tmp_path / "tiny.txt"

    done = standby_power(TINY_LIB, TINY, "standby_tiny", sleep, out)
    assert done.returncode == 1
    assert re.search(message, printed(done)), printed(done)
    assert not out.exists()


# OpenSTA reads a NaN leakage value without a warning, so the power step
# checks each figure it prints.
def test_opensta_figure_that_is_nan_fails(tmp_path):
    lib = tmp_path / "nan.lib"
    lib.write_text(TINY_LIB.read_text().replace("value : 0.37;", "value : nan;"))
    out = tmp_path / "tiny.txt"

    done = standby_power(lib, TINY, "standby_tiny", TINY_SLEEP, out)
    assert done.returncode == 1
    assert "is NaN W, not a finite number" in printed(done)
    assert not out.exists()


# ---- standby power of the test design --------------------------------

@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """sensor_ctrl mapped onto the built standby_hot library, and OpenSTA's figures."""
    folder = tmp_path_factory.mktemp("standby")
    done, netlist, _ = map_design(built(STANDBY), folder)
    assert done.returncode == 0, done.stderr
    figures = folder / "standby_power.txt"
    done = standby_power(STANDBY, netlist, TOP, SLEEP, figures)
    assert done.returncode == 0, printed(done)
    return netlist, figures


def test_standby_leakage_agrees_with_the_hand_sum(mapped, tmp_path):
    netlist, figures = mapped
    report = tmp_path / "standby.md"
    assert standby.main(["--lib", str(STANDBY), "--netlist", str(netlist.with_suffix(".json")),
                         "--sleep", str(SLEEP), "--sta", str(figures),
                         "--out", str(report)]) == 0
    assert "| total |" in report.read_text()


def test_standby_leakage_is_not_the_cell_leakage_power(mapped):
    _, figures = mapped
    _, library = liberty.read(STANDBY)
    scale = liberty.power_scale(library["leakage_power_unit"])
    means = {liberty.unquote(group.args[0]):
             liberty.number(group["cell_leakage_power"], "cell_leakage_power") * scale
             for group in library.get_groups("cell")}
    instances, total = standby.read_sta(figures)
    unstated = sum(means[cell] for cell, _ in instances.values())
    assert abs(total - unstated) > 0.05 * unstated


def test_standby_leakage_off_in_one_instance_fails(mapped, tmp_path):
    netlist, figures = mapped
    lines = figures.read_text().splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith("instance "))
    word, name, cell, value = lines[first].split()
    lines[first] = f"{word}  {name}  {cell}  {float(value) * 2.0:.9e}"
    changed = tmp_path / "standby_power.txt"
    changed.write_text("\n".join(lines) + "\n")
    report = tmp_path / "standby.md"

    assert standby.main(["--lib", str(STANDBY), "--netlist", str(netlist.with_suffix(".json")),
                         "--sleep", str(SLEEP), "--sta", str(changed),
                         "--out", str(report)]) == 1
    assert not report.exists()


def test_missing_opensta_output_fails(mapped, tmp_path):
    netlist, _ = mapped
    report = tmp_path / "standby.md"
    assert standby.main(["--lib", str(STANDBY), "--netlist", str(netlist.with_suffix(".json")),
                         "--sleep", str(SLEEP), "--sta", str(tmp_path / "nothing.txt"),
                         "--out", str(report)]) == 1
    assert not report.exists()


# ---- hand sum of the tiny netlist ------------------------------------

@functools.lru_cache(maxsize=1)
def tiny_netlist():
    """standby_tiny.v as Yosys write_json gives it, the hand sum's input."""
    path = Path(tempfile.mkdtemp(prefix="standby_tiny_")) / "standby_tiny.json"
    done = run_tool(["yosys", "-q", "-c", str(JSON_TCL)],
                    {"NCL_LIB": TINY_LIB, "NCL_DESIGN": TINY, "NCL_JSON": path})
    assert done.returncode == 0, done.stderr
    return path


@pytest.fixture
def tiny_json():
    return tiny_netlist()


def tiny_sum(netlist=None, lib=TINY_LIB, sleep=TINY_SLEEP):
    return standby.hand_sum(standby.read_json(netlist or tiny_netlist()),
                            standby.read_library(lib), standby.read_sleep(sleep))


def test_hand_sum_of_the_tiny_netlist(tiny_json):
    rows, total = tiny_sum(tiny_json)
    assert {row.instance: row.state for row in rows} == TINY_STATES
    for row in rows:
        assert row.watts == pytest.approx(TINY_WATTS[row.instance], rel=1e-12, abs=0)
    assert total == pytest.approx(TINY_TOTAL, rel=1e-12, abs=0)


def changed_case(tmp_path, source, old, new):
    text = source.read_text()
    assert text.count(old) == 1
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path, text[:text.index(old)].count("\n") + 1


# ---- faulty netlists -------------------------------------------------

def top_module(data):
    return data["modules"]["standby_tiny"]


def bit_of(data, instance, pin):
    return top_module(data)["cells"][instance]["connections"][pin]


def retyped(data):
    top_module(data)["cells"]["u2"]["type"] = "sg13g2_nor4_2"


def unconnected(data):
    del top_module(data)["cells"]["u3"]["connections"]["B"]


def undriven(data):
    top_module(data)["cells"]["u2"]["connections"]["A"] = [9999]


def looped(data):
    top_module(data)["cells"]["u1"]["connections"]["A"] = bit_of(data, "u2", "Y")


def undefined(data):
    top_module(data)["cells"]["u3"]["connections"]["B"] = ["x"]


def two_bits(data):
    top_module(data)["cells"]["u3"]["connections"]["B"] = [2, 3]


def no_top(data):
    top_module(data)["attributes"].pop("top")


def second_driver(data):
    top_module(data)["cells"]["u3"]["connections"]["Y"] = bit_of(data, "u2", "Y")


# Each message is a pattern that names the file and the instance.
NETLIST_FAULTS = [
    (retyped,       r"instance u2: cell sg13g2_nor4_2 of u2 is not in the library"),
    (unconnected,   r"instance u3: input B of u3 is not connected"),
    (undriven,      r"instance u2: net net9999 has no driver"),
    (looped,        r"combinational loop"),
    (undefined,     r"instance u3, pin B: is connected to the undefined level 'x'"),
    (two_bits,      r"instance u3: pin B is connected to \[2, 3\], not one bit"),
    (no_top,        r"names 0 top modules, not one"),
    (second_driver, r"instance u3: net y0 has a second driver"),
]


@pytest.mark.parametrize("change, message", NETLIST_FAULTS,
                         ids=[change.__name__ for change, _ in NETLIST_FAULTS])
def test_faulty_netlist_fails(tiny_json, tmp_path, change, message):
    data = copy.deepcopy(json.loads(tiny_json.read_text()))
    change(data)
    path = tmp_path / "standby_tiny.json"
    path.write_text(json.dumps(data))
    with pytest.raises(standby.StandbyError, match=rf"{re.escape(str(path))}: .*{message}|"
                                                  rf"{re.escape(str(path))}: {message}"):
        tiny_sum(path)


@pytest.mark.parametrize("text, message", [
    ("",                        "is no JSON"),
    ('{"modules": {"top": ',    "is no JSON"),
    ('{"creator": "Yosys"}',    "holds no Yosys modules"),
    ("[1, 2]",                  "holds no Yosys modules"),
])
def test_garbled_json_fails(tmp_path, text, message):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(standby.StandbyError, match=rf"{re.escape(str(path))}: {message}"):
        standby.read_json(path)


def test_missing_json_fails(tmp_path):
    with pytest.raises(standby.StandbyError, match="netlist is missing"):
        standby.read_json(tmp_path / "nothing.json")


# ---- faulty libraries and vectors ------------------------------------

# Each message is a pattern, in which {line} stands for the changed line.
FAULTS = [
    (TINY_LIB,   "value : 0.37;",       "value : nan;",
     "state 10 value: nan is not a finite number"),
    (TINY_LIB,   'when : "A&B";',       'when : "!A&!B";',
     "state 00 has two when strings"),
    (TINY_SLEEP, "b[0]   1\n",          "",
     r"no level to inputs \['b\[0\]'\]"),
    (TINY_SLEEP, "b[0]   1",            "b[0]   x",
     r"line {line}: 'b\[0\]   x' is not a port and a level"),
    (TINY_LIB,   'when : "A&!B";',      'when : "A&!Q";',
     r"standby_tiny\.lib: cell sg13g2_nand2_1, leakage_power group 3 of 4: when 'A&!Q': "
     r"cannot read literal '!Q', because pin Q is not an input \(A, B\)"),
    (TINY_LIB,   'function : "!(A&B)";', 'function : "!(A&Q)";',
     r"standby_tiny\.lib: cell sg13g2_nand2_1, pin Y: function '!\(A&Q\)' names pin Q, "
     r"which is not an input \(A, B\)"),
    (TINY_LIB,   'function : "!(A&B)";', 'function : "!(A$B)";',
     r"standby_tiny\.lib: cell sg13g2_nand2_1, pin Y: function '!\(A\$B\)': cannot read"),
    (TINY_SLEEP, "a      1",            "arming 1",
     r"standby_tiny_sleep\.txt line {line}: arming is not an input of standby_tiny\n"
     r".*\n  standby_tiny has the inputs a, b\[1:0\]$"),
]


@pytest.mark.parametrize("source, old, new, message", FAULTS)
def test_faulty_input_fails(tiny_json, tmp_path, source, old, new, message):
    path, line = changed_case(tmp_path, source, old, new)
    keyword = {TINY_LIB: "lib", TINY_SLEEP: "sleep"}[source]
    with pytest.raises(standby.StandbyError, match=message.format(line=line)):
        tiny_sum(tiny_json, **{keyword: path})


def test_unknown_sleep_port_is_named_by_the_command(tiny_json, tmp_path, capsys):
    sleep, line = changed_case(tmp_path, TINY_SLEEP, "a      1", "arming 1")
    report = tmp_path / "standby.md"
    assert standby.main(["--lib", str(TINY_LIB), "--netlist", str(tiny_json),
                         "--sleep", str(sleep), "--sta", str(tiny_figures(tmp_path)),
                         "--out", str(report)]) == 1
    error = capsys.readouterr().err
    assert f"{sleep} line {line}: arming is not an input of standby_tiny" in error
    assert "standby_tiny has the inputs a, b[1:0]" in error and not report.exists()


def test_unknown_when_pin_is_named_by_the_command(tiny_json, tmp_path, capsys):
    lib, _ = changed_case(tmp_path, TINY_LIB, 'when : "A&!B";', 'when : "A&!Q";')
    report = tmp_path / "standby.md"
    assert standby.main(["--lib", str(lib), "--netlist", str(tiny_json),
                         "--sleep", str(TINY_SLEEP),
                         "--sta", str(tiny_figures(tmp_path)), "--out", str(report)]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"standby: {lib}: cell sg13g2_nand2_1, leakage_power group 3 of 4")
    assert "pin Q is not an input" in error and not report.exists()


@pytest.mark.parametrize("where", ["folder", "in_a_file"])
def test_out_that_cannot_be_written_is_named(tiny_json, tmp_path, capsys, where):
    (tmp_path / "plain").write_text("a file\n")
    out = tmp_path if where == "folder" else tmp_path / "plain" / "standby.md"
    assert standby.main(["--lib", str(TINY_LIB), "--netlist", str(tiny_json),
                         "--sleep", str(TINY_SLEEP), "--sta", str(tiny_figures(tmp_path)),
                         "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"standby: --out {out}") and "Traceback" not in error


# ---- OpenSTA's figures read back --------------------------------------

def tiny_figures(tmp_path, total="4.4e-09"):
    path = tmp_path / "tiny.txt"
    path.write_text("# standby_power.tcl\n"
                    "instance  u1  sg13g2_nand2_1  3.7e-10\n"
                    "instance  u2  sg13g2_inv_8  3.5e-09\n"
                    "instance  u3  sg13g2_nand2_1  5.3e-10\n"
                    f"leakage_total  {total}\n")
    return path


@pytest.mark.parametrize("old, new, message", [
    ("leakage_total  4.4e-09", "leakage_total  nan", "line 5: nan W is not a finite"),
    ("u2  sg13g2_inv_8  3.5e-09", "u2  sg13g2_inv_8  inf", "line 3: inf W is not a finite"),
    ("u2  sg13g2_inv_8  3.5e-09", "u2  sg13g2_inv_8  3.5e-O9", "line 3: '3.5e-O9' is not"),
    ("instance  u3  sg13g2_nand2_1  5.3e-10", "instance  u3  5.3e-10", "line 4: cannot read"),
    ("leakage_total  4.4e-09\n", "", "has no leakage_total line"),
])
def test_faulty_opensta_figures_fail(tmp_path, old, new, message):
    path = tiny_figures(tmp_path)
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(standby.StandbyError, match=message):
        standby.read_sta(path)


# ---- agreement bound -------------------------------------------------

def tiny_against(offset=0.0, instance=None, total_offset=0.0):
    """Problems of the tiny hand sum against figures moved by relative offsets."""
    rows, total = tiny_sum()
    figures = {row.instance: (row.cell, row.watts * (1.0 + (offset if row.instance ==
                                                            instance else 0.0)))
               for row in rows}
    return standby.compare(rows, total, figures, TINY_TOTAL * (1.0 + total_offset))


@pytest.mark.parametrize("instance", ["u1", "u2", "u3"])
@pytest.mark.parametrize("offset", [1.01e-3, -1.01e-3, 1.0, -0.5])
def test_instance_just_past_the_bound_fails(instance, offset):
    problems = tiny_against(offset, instance)
    assert len(problems) == 1 and problems[0].startswith(f"{instance}: OpenSTA gives")


@pytest.mark.parametrize("instance", ["u1", "u2", "u3"])
@pytest.mark.parametrize("offset", [0.99e-3, -0.99e-3])
def test_instance_just_inside_the_bound_passes(instance, offset):
    assert tiny_against(offset, instance) == []


@pytest.mark.parametrize("offset", [1.01e-3, -1.01e-3])
def test_total_just_past_the_bound_fails(offset):
    assert tiny_against(total_offset=offset) == [
        f"total: OpenSTA gives {TINY_TOTAL * (1.0 + offset):.6e} W, the hand sum "
        f"{TINY_TOTAL:.6e} W"]


@pytest.mark.parametrize("offset", [0.99e-3, -0.99e-3])
def test_total_just_inside_the_bound_passes(offset):
    assert tiny_against(total_offset=offset) == []


def test_swapped_state_fails():
    rows, total = tiny_sum()
    figures = {row.instance: (row.cell, row.watts) for row in rows}
    figures["u1"] = ("sg13g2_nand2_1", 0.23e-9)
    problems = standby.compare(rows, total, figures, total)
    assert len(problems) == 1 and "u1: OpenSTA gives 2.300000e-10 W" in problems[0]


def test_instance_sets_must_match():
    rows, total = tiny_sum()
    figures = {row.instance: (row.cell, row.watts) for row in rows[1:]}
    figures["u9"] = ("sg13g2_inv_8", 1e-9)
    assert standby.compare(rows, total, figures, total) == [
        "u1: OpenSTA does not list it", "OpenSTA lists instances ['u9'], which the netlist lacks"]
