import re

import numpy as np
import pytest

from ondaq import model


def textbook(icp, kvco, n, r1, c1):
    """Second-order type-II loop: -3 dB bandwidth (Hz) and peaking (dB) from the usual closed forms."""
    wn = np.sqrt(icp * abs(kvco) * 2 * np.pi / (n * c1))
    zeta = r1 * c1 * wn / 2
    a = 1 + 2 * zeta ** 2
    bandwidth = wn * np.sqrt(a + np.sqrt(a ** 2 + 1)) / (2 * np.pi)
    peak = wn ** 2 / (4 * zeta ** 2) * (np.sqrt(1 + 8 * zeta ** 2) - 1)
    s = 1j * np.sqrt(peak)
    h = (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)
    return bandwidth, 20 * np.log10(abs(h))


def fast_sampling(**extra):
    # a 5 GHz reference and a vanishing C2 leave the textbook second-order loop
    values = dict(n=18, icp=50e-6, kvco=-0.75e9, f_ref=5e9, c2=model.C1 / 1e4) | extra
    return model.Gains(**values)


def test_bandwidth_and_peaking_match_the_second_order_loop():
    gains = fast_sampling()
    bandwidth, peaking = model.bandwidth_peaking(gains)
    expected_bw, expected_peaking = textbook(gains.icp, gains.kvco / (2 * np.pi), gains.n, gains.r1, gains.c1)
    assert bandwidth == pytest.approx(expected_bw, rel=0.01)
    assert peaking == pytest.approx(expected_peaking, rel=0.01)


def test_bandwidth_follows_loop_gain():
    low = model.bandwidth_peaking(fast_sampling(icp=25e-6))[0]
    high = model.bandwidth_peaking(fast_sampling(icp=100e-6))[0]
    assert low < model.bandwidth_peaking(fast_sampling())[0] < high


def test_sampling_lag_widens_the_loop():
    # at 250 MHz the bandwidth is about 10 % above the continuous loop's, with more peaking
    continuous = model.bandwidth_peaking(fast_sampling())
    sampled = model.bandwidth_peaking(fast_sampling(f_ref=250e6))
    assert 1.05 < sampled[0] / continuous[0] < 1.15
    assert sampled[1] > continuous[1] + 0.01


def test_spreads_of_ck_div_and_ck_half():
    # 0.75 GHz/V over 0.21 V: 17.92 edges of ck_div at N = 18 and 161.28 of ck_half at any N
    assert model.count_spread(18, 4.5e9 + 0.1575e9, 4.5e9) == pytest.approx(17.92)
    assert model.half_spread(4.5e9 + 0.1575e9, 4.5e9) == pytest.approx(161.28)


def test_ratio_and_self_biased_gain():
    assert model.ratio(16) == 1.0
    assert model.ratio(0) == 0.75 and model.ratio(31) == pytest.approx(1 + 15 / 64)
    with pytest.raises(ValueError):
        model.ratio(32)
    # with Icp and Kvco both taken from I, the loop gain holds as I moves
    for current in (15e-6, 20e-6, 25e-6):
        n, f = 18, 4.5e9
        kvco = -model.EXPONENT * f / (current * 50e3)
        gains = model.Gains(n=n, icp=2.5 * current, kvco=kvco)
        assert model.loop_gain(gains) == pytest.approx(model.self_biased_loop_gain(2.5, 20e3 / 50e3))


def test_scaled_takes_the_register_code():
    # the search leaves icp at the ICP register's reset, whatever Kvco the counts show
    assert model.scaled(18, -0.75e9).icp == pytest.approx(50e-6)
    assert model.scaled(12, -30e9).icp == pytest.approx(50e-6)
    assert model.scaled(12, -30e9, code=0).icp == pytest.approx(50e-6 * 0.75)
    with pytest.raises(ValueError):
        model.scaled(18, -0.75e9, code=32)


def test_former_icp_code_and_follow():
    assert model.icp_code(20.48) == 25
    assert model.icp_code(2.0, product=49) == 25
    assert model.icp_code(2000.0) == 1
    assert model.icp_code(0.0) == 31
    assert model.icp_code(10.0, top=63) == 51
    assert model.followed_icp(14, 42, rate=26) == 30
    assert model.followed_icp(48, 32) == 31
    with pytest.raises(ValueError):
        model.followed_icp(20, 64)


