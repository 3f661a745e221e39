import numpy as np
import pytest

from ondaq import measure

F = 4.5e9
T = 1 / F
VDD = 0.7
MID = VDD / 2
EDGE = 15e-12


def grid(stop, step=1e-12, seed=1):
    """Time points from 0 to stop, spaced 0.2 to 1 step apart like ngspice's."""
    steps = np.random.default_rng(seed).uniform(0.2 * step, step, int(2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def clock(t, rises, falls, high=VDD, edge=EDGE):
    """Rail clock with linear edges of the given length centred on each rise and fall time."""
    points = [(when - edge / 2, 0.0) for when in rises] + [(when + edge / 2, high) for when in rises]
    points += [(when - edge / 2, high) for when in falls] + [(when + edge / 2, 0.0) for when in falls]
    points.sort()
    times, values = zip(*points)
    return np.interp(t, times, values)


def square(t, frequency=F, duty=0.5, delay=0.0, **shape):
    period = 1 / frequency
    rises = delay + period * np.arange(-1, int(t[-1] / period) + 2)
    return clock(t, rises, rises + duty * period, **shape), rises


def inside(times, t, margin=EDGE):
    return times[(times > t[0] + margin) & (times < t[-1] - margin)]


def fm_edges(stop, deviation, offset, frequency=F):
    """Rising edges of a clock whose frequency swings deviation Hz peak at offset Hz."""
    beta = deviation / offset
    index = np.arange(int(stop * frequency) + 1)
    edges = index / frequency
    for _ in range(4):
        edges = index / frequency - beta / (2 * np.pi * frequency) * np.sin(2 * np.pi * offset * edges)
    return edges


# crossings

def test_crossings_by_edge():
    t = grid(2e-9)
    v, rises = square(t, duty=0.3, delay=40e-12)
    rises = inside(rises, t)
    falls = inside(rises + 0.3 * T, t)

    assert np.allclose(measure.crossings(t, v, MID, "rise"), rises, rtol=0, atol=1e-16)
    assert np.allclose(measure.crossings(t, v, MID, "fall"), falls, rtol=0, atol=1e-16)
    assert np.allclose(measure.crossings(t, v, MID, "both"), np.sort(np.concatenate((rises, falls))), rtol=0, atol=1e-16)


def test_crossings_window():
    t = grid(2e-9)
    v, rises = square(t, delay=40e-12)
    found = measure.crossings(t, v, MID, start=0.5e-9, stop=1.5e-9)
    assert np.allclose(found, rises[(rises >= 0.5e-9) & (rises <= 1.5e-9)], rtol=0, atol=1e-16)


def test_crossings_bad_edge():
    t = grid(1e-9)
    v, _ = square(t)
    with pytest.raises(ValueError):
        measure.crossings(t, v, MID, "rising")


# frequency and period jitter

def test_frequency():
    t = grid(5e-9)
    v, _ = square(t, delay=30e-12)
    assert measure.frequency(t, v, MID) == pytest.approx(F, rel=1e-9)


def test_frequency_window():
    t = grid(10e-9)
    slow = 50e-12 + np.arange(15) / 3e9
    fast = slow[-1] + np.arange(1, 30) / F
    rises = np.concatenate((slow, fast))
    v = clock(t, rises, rises + 100e-12)

    assert measure.frequency(t, v, MID, stop=slow[-1]) == pytest.approx(3e9, rel=1e-9)
    assert measure.frequency(t, v, MID, start=slow[-1]) == pytest.approx(F, rel=1e-9)


def alternating_clock(step):
    """A clock whose periods alternate T + step and T - step, with its rising edges."""
    t = grid(5e-9)
    periods = np.tile([T + step, T - step], 10)
    rises = 50e-12 + np.concatenate(([0.0], np.cumsum(periods)))
    return t, rises, clock(t, rises, rises + 0.4 * T)


def test_plateau_frequency_takes_pairs_of_periods():
    t, rises, v = alternating_clock(4e-12)

    # an odd count of periods in the window would read the long period once too often
    window = {"start": rises[2] - 10e-12, "stop": rises[9] + 10e-12}
    assert measure.plateau_frequency(t, v, MID, **window) == pytest.approx(F, rel=1e-9)
    assert measure.frequency(t, v, MID, **window) != pytest.approx(F, rel=1e-4)


def test_plateau_frequency_averages_both_edges():
    t = grid(5e-9)
    rises = 50e-12 + np.arange(21) * T
    falls = rises + 0.5 * T + np.where(rises < 2.5e-9, 0.0, 3e-12)
    v = clock(t, rises, falls)
    fall_rate = (falls[-1] - falls[0]) / (falls.size - 1)
    expected = (F + 1 / fall_rate) / 2
    assert measure.plateau_frequency(t, v, MID) == pytest.approx(expected, rel=1e-9)


def test_period_jitter():
    step = 1e-12
    t, rises, v = alternating_clock(step)
    assert measure.period_jitter(t, v, MID) == pytest.approx(step, rel=1e-6)

    clean, _ = square(t, delay=30e-12)
    assert measure.period_jitter(t, clean, MID) < 1e-16


# duty

def test_duty():
    t = grid(5e-9)
    v, _ = square(t, duty=0.3, delay=40e-12)
    assert measure.duty(t, v, MID) == pytest.approx(0.30, abs=1e-6)
    assert measure.duty(t, VDD - v, MID) == pytest.approx(0.70, abs=1e-6)


def test_duty_starting_high():
    t = grid(5e-9)
    v, _ = square(t, duty=0.3, delay=-0.1 * T)
    assert v[0] == VDD
    assert measure.duty(t, v, MID) == pytest.approx(0.30, abs=1e-6)


def pulses_with_fault(fault):
    t = grid(3e-9)
    rises = 40e-12 + np.arange(12) * T
    if fault == "missing pulse":
        rises = np.delete(rises, 5)
    v = clock(t, rises, rises + 0.5 * T)
    if fault == "glitch":
        v[(t > rises[5] + 30e-12) & (t < rises[5] + 50e-12)] = 0.0
    return t, v


@pytest.mark.parametrize("fault", ["glitch", "missing pulse"])
@pytest.mark.parametrize("name", ["frequency", "period_jitter", "duty"])
def test_faulty_clock_rejected(name, fault):
    t, v = pulses_with_fault(fault)
    with pytest.raises(ValueError):
        getattr(measure, name)(t, v, MID)


# phase

@pytest.mark.parametrize("degrees", [90, -90, 30, -150, 180])
def test_phase_lag(degrees):
    t = grid(5e-9)
    i, _ = square(t, delay=37e-12)
    q, _ = square(t, delay=37e-12 + degrees / 360 * T)

    assert measure.phase_lag(t, i, q, MID) == pytest.approx(degrees, abs=1e-6)
    assert measure.phase_lag(t, q, i, MID) == pytest.approx(-degrees if degrees != 180 else 180, abs=1e-6)


def test_phase_lag_falling_edges_ignored():
    t = grid(5e-9)
    i, _ = square(t, duty=0.3)
    q, _ = square(t, duty=0.7, delay=T / 4)
    assert measure.phase_lag(t, i, q, MID) == pytest.approx(90, abs=1e-6)


def test_phase_lag_separate_levels():
    t = grid(5e-9)
    i, _ = square(t)
    q, _ = square(t, delay=T / 4, high=1.0)
    assert measure.phase_lag(t, i, q, MID, 0.5) == pytest.approx(90, abs=1e-6)


def test_phase_lag_differential():
    t = grid(5e-9)
    skew = 4e-12
    common, swing = 0.45, 0.2

    # negative half of a is skewed, so its differential crossing moves by skew / 2
    ap, rises = square(t, high=swing)
    an = swing - clock(t, rises + skew, rises + skew + T / 2, high=swing)
    bp, rises = square(t, delay=T / 4, high=swing)
    bn = swing - bp
    a = (common + ap, common + an)
    b = (common + bp, common + bn)

    expected = 90 - 360 * (skew / 2) / T
    assert measure.phase_lag_differential(t, a, b) == pytest.approx(expected, abs=1e-6)
    assert measure.phase_lag_differential(t, b, a) == pytest.approx(-expected, abs=1e-6)
    assert measure.phase_lag(t, a[0], b[0], common + swing / 2) == pytest.approx(90, abs=1e-6)


def test_phase_lag_window():
    t = grid(10e-9)
    i, _ = square(t)
    q_rises = T / 4 + np.arange(24) * T
    q_rises = np.concatenate((q_rises, q_rises[-1] + np.arange(1, 40) * T / 2))
    q = clock(t, q_rises, q_rises + 50e-12)

    assert measure.phase_lag(t, i, q, MID, stop=4.5e-9) == pytest.approx(90, abs=1e-6)
    with pytest.raises(ValueError):
        measure.phase_lag(t, i, q, MID)


def test_phase_lag_rejects_other_frequency():
    t = grid(5e-9)
    i, _ = square(t)
    q, _ = square(t, frequency=F / 2)
    with pytest.raises(ValueError):
        measure.phase_lag(t, i, q, MID)


def test_phase_lag_differential_rejects_single_signal():
    t = grid(2e-9)
    i, _ = square(t)
    with pytest.raises(ValueError):
        measure.phase_lag_differential(t, i, (i, VDD - i))


# phase error and lock

REF = 250e6


def settling(sign, cycles=40, start=1e-9):
    """Reference and feedback whose error is sign * 200 ps * 0.7^k on reference edge k."""
    t = grid(cycles / REF + 1e-9, step=4e-12)
    ref_rises = start + np.arange(cycles) / REF
    errors = sign * 200e-12 * 0.7 ** np.arange(cycles)
    ref = clock(t, ref_rises, ref_rises + 0.5 / REF, edge=20e-12)
    fb = clock(t, ref_rises + errors, ref_rises + errors + 0.5 / REF, edge=20e-12)
    return t, ref, fb, ref_rises, errors


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_error(sign):
    t, ref, fb, ref_rises, errors = settling(sign)
    times, found = measure.phase_error(t, ref, fb, MID)

    assert np.allclose(times, ref_rises, rtol=0, atol=1e-15)
    assert np.allclose(found, errors, rtol=0, atol=1e-15)

    # 200 ps * 0.7^9 is 8.1 ps, the first within 10 ps
    assert measure.locked_at(times, found) == pytest.approx(ref_rises[9], abs=1e-15)


def test_phase_error_window():
    t, ref, fb, ref_rises, errors = settling(1)
    times, found = measure.phase_error(t, ref, fb, MID, start=ref_rises[10] - 1e-9)
    assert np.allclose(times, ref_rises[10:], rtol=0, atol=1e-15)
    assert np.allclose(found, errors[10:], rtol=0, atol=1e-15)


def test_locked_at():
    times = np.arange(60) * 4e-9
    errors = np.full(60, 30e-12)
    errors[5:15] = 2e-12
    errors[15] = -11e-12
    errors[16:36] = -10e-12
    errors[36:] = 50e-12

    assert measure.locked_at(times, errors) == times[16]
    assert measure.locked_at(times, errors, count=10) == times[5]
    assert measure.locked_at(times, errors, count=21) is None
    assert measure.locked_at(times, errors, tolerance=9.9e-12) is None
    assert measure.locked_at(times[:35], errors[:35]) is None
    assert measure.locked_at(times[:36], errors[:36]) == times[16]


def test_settled_lock():
    times = np.arange(60) * 4e-9
    errors = np.full(60, 8e-12)
    errors[:10] = -200e-12 * 0.6 ** np.arange(10)
    errors[30] = 8e-12 + 10.5e-12

    # settled at 8 ps; edge 30 is 10.5 ps off it, so lock counts from edge 31
    locked, settled = measure.settled_lock(times, errors)
    assert settled == pytest.approx(8e-12, abs=1e-18)
    assert locked == times[31]

    # a settled value away from zero is no fault, and the sign of the step does not matter
    locked, settled = measure.settled_lock(times, -errors)
    assert (locked, settled) == (times[31], pytest.approx(-8e-12, abs=1e-18))

    # with the outlier 9.5 ps off, lock counts from edge 10, since edge 9 (-2.02 ps) is
    # 10.02 ps from the settled value
    errors[30] = 8e-12 + 9.5e-12
    assert measure.settled_lock(times, errors)[0] == times[10]
    assert measure.settled_lock(times, errors, tolerance=9e-12)[0] == times[31]


def test_settled_lock_too_late():
    times = np.arange(45) * 4e-9
    errors = np.zeros(45)
    errors[30] = 50e-12
    assert measure.settled_lock(times, errors)[0] is None
    assert measure.settled_lock(times, errors, count=14)[0] == times[31]


@pytest.mark.parametrize("times, errors, options", [
    ([], [], {}),
    (np.arange(30.0), np.zeros(30), {}),
    (np.arange(40.0), np.zeros(39), {}),
    (np.arange(40.0), np.r_[np.zeros(39), np.nan], {}),
    (np.arange(40.0)[::-1], np.zeros(40), {}),
    (np.arange(40.0), np.zeros(40), {"count": 2.5}),
    (np.arange(40.0), np.zeros(40), {"tolerance": 0.0}),
])
def test_settled_lock_rejects(times, errors, options):
    with pytest.raises(ValueError):
        measure.settled_lock(times, errors, **options)


def divided_clock(t, rises, ratio, slip=None):
    """A clock that rises on every ratio-th rising edge of rises (one edge late after slip)."""
    chosen = list(rises[::ratio])
    if slip is not None:
        chosen = chosen[:slip] + [rises[k * ratio + 1] for k in range(slip, len(chosen)) if k * ratio + 1 < len(rises)]
    chosen = np.array(chosen) + 30e-12
    return clock(t, chosen, chosen + 0.5 * ratio * T, edge=20e-12)


def test_cycle_counts():
    t = grid(30e-9, step=2e-12, seed=7)
    fast, rises = square(t, delay=10e-12)
    rises = inside(rises, t)

    assert set(measure.cycle_counts(t, fast, divided_clock(t, rises, 18), MID)) == {18}
    assert set(measure.cycle_counts(t, fast, divided_clock(t, rises, 9), MID)) == {9}

    # one slipped edge reads 19 once, and a doubled clock reads half the count
    counts = measure.cycle_counts(t, fast, divided_clock(t, rises, 18, slip=3), MID)
    assert list(counts) == [18, 18, 19] + [18] * (counts.size - 3)
    half, _ = square(t, frequency=F / 2, delay=10e-12)
    assert set(measure.cycle_counts(t, half, divided_clock(t, rises, 18), MID)) == {9}

    # a window leaves out the slipped cycle
    slipped = divided_clock(t, rises, 18, slip=3)
    assert set(measure.cycle_counts(t, fast, slipped, MID, start=rises[3 * 18 + 1] - 1e-12)) == {18}


def test_cycle_counts_rejects():
    t = grid(10e-9, step=2e-12, seed=7)
    fast, rises = square(t, delay=10e-12)
    with pytest.raises(ValueError):
        measure.cycle_counts(t, fast, np.zeros_like(t), MID)
    with pytest.raises(ValueError):
        measure.cycle_counts(t, fast[:-1], fast, MID)
    with pytest.raises(ValueError):
        measure.cycle_counts(t, fast, divided_clock(t, inside(rises, t), 18), None)
    with pytest.raises(ValueError):
        measure.cycle_counts(t, fast, divided_clock(t, inside(rises, t), 18), MID, start=9e-9)


# spur

FO = 250e6
KVCO = 0.75e9


def test_spur_from_ripple():
    # 5 mV at 250 MHz on a 0.75 GHz/V ring
    assert measure.spur_from_ripple(5e-3, KVCO, FO) == pytest.approx(20 * np.log10(0.0075), abs=1e-9)
    assert measure.spur_from_ripple(5e-3, -KVCO, FO) == pytest.approx(-42.50, abs=0.01)
    assert measure.spur_from_ripple(10e-3, KVCO, FO) == pytest.approx(-42.50 + 6.02, abs=0.01)


@pytest.mark.parametrize("dbc", [-30, -40, -60])
def test_spur_dbc_square(dbc):
    stop = 100e-9
    t = grid(stop)
    deviation = 2 * FO * 10 ** (dbc / 20)
    rises = fm_edges(stop, deviation, FO)
    v = clock(t, rises, rises + T / 2)
    assert measure.spur_dbc(t, v, F, FO, MID) == pytest.approx(dbc, abs=0.05)


def test_spur_dbc_matches_ripple():
    stop = 100e-9
    t = grid(stop)
    ripple = 5e-3
    rises = fm_edges(stop, KVCO * ripple, FO)
    v = clock(t, rises, rises + T / 2)
    assert measure.spur_dbc(t, v, F, FO, MID) == pytest.approx(measure.spur_from_ripple(ripple, KVCO, FO), abs=0.05)


def test_spur_dbc_sine():
    t = grid(100e-9, seed=3)
    beta = 0.02
    v = 0.1 * np.sin(2 * np.pi * F * t + beta * np.sin(2 * np.pi * FO * t))
    assert measure.spur_dbc(t, v, F, FO) == pytest.approx(-40, abs=0.05)


def test_spur_dbc_offset_and_am():
    t = grid(100e-9, seed=4)
    carrier = 2 * np.pi * F * t
    fm = 0.1 * np.sin(carrier + 0.02 * np.sin(2 * np.pi * FO * t))
    am = 0.1 * (1 + 0.02 * np.cos(2 * np.pi * FO * t)) * np.sin(carrier)

    assert measure.spur_dbc(t, fm, F, 100e6) < -80
    assert measure.spur_dbc(t, am, F, FO) < -100
    assert measure.spur_dbc(t, 0.1 * np.sin(carrier), F, FO) < -100


def test_spur_dbc_rejects():
    t = grid(100e-9)
    v, _ = square(t)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, FO, F, MID)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, 3e9, FO, MID)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, F, FO, MID, stop=7e-9)


