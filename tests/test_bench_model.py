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
    # bandsearch counts ck_half, so the spread does not depend on N
    spread = 512 * (curve(0.21) - curve(0.42)) / (2 * 250e6)
    assert band["spread"] == pytest.approx(spread)
    assert 190 < spread < 205 and band["icp_code"] == bench_model.ICP_CODE
    # the counts no longer move icp: N = 12 keeps the same code
    assert bench_model.fit_band(levels, [curve(v) for v in levels], curve(0.30), 12)["icp_code"] == band["icp_code"]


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


def test_pump_current_follows_vctl_between_the_levels():
    currents = bench_model.pump_current([0.25, 0.266, 0.315, 0.364, 0.4], [0.266, 0.364], [20e-6, 10e-6])
    assert currents == pytest.approx([20e-6, 20e-6, 15e-6, 10e-6, 10e-6])
    # three levels, rising with vctl
    currents = bench_model.pump_current([0.29, 0.34], [0.266, 0.315, 0.364], [10e-6, 12e-6, 16e-6])
    assert currents == pytest.approx([11e-6, 14e-6], rel=0.02)
    with pytest.raises(ValueError):
        bench_model.pump_current([0.3], [0.364, 0.266], [2e-6, 1e-6])
    with pytest.raises(ValueError):
        bench_model.pump_current([0.3], [0.266, 0.364], [0.0, 1e-6])
    with pytest.raises(ValueError):
        bench_model.pump_current([0.3], [0.266, 0.364], [1e-6])


def test_edge_codes_keep_the_register_code():
    assert bench_model.edge_codes(20.48) == {"nominal": bench_model.ICP_CODE}
    assert bench_model.edge_codes(-20.48) == {"nominal": 16}


def test_window_response_takes_the_pump_current_at_each_point():
    gains = bench_model.model.scaled(18, -0.75e9)
    held = bench_model.window_response(gains, [-0.75e9, -0.75e9])
    found = bench_model.window_response(gains, [-0.75e9, -0.75e9], [gains.icp / 2, gains.icp * 2])
    assert found[0][0] < held[0][0] < found[1][0]
    with pytest.raises(ValueError):
        bench_model.window_response(gains, [-0.75e9, -0.75e9], [gains.icp])


def test_line_segments_step_each_line_both_ways():
    segments = bench_model.line_segments(10e-9, segment=2e-9, step=2e-3)
    assert segments[0] == (None, 0.0, 10e-9, 12e-9)
    assert [(line, delta) for line, delta, _, _ in segments[1:]] == [
        ("vbm", 2e-3), ("vbm", -2e-3), ("vba", 2e-3), ("vba", -2e-3), ("vbl", 2e-3), ("vbl", -2e-3)]
    assert segments[-1][3] == pytest.approx(24e-9)
    wave = bench_model.step_wave("vba", segments, edge=10e-12)
    assert "0.002" in wave and "-0.002" in wave
    assert wave.count(" 0.002") == 2 and wave.count("-0.002") == 2
    assert "1.6e-08 0" in wave and "2e-08 0" in wave


def synthetic_steps(sensitivity, f0=4.3e9):
    """A differential clock whose frequency moves by f0*sensitivity*step in each segment."""
    segments = bench_model.line_segments(0.0, segment=2.5e-9, step=2e-3)
    t = np.arange(0, segments[-1][3], 0.5e-12)
    frequency = np.full_like(t, f0)
    for line, delta, start, stop in segments:
        if line:
            frequency[(t >= start) & (t < stop)] = f0 * (1 + sensitivity[line] * delta)
    phase = 2 * np.pi * np.cumsum(frequency) * 0.5e-12
    return t, 0.2 * np.sin(phase), segments


def test_line_sensitivity_reads_each_line_with_its_sign():
    sensitivity = {"vbm": -7.85, "vba": 1.82, "vbl": -3.3}
    t, clock, segments = synthetic_steps(sensitivity)
    found = bench_model.line_sensitivity(t, clock, segments)
    assert found["f_hz"] == pytest.approx(4.3e9, rel=1e-5)
    for line, value in sensitivity.items():
        assert found[line] == pytest.approx(value, rel=0.02)


