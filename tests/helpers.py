# ======================================================================
# helpers.py  shared helpers of the tests
# ======================================================================

from newcornerleak import deck as decks
from newcornerleak import simulator


def probe_values(cell, record):
    """Raw probe values from which build_record makes the record again."""
    raw = {"i(VDD)": record["sources"]["VDD"], "i(VSS)": record["sources"]["VSS"]}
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
