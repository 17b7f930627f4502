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
    ("nokit_leakage_no_when.lib",      "sg13g2_inv_8 has a leakage_power .*no when"),
    ("nokit_leakage_twice.lib",        "sg13g2_inv_8 state 1 "),
    ("nokit_leakage_missing.lib",      r"sg13g2_inv_8 has no value for states \['0'\]"),
    ("nokit_leakage_no_unit.lib",      "no leakage_power_unit"),
    ("nokit_leakage_garbled_when.lib", "when '!A&Q': cannot read literal 'Q'"),
])
def test_faulty_table_fails(nokit, cell, filename, message):
    with pytest.raises((KitCompareError, LibertyError), match=message):
        shipped_states(nokit, cell(INV8), filename)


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
