# ======================================================================
# test_kit.py  written leakage against the kit's shipped tables
# ======================================================================

import dataclasses
import itertools
from pathlib import Path

import pytest

from newcornerleak.kit import (KitCompareError, StateError, compare, gate, median_error,
                               shipped_states)
from newcornerleak.liberty import LibertyError

CASES   = Path(__file__).resolve().parent / "cases"
NAND4   = "sg13g2_nand4_1"
INV8    = "sg13g2_inv_8"
SHIPPED = "sg13g2_stdcell_typ_1p20V_25C.lib"


def errors_of(values):
    return [StateError("sg13g2_inv_8", f"{i:b}", 1.0 + value, 1.0)
            for i, value in enumerate(values)]


# ---- shipped tables --------------------------------------------------

def test_nand4_has_sixteen_states(kit, cell):
    values = shipped_states(kit, cell(NAND4), SHIPPED)
    assert sorted(values) == cell(NAND4).states()


def test_nand4_largest_state(kit, cell):
    values = shipped_states(kit, cell(NAND4), SHIPPED)
    assert max(values, key=values.get) == "1111"
    assert 300e-12 < values["1111"] < 360e-12


# ---- small shipped tables --------------------------------------------

@pytest.fixture(scope="module")
def nokit(kit):
    """The kit with its Liberty folder moved to the test cases."""
    return dataclasses.replace(kit, liberty=CASES)


