# ======================================================================
# test_floor.py  re-solve at abstol ten times smaller, part floors
# ======================================================================

import copy
import json
import math
from pathlib import Path

import pytest

from newcornerleak import cache, cli, floor, simulator, split
from newcornerleak import deck as decks
from newcornerleak import records as files

CASES = Path(__file__).resolve().parent / "cases"
BUILD = Path(__file__).resolve().parent.parent / "build"

INV8   = "sg13g2_inv_8"
BUF1   = "sg13g2_buf_1"
HOT    = "standby_hot"
COLD   = "standby_cold"

# Totals of the case records: both buffer states lie below 10 pW, so their
# acceptance bound is 10 fW; inverter state 0 holds 1496.4 pW.
INV8_TOTAL_0 = 1.4964414836188962e-09


# ---- fixtures --------------------------------------------------------

def case(cell_name, corner_name):
    return json.loads((CASES / f"records_{cell_name}_{corner_name}.json").read_text())


@pytest.fixture(scope="module")
def inverter(cell):
    return cell(INV8)


@pytest.fixture(scope="module")
def buffer(cell):
    return cell(BUF1)


def build_with(folder, cell_name, corner_name):
    path = files.records_path(folder, corner_name, cell_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(case(cell_name, corner_name)))
    return folder


def resolved_copy(record, abstol):
    again = copy.deepcopy(record)
    again["abstol"] = abstol
    return again


def with_channel_change(cell, record, watts):
    """A re-solve whose channel part differs by the given power in one device.

    Ids enters neither the terminal currents nor any record check, so the
    record stays a solution and the total keeps its value.
    """
    again = resolved_copy(record, 1e-17)
    volts = record["voltages"]

    def drop(device):
        return volts[device.nets["d"]] - volts[device.nets["s"]]

    device = max(cell.devices, key=lambda d: abs(drop(d)))
    again["devices"][device.name]["ids"] += watts / drop(device)
    assert simulator.check_record(cell, again) == []
    return again


def fake_solve(abstol_of_record=None, fails=None):
    """Stand-in for floor.solve that answers every point from the records it is given.

    fails holds the reason of each state that finds no solution. Like the
    real solve, it stores the records that it gives in the deck's cache file.
    """
    asked, fails = [], fails or {}

    def solve(the_kit, cell, deck, points, run_dir, cache_dir):
        asked.append((deck, [p.state for p in points]))
        found, failed = {}, {}
        for point in points:
            key = simulator.record_key(point.state, point.temp, point.vdd)
            if point.state in fails:
                failed[key] = fails[point.state]
                continue
            found[key] = resolved_copy(solve.records[point.state],
                                       abstol_of_record or float(deck.abstol))
        if found:
            cache.store(cache_dir, deck.hash, deck.text, found)
        return found, failed

    solve.asked = asked
    return solve


# ---- deck at a finer abstol ------------------------------------------

def test_finer_deck_differs_in_its_option_line_and_hash(kit, inverter, table):
    corner = table.corner(HOT)
    coarse = decks.cell_deck(kit, inverter, corner.models, corner.temp, corner.vdd, HOT)
    finer  = decks.cell_deck(kit, inverter, corner.models, corner.temp, corner.vdd, HOT,
                             abstol="1e-17")
    assert finer.hash != coarse.hash and finer.abstol == "1e-17"
    for solver in decks.SOLVERS:
        apart = [(a, b) for a, b in zip(coarse.texts[solver].splitlines(),
                                        finer.texts[solver].splitlines()) if a != b]
        assert len(apart) == 1
        assert "abstol=1e-16" in apart[0][0].split() and "abstol=1e-17" in apart[0][1].split()


def test_deck_at_the_record_abstol_keeps_the_hash_of_the_records(kit, inverter, table):
    corner = table.corner(HOT)
    deck   = decks.cell_deck(kit, inverter, corner.models, corner.temp, corner.vdd, HOT,
                             abstol=decks.ABSTOL)
    assert deck.hash == case(INV8, HOT)["deck_hash"]


