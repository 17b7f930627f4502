# ======================================================================
# test_stacks.py  device stacks and their leakage categories
# ======================================================================

import copy
from pathlib import Path

import pytest

from newcornerleak import netlist, records, stacks

ROOT    = Path(__file__).resolve().parent.parent
BUILD   = ROOT / "build"
CASES   = ROOT / "tests" / "cases"
GARBLED = CASES / "garbled_stacks.spice"
CORNER  = "standby_cold"
NAND4   = "sg13g2_nand4_1"
NOR4    = "sg13g2_nor4_2"
A22OI   = "sg13g2_a22oi_1"

NAND4_NMOS = "Y NMOS XN0-XN1-XN2-XN3"
NOR4_PMOS  = "Y PMOS XP3-XP2-XP1-XP0"

QUIET_REPLACED = "gate current not drawn, subthreshold replaced"
QUIET_STACKED  = "gate current not drawn, stack effect"
DRAWN_REPLACED = "gate current drawn, subthreshold replaced"
DRAWN_STACKED  = "gate current drawn, stack effect"
SINGLE         = "no stack effect"
CONDUCTING     = "conducting"

# ---- stacks read from the kit netlists by hand -----------------------

NAMES = {
    "sg13g2_inv_8":   ["Y NMOS XN0", "Y PMOS XP0"],
    "sg13g2_nand4_1": ["Y NMOS XN0-XN1-XN2-XN3",
                       "Y PMOS XP0", "Y PMOS XP1", "Y PMOS XP2", "Y PMOS XP3"],
    "sg13g2_nor4_2":  ["Y NMOS XN0", "Y NMOS XN1", "Y NMOS XN2", "Y NMOS XN3",
                       "Y PMOS XP3-XP2-XP1-XP0"],
    "sg13g2_a22oi_1": ["Y NMOS XN0-XN1", "Y NMOS XN2-XN3",
                       "Y PMOS XP1-XP0", "Y PMOS XP1-XP2", "Y PMOS XP3-XP0", "Y PMOS XP3-XP2"],
    "sg13g2_mux2_1":  ["X NMOS XN5", "X PMOS XP5", "Sb NMOS XN0", "Sb PMOS XP0",
                       "net6 NMOS XN1-XN2", "net6 NMOS XN3-XN4",
                       "net6 PMOS XP2-XP1", "net6 PMOS XP4-XP3"],
    "sg13g2_xor2_1":  ["X NMOS XN2", "X NMOS XN3-XN4", "X PMOS XP3-XP2", "X PMOS XP3-XP4",
                       "net1 NMOS XN0", "net1 NMOS XN1", "net1 PMOS XP1-XP0"],
    "sg13g2_nand2_1": ["Y NMOS XN0-XN1", "Y PMOS XP0", "Y PMOS XP1"],
    "sg13g2_buf_1":   ["X NMOS XN1", "X PMOS XP1", "net1 NMOS XN0", "net1 PMOS XP0"],
}


@pytest.mark.parametrize("name", sorted(NAMES))
def test_stacks_of_kit_cells(cell, name):
    assert [stack.name for stack in stacks.stacks(cell(name))] == NAMES[name]


def test_nand4_series_chain_runs_from_output_to_ground(cell):
    chain = stacks.stacks(cell(NAND4))[0]
    assert chain.nets == ("Y", "net2", "net3", "net5", "VSS")
    assert [d.nets["g"] for d in chain.devices] == ["A", "B", "C", "D"]


def test_nor4_series_chain_runs_from_output_to_supply(cell):
    chain = stacks.stacks(cell(NOR4))[-1]
    assert chain.nets == ("Y", "net1", "net2", "net3", "VDD")
    assert [d.nets["g"] for d in chain.devices] == ["D", "C", "B", "A"]


def test_mux2_internal_stages(cell):
    found = {stack.name: stack for stack in stacks.stacks(cell("sg13g2_mux2_1"))}
    assert found["net6 NMOS XN3-XN4"].nets == ("net6", "net3", "VSS")
    assert found["net6 PMOS XP4-XP3"].nets == ("net6", "net5", "VDD")
    assert found["X PMOS XP5"].devices[0].nets["g"] == "net6"


