# ----------------------------------------------------------------------
# kitpower.py: kit internal power against Chelta's event energy
# ----------------------------------------------------------------------
import argparse
import itertools
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells
from .cells import DescriptionError
from .kit import Kit, KitError
from .report import table

# The kit prints its output power index to seven digits and its input-pin
# power and timing indices to six (0.1224745 against 0.122474 ns), a gap of
# 4.1e-6 for the same grid point. Indices are matched within 1e-5 to absorb
# it, which still refuses any other grid.
INDEX_TOLERANCE = 1e-5

# Kit units the conversion assumes (energy in 1 V x 1 pF = 1 pJ)
KIT_UNITS = {
    "time_unit":    "1ns",
    "voltage_unit": "1V",
}
KIT_CAPACITANCE = (1.0, "pf")

SLEW_VARIABLE = "input_transition_time"
LOAD_VARIABLE = "total_output_net_capacitance"

EDGES = ("rise", "fall")


class KitPowerError(Exception):
    pass


# ----------------------------------------------------------------------
# Kit conditions
# ----------------------------------------------------------------------
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|()]))")
OPERATORS = {"!", "&", "|", "(", ")"}


def tokens(when, where):
    found, position = [], 0
    text = when.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise KitPowerError(f"{where} when {when!r} holds {text[position:].strip()[:1]!r}, "
                                "which is not one of ! & | ( ) or a pin name")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    if not found:
        raise KitPowerError(f"{where} has an empty when")
    return found


def evaluate(words, levels, where, when):
    """Value of a tokenised condition with ! over & over |, every pin given."""
    position = 0

    def peek():
        return words[position] if position < len(words) else None

    def take(expected=None):
        nonlocal position
        word = peek()
        if word is None or (expected and word != expected):
            raise KitPowerError(f"{where} when {when!r} cannot be parsed")
        position += 1
        return word

    def either():
        value = both()
        while peek() == "|":
            take()
            value = both() or value
        return value

    def both():
        value = single()
        while peek() == "&":
            take()
            value = single() and value
        return value

    def single():
        word = take()
        if word == "!":
            return not single()
        if word == "(":
            value = either()
            take(")")
            return value
        if word in OPERATORS:
            raise KitPowerError(f"{where} when {when!r} cannot be parsed")
        return bool(levels[word])

    value = either()
    if position != len(words):
        raise KitPowerError(f"{where} when {when!r} cannot be parsed")
    return value


def holds(when, state, where):
    """Whether a kit `when` holds in a state that may leave some pins open.

    A condition whose value turns on an open pin is refused, because the
    event does not say which group it belongs to.
    """
    words = tokens(when, where)
    names = sorted({word for word in words if word not in OPERATORS})
    open_pins = [name for name in names if name not in state]
    values = {evaluate(words, {**state, **dict(zip(open_pins, levels))}, where, when)
              for levels in itertools.product((0, 1), repeat=len(open_pins))}
    if len(values) > 1:
        raise KitPowerError(f"{where} when {when!r} turns on {', '.join(open_pins)}, "
                            "which the event leaves open")
    return values.pop()


def state_text(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items()) or "any state"


# ----------------------------------------------------------------------
# Kit tables
# ----------------------------------------------------------------------
@dataclass
class PinTable:
    pin: str
    edge: str
    when: str                 # None for the group without `when`
    slew: np.ndarray          # ns
    values: np.ndarray        # pJ


@dataclass
class ArcPower:
    cell: str
    related: str
    output: str
    slew: np.ndarray          # ns
    load: np.ndarray          # pF
    output_power: dict        # output edge: pJ, [slew][load]
    output_when: dict         # output edge: when, None for the group without one
    related_power: dict       # output edge: PinTable of the related pin's edge


@dataclass
class WholeEvent:
    slew: np.ndarray          # ns
    load: np.ndarray          # pF
    energy: dict              # output edge: pJ, [slew][load]
    related: dict             # output edge: pJ of the related pin at each slew
    vdd: float


def unquote(value):
    return str(value).strip().strip('"')


def attribute(group, name):
    found = [a.value for a in group.attributes if a.name == name]
    return found[0] if found else None


def vector(text, where):
    if isinstance(text, list):
        if len(text) != 1:
            raise KitPowerError(f"{where} is not a single vector")
        text = text[0]
    try:
        numbers = [float(part) for part in unquote(text).split(",")]
    except ValueError:
        raise KitPowerError(f"{where} holds a value that is not a number") from None
    if not all(math.isfinite(number) for number in numbers):
        raise KitPowerError(f"{where} holds a value that is not finite")
    return np.array(numbers)


