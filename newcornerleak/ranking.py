# ======================================================================
# ranking.py  state order predicted from the netlist alone
# ======================================================================

import math
import statistics
from dataclasses import dataclass

from . import netlist, report, simulator, split, stacks
from .netlist import GROUND, SUPPLY


class RankingError(Exception):
    pass


# ---- key of a state --------------------------------------------------
#
# Every term grows with the predicted leakage, so a greater key ranks a
# state higher. Widths are whole nanometres, so equal sums tie exactly.
#
#   base       summed width of the devices that see the full supply
#   position   minus the ON devices between each of them and its stage
#              output, fewest over its paths and summed over the devices,
#              because each passes a degraded level (the leakage thesis,
#              section 4.1.1)
#   gate       (channel, reverse, minus replaced), compared in that order
#     channel  summed width of ON devices whose channel sits at the rail
#              opposite their gate, full Vgs and Vgd over the gate area
#     reverse  summed width of OFF top devices whose stage output sits at
#              the level opposite their gate (section 4.1.2, part 1)
#     replaced summed width of ON devices with OFF devices above and below
#              them in a stack (section 4.1.2, part 2)
#
# The channel part ranks before the reverse part because an ON device
# tunnels over its whole gate area and an OFF device over its drain
# overlap only. The kit's PMOS gate current is not negligible, so PMOS
# devices enter every part as NMOS devices do.

NANOMETRE = 1e-9


@dataclass(frozen=True)
class Score:
    state:     str
    full:      tuple
    base:      int
    position:  int
    channel:   int
    reverse:   int
    replaced:  int

    @property
    def gate(self):
        return (self.channel, self.reverse, -self.replaced)

    @property
    def key(self):
        return (self.base, self.position, self.gate)

    @property
    def base_key(self):
        return (self.base,)


@dataclass(frozen=True)
class Path:
    """Device channels in series from VDD to VSS; nets holds one more entry than devices."""
    devices:  tuple
    nets:     tuple


# ---- transistor graph ------------------------------------------------

def width(device):
    """Device width in whole nanometres, the kit's w with every finger."""
    value = device.w / NANOMETRE
    whole = round(value)
    if whole <= 0 or abs(value - whole) > 1e-9 * value:
        raise RankingError(f"device {device.name} has width {device.params['w']}, not a "
                           "positive whole number of nanometres")
    return whole


def _other(device, net):
    ends = (device.nets["d"], device.nets["s"])
    return ends[1] if net == ends[0] else ends[0]


def walk(cell, on=None, limit=None):
    """Every channel path from VDD to VSS with at most limit OFF devices.

    The search goes depth first from VDD and backtracks once the OFF count
    of a path passes the limit (the backtrack paper, section 4). A path
    never passes a rail on its way, an input port or a net twice.
    """
    blocked  = set(cell.inputs)
    touching = {}
    for device in cell.devices:
        for net in {device.nets["d"], device.nets["s"]}:
            touching.setdefault(net, []).append(device)

    found = []

    def extend(devices, nets, off):
        for device in touching.get(nets[-1], ()):
            other = _other(device, nets[-1])
            if other in nets or other == SUPPLY or other in blocked:
                continue
            count = off + (0 if on is None or on[device.name] else 1)
            if limit is not None and count > limit:
                continue
            if other == GROUND:
                found.append(Path(tuple(devices + [device]), tuple(nets + [other])))
            else:
                extend(devices + [device], nets + [other], count)

    extend([], [SUPPLY], 0)
    return found


@dataclass(frozen=True)
class Graph:
    cell:     object
    outputs:  tuple
    stacks:   tuple


def graph(cell):
    """The transistor graph of a cell, checked for devices that lie on no path."""
    paths  = walk(cell)
    placed = {device.name for path in paths for device in path.devices}
    for device in cell.devices:
        if device.name not in placed:
            raise RankingError(f"{cell.name}: the channel of device {device.name} "
                               f"({device.nets['d']} to {device.nets['s']}) lies on no path "
                               f"from {SUPPLY} to {GROUND}")
    try:
        outputs = stacks.stage_outputs(cell)
        for path in paths:
            _output_index(cell, outputs, path)
        found = stacks.stacks(cell)
    except stacks.StackError as error:
        raise RankingError(str(error)) from None
    return Graph(cell=cell, outputs=tuple(outputs), stacks=tuple(found))


def _output_index(cell, outputs, path):
    held = [i for i, net in enumerate(path.nets) if net in outputs]
    if len(held) != 1:
        names = "-".join(d.name for d in path.devices)
        raise RankingError(f"{cell.name}: path {names} from {SUPPLY} to {GROUND} passes "
                           f"{len(held)} stage outputs, not exactly one")
    return held[0]


