# ======================================================================
# model.py  leakage fit over temperature and supply, and its checks
# ======================================================================

import math
from dataclasses import dataclass

from . import errors
from .simulator import record_key

KELVIN       = 273.15
REL_BOUND    = 0.05
ABS_BOUND    = 1e-12


class ModelError(errors.Error):
    pass


# ---- fit -------------------------------------------------------------

class StateModel:
    """Bicubic spline of ln(I) over 1/T and VDD, through every grid node."""

    def __init__(self, temps, supplies, currents):
        # numpy and scipy are imported on first use, so steps that fit nothing
        # (every floor re-solve among them) start faster.
        import numpy as np
        from scipy.interpolate import RectBivariateSpline

        temps    = np.asarray(temps, dtype=float)
        supplies = np.asarray(supplies, dtype=float)
        currents = np.asarray(currents, dtype=float)
        if currents.shape != (len(temps), len(supplies)):
            raise ModelError(f"current table is {currents.shape}, grid is "
                             f"{len(temps)} by {len(supplies)}")
        if not np.all(np.isfinite(currents)) or np.any(currents <= 0.0):
            raise ModelError("every grid current must be finite and positive")
        if len(temps) < 4 or len(supplies) < 4:
            raise ModelError("a bicubic fit needs four knots in each axis")

        # 1/T falls as T rises, so the temperature axis is reversed.
        self.temps    = temps
        self.supplies = supplies
        self.inverse  = (1.0 / (temps + KELVIN))[::-1]
        self.spline   = RectBivariateSpline(self.inverse, supplies,
                                            np.log(currents)[::-1, :], kx=3, ky=3, s=0)

    def current(self, temp, vdd):
        if not inside(self, temp, vdd):
            raise ModelError(f"{temp:g} C, {vdd:g} V lies outside the fitted grid")
        value = math.exp(float(self.spline(1.0 / (temp + KELVIN), vdd)[0, 0]))
        if not math.isfinite(value) or value <= 0.0:
            raise ModelError(f"the model gives {value} A at {temp:g} C, {vdd:g} V")
        return value


def inside(grid, temp, vdd):
    """Whether a point lies in the grid's range, edges included; NaN never does."""
    return (grid.temps[0] <= temp <= grid.temps[-1]
            and grid.supplies[0] <= vdd <= grid.supplies[-1])


def fit(cell, records, temps, supplies):
    """One model per state from grid records keyed as the simulator keys them."""
    import numpy as np

    models = {}
    for state in cell.states():
        table = np.empty((len(temps), len(supplies)))
        for i, temp in enumerate(temps):
            for j, vdd in enumerate(supplies):
                key = record_key(state, temp, vdd)
                if key not in records:
                    raise ModelError(f"{cell.name}: grid has no record {key}")
                table[i, j] = records[key]["power"] / vdd
        models[state] = StateModel(temps, supplies, table)
    return models


# ---- unseen points ---------------------------------------------------

def centres(temps, supplies):
    return [((t0 + t1) / 2.0, round((v0 + v1) / 2.0, 9))
            for t0, t1 in zip(temps, temps[1:])
            for v0, v1 in zip(supplies, supplies[1:])]


def is_knot(temp, vdd, temps, supplies, tolerance=1e-9):
    return (any(abs(temp - t) < tolerance for t in temps)
            and any(abs(vdd - v) < tolerance for v in supplies))


def unseen_points(grid, corners, section):
    points = [(temp, vdd, "centre") for temp, vdd in centres(grid.temps, grid.supplies)]
    for corner in corners:
        if corner.name.startswith("standby_") and corner.models == section:
            points.append((corner.temp, corner.vdd, corner.name))
    for temp, vdd, name in points:
        if is_knot(temp, vdd, grid.temps, grid.supplies):
            raise ModelError(f"unseen point {name} at {temp:g} C, {vdd:g} V is a grid knot")
    return points


# ---- error bound -----------------------------------------------------

@dataclass(frozen=True)
class PointError:
    cell:       str
    state:      str
    temp:       float
    vdd:        float
    label:      str
    model:      float
    reference:  float

    def __post_init__(self):
        for name in ("temp", "vdd", "model", "reference"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{self.cell} {self.state} ({self.label}): {name} is {value}, "
                                 "not a finite number")
        if self.reference <= 0.0:
            raise ModelError(f"{self.cell} {self.state} at {self.temp:g} C, {self.vdd:g} V: "
                             f"reference current {self.reference} A is not positive")

    @property
    def difference(self):
        return self.model - self.reference

    @property
    def relative(self):
        return self.difference / self.reference

    @property
    def allowed(self):
        return max(REL_BOUND * abs(self.reference), ABS_BOUND)

    @property
    def margin(self):
        """Error as a share of what the bound allows; above 1 fails."""
        return abs(self.difference) / self.allowed

    @property
    def passes(self):
        return abs(self.difference) <= self.allowed


def worst(errors):
    if not errors:
        raise ModelError("no point was compared")
    for error in errors:
        if not math.isfinite(error.margin):
            raise ModelError(f"{error.cell} {error.state} at {error.temp:g} C, "
                             f"{error.vdd:g} V: error {error.margin} is not finite")
    return max(errors, key=lambda e: (e.margin, e.cell, e.state, e.temp, e.vdd))


def compare(models, cell, references, label_of):
    """Model against reference records (batch runs or corner records)."""
    errors = []
    for key, record in sorted(references.items()):
        state, temp, vdd = record["state"], record["temp"], record["vdd"]
        if state not in models:
            raise ModelError(f"{cell.name}: no model for state {state}")
        errors.append(PointError(cell=cell.name, state=state, temp=temp, vdd=vdd,
                                 label=label_of(temp, vdd),
                                 model=models[state].current(temp, vdd),
                                 reference=record["power"] / vdd))
    return errors