# worst

def test_worst():
    assert measure.worst([2.0, -3.0]) == -3.0
    assert measure.worst([-3.0, 2.0]) == -3.0
    assert measure.worst([4.0, 1.5], key=lambda value: -value) == 1.5
    assert measure.worst([1.5, 4.0], key=lambda value: -value) == 1.5
    assert measure.worst({"tt": 0.4, "ss": -1.2}) == ("ss", -1.2)
    assert measure.worst({"ss": -1.2, "tt": 0.4}) == ("ss", -1.2)


@pytest.mark.parametrize("values", [[], {}, [1.0, np.nan], [None, 1.0], {"tt": np.nan}])
def test_worst_rejects(values):
    with pytest.raises(ValueError):
        measure.worst(values)


# missing and garbled input

MEASURES = {
    "crossings": lambda t, v, **window: measure.crossings(t, v, MID, **window),
    "frequency": lambda t, v, **window: measure.frequency(t, v, MID, **window),
    "plateau_frequency": lambda t, v, **window: measure.plateau_frequency(t, v, MID, **window),
    "period_jitter": lambda t, v, **window: measure.period_jitter(t, v, MID, **window),
    "duty": lambda t, v, **window: measure.duty(t, v, MID, **window),
    "phase_lag": lambda t, v, **window: measure.phase_lag(t, v, v, MID, **window),
    "phase_lag_differential": lambda t, v, **window: measure.phase_lag_differential(
        t, (v, np.full_like(v, MID)), (v, np.full_like(v, MID)), **window),
    "phase_error": lambda t, v, **window: measure.phase_error(t, v, v, MID, **window),
    "spur_dbc": lambda t, v, **window: measure.spur_dbc(t, v, F, FO, MID, **window),
}