# ---- garbled netlists ------------------------------------------------

def garbled(name, inputs, output):
    cell = netlist.read_subckt(GARBLED, name)
    cell.inputs, cell.outputs = inputs, [output]
    return cell


@pytest.mark.parametrize("name, inputs, output, message", [
    ("floating_device",  ["A", "B"], "Y", "device XN2 lies on no stack"),
    ("dangling_device",  ["A", "B"], "Y", "device XN2 lies on no stack"),
    ("between_stages",   ["A", "B"], "X", "device XN2 lies on no stack"),
    ("through_input",    ["A", "B"], "Y", "device XN1 lies on no stack"),
    ("no_pull_down",     ["A"],      "Y", "stage output Y has no NMOS path to VSS"),
    ("undriven_output",  ["A"],      "Y", "output Y is the channel end of no device"),
])
def test_garbled_netlist_fails(name, inputs, output, message):
    with pytest.raises(stacks.StackError, match=message):
        stacks.stacks(garbled(name, inputs, output))


def test_stack_of_another_cell_fails(cell):
    foreign = stacks.stacks(cell("sg13g2_nand2_1"))[0]
    record  = built(cell(NAND4))["1111"]
    with pytest.raises(stacks.StackError, match="holds device XN0, which the cell does not"):
        stacks.category(foreign, cell(NAND4), record)


# ---- built records ---------------------------------------------------

def built(cell):
    path = records.records_path(BUILD, CORNER, cell.name)
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make before the tests")
    return records.read_json(path, f"records of {cell.name}")["records"]


def stack_named(cell, name):
    return next(stack for stack in stacks.stacks(cell) if stack.name == name)


def nand4_category(cell, state, **volts):
    nand4  = cell(NAND4)
    record = copy.deepcopy(built(nand4)[state])
    record["voltages"].update(volts)
    return stacks.category(stack_named(nand4, NAND4_NMOS), nand4, record)


def nor4_category(cell, state, **volts):
    nor4   = cell(NOR4)
    record = copy.deepcopy(built(nor4)[state])
    record["voltages"].update(volts)
    return stacks.category(stack_named(nor4, NOR4_PMOS), nor4, record)


# Inputs A to D gate XN0 (at Y) to XN3 (at VSS), the order of T0 to T3 in the
# leakage thesis, section 4.1.1, so its vectors map one to one.
NAND4_NMOS_CATEGORIES = {
    "0000": DRAWN_STACKED,  "0001": DRAWN_STACKED,  "0010": DRAWN_REPLACED,
    "0011": DRAWN_STACKED,  "0100": DRAWN_REPLACED, "0101": DRAWN_REPLACED,
    "0110": DRAWN_REPLACED, "0111": SINGLE,         "1000": QUIET_STACKED,
    "1001": QUIET_STACKED,  "1010": QUIET_REPLACED, "1011": SINGLE,
    "1100": QUIET_STACKED,  "1101": SINGLE,         "1110": SINGLE,
    "1111": CONDUCTING,
}


@pytest.mark.parametrize("state", sorted(NAND4_NMOS_CATEGORIES))
def test_nand4_nmos_categories_of_thesis_table(cell, state):
    assert nand4_category(cell, state) == NAND4_NMOS_CATEGORIES[state]


def test_nand4_table_of_all_states(cell):
    nand4 = cell(NAND4)
    found = stacks.table(nand4, built(nand4))
    assert sorted(found) == nand4.states()
    assert found["1111"] == {NAND4_NMOS: CONDUCTING, "Y PMOS XP0": SINGLE,
                             "Y PMOS XP1": SINGLE, "Y PMOS XP2": SINGLE, "Y PMOS XP3": SINGLE}
    assert found["0110"] == {NAND4_NMOS: DRAWN_REPLACED, "Y PMOS XP0": CONDUCTING,
                             "Y PMOS XP1": SINGLE, "Y PMOS XP2": SINGLE,
                             "Y PMOS XP3": CONDUCTING}


