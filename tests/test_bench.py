# ======================================================================
# test_bench.py  gates, timings and one real run of the bench
# ======================================================================

import math

import pytest

from newcornerleak import batch, bench, netlist, simulator
from newcornerleak import deck as decks

INV8  = "sg13g2_inv_8"
NAND4 = "sg13g2_nand4_1"
WATTS = 1e-12


def measurement(shared_times, batch_times, shared=None, reference=None, load=0.2,
                op_times=None):
    states = ["0", "1"]
    values = {"0": WATTS, "1": 2 * WATTS}
    return bench.Measurement(INV8, "standby_cold", states, len(shared_times), load,
                             shared_times=list(shared_times),
                             op_times=list(op_times or [0.9 * t for t in shared_times]),
                             shared_values=[dict(shared or values) for _ in shared_times],
                             batch_times=dict(zip(states, batch_times)),
                             batch_values=dict(reference or values))


# ---- ratio gate ------------------------------------------------------

@pytest.mark.parametrize("ratio, passes", [(49.99, False), (50.0, True), (50.01, True),
                                           (math.nan, False), (math.inf, False),
                                           (None, False)])
def test_ratio_gate(ratio, passes):
    assert bench.ratio_passes(ratio) is passes


@pytest.mark.parametrize("batch_ms, passes", [(49.99, False), (50.01, True)])
def test_measurement_gated_on_ratio(batch_ms, passes):
    summary = bench.evaluate(measurement([2e-3], [batch_ms * 1e-3] * 2))
    assert summary.problems == []
    assert summary.ratio == pytest.approx(batch_ms, rel=1e-9, abs=0)
    assert summary.passed is passes


def test_ratio_with_load_spread_over_one_round():
    summary = bench.evaluate(measurement([2e-3], [0.1, 0.1], load=0.2))
    assert summary.with_load == pytest.approx(0.1 / (1e-3 + 0.1), rel=1e-12, abs=0)


# ---- share of time outside the op ------------------------------------

def test_share_outside_the_op_by_hand():
    summary = bench.evaluate(measurement([0.010, 0.010], [0.5, 0.5],
                                         op_times=[0.009, 0.0085]))
    assert summary.problems == []
    assert summary.outside == pytest.approx(0.125, rel=1e-12, abs=0)


