# ======================================================================
# test_raw.py  binary raw files of sweep decks, read in one pass
# ======================================================================

import struct

import pytest

from newcornerleak import batch, netlist, raw, simulator
from newcornerleak import deck as decks

pytestmark = pytest.mark.ngspice

TEMP     = 25
SUPPLIES = [1.2, 1.1]


# ---- one real sweep --------------------------------------------------

@pytest.fixture(scope="module")
def inverter(kit):
    return netlist.load_cell(kit, "sg13g2_inv_8")


@pytest.fixture(scope="module")
def sweep(kit, inverter, tmp_path_factory):
    """Output lines and raw bytes of an inverter sweep of four ops."""
    folder = tmp_path_factory.mktemp("sweep")
    deck   = decks.sweep_deck(kit, inverter, "mos_tt", TEMP, SUPPLIES)
    lines  = batch.run_deck(kit, deck.text, folder, name="sweep")
    return lines, (folder / decks.SWEEP_RAW).read_bytes()


@pytest.fixture
def ops(inverter):
    return decks.sweep_ops(inverter, SUPPLIES)


def write(tmp_path, data):
    path = tmp_path / "edited.raw"
    path.write_bytes(data)
    return path


def plot_starts(data):
    starts, offset = [], data.find(b"Title: ")
    while offset >= 0:
        starts.append(offset)
        offset = data.find(b"Title: ", offset + 1)
    return starts


def value_offset(data, plot, name):
    """Byte offset of one variable's value in the given plot, counted from 1."""
    start  = plot_starts(data)[plot - 1]
    header = data[start:data.index(b"\nBinary:\n", start)].decode()
    rows   = header.split("Variables:\n")[1].split("\n")
    column = [row.split("\t")[2] for row in rows].index(name)
    return data.index(b"\nBinary:\n", start) + len(b"\nBinary:\n") + 8 * column


# ---- reading ---------------------------------------------------------

def test_every_op_gives_one_plot(sweep, tmp_path, inverter):
    lines, data = sweep
    plots = raw.read(write(tmp_path, data))
    assert [p.name for p in plots] == ["Operating Point"] * 4
    assert [p.pick("x", ["opindex"])[0, 0] for p in plots] == [1.0, 2.0, 3.0, 4.0]
    assert len(plots[0].names) == len(decks.probes(inverter)) + 1


def test_sweep_records_pass_their_checks(sweep, tmp_path, inverter, ops):
    lines, data = sweep
    records, failures = batch.read_sweep(inverter, lines, write(tmp_path, data), ops, TEMP, "klu")
    assert failures == {} and len(records) == 4
    assert [simulator.check_record(inverter, r) for r in records.values()] == [[]] * 4


def test_missing_file_is_named(tmp_path):
    with pytest.raises(raw.RawError, match=f"{tmp_path / 'none.raw'}: raw file is missing"):
        raw.read(tmp_path / "none.raw")


@pytest.mark.parametrize("cut", [8, 1])
def test_file_truncated_in_the_values_fails(sweep, tmp_path, cut):
    path = write(tmp_path, sweep[1][:-cut])
    with pytest.raises(raw.RawError, match=f"{path}: plot 4 .* truncated"):
        raw.read(path)


def test_file_truncated_in_a_header_fails(sweep, tmp_path):
    data = sweep[1]
    path = write(tmp_path, data[:plot_starts(data)[2] + 200])
    with pytest.raises(raw.RawError, match=f"{path}: plot 3 .* no Binary: line"):
        raw.read(path)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Variables: 34", b"No. Variables: 3x", "No. Variables: 3x"),
    (b"No. Variables: 34", b"No. Variables: 35", "lists 34 variables, not the 35"),
    (b"Flags: real", b"Flags: cplx", "flags 'cplx', not real"),
    (b"\t32\ti(vss)", b"\t37\ti(vss)", "variable line"),
    (b"\t32\ti(vss)", b"\t32\ti(vdd)", "names i\\(vdd\\) twice"),
    (b"Plotname: ", b"Plotnome: ", "header line 'Plotnome"),
])
def test_garbled_header_fails(sweep, tmp_path, old, new, message):
    data = sweep[1]
    assert data.count(old) == 4
    path = write(tmp_path, data.replace(old, new, 1))
    with pytest.raises(raw.RawError, match=f"{path}: plot 1 .*{message}"):
        raw.read(path)


