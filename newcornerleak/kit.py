# ======================================================================
# kit.py  written leakage against the kit's shipped tables
# ======================================================================

import statistics
from dataclasses import dataclass

from . import liberty

MEDIAN_BOUND = 0.40


class KitCompareError(Exception):
    pass


@dataclass(frozen=True)
class StateError:
    cell:     str
    state:    str
    written:  float
    kit:      float

    @property
    def error(self):
        return (self.written - self.kit) / self.kit


def shipped_states(kit, cell, filename):
    """The kit's leakage by input state; the output literal of each when is dropped."""
    group  = liberty.shipped_cell(kit, cell.name, filename)
    scale  = liberty.power_scale(_library_unit(kit, filename))
    try:
        values, _ = liberty.leakage_states(filename, group, cell.inputs, scale,
                                           drop=cell.outputs)
    except liberty.LibertyError as error:
        raise KitCompareError(str(error)) from None
    missing = [s for s in cell.states() if s not in values]
    if missing:
        raise KitCompareError(f"{filename}: {cell.name} has no value for states {missing}")
    return values


def _library_unit(kit, filename):
    _, text = liberty.shipped_text(kit, filename)
    for line in text.splitlines():
        if line.strip().startswith("leakage_power_unit"):
            return line.split(":", 1)[1].strip().rstrip(";").strip()
    raise KitCompareError(f"{filename}: no leakage_power_unit")


def compare(written, shipped, cell_name):
    """Per-state errors of one cell; both tables must hold the same states."""
    if set(written) != set(shipped):
        raise KitCompareError(f"{cell_name}: written states {sorted(written)} and kit states "
                              f"{sorted(shipped)} differ")
    errors = []
    for state in sorted(written):
        for source, value in (("kit", shipped[state]), ("written", written[state])):
            if not liberty.leakage_value(value):
                raise KitCompareError(f"{cell_name} {state}: {source} value {value} is not a "
                                      "finite positive number")
        errors.append(StateError(cell_name, state, written[state], shipped[state]))
    return errors


def median_error(errors):
    if not errors:
        raise KitCompareError("no state was compared")
    return statistics.median(abs(e.error) for e in errors)


def gate(errors, bound=MEDIAN_BOUND):
    median = median_error(errors)
    return median <= bound, median
