# ======================================================================
# test_values.py  values that are not finite, at every read
# ======================================================================

import copy
import json
import types
from pathlib import Path

import pytest

from helpers import batch_output, probe_values
from newcornerleak import batch, kit, liberty, model, simulator

ROOT  = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
NAN   = float("nan")
INF   = float("inf")


def built_records(corner, name):
    path = BUILD / "records" / corner / f"{name}.json"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make before the tests")
    return json.loads(path.read_text())["records"]


@pytest.fixture(scope="module")
def inverter(cell):
    return cell("sg13g2_inv_8")


@pytest.fixture(scope="module")
def inverter_hot():
    return built_records("standby_hot", "sg13g2_inv_8")


# ---- records ---------------------------------------------------------

def test_built_record_passes(inverter, inverter_hot):
    assert simulator.check_record(inverter, inverter_hot["0"]) == []


@pytest.mark.parametrize("table, name", [("sources", "VDD"), ("sources", "A"),
                                         ("voltages", "Y"), ("levels", "A")])
@pytest.mark.parametrize("bad", [NAN, INF, "1e-12"])
def test_record_value_not_finite_fails(inverter, inverter_hot, table, name, bad):
    record = copy.deepcopy(inverter_hot["1"])
    record[table][name] = bad
    problems = simulator.check_record(inverter, record)
    assert any(f"{table} {name}" in p and "not a finite number" in p for p in problems)


@pytest.mark.parametrize("name", ["power", "vdd", "temp"])
def test_record_scalar_not_finite_fails(inverter, inverter_hot, name):
    record = copy.deepcopy(inverter_hot["0"])
    record[name] = NAN
    assert any(f"record {name}" in p for p in simulator.check_record(inverter, record))


def test_device_current_not_finite_fails(inverter, inverter_hot):
    record = copy.deepcopy(inverter_hot["0"])
    record["devices"]["XP0"]["ide"] = NAN
    assert any("device XP0 ide" in p for p in simulator.check_record(inverter, record))


def test_device_current_missing_fails(inverter, inverter_hot):
    record = copy.deepcopy(inverter_hot["0"])
    del record["devices"]["XN0"]["ise"]
    assert any("device XN0 has no ise" in p for p in simulator.check_record(inverter, record))


def test_unknown_source_fails(inverter, inverter_hot):
    record = copy.deepcopy(inverter_hot["0"])
    record["sources"]["B"] = 0.0
    assert any("unknown B" in p for p in simulator.check_record(inverter, record))


def test_power_scaled_by_1000_fails(inverter, inverter_hot):
    record = copy.deepcopy(inverter_hot["0"])
    record["power"] *= 1000.0
    problems = simulator.check_record(inverter, record)
    assert any("that its source currents deliver" in p for p in problems)


def test_outputs_other_than_the_logic_fail(inverter, inverter_hot):
    record = copy.deepcopy(inverter_hot["0"])
    record["outputs"] = {"Y": 0}
    assert any("switch-level" in p for p in simulator.check_record(inverter, record))


def test_levels_of_another_state_fail(inverter, inverter_hot):
    record = copy.deepcopy(inverter_hot["0"])
    record["levels"]["A"] = record["vdd"]
    assert any("source levels" in p for p in simulator.check_record(inverter, record))


def test_probe_not_finite_is_rejected(inverter, inverter_hot):
    record = inverter_hot["0"]
    raw = probe_values(inverter, record)
    raw["i(VDD)"] = NAN
    with pytest.raises(simulator.RejectedState, match="not a finite number"):
        simulator.build_record(inverter, "0", record["temp"], record["vdd"], raw, "direct")


@pytest.mark.parametrize("text", ["nan", "NaN", "inf"])
def test_analysis_temperature_not_finite(text):
    with pytest.raises(simulator.RejectedState, match="analysis temperature"):
        simulator.analysis_temperature([f"Doing analysis at TEMP = {text} and TNOM = 27.0"])


# ---- batch output ----------------------------------------------------

