# ======================================================================
# cli.py  newcornerleak command line, one step per command
# ======================================================================

import argparse
import functools
import json
import sys
from pathlib import Path

from . import batch, cache, corners, kit, liberty, merge, model, netlist, pdk, report
from . import deck as decks
from . import simulator

BUILD = Path("build")


class StepError(Exception):
    pass


# ---- shared ----------------------------------------------------------

def _setup(args):
    table = corners.load(args.table)
    return table, pdk.locate(table.kit)


def _write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True))
    temporary.replace(path)


def _read_json(path, what):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise StepError(f"{path}: {what} is missing; run make first") from None
    except json.JSONDecodeError as error:
        raise StepError(f"{path}: {what} does not parse ({error})") from None


def simulate(the_kit, cell, deck, points, run_dir, cache_dir):
    """Records of every point, from the cache where it holds them."""
    check   = functools.partial(simulator.stored_problems, cell)
    cached  = cache.load(cache_dir, deck.hash, check)
    missing = [p for p in points
               if simulator.record_key(p.state, p.temp, p.vdd) not in cached]
    if not missing:
        return cached, {}
    ngspice = simulator.engine(run_dir, the_kit)
    session = simulator.Session(ngspice, cell, deck, points[0].temp, points[0].vdd)
    records, failures = simulator.solve_points(session, missing)
    if records:
        cached = cache.store(cache_dir, deck.hash, deck.text, records, check)
    return cached, failures


def _fail_states(what, failures):
    lines = [f"{what}: {len(failures)} points have no record"]
    lines += [f"  {key}: {reason}" for key, reason in sorted(failures.items())]
    raise StepError("\n".join(lines))


# ---- characterise ----------------------------------------------------

def records_path(build, corner, cell):
    return Path(build) / "records" / corner / f"{cell}.json"


def lib_path(build, corner, cell):
    return Path(build) / "lib" / corner / f"{cell}.lib"


def cmd_characterise(args):
    table, the_kit = _setup(args)
    corner = table.corner(args.corner)
    cell   = netlist.load_cell(the_kit, args.cell)
    deck   = decks.cell_deck(the_kit, cell, corner.models, corner.temp, corner.vdd, corner.name)
    points = [simulator.Point(s, corner.temp, corner.vdd) for s in cell.states()]
    run    = Path(args.build) / "run" / f"{cell.name}.{corner.name}"
    found, failures = simulate(the_kit, cell, deck, points, run, Path(args.build) / "cache")
    if failures:
        _fail_states(f"{cell.name} at {corner.name}", failures)

    records = {p.state: found[simulator.record_key(p.state, p.temp, p.vdd)] for p in points}
    _write_json(records_path(args.build, corner.name, cell.name),
                {"cell": cell.name, "corner": corner.name, "deck_hash": deck.hash,
                 "records": records})
    path = liberty.write(lib_path(args.build, corner.name, cell.name), the_kit, cell, corner,
                         records)
    print(f"{cell.name} at {corner.name}: {len(records)} states, {path}")


def load_records(build, corner, cell):
    """The records of a cell at a corner, each passing its checks again."""
    path = records_path(build, corner.name, cell.name)
    data = _read_json(path, f"records of {cell.name} at {corner.name}")
    records = data.get("records") if isinstance(data, dict) else None
    if not isinstance(records, dict) or (data.get("cell"), data.get("corner")) != \
            (cell.name, corner.name):
        raise StepError(f"{path}: not the records file of {cell.name} at {corner.name}")
    if sorted(records) != cell.states():
        raise StepError(f"{path}: holds states {sorted(records)}, not the "
                        f"{len(cell.states())} states of {cell.name}")
    for state, record in records.items():
        key = simulator.record_key(state, corner.temp, corner.vdd)
        problems = simulator.stored_problems(cell, key, record)
        if problems:
            raise StepError(f"{path}: state {state} fails its checks (" + "; ".join(problems[:3])
                            + ")")
    return records


# ---- merge -----------------------------------------------------------

def cmd_merge(args):
    paths = [Path(p) for p in args.files]
    out = merge.merge(paths, f"newcornerleak_{args.corner}", args.out)
    print(f"merged {len(paths)} files into {out}")


# ---- fit grid and reference runs -------------------------------------

def grid_path(build, section, cell):
    return Path(build) / "grid" / section / f"{cell}.json"


def batch_path(build, section, cell):
    return Path(build) / "batch" / section / f"{cell}.json"


def cmd_grid(args):
    table, the_kit = _setup(args)
    _grid_section(table, args.section)
    cell = netlist.load_cell(the_kit, args.cell)
    grid = table.grid
    temp, vdd = grid.temps[0], grid.supplies[0]
    deck = decks.cell_deck(the_kit, cell, args.section, temp, vdd, "fit grid")
    points = [simulator.Point(s, t, v) for t in grid.temps for v in grid.supplies
              for s in cell.states()]
    run = Path(args.build) / "run" / f"{cell.name}.{args.section}.grid"
    found, failures = simulate(the_kit, cell, deck, points, run, Path(args.build) / "cache")
    if failures:
        _fail_states(f"{cell.name} {args.section} grid", failures)
    keys = [simulator.record_key(p.state, p.temp, p.vdd) for p in points]
    _write_json(grid_path(args.build, args.section, cell.name),
                {"cell": cell.name, "section": args.section, "deck_hash": deck.hash,
                 "temps": list(grid.temps), "supplies": list(grid.supplies),
                 "records": {k: _slim(found[k]) for k in keys}})
    print(f"{cell.name} {args.section}: {len(keys)} grid points")


