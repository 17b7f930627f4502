# ======================================================================
# helpers.py  shared helpers of the tests
# ======================================================================

from pathlib import Path

from newcornerleak import batch, corners, simulator
from newcornerleak import deck as decks


def probe_values(cell, record):
    """Raw probe values from which build_record makes the record again."""
    raw = {"i(VDD)": record["sources"]["VDD"], "i(VSS)": record["sources"]["VSS"]}
    raw.update({f"i({well})": record["sources"][well] for well in cell.wells})
    raw.update({f"i(VIN_{pin})": record["sources"][pin] for pin in cell.inputs})
    raw.update({f"v({net})": record["voltages"][net] for net in cell.ports})
    raw.update({f"v(x1.{net})": record["voltages"][net] for net in cell.internal_nets})
    for device in cell.devices:
        sign     = -1.0 if device.polarity == "p" else 1.0
        currents = record["devices"][device.name]
        drop     = record["voltages"][device.nets["d"]] - record["voltages"][device.nets["s"]]
        if drop * sign < 0.0:
            currents = simulator.reverse(currents)
        for quantity in decks.QUANTITIES:
            raw[f"@{decks.device_path(device)}[{quantity}]"] = sign * currents[quantity]
    return raw


def batch_output(cell, records, announced, notes=None, printed=None):
    """ngspice -b output as the batch deck prints it, from records keyed by state.

    notes adds lines to a state's block, and printed replaces the text of
    some of its values.
    """
    notes, printed = notes or {}, printed or {}
    lines = ["Note: No compatibility mode selected!", "",
             f"Circuit: * newcornerleak batch {cell.name}", ""]
    for state in cell.states():
        values = {probe: f"{value:.16e}"
                  for probe, value in probe_values(cell, records[state]).items()}
        values.update(printed.get(state, {}))
        lines += [f"{batch.MARK} state {state}",
                  f"Doing analysis at TEMP = {announced} and TNOM = 27.000000", "",
                  "Using KLU as Direct Linear Solver", "",
                  "No. of Data Rows : 1"]
        lines += list(notes.get(state, ()))
        lines += [f"{probe.lower()} = {values[probe]}" for probe in decks.probes(cell)]
        lines.append(f"{batch.MARK} end {state}")
    return lines + [f"{batch.MARK} done"]


# ---- what is built ---------------------------------------------------

def built(root=None):
    """The built cells and corners of a project's corner table."""
    root = Path(root) if root else Path(__file__).resolve().parent.parent
    return corners.built(corners.load(root / "corners.toml"))