@pytest.mark.parametrize("op_times, message", [
    ([0.009],             "1 op timings for 2 rounds"),
    ([0.012, 0.009],      "does not lie within"),
    ([math.nan, 0.009],   "does not lie within"),
    ([0.0, 0.0],          "does not lie within"),
])
def test_wrong_op_timings_fail(op_times, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.outside_share([0.010, 0.010], op_times)


# ---- leakage agreement -----------------------------------------------

@pytest.mark.parametrize("shared_larger", [True, False])
@pytest.mark.parametrize("share, agrees", [(0.9999e-3, True), (1.0001e-3, False)])
def test_agreement_in_both_orders(shared_larger, share, agrees):
    larger, smaller = {"0": WATTS}, {"0": WATTS * (1 - share)}
    shared, reference = (larger, smaller) if shared_larger else (smaller, larger)
    worst, problems = bench.disagreements(["0"], shared, reference, "round 1")
    assert worst == pytest.approx(share, rel=1e-6, abs=0)
    assert (problems == []) is agrees


@pytest.mark.parametrize("shared, reference", [({"0": math.nan}, {"0": WATTS}),
                                               ({"0": WATTS}, {"0": math.nan}),
                                               ({"0": WATTS}, {}),
                                               ({}, {"0": WATTS}),
                                               ({"0": None}, {"0": WATTS})])
def test_missing_or_nan_leakage_fails(shared, reference):
    _, problems = bench.disagreements(["0"], shared, reference, "round 1")
    assert len(problems) == 1


def test_no_states_fails():
    worst, problems = bench.disagreements([], {}, {}, "round 1")
    assert worst is None and problems == ["round 1: no states to compare"]


def test_disagreeing_round_fails_the_bench():
    summary = bench.evaluate(measurement([2e-3], [0.2, 0.2], shared={"0": WATTS, "1": WATTS}))
    assert not summary.passed
    assert len(summary.problems) == 1 and "state 1" in summary.problems[0]


# ---- timings ---------------------------------------------------------

def test_time_per_state():
    assert bench.per_state([0.2, 0.4], 2, 4) == pytest.approx(0.075, rel=1e-12, abs=0)


@pytest.mark.parametrize("durations, count", [([math.nan], 1), ([None], 1), ([0.0], 1),
                                              ([-0.1], 1), ([math.inf], 1), ([0.1], 2),
                                              ([], 0)])
def test_wrong_or_missing_time_fails(durations, count):
    with pytest.raises(bench.BenchError):
        bench.per_state(durations, count, 1)


def test_missing_batch_time_fails_the_bench():
    found = measurement([2e-3], [0.2, 0.2])
    del found.batch_times["1"]
    summary = bench.evaluate(found)
    assert summary.ratio is None and not summary.passed


def test_nan_load_fails_the_bench():
    summary = bench.evaluate(measurement([2e-3], [0.2, 0.2], load=math.nan))
    assert summary.ratio is None and not summary.passed


def test_missing_round_fails_the_bench():
    found = measurement([2e-3, 2e-3], [0.2, 0.2])
    found.shared_values.pop()
    assert not bench.evaluate(found).passed


def test_failed_state_fails_the_bench():
    found = measurement([2e-3], [0.2, 0.2])
    found.problems.append("ngspice -b state 1: stopped early")
    assert not bench.evaluate(found).passed


@pytest.mark.parametrize("rounds", [1, 2, 5, 16, 17])
def test_every_state_runs_once(rounds, kit):
    states = netlist.load_cell(kit, NAND4).states()
    parts  = bench._slices(states, rounds)
    assert len(parts) == rounds and sum(parts, []) == states


# ---- ngspice -b output -----------------------------------------------

@pytest.mark.parametrize("lines", [[],
                                   [f"{batch.MARK} done"],
                                   [f"{batch.MARK} state 0", "i(vdd) = 0x1g",
                                    f"{batch.MARK} end 0", f"{batch.MARK} done"],
                                   [f"{batch.MARK} state 1", f"{batch.MARK} end 1",
                                    f"{batch.MARK} done"]])
def test_garbled_or_empty_output_fails(kit, lines):
    with pytest.raises(bench.BenchError):
        bench.batch_power(netlist.load_cell(kit, INV8), lines, "0", -40, 0.9)


# ---- thread count ----------------------------------------------------

def test_batch_deck_holds_ngspice_to_one_thread(kit):
    cell  = netlist.load_cell(kit, INV8)
    lines = decks.batch_deck(kit, cell, "mos_tt", -40, 0.9, states=["0"]).text.splitlines()
    assert lines[lines.index(".control") + 1] == "set num_threads=1"


# ---- one real run ----------------------------------------------------

@pytest.fixture(scope="module")
def real_run(kit, table, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    cell   = netlist.load_cell(kit, INV8)
    found  = bench.measure(kit, cell, table.corner("standby_cold"), 1, folder)
    return cell, found, folder


@pytest.mark.ngspice
def test_real_run_agrees(real_run):
    cell, found, _ = real_run
    summary = bench.evaluate(found)
    assert summary.problems == []
    assert summary.worst <= bench.AGREEMENT
    assert sorted(found.batch_values) == cell.states()
    for value in (found.load, summary.shared, summary.batch):
        assert simulator.finite(value) and value > 0.0
    assert 0.0 < summary.outside < 1.0
    assert simulator.finite(bench.peak_memory()) and bench.peak_memory() > 0.0


@pytest.mark.ngspice
def test_real_output_read_again(real_run):
    cell, found, folder = real_run
    lines = batch.output_lines((folder / "batch" / "batch.out").read_text())
    power = bench.batch_power(cell, lines, "1", -40, 0.9)
    assert power == pytest.approx(found.batch_values["1"], rel=0, abs=0)


@pytest.mark.ngspice
def test_real_output_with_one_garbled_value_fails(real_run):
    cell, _, folder = real_run
    lines = batch.output_lines((folder / "batch" / "batch.out").read_text())
    index = next(i for i, line in enumerate(lines) if line.startswith("i(vdd) = "))
    lines[index] = "i(vdd) = 1.2.3e-12"
    with pytest.raises(bench.BenchError):
        bench.batch_power(cell, lines, "1", -40, 0.9)


def test_no_rounds_fail(kit, table, tmp_path):
    with pytest.raises(bench.BenchError):
        bench.measure(kit, netlist.load_cell(kit, INV8), table.corner("standby_cold"), 0,
                      tmp_path)
