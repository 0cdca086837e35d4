# ----------------------------------------------------------------------
# search.py: reference delay, bracket and bisection of a constraint
# ----------------------------------------------------------------------
from dataclasses import dataclass, field


class SearchError(Exception):
    pass


REFERENCE_DOUBLINGS = 4       # doublings of the reference skew
REFERENCE_SETTLED   = 0.01    # delay change at twice the skew
BRACKET_DOUBLINGS   = 4       # widenings of a bracket end
FIRST_BRACKET       = 4e-9    # s, around the first point of a table
NEIGHBOUR_BRACKET   = 50e-12  # s, each side of a neighbour's result
RESOLUTION          = 0.1e-12 # s, bisection stops at this bracket
PUSH_OUT            = 0.10    # delay may exceed the reference by this share


@dataclass
class Outcome:
    passed: bool
    delay: float = None       # s, output delay where the output switched


@dataclass
class Trace:
    steps: list = field(default_factory=list)

    def record(self, skew, outcome):
        self.steps.append((float(skew), bool(outcome.passed), outcome.delay))


def reference_delay(run, first_skew):
    """Delay with the data edge far away: doubled until it moves under 1 %.

    run(skew) gives the output's delay at that skew, or None where the
    output did not switch, which counts as not settled.
    """
    if not first_skew > 0:
        raise SearchError(f"reference skew {first_skew!r} is not positive")
    skew = first_skew
    delay = run(skew)
    for _ in range(REFERENCE_DOUBLINGS):
        farther = run(2 * skew)
        if delay is not None and farther is not None and \
                abs(farther - delay) <= REFERENCE_SETTLED * abs(farther):
            return farther, 2 * skew
        skew, delay = 2 * skew, farther
    shown = "no switch" if delay is None else f"{delay:.4g} s"
    raise SearchError(f"reference delay not settled within {REFERENCE_SETTLED:.0%} after "
                      f"{REFERENCE_DOUBLINGS} doublings of the skew (last {shown} at "
                      f"{skew:.4g} s)")


def least_passing(check, low, high, floor=None, trace=None):
    """Least skew at which check passes, to RESOLUTION, as the passing end.

    Passing is taken to grow with the skew. Both ends are simulated first.
    A failing end that passes moves down, and a passing end that fails moves
    up, by the bracket's width doubled each time, at most BRACKET_DOUBLINGS
    times. floor is the least skew the stimulus can take (a pulse's ramp);
    where the floor itself passes, the floor is the answer.
    """
    if not high > low:
        raise SearchError(f"bracket {low:.4g} to {high:.4g} s is empty")

    # A widened bracket keeps its old end, which is known already
    known = {}

    def probe(skew):
        if skew in known:
            return known[skew]
        outcome = check(skew)
        if trace is not None:
            trace.record(skew, outcome)
        known[skew] = outcome.passed
        return outcome.passed

    if floor is not None:
        low = max(low, floor)
        if high <= low:
            high = low + (high - low if high > low else FIRST_BRACKET)

    width = high - low
    for doubling in range(BRACKET_DOUBLINGS + 1):
        if probe(high):
            break
        if doubling == BRACKET_DOUBLINGS:
            raise SearchError(f"no pass up to {high:.4g} s after {BRACKET_DOUBLINGS} "
                              "doublings of the bracket")
        width *= 2
        low, high = high, high + width

    width = high - low
    for doubling in range(BRACKET_DOUBLINGS + 1):
        if floor is not None and low <= floor:
            if probe(floor):
                return floor
            low = floor
            break
        if not probe(low):
            break
        if doubling == BRACKET_DOUBLINGS:
            raise SearchError(f"still a pass at {low:.4g} s after {BRACKET_DOUBLINGS} "
                              "doublings of the bracket")
        width *= 2
        high, low = low, low - width

    while high - low > RESOLUTION:
        middle = 0.5 * (low + high)
        if probe(middle):
            high = middle
        else:
            low = middle
    return high


def switched(delay, reference):
    """Pass rule of an output that must switch: not pushed out past 10 %."""
    return delay is not None and delay <= (1 + PUSH_OUT) * reference
