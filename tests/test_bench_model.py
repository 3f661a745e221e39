import numpy as np
import pytest

from ondaq import bench_model, sim


def test_worst_bandwidth_in_both_orders():
    assert bench_model.worst_bandwidth([9e6, 11.5e6, 10e6]) == 11.5e6
    assert bench_model.worst_bandwidth([10e6, 11.5e6, 9e6]) == 11.5e6
    assert bench_model.worst_bandwidth([7e6, 13.5e6]) == 13.5e6
    assert bench_model.worst_bandwidth([13.5e6, 7e6]) == 13.5e6


def test_window_response_widens_with_the_slope():
    gains = bench_model.model.scaled(18, -0.75e9)
    found = bench_model.window_response(gains, [-1.0e9, -0.75e9, -0.5e9])
    assert found[0][0] > found[1][0] > found[2][0]
    assert found[2][1] > found[0][1]
    with pytest.raises(ValueError):
        bench_model.window_response(gains, [])


def test_window_response_counts_a_turning_curve_as_open():
    gains = bench_model.model.scaled(18, -0.75e9)
    found = bench_model.window_response(gains, [0.3e9, -0.75e9, 0.0])
    assert found[0] == (0.0, None) and found[2] == (0.0, None)
    assert found[1][0] > 5e6
    assert bench_model.worst_peaking(found) == float("inf")
    assert bench_model.worst_peaking(found[1:2]) == found[1][1]
    with pytest.raises(ValueError):
        bench_model.worst_peaking([])


def test_worst_peaking_in_both_orders():
    assert bench_model.worst_peaking([(9e6, 0.7), (11e6, 1.2)]) == 1.2
    assert bench_model.worst_peaking([(11e6, 1.2), (9e6, 0.7)]) == 1.2


def test_short_frequency_reads_a_period_and_a_half():
    t = np.linspace(0, 1e-9, 5001)
    wave = 0.35 + 0.3 * np.sin(2 * np.pi * 2.7e9 * t + 0.4)
    assert bench_model.short_frequency(t, wave, 0.35, 0.2e-9, 0.8e-9) == pytest.approx(2.7e9, rel=1e-3)
    wave = 0.35 + 0.3 * np.sin(2 * np.pi * 5.4e9 * t + 0.4)
    assert bench_model.short_frequency(t, wave, 0.35, 0.2e-9, 0.8e-9) == pytest.approx(5.4e9, rel=1e-3)


def test_short_frequency_fails_without_a_period():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(sim.SimulationError):
        bench_model.short_frequency(t, np.full_like(t, 0.7), 0.35, 0.2e-9, 0.8e-9)


def test_fit_band_finds_lock_point_and_local_slope():
    levels = [0.21, 0.315, 0.42]
    curve = np.poly1d([2.0e9, -2.5e9, 5.0e9])
    band = bench_model.fit_band(levels, [curve(v) for v in levels], curve(0.26), 18)
    assert band["brackets"]
    assert band["vctl"] == pytest.approx(0.26, abs=1e-6)
    assert band["kvco"] == pytest.approx(curve.deriv()(0.26), rel=1e-6)
    assert band["window_kvco"] == pytest.approx((curve(0.42) - curve(0.21)) / 0.21)
    missed = bench_model.fit_band(levels, [curve(v) for v in levels], curve(0.21) + 1e8, 18)
    assert not missed["brackets"] and missed["vctl"] == 0.21


def test_fit_band_slopes_across_the_inner_window_and_icp_code():
    # a cubic tuning curve read at the five taps: the slopes between vtl and vth come back
    levels = [0.21, 0.266, 0.315, 0.364, 0.42]
    curve = np.poly1d([4.0e9, -2.0e9, -0.9e9, 4.9e9])
    band = bench_model.fit_band(levels, [curve(v) for v in levels], curve(0.30), 18)
    assert band["vctl"] == pytest.approx(0.30, abs=1e-6)
    assert band["inner"][0] == pytest.approx(0.266) and band["inner"][-1] == pytest.approx(0.364)
    assert band["inner_kvco"] == pytest.approx(curve.deriv()(band["inner"]), rel=1e-6)
    spread = 512 * (curve(0.21) - curve(0.42)) / (18 * 250e6)
    assert band["spread"] == pytest.approx(spread)
    assert 21 < spread < 23 and band["icp_code"] == int(np.floor(512 / spread + 0.5))
    # the same curve at N = 12 spreads the counts more, so the code falls
    assert bench_model.fit_band(levels, [curve(v) for v in levels], curve(0.30), 12)["icp_code"] < band["icp_code"]


def test_fit_band_refuses_a_short_read():
    with pytest.raises(ValueError):
        bench_model.fit_band([0.21, 0.42], [4.6e9, 4.4e9], 4.5e9, 18)


def test_tuning_keeps_its_sign_outside_the_window():
    levels = [0.21, 0.315, 0.42]
    fit = np.polyfit(levels, [4.567e9, 4.446e9, 4.386e9], 2)
    frequency = bench_model.tuning(fit, levels)
    assert frequency(0.42) == pytest.approx(np.polyval(fit, 0.42))
    assert frequency(0.6) < frequency(0.5) < frequency(0.42)
    assert frequency(0.0) > frequency(0.1) > frequency(0.21)


def test_fourier_fit_recovers_an_isf():
    phases = (np.arange(30) * 0.618) % 1.0
    isf = 0.1 + 0.5 * np.sin(2 * np.pi * phases) - 0.2 * np.cos(4 * np.pi * phases)
    fitted = bench_model.fourier_fit(phases, isf)
    x = np.linspace(0, 1, 7)
    assert fitted(x) == pytest.approx(0.1 + 0.5 * np.sin(2 * np.pi * x) - 0.2 * np.cos(4 * np.pi * x), abs=1e-9)


def synthetic_divider(lag, periods, edges_per_band=2):
    """ck_i rising edges through bands of the given periods, and ck_div edges lag after some."""
    clock, div_edges, now = [], [], 0.0
    for period in periods:
        for k in range(40):
            now += period
            clock.append(now)
            if k in (15, 33)[:edges_per_band]:
                div_edges.append(now + lag)
    return np.array(clock), np.array(div_edges)


@pytest.mark.parametrize("lag", [174e-12, 244e-12, 60e-12])
def test_divider_lag_beyond_a_period(lag):
    clock, div_edges = synthetic_divider(lag, [333e-12, 267e-12, 222e-12])
    assert bench_model.divider_lag(clock, div_edges) == pytest.approx(lag, abs=0.5e-12)
    # the same bands in the other order
    clock, div_edges = synthetic_divider(lag, [222e-12, 267e-12, 333e-12])
    assert bench_model.divider_lag(clock, div_edges) == pytest.approx(lag, abs=0.5e-12)


def test_divider_lag_fails_without_edges():
    with pytest.raises(sim.SimulationError):
        bench_model.divider_lag(np.array([1e-9, 1.2e-9]), np.array([0.5e-9]))