# ---- score of one state ----------------------------------------------

def switches(cell, state):
    """Logic value of every net and ON (True) or OFF of every device in a state."""
    values = netlist.evaluate(cell, cell.input_values(state))
    on = {}
    for device in cell.devices:
        gate = values.get(device.nets["g"])
        if gate is None:
            raise RankingError(f"{cell.name} state {state}: gate net {device.nets['g']} of "
                               f"{device.name} has no logic value")
        on[device.name] = gate == (1 if device.polarity == "n" else 0)
    return values, on


def full_supply(shape, on, state):
    """Devices that see the full supply, each with its fewest ON devices to the stage output."""
    cell  = shape.cell
    found = {}
    for path in walk(cell, on, limit=1):
        off = [i for i, device in enumerate(path.devices) if not on[device.name]]
        if not off:
            names = "-".join(d.name for d in path.devices)
            raise RankingError(f"{cell.name} state {state}: path {names} conducts from "
                               f"{SUPPLY} to {GROUND}")
        lone   = off[0]
        output = _output_index(cell, shape.outputs, path)
        between = output - 1 - lone if lone < output else lone - output
        name = path.devices[lone].name
        found[name] = min(between, found.get(name, between))
    return found


def score(shape, state):
    cell = shape.cell
    values, on = switches(cell, state)
    full    = full_supply(shape, on, state)
    devices = {device.name: device for device in cell.devices}

    channel = 0
    for device in cell.devices:
        opposite = 1 - values[device.nets["g"]]
        if on[device.name] and values.get(device.nets["d"]) == opposite \
                and values.get(device.nets["s"]) == opposite:
            channel += width(device)

    reverse, replaced = set(), set()
    for stack in shape.stacks:
        top = stack.devices[0]
        if not on[top.name] and values.get(stack.output) == 1 - values[top.nets["g"]]:
            reverse.add(top.name)
        off = [i for i, device in enumerate(stack.devices) if not on[device.name]]
        if off:
            replaced |= {device.name for i, device in enumerate(stack.devices)
                         if on[device.name] and off[0] < i < off[-1]}

    return Score(state=state, full=tuple(sorted(full, key=stacks._natural)),
                 base=sum(width(devices[name]) for name in full),
                 position=-sum(full.values()),
                 channel=channel,
                 reverse=sum(width(devices[name]) for name in reverse),
                 replaced=sum(width(devices[name]) for name in replaced))


def scores(cell):
    shape = graph(cell)
    return {state: score(shape, state) for state in cell.states()}


# ---- order, ties and correlation -------------------------------------

def order(keys):
    """States from highest to lowest key, those of equal key in one group."""
    groups = {}
    for state in sorted(keys):
        groups.setdefault(keys[state], []).append(state)
    return [groups[key] for key in sorted(groups, reverse=True)]


def average_ranks(values):
    """Ranks from 1 for the least value, states of equal value sharing their mean rank."""
    ranks = {}
    rank  = 1
    for group in reversed(order(values)):
        mean = rank + (len(group) - 1) / 2
        ranks.update({state: mean for state in group})
        rank += len(group)
    return ranks


def spearman(predicted, simulated):
    """Spearman's rank correlation of two value tables over the same states, average ranks."""
    if sorted(predicted) != sorted(simulated):
        raise RankingError(f"states {sorted(predicted)} and {sorted(simulated)} differ")
    first, second = average_ranks(predicted), average_ranks(simulated)
    states = sorted(first)
    mean_first  = statistics.fmean(first[s] for s in states)
    mean_second = statistics.fmean(second[s] for s in states)
    product = sum((first[s] - mean_first) * (second[s] - mean_second) for s in states)
    spread_first  = sum((first[s] - mean_first) ** 2 for s in states)
    spread_second = sum((second[s] - mean_second) ** 2 for s in states)
    if spread_first == 0.0 or spread_second == 0.0:
        which = "predicted" if spread_first == 0.0 else "simulated"
        raise RankingError(f"every {which} value is equal over states {states}, so Spearman's "
                           "correlation is undefined")
    return product / math.sqrt(spread_first * spread_second)


# ---- simulated powers ------------------------------------------------

def powers(cell, records):
    """Simulated power of every state, each a finite positive number of watts."""
    if not isinstance(records, dict):
        raise RankingError(f"{cell.name}: records are {type(records).__name__}, not a table")
    found = {}
    for state in cell.states():
        record = records.get(state)
        power  = record.get("power") if isinstance(record, dict) else None
        if record is None or power is None:
            raise RankingError(f"{cell.name} state {state}: the records hold no power")
        if not simulator.finite(power) or power <= 0.0:
            raise RankingError(f"{cell.name} state {state}: power is {power!r}, not a finite "
                               "positive number")
        found[state] = float(power)
    return found