def test_batch_output_parses_as_printed(inverter, inverter_hot):
    lines = batch_output(inverter, inverter_hot, "85.000000")
    found, failures = batch.parse(inverter, lines, inverter.states(), 85, 0.9, "klu")
    assert failures == {}
    key = simulator.record_key("1", 85, 0.9)
    assert found[key]["power"] == pytest.approx(inverter_hot["1"]["power"], rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["nan", "-inf", "abc"])
def test_batch_value_not_a_finite_number_fails_its_state(inverter, inverter_hot, text):
    lines = batch_output(inverter, inverter_hot, "85.000000", printed={"1": {"i(VDD)": text}})
    found, failures = batch.parse(inverter, lines, inverter.states(), 85, 0.9, "klu")
    assert list(found) == [simulator.record_key("0", 85, 0.9)]
    assert list(failures) == [simulator.record_key("1", 85, 0.9)]


# ---- written and shipped Liberty -------------------------------------

@pytest.fixture(scope="module")
def inverter_lib():
    path = BUILD / "lib" / "typ_1p20V_25C" / "sg13g2_inv_8.lib"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make before the tests")
    return path


def edited_value(source, tmp_path, text):
    lines = source.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.strip().startswith("value :"))
    lines[index] = f"      value : {text};"
    path = tmp_path / source.name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_written_library_reads(inverter, inverter_lib):
    values, mean = liberty.read_states(inverter_lib, inverter)
    assert sorted(values) == ["0", "1"]
    assert all(0.0 < v < 1e-9 for v in values.values()) and 0.0 < mean < 1e-9


@pytest.mark.parametrize("text", ["nan", "inf", "abc", "0", "-321.2"])
def test_written_value_not_finite_positive_fails(inverter, inverter_lib, tmp_path, text):
    path = edited_value(inverter_lib, tmp_path, text)
    with pytest.raises(liberty.LibertyError, match=str(path.name)):
        liberty.read_states(path, inverter)


@pytest.mark.parametrize("power", [NAN, INF, 0.0, -1e-12, None])
def test_write_refuses_a_power_that_is_not_finite_positive(tmp_path, kit, table, inverter,
                                                           power):
    records = {"0": {"state": "0", "power": 321e-12}, "1": {"state": "1", "power": power}}
    with pytest.raises(liberty.LibertyError, match="state 1"):
        liberty.write(tmp_path / "inv.lib", kit, inverter, table.corner("standby_hot"), records)
    assert not (tmp_path / "inv.lib").exists()


@pytest.mark.parametrize("value", [NAN, INF, 0.0, -3e-10])
@pytest.mark.parametrize("side", ["kit", "written"])
def test_kit_comparison_refuses_a_value_that_is_not_finite_positive(value, side):
    good = {"0": 3.2e-10, "1": 1.9e-10}
    bad  = dict(good, **{"1": value})
    written, shipped = (good, bad) if side == "kit" else (bad, good)
    with pytest.raises(kit.KitCompareError, match="not a finite positive"):
        kit.compare(written, shipped, "sg13g2_inv_8")


# ---- model errors ----------------------------------------------------

def point_error(model_value, reference=1e-11):
    return model.PointError(cell="sg13g2_inv_8", state="0", temp=25.0, vdd=0.9,
                            label="centre", model=model_value, reference=reference)


@pytest.mark.parametrize("model_value, reference", [(NAN, 1e-11), (1e-11, NAN),
                                                    (INF, 1e-11), (1e-11, 0.0)])
def test_point_error_of_a_value_not_finite_fails(model_value, reference):
    with pytest.raises(model.ModelError):
        point_error(model_value, reference)


def test_worst_refuses_a_margin_that_is_not_finite_in_either_order():
    passing = point_error(1.001e-11)
    broken  = types.SimpleNamespace(cell="sg13g2_inv_8", state="1", temp=25.0, vdd=0.9,
                                    margin=NAN)
    for errors in ([passing, broken], [broken, passing]):
        with pytest.raises(model.ModelError, match="not finite"):
            model.worst(errors)


def test_nan_is_never_within_a_bound():
    assert not simulator.within(NAN, 1.0, 1.0, 1.0)
    assert not simulator.within(1.0, NAN, 1.0, 1.0)
    assert simulator.within(1.0, 1.0, 0.0, 0.0)
