# ======================================================================
# test_corners.py  corner table, temperature range and kit lookup
# ======================================================================

from pathlib import Path

import pytest

from newcornerleak import corners, pdk

CASES = Path(__file__).resolve().parent / "cases"

EXPECTED = {
    "standby_typ":     ("mos_tt", 0.90, 25.0),
    "standby_hot":     ("mos_tt", 0.90, 85.0),
    "standby_cold":    ("mos_tt", 0.90, -40.0),
    "standby_worst":   ("mos_ff", 0.99, 125.0),
    "typ_1p20V_25C":   ("mos_tt", 1.20, 25.0),
    "typ_1p50V_25C":   ("mos_tt", 1.50, 25.0),
    "slow_1p08V_125C": ("mos_ss", 1.08, 125.0),
    "slow_1p35V_125C": ("mos_ss", 1.35, 125.0),
    "fast_1p32V_m40C": ("mos_ff", 1.32, -40.0),
    "fast_1p65V_m40C": ("mos_ff", 1.65, -40.0),
}


def one_corner(temp):
    return "\n".join([
        '# one corner at a chosen temperature',
        'kit = "ihp-sg13g2"',
        "[corner.probe]",
        'models = "mos_tt"',
        "vdd    = 1.2",
        f"temp   = {temp}",
        "[grid]",
        "temps    = [-40, 0, 40, 80, 125]",
        "supplies = [0.75, 0.95, 1.15, 1.35, 1.55]",
        'sections = ["mos_tt"]',
        "",
    ])


# ---- corner table ----------------------------------------------------

def test_table_names_ten_corners(table):
    assert set(table.corners) == set(EXPECTED)


def test_corner_sections_supplies_and_temperatures(table):
    found = {name: (c.models, c.vdd, c.temp) for name, c in table.corners.items()}
    assert found == EXPECTED


def test_table_kit(table):
    assert table.kit == pdk.KIT_NAME


def test_unknown_corner_name(table):
    with pytest.raises(corners.CornerError, match="nokit_corner"):
        table.corner("nokit_corner")


# ---- bad tables ------------------------------------------------------

def test_garbled_table_names_its_file():
    path = CASES / "garbled_corners.toml"
    with pytest.raises(corners.CornerError, match="garbled_corners.toml"):
        corners.load(path)


def test_unsupported_kit_fails():
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.load(CASES / "nokit_corners.toml")


def test_missing_table(tmp_path):
    with pytest.raises(corners.CornerError, match="missing"):
        corners.load(tmp_path / "corners.toml")


# ---- temperature range -----------------------------------------------

@pytest.mark.parametrize("temp", [125.001, -40.001])
def test_temperature_past_range_fails(tmp_path, temp):
    path = tmp_path / "corners.toml"
    path.write_text(one_corner(temp))
    with pytest.raises(corners.CornerError, match="outside -40 to 125 C"):
        corners.load(path)


@pytest.mark.parametrize("temp", [125, -40])
def test_temperature_at_range_ends_passes(tmp_path, temp):
    path = tmp_path / "corners.toml"
    path.write_text(one_corner(temp))
    assert corners.load(path).corner("probe").temp == temp


# ---- kit lookup ------------------------------------------------------

def test_unsupported_kit_name():
    with pytest.raises(pdk.KitError, match="nokit"):
        pdk.locate("nokit")


def test_empty_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.KitError, match="missing"):
        pdk.locate()
