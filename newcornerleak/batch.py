# ======================================================================
# batch.py  reference runs with ngspice -b on the kit netlist
# ======================================================================

import functools
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import cache
from . import deck as decks
from . import simulator

MARK        = "newcornerleak"
RAMP_VOLTS  = 0.05


class BatchError(Exception):
    pass


def _environment(kit):
    environment = dict(os.environ)
    environment.update({"PDK_ROOT": str(kit.pdk_root), "PDK": kit.name,
                        "OMP_NUM_THREADS": "1"})
    return environment


def run_deck(kit, text, run_dir):
    """Run one deck in its folder; stdout and stderr come back in order."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit, run_dir / ".spiceinit")
    (run_dir / "batch.sp").write_text(text)
    if not shutil.which("stdbuf"):
        raise BatchError("stdbuf is not installed, so ngspice's two streams cannot be "
                         "read in order")
    done = subprocess.run(["stdbuf", "-o0", "-e0", "ngspice", "-b", "batch.sp"], cwd=run_dir,
                          env=_environment(kit), text=True, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT)
    (run_dir / "batch.out").write_text(done.stdout)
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
        raw, notes = {}, []
        for line in block:
            match = VALUE_RE.match(line)
            if match and not line.startswith(("Doing analysis", "Reference value")):
                name, text = match.groups()
                number = _number(text)
                if number is None or name.lower() in raw:
                    notes.append(line)
                else:
                    raw[name.lower()] = number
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
            named = {probe: raw.get(probe.lower()) for probe in decks.probes(cell)}
            missing = [probe for probe, value in named.items() if value is None]
            if missing:
                raise simulator.RejectedState(f"ngspice printed no value for {missing[:3]}")
            record = simulator.build_record(cell, state, temp, vdd, named, converged)
            record["start"], record["solver"] = start, solver
            records[key] = simulator.accept(cell, record)
        except simulator.RejectedState as error:
            failures[key] = str(error)
    return records, failures


# ---- one point -------------------------------------------------------

def reference(kit, cell, section, temp, vdd, cache_dir, run_dir):
    """Every state of a cell at one point, from the cache or from ngspice -b.

    A state that fails is run again alone: with Sparse 1.3, then solved twice
    in a row, then walked in from a supply 50 mV lower or higher, and last
    with abstol 1e-15 A.
    """
    main   = decks.batch_deck(kit, cell, section, temp, vdd)
    check  = functools.partial(simulator.stored_problems, cell)
    cached = cache.load(cache_dir, main.hash, check)
    wanted = {simulator.record_key(s, temp, vdd): s for s in cell.states()}
    if all(key in cached for key in wanted):
        return {key: cached[key] for key in wanted}

    lines = run_deck(kit, main.text, run_dir)
    records, failures = parse(cell, lines, cell.states(), temp, vdd, decks.SOLVERS[0])
    for record in records.values():
        record["abstol"] = float(decks.ABSTOL)
    retries = [(decks.SOLVERS[1], None, decks.ABSTOL)]
    retries += [(solver, "again", decks.ABSTOL) for solver in decks.SOLVERS]
    retries += [(solver, vdd + offset, decks.ABSTOL) for offset in (-RAMP_VOLTS, RAMP_VOLTS)
                for solver in decks.SOLVERS]
    retries += [(solver, None, decks.LAST_ABSTOL) for solver in decks.SOLVERS]
    for key in list(failures):
        state = wanted[key]
        for solver, approach, abstol in retries:
            second = decks.batch_deck(kit, cell, section, temp, vdd, states=[state],
                                      solver=solver, approach=approach, abstol=abstol)
            if approach is None:
                how = "batch run"
            elif approach == "again":
                how = "batch run, solved twice"
            else:
                how = f"batch run, walked from {approach:g} V"
            if abstol != decks.ABSTOL:
                how += f", abstol {abstol} A"
            done, failed = parse(cell, run_deck(kit, second.text, run_dir), [state], temp, vdd,
                                 solver, how, direct_only=approach == "again")
            for record in done.values():
                record["abstol"] = float(abstol)
            if done:
                records.update(done)
                del failures[key]
                break
            failures[key] += f"; then {how} with {solver}: {failed[key]}"
    if records:
        cache.store(cache_dir, main.hash, main.text, records, check)
    if failures:
        raise BatchError(f"{cell.name} {section} at {temp:g} C, {vdd:g} V: "
                         + "; ".join(f"{k}: {v}" for k, v in failures.items()))
    return records
