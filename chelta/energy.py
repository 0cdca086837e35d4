# ----------------------------------------------------------------------
# energy.py: thesis energy split and load-aware short-circuit fit
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass

import lmfit
import numpy as np

from .devices import short_circuit_energy


class EnergyError(Exception):
    pass


class FitError(EnergyError):
    pass


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------
FEMTO             = 1e-15         # J per fJ, the fit's working unit
PARAMETER_COUNT   = 2             # a, b
START_A           = 1.0
START_B           = 1.0
A_RANGE           = (1e-4, 1e4)
B_RANGE           = (0.05, 5.0)
BOUND_SHARE       = 0.01          # a value this close to a bound, of the bound, sits on it
ERROR_SHARE       = 1.0           # a standard error above this share of its value
MAX_EVALUATIONS   = 2000
SPLIT_SHARE       = 1e-3          # supply energy against the sum of its parts
LOAD_CHARGE_SHARE = 0.01          # rising load charge against C_L Vdd


# ----------------------------------------------------------------------
# Short-circuit term
# ----------------------------------------------------------------------
def short_circuit_per_edge(beta, tau, vtn, vtp):
    """The thesis's term per edge, over an array of ramp times, in J.

    The fit refuses devices that never conduct together, where the term is
    zero and a and b would mean nothing.
    """
    tau = np.asarray(tau, dtype=float)
    if not all(math.isfinite(value) for value in (beta, vtn, vtp)):
        raise EnergyError("device figures must be finite")
    if vtp <= vtn:
        raise EnergyError(f"vtp {vtp:.4g} V is not above vtn {vtn:.4g} V, "
                          "so the devices never conduct together")
    if not np.all(np.isfinite(tau)) or np.any(tau <= 0) or beta <= 0:
        raise EnergyError("beta and the ramp time must be finite and positive")
    energy = np.vectorize(lambda t: short_circuit_energy(beta, t, vtn, vtp))(tau)
    return float(energy) if energy.ndim == 0 else energy