def lookup_table(group, name, where, dimensions):
    """Index vectors and values of one power table, checked against their sizes."""
    tables = group.get_groups(name)
    if not tables:
        raise KitPowerError(f"{where} has no {name} table")
    if len(tables) > 1:
        raise KitPowerError(f"{where} has {len(tables)} {name} tables")
    found = tables[0]
    where = f"{where} {name}"
    indices = []
    for number in range(1, 3):
        key = f"index_{number}"
        text = attribute(found, key)
        if number <= dimensions and text is None:
            raise KitPowerError(f"{where} has no {key}")
        if number > dimensions and text is not None:
            raise KitPowerError(f"{where} has an {key}, which a {dimensions}-D table must not")
        if text is not None:
            indices.append(vector(text, f"{where} {key}"))
    listed = [a.value for a in found.attributes if a.name == "values"]
    if len(listed) != 1:
        raise KitPowerError(f"{where} has {len(listed)} values attributes, not one")
    rows = listed[0] if isinstance(listed[0], list) else [listed[0]]
    values = [vector(row, f"{where} values") for row in rows]
    template = unquote(found.args[0]) if found.args else ""

    if dimensions == 1:
        if len(values) != 1 or len(values[0]) != len(indices[0]):
            raise KitPowerError(f"{where} values do not match its index_1")
        return indices, values[0], template
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise KitPowerError(f"{where} values do not match its index_1 and index_2")
    return indices, np.array(values), template


def check_units(library, path):
    for name, unit in KIT_UNITS.items():
        found = attribute(library, name)
        if found is None or unquote(found).lower() != unit.lower():
            raise KitPowerError(f"kit Liberty {path} {name} is {found}, not {unit}")
    found = attribute(library, "capacitive_load_unit")
    if (not isinstance(found, list) or len(found) != 2 or float(found[0]) != KIT_CAPACITANCE[0]
            or unquote(found[1]).lower() != KIT_CAPACITANCE[1]):
        raise KitPowerError(f"kit Liberty {path} capacitive_load_unit is {found}, not 1 pf")

    # Without the split model the output tables would not hold 1/2 C_L Vdd^2
    # on both edges, and the conversion below would be wrong.
    split = attribute(library, "switching_power_split_model")
    if split is None or unquote(split).lower() != "true":
        raise KitPowerError(f"kit Liberty {path} does not set switching_power_split_model true")


class KitLibrary:
    """The kit Liberty, parsed once for the cells to compare."""

    def __init__(self, path, names):
        from liberty.parser import LibertyParser

        self.path = Path(path)
        if not self.path.exists():
            raise KitPowerError(f"kit Liberty {self.path} is missing")
        wanted = set(names)
        parser = LibertyParser()
        parser.set_cell_name_filter(lambda name: unquote(name) in wanted)
        try:
            self.library = parser.parse_liberty(self.path.read_text())
        except Exception as error:
            raise KitPowerError(f"kit Liberty {self.path} could not be parsed: {error}") from error
        check_units(self.library, self.path)
        self.cells = {unquote(group.args[0]): group for group in self.library.get_groups("cell")}

    def pins(self, cell):
        if cell not in self.cells:
            raise KitPowerError(f"kit Liberty {self.path} has no cell {cell}")
        return {unquote(pin.args[0]): pin for pin in self.cells[cell].get_groups("pin")}

    def pin(self, cell, name):
        pins = self.pins(cell)
        if name not in pins:
            raise KitPowerError(f"kit cell {cell} has no pin {name}")
        return pins[name]

    def variables(self, name):
        templates = [g for g in self.library.get_groups("power_lut_template")
                     if unquote(g.args[0]) == name]
        if not templates:
            raise KitPowerError(f"kit Liberty has no power_lut_template {name}")
        found = templates[0]
        return [unquote(attribute(found, key)) if attribute(found, key) is not None else None
                for key in ("variable_1", "variable_2")]


def select_group(groups, state, where, name):
    """The internal_power group whose table name applies in a state, and its `when`.

    Only groups that hold the table are looked at. One whose `when` holds
    is taken, and without one the single group without `when` applies in
    every state.
    """
    groups = [g for g in groups if g.get_groups(name)]
    if not groups:
        raise KitPowerError(f"{where} has no {name} table")
    conditional = [(unquote(attribute(g, "when")), g) for g in groups
                   if attribute(g, "when") is not None]
    plain = [g for g in groups if attribute(g, "when") is None]
    held = [(when, group) for when, group in conditional if holds(when, state, where)]
    if len(held) > 1:
        raise KitPowerError(f"{where} has {len(held)} internal_power groups that hold in "
                            f"{state_text(state)}: {', '.join(when for when, _ in held)}")
    if held:
        return held[0]
    if len(plain) > 1:
        raise KitPowerError(f"{where} has {len(plain)} internal_power groups without `when`")
    if not plain:
        raise KitPowerError(f"{where} has {name} only with `when`, and none holds in "
                            f"{state_text(state)}")
    return None, plain[0]


