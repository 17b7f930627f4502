# ======================================================================
# test_cache.py  state records cached under the deck hash
# ======================================================================

import hashlib
import json

import pytest

from newcornerleak import cache

DECK  = "* deck text for the cache tests\n.end\n"
HASH  = hashlib.sha256(DECK.encode()).hexdigest()
OTHER = hashlib.sha256(b"another deck").hexdigest()


def record(state, power):
    return {"state": state, "temp": 25.0, "vdd": 1.2, "power": power}


def write_raw(folder, name, data):
    path = folder / f"{name}.json"
    path.write_text(json.dumps(data))
    return path


# ---- round trip ------------------------------------------------------

def test_store_then_load(tmp_path):
    records = {"0 25 1.2": record("0", 321.259e-12), "1 25 1.2": record("1", 1.5e-10)}
    cache.store(tmp_path, HASH, DECK, records)
    assert cache.load(tmp_path, HASH) == records


def test_store_adds_to_existing(tmp_path):
    cache.store(tmp_path, HASH, DECK, {"0 25 1.2": record("0", 1e-10)})
    cache.store(tmp_path, HASH, DECK, {"1 25 1.2": record("1", 2e-10)})
    assert set(cache.load(tmp_path, HASH)) == {"0 25 1.2", "1 25 1.2"}


def test_no_file_is_empty(tmp_path):
    assert cache.load(tmp_path, HASH) == {}


# ---- bad files -------------------------------------------------------

def test_garbled_json_names_file(tmp_path):
    path = tmp_path / f"{HASH}.json"
    path.write_text('{"format": 1, "hash": ')
    with pytest.raises(cache.CacheError, match=path.name):
        cache.load(tmp_path, HASH)


def test_hash_differs_from_name(tmp_path):
    write_raw(tmp_path, HASH, {"format": cache.FORMAT, "hash": OTHER, "records": {}})
    with pytest.raises(cache.CacheError, match="not the"):
        cache.load(tmp_path, HASH)


def test_record_without_power(tmp_path):
    incomplete = {"state": "0", "temp": 25.0, "vdd": 1.2}
    write_raw(tmp_path, HASH, {"format": cache.FORMAT, "hash": HASH,
                               "records": {"0 25 1.2": incomplete}})
    with pytest.raises(cache.CacheError, match="incomplete"):
        cache.load(tmp_path, HASH)


def test_changed_power_refused(tmp_path):
    cache.store(tmp_path, HASH, DECK, {"0 25 1.2": record("0", 1e-10)})
    with pytest.raises(cache.CacheError, match="would change"):
        cache.store(tmp_path, HASH, DECK, {"0 25 1.2": record("0", 1.0001e-10)})


def test_changed_power_keeps_file(tmp_path):
    cache.store(tmp_path, HASH, DECK, {"0 25 1.2": record("0", 1e-10)})
    with pytest.raises(cache.CacheError):
        cache.store(tmp_path, HASH, DECK, {"0 25 1.2": record("0", 2e-10)})
    assert cache.load(tmp_path, HASH)["0 25 1.2"]["power"] == 1e-10


@pytest.mark.parametrize("name", ["z" * 64, HASH[:63]])
def test_non_hex_hash(tmp_path, name):
    with pytest.raises(cache.CacheError, match="SHA-256"):
        cache.load(tmp_path, name)
