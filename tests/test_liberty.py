# ======================================================================
# test_liberty.py  functions, when strings and written libraries
# ======================================================================

import itertools
import json
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from newcornerleak import liberty

TINY   = Path(__file__).resolve().parent / "cases" / "standby_tiny.lib"
NAND4  = "sg13g2_nand4_1"
INV8   = "sg13g2_inv_8"
CORNER = "typ_1p20V_25C"

INV8_RECORDS = {"0": {"power": 321.259e-12, "state": "0"},
                "1": {"power": 187.431e-12, "state": "1"}}


def table_of(function, count):
    return tuple(int(function(*bits)) for bits in itertools.product((0, 1), repeat=count))


def shipped_attribute(kit, key):
    text = kit.shipped_lib(liberty.HEADER_FILE).read_text()
    return re.search(rf"^\s*{key}\s*:\s*([^;]+?)\s*;", text, re.MULTILINE).group(1)


@pytest.fixture
def written(tmp_path, kit, table, cell):
    path = tmp_path / f"{INV8}.lib"
    liberty.write(path, kit, cell(INV8), table.corner(CORNER), INV8_RECORDS)
    return path


# ---- function syntax -------------------------------------------------

FUNCTIONS = [
    ("!(A*B*C*D)",      ["A", "B", "C", "D"],     lambda a, b, c, d: not (a and b and c and d)),
    ("A B + C'",        ["A", "B", "C"],          lambda a, b, c: (a and b) or not c),
    ("(A1&A2)|(B1&B2)", ["A1", "A2", "B1", "B2"], lambda a, b, c, d: (a and b) or (c and d)),
    ("A^B",             ["A", "B"],               lambda a, b: a != b),
    ("!A",              ["A"],                    lambda a: not a),
]


@pytest.mark.parametrize("text, pins, function", FUNCTIONS)
def test_truth_table(text, pins, function):
    tree = liberty.parse_function(text)
    assert liberty.truth_table(tree, pins) == table_of(function, len(pins))


def test_quoted_function():
    tree = liberty.parse_function('"!A"')
    assert liberty.truth_table(tree, ["A"]) == (1, 0)


def test_xor_binds_tighter_than_and():
    expected = table_of(lambda a, b, c: (a != b) and c, 3)
    assert liberty.truth_table(liberty.parse_function("A^B*C"), ["A", "B", "C"]) == expected


@pytest.mark.parametrize("text", ["A &", "(A|B", "A $ B"])
def test_garbled_function(text):
    with pytest.raises(liberty.LibertyError):
        liberty.parse_function(text)


# ---- minimising ------------------------------------------------------

@pytest.mark.parametrize("table", list(itertools.product((0, 1), repeat=4)))
def test_minimise_two_inputs(table):
    text = liberty.minimise(["A", "B"], table)
    assert liberty.truth_table(liberty.parse_function(text), ["A", "B"]) == table


def test_minimise_nand4():
    pins  = ["A", "B", "C", "D"]
    table = table_of(lambda a, b, c, d: not (a and b and c and d), 4)
    text  = liberty.minimise(pins, table)
    assert liberty.truth_table(liberty.parse_function(text), pins) == table


# ---- shipped functions -----------------------------------------------

@pytest.mark.parametrize("name", [INV8, NAND4])
def test_derived_function_matches_kit(kit, cell, name):
    logic = cell(name)
    _, table = liberty.derive_function(logic, "Y")
    shipped = liberty.check_function(kit, logic, "Y", table)
    assert liberty.truth_table(liberty.parse_function(shipped), logic.inputs) == table


def test_wrong_table_refused(kit, cell):
    with pytest.raises(liberty.LibertyError, match="truth table"):
        liberty.check_function(kit, cell(INV8), "Y", (0, 1))


# ---- when strings ----------------------------------------------------

def test_when_round_trip(cell):
    nand4 = cell(NAND4)
    back = [liberty.state_of_when(liberty.when(nand4, s), nand4.inputs) for s in nand4.states()]
    assert back == nand4.states()


def test_shipped_when_drops_output():
    assert liberty.state_of_when('"!A&!B&!C&D&Y"', ["A", "B", "C", "D"], drop=("Y",)) == "0001"


def test_when_missing_input():
    with pytest.raises(liberty.LibertyError, match="every input"):
        liberty.state_of_when("A&B&C", ["A", "B", "C", "D"])


@pytest.mark.parametrize("text, state", [("A*!B", "10"), ("(!A * B)", "01"), ("A B'", "10"),
                                         ("!A&!B&Y", "00")])
def test_when_in_every_and_spelling(text, state):
    assert liberty.state_of_when(text, ["A", "B"], drop=("Y",)) == state


@pytest.mark.parametrize("text", ["A|B", "A^B", "!(A&B)", "A&(B|!B)", "A&1&B"])
def test_when_that_is_no_product_of_literals(text):
    with pytest.raises(liberty.LibertyError, match="not a product"):
        liberty.state_of_when(text, ["A", "B"])


