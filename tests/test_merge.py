# ======================================================================
# test_merge.py  per-cell libraries joined into one per corner
# ======================================================================

import re

import pytest
from liberty.parser import parse_liberty

from newcornerleak import cli, liberty, merge

CORNER = "typ_1p20V_25C"
RECORDS = {
    "sg13g2_inv_8":   {"0": 3.2e-10, "1": 1.9e-10},
    "sg13g2_nand4_1": {f"{n:04b}": (80 + 5 * n) * 1e-12 for n in range(16)},
}


@pytest.fixture
def write_cell(tmp_path, kit, table, cell):
    def write(name, corner=CORNER, folder="lib"):
        records = {s: {"power": p, "state": s} for s, p in RECORDS[name].items()}
        path = tmp_path / folder / corner / f"{name}.lib"
        return liberty.write(path, kit, cell(name), table.corner(corner), records)
    return write


# ---- joining ---------------------------------------------------------

def test_two_cells_merge(tmp_path, kit, table, write_cell):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_nand4_1")]
    out = merge.merge(paths, table.corner(CORNER), tmp_path / "merged.lib", kit)
    library = parse_liberty(out.read_text())
    names = sorted(str(group.args[0]) for group in library.get_groups("cell"))
    assert names == ["sg13g2_inv_8", "sg13g2_nand4_1"]


def test_merged_library_name(tmp_path, kit, table, write_cell):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_nand4_1")]
    out = merge.merge(paths, table.corner(CORNER), tmp_path / "merged.lib", kit)
    assert str(parse_liberty(out.read_text()).args[0]) == f"newcornerleak_{CORNER}"


# ---- refusals --------------------------------------------------------

def test_other_corner_file(tmp_path, kit, table, write_cell):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_nand4_1", corner="typ_1p50V_25C")]
    with pytest.raises(merge.MergeError, match="not written for sg13g2_nand4_1 at typ_1p20V_25C"):
        merge.merge(paths, table.corner(CORNER), tmp_path / "merged.lib", kit)


def test_other_header(tmp_path, kit, table, write_cell):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_nand4_1")]
    text = paths[1].read_text()
    paths[1].write_text(text.replace('time_unit : "1ns";', 'time_unit : "1ps";'))
    with pytest.raises(merge.MergeError, match="header differs"):
        merge.merge(paths, table.corner(CORNER), tmp_path / "merged.lib", kit)


def test_same_cell_twice(tmp_path, kit, table, write_cell):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_inv_8", folder="again")]
    with pytest.raises(merge.MergeError, match="already"):
        merge.merge(paths, table.corner(CORNER), tmp_path / "merged.lib", kit)


def test_no_files(tmp_path, kit, table):
    with pytest.raises(merge.MergeError, match="no Liberty files"):
        merge.merge([], table.corner(CORNER), tmp_path / "merged.lib", kit)


def test_refusal_writes_nothing(tmp_path, kit, table, write_cell):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_inv_8", folder="again")]
    with pytest.raises(merge.MergeError):
        merge.merge(paths, table.corner(CORNER), tmp_path / "merged.lib", kit)
    assert not (tmp_path / "merged.lib").exists()


# ---- inputs that are not a per-cell library of the corner ------------

def edited(path, old, new, count=1):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, count))
    return path


def nand4_state_block(state):
    pins = "&".join(p if b == "1" else f"!{p}" for p, b in zip("ABCD", state))
    return f'      when : "{pins}";'


