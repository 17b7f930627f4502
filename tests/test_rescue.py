# ======================================================================
# test_rescue.py  solve ladder, diagonal gmin reset, batch retries
# ======================================================================

import pytest

from newcornerleak import batch, deck, netlist, simulator

pytestmark = pytest.mark.ngspice


@pytest.fixture(scope="module")
def engine(kit, tmp_path_factory):
    return simulator.engine(tmp_path_factory.mktemp("rescue_run"), kit)


@pytest.fixture(scope="module")
def inverter(kit):
    return netlist.load_cell(kit, "sg13g2_inv_8")


def session(engine, kit, cell, temp, vdd):
    return simulator.Session(engine, cell, deck.cell_deck(kit, cell, "mos_tt", temp, vdd, "test"),
                             temp, vdd)


# ---- output lines of ngspice -b --------------------------------------

def test_note_sharing_a_progress_line_is_split_off():
    text = " Reference value :  0.00000e+00Note: Starting dynamic gmin stepping\nx = 1\r"
    assert batch.output_lines(text) == ["Reference value :  0.00000e+00",
                                        "Note: Starting dynamic gmin stepping", "x = 1"]


# ---- solve ladder ----------------------------------------------------

def test_klu_alone_fails_inverter_high_at_110C(engine, kit, inverter):
    with pytest.raises(simulator.RejectedState):
        session(engine, kit, inverter, 110, 1.05).solve(simulator.Point("1", 110, 1.05))


def test_ladder_reaches_inverter_high_at_110C_with_sparse(engine, kit, inverter):
    records, failures = session(engine, kit, inverter, 110, 1.05).solve_group(
        [simulator.Point(s, 110, 1.05) for s in inverter.states()])
    assert failures == {}
    assert records["1"]["solver"] == "sparse"
    assert simulator.check_record(inverter, records["1"]) == []


@pytest.fixture(scope="module")
def cold_centre(engine, kit, inverter, tmp_path_factory):
    records, failures = session(engine, kit, inverter, -32.5, 0.8).solve_group(
        [simulator.Point(s, -32.5, 0.8) for s in inverter.states()])
    folder = tmp_path_factory.mktemp("rescue_batch")
    references = batch.reference(kit, inverter, "mos_tt", -32.5, [0.8], folder / "cache",
                                 folder / "run")
    return records, failures, references


def test_last_rung_solves_at_abstol_1e15(cold_centre, inverter):
    records, failures, _ = cold_centre
    assert failures == {}
    assert records["1"]["abstol"] == 1e-15
    assert records["0"]["abstol"] == 1e-16
    assert simulator.check_record(inverter, records["1"]) == []


def test_last_rung_agrees_with_the_batch_run(cold_centre):
    records, _, references = cold_centre
    batch_one = references[simulator.record_key("1", -32.5, 0.8)]
    assert "abstol 1e-15" in batch_one["start"]
    assert records["1"]["power"] == pytest.approx(batch_one["power"], rel=1e-3, abs=0)
    assert records["0"]["power"] != pytest.approx(batch_one["power"], rel=0.2, abs=0)


# ---- diagonal gmin after source stepping -----------------------------

@pytest.fixture(scope="module")
def nor4(kit):
    return netlist.load_cell(kit, "sg13g2_nor4_2")


def _high_input_residual(cell, record):
    residuals = simulator.net_residuals(cell, record)
    return max(abs(residuals[pin][0]) for pin, level in record["levels"].items()
               if pin in cell.inputs and level > 0)


def _after_source_stepping(engine, kit, cell, release):
    run = session(engine, kit, cell, 95, 0.85)
    if not release:
        run._release = lambda: run.ng.command("destroy all")
    stepped = run.solve(simulator.Point("1001", 95, 0.85))
    assert stepped["converged"] == "source stepping"
    return run.solve(simulator.Point("1011", 95, 0.85))


def test_reset_after_source_stepping_leaves_no_shunt(engine, kit, nor4):
    assert _high_input_residual(nor4, _after_source_stepping(engine, kit, nor4, True)) < 1e-16


def test_without_the_reset_each_high_input_leaks_to_ground(engine, kit, nor4):
    record = _after_source_stepping(engine, kit, nor4, False)
    assert _high_input_residual(nor4, record) > 1e-15
