# ----------------------------------------------------------------------
# cells.py: cell descriptions and index vectors
# ----------------------------------------------------------------------
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTION = ROOT / "cells" / "sky130_fd_sc_hd.toml"
GRIDS = ROOT / "cells" / "constraint_grids.toml"


class DescriptionError(Exception):
    pass


def read_toml(path, what):
    path = Path(path)
    if not path.exists():
        raise DescriptionError(f"{what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{what} {path} is garbled: {error}") from None


def load(path=DESCRIPTION, grids=None):
    """The cell description, with the constraint grids that the midpoint rule added.

    The grid record is read with the project's own description, or when
    named.
    """
    description = read_toml(path, "cell description")
    if grids is None and Path(path) == DESCRIPTION:
        grids = GRIDS
    if grids is not None:
        merge_grids(description, read_toml(grids, "constraint grid record"), grids)
    return description


def refined_cells(path=GRIDS):
    """The cells whose constraint grids have been through the midpoint rule."""
    refined = read_toml(path, "constraint grid record").get("cells")
    if not isinstance(refined, list):
        raise DescriptionError(f"{path} names no list of refined cells")
    return refined


def constraint_item(cell, constraint, edge):
    return (f"{cell['name']}/{constraint['pin']}-{constraint['related']}/"
            f"{constraint['timing_type']}/{edge}")


def merge_grids(description, record, path):
    """Each recorded table's added slews, as the grid entry of its constraint edge.

    cells names the cells whose refinement the record holds, and every
    recorded table must belong to one of them.
    """
    record = dict(record)
    refined = record.pop("cells", None)
    names = {cell["name"] for cell in description.get("cell", [])}
    if not isinstance(refined, list) or not all(name in names for name in refined):
        raise DescriptionError(f"{path}: cells must list described cells, not {refined!r}")
    stray = [item for item in record if item.split("/")[0] not in refined]
    if stray:
        raise DescriptionError(f"{path}: {', '.join(sorted(stray))} belong to no refined cell")
    for cell in description.get("cell", []):
        for constraint in cell.get("constraint", []):
            for edge in ("rise", "fall"):
                entry = record.pop(constraint_item(cell, constraint, edge), None)
                if entry is None or edge not in constraint:
                    continue
                if set(entry) != {"related", "constrained"} or not all(
                        isinstance(v, float) and v > 0 for v in entry["related"] +
                        entry["constrained"]):
                    raise DescriptionError(f"{path}: {constraint_item(cell, constraint, edge)} "
                                           "needs positive related and constrained slews")
                constraint[edge] = dict(constraint[edge], grid=entry)
    if record:
        raise DescriptionError(f"{path} names tables the description does not hold: "
                               f"{', '.join(sorted(record))}")


def short_name(name):
    return name.split("__", 1)[-1]


# The drive resistance places the next stimulus after an event. One far too
# large (a kohm read as ohm) would stretch every transient a thousandfold.
DRIVE_OHM_RANGE = (200.0, 50e3)


def check_drive(entry):
    drive = entry.get("drive_ohm")
    low, high = DRIVE_OHM_RANGE
    if not isinstance(drive, (int, float)) or not low <= drive <= high:
        name = entry.get("name") or entry.get("cell")
        raise DescriptionError(f"{name}: drive_ohm {drive!r} lies outside {low:g} to {high:g} ohm")
    return entry


def find(description, cell):
    for entry in description.get("cell", []):
        if entry["name"] == cell or short_name(entry["name"]) == cell:
            return check_drive(entry)
    raise DescriptionError(f"no cell {cell} in the description")


def on_axis(value, values):
    """Whether a value is one of an axis's, to rounding of the unit scale."""
    return any(abs(value - other) <= 1e-9 * max(abs(value), abs(other)) for other in values)


def axis(kit_index, added, what):
    """Kit index in seconds or farads plus the added points, sorted.

    A point equal to one already there but for rounding is taken once.
    """
    values = list(kit_index)
    for point in added:
        if "value" not in point or not point.get("reason"):
            raise DescriptionError(f"added {what} point {point} needs a value and a reason")
        values.append(point["value"])
    kept = []
    for value in sorted(values):
        if not on_axis(value, kept):
            kept.append(value)
    return kept


def arc_axes(cache, cell, arc):
    """Slew (s) and load (F) axes of an arc: kit index plus added points."""
    from .kit import kit_index

    header = cache["header"]
    time_scale = unit_scale(header["time_unit"])
    cap_number, cap_unit = header["capacitive_load_unit"]
    cap_scale = cap_number * unit_scale("1" + cap_unit)
    slews, loads = kit_index(cache, cell["name"], arc["kit_table"])
    slews = [s * time_scale for s in slews]
    loads = [c * cap_scale for c in loads]
    return (axis(slews, arc.get("added_slews", []), "slew"),
            axis(loads, arc.get("added_loads", []), "load"))


PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_scale(text):
    """Scale of a Liberty unit such as 1ns, 1pf or 1nW, in SI."""
    text = str(text).strip().strip('"')
    number = ""
    while text and (text[0].isdigit() or text[0] == "."):
        number, text = number + text[0], text[1:]
    unit = text.lower()
    for base in ("s", "f", "w", "v", "a", "ohm"):
        if unit.endswith(base) and unit[: -len(base)] in PREFIXES:
            return float(number or 1) * PREFIXES[unit[: -len(base)]]
    raise DescriptionError(f"unknown unit {text!r}")


def constraint_axes(cache, cell, constraint, edge=None, added=True):
    """Related and constrained slew axes of a constraint edge (s).

    The kit's index, plus the points added with a reason and, for an edge,
    the points that the midpoint rule added. A pulse width has no
    constrained axis, given as None.
    """
    from .kit import kit_index

    scale = unit_scale(cache["header"]["time_unit"])
    related, constrained = kit_index(cache, cell["name"], constraint["kit_table"])
    grid = constraint[edge].get("grid", {}) if (added and edge) else {}
    related = axis([v * scale for v in related] + grid.get("related", []),
                   constraint.get("added_related", []) if added else [], "related slew")
    if constrained is None:
        if constraint.get("added_constrained") or grid.get("constrained"):
            raise DescriptionError(f"{cell['name']} {constraint['pin']} "
                                   f"{constraint['timing_type']} has no constrained axis")
        return related, None
    constrained = axis([v * scale for v in constrained] + grid.get("constrained", []),
                       constraint.get("added_constrained", []) if added else [],
                       "constrained slew")
    return related, constrained