# ---- comparison ------------------------------------------------------

@dataclass(frozen=True)
class Result:
    cell:       str
    predicted:  tuple
    simulated:  tuple
    rho:        float
    groups:     int
    powers:     dict

    @property
    def hit(self):
        return self.predicted == self.simulated

    @property
    def verdict(self):
        if self.hit:
            return "hit"
        if set(self.simulated) <= set(self.predicted):
            return "miss, tied"
        return "miss"


def compare(cell, keys, simulated):
    """Predicted against simulated least states and order of one cell.

    A hit needs the predicted least states to be exactly the simulated
    least states, so a tie that holds the simulated minimum is a miss.
    """
    groups = order(keys)
    least, _ = split.extremes(simulated)
    return Result(cell=cell.name, predicted=tuple(groups[-1]), simulated=tuple(least),
                  rho=spearman(keys, simulated), groups=len(groups), powers=dict(simulated))


def rank_cell(cell, records):
    """Refined and base-score-alone results of one cell at one corner."""
    found     = scores(cell)
    simulated = powers(cell, records)
    refined   = compare(cell, {s: found[s].key for s in found}, simulated)
    alone     = compare(cell, {s: found[s].base_key for s in found}, simulated)
    return refined, alone


# ---- report ----------------------------------------------------------

def _states(result, states):
    return ", ".join(f"{s} ({report.pw(result.powers[s])})" for s in states)


def _table(results):
    lines = ["| cell | predicted minimum (pW) | simulated minimum (pW) | Spearman's rho | "
             "key groups | result |", "|---|---|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result.cell} | {_states(result, result.predicted)} | "
                     f"{_states(result, result.simulated)} | {result.rho:+.3f} | "
                     f"{result.groups} | {result.verdict} |")
    return lines


def write_report(path, the_kit, corners):
    """Ranking report; corners holds (corner, refined results, base-score-alone results)."""
    cells = [result.cell for result in corners[0][1]]
    lines = report.preamble("State ranking against simulated leakage", the_kit)
    lines += [f"The states of {len(cells)} cells ({', '.join(cells)}) were ranked from the kit "
              "netlist alone and compared with the power of their records, read from the "
              "build folder named in the command, at "
              f"{len(corners)} corners ({', '.join(c.name for c, _, _ in corners)}). The key of "
              "a state is its base score (the backtrack paper, section 4), then its position "
              "term and then its gate term (the leakage thesis, sections 4.1.1, 4.1.2 and 4.3). "
              "States of equal key are tied, and Spearman's rho uses average ranks. A cell is "
              "a hit when its predicted minimum states are exactly its simulated minimum "
              "states. Each state is followed by its simulated power in pW.", ""]
    for number, (corner, refined, _) in enumerate(corners, 1):
        lines += [f"## {number} {corner.name}", "",
                  f"The refined ranking at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C, "
                  f"{corner.models}) is compared with the records in the following table.", ""]
        lines += _table(refined) + [""]

    number = len(corners) + 1
    lines += [f"## {number} Base score alone", "",
              "The same comparison with the base score as the whole key is given below, corner "
              "by corner.", ""]
    for index, (corner, _, alone) in enumerate(corners, 1):
        lines += [f"### {number}.{index} {corner.name}", "",
                  f"The base score alone at {corner.name} is compared with the records in the "
                  "following table.", ""]
        lines += _table(alone) + [""]

    lines += [f"## {number + 1} Summary", "",
              "The hits and the median of Spearman's rho over the cells of each corner are "
              "listed in the following table.", "",
              "| corner | cells | hits, refined | hits, base alone | median rho, refined | "
              "median rho, base alone |", "|---|---|---|---|---|---|"]
    for corner, refined, alone in corners:
        lines.append(f"| {corner.name} | {len(refined)} | {sum(r.hit for r in refined)} | "
                     f"{sum(r.hit for r in alone)} | "
                     f"{statistics.median(r.rho for r in refined):+.3f} | "
                     f"{statistics.median(r.rho for r in alone):+.3f} |")
    return report._write(path, lines)


def summary(corners):
    """Miss lines of the refined ranking and a one-line count of every result."""
    lines = [f"MISS {corner.name} {r.cell} predicted {','.join(r.predicted)} simulated "
             f"{','.join(r.simulated)}"
             for corner, refined, _ in corners for r in refined if not r.hit]
    alone = sum(not r.hit for _, _, results in corners for r in results)
    rhos  = [r.rho for _, refined, _ in corners for r in refined]
    return lines, (f"ranking: {len(lines)} misses in {len(rhos)} pairs of cell and corner "
                   f"(base score alone {alone}), median Spearman's rho "
                   f"{statistics.median(rhos):+.3f}")