def pin_table(kit, cell, pin, edge, state):
    """The kit's own energy of one edge of an input pin, in the given state."""
    where = f"kit cell {cell} pin {pin}"
    groups = [g for g in kit.pin(cell, pin).get_groups("internal_power")
              if attribute(g, "related_pin") is None]
    when, group = select_group(groups, state, where, f"{edge}_power")
    if when is not None:
        where = f"{where} when {when}"
    (slew,), values, template = lookup_table(group, f"{edge}_power", where, 1)
    if kit.variables(template)[0] != SLEW_VARIABLE:
        raise KitPowerError(f"{where} {edge}_power template {template} is not {SLEW_VARIABLE}")
    return PinTable(pin, edge, when, slew, values)


def arc_power(kit, cell, arc):
    """The kit's output tables of one arc and the related pin's table of each event."""
    name, related, output = cell["name"], arc["related"], arc["output"]
    edges = arc_edges(arc)
    where = f"kit cell {name} pin {output} related {related}"
    groups = [g for g in kit.pin(name, output).get_groups("internal_power")
              if unquote(attribute(g, "related_pin") or "") == related]

    tables, whens, related_power = {}, {}, {}
    for edge in edges:
        state = event_state(cell, arc, edge)
        when, group = select_group(groups, state, where, f"{edge}_power")
        whens[edge] = when
        place = where if when is None else f"{where} when {when}"
        indices, values, template = lookup_table(group, f"{edge}_power", place, 2)
        if kit.variables(template) != [SLEW_VARIABLE, LOAD_VARIABLE]:
            raise KitPowerError(f"{place} {edge}_power template {template} is not "
                                f"{SLEW_VARIABLE} by {LOAD_VARIABLE}")
        tables[edge] = indices, values
        related_power[edge] = pin_table(kit, name, related, related_edge(arc, edge), state)

    (slew, load), _ = tables[edges[0]]
    for edge in edges[1:]:
        (other_slew, other_load), _ = tables[edge]
        if not (np.array_equal(slew, other_slew) and np.array_equal(load, other_load)):
            raise KitPowerError(f"{where} rise_power and fall_power have different indices")
    return ArcPower(name, related, output, slew, load,
                    {edge: values for edge, (_, values) in tables.items()},
                    whens, related_power)


# ----------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------
def arc_edges(arc):
    edges = tuple(arc.get("edges", EDGES))
    if not edges or any(edge not in EDGES for edge in edges) or len(set(edges)) != len(edges):
        raise DescriptionError(f"arc {arc['related']} to {arc['output']} has edges {edges}")
    return edges


def other(edge):
    return "fall" if edge == "rise" else "rise"


def related_edge(arc, edge):
    """The related pin's edge that moves the output on the given edge."""
    kind, sense = arc["timing_type"], arc.get("timing_sense")
    if kind == "rising_edge":
        return "rise"
    if kind == "falling_edge":
        return "fall"
    if kind in ("combinational", "clear", "preset"):
        if sense == "positive_unate":
            return edge
        if sense == "negative_unate":
            return other(edge)
        raise KitPowerError(f"a {sense} {kind} arc {arc['related']} to {arc['output']} has "
                            "no single related edge")
    raise KitPowerError(f"no related edge is known for timing_type {kind}")


def event_state(cell, arc, edge):
    """Levels that an output event fixes before its related edge.

    The output holds its old level, side pins their inactive levels, the
    data its new level on a clocked arc and the enable 1 on a combinational
    one. The related pin and every other pin are left open.
    """
    new = 1 if edge == "rise" else 0
    state = {arc["output"]: 1 - new}
    state.update(cell.get("side", {}))
    if arc["timing_type"] in ("rising_edge", "falling_edge"):
        state[cell["data"]] = new
    if arc["timing_type"] == "combinational" and "enable" in arc:
        state[arc["enable"]] = 1
    state.pop(arc["related"], None)
    return state