SLIM = ("state", "temp", "vdd", "power", "levels", "sources", "converged", "start", "solver",
        "abstol")


def _slim(record):
    return {key: record[key] for key in SLIM}


def _slim_records(path, data, cell, section, keys):
    """Power records of a grid or batch file: exactly the keys, each one sound."""
    records = data.get("records") if isinstance(data, dict) else None
    if not isinstance(records, dict) or (data.get("cell"), data.get("section")) != \
            (cell.name, section):
        raise StepError(f"{path}: not a file of {cell.name} in {section}")
    missing = sorted(set(keys) - set(records))
    extra   = sorted(set(records) - set(keys))
    if missing or extra:
        raise StepError(f"{path}: {len(missing)} records missing ({', '.join(missing[:3])}) "
                        f"and {len(extra)} not asked for ({', '.join(extra[:3])}); "
                        "remove the file and run make")
    for key, record in records.items():
        problem = _slim_problem(cell, key, record)
        if problem:
            raise StepError(f"{path}: record '{key}' {problem}")
    return records


def _slim_problem(cell, key, record):
    if not isinstance(record, dict) or any(k not in record for k in SLIM):
        return "is incomplete"
    values = [record["temp"], record["vdd"], record["power"]]
    if not isinstance(record["levels"], dict) or not isinstance(record["sources"], dict):
        return "has no source table"
    values += list(record["levels"].values()) + list(record["sources"].values())
    if not all(simulator.finite(v) for v in values):
        return "holds a value that is not a finite number"
    if record.get("state") not in cell.states() or \
            key != simulator.record_key(record["state"], record["temp"], record["vdd"]):
        return "is filed under the wrong key"
    levels = simulator.source_levels(cell, record["state"], record["vdd"])
    if set(record["sources"]) != set(levels) or record["levels"] != levels:
        return "has source levels that are not those of its state"
    delivered = simulator.source_power(levels, record["sources"])
    if not simulator.within(record["power"], delivered, 1e-9, 1e-24):
        return (f"holds power {record['power']:.6e} W, but its sources deliver "
                f"{delivered:.6e} W")
    if not record["power"] > 0.0:
        return f"holds power {record['power']:.6e} W, which is not positive"
    return None


def cmd_batch(args):
    table, the_kit = _setup(args)
    _grid_section(table, args.section)
    cell   = netlist.load_cell(the_kit, args.cell)
    points = model.unseen_points(table.grid, table.corners.values(), args.section)
    run    = Path(args.build) / "run" / f"{cell.name}.{args.section}.batch"
    found  = {}
    for temp, vdd, _ in points:
        found.update(batch.reference(the_kit, cell, args.section, temp, vdd,
                                     Path(args.build) / "cache", run))
    _write_json(batch_path(args.build, args.section, cell.name),
                {"cell": cell.name, "section": args.section,
                 "records": {k: _slim(r) for k, r in found.items()}})
    print(f"{cell.name} {args.section}: {len(points)} unseen points, {len(found)} states")


# ---- checks ----------------------------------------------------------

def cmd_kit(args):
    table, the_kit = _setup(args)
    corner = table.corner(args.corner)
    if not corner.shipped:
        raise StepError(f"corner {corner.name} is not shipped, so it has no kit table")
    errors = []
    for name in args.cells:
        cell    = netlist.load_cell(the_kit, name)
        written, _ = liberty.read_states(lib_path(args.build, corner.name, name), cell)
        shipped = kit.shipped_states(the_kit, cell, corner.shipped)
        errors += kit.compare(written, shipped, name)
    passed, median = kit.gate(errors)
    path = report.kit_report(args.build, corner, errors, median, passed)
    verdict = "PASS" if passed else "FAIL"
    print(f"{verdict} kit median {corner.name}: {100 * median:.2f} % over {len(errors)} states "
          f"(bound {100 * kit.MEDIAN_BOUND:.0f} %), made at commit {report.commit()}, "
          f"report {path}")
    return 0 if passed else 1


def _grid_section(table, section):
    if section not in table.grid.sections:
        raise StepError(f"section '{section}' is not one of the fitted sections "
                        f"{list(table.grid.sections)} of the corner table")
    return section


def _point_label(points):
    labels = {f"{temp:g} {vdd:g}": label for temp, vdd, label in points}
    return lambda temp, vdd: labels[f"{temp:g} {vdd:g}"]


