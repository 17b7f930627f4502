# ======================================================================
# test_ranking_documents.py  state ranking on the documents' worked gates
# ======================================================================

from pathlib import Path

import pytest

from newcornerleak import netlist, ranking

CASES     = Path(__file__).resolve().parent / "cases"
BACKTRACK = CASES / "backtrack_gates.spice"
THESIS    = CASES / "thesis_gates.spice"

# Neither document gives device sizes, so every case netlist carries the widths of
# the kit's cells of the same function, and a case whose outcome rests on widths
# says so in its reason.
NO_SIZES = "no device sizes given"

GATE_RULES = ("the depth term ranks a further OFF device ahead of any gate current, and an "
              "ON device between OFF devices gets no credit for its gate current, while the "
              "thesis stops at two OFF devices and then ranks by gate current")


def gate(path, name):
    cell = netlist.read_subckt(path, name)
    cell.inputs  = [port for port in cell.ports if port not in ("Y", "VDD", "VSS")]
    cell.outputs = ["Y"]
    return cell


def keys(path, name, gate_term=True):
    """Keys of every state; without the gate term, which comes last, when asked."""
    found = ranking.scores(gate(path, name))
    return {state: score.key if gate_term else score.key[:-1]
            for state, score in found.items()}


def rising(table, states):
    """The given states from least to greatest key, each group of equal keys as a list."""
    return [[s for s in group if s in states] for group in reversed(ranking.order(table))
            if any(s in states for s in group)]


def below_one_fewer(table, off):
    """For each count of OFF inputs from the most down to two, whether every state
    with that count ranks below every state with one fewer; off is the input value
    that turns a device of the stack OFF."""
    by_count = {}
    for state in table:
        by_count.setdefault(state.count(off), []).append(state)
    return [max(table[s] for s in by_count[count]) < min(table[s] for s in by_count[count - 1])
            for count in sorted(by_count, reverse=True) if count >= 2]


# ---- minimum states ---------------------------------------------------
#
# Each row: document and section, case netlist, the minimum that the
# document gives, and whether the document counts gate current.

MINIMA = [
    pytest.param("backtrack paper, sections 2 (Table 1) and 5", BACKTRACK, "backtrack_nand2",
                 "00", True, id="backtrack-nand2"),
    pytest.param("backtrack paper, section 6", BACKTRACK, "backtrack_nor2", "11", True,
                 id="backtrack-nor2"),
    pytest.param("leakage thesis, section 4.1.1 (Table 2, subthreshold only)", THESIS,
                 "thesis_nand4", "0000", False, id="thesis-nand4-subthreshold"),
    pytest.param("leakage thesis, sections 4.2 (Table 4) and 4.3 (PMOS stacks all OFF)",
                 THESIS, "thesis_nor4", "1111", True, id="thesis-nor4"),
    pytest.param("leakage thesis, section 4.3, steps 1 and 2", THESIS, "thesis_nand3", "100",
                 True, id="thesis-nand3",
                 marks=pytest.mark.xfail(strict=True, reason="predicted 000: " + GATE_RULES)),
    pytest.param("leakage thesis, sections 4.1.2 (Table 3) and 4.3, step 3", THESIS,
                 "thesis_nand4", "1010", True, id="thesis-nand4-total",
                 marks=pytest.mark.xfail(strict=True, reason="predicted 0000: " + GATE_RULES)),
    pytest.param("leakage thesis, section 4.3, step 4", THESIS, "thesis_nand5", "11010", True,
                 id="thesis-nand5",
                 marks=pytest.mark.xfail(strict=True, reason="predicted 00000: " + GATE_RULES)),
]


@pytest.mark.parametrize("source, path, name, least, gate_term", MINIMA)
def test_predicted_minimum_of_the_document(source, path, name, least, gate_term):
    # No device sizes given: widths of the kit's cells.
    assert ranking.order(keys(path, name, gate_term))[-1] == [least], source


# ---- the backtrack paper ---------------------------------------------

def test_backtrack_nand2_order_of_table_1():
    # Section 2, Table 1: 00 (2.42 pW) < 10 (21.5 pW) < 01 (26.1 pW) < 11 (30.9 pW).
    # No device sizes given, and the order of 10 and 01 rests on A at the top of the
    # stack, as in the kit's cell.
    assert rising(keys(BACKTRACK, "backtrack_nand2"), {"00", "01", "10", "11"}) == \
        [["00"], ["10"], ["01"], ["11"]]


@pytest.mark.parametrize("state, leaking", [("00", ()), ("01", ("XN0",)), ("10", ("XN1",)),
                                            ("11", ("XP0", "XP1"))])
def test_backtrack_nand2_devices_at_the_full_supply(state, leaking):
    # Section 4: the search keeps the OFF devices of paths with one OFF device and
    # backtracks at a second, so 00 keeps none.
    assert ranking.scores(gate(BACKTRACK, "backtrack_nand2"))[state].full == leaking


# ---- the leakage thesis, four-input NAND -----------------------------