# ----------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------
def half_swing_energy(load, vdd):
    """1/2 C_L Vdd^2, in pJ for a load in pF and Vdd in V."""
    return 0.5 * load * vdd**2


def matching(index, target):
    """Position of target in index within INDEX_TOLERANCE, or None."""
    hits = [k for k, value in enumerate(index)
            if math.isclose(value, target, rel_tol=INDEX_TOLERANCE)]
    if len(hits) > 1:
        raise KitPowerError(f"index {list(index)} holds {target:g} more than once")
    return hits[0] if hits else None


def convert(power, vdd):
    """Whole-event internal energy (pJ) on the kit's output grid."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise KitPowerError(f"supply {vdd!r} is not a positive voltage")
    energy, related = {}, {}
    for edge, values in power.output_power.items():
        pin = power.related_power[edge]
        share = []
        for slew in power.slew:
            position = matching(pin.slew, slew)
            if position is None:
                raise KitPowerError(f"kit cell {power.cell} {pin.pin} {pin.edge}_power index "
                                    f"{', '.join(f'{s:.7g}' for s in pin.slew)} ns "
                                    f"has no {power.output} slew {slew:.7g} ns")
            share.append(pin.values[position])
        related[edge] = np.array(share)

        # The output's own swing energy is taken out of a rise and put back
        # into a fall, so both read as internal energy
        half = half_swing_energy(power.load[np.newaxis, :], vdd)
        swing = -half if edge == "rise" else half
        energy[edge] = values + swing + related[edge][:, np.newaxis]
    return WholeEvent(power.slew.copy(), power.load.copy(), energy, related, float(vdd))


# ----------------------------------------------------------------------
# Chelta's measurements
# ----------------------------------------------------------------------
def finite(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise KitPowerError(f"{where} has no {key}")
    item = mapping[key]
    if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
        raise KitPowerError(f"{where}: {key} is not a finite number")
    return float(item)


def job_number(path):
    return int(re.search(r"_s(\d+)$", path.parent.name).group(1))


def result_folder(build, corner, cell):
    return Path(build) / "run" / corner / "extracted" / cells.short_name(cell)


def read_result(path, expected):
    if not path.exists():
        raise KitPowerError(f"{path} is missing")
    try:
        result = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KitPowerError(f"{path} is garbled: {error}") from None
    if not isinstance(result, dict):
        raise KitPowerError(f"{path} is garbled: not an object")
    for key, wanted in expected.items():
        if result.get(key) != wanted:
            raise KitPowerError(f"{path}: {key} is {result.get(key)!r}, not {wanted!r}")
    listed = result.get("points")
    if not isinstance(listed, list) or not listed:
        raise KitPowerError(f"{path} holds no points")
    return listed


def read_chelta_points(build, corner, cell, output="Q", related="CLK"):
    """Points of every slew job of one extracted arc."""
    folder = result_folder(build, corner, cell)
    job = f"arc_{related}_{output}_s"
    folders = [path for path in folder.glob(f"{job}*")
               if re.fullmatch(rf"{re.escape(job)}\d+", path.name)]
    if not folders:
        raise KitPowerError(f"no result under {folder}/{job}N")

    # A slew job without its result is a run still going or one that failed
    expected = {"cell": cell, "variant": "extracted", "related": related, "output": output}
    points = []
    for path in sorted((path / "result.json" for path in folders), key=job_number):
        points += read_result(path, expected)
    return points


def read_hidden_points(build, corner, cell, pin, edge):
    """Still-state points of one input pin's edge."""
    path = result_folder(build, corner, cell) / f"hidden_{pin}_{edge}" / "result.json"
    return read_result(path, {"cell": cell, "variant": "extracted", "pin": pin, "edge": edge})


def check_point(point, edges, where):
    slew = finite(point, "slew", where)
    load = finite(point, "load", where)
    energies = {edge: finite(point.get(edge) if isinstance(point, dict) else None,
                             "internal", f"{where} {edge}") for edge in edges}
    return slew, load, energies


def check_state(point, pin, where):
    state = point.get("state") if isinstance(point, dict) else None
    if (not isinstance(state, dict) or pin not in state
            or any(level not in (0, 1) or isinstance(level, bool) for level in state.values())):
        raise KitPowerError(f"{where} has no state of 0 and 1 levels naming {pin}")
    return {name: level for name, level in state.items() if name != pin}


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
def summary(records):
    errors = np.array([record["error"] for record in records])
    magnitude = np.abs(errors)
    worst = int(np.argmax(magnitude))
    return {"count": len(records), "median": float(np.median(errors)),
            "median_abs": float(np.median(magnitude)), "worst_abs": float(magnitude[worst]),
            "worst": records[worst]}