def test_line_sensitivity_fails_without_a_plain_segment_or_a_clock():
    t, clock, segments = synthetic_steps({"vbm": -7.85, "vba": 1.82, "vbl": -3.3})
    with pytest.raises(ValueError):
        bench_model.line_sensitivity(t, clock, segments[1:])
    with pytest.raises(ValueError):
        bench_model.line_sensitivity(t, clock, segments[:2])
    with pytest.raises(sim.SimulationError):
        bench_model.line_sensitivity(t, np.zeros_like(t) + 0.1, segments)


def test_split_ring_lines_moves_only_the_ring_gates():
    text = "xsplit a b vbm vba vbl vdd vss split\nxring p n vctl vbm vba vbl vring vss ring8\n.end"
    moved = bench_model.split_ring_lines(text).splitlines()
    assert moved[0] == "xsplit a b vbm vba vbl vdd vss split"
    assert moved[1] == "xring p n vctl vbm_ring vba_ring vbl_ring vring vss ring8"
    with pytest.raises(sim.SimulationError):
        bench_model.split_ring_lines("xsplit a b vbm vba vbl vdd vss split\n.end")
    with pytest.raises(sim.SimulationError):
        bench_model.split_ring_lines("xring p n vctl vbm vba vring vss ring8\n")


RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.xsplit.n37\tvoltage-density
\t2\tonoise_n.xsplit.n37_id\tvoltage-density
\t3\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+03
\t3.0e-07
\t2.0e-07
\t4.0e-07
 1\t1.0e+04
\t1.5e-07
\t1.0e-07
\t2.0e-07
"""


def test_read_ascii_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = bench_model.read_ascii_raw(path)
    assert list(vectors) == ["frequency", "onoise_n.xsplit.n37", "onoise_n.xsplit.n37_id", "onoise_spectrum"]
    assert vectors["frequency"] == pytest.approx([1e3, 1e4])
    assert vectors["onoise_spectrum"] == pytest.approx([4e-7, 2e-7])
    assert list(bench_model.device_noise(vectors)) == ["n.xsplit.n37"]


@pytest.mark.parametrize("garbled", [RAW.replace("\t2.0e-07\n", "\tnan?\n", 1), RAW.replace("No. Points: 2", "No. Points: 3"),
                                     RAW.replace("Values:", "Numbers:"), RAW.replace("\t3\tonoise_spectrum\tvoltage-density\n", "")])
def test_read_ascii_raw_refuses_a_garbled_file(tmp_path, garbled):
    path = tmp_path / "noise.raw"
    path.write_text(garbled)
    with pytest.raises(sim.SimulationError):
        bench_model.read_ascii_raw(path)
    with pytest.raises(sim.SimulationError):
        bench_model.read_ascii_raw(tmp_path / "none.raw")


def test_device_noise_needs_a_device():
    with pytest.raises(sim.SimulationError):
        bench_model.device_noise({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


SPLIT = """.subckt split band0 trk0 bgood ibr vbm vba vbl vdd vss vctl
N1 ibr ibr vss vss nmos_lvt l=40n nfin=4
N30 vbm vbm vss vss nmos_lvt l=40n nfin=6
R2 nt ibs {100k*rfac} m=1
C22 ibs vss {10p*cfac} m=1
N86 nt lateb ibs vss nmos_lvt l=20n nfin=64
N37 rep vbl vdd vdd pmos_lvt l=150n nfin=12
N41 mir rep tail vss nmos_lvt l=20n nfin=12
N90 vi vctl sv vdd pmos_lvt l=40n nfin=4
R9 sv vdd {50k*rfac} m=1
R3 bgood late {10e6*rfac} m=1
.ends""".splitlines()


def test_split_groups_by_nets():
    groups = bench_model.split_groups(SPLIT)
    assert groups == {"n1": "mirrors", "n30": "mirrors", "r2": "slew_rc", "n86": "slew_rc", "n37": "replica",
                      "n41": "replica", "n90": "vtoi", "r9": "vtoi", "r3": "mirrors"}
    assert bench_model.group_of("n.xsplit.n37", groups) == "replica"
    assert bench_model.group_of("r.xsplit.r2", groups) == "slew_rc"
    assert bench_model.group_of("n.xbias.n8", groups) == "bias"
    assert bench_model.group_of("n.xring.x3.n5", groups) == "ring_loads"
    assert bench_model.group_of("r.rload_ibbi", groups) == "other"


def test_grouped_noise_adds_power():
    groups = {"r2": "slew_rc", "n86": "slew_rc", "n37": "replica"}
    totals = {"r.xsplit.r2": np.array([3.0, 1.0]), "n.xsplit.n86": np.array([4.0, 1.0]),
              "n.xsplit.n37": np.array([1.0, 2.0])}
    found = bench_model.grouped_noise(totals, groups)
    assert found["slew_rc"] == pytest.approx([25.0, 2.0])
    assert found["replica"] == pytest.approx([1.0, 4.0])


def test_wired_refuses_an_unwired_port(tmp_path):
    path = tmp_path / "split.spice"
    path.write_text("\n".join(SPLIT) + "\n")
    nodes = {port: port for port in "band0 trk0 bgood ibr vbm vba vbl vdd vss".split()}
    with pytest.raises(sim.SimulationError, match="vctl"):
        bench_model.wired(path, "split", "xsplit", nodes)
    line = bench_model.wired(path, "split", "xsplit", nodes | {"vctl": "vctl", "vss": "0"})
    assert line == "xsplit band0 trk0 bgood ibr vbm vba vbl vdd 0 vctl split"


LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[spec]]
name = "jitter"
corners = ["ss"]
[[spec]]
name = "bandwidth"
"""


