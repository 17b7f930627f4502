# ======================================================================
# test_split.py  least and greatest states, split report, read back
# ======================================================================

import copy
import json
import math
from pathlib import Path

import pytest

from helpers import built
from newcornerleak import report, split

ROOT  = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
INV8  = "sg13g2_inv_8"
NAND4 = "sg13g2_nand4_1"


def built_records(corner, name):
    path = BUILD / "records" / corner / f"{name}.json"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make before the tests")
    return json.loads(path.read_text())["records"]


# ---- least and greatest ----------------------------------------------

@pytest.mark.parametrize("powers, least, greatest",
                         [({"0": 1e-12, "1": 2e-12}, ["0"], ["1"]),
                          ({"0": 2e-12, "1": 1e-12}, ["1"], ["0"]),
                          ({"00": 3e-12, "01": 1e-12, "10": 1e-12, "11": 5e-12},
                           ["01", "10"], ["11"])])
def test_extremes_of_unequal_states_in_both_orders(powers, least, greatest):
    assert split.extremes(powers) == (least, greatest)


@pytest.mark.parametrize("powers", [{}, {"0": math.nan, "1": 1e-12}, {"0": 0.0},
                                    {"0": -1e-12}, {"0": None}, {"0": math.inf}])
def test_extremes_of_missing_or_garbled_powers_fail(powers):
    with pytest.raises(split.SplitError):
        split.extremes(powers)


# ---- split of one state by hand --------------------------------------

def test_inverter_low_input_split_by_hand(cell):
    inv  = cell(INV8)
    r    = built_records("standby_hot", INV8)["0"]
    v, n, p = r["voltages"], r["devices"]["XN0"], r["devices"]["XP0"]
    assert v["A"] == 0.0 and v["VDD"] == pytest.approx(0.9, rel=1e-12, abs=0)

    # A low: XN0 is OFF with Y at VDD, XP0 is ON; both gates sit at 0 V.
    channel = n["ids"] * v["Y"] + p["ids"] * (v["Y"] - v["VDD"])
    gate    = -v["Y"] * (n["igd"] + p["igd"]) - v["VDD"] * (p["igs"] + p["igb"])
    parts   = split.parts(inv, r)
    assert parts["channel"] == pytest.approx(channel, rel=1e-9, abs=0)
    assert parts["gate"] == pytest.approx(gate, rel=1e-9, abs=0)
    assert 0.9 * r["power"] < parts["channel"] < r["power"]
    assert 0.0 < parts["gate"] < 0.1 * r["power"]


def test_inverter_high_input_split_by_hand(cell):
    inv  = cell(INV8)
    r    = built_records("standby_hot", INV8)["1"]
    v, n, p = r["voltages"], r["devices"]["XN0"], r["devices"]["XP0"]

    # A high: XP0 is OFF with Y near VSS, XN0 is ON; both gates sit at VDD.
    vdd, y  = v["VDD"], v["Y"]
    channel = n["ids"] * y + p["ids"] * (y - vdd)
    gate    = vdd * (n["igs"] + n["igb"]) + (vdd - y) * (n["igd"] + p["igd"])
    parts   = split.parts(inv, r)
    assert parts["channel"] == pytest.approx(channel, rel=1e-9, abs=0)
    assert parts["gate"] == pytest.approx(gate, rel=1e-9, abs=0)
    assert parts["channel"] > 0.0 and parts["gate"] > 0.0


def test_pmos_gate_part_by_hand(cell):
    r = built_records("standby_hot", INV8)["0"]
    v, p = r["voltages"], r["devices"]["XP0"]

    # A low: the gate of XP0 sits at 0 V, its source and bulk at VDD, its drain at Y.
    by_hand = -v["VDD"] * (p["igs"] + p["igb"]) - v["Y"] * p["igd"]
    assert split.pmos_gate(cell(INV8), r) == pytest.approx(by_hand, rel=1e-9, abs=0)
    assert by_hand > 0.0


@pytest.mark.parametrize("quantity", ["igd", "ids"])
def test_record_missing_a_device_current_fails(cell, quantity):
    r = copy.deepcopy(built_records("standby_hot", INV8)["0"])
    del r["devices"]["XN0"][quantity]
    with pytest.raises(split.SplitError, match=quantity):
        split.parts(cell(INV8), r)


def test_record_with_nan_voltage_fails(cell):
    r = copy.deepcopy(built_records("standby_hot", INV8)["0"])
    r["voltages"]["Y"] = math.nan
    with pytest.raises(split.SplitError, match="V\\(Y\\)"):
        split.parts(cell(INV8), r)


# ---- split report ----------------------------------------------------

def write_report(path, kit, table, cell, records):
    floors = {s: {"channel": 10e-15, "gate": 10e-15, "other": 10e-15} for s in cell.states()}
    categories = {s: {"Y NMOS": "conducting", "Y PMOS": "no stack effect"}
                  for s in cell.states()}
    return report.split_report(path, kit, table.corner("standby_hot"),
                               [(cell, records, floors, categories)])