def record(chelta, kit, where, **place):
    """Energies in fJ and the signed error against the kit's magnitude."""
    if kit == 0:
        raise KitPowerError(f"{where} is zero, so no error can be given against it")
    return {**place, "chelta": chelta, "kit": kit, "difference": chelta - kit,
            "error": (chelta - kit) / abs(kit)}


def on_added(value, added):
    return any(math.isclose(value, point, rel_tol=INDEX_TOLERANCE) for point in added)


def compare(chelta_points, converted, vdd, edges=EDGES, added=((), ())):
    """Signed error per point and edge, with medians and the worst point.

    added holds the slews (ns) and loads (pF) that the description adds to
    the kit grid. Chelta's points there have no kit value and are returned
    apart. Any other point off the grid is refused.
    """
    if not math.isclose(converted.vdd, vdd, rel_tol=1e-9):
        raise KitPowerError(f"kit values were converted at {converted.vdd:g} V, not {vdd:g} V")
    if not isinstance(chelta_points, list) or not chelta_points:
        raise KitPowerError("no Chelta points to compare")
    added_slews, added_loads = added

    # Pair each point with one grid entry
    measured, apart = {}, []
    for number, point in enumerate(chelta_points):
        slew, load, energies = check_point(point, edges, f"Chelta point {number}")
        row = matching(converted.slew, 1e9 * slew)
        column = matching(converted.load, 1e12 * load)
        if row is None or column is None:
            if ((row is None and not on_added(1e9 * slew, added_slews))
                    or (column is None and not on_added(1e12 * load, added_loads))):
                raise KitPowerError(f"Chelta point at {1e9 * slew:g} ns, {1e12 * load:g} pF "
                                    "is not on the kit grid")
            apart.append({"slew": 1e9 * slew, "load": 1e12 * load})
            continue
        if (row, column) in measured:
            raise KitPowerError(f"Chelta holds the point at {1e9 * slew:g} ns, "
                                f"{1e12 * load:g} pF more than once")
        measured[row, column] = energies
    absent = [(row, column) for row in range(len(converted.slew))
              for column in range(len(converted.load)) if (row, column) not in measured]
    if absent:
        row, column = absent[0]
        raise KitPowerError(f"kit point at {converted.slew[row]:g} ns, "
                            f"{converted.load[column]:g} pF has no Chelta value "
                            f"({len(absent)} kit points in all)")

    # Errors per edge
    result = {}
    for edge in edges:
        if edge not in converted.energy:
            raise KitPowerError(f"the converted kit values hold no {edge} event")
        records = []
        for (row, column), energies in sorted(measured.items()):
            slew, load = float(converted.slew[row]), float(converted.load[column])
            records.append(record(1e15 * energies[edge], 1e3 * converted.energy[edge][row, column],
                                  f"converted kit {edge} at {slew:g} ns, {load:g} pF",
                                  slew=slew, load=load))
        result[edge] = {"points": records, **summary(records)}
    return result, apart


def compare_hidden(chelta_points, kit, cell, pin, edge):
    """Signed error of every still state and slew against the kit's pin table."""
    if not isinstance(chelta_points, list) or not chelta_points:
        raise KitPowerError(f"no Chelta points of {pin} {edge} to compare")
    measured, tables = {}, {}
    for number, point in enumerate(chelta_points):
        where = f"Chelta {pin} {edge} point {number}"
        state = check_state(point, pin, where)
        slew = finite(point, "slew", where)
        energy = finite(point, "energy", where)
        label = state_text(state)
        if label not in tables:
            tables[label] = pin_table(kit, cell, pin, edge, state)
        found = tables[label]
        position = matching(found.slew, 1e9 * slew)
        if position is None:
            raise KitPowerError(f"{where} at {1e9 * slew:g} ns is not on the kit's {pin} "
                                f"{edge}_power index")
        if (label, position) in measured:
            raise KitPowerError(f"Chelta holds {pin} {edge} in {label} at {1e9 * slew:g} ns "
                                "more than once")
        measured[label, position] = energy

    records = []
    for label, found in tables.items():
        absent = [found.slew[k] for k in range(len(found.slew)) if (label, k) not in measured]
        if absent:
            raise KitPowerError(f"kit {pin} {edge}_power at {absent[0]:g} ns has no Chelta "
                                f"value in {label} ({len(absent)} slews in all)")
        for position, slew in enumerate(found.slew):
            records.append(record(1e15 * measured[label, position], 1e3 * found.values[position],
                                  f"kit {pin} {edge}_power at {slew:g} ns",
                                  state=label, slew=float(slew), when=found.when))
    return {"points": records, **summary(records)}


