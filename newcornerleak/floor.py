# ======================================================================
# floor.py  re-solve at abstol ten times smaller, part floors
# ======================================================================

import functools

from . import cache, simulator, split
from . import deck as decks
from . import records as files

PARTS = ("channel", "gate", "other")
FINER = 10.0

# The abstols that the solve ladder gives a record.
LADDER_ABSTOLS = (float(decks.ABSTOL), float(decks.LAST_ABSTOL))


class FloorError(files.RecordsError):
    pass


# ---- abstol of each re-solve -----------------------------------------

def finer_abstol(abstol):
    """abstol of the re-solve of a record solved at abstol, as a deck writes it."""
    if not simulator.finite(abstol) or abstol not in LADDER_ABSTOLS:
        raise FloorError(f"abstol {abstol!r} is not one that the solve ladder gives "
                         f"({decks.ABSTOL} or {decks.LAST_ABSTOL})")
    return decks.abstol_text(abstol / FINER)


def groups(records):
    """States by the abstol of their re-solve."""
    grouped = {}
    for state in sorted(records):
        record = records[state]
        abstol = record.get("abstol") if isinstance(record, dict) else None
        try:
            finer = finer_abstol(abstol)
        except FloorError as error:
            raise FloorError(f"state {state}: {error}") from None
        grouped.setdefault(finer, []).append(state)
    return grouped


# ---- re-solve --------------------------------------------------------

def solve(the_kit, cell, deck, points, run_dir, cache_dir):
    """Records of the points at the deck's abstol, from the cache where it holds them.

    The session has no last rung, so a point that meets only a coarser
    abstol fails instead of being solved there.
    """
    check    = functools.partial(simulator.stored_problems, cell)
    found    = cache.load(cache_dir, deck.hash, check)
    missing  = [p for p in points
                if simulator.record_key(p.state, p.temp, p.vdd) not in found]
    failures = {}
    if missing:
        ngspice = simulator.engine(run_dir, the_kit)
        session = simulator.Session(ngspice, cell, deck, missing[0].temp, missing[0].vdd,
                                    last_rung=False)
        records, failures = simulator.solve_points(session, missing)
        if records:
            found = cache.store(cache_dir, deck.hash, deck.text, records, check)
    return found, failures


def resolve(the_kit, cell, corner, records, run_dir, cache_dir):
    """Every state solved again at its record's abstol over ten.

    Returns the re-solved records by state, the deck hash of each abstol and
    the reasons of the points that failed.
    """
    resolved, hashes, failures = {}, {}, {}
    for abstol, states in groups(records).items():
        deck   = decks.cell_deck(the_kit, cell, corner.models, corner.temp, corner.vdd,
                                 f"{corner.name} floor", abstol=abstol)
        points = [simulator.Point(s, corner.temp, corner.vdd) for s in states]
        found, failed = solve(the_kit, cell, deck, points, run_dir, cache_dir)
        hashes[abstol] = deck.hash
        failures.update(failed)
        for point in points:
            key = simulator.record_key(point.state, point.temp, point.vdd)
            if key in failed:
                continue
            if key not in found:
                raise FloorError(f"{cell.name} state {point.state}: the re-solve gave neither "
                                 "a record nor a failure")
            if found[key].get("abstol") != float(abstol):
                raise FloorError(f"{cell.name} state {point.state}: the re-solve holds abstol "
                                 f"{found[key].get('abstol')!r}, not {abstol}")
            resolved[point.state] = found[key]
    return resolved, hashes, failures


# ---- floor files -----------------------------------------------------

def load_floor(build, corner, cell):
    """The re-solved records of a cell at a corner, each passing its checks again."""
    try:
        return files.load_checked(files.floor_path(build, corner.name, cell.name), corner, cell,
                                  "floor records")
    except files.RecordsError as error:
        raise FloorError(str(error)) from None


# ---- part floors -----------------------------------------------------

def part_floors(cell, record, resolved):
    """Value, change on the re-solve and resolution floor of each part, in watts."""
    for what, table in (("record", record), ("re-solved record", resolved)):
        problems = simulator.check_record(cell, table)
        if problems:
            state = table.get("state") if isinstance(table, dict) else None
            raise FloorError(f"{cell.name} state {state}: the {what} fails its checks ("
                             + "; ".join(problems[:3]) + ")")

    state = record["state"]
    if (resolved["state"], resolved["temp"], resolved["vdd"]) != \
            (state, record["temp"], record["vdd"]):
        raise FloorError(f"{cell.name} state {state}: the re-solve is of state "
                         f"{resolved['state']} at {resolved['temp']:g} C, {resolved['vdd']:g} V")
    try:
        finer = float(finer_abstol(record.get("abstol")))
    except FloorError as error:
        raise FloorError(f"{cell.name} state {state}: {error}") from None
    if resolved.get("abstol") != finer:
        raise FloorError(f"{cell.name} state {state}: the re-solve holds abstol "
                         f"{resolved.get('abstol')!r}, not {finer:g}")

    before, after = split.parts(cell, record), split.parts(cell, resolved)
    floors = {}
    for part in PARTS:
        value, change = before[part], after[part] - before[part]
        if not (simulator.finite(value) and simulator.finite(change)):
            raise FloorError(f"{cell.name} state {state}: the {part} part is {value!r} with "
                             f"change {change!r}, not finite numbers")
        floors[part] = {"value":  value,
                        "change": change,
                        "floor":  split.resolution_floor(record["power"], change)}
    return floors


def cell_floors(cell, records, resolved):
    """Part floors of every state of a cell; both tables must hold exactly its states."""
    for what, table in (("records", records), ("re-solved records", resolved)):
        if not isinstance(table, dict) or sorted(table) != cell.states():
            held = sorted(table) if isinstance(table, dict) else table
            raise FloorError(f"{cell.name}: the {what} hold states {held}, not its "
                             f"{len(cell.states())} states")
    return {state: part_floors(cell, records[state], resolved[state])
            for state in cell.states()}
