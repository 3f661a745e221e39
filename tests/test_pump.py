import numpy as np
import pytest

from ondaq import bench_pump, sim

VDD = 0.7
ICP = 50e-6
RESET = 100e-12
LAG = 5e-12


def pulses(t, start, stop):
    return ((t >= start) & (t < stop)).astype(float)


def synthetic_transfer(dead=0.0, step=0.5e-12):
    """Ideal tri-state PFD and pump: both pulses end RESET after the later edge."""
    cycles = [0] * bench_pump.WARMUP + list(bench_pump.OFFSETS_PS)
    t = np.arange(0, 1e-9 + len(cycles) * bench_pump.T_REF, step)
    up, dn = np.zeros_like(t), np.zeros_like(t)
    up_late, dn_late = np.zeros_like(t), np.zeros_like(t)
    for cycle, offset in enumerate(cycles):
        ref = 1e-9 + cycle * bench_pump.T_REF
        fb = ref + offset * 1e-12
        end = max(ref, fb) + RESET
        up += pulses(t, ref, end)
        dn += pulses(t, fb, end)
        if abs(offset) >= dead:
            up_late += pulses(t, ref + LAG, end + LAG)
            dn_late += pulses(t, fb + LAG, end + LAG)
        else:
            up_late += pulses(t, ref + LAG, end + LAG)
            dn_late += pulses(t, ref + LAG, end + LAG)
    columns = {"i_out": ICP * (dn_late - up_late), "up": VDD * up, "dn": VDD * dn,
               "i_pfd": np.full_like(t, -2e-6), "i_cp": np.full_like(t, -100e-6)}
    return t, columns


def test_transfer_ideal():
    t, columns = synthetic_transfer()
    figures = bench_pump.analyse_transfer(t, columns, VDD, ICP)
    assert figures["reset_ps"] == pytest.approx(100, abs=1)
    assert figures["switch_ps"] == pytest.approx(5, abs=1)
    assert figures["dead_zone_ps"] == 0
    assert figures["static_offset_ps"] == pytest.approx(0, abs=0.2)
    assert figures["gain_small_rel"] == pytest.approx(1, abs=0.05)
    assert figures["gain_large_rel"] == pytest.approx(1, abs=0.01)
    assert figures["pfd_uw"] == pytest.approx(1.4, rel=0.01)
    assert figures["cp_uw"] == pytest.approx(70, rel=0.01)

    # ref leading pulls vctl down: up sinks
    assert figures["iavg_p100_ua"] == pytest.approx(-ICP * 100e-12 / bench_pump.T_REF * 1e6, rel=0.02)
    assert figures["iavg_m100_ua"] == pytest.approx(ICP * 100e-12 / bench_pump.T_REF * 1e6, rel=0.02)


def test_transfer_dead_zone():
    t, columns = synthetic_transfer(dead=30)
    figures = bench_pump.analyse_transfer(t, columns, VDD, ICP)
    assert figures["dead_zone_ps"] == 20
    assert figures["gain_small_rel"] == pytest.approx(0, abs=0.05)


def test_transfer_without_pulses_fails():
    t, columns = synthetic_transfer()
    columns["up"] = np.zeros_like(t)
    with pytest.raises(sim.SimulationError):
        bench_pump.analyse_transfer(t, columns, VDD, ICP)


def dc_data(up, dn):
    vset = np.linspace(0.30 * VDD, 0.60 * VDD, 13)
    columns = {"i_up": up(vset), "i_dn": -dn(vset), "i_off": np.full_like(vset, 1e-12),
               "i_dd_off": np.full_like(vset, -100e-6), "v_lo": np.full_like(vset, 0.30 * VDD + 0.01),
               "v_mid": np.full_like(vset, 0.45 * VDD), "v_hi": np.full_like(vset, 0.60 * VDD - 0.002)}
    return vset, columns


@pytest.mark.parametrize("swap", [False, True])
def test_dc_mismatch_worst_in_both_orders(swap):
    flat = lambda v: np.full_like(v, 50e-6)
    sloped = lambda v: 48e-6 + 4e-6 * (v - 0.21) / 0.21
    up, dn = (sloped, flat) if swap else (flat, sloped)
    figures = bench_pump.analyse_dc(dc_data(up, dn), VDD)
    assert figures["mismatch_pct"] == pytest.approx(200 * 2 / 98, rel=1e-3)
    low = "icp_up_vlo_ua" if swap else "icp_dn_vlo_ua"
    assert figures[low] == pytest.approx(48, rel=1e-3)
    assert figures["force_err_mv"] == pytest.approx(10, rel=1e-3)
    assert figures["cp_idle_uw"] == pytest.approx(70, rel=1e-3)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(tmp_path / "pump_dc.txt", ["i", "i_dd", "v"])


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "pump_dc.txt"
    path.write_text("v-sweep i(vmu)\n0.2 1e-6\n0.3 2e-6\n")
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(path, ["i", "i_dd", "v"])


def test_header_without_vdd_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param rfac=1.0\n")
    with pytest.raises(sim.SimulationError):
        sim.header_vdd(path)


@pytest.mark.parametrize("code, ratio", [(0, 3.75 * 67 / 73), (16, 5.0 * 67 / 73), (31, 5 * 79 / 64 * 67 / 73)])
def test_icp_ratio(code, ratio):
    assert bench_pump.icp_ratio(code) == pytest.approx(ratio)


def ratio_file(path, shares, gain=1.0, rows=None):
    bias = np.array(shares) * bench_pump.IBCP
    data = np.column_stack([bias, gain * bench_pump.icp_ratio(16) * bias * 1.02, bias * 1.02])[::-1]
    path.write_text("i-sweep i(vm) i(vibcp_in)\n" + "\n".join(" ".join(f"{x:.10e}" for x in row)
                                                             for row in data[:rows]) + "\n")
    return path


def test_ratio_read_in_rising_ibcp(tmp_path):
    found = bench_pump.read_ratio(ratio_file(tmp_path / "up.txt", bench_pump.IBCP_SHARES))
    assert np.all(np.diff(found["i_bcp"]) > 0)
    figures = bench_pump.analyse_ratio({"up": found, "dn": {"i": -found["i"], "i_bcp": found["i_bcp"]}}, 16)
    assert figures["ratio_err_up_c16_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["ratio_spread_dn_c16_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["icp_up_c16_i125_ua"] == pytest.approx(5 * 67 / 73 * 12.5 * 1.02, rel=1e-6)


def test_ratio_error_is_signed(tmp_path):
    found = bench_pump.read_ratio(ratio_file(tmp_path / "up.txt", bench_pump.IBCP_SHARES, gain=0.96))
    figures = bench_pump.analyse_ratio({"up": found, "dn": {"i": -found["i"], "i_bcp": found["i_bcp"]}}, 16)
    assert figures["ratio_err_up_c16_pct"] == pytest.approx(-4, rel=1e-6)


def test_short_ratio_sweep_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        bench_pump.read_ratio(ratio_file(tmp_path / "up.txt", bench_pump.IBCP_SHARES, rows=2))
    with pytest.raises(sim.SimulationError):
        bench_pump.read_ratio(ratio_file(tmp_path / "dn.txt", (0.5, 1.0, 1.5)))
    with pytest.raises(sim.SimulationError):
        bench_pump.read_ratio(tmp_path / "missing.txt")
