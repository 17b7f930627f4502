# ======================================================================
# test_deck.py  cell deck text and deck hash
# ======================================================================

import dataclasses
import shutil

import pytest

from newcornerleak import netlist, pdk
from newcornerleak import deck as decks


# ---- fixtures --------------------------------------------------------

@pytest.fixture(scope="session")
def kit():
    return pdk.locate()


@pytest.fixture(scope="session")
def nand4(kit):
    return netlist.load_cell(kit, "sg13g2_nand4_1")


@pytest.fixture(scope="session")
def typical(kit, nand4):
    return decks.cell_deck(kit, nand4, "mos_tt", 25, 1.2, "typ_1p20V_25C")


@pytest.fixture
def kit_copy(kit, tmp_path):
    root   = tmp_path / kit.name
    folder = root / "libs.tech" / "ngspice"
    shutil.copytree(kit.models, folder / "models")
    shutil.copytree(kit.osdi, folder / "osdi")
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    return dataclasses.replace(kit, pdk_root=tmp_path, root=root, models=folder / "models",
                               osdi=folder / "osdi", spiceinit=folder / ".spiceinit")


def lines_of(deck):
    return deck.text.splitlines()


def append(path, data):
    with open(path, "ab") as stream:
        stream.write(data)


def fresh_hash(typical, kit_copy):
    decks.kit_fingerprint.cache_clear()
    return decks.deck_hash(typical.texts.values(), dataclasses.replace(kit_copy))


# ---- deck text -------------------------------------------------------

def test_title_line(typical):
    assert lines_of(typical)[0].startswith("* newcornerleak")


def test_model_section(typical):
    assert ".lib cornerMOSlv.lib mos_tt" in lines_of(typical)


def test_temperature_line(typical):
    assert ".temp 25" in lines_of(typical)


def test_solver_options(typical):
    option = [line for line in lines_of(typical) if line.startswith(".option")]
    assert len(option) == 1
    assert "gmin=1e-15 abstol=1e-16 reltol=1e-6 itl1=500" in option[0]


def test_one_source_per_input(typical, nand4):
    sources = [line.split()[0] for line in lines_of(typical) if line.startswith("VIN_")]
    assert sources == [f"VIN_{pin}" for pin in nand4.inputs]


def test_input_sources_drive_their_pins(typical, nand4):
    sources = {line.split()[0]: line.split()[1:3]
               for line in lines_of(typical) if line.startswith("VIN_")}
    assert sources == {f"VIN_{pin}": [pin, "0"] for pin in nand4.inputs}


def test_cell_subckt_text(typical, nand4):
    assert nand4.subckt() in typical.text


def test_kit_subckt_lines(kit, typical):
    words = [line.split() for line in kit.spice.read_text().splitlines()]
    start = words.index(".subckt sg13g2_nand4_1 Y A B C D VDD VSS".split())
    end   = words.index([".ends"], start)
    deck  = [line.split() for line in lines_of(typical)]
    assert deck[deck.index(words[start]):][:end - start + 1] == words[start:end + 1]


def test_cell_instance(typical, nand4):
    assert f"X1 {' '.join(nand4.ports)} sg13g2_nand4_1" in lines_of(typical)


def test_solver_texts_differ_in_solver_word(typical):
    klu, sparse = typical.texts["klu"].splitlines(), typical.texts["sparse"].splitlines()
    assert len(klu) == len(sparse)
    apart = [(a, b) for a, b in zip(klu, sparse) if a != b]
    assert len(apart) == 1
    assert apart[0][0].split() == [".option", "klu"] + apart[0][1].split()[2:]
    assert apart[0][1].split()[:2] == [".option", "sparse"]


# ---- deck hash -------------------------------------------------------

def test_hash_repeats(kit, nand4, typical):
    again = decks.cell_deck(kit, nand4, "mos_tt", 25, 1.2, "typ_1p20V_25C")
    assert again.hash == typical.hash


def test_hash_follows_temperature(kit, nand4, typical):
    warmer = decks.cell_deck(kit, nand4, "mos_tt", 26, 1.2, "typ_1p20V_25C")
    assert warmer.hash != typical.hash


def test_kit_copy_keeps_hash(kit, kit_copy, typical):
    assert decks.deck_hash(typical.texts.values(), kit_copy) == typical.hash


def test_r9_nested_model_file_changes_hash(kit_copy, typical):
    before = decks.deck_hash(typical.texts.values(), kit_copy)
    append(kit_copy.models / "sg13g2_moslv_parm.lib", b"* test edit of a nested model file\n")
    assert fresh_hash(typical, kit_copy) != before


def test_r9_spiceinit_changes_hash(kit_copy, typical):
    before = decks.deck_hash(typical.texts.values(), kit_copy)
    append(kit_copy.spiceinit, b"* test edit of the spiceinit\n")
    assert fresh_hash(typical, kit_copy) != before


def test_r9_osdi_file_changes_hash(kit_copy, typical):
    before = decks.deck_hash(typical.texts.values(), kit_copy)
    append(kit_copy.osdi / "psp103.osdi", b"\0")
    assert fresh_hash(typical, kit_copy) != before
