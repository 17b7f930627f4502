# ======================================================================
# split.py  channel, gate and remaining parts of device power
# ======================================================================

from . import simulator


def device_parts(device, record):
    """Power parts of one device in watts, from its record currents."""
    volts    = record["voltages"]
    currents = record["devices"][device.name]
    vd, vg, vs, vb = (volts[device.nets[t]] for t in ("d", "g", "s", "b"))

    total   = simulator.terminal_power(device, record)
    channel = currents["ids"] * (vd - vs)
    gate = currents["igs"] * (vg - vs) + currents["igd"] * (vg - vd) \
        + currents["igb"] * (vg - vb)
    return {"channel": channel, "gate": gate, "other": total - channel - gate,
            "total": total}


def parts(cell, record):
    """Sum of the device parts over the cell."""
    summed = {"channel": 0.0, "gate": 0.0, "other": 0.0, "total": 0.0}
    for device in cell.devices:
        for name, value in device_parts(device, record).items():
            summed[name] += value
    return summed


def source_powers(cell, record):
    """Power delivered by the VDD source and by the input sources."""
    levels, sources = record["levels"], record["sources"]
    supply = -levels["VDD"] * sources["VDD"]
    inputs = sum(-levels[pin] * sources[pin] for pin in cell.inputs)
    return supply, inputs


# ---- resolution floor ------------------------------------------------

def resolution_floor(total, change):
    """Smallest part that is reported as a number, in watts.

    The floor is never finer than the acceptance bound of the records, and
    never finer than the change of the part when the state is solved again
    with abstol ten times smaller.
    """
    return max(simulator.POWER_FLOOR, simulator.REL_BOUND * abs(total), abs(change))


def shown(value, floor):
    """A part as printed: a number, or 'below resolution' with the floor."""
    if abs(value) < floor:
        return f"below resolution ({floor * 1e12:.3g} pW)"
    return f"{value * 1e12:.4g}"