# Section 4.1.1, Table 2, subthreshold current in nA from least to greatest.
TABLE_2 = [["0000"], ["1000"], ["0001", "0010", "0100"], ["1100"], ["1001", "1010"], ["0011"]]


def test_thesis_nand4_subthreshold_order_of_table_2():
    # No device sizes given. Case study 1 counts subthreshold current only, so the key
    # is compared without its gate term. 0.296 < 0.400 < 0.413 (three) < 0.798 <
    # 0.809 (two) < 0.879.
    table = keys(THESIS, "thesis_nand4", gate_term=False)
    assert rising(table, {s for group in TABLE_2 for s in group}) == TABLE_2


def test_thesis_nand4_more_off_devices_rank_lower():
    # Section 4.1.1, observation 1: 4 OFF < 3 OFF < 2 OFF < 1 OFF in the NMOS stack.
    table = keys(THESIS, "thesis_nand4")
    assert below_one_fewer({s: k for s, k in table.items() if "0" in s}, "0") == \
        [True, True, True]


def test_thesis_nand4_on_top_device_lowers_the_stack_below_it():
    # Section 4.1.1, observation 2, for a fixed number of OFF devices: 1000 lies below
    # 0001, 0010 and 0100, and 1100 below 1001 and 1010 below 0011.
    found = ranking.scores(gate(THESIS, "thesis_nand4"))
    position = {state: (score.position,) for state, score in found.items()}
    assert rising(position, {"1000", "0001", "0010", "0100"}) == \
        [["1000"], ["0001", "0010", "0100"]]
    assert rising(position, {"1100", "1001", "1010", "0011"}) == \
        [["1100"], ["1001", "1010"], ["0011"]]


def test_thesis_nand4_single_off_device_lower_in_the_stack_ranks_lower():
    # Section 4.1.1, observation 2: 0111 > 1011 > 1101 > 1110.
    assert rising(keys(THESIS, "thesis_nand4"), {"0111", "1011", "1101", "1110"}) == \
        [["1110"], ["1101"], ["1011"], ["0111"]]


@pytest.mark.xfail(strict=True, reason=f"{NO_SIZES}: the base score weighs width alone, and "
                   "the kit's widths give 1111 four PMOS (4480 nm) against one NMOS (740 nm) "
                   "in 0111")
def test_thesis_nand4_all_pmos_below_one_nmos():
    # Section 4.1.1, observation 3: 1111 leaks less than 0111 with the thesis's sizes.
    table = keys(THESIS, "thesis_nand4")
    assert table["1111"] < table["0111"]


@pytest.mark.xfail(strict=True, reason="0000 ranks lowest: " + GATE_RULES)
def test_thesis_nand4_top_on_stacks_lowest_of_table_3():
    # Section 4.1.2, Table 3: with gate current counted, the four stacked states whose
    # top device is ON (1010, 1000, 1100, 1001) leak least.
    table  = keys(THESIS, "thesis_nand4")
    top_on = {"1000", "1001", "1010", "1100"}
    others = {s for s in table if s.count("0") >= 2} - top_on
    assert max(table[s] for s in top_on) < min(table[s] for s in others)


# ---- the leakage thesis, five-input NAND -----------------------------

def test_thesis_nand5_on_devices_at_the_top_rank_lower():
    # Section 4.3, step 4: turn ON as many devices at the top as possible, so 11010
    # ranks below 10110, whose second ON device sits between the OFF devices.
    table = keys(THESIS, "thesis_nand5")
    assert table["11010"] < table["10110"]


# ---- the leakage thesis, four-input NOR ------------------------------

def test_thesis_nor4_more_off_pmos_rank_lower():
    # Sections 4.2 and 4.3: 4 OFF < 3 OFF < 2 OFF < 1 OFF in the PMOS stack.
    table = keys(THESIS, "thesis_nor4")
    assert below_one_fewer({s: k for s, k in table.items() if "1" in s}, "1") == \
        [True, True, True]


@pytest.mark.parametrize("states, expected", [
    ({"1001", "0101", "0011"},         [["1001"], ["0101"], ["0011"]]),
    ({"1000", "0100", "0010", "0001"}, [["1000"], ["0100"], ["0010"], ["0001"]]),
])
def test_thesis_nor4_rows_of_table_4(states, expected):
    # Section 4.2, Table 4, total current in nA: 0.375 < 0.408 < 0.442 with two OFF
    # devices, 7.696 < 8.433 < 10.28 < 36.282 with one.
    assert rising(keys(THESIS, "thesis_nor4"), states) == expected


@pytest.mark.xfail(strict=True, reason=f"{NO_SIZES}: the base score weighs width alone, and "
                   "the kit's widths give 0000 four NMOS (2960 nm) against one PMOS (1120 nm) "
                   "in 0001")
def test_thesis_nor4_all_nmos_below_the_top_pmos():
    # Section 4.2, Table 4: 0000 (34.075 nA) leaks less than 0001 (36.282 nA).
    table = keys(THESIS, "thesis_nor4")
    assert table["0000"] < table["0001"]
