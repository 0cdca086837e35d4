# ----------------------------------------------------------------------
# libchange.py: table changes between two Liberty files of a cell
# ----------------------------------------------------------------------
import math
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .cells import PREFIXES

ROOT = Path(__file__).resolve().parent.parent

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES  = ("rise_power", "fall_power")

# Index variables by the unit they are read in
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE  = "total_output_net_capacitance"
TIME_VARIABLES = SLEW_VARIABLES + ("related_pin_transition", "constrained_pin_transition")

# A delay or slew table is listed when a point moves by more than this share of its old value
TIMING_LIMIT = 0.001

# Index values of the two files are the same grid within this relative tolerance
INDEX_TOLERANCE = 1e-9


class LibChangeError(Exception):
    pass


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Place:
    """Where a table sits in its cell. timing_type is None for a power table."""
    pin: str
    related: str
    when: str
    timing_type: str
    table: str

    @property
    def edge(self):
        return self.table.split("_")[0] if self.table in POWER_TABLES else None


@dataclass
class Table:
    variables: tuple     # index variable of each axis
    indices: tuple       # index of each axis, in s or F
    values: np.ndarray   # in s or J

    def axis(self, variable_names):
        found = [k for k, name in enumerate(self.variables) if name in variable_names]
        return found[0] if found else None

    def same_grid(self, other):
        if self.variables != other.variables or self.values.shape != other.values.shape:
            return False
        return all(len(mine) == len(theirs) and
                   all(math.isclose(a, b, rel_tol=INDEX_TOLERANCE, abs_tol=0.0)
                       for a, b in zip(mine, theirs))
                   for mine, theirs in zip(self.indices, other.indices))

    def point(self, position):
        """Slew (s) and load (F) of a position in the values, None where there is no such axis."""
        slew, load = self.axis(SLEW_VARIABLES), self.axis((LOAD_VARIABLE,))
        return (None if slew is None else self.indices[slew][position[slew]],
                None if load is None else self.indices[load][position[load]])


@dataclass
class Library:
    cell: str
    units: dict
    tables: dict         # Place to Table


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------
def unquote(text):
    return str(text).strip().strip('"')


def unit(text, base, where):
    """SI value of a Liberty unit such as 1ns, 1V or 1pf, refused unless its base is base."""
    text = unquote(text)
    digits = text.rstrip("abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ")
    name = text[len(digits):].lower()
    try:
        number = float(digits) if digits else 1.0
    except ValueError:
        raise LibChangeError(f"{where}: unit '{text}' cannot be read") from None
    prefix = name[:-len(base)]
    if not name.endswith(base) or prefix not in PREFIXES or not number > 0:
        raise LibChangeError(f"{where}: unit '{text}' cannot be read")
    return number * PREFIXES[prefix]


def library_units(top, where):
    """One Liberty unit of time, capacitance and energy, in s, F and J.

    Internal power tables hold energy in voltage_unit squared times
    capacitive_load_unit, as chelta write sets them (1 pJ for 1V and 1pf).
    """
    found = {}
    for name in ("time_unit", "voltage_unit", "capacitive_load_unit"):
        values = top.get_attributes(name)
        if len(values) != 1:
            raise LibChangeError(f"{where} states {name} {len(values)} times, not once")
        found[name] = values[0]

    time = unit(found["time_unit"], "s", f"{where} time_unit")
    volt = unit(found["voltage_unit"], "v", f"{where} voltage_unit")
    load = found["capacitive_load_unit"]
    if not isinstance(load, list) or len(load) != 2:
        raise LibChangeError(f"{where}: capacitive_load_unit is not a number and a unit")
    capacitance = unit(f"{load[0]}{unquote(load[1])}", "f", f"{where} capacitive_load_unit")
    return {"time": time, "capacitance": capacitance, "energy": volt * volt * capacitance}