@pytest.mark.parametrize("abstol", ["nan", "inf", 0, -1e-17, "abc", None])
def test_deck_refuses_an_abstol_that_is_no_positive_number(kit, inverter, abstol):
    with pytest.raises(decks.DeckError, match="abstol"):
        decks.cell_deck(kit, inverter, "mos_tt", 25, 0.9, "test", abstol=abstol)


# ---- abstol of each re-solve -----------------------------------------

@pytest.mark.parametrize("record, finer", [(1e-16, "1e-17"), (1e-15, "1e-16")])
def test_re_solve_is_ten_times_finer(record, finer):
    assert floor.finer_abstol(record) == finer


@pytest.mark.parametrize("abstol", [float("nan"), None, "1e-16", 1e-14, 1e-17, 0.0])
def test_abstol_that_the_ladder_never_gives_is_refused(abstol):
    with pytest.raises(floor.FloorError, match="solve ladder"):
        floor.finer_abstol(abstol)


def test_states_are_grouped_by_the_abstol_they_need():
    records = case(INV8, HOT)["records"]
    records["1"]["abstol"] = 1e-15
    assert floor.groups(records) == {"1e-17": ["0"], "1e-16": ["1"]}


def test_record_without_abstol_names_its_state():
    records = case(INV8, HOT)["records"]
    del records["1"]["abstol"]
    with pytest.raises(floor.FloorError, match="state 1: abstol None"):
        floor.groups(records)


@pytest.mark.parametrize("first, last, asked", [
    (1e-16, 1e-15, {"1e-17": ["0"], "1e-16": ["1"]}),
    (1e-15, 1e-16, {"1e-16": ["0"], "1e-17": ["1"]})])
def test_resolve_asks_each_state_at_its_record_abstol_over_ten(kit, inverter, table,
                                                               monkeypatch, tmp_path,
                                                               first, last, asked):
    records = case(INV8, HOT)["records"]
    records["0"]["abstol"], records["1"]["abstol"] = first, last
    solve = fake_solve()
    solve.records = records
    monkeypatch.setattr(floor, "solve", solve)
    resolved, hashes, failures = floor.resolve(kit, inverter, table.corner(HOT), records,
                                               tmp_path / "run", tmp_path / "cache")
    assert {deck.abstol: states for deck, states in solve.asked} == asked
    assert failures == {}
    assert {state: r["abstol"] for state, r in resolved.items()} == \
        {state: float(abstol) for abstol, states in asked.items() for state in states}
    assert case(INV8, HOT)["deck_hash"] not in hashes.values()
    assert sorted(hashes) == sorted(asked) and len(set(hashes.values())) == 2


def test_resolve_refuses_a_re_solve_at_the_last_rung(kit, inverter, table, monkeypatch,
                                                     tmp_path):
    records = case(INV8, HOT)["records"]
    solve = fake_solve(abstol_of_record=float(decks.LAST_ABSTOL))
    solve.records = records
    monkeypatch.setattr(floor, "solve", solve)
    with pytest.raises(floor.FloorError, match="holds abstol 1e-15, not 1e-17"):
        floor.resolve(kit, inverter, table.corner(HOT), records, tmp_path / "run",
                      tmp_path / "cache")


# ---- session without a last rung -------------------------------------

class FailingEngine:
    """An engine whose every op fails; it keeps the commands it was given."""

    exited = None

    def __init__(self):
        self.commands = []

    def load(self, text):
        self.commands.append("load")

    def command(self, text):
        self.commands.append(text)
        return []

    def run_op(self):
        return False, ["Error: iteration limit reached"]


@pytest.mark.parametrize("last_rung, loosened", [(False, False), (True, True)])
def test_only_a_session_with_the_last_rung_loosens_abstol(kit, inverter, last_rung,
                                                          loosened):
    engine  = FailingEngine()
    deck    = decks.cell_deck(kit, inverter, "mos_tt", 25, 0.9, "test", abstol="1e-17")
    session = simulator.Session(engine, inverter, deck, 25, 0.9, last_rung=last_rung)
    assert session.abstol == 1e-17
    records, failures = session.solve_group([simulator.Point("1", 25, 0.9)])
    assert records == {} and len(failures) == 1
    assert any("abstol" in text for text in engine.commands) == loosened