# ----------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------
def added_points(arc):
    """Slews (ns) and loads (pF) the description adds to the kit grid."""
    return ([1e9 * point["value"] for point in arc.get("added_slews", [])],
            [1e12 * point["value"] for point in arc.get("added_loads", [])])


def hidden_pins(cell):
    return list(cell.get("hidden", cell["inputs"]))


def compare_cell(kit, cell, build, corner, vdd):
    """Every arc and every hidden-power group of one cell."""
    name = cell["name"]
    arcs = []
    for arc in cell.get("arc", []):
        edges = arc_edges(arc)
        points = read_chelta_points(build, corner, name, arc["output"], arc["related"])
        power = arc_power(kit, cell, arc)
        result, apart = compare(points, convert(power, vdd), vdd, edges, added_points(arc))
        arcs.append({"arc": arc, "edges": edges, "power": power, "result": result,
                     "apart": apart})
    if not arcs:
        raise KitPowerError(f"{name} has no arc in the description")

    hidden = []
    for pin in hidden_pins(cell):
        for edge in EDGES:
            points = read_hidden_points(build, corner, name, pin, edge)
            hidden.append({"pin": pin, "edge": edge,
                           "result": compare_hidden(points, kit, name, pin, edge)})
    return {"cell": name, "arcs": arcs, "hidden": hidden}


def arc_class(arc, edge):
    return f"{arc['related']} to {arc['output']} {edge}"


def classes(compared):
    """(class name, statistics) of one cell, arcs first."""
    found = []
    for item in compared["arcs"]:
        for edge in item["edges"]:
            found.append((arc_class(item["arc"], edge), item["result"][edge]))
    for item in compared["hidden"]:
        found.append((f"{item['pin']} {item['edge']} hidden", item["result"]))
    return found


# ----------------------------------------------------------------------
# Markdown
# ----------------------------------------------------------------------
def percent(fraction):
    return f"{100 * fraction:+.2f}"


def at(record):
    if "state" in record:
        return f"{record['state']}, {record['slew']:.7g} ns"
    return f"{record['slew']:.7g} ns, {1e3 * record['load']:.7g} fF"


def conditions_taken(compared_cells):
    """Every kit group with `when` that a comparison took, as text."""
    taken = set()
    for compared in compared_cells:
        name = cells.short_name(compared["cell"])
        for item in compared["arcs"]:
            power = item["power"]
            for when in power.output_when.values():
                if when is not None:
                    taken.add(f"{name} {power.output} related {power.related} when {when}")
            for pin in power.related_power.values():
                if pin.when is not None:
                    taken.add(f"{name} {pin.pin} when {pin.when}")
        for item in compared["hidden"]:
            for point in item["result"]["points"]:
                if point["when"] is not None:
                    taken.add(f"{name} {item['pin']} when {point['when']}")
    return sorted(taken)


def conditional_count(kit, compared_cells):
    """Number of internal_power groups with `when` on the kit pins compared."""
    count = 0
    for compared in compared_cells:
        for pin in kit.pins(compared["cell"]).values():
            count += sum(attribute(group, "when") is not None
                         for group in pin.get_groups("internal_power"))
    return count


