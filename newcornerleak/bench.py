# ======================================================================
# bench.py  shared-library solves against ngspice -b per state
# ======================================================================

import os
import resource
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import batch, errors, netlist, simulator
from . import deck as decks

# ---- limits ----------------------------------------------------------

RATIO_LIMIT = 50.0
AGREEMENT   = simulator.REL_BOUND


class BenchError(errors.Error):
    pass


# ---- gates -----------------------------------------------------------

def ratio_passes(ratio):
    return simulator.finite(ratio) and ratio >= RATIO_LIMIT


def relative_difference(value, reference):
    scale = max(abs(value), abs(reference))
    return 0.0 if scale == 0.0 else abs(value - reference) / scale


def disagreements(states, shared, reference, label):
    """Largest relative difference of leakage over the states, and the problems."""
    if not states:
        return None, [f"{label}: no states to compare"]
    worst, problems = 0.0, []
    for state in states:
        pair = (shared.get(state), reference.get(state))
        if not all(simulator.finite(value) for value in pair):
            problems.append(f"{label} state {state}: leakage {pair[0]!r} W from the shared "
                            f"library and {pair[1]!r} W from ngspice -b")
            continue
        difference = relative_difference(*pair)
        worst = max(worst, difference)
        if difference > AGREEMENT:
            problems.append(f"{label} state {state}: {pair[0]:.6e} W from the shared library "
                            f"and {pair[1]:.6e} W from ngspice -b differ by "
                            f"{difference:.3e}, more than {AGREEMENT:g}")
    return worst, problems


def per_state(durations, count, solves):
    """Mean seconds of one solve, from count durations of solves each."""
    if count < 1 or solves < 1:
        raise BenchError(f"{count} timings of {solves} solves give no time per state")
    if len(durations) != count:
        raise BenchError(f"{len(durations)} timings where {count} were run")
    wrong = [d for d in durations if not simulator.finite(d) or d <= 0.0]
    if wrong:
        raise BenchError(f"timings {wrong[:3]} are not finite positive seconds")
    return sum(durations) / (count * solves)


def outside_share(times, op_times):
    """Share of the shared-library time spent outside ngspice's op commands."""
    if len(times) != len(op_times) or not times:
        raise BenchError(f"{len(op_times)} op timings for {len(times)} rounds")
    total, ops = sum(times), sum(op_times)
    if not (simulator.finite(total) and simulator.finite(ops) and 0.0 < ops <= total):
        raise BenchError(f"op time {ops!r} s does not lie within the rounds' {total!r} s")
    return (total - ops) / total


def batch_power(cell, lines, state, temp, vdd):
    """Leakage power of the one state of an ngspice -b output."""
    key = simulator.record_key(state, temp, vdd)
    try:
        records, failures = batch.parse(cell, lines, [state], temp, vdd, decks.SOLVERS[0])
    except (batch.BatchError, simulator.SimulationError) as error:
        raise BenchError(f"state {state}: {error}") from None
    if failures or key not in records:
        raise BenchError(f"state {state}: {failures.get(key, 'no record')}")
    return records[key]["power"]


# ---- measurement -----------------------------------------------------

def _threads():
    return len(os.listdir("/proc/self/task"))


@dataclass
class Measurement:
    cell:           str
    corner:         str
    states:         list
    rounds:         int
    load:           float
    shared_times:   list = field(default_factory=list)
    op_times:       list = field(default_factory=list)
    shared_values:  list = field(default_factory=list)
    batch_times:    dict = field(default_factory=dict)
    batch_values:   dict = field(default_factory=dict)
    problems:       list = field(default_factory=list)