def _load_ratio(load, beta, tau, vdd):
    return load / (beta * tau * vdd)


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------
def _number(record, key, where, error):
    if not isinstance(record, dict) or key not in record:
        raise error(f"{where}: no '{key}'")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise error(f"{where}: '{key}' is not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise error(f"{where}: '{key}' is {value}")
    return value


def _columns(points, edge, error, key):
    if isinstance(points, (str, bytes, dict)):
        raise error(f"{edge}: points must be a list of records")
    tau, load, measured = [], [], []
    for k, point in enumerate(points):
        where = f"{edge} point {k}"
        tau.append(_number(point, "tau", where, error))
        load.append(_number(point, "load", where, error))
        measured.append(_number(point, key, where, error))
        if tau[-1] <= 0:
            raise error(f"{where}: ramp time {tau[-1]:.4g} s is not positive")
        if load[-1] < 0:
            raise error(f"{where}: load {load[-1]:.4g} F is negative")
    return np.array(tau), np.array(load), np.array(measured)


def _check_devices(beta, vtn, vtp, vdd, error):
    for name, value in (("beta", beta), ("vtn", vtn), ("vtp", vtp), ("vdd", vdd)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value):
            raise error(f"{name} must be a finite number, not {value!r}")
    if vdd <= 0:
        raise error(f"vdd {vdd:.4g} V must be positive")
    try:
        short_circuit_per_edge(beta, 1.0, vtn, vtp)
    except EnergyError as exc:
        raise error(str(exc)) from None


# ----------------------------------------------------------------------
# Load-aware correction of one stage edge
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class FitResult:
    edge: str
    a: float
    b: float
    a_error: float          # standard errors
    b_error: float
    count: int              # points fitted
    rms: float              # J, residual
    evaluations: int
    beta: float             # A/V^2
    vtn: float              # V
    vtp: float              # V
    vdd: float              # V

    def predict(self, tau, load):
        """Short-circuit energy of one edge in J at ramp time tau (s) and load (F)."""
        tau = np.asarray(tau, dtype=float)
        load = np.asarray(load, dtype=float)
        if not np.all(np.isfinite(load)) or np.any(load < 0):
            raise EnergyError("load must be finite and not negative")
        short = short_circuit_per_edge(self.beta, tau, self.vtn, self.vtp)
        ratio = _load_ratio(load, self.beta, tau, self.vdd)
        energy = short / (1 + self.a * ratio ** self.b)
        return float(energy) if np.ndim(energy) == 0 else energy


# lmfit's bounded transform approaches a bound only slowly, so a value within
# BOUND_SHARE of it is taken as sitting on it.
def _on_bound(value, low, high):
    return abs(value - low) <= BOUND_SHARE * abs(low) or \
        abs(value - high) <= BOUND_SHARE * abs(high)


def fit_stage(points, beta, vtn, vtp, vdd, edge, key="short_circuit",
              max_evaluations=MAX_EVALUATIONS):
    """Fit a and b of E_sc = (E_sc0 / 2) / (1 + a x^b) to one stage edge.

    x = C_L / (beta tau Vdd). The fit runs in fJ from fixed starting values.
    A fit that lmfit does not finish within max_evaluations, whose errors
    cannot be estimated or exceed their values, or whose a or b ends on a
    bound raises FitError.
    """
    tau, load, measured = _columns(points, edge, FitError, key)
    _check_devices(beta, vtn, vtp, vdd, FitError)
    if len(tau) < PARAMETER_COUNT + 1:
        raise FitError(f"{edge}: {len(tau)} points for {PARAMETER_COUNT} parameters, "
                       f"at least {PARAMETER_COUNT + 1} needed")

    # Scaled problem
    short = short_circuit_per_edge(beta, tau, vtn, vtp) / FEMTO
    ratio = _load_ratio(load, beta, tau, vdd)
    measured = measured / FEMTO

    params = lmfit.Parameters()
    params.add("a", value=START_A, min=A_RANGE[0], max=A_RANGE[1])
    params.add("b", value=START_B, min=B_RANGE[0], max=B_RANGE[1])

    def residual(p):
        return short / (1 + p["a"].value * ratio ** p["b"].value) - measured

    minimizer = lmfit.Minimizer(residual, params, max_nfev=max_evaluations)
    result = minimizer.minimize(method="leastsq")

    # Acceptance
    fitted = result.params
    if not result.success or result.nfev > max_evaluations:
        raise FitError(f"{edge}: fit did not converge in {result.nfev} evaluations "
                       f"(limit {max_evaluations}), last a {fitted['a'].value:.4g}, "
                       f"b {fitted['b'].value:.4g}, lmfit: {result.message}")
    for name, (low, high) in (("a", A_RANGE), ("b", B_RANGE)):
        if _on_bound(fitted[name].value, low, high):
            raise FitError(f"{edge}: {name} = {fitted[name].value:.6g} sits on its bound "
                           f"({low:g} to {high:g}), so the model does not fit these points")
    if not result.errorbars:
        raise FitError(f"{edge}: standard errors could not be estimated")
    for name in ("a", "b"):
        error = fitted[name].stderr
        if error is None or not math.isfinite(error):
            raise FitError(f"{edge}: no standard error for {name}")
        if error > ERROR_SHARE * abs(fitted[name].value):
            raise FitError(f"{edge}: {name} = {fitted[name].value:.4g} +/- {error:.2g}, so the "
                           "points do not determine it")

    spread = residual(fitted)
    return FitResult(
        edge=edge,
        a=fitted["a"].value,
        b=fitted["b"].value,
        a_error=fitted["a"].stderr,
        b_error=fitted["b"].stderr,
        count=len(tau),
        rms=float(np.sqrt(np.mean(spread ** 2))) * FEMTO,
        evaluations=result.nfev,
        beta=float(beta),
        vtn=float(vtn),
        vtp=float(vtp),
        vdd=float(vdd),
    )


# ----------------------------------------------------------------------
# Error on unseen points
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class ErrorRow:
    tau: float              # s
    load: float             # F
    predicted: float        # J
    measured: float         # J
    error: float            # J, predicted less measured
    allowed: float          # J, the energy bound at this point
    share: float            # of the allowed error


@dataclass(frozen=True)
class ErrorTable:
    rows: list
    worst_index: int        # row with the largest share of its allowed error

    @property
    def worst(self):
        return self.rows[self.worst_index]


def error_table(fit, points, limits, key="short_circuit"):
    """Predicted against measured energy on points outside the fit.

    Each error is set against the energy bound at its point (limits percent
    of the measured value or limits joule, whichever is larger), and the
    worst row is the one that uses most of its bound.
    """
    tau, load, measured = _columns(points, fit.edge, FitError, key)
    if len(tau) == 0:
        raise FitError(f"{fit.edge}: no points to compare")
    percent, floor = limits["percent"], limits["joule"]
    if not (percent > 0 and floor > 0):
        raise FitError(f"{fit.edge}: energy bounds must be positive")

    predicted = np.asarray(fit.predict(tau, load), dtype=float)
    error = predicted - measured
    allowed = np.maximum(percent / 100 * np.abs(measured), floor)
    share = np.abs(error) / allowed
    rows = [ErrorRow(float(t), float(c), float(p), float(m), float(e), float(a), float(s))
            for t, c, p, m, e, a, s in zip(tau, load, predicted, measured, error, allowed,
                                           share)]
    return ErrorTable(rows, int(np.argmax(share)))


# ----------------------------------------------------------------------
# Thesis split
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Split:
    rising: bool
    supply: float           # J, Vdd times the supply charge
    stored: float           # J, left on the load
    dissipated: float       # J, lost charging the load
    internal: float         # J


def thesis_split(point, vdd):
    """Split one measured event into supply, stored, dissipated and internal energy.

    The output sense is read from the sign of the load charge. On a rising
    output the stored and dissipated halves are taken from the measured load
    charge Q, as Q^2 / 2C_L and Vdd Q less that, because the event window
    can close before the load holds exactly C_L Vdd. A falling output draws
    only its internal energy from the supply, and its load charge is not
    judged, because the load can still be draining to VGND after the supply
    current has gone quiet.
    """
    where = "energy split"
    supply_charge = _number(point, "supply_charge", where, EnergyError)
    load_charge = _number(point, "load_charge", where, EnergyError)
    internal = _number(point, "internal", where, EnergyError)
    load = _number(point, "load", where, EnergyError)
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float, np.floating)) \
            or not math.isfinite(vdd) or vdd <= 0:
        raise EnergyError(f"{where}: vdd must be a positive number, not {vdd!r}")
    if load <= 0:
        raise EnergyError(f"{where}: load {load:.4g} F must be positive")
    supply = vdd * supply_charge
    if supply <= 0:
        raise EnergyError(f"{where}: supply energy {supply:.4g} J is not positive")

    # Rising load charge against C_L Vdd
    rising = load_charge > 0
    if rising:
        nominal = load * vdd
        share = load_charge / nominal - 1
        if abs(share) > LOAD_CHARGE_SHARE:
            raise EnergyError(f"{where}: load charge {load_charge:.4g} C is {share:+.2%} "
                              f"off C_L Vdd ({nominal:.4g} C)")
        stored = load_charge ** 2 / (2 * load)
        dissipated = vdd * load_charge - stored
    else:
        stored = dissipated = 0.0

    # Parts against the supply energy
    total = stored + dissipated + internal
    if abs(total - supply) > SPLIT_SHARE * supply:
        raise EnergyError(f"{where}: parts add to {total:.6g} J against a supply energy "
                          f"of {supply:.6g} J ({(total - supply) / supply:+.3%})")
    return Split(rising, supply, stored, dissipated, internal)