def test_table_with_a_state_missing_fails(cell):
    nand4 = cell(NAND4)
    held  = dict(built(nand4))
    del held["0101"]
    with pytest.raises(stacks.StackError, match="not the 16 states"):
        stacks.table(nand4, held)


@pytest.mark.parametrize("state, expected", [("1001", DRAWN_REPLACED),
                                             ("0110", QUIET_STACKED),
                                             ("1111", DRAWN_STACKED),
                                             ("0000", CONDUCTING),
                                             ("0001", SINGLE)])
def test_nor4_pmos_categories(cell, state, expected):
    assert nor4_category(cell, state) == expected


def test_top_device_off_with_output_low_draws_no_gate_current(cell):
    a22oi  = cell(A22OI)
    record = built(a22oi)["1100"]
    assert stacks.category(stack_named(a22oi, "Y NMOS XN0-XN1"), a22oi, record) == \
        QUIET_STACKED


# ---- limits at VDD/2 (0.45 V at 0.9 V) -------------------------------

def test_standby_cold_supply_is_the_one_of_the_limits(cell):
    levels = built(cell(NAND4))["1010"]["levels"]
    assert (levels["VDD"], levels["VSS"]) == (0.9, 0.0)


@pytest.mark.parametrize("gate, expected", [(0.450001, QUIET_REPLACED),
                                            (0.449999, QUIET_STACKED)])
def test_nmos_gate_at_half_supply(cell, gate, expected):
    assert nand4_category(cell, "1010", C=gate) == expected


@pytest.mark.parametrize("gate, expected", [(0.449999, CONDUCTING), (0.450001, SINGLE)])
def test_pmos_gate_at_half_supply(cell, gate, expected):
    assert nor4_category(cell, "0000", D=gate) == expected


@pytest.mark.parametrize("drain, expected", [(0.450001, DRAWN_STACKED),
                                             (0.449999, QUIET_STACKED)])
def test_nmos_reverse_gate_drain_voltage_at_half_supply(cell, drain, expected):
    assert nand4_category(cell, "0000", A=0.0, Y=drain) == expected


@pytest.mark.parametrize("drain, expected", [(0.449999, DRAWN_REPLACED),
                                             (0.450001, QUIET_REPLACED)])
def test_pmos_reverse_gate_drain_voltage_at_half_supply(cell, drain, expected):
    assert nor4_category(cell, "1001", D=0.9, Y=drain) == expected


# ---- missing and garbled record values -------------------------------

@pytest.mark.parametrize("net", ["C", "Y"])
def test_missing_voltage_fails_naming_the_net(cell, net):
    nand4  = cell(NAND4)
    record = copy.deepcopy(built(nand4)["1111"])
    del record["voltages"][net]
    with pytest.raises(stacks.StackError, match=f"no voltage of net {net}$"):
        stacks.category(stack_named(nand4, NAND4_NMOS), nand4, record)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "0.9"])
def test_voltage_not_a_finite_number_fails(cell, value):
    with pytest.raises(stacks.StackError, match="voltage of net B is .* not a finite number"):
        nand4_category(cell, "1010", B=value)


def test_missing_supply_level_fails(cell):
    nand4  = cell(NAND4)
    record = copy.deepcopy(built(nand4)["1010"])
    del record["levels"]["VDD"]
    with pytest.raises(stacks.StackError, match="no level of VDD"):
        stacks.category(stack_named(nand4, NAND4_NMOS), nand4, record)


def test_record_without_voltages_fails(cell):
    nand4  = cell(NAND4)
    record = copy.deepcopy(built(nand4)["1010"])
    del record["voltages"]
    with pytest.raises(stacks.StackError, match="record holds no voltages"):
        stacks.category(stack_named(nand4, NAND4_NMOS), nand4, record)


def test_supply_level_not_above_ground_fails(cell):
    nand4  = cell(NAND4)
    record = copy.deepcopy(built(nand4)["1010"])
    record["levels"]["VDD"] = 0.0
    with pytest.raises(stacks.StackError, match="level of VDD .* is not above level of VSS"):
        stacks.category(stack_named(nand4, NAND4_NMOS), nand4, record)