def introduction(compared_cells, corner, vdd, liberty, build, conditional):
    taken = conditions_taken(compared_cells)
    if taken:
        groups = ("The groups with `when` taken here are: " + ", ".join(taken) +
                  ". Every other kit table came from its pin's group without `when`.")
    elif conditional:
        groups = (f"The kit cells compared here hold {conditional} groups with `when`, and "
                  "none of them holds in an event or state compared, so every kit table came "
                  "from its pin's group without `when`.")
    else:
        groups = ("No pin of the kit cells compared here has an internal_power group with "
                  "`when`, so every kit table came from its pin's one group without `when`.")
    return [
        f"# Kit internal power ({corner})", "",
        "## 1. Method", "",
        "Chelta's rise_power and fall_power of an output hold the internal energy of the "
        "whole event that moves it, the related pin's share included. The kit keeps in its "
        "output tables only what the output adds, and charges the related pin's own "
        "internal_power on each of its edges. Each kit output value is therefore converted "
        "before it is compared. Its rise_power has 1/2 C_L Vdd^2 subtracted and its "
        "fall_power has it added, and the related pin's own power for the edge that causes "
        "the event, at the same slew, is added to both "
        f"(Vdd = {vdd:g} V, C_L from the kit's load index). That edge is the active edge "
        "of a rising_edge arc (rise for both output edges). For a combinational, clear or "
        "preset arc it has the output edge's direction when the arc is positive_unate and "
        "the opposite one when it is negative_unate.", "",
        "A kit internal_power group with a `when` is taken when its condition holds in the "
        "levels before the edge. For an output event these are the levels that the event "
        "fixes: the output at its old level, the data at the new level on a clocked arc, "
        "the enable high on a combinational arc and the side pins at their inactive levels. "
        "For a hidden event they are the levels of Chelta's still state. Without such a "
        "group, the pin's one group without `when` is taken. A condition whose value turns "
        "on a pin that the event leaves open, two groups that hold at once, and a pin with "
        "only `when` groups of which none holds are refused. " + groups, "",
        "Hidden power is the energy of an input edge that leaves every output still. Chelta "
        "writes one value per still state, and each is compared with the kit's table of the "
        "same pin and edge at the same slew.", "",
        f"The kit values come from {liberty} and Chelta's from "
        f"{build}/run/{corner}/extracted/CELL/ (arc_RELATED_OUTPUT_sN and hidden_PIN_EDGE). "
        "Indices are matched within 1e-5, because the kit prints its output power index "
        "with one more digit than its other indices. Chelta's points at the loads or slews "
        "that the description adds to the kit grid have no kit value and are left out, and "
        "each cell names them. The signed error is (Chelta - kit) / |kit|. Several input-pin "
        "tables of the kit lie within 1 fJ of zero, where the percentage reads large, so "
        "every grid gives the difference in fJ as well.", ""]


def summary_section(compared_cells):
    lines = ["## 2. Summary", "",
             "The errors of each cell and class over its whole grid are summarised below.", ""]
    rows = []
    for compared in compared_cells:
        for name, stats in classes(compared):
            rows.append([cells.short_name(compared["cell"]), name, stats["count"],
                         percent(stats["median"]), f"{100 * stats['median_abs']:.2f}",
                         f"{100 * stats['worst_abs']:.2f}", at(stats["worst"])])
    header = ["Cell", "Class", "Points", "Median signed (%)", "Median absolute (%)",
              "Worst absolute (%)", "Worst point"]
    return lines + [table(header, rows, right=(2, 3, 4, 5)), ""]