def test_small_table_reads_in_its_unit(nokit, cell):
    values = shipped_states(nokit, cell(INV8), "nokit_leakage.lib")
    assert sorted(values) == ["0", "1"]
    assert values["1"] == pytest.approx(625e-12, rel=1e-12, abs=0)
    assert values["0"] == pytest.approx(375e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("filename, message", [
    ("nokit_leakage_no_when.lib",      "sg13g2_inv_8, leakage_power group 2 of 2 has no when"),
    ("nokit_leakage_missing.lib",      r"sg13g2_inv_8: no leakage_power group covers states "
                                       r"\['0'\]"),
    ("nokit_leakage_no_unit.lib",      "nokit_leakage_no_unit.lib: leakage_power_unit None"),
    ("nokit_leakage_garbled_when.lib", "when '!A&Q' names Q, which is no pin of the cell"),
])
def test_faulty_table_fails(nokit, cell, filename, message):
    with pytest.raises((KitCompareError, LibertyError), match=message):
        shipped_states(nokit, cell(INV8), filename)


# Two groups that cover one state with the same value are no conflict.
def test_state_covered_twice_with_one_value_is_read(nokit, cell):
    values = shipped_states(nokit, cell(INV8), "nokit_leakage_twice.lib")
    assert values["1"] == pytest.approx(625e-12, rel=1e-12, abs=0)


# ---- groups that cover several states ---------------------------------

NOR2   = "sg13g2_nor2_1"
GROUPS = {"A":       "      value : 0.25;\n      when : \"A\";",
          "!A&!B&Y": "      value : 0.125;\n      when : \"!A&!B&Y\";",
          "!A&B":    "      value : 0.5;\n      when : \"!A&B\";"}


def nor2_table(folder, order, changes=()):
    """The NOR2 case with its groups in the given order and some texts changed."""
    text = (CASES / "nokit_leakage_nor2.lib").read_text()
    blocks = [f"    leakage_power () {{\n{GROUPS[name]}\n    }}\n" for name in GROUPS]
    body = "".join(blocks)
    assert body in text
    ordered = "".join(f"    leakage_power () {{\n{GROUPS[name]}\n    }}\n" for name in order)
    text = text.replace(body, ordered)
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    (folder / "nor2.lib").write_text(text)
    return "nor2.lib"


@pytest.mark.parametrize("order", [list(GROUPS), list(reversed(GROUPS))])
def test_group_covering_two_states_gives_both_its_value(nokit, cell, tmp_path, order):
    table  = dataclasses.replace(nokit, liberty=tmp_path)
    values = shipped_states(table, cell(NOR2), nor2_table(tmp_path, order))
    assert values == {"00": pytest.approx(125e-12, rel=1e-12, abs=0),
                      "01": pytest.approx(500e-12, rel=1e-12, abs=0),
                      "10": pytest.approx(250e-12, rel=1e-12, abs=0),
                      "11": pytest.approx(250e-12, rel=1e-12, abs=0)}


@pytest.mark.parametrize("order", [list(GROUPS), list(reversed(GROUPS))])
def test_state_covered_twice_with_two_values_fails(nokit, cell, tmp_path, order):
    table = dataclasses.replace(nokit, liberty=tmp_path)
    name  = nor2_table(tmp_path, order, [('when : "!A&B";', 'when : "B";')])
    with pytest.raises(KitCompareError, match=r"sg13g2_nor2_1: state 11 is covered by group "
                                              r"\d \(.*\) and group \d \(.*\) with different"):
        shipped_states(table, cell(NOR2), name)


@pytest.mark.parametrize("order", [list(GROUPS), list(reversed(GROUPS))])
def test_state_covered_by_no_group_fails(nokit, cell, tmp_path, order):
    table = dataclasses.replace(nokit, liberty=tmp_path)
    name  = nor2_table(tmp_path, order, [('when : "A";', 'when : "A&B";')])
    with pytest.raises(KitCompareError, match=r"sg13g2_nor2_1: no leakage_power group covers "
                                              r"states \['10'\]"):
        shipped_states(table, cell(NOR2), name)


def test_group_whose_output_literal_fits_no_state_fails(nokit, cell, tmp_path):
    table = dataclasses.replace(nokit, liberty=tmp_path)
    name  = nor2_table(tmp_path, list(GROUPS), [('"!A&!B&Y"', '"!A&!B&!Y"')])
    with pytest.raises(KitCompareError, match=r"group 2 of 3: when \"!A&!B&!Y\" covers no state"):
        shipped_states(table, cell(NOR2), name)


# The kit's sg13g2_nor3_1 has 7 groups for 8 states, one of them "B&C".
def test_kit_nor3_group_b_and_c_covers_two_states(kit, cell):
    values = shipped_states(kit, cell("sg13g2_nor3_1"), SHIPPED)
    assert sorted(values) == cell("sg13g2_nor3_1").states()
    assert values["011"] == values["111"] == pytest.approx(87.8155e-12, rel=1e-9, abs=0)
    assert len(set(values.values())) == 7


# The kit's sg13g2_a221oi_1 has 27 groups for 32 states. One is the sum of
# four products "A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1"
# with the value 154.718 pW, which it shares with the group of 01100. Its
# products cover 10000 and 10010, 01000 and 01010, 00100, and 00010 and 01010.
def test_kit_a221oi_sum_of_products_covers_its_states(kit, cell):
    a221oi = cell("sg13g2_a221oi_1")
    values = shipped_states(kit, a221oi, SHIPPED)
    assert sorted(values) == a221oi.states()
    shared = {state for state, value in values.items()
              if value == pytest.approx(154.718e-12, rel=1e-9, abs=0)}
    assert shared == {"10000", "10010", "01000", "01010", "00100", "00010", "01100"}


# ---- comparison ------------------------------------------------------

def test_state_sets_differ():
    with pytest.raises(KitCompareError, match="differ"):
        compare({"0": 1e-10, "1": 2e-10}, {"0": 1e-10}, "sg13g2_inv_8")


def test_zero_kit_value():
    with pytest.raises(KitCompareError, match="kit value 0.0 is not"):
        compare({"0": 1e-10, "1": 2e-10}, {"0": 1e-10, "1": 0.0}, "sg13g2_inv_8")


def test_relative_error():
    errors = compare({"0": 1.5e-10}, {"0": 1e-10}, "sg13g2_inv_8")
    assert errors[0].error == pytest.approx(0.5, rel=1e-12)


# ---- median gate -----------------------------------------------------

def test_median_just_past_bound_fails():
    passed, median = gate(errors_of([0.1, 0.4001, -0.9]))
    assert not passed and median == pytest.approx(0.4001, rel=1e-9)


def test_median_just_inside_bound_passes():
    passed, median = gate(errors_of([0.1, -0.3999, 0.9]))
    assert passed and median == pytest.approx(0.3999, rel=1e-9)


def test_median_ignores_order():
    values = [0.05, -0.6, 0.3, 0.45]
    medians = {median_error(errors_of(order))
               for order in itertools.permutations(values)}
    assert len(medians) == 1 and medians.pop() == pytest.approx(0.375, rel=1e-9)


def test_median_of_nothing():
    with pytest.raises(KitCompareError):
        median_error([])