class SolvingEngine(FailingEngine):
    """An engine whose op converges and that lists abstol as given."""

    def __init__(self, abstol):
        super().__init__()
        self.abstol = abstol

    def run_op(self):
        return True, ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
                      "Using KLU as Direct Linear Solver"]

    def op_values(self, probes):
        return [0.0] * len(probes)

    def option(self, name):
        return self.abstol


def test_session_refuses_an_op_at_another_abstol_than_its_deck(kit, inverter):
    deck    = decks.cell_deck(kit, inverter, "mos_tt", 25, 0.9, "test", abstol="1e-17")
    session = simulator.Session(SolvingEngine(1e-16), inverter, deck, 25, 0.9)
    with pytest.raises(simulator.SimulationError, match="abstol 1e-16 A, not the 1e-17 A"):
        session.solve(simulator.Point("1", 25, 0.9))


# ---- short ladder of a re-solve --------------------------------------

# What ngspice 45 printed for sg13g2_nor4_2 state 1011 at standby_typ with
# abstol 1e-17 and the transient op off, its node table cut to two rows.
FAILED_OP = ["Doing analysis at TEMP = 85.000000 and TNOM = 27.000000",
             "Using KLU as Direct Linear Solver",
             "Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
             "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
             "Note: Starting source stepping", "Warning: source stepping failed",
             "Error: The operating point could not be simulated successfully.",
             "Any of the following steps may fail.!", "DC solution failed -",
             "Last Node Voltages", "------------------",
             "Node                                   Last Voltage        Previous Iter",
             "----                                   ------------        -------------",
             "a                                          0.197644             0.197645",
             "vin_a#branch                           -1.95278e-14         -1.95408e-14 *",
             "doAnalyses: Too many iterations without convergence",
             "op simulation(s) aborted"]