def _slices(states, rounds):
    return [states[len(states) * r // rounds:len(states) * (r + 1) // rounds]
            for r in range(rounds)]


def measure(kit, cell, corner, rounds, run_dir):
    """Time both methods on one cell at one corner, their runs interleaved."""
    if rounds < 1:
        raise BenchError(f"{rounds} rounds measure nothing")
    run_dir = Path(run_dir)
    states  = cell.states()
    points  = [simulator.Point(s, corner.temp, corner.vdd) for s in states]

    # decks rendered before any timing
    deck    = decks.cell_deck(kit, cell, corner.models, corner.temp, corner.vdd, corner.name)
    singles = {s: decks.batch_deck(kit, cell, corner.models, corner.temp, corner.vdd,
                                   states=[s]).text for s in states}

    threads = _threads()
    start   = time.perf_counter()
    ngspice = simulator.engine(run_dir / "shared", kit)
    session = simulator.Session(ngspice, cell, deck, corner.temp, corner.vdd)
    found   = Measurement(cell.name, corner.name, states, rounds, time.perf_counter() - start)

    # Each round of shared-library solves is followed by its share of the
    # ngspice -b processes, so that the load of other work on the machine
    # falls on both methods alike. Both timings end with an accepted record.
    for number, part in enumerate(_slices(states, rounds), 1):
        start, ops = time.perf_counter(), ngspice.op_seconds
        records, failures = simulator.solve_points(session, points)
        found.shared_times.append(time.perf_counter() - start)
        found.op_times.append(ngspice.op_seconds - ops)
        found.shared_values.append({r["state"]: r["power"] for r in records.values()})
        found.problems += [f"shared library round {number}, {key}: {reason}"
                           for key, reason in sorted(failures.items())]

        for state in part:
            start = time.perf_counter()
            try:
                lines = batch.run_deck(kit, singles[state], run_dir / "batch")
                power = batch_power(cell, lines, state, corner.temp, corner.vdd)
            except (batch.BatchError, BenchError) as error:
                found.problems.append(f"ngspice -b {error}")
                continue
            found.batch_times[state]  = time.perf_counter() - start
            found.batch_values[state] = power

    if _threads() > threads:
        found.problems.append(f"the bench process grew from {threads} to {_threads()} "
                              "threads while libngspice solved")
    return found


def peak_memory():
    """Peak resident MiB of the bench process, libngspice and the kit models in it."""
    size = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024.0
    if not simulator.finite(size) or size <= 0.0:
        raise BenchError(f"peak resident size {size} MiB is not a finite positive number")
    return size


# ---- summary ---------------------------------------------------------

@dataclass
class Summary:
    shared:     float = None
    outside:    float = None
    batch:      float = None
    ratio:      float = None
    with_load:  float = None
    worst:      float = None
    problems:   list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems and ratio_passes(self.ratio)


def evaluate(found):
    """Times per state, both ratios and every problem of a measurement."""
    summary = Summary(problems=list(found.problems))
    count   = len(found.states)
    try:
        summary.shared = per_state(found.shared_times, found.rounds, count)
        summary.batch  = per_state([found.batch_times.get(s) for s in found.states], count, 1)
        load = per_state([found.load], 1, count)
    except BenchError as error:
        summary.problems.append(str(error))
    else:
        summary.ratio     = summary.batch / summary.shared
        summary.with_load = summary.batch / (summary.shared + load)
        summary.outside   = outside_share(found.shared_times, found.op_times)

    worst = []
    for number, values in enumerate(found.shared_values, 1):
        largest, problems = disagreements(found.states, values, found.batch_values,
                                          f"round {number}")
        summary.problems += problems
        worst.append(largest)
    if len(worst) != found.rounds or None in worst:
        summary.problems.append(f"{len(worst)} of {found.rounds} rounds were compared")
    else:
        summary.worst = max(worst)
    return summary


def _shown(value, scale, unit, digits=2):
    return "none" if value is None else f"{value * scale:.{digits}f} {unit}".rstrip()


def report_lines(found, summary, memory, corner):
    count = len(found.states)
    worst = "none" if summary.worst is None else f"{summary.worst:.2e}"
    rows  = [("states",                                  f"{count}"),
             ("rounds of the shared library",            f"{found.rounds}"),
             ("shared library, engine and deck load",    _shown(found.load, 1e3, "ms")),
             ("shared library, per state",               _shown(summary.shared, 1e3, "ms", 3)),
             ("share of that outside the op",            _shown(summary.outside, 100, "%", 1)),
             ("ngspice -b, per state and process",       _shown(summary.batch, 1e3, "ms")),
             ("ratio of times per state",                _shown(summary.ratio, 1, "", 1)),
             ("ratio, load spread over one round",       _shown(summary.with_load, 1, "", 1)),
             ("worst relative difference of leakage",    worst),
             ("peak resident memory, bench process",     _shown(memory, 1, "MiB", 1))]
    lines  = [f"Bench of {found.cell} at {found.corner} ({corner.models}, {corner.temp:g} C, "
              f"{corner.vdd:g} V).",
              f"{found.rounds * count} shared-library solves and {count} ngspice -b processes, "
              "one thread each, no cache read.", ""]
    lines += [f"  {name:<42} {value:>12}" for name, value in rows]
    lines += [""]
    lines += [f"  {problem}" for problem in summary.problems]
    verdict = "PASS" if summary.passed else "FAIL"
    lines.append(f"{verdict} bench {found.cell} at {found.corner}: ratio "
                 f"{_shown(summary.ratio, 1, '', 1)} (limit {RATIO_LIMIT:g}), "
                 f"{len(summary.problems)} problems, leakage agreement bound {AGREEMENT:g}")
    return lines


# ---- entry -----------------------------------------------------------

def run(kit, table, cell_name, corner_name, rounds, build):
    """Measure, print the table and return the exit status."""
    corner = table.corner(corner_name)
    cell   = netlist.load_cell(kit, cell_name)
    found  = measure(kit, cell, corner, rounds, Path(build) / "bench" /
                     f"{cell.name}.{corner.name}")
    summary = evaluate(found)
    memory  = peak_memory()
    print("\n".join(report_lines(found, summary, memory, corner)))
    return 0 if summary.passed else 1