EDITS = [
    ("value_abc",      lambda p: edited(p, "value : 80;", "value : abc;"), "'abc' is not a number"),
    ("value_negative", lambda p: edited(p, "value : 80;", "value : -80;"), "not positive"),
    ("value_nan",      lambda p: edited(p, "value : 80;", "value : nan;"), "not a finite number"),
    ("state_dropped",  lambda p: edited(p, nand4_state_block("0110"),
                                        nand4_state_block("0111")), "two when strings"),
    ("cell_renamed",   lambda p: edited(p, "cell (sg13g2_nand4_1)", "cell (sg13g2_nor4_1)"),
                       "library newcornerleak_typ_1p20V_25C_sg13g2_nand4_1 is not"),
    ("no_pins",        lambda p: p.write_text(re.sub(r"    pin \([A-Z]\) \{.*?\n    \}\n", "",
                                                     p.read_text(), flags=re.DOTALL)),
                       "has pins {}"),
    ("output_as_input", lambda p: edited(p, "direction : output;", "direction : input;"),
                       "but its netlist has"),
    ("function_wrong", lambda p: edited(p, 'function : "', 'function : "(A&B&C&D)|'),
                       "is not the logic"),
    ("cut_2000_bytes", lambda p: p.write_bytes(p.read_bytes()[:2000]), "does not parse (line"),
    ("random_bytes",   lambda p: p.write_bytes(bytes(range(256)) * 8), "not a text file"),
    ("missing",        lambda p: p.unlink(), "file is missing"),
    ("folder",         lambda p: (p.unlink(), p.mkdir()), "is a folder"),
    ("area",           lambda p: edited(p, "area : ", "area : 1"), "its LEF macro"),
    ("hot_voltage",    lambda p: edited(p, "nom_voltage : 1.2;", "nom_voltage : 0.9;"),
                       "nom_voltage is 0.9"),
    ("when_unknown_pin", lambda p: edited(p, nand4_state_block("0000"),
                                          '      when : "!A&!B&!C&!Q";'),
                       "cell sg13g2_nand4_1, leakage_power group 1 of 16: when '!A&!B&!C&!Q': "
                       "cannot read literal '!Q', because pin Q is not an input (A, B, C, D)"),
    ("function_unknown_pin", lambda p: edited(p, 'function : "', 'function : "Q|'),
                       "cell sg13g2_nand4_1, output Y: function names pin Q"),
]


def merge_cli(paths, out, corner=CORNER):
    return cli.main(["merge", "--corner", corner, "--out", str(out)] + [str(p) for p in paths])


@pytest.mark.parametrize("name, damage, message", EDITS, ids=[e[0] for e in EDITS])
def test_damaged_input_is_named(tmp_path, write_cell, capsys, name, damage, message):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_nand4_1")]
    damage(paths[1])
    assert merge_cli(paths, tmp_path / "merged.lib") == 1
    error = capsys.readouterr().err
    assert str(paths[1]) in error and message in error
    assert "Traceback" not in error and not (tmp_path / "merged.lib").exists()


def test_cut_input_names_a_line_of_its_own(tmp_path, write_cell, capsys):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_nand4_1")]
    paths[1].write_bytes(paths[1].read_bytes()[:2000])
    merge_cli(paths, tmp_path / "merged.lib")
    line = int(re.search(r"does not parse \(line (\d+)", capsys.readouterr().err).group(1))
    assert 1 <= line <= paths[1].read_text().count("\n") + 1


def test_files_of_another_corner_are_refused(tmp_path, write_cell, capsys):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_nand4_1")]
    assert merge_cli(paths, tmp_path / "merged.lib", corner="standby_hot") == 1
    assert "not written for sg13g2_inv_8 at standby_hot" in capsys.readouterr().err


def test_out_equal_to_an_input_is_refused(tmp_path, write_cell, capsys):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_nand4_1")]
    before = paths[0].read_text()
    assert merge_cli(paths, paths[0]) == 1
    assert "would overwrite" in capsys.readouterr().err
    assert paths[0].read_text() == before


def test_out_naming_a_folder_is_refused(tmp_path, write_cell, capsys):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_nand4_1")]
    assert merge_cli(paths, tmp_path) == 1
    assert "is a folder" in capsys.readouterr().err


def test_out_in_a_folder_that_is_a_file_is_refused(tmp_path, write_cell, capsys):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_nand4_1")]
    (tmp_path / "plain").write_text("a file\n")
    assert merge_cli(paths, tmp_path / "plain" / "merged.lib") == 1
    error = capsys.readouterr().err
    assert f"{tmp_path / 'plain'} is a file, not a folder" in error and "Traceback" not in error


def test_undamaged_inputs_merge_through_the_command(tmp_path, write_cell):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_nand4_1")]
    assert merge_cli(paths, tmp_path / "merged.lib") == 0
    text = (tmp_path / "merged.lib").read_text()
    assert text.count("leakage_power ()") == 18


# ---- provenance ------------------------------------------------------

def test_written_and_merged_libraries_name_what_made_them(tmp_path, write_cell):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_nand4_1")]
    merge_cli(paths, tmp_path / "merged.lib")
    for path in (paths[0], tmp_path / "merged.lib"):
        head = "\n".join(path.read_text().splitlines()[:5])
        assert "commit " in head and "fingerprint " in head and "ngspice-45" in head
