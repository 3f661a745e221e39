import math

import numpy as np
import pytest

from ondaq import modes

COS1, COS3 = math.cos(math.pi / 8), math.cos(3 * math.pi / 8)


# linear growth

def test_growth_terms():
    g1, g2, load = 1e-3, 0.4e-3, 2e3
    assert modes.growth(modes.FAST, g1, g2, load) == pytest.approx(COS1 * g1 + COS3 * g2 - 1 / load, rel=1e-12)
    assert modes.growth(modes.SLOW, g1, g2, load) == pytest.approx(-COS3 * g1 + COS1 * g2 - 1 / load, rel=1e-12)
    assert modes.growth(modes.FAST, g1, g2, load, capacitance=10e-15) == pytest.approx(
        (COS1 * g1 + COS3 * g2 - 1 / load) / 10e-15, rel=1e-12)


def test_slow_mode_cannot_start_without_aux():
    assert modes.growth(modes.SLOW, 5e-3, 0.0, 1e9) < 0
    assert modes.growth(modes.FAST, 5e-3, 0.0, 1e9) > 0


def test_linear_growth_rates_cross_at_2_41():
    g1, load = 1e-3, 1e3
    crossing = (1 + math.sqrt(2)) * g1
    difference = [modes.growth(modes.FAST, g1, g2, load) - modes.growth(modes.SLOW, g1, g2, load)
                  for g2 in (0.99 * crossing, crossing, 1.01 * crossing)]
    assert difference[0] > 0 and difference[2] < 0
    assert abs(difference[1]) < 1e-12


# amplitudes and the stability condition

def test_free_running_amplitude():
    # main pair alone, a1 = 1 mS, a3 = -1 mS/V^2, R = 2 k
    square = modes.amplitude_squared(modes.FAST, 1e-3, -1e-3, 0.0, 0.0, 2e3)
    assert square == pytest.approx(4 / 3 * (COS1 - 0.5) / COS1, rel=1e-9)
    assert square == pytest.approx(0.61174, rel=1e-4)
    assert modes.amplitude_squared(modes.SLOW, 1e-3, -1e-3, 0.0, 0.0, 2e3) == 0


def test_steady_state_zeroes_the_rate():
    cell = (1e-3, -1e-3, 0.8e-3, -0.6e-3, 1.5e3)
    square = modes.amplitude_squared(modes.FAST, *cell)
    fast, slow = modes.rates((square, 0.0), *cell)
    assert abs(fast) < 1e-15 and slow == 0
    fast, _ = modes.rates((1.1 * square, 0.0), *cell)
    assert fast < 0


def test_boundary_known_answer():
    # a1m = 3 mS (1 - s), a1a = 3 mS s, both a3 = -1 mS/V^2, 1/R = 1 mS:
    # A_slow,0^2 = 2 A_fast,0^2 at s = 0.68678 (0.62756 if the factor 2 were lost)
    currents = [1e-6, 1e-3]
    main = modes.Pair(currents, [3e-3 * x / 1e-3 for x in currents], [-1e-3, -1e-3])
    aux = modes.Pair(currents, [3e-3 * x / 1e-3 for x in currents], [-1e-3, -1e-3])
    share = modes.boundary_share(main, aux, 1e3, 1e-3)
    assert share == pytest.approx(0.686785, abs=2e-4)


def test_invasion_sign_is_the_factor_two_rule():
    generator = np.random.default_rng(7)
    checked = 0
    for _ in range(400):
        a1m, a1a = generator.uniform(0.2e-3, 3e-3, 2)
        a3m, a3a = -generator.uniform(0.2e-3, 3e-3, 2)
        load = generator.uniform(300, 3000)
        fast = modes.amplitude_squared(modes.FAST, a1m, a3m, a1a, a3a, load)
        slow = modes.amplitude_squared(modes.SLOW, a1m, a3m, a1a, a3a, load)
        _, cubic = modes.conductances(modes.SLOW, a1m, a3m, a1a, a3a)
        if fast == 0 or slow == 0 or cubic >= 0 or abs(slow - 2 * fast) < 1e-3 * fast:
            continue
        assert modes.fast_holds(a1m, a3m, a1a, a3a, load) == (slow < 2 * fast)
        checked += 1
    assert checked > 50


