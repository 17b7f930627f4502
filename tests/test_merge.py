# ======================================================================
# test_merge.py  per-cell libraries joined into one per corner
# ======================================================================

import pytest
from liberty.parser import parse_liberty

from newcornerleak import liberty, merge

CORNER = "typ_1p20V_25C"
RECORDS = {
    "sg13g2_inv_8":   {"0": 3.2e-10, "1": 1.9e-10},
    "sg13g2_nand4_1": {f"{n:04b}": (80 + 5 * n) * 1e-12 for n in range(16)},
}


@pytest.fixture
def write_cell(tmp_path, kit, table, cell):
    def write(name, corner=CORNER, folder="lib"):
        records = {s: {"power": p, "state": s} for s, p in RECORDS[name].items()}
        path = tmp_path / folder / corner / f"{name}.lib"
        return liberty.write(path, kit, cell(name), table.corner(corner), records)
    return write


# ---- joining ---------------------------------------------------------

def test_two_cells_merge(tmp_path, write_cell):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_nand4_1")]
    out = merge.merge(paths, f"newcornerleak_{CORNER}", tmp_path / "merged.lib")
    library = parse_liberty(out.read_text())
    names = sorted(str(group.args[0]) for group in library.get_groups("cell"))
    assert names == ["sg13g2_inv_8", "sg13g2_nand4_1"]


def test_merged_library_name(tmp_path, write_cell):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_nand4_1")]
    out = merge.merge(paths, f"newcornerleak_{CORNER}", tmp_path / "merged.lib")
    assert str(parse_liberty(out.read_text()).args[0]) == f"newcornerleak_{CORNER}"


# ---- refusals --------------------------------------------------------

def test_other_corner_header(tmp_path, write_cell):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_nand4_1", corner="typ_1p50V_25C")]
    with pytest.raises(merge.MergeError, match="differs"):
        merge.merge(paths, f"newcornerleak_{CORNER}", tmp_path / "merged.lib")


def test_same_cell_twice(tmp_path, write_cell):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_inv_8", folder="again")]
    with pytest.raises(merge.MergeError, match="already"):
        merge.merge(paths, f"newcornerleak_{CORNER}", tmp_path / "merged.lib")


def test_no_files(tmp_path):
    with pytest.raises(merge.MergeError, match="no Liberty files"):
        merge.merge([], f"newcornerleak_{CORNER}", tmp_path / "merged.lib")


def test_refusal_writes_nothing(tmp_path, write_cell):
    paths = [write_cell("sg13g2_inv_8"), write_cell("sg13g2_inv_8", folder="again")]
    with pytest.raises(merge.MergeError):
        merge.merge(paths, f"newcornerleak_{CORNER}", tmp_path / "merged.lib")
    assert not (tmp_path / "merged.lib").exists()