def numbers(item, where):
    if isinstance(item, bool):
        raise LibChangeError(f"{where}: '{item}' is not a number")
    if isinstance(item, (int, float)):
        parts = [item]
    else:
        parts = unquote(item).replace("\\\n", "").split(",")
    result = []
    for part in parts:
        try:
            figure = float(str(part).strip())
        except ValueError:
            raise LibChangeError(f"{where}: '{str(part).strip()}' is not a number") from None
        if not math.isfinite(figure):
            raise LibChangeError(f"{where}: '{str(part).strip()}' is not finite")
        result.append(figure)
    return result


def array(group, name, where):
    """Rows of numbers of an array attribute, one row a quoted string."""
    values = group.get_attributes(name)
    if len(values) != 1:
        raise LibChangeError(f"{where} has {len(values)} {name}, not one")
    items = values[0] if isinstance(values[0], list) else [values[0]]
    if items and all(isinstance(item, (int, float)) for item in items):
        return [numbers(item, where)[0] for item in items], None
    return None, [numbers(item, f"{where} {name} row {row + 1}") for row, item in enumerate(items)]


def index(group, template, key, where):
    source = group if group.get_attributes(key) else template
    if source is None or not source.get_attributes(key):
        raise LibChangeError(f"{where} has no {key}")
    flat, rows = array(source, key, where)
    return flat if flat is not None else [figure for row in rows for figure in row]


def templates(top):
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in top.get_groups(kind):
            found[unquote(group.args[0])] = group
    return found


def read_table(group, known, units, scale, where):
    if len(group.args) != 1:
        raise LibChangeError(f"{where} names no template")
    name = unquote(group.args[0])
    flat, rows = array(group, "values", where)
    if flat is not None:
        rows = [flat]
    if name == "scalar":
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibChangeError(f"{where}: a scalar table holds one value")
        return Table((), (), np.array(rows[0][0]) * scale)
    if name not in known:
        raise LibChangeError(f"{where}: template {name} is not in the library")

    template = known[name]
    variables, indices = [], []
    for axis in (1, 2, 3):
        variable = template.get_attributes(f"variable_{axis}")
        if not variable:
            break
        variable = unquote(variable[0])
        if variable == LOAD_VARIABLE:
            axis_scale = units["capacitance"]
        elif variable in TIME_VARIABLES:
            axis_scale = units["time"]
        else:
            raise LibChangeError(f"{where}: index variable {variable} cannot be read")
        variables.append(variable)
        indices.append(tuple(figure * axis_scale
                             for figure in index(group, template, f"index_{axis}", where)))
    if not variables or len(variables) > 2:
        raise LibChangeError(f"{where}: template {name} has {len(variables)} variables")

    # One row for a single axis, a row per index_1 value for two
    shape = (1, len(indices[0])) if len(indices) == 1 else tuple(len(i) for i in indices)
    if len(rows) != shape[0]:
        raise LibChangeError(f"{where} has {len(rows)} rows of values, not {shape[0]}")
    for row, figures in enumerate(rows):
        if len(figures) != shape[1]:
            raise LibChangeError(f"{where} row {row + 1} holds {len(figures)} values, "
                                 f"not {shape[1]}")
    values = np.array(rows, dtype=float) * scale
    return Table(tuple(variables), tuple(indices),
                 values.reshape(-1) if len(indices) == 1 else values)


def attribute(group, name, where, default=""):
    values = group.get_attributes(name)
    if len(values) > 1:
        raise LibChangeError(f"{where} states {name} {len(values)} times")
    return unquote(values[0]) if values else default


