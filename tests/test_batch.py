# ======================================================================
# test_batch.py  ngspice -b reference runs and their output
# ======================================================================

from pathlib import Path

import pytest

from helpers import batch_output
from newcornerleak import batch, netlist, simulator
from newcornerleak import deck as decks

CASES = Path(__file__).resolve().parent / "cases"

TRANSIENT = ["Note: Transient op started", "Note: Transient op finished successfully"]


# ---- fixtures --------------------------------------------------------

@pytest.fixture(scope="session")
def inverter(kit):
    return netlist.load_cell(kit, "sg13g2_inv_8")


@pytest.fixture(scope="session")
def reference_run(kit, inverter, tmp_path_factory):
    folder    = tmp_path_factory.mktemp("reference")
    cache_dir = folder / "cache"
    run_dir   = folder / "run"
    records   = batch.reference(kit, inverter, "mos_tt", 25, [1.2], cache_dir, run_dir)
    return records, cache_dir, run_dir


# ---- helpers ---------------------------------------------------------

def output_lines(cell, records, notes=None, announced="25.000000"):
    """Output of a batch run at 25 C, 1.2 V from records keyed as the cache keys them."""
    return batch_output(cell, {r["state"]: r for r in records.values()}, announced, notes)


# ---- reference runs --------------------------------------------------

@pytest.mark.ngspice
def test_reference_gives_every_state(reference_run, inverter):
    records, _, _ = reference_run
    assert sorted(records) == sorted(simulator.record_key(s, 25, 1.2)
                                     for s in inverter.states())


@pytest.mark.ngspice
def test_reference_records_pass_checks(reference_run, inverter):
    records, _, _ = reference_run
    assert [simulator.check_record(inverter, r) for r in records.values()] == [[], []]


@pytest.mark.ngspice
def test_reference_is_cached(reference_run, kit, inverter, monkeypatch):
    records, cache_dir, run_dir = reference_run

    def refuse(*args, **kwargs):
        raise AssertionError("ngspice ran although the cache holds every state")

    monkeypatch.setattr(batch, "run_deck", refuse)
    again = batch.reference(kit, inverter, "mos_tt", 25, [1.2], cache_dir, run_dir)
    assert {k: r["power"] for k, r in again.items()} == \
           {k: r["power"] for k, r in records.items()}


@pytest.mark.ngspice
def test_run_deck_stopping_early(kit, tmp_path):
    text = (CASES / "batch_quits_early.sp").read_text()
    with pytest.raises(batch.BatchError, match="stopped early"):
        batch.run_deck(kit, text, tmp_path)


@pytest.mark.ngspice
def test_run_deck_ends_with_done_marker(kit, inverter, tmp_path):
    deck  = decks.batch_deck(kit, inverter, "mos_tt", 25, 1.2)
    lines = batch.run_deck(kit, deck.text, tmp_path)
    assert f"{batch.MARK} done" in lines
    assert (tmp_path / "batch.out").is_file()


# ---- sweep decks -----------------------------------------------------

def test_sweep_deck_sets_temperature_and_steps_supplies(kit, inverter):
    text = decks.sweep_deck(kit, inverter, "mos_tt", -32.5, [0.8, 0.9]).text
    assert text.startswith("* newcornerleak sweep sg13g2_inv_8 mos_tt -32.5 C\n")
    assert f".include {kit.spice}\n.temp -32.5\n" in text
    assert [line for line in text.splitlines() if line.startswith("alter VDD")] == \
           ["alter VDD dc=0.8"] * 2 + ["alter VDD dc=0.9"] * 2
    assert text.count("\nop\n") == 4 and text.count(f"write {decks.SWEEP_RAW}\n") == 4


def test_sweep_deck_holds_ngspice_to_one_thread(kit, inverter):
    lines = decks.sweep_deck(kit, inverter, "mos_tt", -40, [0.9]).text.splitlines()
    assert lines[lines.index(".control") + 1] == "set num_threads=1"


def test_sweep_deck_hash_follows_supplies(kit, inverter):
    first = decks.sweep_deck(kit, inverter, "mos_tt", 25, [0.9, 1.2]).hash
    assert first == decks.sweep_deck(kit, inverter, "mos_tt", 25, [0.9, 1.2]).hash
    assert first != decks.sweep_deck(kit, inverter, "mos_tt", 25, [0.9, 1.3]).hash


@pytest.mark.parametrize("supplies", [[], [0.9, 0.9]])
def test_sweep_of_no_or_repeated_supplies_is_refused(inverter, supplies):
    with pytest.raises(decks.DeckError, match="distinct supplies"):
        decks.sweep_ops(inverter, supplies)


