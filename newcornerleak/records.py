# ======================================================================
# records.py  build files of records, written and read back checked
# ======================================================================

import contextlib
import json
from pathlib import Path

from . import errors, simulator

SLIM = ("state", "temp", "vdd", "power", "levels", "sources", "converged", "start", "solver",
        "abstol")


class RecordsError(errors.Error):
    pass


# ---- paths -----------------------------------------------------------

def records_path(build, corner, cell):
    return Path(build) / "records" / corner / f"{cell}.json"


def lib_path(build, corner, cell):
    return Path(build) / "lib" / corner / f"{cell}.lib"


def facts_path(build):
    return Path(build) / "kit" / "facts.json"


def merged_path(build, corner):
    return Path(build) / "lib" / f"newcornerleak_{corner}.lib"


def floor_path(build, corner, cell):
    return Path(build) / "floor" / corner / f"{cell}.json"


def grid_path(build, section, cell):
    return Path(build) / "grid" / section / f"{cell}.json"


def batch_path(build, section, cell):
    return Path(build) / "batch" / section / f"{cell}.json"


# ---- files -----------------------------------------------------------

def write_json(path, data):
    write_text(path, json.dumps(data, indent=1, sort_keys=True))


def write_text(path, text):
    """The whole text or nothing; an error names the file."""
    path = Path(path)
    if path.is_dir():
        raise RecordsError(f"{path}: is a folder, not a file")
    folder = next(parent for parent in path.absolute().parents if parent.exists())
    if not folder.is_dir():
        raise RecordsError(f"{path}: cannot be written, because {folder} is a file, not a "
                           "folder")
    temporary = path.with_name(f".{path.name}.tmp")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary.write_text(text)
        temporary.replace(path)
    except OSError as error:
        with contextlib.suppress(OSError):
            temporary.unlink(missing_ok=True)
        raise RecordsError(f"{path}: cannot be written ({error.strerror})") from None


def read_json(path, what):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise RecordsError(f"{path}: {what} is missing; run make") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordsError(f"{path}: {what} does not parse ({error}); remove it and run "
                           "make") from None
    except OSError as error:
        raise RecordsError(f"{path}: {what} cannot be read ({error.strerror})") from None


def write_depends(product, cache_files):
    """A make rule that ties a product to the cache files it was read from.

    Each cache file also gets a rule of its own with no recipe, so a removed
    cache file remakes the product instead of stopping make.
    """
    product = Path(product)
    names   = sorted({str(path) for path in cache_files})
    lines   = [f"{product}: " + " ".join(names), ""] + [f"{name}:" for name in names]
    write_text(product.with_suffix(".d"), "\n".join(lines) + "\n")


# ---- corner records --------------------------------------------------

def load_records(build, corner, cell):
    """The records of a cell at a corner, each passing its checks again."""
    return load_checked(records_path(build, corner.name, cell.name), corner, cell, "records")


def load_checked(path, corner, cell, what):
    """Records of every state of a cell at a corner from one file, each checked again."""
    data = read_json(path, f"{what} of {cell.name} at {corner.name}")
    return checked(path, data, corner, cell, what, cell.states())


def checked(path, data, corner, cell, what, states):
    """The records of a parsed file: exactly the given states, each checked again."""
    records = data.get("records") if isinstance(data, dict) else None
    if not isinstance(records, dict) or (data.get("cell"), data.get("corner")) != \
            (cell.name, corner.name):
        raise RecordsError(f"{path}: not the {what} file of {cell.name} at {corner.name}")
    if sorted(records) != sorted(states):
        asked = (f"{len(states)} states" if sorted(states) == cell.states()
                 else f"states {sorted(states)}")
        raise RecordsError(f"{path}: holds states {sorted(records)}, not the {asked} of "
                           f"{cell.name}")
    for state, record in records.items():
        key = simulator.record_key(state, corner.temp, corner.vdd)
        problems = simulator.stored_problems(cell, key, record)
        if problems:
            raise RecordsError(f"{path}: state {state} fails its checks ("
                               + "; ".join(problems[:3]) + ")")
    return records


# ---- grid and batch records ------------------------------------------

def slim(record):
    return {key: record[key] for key in SLIM}


def load_slim(path, cell, section, keys, what):
    """Power records of a grid or batch file: exactly the keys, each one sound."""
    data = read_json(path, what)
    records = data.get("records") if isinstance(data, dict) else None
    if not isinstance(records, dict) or (data.get("cell"), data.get("section")) != \
            (cell.name, section):
        raise RecordsError(f"{path}: not a file of {cell.name} in {section}")
    missing = sorted(set(keys) - set(records))
    extra   = sorted(set(records) - set(keys))
    if missing or extra:
        raise RecordsError(f"{path}: {len(missing)} records missing ({', '.join(missing[:3])}) "
                           f"and {len(extra)} not asked for ({', '.join(extra[:3])}); "
                           "remove the file and run make")
    for key, record in records.items():
        problem = _slim_problem(cell, key, record)
        if problem:
            raise RecordsError(f"{path}: record '{key}' {problem}")
    return data, records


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