def spoken(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def arc_grid(number, item):
    arc, edges, power = item["arc"], item["edges"], item["power"]
    lines = [f"### {number} {arc['related']} to {arc['output']}", ""]
    sources = ", ".join(f"{edge} with {arc['related']} {power.related_power[edge].edge}_power"
                        for edge in edges)
    lines += [f"The arc is {arc['timing_type']} and {arc.get('timing_sense', '')}, and its "
              f"events are converted as follows: {sources}."]
    if item["apart"]:
        loads = sorted({point["load"] for point in item["apart"]
                        if matching(power.load, point["load"]) is None})
        slews = sorted({point["slew"] for point in item["apart"]
                        if matching(power.slew, point["slew"]) is None})
        places = []
        if loads:
            places.append(f"loads {spoken(f'{1e3 * load:.4g}' for load in loads)} fF")
        if slews:
            places.append(f"slews {spoken(f'{slew:.4g}' for slew in slews)} ns")
        lines[-1] += (f" Chelta's {len(item['apart'])} points at the added "
                      f"{' and '.join(places)} have no kit value and are left out.")
    lines += ["", "Every kit grid point is listed below, with energies in fJ and the difference "
              "taken as Chelta less kit.", ""]

    records = [item["result"][edge]["points"] for edge in edges]
    rows = []
    for group in zip(*records):
        rows.append([f"{group[0]['slew']:.7g}", f"{1e3 * group[0]['load']:.7g}"]
                    + [text for point in group
                       for text in (f"{point['chelta']:.3f}", f"{point['kit']:.3f}",
                                    f"{point['difference']:+.3f}", percent(point["error"]))])
    header = ["Slew (ns)", "Load (fF)"]
    for edge in edges:
        title = edge.capitalize()
        header += [f"{title} Chelta", f"{title} kit", f"{title} difference",
                   f"{title} error (%)"]
    return lines + [table(header, rows, right=tuple(range(len(header)))), ""]


def hidden_grid(number, hidden):
    slews = sorted({point["slew"] for item in hidden for point in item["result"]["points"]})
    lines = [f"### {number} Hidden power", "",
             "For each pin and edge, the kit row gives the kit's energy and each state row "
             "Chelta's, in fJ, with the difference in fJ and the signed error in % in "
             "parentheses.", ""]
    rows = []
    for item in hidden:
        points = item["result"]["points"]
        kit = {point["slew"]: point["kit"] for point in points}
        rows.append([item["pin"], item["edge"], "kit"]
                    + [f"{kit[slew]:.3f}" if slew in kit else "" for slew in slews])
        states = list(dict.fromkeys(point["state"] for point in points))
        for state in states:
            found = {point["slew"]: point for point in points if point["state"] == state}
            rows.append(["", "", state]
                        + [f"{found[slew]['chelta']:.3f} ({found[slew]['difference']:+.3f}, "
                           f"{percent(found[slew]['error'])})" if slew in found else ""
                           for slew in slews])
    header = ["Pin", "Edge", "State"] + [f"{slew:.7g} ns" for slew in slews]
    return lines + [table(header, rows, right=tuple(range(3, len(header)))), ""]


def cell_section(number, compared):
    lines = [f"## {number}. {cells.short_name(compared['cell'])}", ""]
    for part, item in enumerate(compared["arcs"], 1):
        lines += arc_grid(f"{number}.{part}", item)
    lines += hidden_grid(f"{number}.{len(compared['arcs']) + 1}", compared["hidden"])
    return lines


def report(compared_cells, corner, vdd, liberty, build, command, conditional):
    lines = [f"<!-- Generated by `{command}`. Do not edit; run the command again instead. -->"]
    lines += introduction(compared_cells, corner, vdd, liberty, build, conditional)
    lines += summary_section(compared_cells)
    for number, compared in enumerate(compared_cells, 3):
        lines += cell_section(number, compared)
    return "\n".join(lines).rstrip() + "\n"


def json_summary(compared_cells, corner, command):
    found = {}
    for compared in compared_cells:
        found[compared["cell"]] = {
            "classes": [{"class": name, "where": at(stats["worst"]),
                         **{key: stats[key] for key in
                            ("count", "median", "median_abs", "worst_abs", "worst")}}
                        for name, stats in classes(compared)],
            "left_out": {arc_class(item["arc"], "").strip(): item["apart"]
                         for item in compared["arcs"] if item["apart"]}}
    return {"command": command, "corner": corner, "cells": found}


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def requested_cells(args):
    names = list(args.cell or []) + list(args.cells or [])
    if not names:
        raise KitPowerError("no cell given (--cell or --cells)")
    return names


def command_line(args):
    words = ["python -m chelta.kitpower", "--corner", args.corner]
    for name in args.cell or []:
        words += ["--cell", name]
    if args.cells:
        words += ["--cells", *args.cells]
    words += ["--build", str(args.build), "--out", str(args.out)]
    if args.liberty:
        words += ["--liberty", str(args.liberty)]
    if args.description:
        words += ["--description", str(args.description)]
    return " ".join(words)


def run(args):
    description = cells.load(args.description) if args.description else cells.load()
    if "kit" not in description:
        raise KitPowerError("cell description names no kit")
    pdk = Kit(description["kit"])
    names = [pdk.full_name(name) for name in requested_cells(args)]
    if len(set(names)) != len(names):
        raise KitPowerError("a cell is given more than once")
    described = [cells.find(description, name) for name in names]
    vdd = pdk.corner(args.corner).vdd
    liberty = Path(args.liberty) if args.liberty else pdk.liberty(args.corner)

    kit = KitLibrary(liberty, names)
    compared = [compare_cell(kit, cell, args.build, args.corner, vdd) for cell in described]
    command = command_line(args)
    return (report(compared, args.corner, vdd, liberty, args.build, command,
                   conditional_count(kit, compared)),
            json_summary(compared, args.corner, command))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m chelta.kitpower",
        description="Compare Chelta's internal energy with the kit's converted tables.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", action="append", help="cell to compare (repeatable)")
    parser.add_argument("--cells", nargs="+", help="cells to compare")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder")
    parser.add_argument("--out", type=Path, required=True, help="Markdown file to write")
    parser.add_argument("--liberty", type=Path, help="kit Liberty (default: the corner's)")
    parser.add_argument("--description", type=Path,
                        help="cell description (default: the project's)")
    args = parser.parse_args(argv)

    try:
        text, summary_json = run(args)
    except (KitPowerError, KitError, DescriptionError) as error:
        print(f"kitpower: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"kitpower: {type(error).__name__}: {' '.join(str(error).split())}",
              file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    args.out.with_suffix(".json").write_text(json.dumps(summary_json, indent=1))
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