def test_jitter_corners(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    assert bench_model.jitter_corners(path) == ["ss"]
    assert bench_model.jitter_corners(path, row="bandwidth") == ["tt", "ss"]
    with pytest.raises(sim.SimulationError):
        bench_model.jitter_corners(path, row="spur")
    with pytest.raises(sim.SimulationError):
        bench_model.jitter_corners(tmp_path / "none.toml")
    assert bench_model.jitter_corners() == ["ss"]


def test_split_groups_place_a_new_device_in_split_other():
    lines = SPLIT[:-1] + ["N95 odd vbl sv2 vss nmos_lvt l=20n nfin=2", "R12 odd node9 {10k*rfac} m=1",
                          "N96 ibcp pb2 vdd vdd pmos_lvt l=40n nfin=4", "N97 pb2 pb2 vdd vdd pmos_lvt l=40n nfin=4",
                          "N98 fine vctl sv vdd pmos_lvt l=40n nfin=4", "N99 sv cas vss vss nmos_lvt l=40n nfin=4",
                          ".ends"]
    groups = bench_model.split_groups(lines)
    assert groups["n95"] == "split_other" and groups["r12"] == "split_other"
    assert groups["n96"] == "mirrors" and groups["n97"] == "mirrors"
    assert groups["n98"] == "vtoi" and groups["n99"] == "vtoi"
    assert bench_model.group_of("n.xsplit.n95", groups) == "split_other"
    # a device the netlist does not list, or one inside a cell of the split, is never dropped
    assert bench_model.group_of("n.xsplit.n200", groups) == "split_other"
    assert bench_model.group_of("n.xsplit.x1.mn0", groups) == "split_other"


def test_split_groups_place_every_device_of_the_present_split():
    groups = bench_model.split_groups(bench_model.bench_ring.subckt_lines(None, "split"))
    assert groups and "split_other" not in groups.values()


def test_instances_follow_the_ports_of_the_netlists(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt split band4 band3 band2 band1 band0 trk5 trk4 trk3 trk2 trk1 trk0 bgood ibr vctl ibcp "
                    "vbm vba vbl vdd vss\nN1 ibr ibr vss vss nmos_lvt l=40n nfin=4\n.ends\n"
                    ".subckt bias en ibr ibbi ibbq ibb3 vlo vtl vmid vth vhi bgood vdd vss\n.ends\n"
                    ".subckt cp up upb dn dnb icp4 icp3 icp2 icp1 icp0 frc1 frc0 ibcp vctl vlo vmid vhi vdd vss\n.ends\n")
    assert bench_model.pump_feeder(path) == "split"
    line = bench_model.split_line(path, 23, 32)
    assert line.split()[12:17] == ["bgood", "ibr", "vctl", "ibcp", "vbm"]
    assert line.split()[1:6] == ["tie_one", "tie_zero", "tie_one", "tie_one", "tie_one"]
    assert "ibcp" not in bench_model.bias_line(path)
    assert not any("rload_ibcp" in line for line in bench_model.bias_path(path, 23, 32))
    assert any(line.startswith("rload_ibcp ibcp ") for line in bench_model.bias_path(path, 23, 32, pump=False))
    controls = bench_model.pump_controls(21, 1, 0)
    assert bench_model.pump_line(path, controls).split()[1:10] == ["one", "zero", "zero", "one", "one", "zero", "one",
                                                                   "zero", "one"]
    # the present split delivers ibcp, so it feeds the pump
    assert bench_model.pump_feeder(None) == "split"


def test_open_loop_with_the_tuning_pole_matches_the_sampled_charge():
    gains = bench_model.model.scaled(18, -0.75e9, div_delay=0.2e-9)
    tau = 1 / (2 * np.pi * 150e6)
    loop = bench_model.open_loop(gains, tau)
    period = gains.period
    _, response = bench_model.control.impulse_response(loop, T=np.arange(12) * period)
    # python-control gives the discrete impulse an area of one, a sample of 1/T
    response = np.ravel(response) * period

    # the count's move k cycles after a unit charge, from vctl through one pole, integrated finely
    total = gains.c1 + gains.c2
    filter_tau = gains.r1 * gains.c1 * gains.c2 / total
    settled = gains.r1 * gains.c1 ** 2 / total ** 2
    t = np.linspace(0, 12 * period, 240001)
    vctl = 1 / total + settled / filter_tau * np.exp(-t / filter_tau)
    frequency = np.zeros_like(t)
    dt = t[1] - t[0]
    for k in range(1, t.size):
        frequency[k] = frequency[k - 1] + dt * ((vctl[k - 1] + vctl[k]) / 2 - frequency[k - 1]) / tau
    count = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2) * dt])
    gain = gains.icp * abs(gains.kvco) / (gains.n * gains.f_ref)
    expected = [gain * np.interp(k * period - gains.div_delay, t, count) for k in range(1, 12)]
    assert response[1:12] == pytest.approx(expected, rel=2e-3)