def garbled():
    t = grid(20e-9, seed=5)
    v, _ = square(t, delay=20e-12)
    nan_v = v.copy()
    nan_v[100] = np.nan
    nan_t = t.copy()
    nan_t[100] = np.nan
    backwards = t.copy()
    backwards[[100, 101]] = backwards[[101, 100]]
    repeated = t.copy()
    repeated[101] = repeated[100]
    return {
        "empty": ((t[:0], v[:0]), {}),
        "missing time": ((None, v), {}),
        "missing signal": ((t, None), {}),
        "one point": ((t[:1], v[:1]), {}),
        "nan signal": ((t, nan_v), {}),
        "nan time": ((nan_t, v), {}),
        "time backwards": ((backwards, v), {}),
        "time repeated": ((repeated, v), {}),
        "unequal lengths": ((t, v[:-1]), {}),
        "two dimensional": ((t, np.vstack((v, v))), {}),
        "text": ((t, ["high"] * t.size), {}),
        "flat": ((t, np.full_like(v, 0.1)), {}),
        "window after the end": ((t, v), {"start": 1.0}),
        "window reversed": ((t, v), {"start": 10e-9, "stop": 5e-9}),
        "window without a crossing": ((t, v), {"start": 10.05e-9, "stop": 10.1e-9}),
        "window nan": ((t, v), {"start": np.nan}),
    }


