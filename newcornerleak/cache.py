# ======================================================================
# cache.py  state records cached under the deck hash
# ======================================================================

import json
import os
import re
import tempfile
from pathlib import Path

from . import errors

FORMAT = 1


class CacheError(errors.Error):
    pass


def path_for(folder, deck_hash):
    if not re.fullmatch(r"[0-9a-f]{64}", deck_hash):
        raise CacheError(f"'{deck_hash}' is not a SHA-256 deck hash")
    return Path(folder) / f"{deck_hash}.json"


# ---- reading ---------------------------------------------------------

def load(folder, deck_hash, check=None):
    """The cached records of a deck, {} when there are none yet.

    check(key, record) gives the problems of one record. A record with
    problems makes the whole file an error, because the acceptance checks
    can have changed since it was stored.
    """
    path = path_for(folder, deck_hash)
    if not path.exists():
        return {}
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CacheError(f"{path}: cache file does not parse ({error}); "
                         "remove it to simulate again") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise CacheError(f"{path}: not a cache file of format {FORMAT}")
    if data.get("hash") != deck_hash:
        raise CacheError(f"{path}: holds hash {data.get('hash')}, not the {deck_hash} "
                         "of its name")
    records = data.get("records")
    if not isinstance(records, dict):
        raise CacheError(f"{path}: has no records table")
    for key, record in records.items():
        if not isinstance(record, dict) or "power" not in record or "state" not in record:
            raise CacheError(f"{path}: record '{key}' is incomplete")
        problems = check(key, record) if check else []
        if problems:
            raise CacheError(f"{path}: record '{key}' fails its checks ("
                             + "; ".join(problems[:3]) + "); remove the file to simulate again")
    return records


# ---- writing ---------------------------------------------------------

def _umask():
    """The process's umask; mkstemp makes files 0600 whatever it is."""
    mask = os.umask(0)
    os.umask(mask)
    return mask


def store(folder, deck_hash, deck_text, records, check=None):
    """Add records to a deck's cache file, written whole and renamed."""
    path = path_for(folder, deck_hash)
    path.parent.mkdir(parents=True, exist_ok=True)
    merged = load(folder, deck_hash, check)
    for key, record in records.items():
        if key in merged and merged[key]["power"] != record["power"]:
            raise CacheError(f"{path}: record '{key}' would change from "
                             f"{merged[key]['power']!r} to {record['power']!r} W")
        merged[key] = record
    data = {"format": FORMAT, "hash": deck_hash, "deck": deck_text, "records": merged}
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{deck_hash[:12]}.",
                                         suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(data, stream, indent=1, sort_keys=True)
        os.chmod(temporary, 0o666 & ~_umask())
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return merged
