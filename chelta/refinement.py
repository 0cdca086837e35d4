# ----------------------------------------------------------------------
# refinement.py: midpoint rule of the constraint grids
# ----------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

MAX_REFINEMENTS = 3       # halvings of each interval of the kit's index


class GridError(Exception):
    pass


@dataclass
class Verdict:
    slew: float
    load: float
    edge: str
    table: float       # from the written or interpolated table
    direct: float      # from the direct run
    error: float       # table less direct
    allowed: float
    passed: bool

    @property
    def share(self):
        return abs(self.error) / self.allowed


def judge(related, constrained, edge, table, direct, limits):
    """A table value against a direct run: 5 % of the run or 2 ps, the larger."""
    for value in (related, constrained, table, direct):
        if not np.isfinite(value):
            raise GridError(f"non-finite figure at {related:.4g} s, {constrained:.4g} s, {edge}")
    allowed = max(limits["percent"] / 100 * abs(direct), limits["second"])
    error = float(table) - float(direct)
    return Verdict(float(related), float(constrained), edge, float(table), float(direct),
                   error, allowed, bool(abs(error) <= allowed))


def midpoints(index):
    return [0.5 * (a + b) for a, b in zip(index, index[1:])]


# ----------------------------------------------------------------------
# Halvings
# ----------------------------------------------------------------------
# A written index holds seven digits, so a midpoint read back from a
# library differs from the sum of its rounded neighbours by up to 1e-7
SAME_SHARE = 1e-6


def same(a, b):
    return abs(a - b) <= SAME_SHARE * max(abs(a), abs(b))


def _halvings(low, high, inner, depth):
    """Intervals of low to high split only at midpoints, each with its halvings."""
    if not inner:
        return [(low, high, depth)]
    middle = 0.5 * (low + high)
    if not any(same(middle, p) for p in inner):
        raise GridError(f"{low:.6g} to {high:.6g} s is not split at its midpoint")
    return (_halvings(low, middle, [p for p in inner if p < middle and not same(p, middle)],
                      depth + 1) +
            _halvings(middle, high, [p for p in inner if p > middle and not same(p, middle)],
                      depth + 1))


def _split(kit_axis, axis):
    """(intervals with their halvings, corner slews) of axis against the kit's index."""
    axis, kit_axis = sorted(axis), sorted(kit_axis)
    for value in kit_axis:
        if not any(same(value, a) for a in axis):
            raise GridError(f"axis {axis} lacks the kit slew {value:.4g} s")
    for value in axis:
        if not kit_axis[0] <= value <= kit_axis[-1] and not any(same(value, k) for k in kit_axis):
            raise GridError(f"slew {value:.4g} s lies outside the kit index {kit_axis}")
    found, corners = [], []
    for start, end in zip(kit_axis, kit_axis[1:]):
        inner = [a for a in axis if start < a < end and not same(a, start) and not same(a, end)]
        try:
            found += _halvings(start, end, inner, 0)
            continue
        except GridError:
            pass
        for corner in inner:
            try:
                found += (_halvings(start, corner, [p for p in inner if p < corner], 0) +
                          _halvings(corner, end, [p for p in inner if p > corner], 0))
                corners.append(corner)
                break
            except GridError:
                continue
        else:
            raise GridError(f"the slews {inner} between {start:.4g} and {end:.4g} s are "
                            "neither midpoints nor one corner with midpoints")
    return found, corners


def interval_depths(kit_axis, axis):
    """(low, high, halvings) of every interval of axis.

    A halving counts only where an interval was split at its midpoint. A kit
    interval may also hold one slew joined elsewhere (a pulse's ramp corner),
    which splits it without a halving, so the two parts start again from
    zero.
    """
    return _split(kit_axis, axis)[0]


def corner_slews(kit_axis, axis):
    """Slews of axis that split a kit interval elsewhere than at a midpoint."""
    return _split(kit_axis, axis)[1]