@pytest.fixture
def nand4_report(tmp_path, kit, table, cell):
    nand4   = cell(NAND4)
    records = built_records("standby_hot", NAND4)
    return write_report(tmp_path / "split.md", kit, table, nand4, records), nand4, records


def test_report_agrees_with_its_records(nand4_report):
    path, nand4, records = nand4_report
    assert report.check_split(path, [(nand4, records)]) == []


def test_report_names_the_least_and_greatest_states(nand4_report):
    path, nand4, records = nand4_report
    least, greatest = split.extremes({s: r["power"] for s, r in records.items()})
    text = path.read_text()
    assert f"| least | {least[0]} |" in text and f"| greatest | {greatest[0]} |" in text


def test_report_with_least_and_greatest_swapped_fails(nand4_report):
    path, nand4, records = nand4_report
    text = path.read_text().replace("| least |", "| swap |").replace("| greatest |", "| least |")
    path.write_text(text.replace("| swap |", "| greatest |"))
    problems = report.check_split(path, [(nand4, records)])
    assert any("least state" in p for p in problems)
    assert any("greatest state" in p for p in problems)


@pytest.mark.parametrize("share, agrees", [(0.99e-5, True), (1.01e-5, False)])
def test_report_total_just_inside_and_past_the_read_back_bound(tmp_path, kit, table, cell,
                                                               share, agrees):
    nand4   = cell(NAND4)
    records = built_records("standby_hot", NAND4)
    path    = write_report(tmp_path / "split.md", kit, table, nand4, records)
    moved   = copy.deepcopy(records)
    for record in moved.values():
        record["power"] *= 1.0 + share
    problems = report.check_split(path, [(nand4, moved)])
    assert (problems == []) is agrees


def test_report_row_missing_fails(nand4_report):
    path, nand4, records = nand4_report
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                               if not line.startswith("| 0101 | Y=")))
    assert any("0101 has no row" in p for p in report.check_split(path, [(nand4, records)]))


def test_report_garbled_total_fails(nand4_report):
    path, nand4, records = nand4_report
    lines = path.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("| 0101 | Y="))
    fields = lines[index].split("|")
    fields[3] = " 12.3.4 "
    lines[index] = "|".join(fields)
    path.write_text("\n".join(lines))
    assert any("is no number" in p for p in report.check_split(path, [(nand4, records)]))


def test_missing_report_fails(tmp_path, cell):
    nand4 = cell(NAND4)
    problems = report.check_split(tmp_path / "none.md",
                                  [(nand4, built_records("standby_hot", NAND4))])
    assert problems and "missing" in problems[0]


def test_report_of_a_record_missing_a_gate_current_fails(tmp_path, kit, table, cell):
    inv     = cell(INV8)
    records = copy.deepcopy(built_records("standby_hot", INV8))
    del records["1"]["devices"]["XP0"]["ige"]
    with pytest.raises(split.SplitError, match="XP0 ige"):
        write_report(tmp_path / "split.md", kit, table, inv, records)


# ---- summary ---------------------------------------------------------

def test_summary_lists_least_and_greatest_and_the_pmos_gate_share(tmp_path, kit, table, cell):
    inv     = cell(INV8)
    records = built_records("standby_hot", INV8)
    floors  = {s: {part: split.acceptance_floor(records[s]["power"])
                   for part in ("channel", "gate", "other")} for s in inv.states()}
    path = report.extremes_summary(tmp_path / "extremes.md", kit,
                                   [(table.corner("standby_hot"), [(inv, records, floors)])])
    text = path.read_text()
    least, greatest = split.extremes({s: r["power"] for s, r in records.items()})
    assert f"| standby_hot | {INV8} | {least[0]} | " in text
    assert f"| {greatest[0]} | " in text

    # XP0 draws the gate power of the low state only, so its largest share is there.
    share = max(split.pmos_gate(inv, records[s]) / records[s]["power"] for s in inv.states())
    assert f"| {100 * share:.1f} % ({INV8} 0) |" in text


def test_committed_summary_is_the_one_the_build_gives(tmp_path, kit, table, cell):
    committed = ROOT / "doc" / "min_max_states.md"
    corners   = built().corners
    cells     = [cell(name) for name in built().cells]
    found = []
    for name in corners:
        rows = []
        for c in cells:
            records = built_records(name, c.name)
            floors  = {s: {part: split.acceptance_floor(records[s]["power"])
                           for part in ("channel", "gate", "other")} for s in c.states()}
            rows.append((c, records, floors))
        found.append((table.corner(name), rows))
    made = report.extremes_summary(tmp_path / "extremes.md", kit, found)

    # The first lines name the command and the commit that made each file.
    assert committed.read_text().splitlines()[4:] == made.read_text().splitlines()[4:]