def test_step_response_sign_and_settling():
    gains = model.scaled(18, -0.75e9)
    errors = model.step_response(gains, 30e-12, 150)
    assert errors[0] == pytest.approx(-30e-12, abs=1e-15)
    assert errors[1] > errors[0]
    assert abs(errors[-1]) < 0.3e-12


def test_time_domain_matches_z_domain():
    gains = model.scaled(14, -0.9e9, div_delay=120e-12)
    sampled = model.step_response(gains, 20e-12, 40)
    linear = model.linear_step_response(gains, 20e-12, 40)
    assert np.max(np.abs(sampled - linear)) < 0.2e-12


def test_wrong_kvco_sign_runs_away():
    gains = model.scaled(18, -0.75e9)
    gains.kvco = +0.75e9
    errors = model.step_response(gains, 30e-12, 30)
    assert abs(errors[-1]) > 30e-12


def test_dead_zone_leaves_a_small_step_uncorrected():
    gains = model.scaled(18, -0.75e9, dead_zone=5e-12)
    errors = model.step_response(gains, 3e-12, 20)
    assert errors[-1] == pytest.approx(-3e-12, abs=1e-14)
    assert model.step_response(gains, 30e-12, 300)[-1] == pytest.approx(5e-12, abs=0.1e-12)


def test_counts_follow_frequency_with_the_pump_off():
    gains = model.scaled(18, -0.75e9, vctl0=0.3)
    loop = model.SampledLoop(gains, 0.3)
    loop.vctl = 0.3 - 0.05 * 4.5e9 / 0.75e9
    counts = [loop.cycle(pump=False)[0] for _ in range(200)]
    assert sum(counts) == pytest.approx(200 * 1.05, abs=1)
    assert loop.frequency == pytest.approx(4.725e9)


def test_ring_noise_with_the_loop_open():
    # with a negligible pump the ring's 1/f^2 noise passes unshaped: A*(1/f1 - 1/f2) rad^2
    gains = model.scaled(18, -0.75e9)
    gains.icp = 1e-15
    density = 2 * 10 ** (-80 / 10) * 1e12
    ring = model.NoiseSource("ring", "ring", lambda f: density / f ** 2)
    total, shares = model.jitter(gains, [ring], 1e6, 100e6)
    expected = np.sqrt(density * (1 / 1e6 - 1 / 100e6)) / (2 * np.pi * 4.5e9)
    assert total == pytest.approx(expected, rel=0.01)
    assert shares["ring"] == pytest.approx(total)


def test_shares_add_in_power():
    gains = model.scaled(18, -0.75e9)
    sources = [model.NoiseSource("ring", "ring", lambda f: 1e-8 * (1e6 / f) ** 2),
               model.NoiseSource("div", "timing", lambda f: np.full_like(f, 1e-34)),
               model.resistor_source(gains, 125)]
    total, shares = model.jitter(gains, sources)
    assert total == pytest.approx(np.sqrt(sum(value ** 2 for value in shares.values())))
    assert shares["ring"] > shares["r1"] > 0


def test_bad_inputs_fail():
    gains = model.scaled(18, -0.75e9)
    with pytest.raises(ValueError):
        model.jitter(gains, [model.NoiseSource("x", "nonsense", lambda f: f)])
    with pytest.raises(ValueError):
        model.jitter(gains, [model.NoiseSource("x", "ring", lambda f: np.full_like(f, np.nan))])
    with pytest.raises(ValueError):
        model.jitter(gains, [], f_high=200e6)


def test_search_cycles():
    wait = model.rtl_parameter("bandsearch", "FORCE_SETTLE")
    assert model.search_cycles(0) == (8 * 16, 5 * 64, 2 * (wait + 512 + 5))
    ramp, counts, kvco = model.search_cycles(31)
    assert ramp == 8 * 31 and counts == 320