def _ring(cell, load, seed_share, cycles=120):
    # Eight cubic stages in the time domain, aux from k-3 and one crossover
    a1m, a3m, a1a, a3a = cell
    capacitance = 10e-15
    stage = np.arange(8)

    def slope(v):
        main = np.concatenate(([-v[7]], v[:7]))
        aux = np.concatenate((-v[5:], v[:5]))
        return (-v / load - a1m * main - a3m * main ** 3 - a1a * aux - a3a * aux ** 3) / capacitance

    v = 0.05 * np.cos(stage * modes.FAST) + seed_share * 0.05 * np.cos(stage * modes.SLOW + 0.3)
    step = 2 * math.pi * capacitance / (COS3 * a1m + COS1 * a1a) / 100
    for _ in range(cycles * 100):
        k1 = slope(v)
        k2 = slope(v + step / 2 * k1)
        k3 = slope(v + step / 2 * k2)
        k4 = slope(v + step * k3)
        v = v + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    assert np.all(np.isfinite(v)), "the cubic ring ran past its fold"
    weight = {name: abs(np.sum(v * np.exp(-1j * stage * theta))) for name, theta in modes.MODES.items()}
    return max(weight, key=weight.get)


def test_boundary_against_time_domain_ring():
    a1, a3, load = 1e-3, -1e-3, 1 / 1.2e-3
    edge = next(g2 for g2 in np.arange(1.0, 4.0, 0.01) if not modes.fast_holds(a1, a3, g2 * a1, a3, load))
    # Far past the edge the slow mode's swing leaves the cubic's range, so stay within 10 %
    assert _ring((a1, a3, 0.9 * edge * a1, a3), load, 0.05) == "fast"
    assert _ring((a1, a3, 1.07 * edge * a1, a3), load, 0.05) == "slow"


# fits

def test_fit_cubic_recovers_coefficients():
    v = np.linspace(-0.3, 0.3, 61)
    a1, a3 = modes.fit_cubic(v, 2e-3 * v - 5e-3 * v ** 3)
    assert a1 == pytest.approx(2e-3, rel=1e-9)
    assert a3 == pytest.approx(-5e-3, rel=1e-9)
    a1, a3 = modes.fit_cubic(v, 2e-3 * v - 5e-3 * v ** 3 + 1e-3 * v ** 5, span=0.1)
    assert a3 == pytest.approx(-5e-3, rel=0.05)


def test_fit_rejects_an_inverted_or_expanding_pair():
    v = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(ValueError):
        modes.fit_cubic(v, -(2e-3 * v - 5e-3 * v ** 3))
    with pytest.raises(ValueError):
        modes.fit_cubic(v, 2e-3 * v + 5e-3 * v ** 3)


def test_pair_interpolates_square_law():
    pair = modes.Pair([1e-6, 16e-6], [1e-3, 4e-3], [-4e-3, -1e-3])
    a1, a3 = pair.at(4e-6)
    assert a1 == pytest.approx(2e-3, rel=1e-9)
    assert a3 == pytest.approx(-2e-3, rel=1e-9)
    assert pair.at(64e-6)[0] == pytest.approx(8e-3, rel=1e-9)
    assert pair.at(0.0) == (0.0, 0.0)


def test_frequency_at_the_fixed_point():
    # main pair alone: the compressed gain is 1/(R cos(pi/8)), so w = tan(pi/8) / (R C)
    frequency = modes.frequency(modes.FAST, 1e-3, -1e-3, 0.0, 0.0, 2e3, 10e-15)
    assert frequency == pytest.approx(math.tan(math.pi / 8) / (2e3 * 10e-15) / (2 * math.pi), rel=1e-9)
    assert frequency == pytest.approx(3.2962e9, rel=1e-4)


# garbled input