GARBLED = garbled()


@pytest.mark.parametrize("name", MEASURES)
def test_clean_input_passes(name):
    t = grid(20e-9, seed=5)
    v, _ = square(t, delay=20e-12)
    MEASURES[name](t, v)


@pytest.mark.parametrize("case", GARBLED)
@pytest.mark.parametrize("name", MEASURES)
def test_garbled_input_raises(name, case):
    (t, v), window = GARBLED[case]
    with pytest.raises(ValueError):
        MEASURES[name](t, v, **window)


@pytest.mark.parametrize("name", ["frequency", "plateau_frequency", "period_jitter", "duty", "phase_lag", "phase_lag_differential", "spur_dbc"])
def test_one_crossing_is_no_period(name):
    t = grid(20e-9, seed=5)
    v, _ = square(t, delay=20e-12)
    with pytest.raises(ValueError):
        MEASURES[name](t, v, start=10e-9, stop=10.2e-9)


@pytest.mark.parametrize("times, errors, options", [
    ([], [], {}),
    (None, [1e-12], {}),
    ([0.0, 1e-9], [1e-12], {}),
    ([0.0, 1e-9], [1e-12, np.nan], {}),
    ([1e-9, 0.0], [1e-12, 1e-12], {}),
    ([0.0, 1e-9], [1e-12, 1e-12], {"count": 0}),
    ([0.0, 1e-9], [1e-12, 1e-12], {"count": 1.5}),
    ([0.0, 1e-9], [1e-12, 1e-12], {"tolerance": -1e-12}),
    ([0.0, 1e-9], [1e-12, 1e-12], {"tolerance": np.nan}),
])
def test_locked_at_rejects(times, errors, options):
    with pytest.raises(ValueError):
        measure.locked_at(times, errors, **options)


@pytest.mark.parametrize("ripple, kvco, offset", [
    (0.0, KVCO, FO), (5e-3, 0.0, FO), (5e-3, KVCO, 0.0), (np.nan, KVCO, FO), (5e-3, KVCO, None),
])
def test_spur_from_ripple_rejects(ripple, kvco, offset):
    with pytest.raises(ValueError):
        measure.spur_from_ripple(ripple, kvco, offset)