@pytest.mark.ngspice
def test_sweep_deck_at_another_temperature_fails(kit, inverter, tmp_path):
    deck = decks.sweep_deck(kit, inverter, "mos_tt", 25, [1.2])
    text = deck.text.replace(".temp 25\n", ".temp 25.001\n")
    ops  = decks.sweep_ops(inverter, [1.2])
    with pytest.raises(batch.BatchError, match="solved at 25.001 C, not 25 C"):
        batch.run_sweep(kit, inverter, text, ops, 25, tmp_path)


@pytest.mark.ngspice
def test_stale_raw_file_is_removed_before_a_sweep(kit, inverter, tmp_path):
    deck = decks.sweep_deck(kit, inverter, "mos_tt", 25, [1.2])
    ops  = decks.sweep_ops(inverter, [1.2])
    (tmp_path / decks.SWEEP_RAW).write_bytes(b"stale")
    records, failures = batch.run_sweep(kit, inverter, deck.text, ops, 25, tmp_path)
    assert failures == {} and len(records) == 2


# State 1 of the inverter at 25 C, 0.9 V fails with KLU at abstol 1e-16, so
# its op writes no plot; the retries reach it at abstol 1e-15 A.
@pytest.fixture(scope="module")
def retried_run(kit, inverter, tmp_path_factory, request):
    folder = tmp_path_factory.mktemp("retried")
    calls  = []
    real   = batch.retry

    def spy(*args):
        calls.append(args[4:6])
        return real(*args)

    patch = pytest.MonkeyPatch()
    patch.setattr(batch, "retry", spy)
    request.addfinalizer(patch.undo)
    records = batch.reference(kit, inverter, "mos_tt", 25, [0.9, 1.2], folder / "cache",
                              folder / "run")
    return records, calls, folder


@pytest.mark.ngspice
def test_failed_state_is_retried_alone(retried_run):
    records, calls, folder = retried_run
    assert calls == [(0.9, "1")]
    assert records[simulator.record_key("1", 25, 0.9)]["start"] == "batch run, abstol 1e-15 A"
    assert {records[simulator.record_key(s, 25, v)]["start"]
            for s, v in [("0", 0.9), ("0", 1.2), ("1", 1.2)]} == {"batch run"}
    assert "op 2" in (folder / "run" / "sweep.out").read_text()


@pytest.mark.ngspice
def test_retried_record_is_cached_with_the_sweep(retried_run, kit, inverter, monkeypatch):
    records, _, folder = retried_run

    def refuse(*args, **kwargs):
        raise AssertionError("ngspice ran although the cache holds every state")

    monkeypatch.setattr(batch, "run_deck", refuse)
    again = batch.reference(kit, inverter, "mos_tt", 25, [0.9, 1.2], folder / "cache",
                            folder / "run")
    assert {k: r["power"] for k, r in again.items()} == \
           {k: r["power"] for k, r in records.items()}


# ---- agreement with printed values -----------------------------------

def _record_values(record):
    values  = dict(record["sources"])
    values.update({f"v {net}": v for net, v in record["voltages"].items()})
    values.update({f"{device} {q}": v for device, currents in record["devices"].items()
                   for q, v in currents.items()})
    return values


# The sweep deck at one supply runs the ops of the print deck in the same
# order, so the two paths read the same solutions.
@pytest.mark.ngspice
def test_raw_values_match_printed_values(kit, tmp_path):
    cell    = netlist.load_cell(kit, "sg13g2_nand4_1")
    sweep   = decks.sweep_deck(kit, cell, "mos_tt", -32.5, [1.3])
    ops     = decks.sweep_ops(cell, [1.3])
    raw, failed = batch.run_sweep(kit, cell, sweep.text, ops, -32.5, tmp_path / "sweep")
    printed = decks.batch_deck(kit, cell, "mos_tt", -32.5, 1.3)
    lines   = batch.run_deck(kit, printed.text, tmp_path / "print")
    text, missed = batch.parse(cell, lines, cell.states(), -32.5, 1.3, decks.SOLVERS[0])
    assert failed == {} and missed == {} and sorted(raw) == sorted(text) and len(raw) == 16
    worst = 0.0
    for key in raw:
        ours, theirs = _record_values(raw[key]), _record_values(text[key])
        assert ours.keys() == theirs.keys()
        for name, value in ours.items():
            assert value == pytest.approx(theirs[name], rel=1e-12, abs=0), (key, name)
            if value != theirs[name]:
                worst = max(worst, abs(value - theirs[name]) / abs(theirs[name]))
    assert 0.0 < worst < 1e-14