def read_library(text, cell, where):
    """Every delay, slew and internal power table of one cell of a Liberty text."""
    from liberty.parser import parse_liberty

    try:
        top = parse_liberty(text)
    except Exception as error:
        raise LibChangeError(f"{where} could not be parsed: "
                             f"{' '.join(str(error).split()) or type(error).__name__}") from None
    units = library_units(top, where)
    known = templates(top)
    found = [group for group in top.get_groups("cell") if unquote(group.args[0]) == cell]
    if len(found) != 1:
        raise LibChangeError(f"{where} holds {len(found)} cells {cell}, not one")

    tables = {}

    def add(place, group, scale):
        label = " ".join(part for part in (where, cell, "pin", place.pin, "related",
                                            place.related or "none", place.timing_type,
                                            place.when, place.table) if part)
        if place in tables:
            raise LibChangeError(f"{label} is there twice")
        tables[place] = read_table(group, known, units, scale, label)

    for pin in found[0].get_groups("pin"):
        name = unquote(pin.args[0])
        where_pin = f"{where} {cell} pin {name}"

        # Delay and slew
        for timing in pin.get_groups("timing"):
            related = attribute(timing, "related_pin", where_pin)
            if not related:
                raise LibChangeError(f"{where_pin} has a timing group without related_pin")
            kind = attribute(timing, "timing_type", where_pin, "combinational")
            when = attribute(timing, "when", where_pin)
            for table in TIMING_TABLES:
                for group in timing.get_groups(table):
                    add(Place(name, related, when, kind, table), group, units["time"])

        # Energy, with and without a related pin
        for power in pin.get_groups("internal_power"):
            related = attribute(power, "related_pin", where_pin)
            when = attribute(power, "when", where_pin)
            for table in POWER_TABLES:
                for group in power.get_groups(table):
                    add(Place(name, related, when, None, table), group, units["energy"])
    return Library(cell, units, tables)


# ----------------------------------------------------------------------
# Base revision
# ----------------------------------------------------------------------
def git(arguments, root, what):
    if shutil.which("git") is None:
        raise LibChangeError(f"{what} cannot be read, because git is not on PATH")
    try:
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True,
                                timeout=60)
    except (OSError, subprocess.TimeoutExpired, UnicodeDecodeError) as error:
        raise LibChangeError(f"{what} cannot be read: {error}") from None
    if result.returncode != 0:
        message = " ".join(result.stderr.split()) or f"exit status {result.returncode}"
        raise LibChangeError(f"{what} cannot be read: `git {' '.join(arguments)}` failed: "
                             f"{message}")
    return result.stdout


def resolve(revision, root=ROOT):
    """Full and short hash of the commit that a revision names."""
    if not revision or revision.startswith("-"):
        raise LibChangeError(f"base revision '{revision}' is not a revision")
    hashes = [git(["rev-parse", *options, "--verify", f"{revision}^{{commit}}"], root,
                  f"base revision {revision}").strip() for options in ([], ["--short"])]
    return tuple(hashes)


def base_files(revision, corner, root=ROOT):
    """Cell name to path of every lib/CORNER/*.lib committed at the revision."""
    folder = f"lib/{corner}/"
    listing = git(["ls-tree", revision, "--", folder], root, f"{folder} at {revision}")
    files = {}
    for line in listing.splitlines():
        meta, _, path = line.partition("\t")
        if meta.split()[1:2] == ["blob"] and path.endswith(".lib"):
            files[Path(path).stem] = path
    if not files:
        raise LibChangeError(f"{folder} holds no .lib file at {revision}")
    return files


def base_text(revision, path, root=ROOT):
    return git(["show", f"{revision}:{path}"], root, f"{path} at {revision}")


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
GRID_CHANGED = "grid changed"
NOT_IN_BASE  = "not in the base"
NOT_IN_BUILD = "not in the build"


@dataclass
class Change:
    """One table's change. The figures are None unless status is 'compared'."""
    cell: str
    place: Place
    status: str
    slew: float = None    # s
    load: float = None    # F
    old: float = None     # J or s
    new: float = None

    @property
    def difference(self):
        return self.new - self.old

    @property
    def percent(self):
        """Difference in % of the old value, None where the old value is 0."""
        return 100 * self.difference / abs(self.old) if self.old else None


def paired(old, new, wanted):
    """(place, old table, new table) of every wanted table, either table None where absent."""
    places = [place for place, table in new.tables.items() if wanted(place, table)]
    places += [place for place, table in old.tables.items()
               if wanted(place, table) and place not in places]
    return [(place, old.tables.get(place), new.tables.get(place)) for place in places]


def unpaired(cell, place, before, after):
    if before is None:
        return Change(cell, place, NOT_IN_BASE)
    if after is None:
        return Change(cell, place, NOT_IN_BUILD)
    if not before.same_grid(after):
        return Change(cell, place, GRID_CHANGED)
    return None