def interval_depth(kit_axis, axis, low, high):
    """Halvings of the interval low to high of axis."""
    if not high > low:
        raise GridError(f"interval {low:.4g} to {high:.4g} s is empty")
    for start, end, depth in interval_depths(kit_axis, axis):
        if same(start, low) and same(end, high):
            return depth
    raise GridError(f"{low:.4g} to {high:.4g} s is not an interval of {axis}")


def open_intervals(axis, kit_axis):
    return [(low, high) for low, high, depth in interval_depths(kit_axis, axis)
            if depth < MAX_REFINEMENTS]


def closed_intervals(axis, kit_axis):
    return [(low, high) for low, high, depth in interval_depths(kit_axis, axis)
            if depth >= MAX_REFINEMENTS]


# ----------------------------------------------------------------------
# Midpoints
# ----------------------------------------------------------------------
def midpoint_pairs(related, constrained, kit_related, kit_constrained):
    """Midpoints that the rule probes: each interval not yet halved three times, on every line.

    A pulse width's midpoint takes the same slew on both axes.
    """
    def open_middles(axis, kit_axis):
        return [0.5 * (a + b) for a, b in open_intervals(axis, kit_axis)]

    if constrained is None:
        return [(r, r) for r in open_middles(related, kit_related)]
    pairs = [(r, c) for r in related for c in open_middles(constrained, kit_constrained)]
    return pairs + [(r, c) for r in open_middles(related, kit_related) for c in constrained]


def linear_values(points, middles, pulse=False):
    """Linear value of each midpoint from its two grid neighbours, with its axis.

    points hold the grid and middles the (related, constrained) slews of
    midpoints of intervals of either axis, each on a grid line of the other.
    """
    def key(related, constrained):
        return (round(related, 18), None if pulse else round(constrained, 18))

    grid = {key(p["related_slew"], p["constrained_slew"]): p["value"] for p in points}
    related = sorted({k[0] for k in grid})
    constrained = None if pulse else sorted({k[1] for k in grid})
    found = []
    for middle in middles:
        r, c = key(*middle)
        if r in related:
            if pulse:
                raise GridError(f"pulse midpoint {r:.4g} s lies on the grid")
            axis, along, fixed = constrained, c, r
            corner = lambda value: grid.get((fixed, value))
        else:
            axis, along, fixed = related, r, c
            corner = lambda value: grid.get((value, fixed))
        below = max((v for v in axis if v < along), default=None)
        above = min((v for v in axis if v > along), default=None)
        if below is None or above is None or corner(below) is None or corner(above) is None:
            raise GridError(f"midpoint at {r:.4g} s, {c} has no grid values around it")
        share = (along - below) / (above - below)
        linear = corner(below) + share * (corner(above) - corner(below))
        found.append((float(linear), "related" if r not in related else "constrained"))
    return found


WINDOW_STEPS = 200        # bisections of each end of a window


def window(linear, limits):
    """Least and greatest value whose miss of linear is within half its own bound.

    The bound is 5 % of the value or 2 ps, the larger, so each end is the
    root of a function whose slope never changes sign, found by bisection.
    """
    if not np.isfinite(linear):
        raise GridError(f"linear value {linear!r} is not finite")
    share, least = limits["percent"] / 200, limits["second"] / 2
    if not 0 <= share < 1 or not least > 0:
        raise GridError(f"limits {limits} give no window")

    def half(value):
        return max(share * abs(value), least)

    def end(sign):
        inside, outside = linear, linear + sign * (least + abs(linear))
        while abs(outside - linear) <= half(outside):
            outside = linear + 2 * (outside - linear)
        for _ in range(WINDOW_STEPS):
            middle = 0.5 * (inside + outside)
            if abs(middle - linear) <= half(middle):
                inside = middle
            else:
                outside = middle
        return inside

    return end(-1), end(1)