# ---- output parse ----------------------------------------------------

@pytest.mark.ngspice
def test_parse_accepts_state(reference_run, inverter):
    records, _, _ = reference_run
    found, failures = batch.parse(inverter, output_lines(inverter, records),
                                  inverter.states(), 25, 1.2, "klu")
    assert failures == {}
    key = simulator.record_key("0", 25, 1.2)
    assert found[key]["power"] == pytest.approx(records[key]["power"], rel=1e-12, abs=0)


@pytest.mark.ngspice
def test_parse_rejects_transient_op_state_only(reference_run, inverter):
    records, _, _ = reference_run
    lines = output_lines(inverter, records, notes={"1": TRANSIENT})
    found, failures = batch.parse(inverter, lines, inverter.states(), 25, 1.2, "klu")
    assert list(found) == [simulator.record_key("0", 25, 1.2)]
    assert list(failures) == [simulator.record_key("1", 25, 1.2)]
    assert "transient op" in failures[simulator.record_key("1", 25, 1.2)]


@pytest.mark.ngspice
def test_parse_missing_end_marker(reference_run, inverter):
    records, _, _ = reference_run
    lines = output_lines(inverter, records)
    lines.remove(f"{batch.MARK} end 1")
    with pytest.raises(batch.BatchError, match="no block for state 1"):
        batch.parse(inverter, lines, inverter.states(), 25, 1.2, "klu")


@pytest.mark.ngspice
def test_parse_wrong_solver_rejected(reference_run, inverter):
    records, _, _ = reference_run
    found, failures = batch.parse(inverter, output_lines(inverter, records),
                                  inverter.states(), 25, 1.2, "sparse")
    assert found == {}
    assert sorted(failures) == sorted(simulator.record_key(s, 25, 1.2)
                                      for s in inverter.states())


@pytest.mark.ngspice
def test_parse_keeps_start_label(reference_run, inverter):
    records, _, _ = reference_run
    found, _ = batch.parse(inverter, output_lines(inverter, records), ["0"], 25, 1.2, "klu",
                           start="batch run, solved twice")
    assert found[simulator.record_key("0", 25, 1.2)]["start"] == "batch run, solved twice"


@pytest.mark.ngspice
@pytest.mark.parametrize("announced", ["25.000001", "24.999999"])
def test_parse_temperature_just_apart_fails(reference_run, inverter, announced):
    records, _, _ = reference_run
    lines = output_lines(inverter, records, announced=announced)
    with pytest.raises(batch.BatchError, match="the deck and the point disagree"):
        batch.parse(inverter, lines, inverter.states(), 25, 1.2, "klu")


@pytest.mark.ngspice
def test_parse_temperature_equal_passes(reference_run, inverter):
    records, _, _ = reference_run
    lines = output_lines(inverter, records, announced="25.000000")
    found, failures = batch.parse(inverter, lines, inverter.states(), 25, 1.2, "klu")
    assert failures == {} and sorted(found) == sorted(records)


# ---- nanovolt drops --------------------------------------------------

# In state 000 of sg13g2_mux2_1 at -32.5 C, 0.80 V, the PMOS XP2 sees a Vds of
# about 5 nV, so the drain and source swap of PSP is read right only when
# print gives more than seven digits.
@pytest.mark.ngspice
def test_mux2_state_with_nanovolt_drop_is_accepted(kit, tmp_path):
    cell  = netlist.load_cell(kit, "sg13g2_mux2_1")
    deck  = decks.batch_deck(kit, cell, "mos_tt", -32.5, 0.8, states=["000", "001"])
    lines = batch.run_deck(kit, deck.text, tmp_path)
    records, failures = batch.parse(cell, lines, ["000", "001"], -32.5, 0.8, decks.SOLVERS[0])
    assert failures == {} and len(records) == 2
    volts = next(iter(records.values()))["voltages"]
    assert 0.0 < abs(volts["net6"] - volts["net4"]) < 1e-7


@pytest.mark.ngspice
def test_mux2_state_printed_with_seven_digits_is_rejected(kit, tmp_path):
    cell  = netlist.load_cell(kit, "sg13g2_mux2_1")
    deck  = decks.batch_deck(kit, cell, "mos_tt", -32.5, 0.8, states=["000"])
    assert "set numdgt=15" in deck.text
    lines = batch.run_deck(kit, deck.text.replace("set numdgt=15", "set numdgt=7"), tmp_path)
    records, failures = batch.parse(cell, lines, ["000"], -32.5, 0.8, decks.SOLVERS[0])
    assert records == {} and "currents at net" in failures[simulator.record_key("000", -32.5,
                                                                                0.8)]
