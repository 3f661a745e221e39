"""Mode selection of the dual-path ring by the cubic amplitude equations of the dual-mode study."""

import math
from dataclasses import dataclass

import numpy as np

# Half circuit of stage k, as in section II of "The Design and Analysis of Dual-Delay-Path
# Ring Oscillators" (Chen and Lee), with g1 = a1 of the main pair and g2 = a1 of the aux pair:
#   C dv_k/dt = -v_k/R - i_main(v_k-1) - i_aux(v_k-3),   v_k+8 = -v_k (one crossover)
# Small signal, v_k ~ exp(s t + j k theta) with theta an odd multiple of pi/8:
#   C Re(s) = -1/R - g1 cos(theta) - g2 cos(3 theta)
#   C Im(s) = g1 sin(theta) + g2 sin(3 theta)
# Only theta = 7 pi/8 (fast) and 3 pi/8 (slow) can grow once g2 > 0.
FAST = 7 * math.pi / 8
SLOW = 3 * math.pi / 8
MODES = {"fast": FAST, "slow": SLOW}


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is {number}")
    return number


def _pair(name, a1, a3):
    a1, a3 = _finite(f"{name} a1", a1), _finite(f"{name} a3", a3)
    # A pair with no tail current is allowed as exactly (0, 0)
    if a1 == 0 and a3 == 0:
        return a1, a3
    if a1 <= 0:
        raise ValueError(f"{name} a1 = {a1:g}: the pair must have gain")
    if a3 >= 0:
        raise ValueError(f"{name} a3 = {a3:g}: a differential pair compresses, so a3 must be negative")
    return a1, a3


def _cell(a1m, a3m, a1a, a3a, load):
    a1m, a3m = _pair("main", a1m, a3m)
    a1a, a3a = _pair("aux", a1a, a3a)
    load = _finite("R", load)
    if load <= 0:
        raise ValueError(f"R = {load:g} must be positive")
    return a1m, a3m, a1a, a3a, load


def phases(theta):
    """(cos, sin) of the main and auxiliary input phases at a stage output, as the study's phi_in and phi_aux."""
    # Both pairs invert: phi_in = pi - theta, phi_aux = pi - 3 theta
    main, aux = math.pi - theta, math.pi - 3 * theta
    return (math.cos(main), math.cos(aux)), (math.sin(main), math.sin(aux))


# "The Study of a Dual-Mode Ring Oscillator" (Chen and Lee), section III.A
#   i = a1 v + a3 v^3 for each pair, equation (4)
#   G_m = a1m cos(phi_in,m) + a1a cos(phi_aux,m)
#   H_m = a3m cos(phi_in,m) + a3a cos(phi_aux,m)
#   d(A_m^2)/dt = (2 A_m^2 / K_m) (G_m - 1/R + 3/4 (A_m^2 + 2 A_other^2) H_m), equation (7)
#   A_m,0^2 = -4/3 (G_m - 1/R) / H_m, equation (10)

def conductances(theta, a1m, a3m, a1a, a3a):
    (cos_main, cos_aux), _ = phases(theta)
    return a1m * cos_main + a1a * cos_aux, a3m * cos_main + a3a * cos_aux


def growth(theta, a1m, a1a, load, capacitance=None):
    """Small-signal growth of a mode: the net conductance G - 1/R, or the rate in 1/s given C."""
    a1m, a1a, load = (_finite(name, value) for name, value in (("main a1", a1m), ("aux a1", a1a), ("R", load)))
    if a1m < 0 or a1a < 0 or load <= 0:
        raise ValueError("a1 must not be negative and R must be positive")
    gain, _ = conductances(theta, a1m, 0.0, a1a, 0.0)
    net = gain - 1.0 / load
    if capacitance is None:
        return net
    return net / _finite("C", capacitance)


def amplitude_squared(theta, a1m, a3m, a1a, a3a, load):
    """Squared differential amplitude of a mode running alone, equation (10); 0 if it cannot start."""
    a1m, a3m, a1a, a3a, load = _cell(a1m, a3m, a1a, a3a, load)
    gain, cubic = conductances(theta, a1m, a3m, a1a, a3a)
    net = gain - 1.0 / load
    if net <= 0:
        return 0.0
    # The main pair's a3 counts against the slow mode, whose H can then be positive
    if cubic >= 0:
        return math.inf
    return -4.0 / 3.0 * net / cubic


def amplitude(theta, a1m, a3m, a1a, a3a, load):
    return math.sqrt(amplitude_squared(theta, a1m, a3m, a1a, a3a, load))