@pytest.mark.parametrize("cell", [
    (math.nan, -1e-3, 1e-3, -1e-3, 1e3),
    (1e-3, 0.0, 1e-3, -1e-3, 1e3),
    (1e-3, -1e-3, 1e-3, 1e-3, 1e3),
    (1e-3, -1e-3, 1e-3, -1e-3, 0.0),
    (1e-3, -1e-3, 1e-3, -1e-3, math.inf),
    (-1e-3, -1e-3, 1e-3, -1e-3, 1e3),
    ("1m", -1e-3, 1e-3, -1e-3, 1e3),
])
def test_garbled_cell_raises(cell):
    with pytest.raises(ValueError):
        modes.amplitude_squared(modes.FAST, *cell)
    with pytest.raises(ValueError):
        modes.invasion(*cell)


def test_garbled_sweep_raises():
    v = np.linspace(-0.3, 0.3, 61)
    i = 2e-3 * v - 5e-3 * v ** 3
    with pytest.raises(ValueError):
        modes.fit_cubic(v[:-1], i)
    bad = i.copy()
    bad[10] = math.nan
    with pytest.raises(ValueError):
        modes.fit_cubic(v, bad)
    with pytest.raises(ValueError):
        modes.fit_cubic(v[v > 0], i[v > 0])
    with pytest.raises(ValueError):
        modes.fit_cubic(v.reshape(61, 1), i)


def test_garbled_pair_table_raises():
    with pytest.raises(ValueError):
        modes.Pair([1e-6, 2e-6], [1e-3], [-1e-3, -1e-3])
    with pytest.raises(ValueError):
        modes.Pair([2e-6, 1e-6], [1e-3, 1e-3], [-1e-3, -1e-3])
    with pytest.raises(ValueError):
        modes.Pair([1e-6, 2e-6], [1e-3, 1e-3], [-1e-3, 1e-3])
    pair = modes.Pair([1e-6, 2e-6], [1e-3, 2e-3], [-1e-3, -1e-3])
    with pytest.raises(ValueError):
        modes.cell_at(1.2, pair, pair, 1e-6)
    with pytest.raises(ValueError):
        modes.boundary_share(pair, pair, 1e3, 1e-6, start=0.9)


def test_predict_boundary_on_exact_cubics():
    currents = [0.2e-3, 0.5e-3, 1e-3]
    v = np.linspace(-2, 2, 801)
    main = [3 * x * v - 1e-3 * v ** 3 for x in currents]
    aux = [3 * x * v - 1e-3 * v ** 3 for x in currents]
    # a1 = 3 mS at 1 mA falls linearly with current, a3 is fixed: the known answer above
    share, span, _, _ = modes.predict_boundary(currents, v, main, aux, 1e3, 1e-3)
    assert share == pytest.approx(0.686785, abs=2e-4)
    assert span == pytest.approx(modes.amplitude(modes.FAST, 3e-3 * (1 - share), -1e-3, 3e-3 * share, -1e-3, 1e3),
                                 rel=1e-3)
    ranged, _, _, _ = modes.predict_boundary(currents, v, main, aux, 1e3, 1e-3, method="range")
    assert ranged == pytest.approx(share, abs=5e-5)
    with pytest.raises(ValueError):
        modes.predict_boundary(currents[:2], v, main, aux, 1e3, 1e-3)
    with pytest.raises(ValueError):
        modes.predict_boundary(currents, v[:400], main, aux, 1e3, 1e-3)


def test_harmonic_fit():
    v = np.linspace(-0.5, 0.5, 1001)
    # exact on a cubic at any amplitude
    a1, a3 = modes.fit_cubic_at(v, 2e-3 * v - 5e-3 * v ** 3, 0.3)
    assert a1 == pytest.approx(2e-3, rel=1e-4) and a3 == pytest.approx(-5e-3, rel=1e-3)
    # a hard-switching pair: gain to its own mode 4 I / (pi A), mean small-signal gain small
    current = 1e-4 * np.tanh(v / 0.01)
    a1, a3 = modes.fit_cubic_at(v, current, 0.4)
    assert a1 + 0.75 * a3 * 0.4 ** 2 == pytest.approx(4e-4 / (math.pi * 0.4), rel=0.02)
    with pytest.raises(ValueError):
        modes.fit_cubic_at(v, current, 0.6)
    with pytest.raises(ValueError):
        modes.fit_cubic_at(v, -current, 0.4)


# bench measurements on synthetic rings

