# ======================================================================
# test_cache.py  state records cached under the deck hash
# ======================================================================

import functools
import hashlib
import json
from pathlib import Path

import pytest

from newcornerleak import cache, cli, netlist, simulator
from newcornerleak import deck as decks

BUILD = Path(__file__).resolve().parent.parent / "build"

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


# ---- records read back -----------------------------------------------

@pytest.fixture(scope="module")
def inverter_hot(kit):
    path = BUILD / "records" / "standby_hot" / "sg13g2_inv_8.json"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make before the tests")
    records = json.loads(path.read_text())["records"]
    return netlist.load_cell(kit, "sg13g2_inv_8"), {
        simulator.record_key(s, r["temp"], r["vdd"]): r for s, r in records.items()}


def stored(folder, cell, records):
    check = functools.partial(simulator.stored_problems, cell)
    cache.store(folder, HASH, DECK, records, check)
    return check


def test_sound_records_load_with_their_checks(tmp_path, inverter_hot):
    cell, records = inverter_hot
    check = stored(tmp_path, cell, records)
    assert cache.load(tmp_path, HASH, check) == records


def test_power_scaled_by_1000_names_the_file(tmp_path, inverter_hot):
    cell, records = inverter_hot
    check = stored(tmp_path, cell, records)
    path  = tmp_path / f"{HASH}.json"
    data  = json.loads(path.read_text())
    data["records"]["0 85 0.9"]["power"] *= 1000.0
    path.write_text(json.dumps(data))
    with pytest.raises(cache.CacheError, match=rf"{path.name}: record '0 85 0.9' fails"):
        cache.load(tmp_path, HASH, check)


def test_record_under_another_key_fails(tmp_path, inverter_hot):
    cell, records = inverter_hot
    check = stored(tmp_path, cell, records)
    path  = tmp_path / f"{HASH}.json"
    data  = json.loads(path.read_text())
    data["records"]["0 85 0.9"], data["records"]["1 85 0.9"] = \
        data["records"]["1 85 0.9"], data["records"]["0 85 0.9"]
    path.write_text(json.dumps(data))
    with pytest.raises(cache.CacheError, match="holds state 1"):
        cache.load(tmp_path, HASH, check)


def test_tighter_bounds_refuse_stored_records(tmp_path, inverter_hot, monkeypatch):
    cell, records = inverter_hot
    check = stored(tmp_path, cell, records)
    monkeypatch.setattr(simulator, "REL_BOUND", 0.0)
    monkeypatch.setattr(simulator, "CURRENT_FLOOR", 0.0)
    monkeypatch.setattr(simulator, "POWER_FLOOR", 0.0)
    with pytest.raises(cache.CacheError, match="fails its checks"):
        cache.load(tmp_path, HASH, check)


def test_characterise_refuses_a_changed_cache_file(tmp_path, kit, table, inverter_hot):
    cell, _ = inverter_hot
    corner  = table.corner("standby_hot")
    deck    = decks.cell_deck(kit, cell, corner.models, corner.temp, corner.vdd, corner.name)
    source  = BUILD / "cache" / f"{deck.hash}.json"
    if not source.exists():
        pytest.fail(f"{source} is missing; run make before the tests")
    data = json.loads(source.read_text())
    data["records"]["1 85 0.9"]["power"] *= 1000.0
    (tmp_path / source.name).write_text(json.dumps(data))
    points = [simulator.Point(s, corner.temp, corner.vdd) for s in cell.states()]

    def refuse(*args):
        raise AssertionError("libngspice was started although the cache file is refused")

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(simulator, "engine", refuse)
        with pytest.raises(cache.CacheError, match=source.name):
            cli.simulate(kit, cell, deck, points, tmp_path / "run", tmp_path)