def rates(squares, a1m, a3m, a1a, a3a, load, capacitance=1.0):
    """d(A^2)/dt of the fast and slow modes at squared amplitudes (fast, slow), equation (7)."""
    a1m, a3m, a1a, a3a, load = _cell(a1m, a3m, a1a, a3a, load)
    fast, slow = (_finite("A^2", value) for value in squares)
    result = []
    for theta, own, other in ((FAST, fast, slow), (SLOW, slow, fast)):
        gain, cubic = conductances(theta, a1m, a3m, a1a, a3a)
        result.append(2 * own / capacitance * (gain - 1.0 / load + 0.75 * (own + 2 * other) * cubic))
    return tuple(result)


def invasion(a1m, a3m, a1a, a3a, load, resident=FAST):
    """Growth of the other mode at the resident mode's steady state, section III.B, (12) and (13).

    Negative means the resident holds. With H < 0 for the invader its sign is that of
    A_other,0^2 - 2 A_resident,0^2, the study's condition.
    """
    a1m, a3m, a1a, a3a, load = _cell(a1m, a3m, a1a, a3a, load)
    other = SLOW if resident == FAST else FAST
    held = amplitude_squared(resident, a1m, a3m, a1a, a3a, load)
    gain, cubic = conductances(other, a1m, a3m, a1a, a3a)
    if math.isinf(held):
        return math.inf if cubic > 0 else -math.inf
    return gain - 1.0 / load + 1.5 * held * cubic


def fast_holds(a1m, a3m, a1a, a3a, load):
    if amplitude_squared(FAST, a1m, a3m, a1a, a3a, load) == 0:
        return False
    return invasion(a1m, a3m, a1a, a3a, load, FAST) < 0


def frequency(theta, a1m, a3m, a1a, a3a, load, capacitance):
    """Oscillation frequency in Hz of a mode running alone, equation (8) with K = C."""
    a1m, a3m, a1a, a3a, load = _cell(a1m, a3m, a1a, a3a, load)
    capacitance = _finite("C", capacitance)
    _, (sin_main, sin_aux) = phases(theta)
    square = amplitude_squared(theta, a1m, a3m, a1a, a3a, load)
    if math.isinf(square):
        return math.nan
    omega = (a1m * sin_main + a1a * sin_aux + 0.75 * square * (a3m * sin_main + a3a * sin_aux)) / capacitance
    return abs(omega) / (2 * math.pi)