def _waves(theta, frequency, sign=1, stop=4e-9, swing=0.3):
    t = np.arange(0, stop, 1e-12)
    waves = {}
    for k in range(1, 9):
        v = swing * np.cos(sign * 2 * np.pi * frequency * t + k * theta)
        waves[f"ph{k}p"], waves[f"ph{k}n"] = 0.45 + v / 2, 0.45 - v / 2
    return t, waves


def test_classify_fast_and_slow():
    from ondaq import bench_ring
    t, waves = _waves(modes.FAST, 4e9)
    found = bench_ring.classify(t, waves, 1e-9, 4e-9)
    assert found["mode"] == "fast"
    assert found["iq_lag_deg"] == pytest.approx(90, abs=1)
    assert found["adjacent_lag_deg"] == pytest.approx(-157.5, abs=1)
    assert found["f_ghz"] == pytest.approx(4.0, rel=1e-3)
    # slow mode at 0.75 of the fast frequency, both rotation senses
    for sign in (1, -1):
        t, waves = _waves(modes.SLOW, 3e9, sign)
        assert bench_ring.classify(t, waves, 1e-9, 4e-9)["mode"] == "slow"
    # fast-mode spacing running backwards: stage 5 leads stage 1
    t, waves = _waves(modes.FAST, 4e9, -1)
    assert bench_ring.classify(t, waves, 1e-9, 4e-9)["mode"] == "other"
    t, waves = _waves(modes.FAST, 4e9, swing=1e-3)
    assert bench_ring.classify(t, waves, 1e-9, 4e-9)["mode"] == "none"


def test_overlap_picks_the_least_in_either_order():
    from ondaq import bench_ring
    slow_end = np.array([3.0, 3.4, 3.8, 4.2])
    fast_end = slow_end + 0.5
    # 0.1 GHz overlaps on 0.4 GHz steps, then one cut to 0.05 GHz on a 0.425 GHz step
    first = fast_end.copy()
    first[0] -= 0.05
    value, code = bench_ring.overlap_min_pct(first, slow_end)
    assert code == 0 and value == pytest.approx(100 * 0.05 / 0.425, rel=1e-9)
    last = fast_end.copy()
    last[2] -= 0.05
    value, code = bench_ring.overlap_min_pct(last, slow_end)
    assert code == 2 and value == pytest.approx(100 * 0.05 / 0.425, rel=1e-9)
    # a gap is a negative overlap
    gap = fast_end.copy()
    gap[1] = 3.7
    assert bench_ring.overlap_min_pct(gap, slow_end)[0] < 0


def test_bench_figures_reject_garbled_input():
    from ondaq import bench_ring
    with pytest.raises(ValueError):
        bench_ring.overlap_min_pct([3.5, math.nan], [3.0, 3.4])
    with pytest.raises(ValueError):
        bench_ring.overlap_min_pct([3.5, 3.9, 4.3], [3.0, 3.4])
    with pytest.raises(ValueError):
        bench_ring.overlap_min_pct([3.9, 3.5], [3.4, 3.0])
    with pytest.raises(ValueError):
        bench_ring.boundary_error_pct(math.nan, 0.7)
    with pytest.raises(ValueError):
        bench_ring.kvco_ghz_per_v([4.0], [3.5], 0.4, 0.2)
    assert bench_ring.boundary_error_pct(0.8, 0.7) == pytest.approx(12.5)
    assert bench_ring.boundary_error_pct(0.7, 0.8) == pytest.approx(100 / 7)


def test_kvco_and_mode_names():
    from ondaq import bench_ring
    assert bench_ring.kvco_ghz_per_v([4.0, 4.6], [3.6, 4.0], 0.2, 0.4) == pytest.approx([2.0, 3.0])
    assert bench_ring.mode_name(90, -157.5) == "fast"
    assert bench_ring.mode_name(90, -67.5) == "slow"
    assert bench_ring.mode_name(-90, 67.5) == "slow"
    # the same I-to-Q lag with the wrong adjacent phase is not the fast mode
    assert bench_ring.mode_name(90, 157.5) == "other"
    assert bench_ring.mode_name(-90, -157.5) == "other"