def test_search_cycles_follow_the_rtl(monkeypatch, tmp_path):
    text = (model.RTL / "bandsearch.sv").read_text()
    (tmp_path / "bandsearch.sv").write_text(re.sub(r"FORCE_SETTLE\s*=\s*\d+", "FORCE_SETTLE = 100", text))
    monkeypatch.setattr(model, "RTL", tmp_path)
    assert model.search_cycles(0)[2] == 2 * (100 + 512 + 5)
    (tmp_path / "bandsearch.sv").write_text(re.sub(r"parameter int FORCE_SETTLE.*\n", "", text))
    with pytest.raises(ValueError):
        model.search_cycles(0)


def test_rtl_holds_the_same_counts():
    assert 1 << model.rtl_parameter("bandsearch", "KVCO_LOG2") == model.KVCO_COUNT
    assert model.rtl_parameter("bandsearch", "READ_WAIT") == model.COUNT_READ
    assert model.rtl_parameter("bandsearch", "COUNT_BITS") == model.COUNTER_BITS


def test_string_step_is_the_divider_into_c1():
    # with C2 negligible, vctl = tap + (vC1 - tap) Rth/(Rth + R1) and C1 relaxes with (Rth + R1) C1
    r1, c1, c2, rth, tap = 20e3, 9.5e-12, 1e-18, 60e3, 0.21
    v1 = v2 = 0.315
    tau = (rth + r1) * c1
    for duration in (64e-9, 1e-6):
        plate, vctl, _ = model.string_step(r1, c1, c2, tap, rth, v1, v2, duration)
        expected_plate = tap + (v1 - tap) * np.exp(-duration / tau)
        assert plate == pytest.approx(expected_plate, abs=1e-6)
        assert vctl == pytest.approx(tap + (expected_plate - tap) * rth / (rth + r1), abs=1e-6)


def test_string_step_integral_and_current():
    r1, c1, c2, rth, tap = 20e3, 9.5e-12, 190e-15, 600.0, 0.21
    plate, vctl, _ = model.string_step(r1, c1, c2, tap, rth, 0.3, 0.25, 5e-6, current=20e-6)
    assert plate == pytest.approx(tap + 20e-6 * rth, abs=1e-5)
    assert vctl == pytest.approx(tap + 20e-6 * rth, abs=1e-5)
    times = np.linspace(0, 40e-9, 4001)
    path = [model.string_step(r1, c1, c2, tap, rth, 0.3, 0.25, t, current=20e-6)[1] for t in times]
    assert model.string_step(r1, c1, c2, tap, rth, 0.3, 0.25, 40e-9, current=20e-6)[2] == pytest.approx(
        np.trapezoid(path, times), rel=1e-4)


def test_sampled_loop_with_the_string_and_no_pump():
    gains = model.scaled(18, -0.75e9)
    loop = model.SampledLoop(gains, 0.3)
    loop.string = (0.21, 20e3)
    plate, vctl = 0.3, 0.3
    for _ in range(50):
        loop.cycle(pump=False)
        plate, vctl, _ = model.string_step(gains.r1, gains.c1, gains.c2, 0.21, 20e3, plate, vctl, gains.period)
    assert loop.vctl == pytest.approx(vctl, abs=1e-9)
    assert loop.v1 == pytest.approx(plate, abs=1e-9)


def test_frequency_noise_with_the_loop_open():
    # white fractional frequency noise S_y integrates to S_y*(1/f1 - 1/f2) rad^2 over (2 pi)^2 cycles
    gains = model.scaled(18, -0.75e9)
    gains.icp = 1e-15
    level = 1e-14
    line = model.NoiseSource("line", "frequency", lambda f: np.full_like(f, level))
    total, shares = model.jitter(gains, [line], 1e6, 100e6)
    expected = np.sqrt(level * (1 / 1e6 - 1 / 100e6)) / (2 * np.pi)
    assert total == pytest.approx(expected, rel=0.01)
    assert shares["line"] == pytest.approx(total)


def test_frequency_noise_is_high_passed():
    gains = model.scaled(18, -0.75e9)
    line = model.NoiseSource("line", "frequency", lambda f: np.full_like(f, 1e-14))
    f = np.array([20e3, 200e6 / 2])
    closed = model.output_phase_noise(gains, line, f)
    opened = (gains.n * gains.f_ref / f) ** 2 * 1e-14
    assert closed[0] < 1e-3 * opened[0]
    assert closed[1] == pytest.approx(opened[1], rel=0.5)