def fit_cubic(v, i, span=None):
    """Least-squares a1, a3 of i = a1 v + a3 v^3 over |v| <= span (all points if span is None)."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape:
        raise ValueError(f"v and i must be equal-length vectors, got {v.shape} and {i.shape}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("v or i holds NaN or inf")
    if span is not None:
        span = _finite("span", span)
        keep = np.abs(v) <= span
        v, i = v[keep], i[keep]
    if v.size < 5 or v.min() >= 0 or v.max() <= 0:
        raise ValueError("the sweep must cross zero with at least 5 points")
    basis = np.column_stack([v, v ** 3])
    (a1, a3), *_ = np.linalg.lstsq(basis, i, rcond=None)
    return _pair("fitted", a1, a3)


def fit_cubic_at(v, i, amplitude, points=720):
    """a1, a3 of the cubic that has the measured pair's describing function at one amplitude.

    Equation (7) uses two things of each pair: its gain to its own mode, a1 + 3/4 a3 A^2,
    and the mean small-signal gain that the other mode sees, a1 + 3/2 a3 A^2. Both are
    taken from the sweep at amplitude A, so the cubic is exact where the ring runs.
    """
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape or v.size < 5:
        raise ValueError(f"v and i must be equal-length vectors, got {v.shape} and {i.shape}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))) or np.any(np.diff(v) <= 0):
        raise ValueError("the sweep must be finite with v rising")
    amplitude = _finite("amplitude", amplitude)
    if not 0 < amplitude <= min(-v[0], v[-1]):
        raise ValueError(f"amplitude {amplitude:g} V is outside the sweep")
    angle = 2 * math.pi * np.arange(points) / points
    swing = amplitude * np.cos(angle)
    fundamental = 2 * np.mean(np.interp(swing, v, i) * np.cos(angle)) / amplitude
    incremental = np.mean(np.interp(swing, v, np.gradient(i, v)))
    a3 = (incremental - fundamental) / (0.75 * amplitude ** 2)
    return _pair("fitted", 2 * fundamental - incremental, a3)


@dataclass
class Pair:
    """Fitted a1 and a3 of one pair at several tail currents, interpolated on log scales."""
    currents: np.ndarray
    a1: np.ndarray
    a3: np.ndarray

    def __post_init__(self):
        self.currents, self.a1, self.a3 = (np.asarray(x, dtype=float) for x in (self.currents, self.a1, self.a3))
        if not (self.currents.shape == self.a1.shape == self.a3.shape) or self.currents.size < 2:
            raise ValueError("a pair needs a1 and a3 at two or more tail currents")
        for k in range(self.currents.size):
            _pair(f"pair at {self.currents[k]:g} A", self.a1[k], self.a3[k])
        if np.any(self.currents <= 0) or np.any(np.diff(self.currents) <= 0):
            raise ValueError("tail currents must be positive and rising")

    def at(self, current):
        """(a1, a3) at a tail current; power-law extrapolation past either end, (0, 0) at zero current."""
        current = _finite("current", current)
        if current < 0:
            raise ValueError("negative tail current")
        if current == 0:
            return 0.0, 0.0
        x = np.log(self.currents)
        value = []
        for y in (np.log(self.a1), np.log(-self.a3)):
            k = int(np.clip(np.searchsorted(x, math.log(current)) - 1, 0, x.size - 2))
            slope = (y[k + 1] - y[k]) / (x[k + 1] - x[k])
            value.append(math.exp(y[k] + slope * (math.log(current) - x[k])))
        return value[0], -value[1]


def cell_at(share, main, aux, total):
    """(a1m, a3m, a1a, a3a) with share of the total tail current in the auxiliary pair."""
    share = _finite("share", share)
    if not 0 <= share <= 1:
        raise ValueError(f"share {share:g} is outside 0 to 1")
    return (*main.at((1 - share) * total), *aux.at(share * total))


def boundary_share(main, aux, load, total, start=0.0, stop=1.0, points=400, tolerance=1e-5):
    """The auxiliary share s = I_aux / I_tot past which the fast mode is lost, or nan if it holds to stop.

    load is R or a function of s. The fast mode is lost where it no longer grows or where
    the slow mode grows at the fast mode's amplitude.
    """
    resistance = load if callable(load) else (lambda share: load)

    def holds(share):
        return fast_holds(*cell_at(share, main, aux, total), resistance(share))

    grid = np.linspace(start, stop, points)
    state = [holds(share) for share in grid]
    if not state[0]:
        raise ValueError(f"the fast mode does not hold at the starting share {start:g}")
    if all(state):
        return math.nan
    k = state.index(False)
    low, high = grid[k - 1], grid[k]
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        low, high = (middle, high) if holds(middle) else (low, middle)
    return 0.5 * (low + high)


def pair_from_sweeps(currents, v, sweeps, amplitude, method="harmonic"):
    """A Pair from one DC sweep of the pair's current against v at each tail current.

    method "harmonic" matches the describing function at amplitude (fit_cubic_at),
    "range" is the least-squares cubic over |v| <= amplitude.
    """
    if len(currents) != len(sweeps):
        raise ValueError(f"{len(currents)} tail currents against {len(sweeps)} sweeps")
    if method == "harmonic":
        fits = [fit_cubic_at(v, current, amplitude) for current in sweeps]
    elif method == "range":
        fits = [fit_cubic(v, current, amplitude) for current in sweeps]
    else:
        raise ValueError(f"unknown fit method {method!r}")
    return Pair(currents, [fit[0] for fit in fits], [fit[1] for fit in fits])


def predict_boundary(currents, v, main_sweeps, aux_sweeps, load, total, method="harmonic", span=0.05, rounds=60,
                     tolerance=1e-4):
    """boundary_share with every cubic fitted at the fast mode's own amplitude at the boundary.

    Any cubic fit depends on the swing it is made for, so that swing is set to the
    amplitude that equation (10) gives at the predicted boundary, and the two are iterated
    to a fixed point. Returns (share, amplitude, main Pair, aux Pair).
    """
    # Start near small signal and move half way each round: a fit made for too large a
    # swing can leave no fast mode at all, and the plain iteration overshoots.
    span = _finite("span", span)
    for _ in range(rounds):
        main = pair_from_sweeps(currents, v, main_sweeps, span, method)
        aux = pair_from_sweeps(currents, v, aux_sweeps, span, method)
        share = boundary_share(main, aux, load, total)
        if math.isnan(share):
            return share, span, main, aux
        resistance = load(share) if callable(load) else load
        swing = amplitude(FAST, *cell_at(share, main, aux, total), resistance)
        if abs(swing - span) < tolerance:
            return share, swing, main, aux
        span = 0.5 * (span + swing)
    raise ValueError(f"the fit amplitude did not settle in {rounds} rounds (last {span:.4g} V)")