RESET_OP  = ["Doing analysis at TEMP = 85.000000 and TNOM = 27.000000",
             "Using KLU as Direct Linear Solver",
             "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
NGSPICE_REASON = ("Dynamic gmin stepping failed, True gmin stepping failed, source stepping "
                  "failed, Too many iterations without convergence, not converged at "
                  "vin_a#branch")
OP_LIMIT = 20


class SteppingEngine:
    """An engine whose every op fails after source stepping and whose reset op converges.

    It refuses more than OP_LIMIT ops, so a ladder without an end fails fast.
    """

    exited = None

    def __init__(self):
        self.commands, self.ops = [], []

    def load(self, text):
        self.commands.append("load")

    def command(self, text):
        self.commands.append(text)
        return []

    def run_op(self):
        last = [c for c in self.commands if c.startswith("optran ")][-1]
        self.ops.append("reset" if last.startswith("optran 0 1 0 ") else "op")
        self.commands.append("op")
        if len(self.ops) > OP_LIMIT:
            raise AssertionError(f"the re-solve ran more than {OP_LIMIT} ops")
        return True, RESET_OP if self.ops[-1] == "reset" else FAILED_OP


def test_re_solve_that_cannot_converge_ends_within_its_counts(kit, inverter, table,
                                                              monkeypatch, tmp_path):
    engine = SteppingEngine()
    monkeypatch.setattr(simulator, "engine", lambda run_dir, the_kit: engine)
    resolved, _, unsolved = floor.resolve(kit, inverter, table.corner(HOT),
                                          case(INV8, HOT)["records"], tmp_path / "run",
                                          tmp_path / "cache")
    assert resolved == {}
    assert unsolved == {state: f"KLU from the previous solution: {NGSPICE_REASON}; "
                               f"Sparse after a fresh load: {NGSPICE_REASON}"
                        for state in ("0", "1")}

    # Each state takes its own op and one after a fresh load, each with its reset.
    assert engine.ops == ["op", "reset"] * 4
    assert [c for c in engine.commands if c in ("load", "op")] == \
        ["load"] + ["op"] * 4 + (["load"] + ["op"] * 2) * 2


def test_re_solve_runs_no_transient_op_and_never_loosens_abstol(kit, inverter, monkeypatch):
    engine  = SteppingEngine()
    deck    = decks.cell_deck(kit, inverter, "mos_tt", 85, 0.9, "test", abstol="1e-17")
    session = simulator.ResolveSession(engine, inverter, deck, 85, 0.9)
    session.solve_group([simulator.Point(s, 85, 0.9) for s in inverter.states()])
    optrans = [c.split() for c in engine.commands if c.startswith("optran ")]
    assert optrans and all(words[4] == "0" for words in optrans)
    assert not any("abstol" in c for c in engine.commands)


def test_re_solve_resets_the_diagonal_gmin_at_the_all_low_state(kit, inverter):
    engine  = SteppingEngine()
    deck    = decks.cell_deck(kit, inverter, "mos_tt", 85, 0.9, "test", abstol="1e-17")
    session = simulator.ResolveSession(engine, inverter, deck, 85, 0.9)
    session.solve_group([simulator.Point("1", 85, 0.9)])
    resets = [i for i, c in enumerate(engine.commands) if c.startswith("optran 0 1 0 ")]
    assert len(resets) == 2 and session.restores == 2
    for index in resets:
        before = [c for c in engine.commands[:index] if c.startswith("alter VIN_A")]
        assert before[-1] == "alter VIN_A dc=0"


def test_op_failure_is_none_for_an_op_that_converged():
    assert simulator.op_failure(RESET_OP) is None


# ---- part floors -----------------------------------------------------

def test_unchanged_re_solve_leaves_the_acceptance_bound(buffer):
    record = case(BUF1, COLD)["records"]["0"]
    floors = floor.part_floors(buffer, record, resolved_copy(record, 1e-17))
    assert {part: row["floor"] for part, row in floors.items()} == \
        {"channel": 10e-15, "gate": 10e-15, "other": 10e-15}
    assert all(row["change"] == 0.0 for row in floors.values())


@pytest.mark.parametrize("change, expected", [(9.9e-15, 10e-15), (10.1e-15, 10.1e-15),
                                              (-10.1e-15, 10.1e-15)])
def test_change_near_the_10_fW_bound(buffer, change, expected):
    record = case(BUF1, COLD)["records"]["1"]
    floors = floor.part_floors(buffer, record, with_channel_change(buffer, record, change))
    assert floors["channel"]["floor"] == pytest.approx(expected, rel=1e-6, abs=0)
    assert floors["other"]["floor"] == pytest.approx(expected, rel=1e-6, abs=0)
    assert floors["gate"]["floor"] == 10e-15


@pytest.mark.parametrize("share, floor_share", [(0.99, 1.0), (1.01, 1.01)])
def test_change_near_a_thousandth_of_the_total(inverter, share, floor_share):
    record = case(INV8, HOT)["records"]["0"]
    change = share * 1e-3 * INV8_TOTAL_0
    floors = floor.part_floors(inverter, record, with_channel_change(inverter, record, change))
    assert floors["channel"]["floor"] == pytest.approx(floor_share * 1.4964414836188962e-12,
                                                       rel=1e-6, abs=0)


def test_each_part_keeps_its_own_floor(buffer):
    record = case(BUF1, COLD)["records"]["0"]
    floors = floor.part_floors(buffer, record, with_channel_change(buffer, record, 25e-15))
    assert floors["channel"]["floor"] == pytest.approx(25e-15, rel=1e-6, abs=0)
    assert floors["gate"]["floor"] == 10e-15


@pytest.mark.parametrize("where", ["record", "re-solve"])
def test_missing_device_current_fails(buffer, where):
    record = case(BUF1, COLD)["records"]["0"]
    again  = resolved_copy(record, 1e-17)
    del (record if where == "record" else again)["devices"]["XN0"]["igs"]
    with pytest.raises(floor.FloorError, match="XN0 has no igs"):
        floor.part_floors(buffer, record, again)


def test_missing_device_fails(buffer):
    record = case(BUF1, COLD)["records"]["0"]
    again  = resolved_copy(record, 1e-17)
    del again["devices"]["XP1"]
    with pytest.raises(floor.FloorError, match="XP1"):
        floor.part_floors(buffer, record, again)


@pytest.mark.parametrize("quantity", ["ids", "igb"])
def test_nan_in_the_re_solve_fails(buffer, quantity):
    record = case(BUF1, COLD)["records"]["0"]
    again  = resolved_copy(record, 1e-17)
    again["devices"]["XN1"][quantity] = math.nan
    with pytest.raises(floor.FloorError, match="not a finite number"):
        floor.part_floors(buffer, record, again)


@pytest.mark.parametrize("abstol", [1e-16, 1e-15, 1e-18])
def test_re_solve_at_another_abstol_fails(buffer, abstol):
    record = case(BUF1, COLD)["records"]["0"]
    with pytest.raises(floor.FloorError, match="not 1e-17"):
        floor.part_floors(buffer, record, resolved_copy(record, abstol))


def test_re_solve_of_another_state_fails(buffer):
    records = case(BUF1, COLD)["records"]
    with pytest.raises(floor.FloorError, match="re-solve is of state 1"):
        floor.part_floors(buffer, records["0"], resolved_copy(records["1"], 1e-17))


def test_cell_floors_need_every_state(buffer):
    records = case(BUF1, COLD)["records"]
    resolved = {"0": resolved_copy(records["0"], 1e-17)}
    with pytest.raises(floor.FloorError, match="hold states"):
        floor.cell_floors(buffer, records, resolved)


# ---- floor command ---------------------------------------------------

def run_floor(build, cell_name, corner_name):
    return cli.main(["--build", str(build), "floor", "--cell", cell_name,
                     "--corner", corner_name])


@pytest.fixture
def buffer_floor(tmp_path, monkeypatch):
    """The floor file of sg13g2_buf_1 at standby_cold, written from unchanged re-solves."""
    build = build_with(tmp_path, BUF1, COLD)
    solve = fake_solve()
    solve.records = case(BUF1, COLD)["records"]
    monkeypatch.setattr(floor, "solve", solve)
    assert run_floor(build, BUF1, COLD) == 0
    path = files.floor_path(build, COLD, BUF1)
    return build, path, json.loads(path.read_text())


def test_command_writes_re_solves_and_their_cache_files(tmp_path, capsys, buffer, table,
                                                        buffer_floor):
    build, path, data = buffer_floor
    assert set(data) == {"cell", "corner", "deck_hashes", "records", "unsolved"}
    assert list(data["deck_hashes"]) == ["1e-17"] and data["unsolved"] == {}
    assert floor.load_floor(build, table.corner(COLD), buffer) == (data["records"], {})
    depends = path.with_suffix(".d").read_text().split()
    assert depends[1] == f"{tmp_path / 'cache' / data['deck_hashes']['1e-17']}.json"
    assert f"{BUF1} at {COLD}: 2 of 2 states solved again at abstol 1e-17 A" in \
        capsys.readouterr().out


REASON = "KLU from the previous solution: source stepping failed"


@pytest.fixture
def inverter_unsolved(tmp_path, monkeypatch, capsys):
    """The floor file of sg13g2_inv_8 at standby_hot whose state 1 found no solution,
    and what the command printed."""
    build = build_with(tmp_path, INV8, HOT)
    stale = files.floor_path(build, HOT, INV8)
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    solve = fake_solve(fails={"1": REASON})
    solve.records = case(INV8, HOT)["records"]
    monkeypatch.setattr(floor, "solve", solve)
    assert run_floor(build, INV8, HOT) == 0
    return build, json.loads(stale.read_text()), capsys.readouterr().out


def test_state_without_solution_is_written_with_its_reason(inverter_unsolved, inverter,
                                                            table):
    build, data, printed = inverter_unsolved
    assert data["unsolved"] == {"1": REASON} and sorted(data["records"]) == ["0"]
    assert f"1 not solved again, keeps the acceptance bound: {REASON}" in printed
    assert floor.load_floor(build, table.corner(HOT), inverter)[1] == {"1": REASON}


def test_state_without_solution_keeps_the_acceptance_bound(inverter_unsolved, inverter,
                                                           table):
    build, _, _ = inverter_unsolved
    records = case(INV8, HOT)["records"]
    floors  = floor.state_floors(build, table.corner(HOT), inverter, records)
    assert floors.unsolved == {"1": REASON} and floors.abstols == {"0": 1e-17}

    # State 1 holds 3666.4 pW, so its bound is 1e-3 of that, not the 10 fW.
    assert records["1"]["power"] == pytest.approx(3.66639e-9, rel=1e-5, abs=0)
    assert floors.parts["1"] == {part: pytest.approx(3.66639e-12, rel=1e-5, abs=0)
                                 for part in floor.PARTS}


def test_deck_whose_every_state_failed_adds_no_cache_dependency(tmp_path, monkeypatch):
    build = build_with(tmp_path, INV8, HOT)
    solve = fake_solve(fails={"0": REASON, "1": REASON})
    solve.records = case(INV8, HOT)["records"]
    monkeypatch.setattr(floor, "solve", solve)
    assert run_floor(build, INV8, HOT) == 0
    path = files.floor_path(build, HOT, INV8)
    assert path.with_suffix(".d").read_text().split()[:1] == [f"{path}:"]
    assert path.with_suffix(".d").read_text().split()[1:] == []


def test_other_error_of_a_re_solve_fails_the_command(tmp_path, monkeypatch, capsys):
    build = build_with(tmp_path, INV8, HOT)
    stale = files.floor_path(build, HOT, INV8)
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")

    def breaks(the_kit, cell, deck, points, run_dir, cache_dir):
        raise simulator.SimulationError(f"{cell.name} at 85 C, 0.9 V: the op that resets the "
                                        "diagonal gmin after source stepping failed")

    monkeypatch.setattr(floor, "solve", breaks)
    assert run_floor(build, INV8, HOT) == 1
    assert "resets the diagonal gmin" in capsys.readouterr().err
    assert not stale.exists()


def test_failure_of_a_point_not_asked_for_fails(kit, inverter, table, monkeypatch, tmp_path):
    records = case(INV8, HOT)["records"]

    def stray(the_kit, cell, deck, points, run_dir, cache_dir):
        found = {simulator.record_key(p.state, p.temp, p.vdd):
                 resolved_copy(records[p.state], 1e-17) for p in points}
        return found, {simulator.record_key("1", 25, 0.9): REASON}

    monkeypatch.setattr(floor, "solve", stray)
    with pytest.raises(floor.FloorError, match="not asked for"):
        floor.resolve(kit, inverter, table.corner(HOT), records, tmp_path / "run",
                      tmp_path / "cache")


def test_nan_in_a_re_solve_fails_the_command(tmp_path, monkeypatch, capsys):
    build = build_with(tmp_path, INV8, HOT)
    solve = fake_solve()
    solve.records = case(INV8, HOT)["records"]
    solve.records["1"]["devices"]["XN0"]["ids"] = math.nan
    monkeypatch.setattr(floor, "solve", solve)
    assert run_floor(build, INV8, HOT) == 1
    assert "XN0 ids is nan, not a finite number" in capsys.readouterr().err
    assert not files.floor_path(build, HOT, INV8).exists()


@pytest.mark.parametrize("damage, message", [
    ("cell", "not the floor records file"),
    ("state", "holds states"),
    ("power", "fails its checks"),
    ("no_table", "no table of the states not solved again"),
    ("unknown", "'2' is not a state"),
    ("empty_reason", "gives no reason"),
    ("reason_not_text", "gives no reason"),
    ("both", "holds states")])
def test_damaged_floor_file_is_refused(buffer, table, damage, message, buffer_floor):
    build, path, data = buffer_floor
    if damage == "cell":
        data["cell"] = INV8
    elif damage == "state":
        del data["records"]["1"]
    elif damage == "power":
        data["records"]["0"]["power"] *= 2.0
    elif damage == "no_table":
        del data["unsolved"]
    elif damage == "unknown":
        data["unsolved"]["2"] = REASON
    elif damage == "empty_reason":
        data["unsolved"]["1"] = " "
        del data["records"]["1"]
    elif damage == "reason_not_text":
        data["unsolved"]["1"] = 1.0
        del data["records"]["1"]
    else:
        data["unsolved"]["1"] = REASON
    path.write_text(json.dumps(data))
    with pytest.raises(floor.FloorError, match=message):
        floor.load_floor(build, table.corner(COLD), buffer)


@pytest.mark.parametrize("resolved, unsolved", [(["0"], {}), (["0", "1"], {"1": REASON}),
                                                ([], {"0": REASON})])
def test_cell_floors_need_each_state_once(buffer, resolved, unsolved):
    records = case(BUF1, COLD)["records"]
    again   = {state: resolved_copy(records[state], 1e-17) for state in resolved}
    with pytest.raises(floor.FloorError, match="each of its 2 states once"):
        floor.cell_floors(buffer, records, again, unsolved)


# ---- re-solves with libngspice ---------------------------------------

@pytest.fixture(scope="module")
def engine(kit, tmp_path_factory):
    return simulator.engine(tmp_path_factory.mktemp("floor_run"), kit)


@pytest.mark.ngspice
@pytest.mark.parametrize("claimed, solved", [(1e-16, 1e-17), (1e-15, 1e-16)])
def test_inverter_re_solve_gives_finite_changes(engine, kit, inverter, table, tmp_path,
                                                claimed, solved):
    records = case(INV8, HOT)["records"]
    for record in records.values():
        record["abstol"] = claimed
    resolved, hashes, failures = floor.resolve(kit, inverter, table.corner(HOT), records,
                                               tmp_path / "run", tmp_path / "cache")
    assert failures == {}
    assert {state: r["abstol"] for state, r in resolved.items()} == {"0": solved, "1": solved}
    (deck_hash,) = hashes.values()
    assert (tmp_path / "cache" / f"{deck_hash}.json").is_file()
    for state, row in floor.cell_floors(inverter, records, resolved).items():
        for part, entry in row.items():
            assert all(math.isfinite(entry[k]) for k in ("value", "change", "floor")), part


A22OI = "sg13g2_a22oi_1"
TYP12 = "typ_1p20V_25C"


@pytest.mark.ngspice
def test_state_without_solution_at_abstol_1e17_ends_within_its_counts(engine, kit, cell, table,
                                                                       monkeypatch, tmp_path):
    """sg13g2_a22oi_1 state 1101 at typ_1p20V_25C finds no solution at 1e-17 A."""
    a22oi  = cell(A22OI)
    corner = table.corner(TYP12)
    if not files.records_path(BUILD, TYP12, A22OI).exists():
        pytest.fail(f"{files.records_path(BUILD, TYP12, A22OI)} is missing; run make before "
                    "the tests")
    record = files.load_records(BUILD, corner, a22oi)["1101"]

    real, printed = engine.run_op, []

    def counted():
        done, lines = real()
        printed.append(lines)
        if len(printed) > OP_LIMIT:
            raise AssertionError(f"the re-solve ran more than {OP_LIMIT} ops")
        return done, lines

    monkeypatch.setattr(engine, "run_op", counted)
    resolved, _, unsolved = floor.resolve(kit, a22oi, corner, {"1101": record},
                                          tmp_path / "run", tmp_path / "cache")
    assert resolved == {} and list(unsolved) == ["1101"]
    assert len(printed) == 4
    assert not any("Transient op started" in line for lines in printed for line in lines)
    for rung in ("KLU from the previous solution: ", "; Sparse after a fresh load: "):
        assert f"{rung}Dynamic gmin stepping failed, True gmin stepping failed, source " \
               "stepping failed, Too many iterations without convergence" in unsolved["1101"]

    bound = split.acceptance_floor(record["power"])
    assert bound > 10e-15
    assert {part: row["floor"] for part, row in floor.bound_floors(a22oi, record).items()} == \
        {"channel": bound, "gate": bound, "other": bound}