def test_bandwidth_with_the_tuning_pole():
    gains = bench_model.model.scaled(18, -0.75e9, div_delay=0.2e-9)
    plain = bench_model.model.bandwidth_peaking(gains)
    assert bench_model.bandwidth_peaking(gains, 0.0) == plain
    assert bench_model.bandwidth_peaking(gains, 1e-15) == plain
    near = bench_model.bandwidth_peaking(gains, 1 / (2 * np.pi * 10e9))
    assert near == pytest.approx(plain, rel=2e-3)
    slow = bench_model.bandwidth_peaking(gains, 1 / (2 * np.pi * 100e6))
    assert slow[0] > plain[0] and slow[1] > plain[1]


def synthetic_step(tau, f0=4.0e9, f1=4.4e9, step_at=1e-9, stop=3e-9):
    """Rising edges of a clock whose frequency moves from f0 to f1 through one pole at step_at."""
    t = np.arange(0, stop, 0.1e-12)
    after = np.clip(t - step_at, 0, None)
    phase = f0 * t + (f1 - f0) * (after - tau * (1 - np.exp(-after / tau)))
    edges = t[np.nonzero(np.diff(np.floor(phase + 0.3)) > 0)[0] + 1]
    return edges[edges > step_at - 0.4e-9]


@pytest.mark.parametrize("tau", [40e-12, 160e-12, 0.8e-9])
def test_tuning_pole_reads_the_time_constant(tau):
    found = bench_model.tuning_pole(synthetic_step(tau), 1e-9)
    assert found["tau"] == pytest.approx(tau, rel=0.1)
    assert found["f_after"] == pytest.approx(4.4e9, rel=2e-3)
    assert not found["bound"]


