# ======================================================================
# cli.py  newcornerleak command line, one step per command
# ======================================================================

import argparse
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
    cached  = cache.load(cache_dir, deck.hash)
    missing = [p for p in points
               if simulator.record_key(p.state, p.temp, p.vdd) not in cached]
    if not missing:
        return cached, {}
    ngspice = simulator.engine(run_dir, the_kit)
    session = simulator.Session(ngspice, cell, deck, points[0].temp, points[0].vdd)
    records, failures = simulator.solve_points(session, missing)
    if records:
        cached = cache.store(cache_dir, deck.hash, deck.text, records)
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
    data = _read_json(records_path(build, corner, cell), f"records of {cell} at {corner}")
    return data["records"]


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


def _slim(record):
    return {key: record[key] for key in ("state", "temp", "vdd", "power", "converged",
                                         "start", "solver", "abstol")}


def cmd_batch(args):
    table, the_kit = _setup(args)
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


def cmd_validate(args):
    table, the_kit = _setup(args)
    unseen, against = [], []
    for name in args.cells:
        cell  = netlist.load_cell(the_kit, name)
        grid  = _read_json(grid_path(args.build, args.section, name), f"grid of {name}")
        refs  = _read_json(batch_path(args.build, args.section, name), f"batch runs of {name}")
        models = model.fit(cell, grid["records"], grid["temps"], grid["supplies"])
        labels = {(p[0], p[1]): p[2]
                  for p in model.unseen_points(table.grid, table.corners.values(),
                                               args.section)}
        unseen += model.compare(models, cell, refs["records"],
                                lambda t, v: labels.get((t, v), "batch"))
        for corner_name in args.corners:
            corner = table.corner(corner_name)
            if corner.models != args.section:
                continue
            if not models[cell.states()[0]].inside(corner.temp, corner.vdd):
                continue
            records = load_records(args.build, corner.name, name)
            keyed = {simulator.record_key(s, r["temp"], r["vdd"]): r for s, r in records.items()}
            against += model.compare(models, cell, keyed, lambda t, v, c=corner.name: c)

    worst_unseen = model.worst(unseen)
    worst_corner = model.worst(against) if against else None
    passed = worst_unseen.passes and (worst_corner is None or worst_corner.passes)
    path = report.model_report(args.build, args.section, unseen, against,
                               worst_unseen, worst_corner)
    print(_verdict("unseen points", args.section, unseen, worst_unseen))
    if worst_corner is not None:
        print(_verdict("corner records against model", args.section, against, worst_corner))
    else:
        print(f"NOTE no corner of {args.section} lies inside the grid, so none was compared")
    print(f"made at commit {report.commit()}, report {path}")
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
            cells.append((cell, load_records(args.build, corner.name, name)))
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
    step.add_argument("--corners", nargs="*", default=[])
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