def test_when_garbled():
    with pytest.raises(liberty.LibertyError):
        liberty.state_of_when("A&&B", ["A", "B"])


def test_when_repeated_input():
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.state_of_when("A&B&C&D&A", ["A", "B", "C", "D"])


def test_when_naming_an_unknown_pin_names_the_pin_and_the_inputs():
    with pytest.raises(liberty.LibertyError,
                       match=r"'!Q', because pin Q is not an input \(A, B\)"):
        liberty.state_of_when("A&!Q", ["A", "B"])


def test_when_naming_an_unknown_pin_names_the_file_and_the_cell(tmp_path):
    text = TINY.read_text()
    assert text.count('when : "A&!B";') == 1
    path = tmp_path / "unknown_pin.lib"
    path.write_text(text.replace('when : "A&!B";', 'when : "A&!Q";'))
    _, library = liberty.read(path)
    group = library.get_group("cell", "sg13g2_nand2_1")
    with pytest.raises(liberty.LibertyError) as caught:
        liberty.leakage_states(path, group, ["A", "B"], 1e-9)
    assert str(caught.value).startswith(f"{path}: cell sg13g2_nand2_1, leakage_power group 3 "
                                        "of 4: when 'A&!Q'")
    assert "pin Q" in str(caught.value)


# ---- writing ---------------------------------------------------------

def test_written_states_read_back(written, cell):
    values, _ = liberty.read_states(written, cell(INV8))
    for state, record in INV8_RECORDS.items():
        assert values[state] == pytest.approx(record["power"], rel=1e-4, abs=0)


def test_written_mean(written, cell):
    _, mean = liberty.read_states(written, cell(INV8))
    expected = sum(r["power"] for r in INV8_RECORDS.values()) / len(INV8_RECORDS)
    assert mean == pytest.approx(expected, rel=1e-6, abs=0)


def test_written_power_unit(written):
    library = parse_liberty(written.read_text())
    assert liberty.unquote(library["leakage_power_unit"]) == "1pW"


def test_written_thresholds(written, kit):
    library = parse_liberty(written.read_text())
    for key in liberty.THRESHOLD_KEYS:
        assert float(library[key]) == float(shipped_attribute(kit, key)), key


def test_write_missing_state(tmp_path, kit, table, cell):
    with pytest.raises(liberty.LibertyError, match="no record"):
        liberty.write(tmp_path / "partial.lib", kit, cell(INV8), table.corner(CORNER),
                      {"0": INV8_RECORDS["0"]})


# ---- power units -----------------------------------------------------

@pytest.mark.parametrize("unit, scale", [("1pW", 1e-12), ("1nW", 1e-9), ('"1pW"', 1e-12)])
def test_power_scale(unit, scale):
    assert liberty.power_scale(unit) == scale


@pytest.mark.parametrize("unit", ["1pA", "pW", "1 watt"])
def test_garbled_power_unit(unit):
    with pytest.raises(liberty.LibertyError, match="not a power unit"):
        liberty.power_scale(unit)


# ---- kit facts -------------------------------------------------------

def test_kit_facts_give_the_library_of_the_kit_read(kit, cell, table, tmp_path):
    facts = tmp_path / "facts.json"
    facts.write_text(json.dumps(liberty.kit_facts(kit, [INV8])))
    header, shipped = liberty.load_facts(facts, INV8)
    assert shipped == {"Y": "!(A)"}
    direct = tmp_path / "direct.lib"
    cached = tmp_path / "cached.lib"
    liberty.write(direct, kit, cell(INV8), table.corner(CORNER), INV8_RECORDS)
    liberty.write(cached, kit, cell(INV8), table.corner(CORNER), INV8_RECORDS, header, shipped)
    assert cached.read_text() == direct.read_text()


@pytest.mark.parametrize("change, message", [
    (lambda d: d.clear(),                                     "the header lacks"),
    (lambda d: d["header"].pop("time_unit"),                  "the header lacks"),
    (lambda d: d["header"].update(capacitive_load_unit=[float("nan"), "pf"]),
     "is not a positive number"),
    (lambda d: d["functions"].pop(INV8),                      "holds no shipped functions"),
])
def test_faulty_kit_facts_fail(kit, tmp_path, change, message):
    data = liberty.kit_facts(kit, [INV8])
    change(data)
    facts = tmp_path / "facts.json"
    facts.write_text(json.dumps(data))
    with pytest.raises(liberty.LibertyError, match=rf"{re.escape(str(facts))}: .*{message}"):
        liberty.load_facts(facts, INV8)


def test_garbled_or_missing_kit_facts_fail(tmp_path):
    facts = tmp_path / "facts.json"
    with pytest.raises(liberty.LibertyError, match="kit facts are missing"):
        liberty.load_facts(facts, INV8)
    facts.write_text('{"header": ')
    with pytest.raises(liberty.LibertyError, match="kit facts cannot be read"):
        liberty.load_facts(facts, INV8)
