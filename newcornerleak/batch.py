# ======================================================================
# batch.py  reference runs with ngspice -b on the kit netlist
# ======================================================================

import functools
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import cache, errors
from . import deck as decks
from . import raw
from . import simulator

MARK        = "newcornerleak"
RAMP_VOLTS  = 0.05


class BatchError(errors.Error):
    pass


def _environment(kit):
    environment = dict(os.environ)
    environment.update({"PDK_ROOT": str(kit.pdk_root), "PDK": kit.name,
                        "OMP_NUM_THREADS": "1"})
    return environment


def run_deck(kit, text, run_dir, name="batch"):
    """Run one deck in its folder; stdout and stderr come back in order."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit, run_dir / ".spiceinit")
    (run_dir / f"{name}.sp").write_text(text)
    if not shutil.which("stdbuf"):
        raise BatchError("stdbuf is not installed, so ngspice's two streams cannot be "
                         "read in order")
    done = subprocess.run(["stdbuf", "-o0", "-e0", "ngspice", "-b", f"{name}.sp"],
                          cwd=run_dir, env=_environment(kit), text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (run_dir / f"{name}.out").write_text(done.stdout)
    lines = output_lines(done.stdout)
    if f"{MARK} done" not in lines:
        raise BatchError(f"ngspice -b stopped early (exit {done.returncode}) in {run_dir}: "
                         + " | ".join(lines[-4:]))
    return lines


# ---- output ----------------------------------------------------------

def output_lines(text):
    """Lines of ngspice's output, a note that shares a line split off."""
    # ngspice ends a progress line with a carriage return, so a note can follow on it.
    text = re.sub(r"(?=(?:Note|Warning|Error): )", "\n", text.replace("\r", "\n"))
    return [line.strip() for line in text.splitlines()]


VALUE_RE = re.compile(r"^(\S+) = (\S+)$")
FRAME    = {"No. of Data Rows : 1", "Note: Simulation executed from .control section"}


def _number(text):
    """A printed value, or None when it is no number; NaN is left to the record checks."""
    try:
        return float(text)
    except ValueError:
        return None


def parse(cell, lines, states, temp, vdd, solver, start="batch run", direct_only=False):
    """Records of every state that passes the acceptance checks, and the others."""
    records, failures = {}, {}
    index = 0
    for state in states:
        try:
            first = lines.index(f"{MARK} state {state}", index)
            last  = lines.index(f"{MARK} end {state}", first)
        except ValueError:
            raise BatchError(f"the batch output has no block for state {state}") from None
        index = last
        block = lines[first + 1:last]
        printed, notes = {}, []
        for line in block:
            match = VALUE_RE.match(line)
            if match and not line.startswith(("Doing analysis", "Reference value")):
                name, text = match.groups()
                number = _number(text)
                if number is None or name.lower() in printed:
                    notes.append(line)
                else:
                    printed[name.lower()] = number
            elif line and line not in FRAME:
                notes.append(line)
        key = simulator.record_key(state, temp, vdd)
        try:
            converged = simulator.convergence_path(notes)
            if direct_only and converged != "direct":
                raise simulator.RejectedState(f"the second op converged by {converged}")
            simulator.check_solver(notes, solver)
            solved = simulator.analysis_temperature(notes)
            if not simulator.within(solved, temp, 0.0, 1e-9):
                raise BatchError(f"{cell.name}: ngspice solved at {solved:.9g} C, not "
                                 f"{temp:.9g} C; the deck and the point disagree")
            named = {probe: printed.get(probe.lower()) for probe in decks.probes(cell)}
            missing = [probe for probe, value in named.items() if value is None]
            if missing:
                raise simulator.RejectedState(f"ngspice printed no value for {missing[:3]}")
            record = simulator.build_record(cell, state, temp, vdd, named, converged)
            record["start"], record["solver"] = start, solver
            records[key] = simulator.accept(cell, record)
        except simulator.RejectedState as error:
            failures[key] = str(error)
    return records, failures




# ---- sweep output ----------------------------------------------------

WRITTEN   = f'binary raw file "{decks.SWEEP_RAW}"'
SOLVED    = "No. of Data Rows : 1"
OP_PLOT   = "Operating Point"
OP_NUMBER = "opindex"


def op_blocks(lines, ops):
    """What ngspice printed for each op of a sweep, by op number."""
    blocks, index = {}, 0
    for number, _, _ in ops:
        try:
            first = lines.index(f"{MARK} op {number}", index)
            last  = lines.index(f"{MARK} end {number}", first)
        except ValueError:
            raise BatchError(f"the sweep output has no block for op {number}") from None
        index = last
        blocks[number] = [line for line in lines[first + 1:last] if line]
    return blocks