def has_load(place, table):
    return place.table in POWER_TABLES and table.axis((LOAD_VARIABLE,)) is not None


def check_axes(cell, place, table):
    """Refuse a compared table whose axes are not one slew and one load at most."""
    slews = [name for name in table.variables if name in SLEW_VARIABLES]
    loads = [name for name in table.variables if name == LOAD_VARIABLE]
    if len(slews) > 1 or len(loads) > 1 or len(slews) + len(loads) != len(table.variables):
        raise LibChangeError(f"{cell} pin {place.pin} {place.table} has the index variables "
                             f"{', '.join(table.variables)}, not a slew and a load")


def energy_changes(old, new):
    """Change of every power table with a load axis at its largest load.

    The slew taken is the one where the change is greatest in size, the
    first of them on a tie.
    """
    changes = []
    for place, before, after in paired(old, new, has_load):
        change = unpaired(new.cell, place, before, after)
        if change is None:
            check_axes(new.cell, place, after)
            load_axis = after.axis((LOAD_VARIABLE,))
            largest = int(np.argmax(after.indices[load_axis]))
            column = np.take(after.values, largest, axis=load_axis)
            base = np.take(before.values, largest, axis=load_axis)
            row = int(np.argmax(np.abs(np.atleast_1d(column - base))))
            position = (row, largest) if load_axis == 1 else (largest, row)
            slew, load = after.point(position[:after.values.ndim])
            change = Change(new.cell, place, "compared", slew, load,
                            float(np.atleast_1d(base)[row]), float(np.atleast_1d(column)[row]))
        changes.append(change)
    return changes


def relative_moves(before, after):
    """|new - old| / |old| of every point, infinite where a zero moved."""
    moved = np.abs(after - before)
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where(before != 0, moved / np.abs(before), np.where(moved > 0, np.inf, 0.0))
    return share


def timing_changes(old, new, limit=TIMING_LIMIT):
    """Delay and slew tables with a point that moved by more than limit, and the count compared.

    Each table moved is given at its point of greatest relative move, the
    first of them on a tie. A table with a changed grid or on one side only
    is always given.
    """
    changes, compared = [], 0
    for place, before, after in paired(old, new, lambda place, _: place.table in TIMING_TABLES):
        change = unpaired(new.cell, place, before, after)
        if change is None:
            check_axes(new.cell, place, after)
            compared += 1
            share = relative_moves(np.atleast_1d(before.values), np.atleast_1d(after.values))
            position = np.unravel_index(int(np.argmax(share)), share.shape)
            if not share[position] > limit:
                continue
            slew, load = after.point(position) if after.variables else (None, None)
            change = Change(new.cell, place, "compared", slew, load,
                            float(np.atleast_1d(before.values)[position]),
                            float(np.atleast_1d(after.values)[position]))
        changes.append(change)
    return changes, compared


@dataclass
class Comparison:
    revision: str        # as given
    commit: str          # short hash of the base
    compared: list       # cell names
    base_only: list
    build_only: list
    energy: list         # Change of every energy table
    timing: list         # Change of every delay or slew table listed
    timing_compared: int


def compare_build(revision, written, corner, root=ROOT):
    """Compare the build's per-cell files (cell name to path) with lib/CORNER at a revision."""
    full, commit = resolve(revision, root)
    committed = base_files(full, corner, root)
    compared = [name for name in written if name in committed]
    energy, timing, count = [], [], 0
    for name in compared:
        path = Path(written[name])
        if not path.exists():
            raise LibChangeError(f"build Liberty {path} is missing")
        old = read_library(base_text(full, committed[name], root), name,
                           f"{committed[name]} at {revision}")
        new = read_library(path.read_text(), name, str(path))
        energy += energy_changes(old, new)
        moved, tables = timing_changes(old, new)
        timing += moved
        count += tables
    return Comparison(revision, commit, compared,
                      sorted(name for name in committed if name not in written),
                      [name for name in written if name not in committed],
                      energy, timing, count)
