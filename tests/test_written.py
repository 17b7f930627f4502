# ======================================================================
# test_written.py  built libraries against their records
# ======================================================================

import copy
import dataclasses
import json
import re
from pathlib import Path

import pytest

from newcornerleak import kit as kits
from newcornerleak import liberty, netlist, split

ROOT  = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def built():
    found = sorted((BUILD / "records").glob("*/*.json"))
    if not found:
        pytest.fail("build/records holds no records; run make before the tests")
    return found


def _records(path):
    return json.loads(path.read_text())["records"]


# ---- every built library ---------------------------------------------

def test_written_libraries_match_their_records(kit):
    problems = []
    for path in built():
        corner, name = path.parent.name, path.stem
        cell = netlist.load_cell(kit, name)
        records = _records(path)
        problems += liberty.check_against_records(BUILD / "lib" / corner / f"{name}.lib",
                                                  cell, records)
        problems += liberty.check_against_records(BUILD / "lib" / f"newcornerleak_{corner}.lib",
                                                  cell, records)
    assert problems == []


# ---- the check itself ------------------------------------------------

@pytest.fixture(scope="module")
def written(kit, tmp_path_factory):
    path = BUILD / "records" / "typ_1p20V_25C" / "sg13g2_inv_8.json"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make before the tests")
    return netlist.load_cell(kit, "sg13g2_inv_8"), _records(path), \
        BUILD / "lib" / "typ_1p20V_25C" / "sg13g2_inv_8.lib"


def _apart(path, cell, state, offset):
    """Records equal to the written values, one state moved by a relative offset."""
    values, _ = liberty.read_states(path, cell)
    records = {s: {"state": s, "power": value} for s, value in values.items()}
    records[state]["power"] = values[state] / (1.0 + offset)
    return records


# Records are built from the values read back, so the 7-digit rounding of the
# written file does not move the case across the 1e-4 agreement.
@pytest.mark.parametrize("state", ["0", "1"])
@pytest.mark.parametrize("offset", [1.01e-4, -1.01e-4])
def test_value_just_past_the_agreement_is_found(written, state, offset):
    cell, _, path = written
    problems = liberty.check_against_records(path, cell, _apart(path, cell, state, offset))
    assert len(problems) == 1 and f"state {state} is written as" in problems[0]


@pytest.mark.parametrize("state", ["0", "1"])
@pytest.mark.parametrize("offset", [0.99e-4, -0.99e-4])
def test_value_just_inside_the_agreement_passes(written, state, offset):
    cell, _, path = written
    assert liberty.check_against_records(path, cell, _apart(path, cell, state, offset)) == []


def test_swapped_states_are_found(written):
    cell, records, path = written
    swapped = {"0": records["1"], "1": records["0"]}
    assert len(liberty.check_against_records(path, cell, swapped)) >= 2


def test_duplicate_when_fails(written, tmp_path):
    cell, records, path = written
    text = path.read_text().replace('when : "A";', 'when : "!A";')
    copy_path = tmp_path / "duplicate.lib"
    copy_path.write_text(text)
    problems = liberty.check_against_records(copy_path, cell, records)
    assert any("two when strings" in p for p in problems)


def test_missing_file_fails(written, tmp_path):
    cell, records, _ = written
    assert liberty.check_against_records(tmp_path / "none.lib", cell, records)


