# ----------------------------------------------------------------------
# measure.py: crossings, slews, event windows and charges
# ----------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------
# Window rule
# ----------------------------------------------------------------------
WINDOW_LEAD       = 0.2e-9    # window opens this long before the edge starts
QUIET_FRACTION    = 5e-4      # supply current below this share of its peak
QUIET_FLOOR       = 5e-9      # A, or below this, whichever is larger
QUIET_TIME        = 0.5e-9    # for this long closes the window
OUTPUT_MOVE_SHARE = 0.10      # a held output may move this share of Vdd
QUIESCENT_SHARE   = 1e-3      # an output at the window's opening is this near its rail


def _check(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("waveform has fewer than two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasureError("waveform time is not increasing")
    out = [time]
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasureError("waveform columns differ in length")
        if not np.all(np.isfinite(wave)):
            raise MeasureError("waveform holds NaN or infinite values")
        out.append(wave)
    return out


def crossing(time, wave, level, rising, after=None, before=None):
    """First time the wave crosses level in the given sense, linearly interpolated."""
    time, wave = _check(time, wave)
    start = 0 if after is None else np.searchsorted(time, after)
    stop = len(time) if before is None else np.searchsorted(time, before, side="right")
    segment = wave[start:stop] - level
    if len(segment) < 2:
        raise MeasureError(f"no samples to find a crossing of {level:.4g} V")
    if rising:
        hits = np.nonzero((segment[:-1] < 0) & (segment[1:] >= 0))[0]
    else:
        hits = np.nonzero((segment[:-1] > 0) & (segment[1:] <= 0))[0]
    if len(hits) == 0:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} V")
    k = start + hits[0]
    v0, v1 = wave[k] - level, wave[k + 1] - level
    return time[k] + (time[k + 1] - time[k]) * (-v0) / (v1 - v0)


def transition(time, wave, vdd, rising, lower, upper, derate=1.0, after=None, before=None):
    """Slew between the lower and upper thresholds (shares of Vdd), times derate."""
    if not 0 < lower < upper < 1:
        raise MeasureError(f"slew thresholds {lower} and {upper} are not ordered in (0, 1)")
    first, second = (lower, upper) if rising else (upper, lower)
    t_first = crossing(time, wave, first * vdd, rising, after, before)
    t_second = crossing(time, wave, second * vdd, rising, t_first, before)
    return (t_second - t_first) * derate


def delay(time, input_wave, output_wave, vdd, input_rising, output_rising,
          input_share=0.5, output_share=0.5, after=None, before=None):
    t_in = crossing(time, input_wave, input_share * vdd, input_rising, after, before)
    t_out = crossing(time, output_wave, output_share * vdd, output_rising, t_in, before)
    return t_out - t_in


def integral(time, wave, start, stop):
    """Trapezoidal integral of wave from start to stop, ends interpolated."""
    time, wave = _check(time, wave)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"integral span {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside],
                             [np.interp(stop, time, wave)]))
    return float(np.trapezoid(values, points))


# ----------------------------------------------------------------------
# Event window
# ----------------------------------------------------------------------
@dataclass
class Window:
    start: float
    stop: float
    peak: float
    quiet: float = None       # A, the closing threshold: the current counts as quiet below it


def event_window(time, supply, edge_start, limit):
    """Open WINDOW_LEAD before the edge, close once the supply current stays quiet.

    limit is the time of the next stimulus, which the deck places after the
    settling time expected from the drive and the load. A window still open
    there is refused. A fixed 20 ns limit was dropped because inv_1 still
    draws 0.1 % of its peak current 22 ns after an edge into 551 fF.
    """
    time, supply = _check(time, supply)
    start = edge_start - WINDOW_LEAD
    if start < time[0]:
        raise MeasureError("event window opens before the run starts")
    end = min(limit, time[-1])
    base = np.interp(start, time, supply)
    span = (time >= start) & (time <= end)
    current = np.abs(supply[span] - base)
    stamps = time[span]
    if len(current) < 2:
        raise MeasureError("event window holds no samples")
    peak_index = int(np.argmax(current))
    peak = float(current[peak_index])
    if peak <= 0:
        raise MeasureError("supply current never moves in the event window")

    # First time after the peak from which the current stays quiet for QUIET_TIME.
    # A small event's share of its peak can lie under the tail of the edges
    # that wrote its state, so the threshold has an absolute floor.
    quiet = quiet_threshold(peak)
    loud = np.nonzero(current > quiet)[0]
    last_loud = peak_index
    for k in loud[loud >= peak_index]:
        if stamps[k] - stamps[last_loud] > QUIET_TIME:
            break
        last_loud = k
    else:
        if stamps[-1] - stamps[last_loud] < QUIET_TIME:
            raise MeasureError(
                f"supply current not settled {1e9 * (end - edge_start):.3g} ns after the edge")
    stop = stamps[last_loud] + QUIET_TIME
    if stop > end:
        raise MeasureError(
            f"supply current not settled {1e9 * (end - edge_start):.3g} ns after the edge")
    return Window(start, stop, peak, quiet)


def quiet_threshold(peak):
    """Supply current under which an event's window counts as quiet (A)."""
    if not np.isfinite(peak) or peak <= 0:
        raise MeasureError(f"peak supply current {peak!r} gives no quiet threshold")
    return max(QUIET_FRACTION * peak, QUIET_FLOOR)