def read_sweep(cell, lines, raw_path, ops, temp, solver):
    """Records of every op of a sweep that passes the acceptance checks, and the others.

    The values come from the raw file in one pass. Each op that wrote a plot
    must have exactly one there, in order and carrying its own number.
    """
    raw_path = Path(raw_path)
    blocks   = op_blocks(lines, ops)
    solved   = [number for number, block in blocks.items() if SOLVED in block]
    written  = [number for number, block in blocks.items() if WRITTEN in block]
    if solved != written:
        lost = sorted(set(solved) ^ set(written))
        raise BatchError(f"{raw_path}: ops {', '.join(map(str, lost[:3]))} solved without "
                         "writing a plot, or wrote one without a solution")
    try:
        plots = raw.read(raw_path)
    except raw.RawError as error:
        raise BatchError(str(error)) from None
    if len(plots) != len(written):
        raise BatchError(f"{raw_path}: holds {len(plots)} plots, but {len(written)} of the "
                         f"{len(ops)} ops wrote one")

    probes  = decks.probes(cell)
    columns = [OP_NUMBER] + [raw.written_name(probe) for probe in probes]
    values  = {}
    for plot, number in zip(plots, written):
        where = f"{raw_path}: plot {plot.number}"
        if plot.name != OP_PLOT or plot.values.shape[0] != 1:
            raise BatchError(f"{where} is a {plot.name} plot of {plot.values.shape[0]} points, "
                             "not the one point of an op")
        try:
            row = plot.pick(raw_path, columns)[0]
        except raw.RawError as error:
            raise BatchError(str(error)) from None
        if row[0] != number:
            raise BatchError(f"{where} carries op number {row[0]:g}, not {number}")
        values[number] = (where, dict(zip(probes, row[1:].tolist())))

    records, failures = {}, {}
    for number, state, vdd in ops:
        key   = simulator.record_key(state, temp, vdd)
        notes = [line for line in blocks[number] if line != WRITTEN and line not in FRAME]
        try:
            converged = simulator.convergence_path(notes)
            simulator.check_solver(notes, solver)
            announced = simulator.analysis_temperature(notes)
            if not simulator.within(announced, temp, 0.0, 1e-9):
                raise BatchError(f"{cell.name} in {raw_path.parent}: ngspice solved at "
                                 f"{announced:.9g} C, not {temp:.9g} C; the deck and the point "
                                 "disagree")
            if number not in values:
                raise simulator.RejectedState(f"op {number} wrote no plot to {raw_path}")
            where, named = values[number]
            wrong = [probe for probe, value in named.items() if not math.isfinite(value)]
            if wrong:
                raise simulator.RejectedState(f"{where}: {wrong[0]} is {named[wrong[0]]}, not a "
                                              "finite number")
            record = simulator.build_record(cell, state, temp, vdd, named, converged)
            record["start"], record["solver"] = "batch run", solver
            records[key] = simulator.accept(cell, record)
        except simulator.RejectedState as error:
            failures[key] = str(error)
    return records, failures


def run_sweep(kit, cell, text, ops, temp, run_dir):
    """Run a sweep deck and read what it printed and the plots it wrote."""
    raw_path = Path(run_dir) / decks.SWEEP_RAW
    raw_path.unlink(missing_ok=True)
    lines = run_deck(kit, text, run_dir, name="sweep")
    return read_sweep(cell, lines, raw_path, ops, temp, decks.SOLVERS[0])


# ---- one temperature -------------------------------------------------

RETRIES = ([(decks.SOLVERS[1], None, decks.ABSTOL)]
           + [(solver, "again", decks.ABSTOL) for solver in decks.SOLVERS]
           + [(solver, offset, decks.ABSTOL) for offset in (-RAMP_VOLTS, RAMP_VOLTS)
              for solver in decks.SOLVERS]
           + [(solver, None, decks.LAST_ABSTOL) for solver in decks.SOLVERS])


def reference(kit, cell, section, temp, supplies, cache_dir, run_dir):
    """Every state of a cell at each supply of one temperature, from the cache or ngspice -b.

    One sweep deck solves every op. A state that fails there is run again
    alone at its supply: with Sparse 1.3, then solved twice in a row, then
    walked in from a supply 50 mV lower or higher, and last with abstol
    1e-15 A.
    """
    main   = decks.sweep_deck(kit, cell, section, temp, supplies)
    ops    = decks.sweep_ops(cell, supplies)
    check  = functools.partial(simulator.stored_problems, cell)
    cached = cache.load(cache_dir, main.hash, check)
    wanted = {simulator.record_key(state, temp, vdd): (state, vdd) for _, state, vdd in ops}
    if all(key in cached for key in wanted):
        return {key: cached[key] for key in wanted}

    records, failures = run_sweep(kit, cell, main.text, ops, temp, run_dir)
    for record in records.values():
        record["abstol"] = float(decks.ABSTOL)
    for key in list(failures):
        state, vdd = wanted[key]
        done, reasons = retry(kit, cell, section, temp, vdd, state, run_dir)
        if done:
            records.update(done)
            del failures[key]
        else:
            failures[key] = "; ".join([failures[key]] + reasons)
    if records:
        cache.store(cache_dir, main.hash, main.text, records, check)
    if failures:
        raise BatchError(f"{cell.name} {section} at {temp:g} C: "
                         + "; ".join(f"{k}: {v}" for k, v in failures.items()))
    return records


def retry(kit, cell, section, temp, vdd, state, run_dir):
    """Each rung of a failed state in its own small deck: the first record, and the misses."""
    key, reasons = simulator.record_key(state, temp, vdd), []
    for solver, step, abstol in RETRIES:
        if step is None or step == "again":
            approach = step
            how = "batch run, solved twice" if step else "batch run"
        else:
            approach = vdd + step
            how = f"batch run, walked from {approach:g} V"
        if abstol != decks.ABSTOL:
            how += f", abstol {abstol} A"
        second = decks.batch_deck(kit, cell, section, temp, vdd, states=[state], solver=solver,
                                  approach=approach, abstol=abstol)
        done, failed = parse(cell, run_deck(kit, second.text, run_dir), [state], temp, vdd,
                             solver, how, direct_only=approach == "again")
        for record in done.values():
            record["abstol"] = float(abstol)
        if done:
            return done, reasons
        reasons.append(f"then {how} with {solver}: {failed[key]}")
    return {}, reasons