def test_garbled_file_fails(written, tmp_path):
    cell, records, _ = written
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (sg13g2_inv_8) { leakage_power ( {")
    assert liberty.check_against_records(garbled, cell, records)


# ---- channel and gate parts at one point -----------------------------

SPLIT_AGREEMENT = 0.02


@pytest.fixture(scope="module")
def nand4_1111(kit):
    path = BUILD / "records" / "typ_1p20V_25C" / "sg13g2_nand4_1.json"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make before the tests")
    return netlist.load_cell(kit, "sg13g2_nand4_1"), _records(path)["1111"]


def _split_agrees(cell, record):
    parts = split.parts(cell, record)
    supply, inputs = split.source_powers(cell, record)
    return (abs(parts["channel"] - supply) <= SPLIT_AGREEMENT * supply
            and abs(parts["gate"] - inputs) <= SPLIT_AGREEMENT * inputs)


def test_nand4_all_high_channel_is_vdd_power_and_gate_is_input_power(nand4_1111):
    cell, record = nand4_1111
    assert _split_agrees(cell, record)


def test_device_powers_sum_to_the_source_power(nand4_1111):
    cell, record = nand4_1111
    assert split.parts(cell, record)["total"] == pytest.approx(record["power"], rel=1e-3, abs=0)


def test_pmos_channel_current_left_mirrored_is_found(nand4_1111):
    cell, record = nand4_1111
    broken = copy.deepcopy(record)
    for device in cell.devices:
        if device.polarity == "p":
            broken["devices"][device.name]["ids"] *= -1.0
    assert not _split_agrees(cell, broken)


# ---- remaining part of one device ------------------------------------

@pytest.fixture(scope="module")
def nand4_hot(kit):
    path = BUILD / "records" / "standby_hot" / "sg13g2_nand4_1.json"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make before the tests")
    return netlist.load_cell(kit, "sg13g2_nand4_1"), _records(path)


def _device(cell, name):
    return next(d for d in cell.devices if d.name == name)


def _reversed(device, record):
    """PSP swaps drain and source of an NMOS whose drain lies below its source, or of a PMOS
    whose drain lies above it, and then reports its avalanche current at our source."""
    volts = record["voltages"]
    below = volts[device.nets["d"]] < volts[device.nets["s"]]
    return below if device.polarity == "n" else volts[device.nets["d"]] > volts[device.nets["s"]]


def _junction_by_hand(device, record):
    """Drain and source junctions, GIDL, GISL and avalanche current, each times its drop."""
    volts    = record["voltages"]
    currents = record["devices"][device.name]
    vd, vs, vb = (volts[device.nets[t]] for t in ("d", "s", "b"))
    avalanche  = vs if _reversed(device, record) else vd
    return (currents["ijd"] * (vb - vd) + currents["ijs"] * (vb - vs)
            + currents["igidl"] * (vd - vb) + currents["iavl"] * (avalanche - vb)
            + currents["igisl"] * (vs - vb))


def _terminals_by_parts(i, reversed_):
    """PSP terminal currents from their parts, as the record stores them."""
    drain, source = (0.0, i["iavl"]) if reversed_ else (i["iavl"], 0.0)
    return {"ide": i["ids"] - i["igd"] - i["ijd"] + i["igidl"] + drain,
            "ige": i["igs"] + i["igd"] + i["igb"],
            "ise": -i["ids"] - i["igs"] - i["ijs"] + i["igisl"] + source,
            "ibe": i["ijd"] + i["ijs"] - i["igidl"] - i["igisl"] - i["iavl"] - i["igb"]}


def test_terminal_currents_are_the_sum_of_their_parts(kit):
    for path in built():
        cell = netlist.load_cell(kit, path.stem)
        for record in _records(path).values():
            for name, currents in record["devices"].items():
                device  = _device(cell, name)
                largest = max(abs(value) for value in currents.values())
                parts   = _terminals_by_parts(currents, _reversed(device, record))
                for terminal, value in parts.items():
                    where = f"{path.parent.name} {path.stem} {record['state']} {name} {terminal}"
                    assert currents[terminal] == pytest.approx(value, rel=0,
                                                               abs=1e-12 * largest), where


def test_avalanche_current_of_a_reversed_pmos_enters_at_its_source(kit):
    path   = BUILD / "records" / "fast_1p65V_m40C" / "sg13g2_nor4_2.json"
    record = _records(path)["1011"]
    device = _device(netlist.load_cell(kit, "sg13g2_nor4_2"), "XP2")
    assert _reversed(device, record)
    currents = record["devices"]["XP2"]
    assert abs(currents["iavl"]) > 1e-9 * abs(currents["ide"])
    wrong = _terminals_by_parts(currents, False)["ide"]
    assert currents["ide"] != pytest.approx(wrong, rel=0, abs=1e-12 * abs(currents["ige"]))


# XN0 in 0111 is the OFF top NMOS with its drain at VDD (about 40 fW of drain
# junction), XP0 in 1111 an OFF PMOS with its drain at VSS (about 4.8 pW).
LEAST = {("0111", "XN0"): 30e-15, ("1111", "XP0"): 4e-12}


@pytest.mark.parametrize("state, name", list(LEAST))
def test_remaining_part_is_the_junction_sum(nand4_hot, state, name):
    cell, records = nand4_hot
    device, record = _device(cell, name), records[state]
    by_hand = _junction_by_hand(device, record)
    assert by_hand > LEAST[state, name]
    assert split.device_parts(device, record)["other"] == pytest.approx(by_hand, rel=1e-6, abs=0)


@pytest.mark.parametrize("state, name", list(LEAST))
def test_drain_and_source_swapped_moves_the_remaining_part(nand4_hot, state, name):
    cell, records = nand4_hot
    device, record = _device(cell, name), records[state]
    swapped = dataclasses.replace(device, nets={**device.nets, "d": device.nets["s"],
                                                "s": device.nets["d"]})
    other = split.device_parts(swapped, record)["other"]
    assert other != pytest.approx(_junction_by_hand(device, record), rel=1e-6, abs=0)


def test_pmos_left_mirrored_moves_the_remaining_part(nand4_hot):
    cell, records = nand4_hot
    device, record = _device(cell, "XP0"), records["1111"]
    broken = copy.deepcopy(record)
    broken["devices"]["XP0"]["ids"] *= -1.0
    other = split.device_parts(device, broken)["other"]
    assert other != pytest.approx(_junction_by_hand(device, record), rel=1e-6, abs=0)


# ---- kit error at one point ------------------------------------------

def test_kit_error_of_inverter_low_by_hand(kit):
    cell = netlist.load_cell(kit, "sg13g2_inv_8")
    path = BUILD / "lib" / "typ_1p20V_25C" / "sg13g2_inv_8.lib"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make before the tests")
    written, _ = liberty.read_states(path, cell)
    shipped_text = kit.shipped_lib("sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    group = shipped_text[shipped_text.index("cell (sg13g2_inv_8)"):]
    value = float(re.search(r'value : ([0-9.]+);\s*when : "!A&Y";', group).group(1)) * 1e-12
    by_hand = (written["0"] - value) / value
    errors = kits.compare(written, kits.shipped_states(kit, cell,
                                                       "sg13g2_stdcell_typ_1p20V_25C.lib"),
                          cell.name)
    assert errors[0].state == "0"
    assert errors[0].error == pytest.approx(by_hand, rel=1e-9)
    assert -0.2 < by_hand < 0.0


# ---- resolution floor ------------------------------------------------

def test_floor_is_never_below_the_acceptance_bound():
    assert split.resolution_floor(1e-12, 0.09e-15) == pytest.approx(10e-15, abs=0)
    assert split.resolution_floor(100e-12, 0.0) == pytest.approx(100e-15, abs=0)


def test_floor_follows_a_larger_re_solve_change():
    assert split.resolution_floor(1e-12, -30e-15) == pytest.approx(30e-15, abs=0)


def test_part_just_below_the_floor_is_not_a_number():
    assert split.shown(9.99e-15, 10e-15).startswith("below resolution")


def test_part_just_above_the_floor_is_a_number():
    assert split.shown(10.01e-15, 10e-15) == "0.01001"
