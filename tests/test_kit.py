# ======================================================================
# test_kit.py  written leakage against the kit's shipped tables
# ======================================================================

import itertools

import pytest

from newcornerleak.kit import (KitCompareError, StateError, compare, gate, median_error,
                               shipped_states)

NAND4   = "sg13g2_nand4_1"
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


# ---- comparison ------------------------------------------------------

def test_state_sets_differ():
    with pytest.raises(KitCompareError, match="differ"):
        compare({"0": 1e-10, "1": 2e-10}, {"0": 1e-10}, "sg13g2_inv_8")


def test_zero_kit_value():
    with pytest.raises(KitCompareError, match="not positive"):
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