# ----------------------------------------------------------------------
# Quiescence at the window's opening
# ----------------------------------------------------------------------
def judge_quiescence(levels, current, quiet, vdd, what):
    """Refuse a state that had not settled: levels map each output to its (value, rail).

    Every output must be within QUIESCENT_SHARE of Vdd of its rail and, where
    current is given, the supply current under quiet, the closing threshold
    of the window that opens then. Returns the worst output offset (V).
    """
    if not levels:
        raise MeasureError(f"{what}: no output to check")
    figures = [v for pair in levels.values() for v in pair]
    if current is not None:
        figures += [current, quiet]
    if not all(isinstance(v, (int, float)) and np.isfinite(v) for v in figures):
        raise MeasureError(f"{what}: figures {figures} are not all finite numbers")
    if current is not None and quiet <= 0:
        raise MeasureError(f"{what}: quiet threshold {quiet!r} is not a current")
    worst = 0.0
    for name, (value, rail) in levels.items():
        offset = abs(value - rail)
        if offset > QUIESCENT_SHARE * vdd:
            raise MeasureError(
                f"{what}: {name} is {1e3 * offset:.3f} mV off {rail:g} V, more than "
                f"{QUIESCENT_SHARE:.1%} of Vdd ({1e3 * QUIESCENT_SHARE * vdd:.3f} mV)")
        worst = max(worst, offset)
    if current is not None and abs(current) > quiet:
        raise MeasureError(f"{what}: the supply draws {1e9 * abs(current):.4g} nA, above the "
                           f"closing threshold of {1e9 * quiet:.4g} nA")
    return worst


def check_rails(time, outputs, at, vdd, what):
    """Refuse a state whose outputs (name: (wave, rail)) are off their rails at time at."""
    levels = {}
    for name, (wave, rail) in outputs.items():
        stamps, wave = _check(time, wave)
        if not stamps[0] <= at <= stamps[-1]:
            raise MeasureError(f"{what}: {1e9 * at:.3f} ns lies outside the run")
        levels[name] = (float(np.interp(at, stamps, wave)), rail)
    return judge_quiescence(levels, None, None, vdd, f"{what} at {1e9 * at:.3f} ns")


def check_quiescent(time, supply, outputs, at, quiet, vdd, what):
    """Refuse an event whose state had not settled when its window opened at time at.

    outputs map each output's name to its wave and the rail it sits on. The
    supply current must also be under quiet, the window's closing threshold.
    Returns the worst output offset (V) and the current (A).
    """
    time, supply = _check(time, supply)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{what}: the window opens at {1e9 * at:.3f} ns, outside the run")
    levels = {name: (float(np.interp(at, *_check(time, wave))), rail)
              for name, (wave, rail) in outputs.items()}
    current = float(np.interp(at, time, supply))
    worst = judge_quiescence(levels, current, quiet, vdd,
                             f"{what} when the window opens at {1e9 * at:.3f} ns")
    return worst, abs(current)


# ----------------------------------------------------------------------
# Event energy
# ----------------------------------------------------------------------
@dataclass
class Energy:
    supply_charge: float   # C, drawn from VPWR over the window
    load_charge: float     # C, into the load capacitor
    internal: float        # J
    stored: float          # J, half C_L Vdd^2 on a rising output
    dissipated: float      # J, the charging half on a rising output
    window: Window


def event_energy(time, supply, load, vdd, edge_start, limit, output_rising, load_cap,
                 outputs):
    """Thesis split of one event's supply energy.

    supply is the VPWR source current (ngspice sign: negative when sourcing),
    load the current into the load capacitor through its own 0 V source.
    outputs are the cell's outputs with the rails they sit on before the
    edge, which check_quiescent judges at the window's opening.
    """
    time, supply, load = _check(time, supply, load)
    window = event_window(time, supply, edge_start, limit)
    check_quiescent(time, supply, outputs, window.start, window.quiet, vdd, "quiescence")

    # No leakage is subtracted. The cells leak at most tens of pA, under 0.001 fJ
    # over a window, while the 10 to 40 nA still flowing when the window closes
    # is the event's own slow settling. Taking that current as leakage moved
    # dfxtp_1's figures by 0.04 to 0.09 fJ (and by 1.9 fJ at 162 fF while the
    # load current was counted in it).
    drawn = -integral(time, supply, window.start, window.stop)
    load_charge = integral(time, load, window.start, window.stop)
    if output_rising:
        internal = vdd * (drawn - load_charge)
        stored = 0.5 * load_cap * vdd ** 2
        dissipated = 0.5 * load_cap * vdd ** 2
    else:
        internal = vdd * drawn
        stored = dissipated = 0.0
    return Energy(drawn, load_charge, internal, stored, dissipated, window)


def check_level(time, wave, at, target, vdd, what):
    """Refuse a run whose node is not within OUTPUT_MOVE_SHARE of target at a time."""
    value = float(np.interp(at, *_check(time, wave)))
    if abs(value - target) > OUTPUT_MOVE_SHARE * vdd:
        raise MeasureError(f"{what} is {value:.3f} V at {at * 1e9:.3f} ns, not {target:.3f} V")
    return value


def check_still(time, wave, start, stop, vdd, what):
    """Refuse a run whose node moves by more than OUTPUT_MOVE_SHARE of Vdd."""
    time, wave = _check(time, wave)
    span = (time >= start) & (time <= stop)
    if not np.any(span):
        raise MeasureError(f"{what}: no samples between {start:.4g} and {stop:.4g} s")
    swing = float(wave[span].max() - wave[span].min())
    if swing > OUTPUT_MOVE_SHARE * vdd:
        raise MeasureError(f"{what} moved {swing:.3f} V, more than "
                           f"{OUTPUT_MOVE_SHARE:.0%} of Vdd")
    return swing
