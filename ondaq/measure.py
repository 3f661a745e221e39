"""Clock measurements on simulated waveforms (time and voltage arrays, any time step)."""

from collections.abc import Mapping

import numpy as np

EDGES = ("rise", "fall", "both")


def _trace(t, *signals, least=2):
    try:
        t = np.asarray(t, dtype=float)
        signals = [np.asarray(v, dtype=float) for v in signals]
    except (TypeError, ValueError):
        raise ValueError("waveform is not numeric") from None
    if t.ndim != 1 or t.size < least:
        raise ValueError(f"time needs at least {least} points")
    for v in signals:
        if v.shape != t.shape:
            raise ValueError(f"signal has {v.size} points against {t.size} time points")
    for array in (t, *signals):
        if not np.all(np.isfinite(array)):
            raise ValueError("waveform holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return (t, *signals)


def _number(value, name, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name} must be finite{' and positive' if positive else ''}, not {value}")
    return value


def _window(times, start, stop, least=1, what="crossings"):
    low = -np.inf if start is None else _number(start, "start")
    high = np.inf if stop is None else _number(stop, "stop")
    if low >= high:
        raise ValueError(f"window start {low} is not before stop {high}")
    inside = times[(times >= low) & (times <= high)]
    if inside.size < least:
        raise ValueError(f"{inside.size} {what} in the window, {least} needed")
    return inside


def _crossings(t, v, level, edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    above = v >= level
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    index = np.flatnonzero({"rise": rise, "fall": fall, "both": rise | fall}[edge])
    left, right = v[index], v[index + 1]
    return t[index] + (level - left) * (t[index + 1] - t[index]) / (right - left)


def crossings(t, v, level, edge="rise", start=None, stop=None):
    """Times at which v crosses level on the given edge, linearly interpolated, within [start, stop]."""
    t, v = _trace(t, v)
    times = _crossings(t, v, _number(level, "level"), edge)
    return _window(times, start, stop)


def _periods(t, v, level, start, stop):
    rises = crossings(t, v, level, "rise", start, stop)
    if rises.size < 2:
        raise ValueError("one rising crossing in the window, a whole period needs two")

    # glitch or missing pulse
    periods = np.diff(rises)
    typical = np.median(periods)
    odd = (periods < 0.5 * typical) | (periods > 1.5 * typical)
    if np.any(odd):
        raise ValueError(f"period of {periods[odd][0]:.4g} s at {rises[:-1][odd][0]:.4g} s against a median of {typical:.4g} s")
    return rises


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency in Hz over the whole periods between rising crossings in [start, stop]."""
    rises = _periods(t, v, level, start, stop)
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def plateau_frequency(t, v, level, start=None, stop=None):
    """Mean of the rising-edge and falling-edge frequencies over [start, stop], each over an
    even count of whole periods where it has three or more."""
    estimates = []

    # After a vctl step the ring's period alternates from cycle to cycle and differs between
    # its rising and falling edges, so both kinds are read over pairs of periods.
    for edge in ("rise", "fall"):
        times = crossings(t, v, level, edge, start, stop)
        if times.size >= 4 and (times.size - 1) % 2:
            times = times[:-1]
        if times.size < 2:
            raise ValueError(f"one {edge} crossing in the window, a whole period needs two")
        estimates.append((times.size - 1) / (times[-1] - times[0]))
    return float(np.mean(estimates))


def period_jitter(t, v, level, start=None, stop=None):
    """Rms deviation of the rising-to-rising periods from their mean, in seconds."""
    periods = np.diff(_periods(t, v, level, start, stop))
    if periods.size < 2:
        raise ValueError("period jitter needs at least two whole periods")
    return float(np.std(periods))


def duty(t, v, level, start=None, stop=None):
    """High time over period, summed over the whole periods that start with a rising crossing in [start, stop]."""
    t, v = _trace(t, v)
    rises = _periods(t, v, level, start, stop)
    falls = _crossings(t, v, _number(level, "level"), "fall")
    high = falls[np.searchsorted(falls, rises[:-1], side="right")] - rises[:-1]
    return float(high.sum() / (rises[-1] - rises[0]))


def _wrap(degrees):
    return 180.0 - (180.0 - degrees) % 360.0


def _nearest(edges, times):
    """For each time, the edge nearest to it (earlier one on a tie)."""
    after = np.minimum(np.searchsorted(edges, times), edges.size - 1)
    before = np.maximum(after - 1, 0)
    pick_before = np.abs(times - edges[before]) <= np.abs(edges[after] - times)
    return np.where(pick_before, edges[before], edges[after])


def phase_lag(t, a, b, level_a, level_b=None, start=None, stop=None, period_tolerance=0.01):
    """Phase of b behind a in degrees, in (-180, 180], positive when b's rising edges come after a's."""
    t, a, b = _trace(t, a, b)
    level_b = level_a if level_b is None else level_b
    a_edges = _periods(t, a, level_a, start, stop)
    a_period = (a_edges[-1] - a_edges[0]) / (a_edges.size - 1)
    b_edges = _crossings(t, b, _number(level_b, "level_b"), "rise")
    b_edges = b_edges[(b_edges > a_edges[0] - a_period) & (b_edges < a_edges[-1] + a_period)]
    if b_edges.size < 2:
        raise ValueError(f"b has {b_edges.size} rising crossings in the window, a phase needs two")

    # both clocks at one frequency
    b_period = (b_edges[-1] - b_edges[0]) / (b_edges.size - 1)
    if abs(b_period / a_period - 1) > period_tolerance:
        raise ValueError(f"b's period {b_period:.4g} s differs from a's {a_period:.4g} s")

    # circular mean, so lags near 180 degrees don't average to zero
    references = a_edges[:-1]
    lag = 2 * np.pi * (_nearest(b_edges, references) - references) / np.diff(a_edges)
    degrees = _wrap(np.degrees(np.angle(np.mean(np.exp(1j * lag)))))

    # Rounding can put an exact half cycle at -180, which is outside the range.
    return 180.0 if degrees < -180 + 1e-9 else float(degrees)


def phase_lag_differential(t, a, b, start=None, stop=None, period_tolerance=0.01):
    """phase_lag of the pair b = (bp, bn) behind the pair a = (ap, an), from the zero crossings of bp - bn and ap - an."""
    try:
        (ap, an), (bp, bn) = a, b
    except (TypeError, ValueError):
        raise ValueError("a and b must each be a (positive, negative) pair") from None
    t, ap, an, bp, bn = _trace(t, ap, an, bp, bn)
    return phase_lag(t, ap - an, bp - bn, 0.0, 0.0, start, stop, period_tolerance)


def phase_error(t, ref, fb, level, start=None, stop=None):
    """For each rising edge of ref in [start, stop]: its time, and fb's nearest rising edge minus it (seconds, positive = fb late)."""
    t, ref, fb = _trace(t, ref, fb)
    references = crossings(t, ref, level, "rise", start, stop)
    feedback = _crossings(t, fb, _number(level, "level"), "rise")
    if feedback.size == 0:
        raise ValueError("fb has no rising crossing")
    return references, _nearest(feedback, references) - references


def locked_at(edge_times, errors, tolerance=10e-12, count=20):
    """Time of the first edge from which count consecutive |errors| are within tolerance; None if there is none."""
    edge_times, errors = _trace(edge_times, errors, least=1)
    tolerance = _number(tolerance, "tolerance", positive=True)
    if not _number(count, "count", positive=True).is_integer():
        raise ValueError(f"count must be a whole number of edges, not {count}")
    count = int(count)

    good = np.abs(errors) <= tolerance
    if good.size < count:
        return None
    runs = np.convolve(good, np.ones(count, dtype=int), mode="valid") == count
    found = np.flatnonzero(runs)
    return float(edge_times[found[0]]) if found.size else None


def settled_lock(edge_times, errors, tolerance=10e-12, count=20):
    """Lock against the settled error: the settled value is the mean of the last count errors,
    and lock is the first edge from which every later error lies within tolerance of it, with
    count edges at least. Returns (lock time or None, settled value)."""
    edge_times, errors = _trace(edge_times, errors, least=1)
    tolerance = _number(tolerance, "tolerance", positive=True)
    if not _number(count, "count", positive=True).is_integer():
        raise ValueError(f"count must be a whole number of edges, not {count}")
    count = int(count)
    if errors.size < 2 * count:
        raise ValueError(f"{errors.size} edges; the settled value and a lock need {2 * count}")

    settled = float(np.mean(errors[-count:]))
    outside = np.flatnonzero(np.abs(errors - settled) > tolerance)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if errors.size - first < count:
        return None, settled
    return float(edge_times[first]), settled


def cycle_counts(t, clock, divided, level, start=None, stop=None):
    """Rising edges of clock in each whole cycle of divided, from one rising edge of divided in
    [start, stop] to the next."""
    t, clock, divided = _trace(t, clock, divided)
    level = _number(level, "level")
    fast = _crossings(t, clock, level, "rise")
    slow = _window(_crossings(t, divided, level, "rise"), start, stop, least=2, what="rising edges of the divided clock")
    return np.searchsorted(fast, slow[1:]) - np.searchsorted(fast, slow[:-1])


def spur_dbc(t, v, f_carrier, f_offset, level=0.0, start=None, stop=None):
    """Sideband at f_carrier +- f_offset in dBc, from the phase modulation of v's rising crossings."""
    f_carrier = _number(f_carrier, "f_carrier", positive=True)
    f_offset = _number(f_offset, "f_offset", positive=True)
    if f_offset >= f_carrier / 2:
        raise ValueError(f"offset {f_offset:.4g} Hz is not below half the carrier {f_carrier:.4g} Hz")
    edges = _periods(t, v, level, start, stop)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    if abs(period * f_carrier - 1) > 0.05:
        raise ValueError(f"carrier measured at {1 / period:.4g} Hz, not near {f_carrier:.4g} Hz")
    if edges[-1] - edges[0] < 2 / f_offset:
        raise ValueError("the window must hold at least two cycles of the offset")

    # Edge times in unit intervals are fitted with a drift and the offset's first three
    # harmonics, so that a record of uneven length doesn't leak the pump's harmonics
    # into the fundamental.
    index = np.arange(edges.size)
    span = (index - index.mean()) / index.size
    columns = [np.ones_like(span), span, span ** 2]
    for harmonic in (1, 2, 3):
        angle = 2 * np.pi * harmonic * f_offset * edges
        columns += [np.cos(angle), np.sin(angle)]
    model = np.column_stack(columns)
    if edges.size < 2 * model.shape[1]:
        raise ValueError(f"{edges.size} edges are too few for the fit")
    fit = np.linalg.lstsq(model, (edges - edges[0]) / period, rcond=None)[0]

    # A limiting buffer passes only the phase modulation, so AM is ignored and both
    # sidebands come out equal. A peak deviation of A unit intervals is beta = 2 pi A,
    # and each sideband is beta / 2.
    amplitude = np.hypot(fit[3], fit[4])
    return float(20 * np.log10(np.pi * amplitude)) if amplitude > 0 else -np.inf


def spur_from_ripple(ripple_v, kvco_hz_per_v, f_offset):
    """Narrow-band FM sideband in dBc from a control ripple of peak ripple_v at f_offset: 20 log10(|kvco| ripple / (2 f_offset))."""
    ripple_v = abs(_number(ripple_v, "ripple_v"))
    kvco = abs(_number(kvco_hz_per_v, "kvco_hz_per_v"))
    f_offset = _number(f_offset, "f_offset", positive=True)
    if ripple_v == 0 or kvco == 0:
        raise ValueError("ripple and kvco must be nonzero")
    return float(20 * np.log10(kvco * ripple_v / (2 * f_offset)))


def worst(values, key=abs):
    """The value with the largest key; for a mapping, its (name, value) pair."""
    items = list(values.items()) if isinstance(values, Mapping) else [(None, value) for value in values]
    if not items:
        raise ValueError("no values to pick from")
    try:
        scores = [_number(key(value), f"key of {value!r}") for _, value in items]
    except TypeError:
        raise ValueError("a value has no key") from None
    name, value = items[int(np.argmax(scores))]
    return (name, value) if isinstance(values, Mapping) else value