def cmd_validate(args):
    table, the_kit = _setup(args)
    section = _grid_section(table, args.section)
    grid    = table.grid
    points  = model.unseen_points(grid, table.corners.values(), section)
    listed  = [table.corner(name) for name in args.corners]
    corners = [corner for corner in listed if corner.models == section]
    if not corners:
        raise StepError(f"none of the corners {args.corners} uses {section}, so no corner "
                        "record can be compared with its model")
    for corner in corners:
        if not model.inside(grid, corner.temp, corner.vdd):
            raise StepError(f"corner {corner.name} at {corner.temp:g} C, {corner.vdd:g} V lies "
                            f"outside the fit grid of {section}")

    unseen, against = [], []
    for name in args.cells:
        cell = netlist.load_cell(the_kit, name)
        path = grid_path(args.build, section, name)
        data = _read_json(path, f"grid of {name}")
        if (data.get("temps"), data.get("supplies")) != (list(grid.temps), list(grid.supplies)):
            raise StepError(f"{path}: its knots are not those of the corner table")
        keys = [simulator.record_key(s, t, v) for t in grid.temps for v in grid.supplies
                for s in cell.states()]
        models = model.fit(cell, _slim_records(path, data, cell, section, keys),
                           grid.temps, grid.supplies)

        path = batch_path(args.build, section, name)
        keys = [simulator.record_key(s, t, v) for t, v, _ in points for s in cell.states()]
        references = _slim_records(path, _read_json(path, f"batch runs of {name}"), cell,
                                   section, keys)
        unseen += model.compare(models, cell, references, _point_label(points))

        for corner in corners:
            records = load_records(args.build, corner, cell)
            keyed = {simulator.record_key(s, r["temp"], r["vdd"]): r for s, r in records.items()}
            against += model.compare(models, cell, keyed, lambda t, v, c=corner.name: c)

    worst_unseen = model.worst(unseen)
    worst_corner = model.worst(against)
    passed = worst_unseen.passes and worst_corner.passes
    path = report.model_report(args.build, section, unseen, against, worst_unseen, worst_corner)
    print(_verdict("unseen points", section, unseen, worst_unseen))
    print(_verdict("corner records against model", section, against, worst_corner))
    print(f"compared {len(points)} unseen points and the corners "
          f"{', '.join(c.name for c in corners)}; made at commit {report.commit()}, "
          f"report {path}")
    return 0 if passed else 1


def _verdict(what, section, errors, worst):
    verdict = "PASS" if worst.passes else "FAIL"
    return (f"{verdict} {what} {section}: worst {100 * worst.relative:+.3f} % "
            f"({worst.difference * 1e12:+.4f} pA) at {worst.cell} {worst.state}, "
            f"{worst.temp:g} C, {worst.vdd:g} V ({worst.label}), {len(errors)} compared, "
            f"bound 5 % or 1 pA")


def cmd_report(args):
    table, the_kit = _setup(args)
    for corner_name in args.corners:
        corner = table.corner(corner_name)
        cells = []
        for name in args.cells:
            cell = netlist.load_cell(the_kit, name)
            cells.append((cell, load_records(args.build, corner, cell)))
        print(f"report {report.corner_report(args.build, corner, cells)}")


# ---- entry -----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="newcornerleak")
    parser.add_argument("--table", default="corners.toml", help="corner table")
    parser.add_argument("--build", default=str(BUILD), help="build folder")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("characterise", help="one cell at one corner")
    step.add_argument("--cell", required=True)
    step.add_argument("--corner", required=True)
    step.set_defaults(run=cmd_characterise)

    step = commands.add_parser("merge", help="per-cell files into one corner library")
    step.add_argument("--corner", required=True)
    step.add_argument("--out", required=True)
    step.add_argument("files", nargs="+")
    step.set_defaults(run=cmd_merge)

    step = commands.add_parser("grid", help="one cell over the fit grid")
    step.add_argument("--cell", required=True)
    step.add_argument("--section", required=True)
    step.set_defaults(run=cmd_grid)

    step = commands.add_parser("batch", help="reference runs at the unseen points")
    step.add_argument("--cell", required=True)
    step.add_argument("--section", required=True)
    step.set_defaults(run=cmd_batch)

    step = commands.add_parser("kit", help="written values against the kit's tables")
    step.add_argument("--corner", required=True)
    step.add_argument("--cells", nargs="+", required=True)
    step.set_defaults(run=cmd_kit)

    step = commands.add_parser("validate", help="fitted model at unseen points")
    step.add_argument("--section", required=True)
    step.add_argument("--cells", nargs="+", required=True)
    step.add_argument("--corners", nargs="+", required=True)
    step.set_defaults(run=cmd_validate)

    step = commands.add_parser("report", help="state tables per corner")
    step.add_argument("--corners", nargs="+", required=True)
    step.add_argument("--cells", nargs="+", required=True)
    step.set_defaults(run=cmd_report)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (StepError, corners.CornerError, pdk.KitError, netlist.NetlistError,
            decks.DeckError, simulator.SimulationError, cache.CacheError,
            liberty.LibertyError, merge.MergeError, kit.KitCompareError,
            model.ModelError, batch.BatchError) as error:
        print(f"newcornerleak {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
