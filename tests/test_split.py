# ======================================================================
# test_split.py  least and greatest states, split report, read back
# ======================================================================

import copy
import json
import math
from pathlib import Path

import pytest

from helpers import built
from newcornerleak import cli, floor, report, split
from newcornerleak import records as files

ROOT  = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases"
HOT   = "standby_hot"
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

def bound_floors(cell, records, unsolved=None):
    """Floors of the acceptance bound, every state re-solved at 1e-17 A but the unsolved."""
    unsolved = unsolved or {}
    return floor.Floors(parts={s: {part: split.acceptance_floor(records[s]["power"])
                                   for part in floor.PARTS} for s in cell.states()},
                        abstols={s: 1e-17 for s in cell.states() if s not in unsolved},
                        unsolved=unsolved)


def write_report(path, kit, table, cell, records, unsolved=None):
    categories = {s: {"Y NMOS": "conducting", "Y PMOS": "no stack effect"}
                  for s in cell.states()}
    return report.split_report(path, kit, table.corner("standby_hot"),
                               [(cell, records, bound_floors(cell, records, unsolved),
                                 categories)])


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


def test_report_whose_least_state_was_edited_with_its_row_fails(nand4_report):
    path, nand4, records = nand4_report
    least, greatest = split.extremes({s: r["power"] for s, r in records.items()})
    text = path.read_text()
    row  = next(line for line in text.splitlines() if line.startswith("| least |"))
    path.write_text(text.replace(row, f"| least | {greatest[0]} | "
                                      f"{report.total_text(records[greatest[0]]['power'])} |"))
    problems = report.check_split(path, [(nand4, records)])
    assert problems == [f"{path}: {NAND4} least state is {greatest} in the report, {least} by "
                        f"the records ("
                        + ", ".join(f"{s} {report.total_text(records[s]['power'])} pW"
                                    for s in sorted(least + greatest)) + ")"]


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


# ---- states not solved again -----------------------------------------

REASON = "KLU from the previous solution: source stepping failed"


def test_report_names_the_states_not_solved_again_with_their_reason(tmp_path, kit, table,
                                                                     cell):
    nand4   = cell(NAND4)
    records = built_records("standby_hot", NAND4)
    path    = write_report(tmp_path / "split.md", kit, table, nand4, records,
                           {"1101": REASON})
    lines = path.read_text().splitlines()
    assert f"| 1101 | {REASON} |" in lines
    assert any(line.startswith("| 1101 | not solved again | ") for line in lines)
    assert any(line.startswith("| 1100 | 1e-17 | ") for line in lines)
    assert report.check_split(path, [(nand4, records)], {NAND4: {"1101": REASON}}) == []


@pytest.mark.parametrize("in_report, in_file", [({"1101": REASON}, {}),
                                                ({}, {"1101": REASON}),
                                                ({"1101": REASON}, {"1110": REASON})])
def test_report_and_floor_file_naming_other_states_fails(tmp_path, kit, table, cell,
                                                         in_report, in_file):
    nand4   = cell(NAND4)
    records = built_records("standby_hot", NAND4)
    path    = write_report(tmp_path / "split.md", kit, table, nand4, records, in_report)
    problems = report.check_split(path, [(nand4, records)], {NAND4: in_file})
    assert problems == [f"{path}: {NAND4} names states {sorted(in_report)} as not solved "
                        f"again, its floor file {sorted(in_file)}"]


def test_reason_with_a_bar_stays_in_its_cell(tmp_path, kit, table, cell):
    nand4   = cell(NAND4)
    records = built_records("standby_hot", NAND4)
    path    = write_report(tmp_path / "split.md", kit, table, nand4, records,
                           {"1101": "ngspice printed a | b"})
    assert "| 1101 | ngspice printed a / b |" in path.read_text().splitlines()


# ---- split commands --------------------------------------------------

@pytest.fixture
def case_build(tmp_path):
    """A build folder with the records of sg13g2_inv_8 at standby_hot and a floor file
    whose re-solves at 1e-17 A changed nothing."""
    data = json.loads((CASES / f"records_{INV8}_{HOT}.json").read_text())
    files.write_json(files.records_path(tmp_path, HOT, INV8), data)
    files.write_json(files.floor_path(tmp_path, HOT, INV8),
                     {"cell": INV8, "corner": HOT, "deck_hashes": {},
                      "records": {s: dict(r, abstol=1e-17) for s, r in data["records"].items()},
                      "unsolved": {}})
    return tmp_path


def run_split(build, command):
    return cli.main(["--build", str(build), command, "--corner", HOT, "--cells", INV8])


def test_read_back_of_a_missing_report_fails(case_build, capsys):
    assert run_split(case_build, "split-check") == 1
    assert "the split report is missing" in capsys.readouterr().err


def test_read_back_product_is_written_only_for_an_agreeing_report(case_build, capsys):
    assert run_split(case_build, "split") == 0
    assert run_split(case_build, "split-check") == 0
    path    = case_build / "reports" / f"split_{HOT}.md"
    checked = path.with_suffix(".checked")
    assert checked.is_file() and path.name in checked.read_text()

    text = path.read_text().replace("| least |", "| swap |").replace("| greatest |", "| least |")
    path.write_text(text.replace("| swap |", "| greatest |"))
    assert run_split(case_build, "split-check") == 1
    assert "the split report disagrees with its records" in capsys.readouterr().err
    assert path.is_file() and not checked.exists()


@pytest.mark.parametrize("command", ["split", "split-check"])
def test_split_without_its_floor_file_fails(case_build, capsys, command):
    assert run_split(case_build, "split") == 0
    files.floor_path(case_build, HOT, INV8).unlink()
    assert run_split(case_build, command) == 1
    assert f"floor records of {INV8} at {HOT} is missing" in capsys.readouterr().err


def test_split_with_a_garbled_floor_file_fails(case_build, capsys):
    files.floor_path(case_build, HOT, INV8).write_text('{"cell": "sg13g2_inv_8", "rec')
    assert run_split(case_build, "split") == 1
    assert "does not parse" in capsys.readouterr().err


# ---- summary ---------------------------------------------------------

def test_summary_lists_least_and_greatest_and_the_pmos_gate_share(tmp_path, kit, table, cell):
    inv     = cell(INV8)
    records = built_records("standby_hot", INV8)
    path = report.extremes_summary(tmp_path / "extremes.md", kit,
                                   [(table.corner("standby_hot"),
                                     [(inv, records, bound_floors(inv, records))])])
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
            rows.append((c, records, floor.state_floors(BUILD, table.corner(name), c, records)))
        found.append((table.corner(name), rows))
    made = report.extremes_summary(tmp_path / "extremes.md", kit, found)

    # The first lines name the command and the commit that made each file.
    assert committed.read_text().splitlines()[4:] == made.read_text().splitlines()[4:]