def test_garbage_after_the_last_plot_fails(sweep, tmp_path):
    path = write(tmp_path, sweep[1] + b"\x00" * 64)
    with pytest.raises(raw.RawError, match=f"{path}: plot 5 "):
        raw.read(path)


# ---- plots against ops -----------------------------------------------

def test_missing_probe_names_file_and_probe(sweep, tmp_path, inverter, ops):
    lines, data = sweep
    path = write(tmp_path, data.replace(b"\ti(vin_a)\t", b"\ti(vin_x)\t"))
    with pytest.raises(batch.BatchError, match=f"{path}: plot 1 has no variable i\\(vin_a\\)"):
        batch.read_sweep(inverter, lines, path, ops, TEMP, "klu")


def test_missing_plot_fails(sweep, tmp_path, inverter, ops):
    lines, data = sweep
    path = write(tmp_path, data[:plot_starts(data)[3]])
    with pytest.raises(batch.BatchError, match=f"{path}: holds 3 plots, but 4 of the 4 ops"):
        batch.read_sweep(inverter, lines, path, ops, TEMP, "klu")


def test_extra_plot_fails(sweep, tmp_path, inverter, ops):
    lines, data = sweep
    path = write(tmp_path, data + data[:plot_starts(data)[1]])
    with pytest.raises(batch.BatchError, match=f"{path}: holds 5 plots, but 4 of the 4 ops"):
        batch.read_sweep(inverter, lines, path, ops, TEMP, "klu")


def test_plots_out_of_order_fail(sweep, tmp_path, inverter, ops):
    lines, data = sweep
    starts = plot_starts(data) + [len(data)]
    first, second = data[starts[0]:starts[1]], data[starts[1]:starts[2]]
    path = write(tmp_path, second + first + data[starts[2]:])
    with pytest.raises(batch.BatchError, match=f"{path}: plot 1 carries op number 2, not 1"):
        batch.read_sweep(inverter, lines, path, ops, TEMP, "klu")


def test_op_that_solved_but_wrote_no_plot_fails(sweep, tmp_path, inverter, ops):
    lines, data = sweep
    starts = plot_starts(data)
    path   = write(tmp_path, data[:starts[1]] + data[starts[2]:])
    first  = lines.index(f"{batch.MARK} op 2")
    last   = lines.index(f"{batch.MARK} end 2")
    edited = lines[:first] + [line for line in lines[first:last] if line != batch.WRITTEN] \
        + lines[last:]
    with pytest.raises(batch.BatchError, match=f"{path}: ops 2 solved without writing"):
        batch.read_sweep(inverter, edited, path, ops, TEMP, "klu")


def test_op_without_its_block_fails(sweep, tmp_path, inverter, ops):
    lines, data = sweep
    edited = [line for line in lines if line != f"{batch.MARK} end 3"]
    with pytest.raises(batch.BatchError, match="no block for op 3"):
        batch.read_sweep(inverter, edited, write(tmp_path, data), ops, TEMP, "klu")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf")])
def test_value_not_finite_fails_its_state_with_the_file_named(sweep, tmp_path, inverter, ops,
                                                              value):
    lines, data = sweep
    offset = value_offset(data, 3, "i(vdd)")
    path   = write(tmp_path, data[:offset] + struct.pack("<d", value) + data[offset + 8:])
    records, failures = batch.read_sweep(inverter, lines, path, ops, TEMP, "klu")
    key = simulator.record_key("0", TEMP, 1.1)
    assert list(failures) == [key]
    assert f"{path}: plot 3: i(VDD) is {value}, not a finite number" in failures[key]
    assert len(records) == 3


def test_op_number_not_finite_fails(sweep, tmp_path, inverter, ops):
    lines, data = sweep
    offset = value_offset(data, 2, "opindex")
    path   = write(tmp_path, data[:offset] + struct.pack("<d", float("nan")) + data[offset + 8:])
    with pytest.raises(batch.BatchError, match=f"{path}: plot 2 carries op number nan"):
        batch.read_sweep(inverter, lines, path, ops, TEMP, "klu")