def test_tuning_pole_of_a_fast_path_is_the_bound():
    found = bench_model.tuning_pole(synthetic_step(1e-13), 1e-9)
    assert found["tau"] < 10e-12
    with pytest.raises(bench_model.sim.SimulationError):
        bench_model.tuning_pole(synthetic_step(1e-10)[:3], 1e-9)


def test_core_plan_adds_the_pole_step_after_the_first_band():
    levels = [0.2, 0.25, 0.3, 0.35, 0.4]
    plain = bench_model.core_plan([10, 14], levels, 5.8e-9)
    stepped = bench_model.core_plan([10, 14], levels, 5.8e-9, pole=True)
    assert plain[4] is None
    assert stepped[3] == pytest.approx(plain[3] + bench_model.POLE_HOLD)
    assert stepped[4] == pytest.approx(5.8e-9 + 5 * bench_model.PLATEAU + 10e-12)
    # after the pole's step to vlo the next band rises again
    assert sorted(read[:2] for read in stepped[2]) == sorted(read[:2] for read in plain[2])
    assert [read[1] for read in stepped[2]][5:] == [0, 1, 2, 3, 4]


def test_plateau_frequency_cancels_alternating_periods():
    # rising edges alternate 5 % long and short periods about 3.1 GHz, falling edges the other way
    period, t = 1 / 3.1e9, np.arange(0, 3e-9, 0.2e-12)
    wobble = 0.05 * period / (2 * np.pi) * np.sin(np.pi * t / period)
    wave = 0.35 + 0.3 * np.sin(2 * np.pi * (t + wobble) / period)
    assert bench_model.plateau_frequency(t, wave, 0.35, 0.2e-9, 2.9e-9) == pytest.approx(3.1e9, rel=2e-3)
    with pytest.raises(bench_model.sim.SimulationError):
        bench_model.plateau_frequency(t, wave, 0.35, 1e-9, 1.2e-9)


def test_core_plan_alternates_the_level_order():
    levels = [0.2, 0.25, 0.3, 0.35, 0.4]
    wave, _, reads, _, _ = bench_model.core_plan([10, 14, 18], levels, 9e-9)
    assert [read[1] for read in reads] == [0, 1, 2, 3, 4, 4, 3, 2, 1, 0, 0, 1, 2, 3, 4]
    assert wave.split()[1] == "0.2"
    steps = np.abs(np.diff([float(x) for x in wave.split()[1::2]]))
    assert steps.max() == pytest.approx(0.05)

def test_seed_nodeset_takes_the_last_row_of_the_undriven_nodes(tmp_path):
    path = tmp_path / "seed.txt"
    path.write_text(" time vdd vctl xcp.vrep n.xcp.n15#di vhold#branch xcp.x1.x_pm%y.2 bgood\n"
                    " 0 0 0 0 0 0 0 0\n"
                    " 2e-8 0.7 0.315 0.61 0.7 -1e-6 0.3 0.699\n")
    deck = "vdd vdd 0 {vdd}\nvhold vctl 0 0.315\nbc_up c_up 0 v = 0.7\nxcp a b cp\n"
    lines = bench_model.seed_nodeset(path, deck)
    assert lines == [".nodeset v(xcp.vrep)=0.61 v(bgood)=0.699"]


def test_seed_nodeset_refuses_a_missing_or_short_file(tmp_path):
    with pytest.raises(sim.SimulationError):
        bench_model.seed_nodeset(tmp_path / "absent.txt", "")
    path = tmp_path / "seed.txt"
    path.write_text(" time vdd\n")
    with pytest.raises(sim.SimulationError):
        bench_model.seed_nodeset(path, "")
