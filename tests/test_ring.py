import math

import numpy as np
import pytest

from ondaq import bench_band, bench_ring

VOLTS = (0.21, 0.315, 0.42)


def _bands(codes=12, base=2.8, step=0.2, kvco=1.0):
    """Bands 0.2 GHz apart at vmid, each falling by kvco GHz/V across vctl."""
    middle = base + step * np.arange(codes)
    fast_end = middle + kvco * (VOLTS[1] - VOLTS[0])
    slow_end = middle - kvco * (VOLTS[2] - VOLTS[1])
    return fast_end, middle, slow_end


def test_covering_bands():
    fast_end, _, slow_end = _bands()
    # slow ends 2.695 + 0.2 k, fast ends 2.905 + 0.2 k
    assert bench_ring.covering_bands(fast_end, slow_end) == (1, 8)


def test_covering_bands_without_an_end():
    # nothing reaches down to 3.0 or up to 4.5: the set runs from the first or to the last code
    assert bench_ring.covering_bands([3.2, 3.6, 4.0], [3.1, 3.5, 3.9]) == (0, 2)
    assert bench_ring.covering_bands([3.0, 3.4, 3.8], [2.9, 3.3, 3.7]) == (0, 2)
    assert bench_ring.covering_bands([3.0, 3.4, 4.6, 5.0], [2.9, 3.3, 4.5, 4.9]) == (0, 2)


@pytest.mark.parametrize("fast_end, slow_end", [
    ([3.0, 3.4], [2.9, 3.3, 3.7]),
    ([3.0, math.nan], [2.9, 3.3]),
    ([4.6, 4.7], [2.9, 3.0]),
])
def test_covering_bands_rejects(fast_end, slow_end):
    with pytest.raises(ValueError):
        bench_ring.covering_bands(fast_end, slow_end)


def test_choose_band_nearest_and_vctl():
    fast_end, middle, slow_end = _bands()
    code, vctl, window = bench_ring.choose_band(fast_end, middle, slow_end, VOLTS, 4.45)
    # band 8 runs 4.4 GHz at vmid and falls 1 GHz/V, so 4.45 GHz needs vmid - 50 mV
    assert code == 8
    assert vctl == pytest.approx(VOLTS[1] - 0.05, abs=1e-9)
    assert window == pytest.approx(-1.0)


def test_choose_band_moves_towards_the_target():
    fast_end, middle, slow_end = _bands()
    # band 8's vmid frequency is nearest 4.5, but its fast end falls short, so the search moves up
    fast_end[8] = 4.45
    code, vctl, _ = bench_ring.choose_band(fast_end, middle, slow_end, VOLTS, 4.499)
    assert code == 9
    assert VOLTS[0] <= vctl <= VOLTS[2]


def test_choose_band_rejects():
    fast_end, middle, slow_end = _bands()
    with pytest.raises(ValueError):
        bench_ring.choose_band(fast_end, middle, slow_end, VOLTS, 9.0)
    # clipped, the search keeps the top band and gives no vctl
    code, vctl, _ = bench_ring.choose_band(fast_end, middle, slow_end, VOLTS, 9.0, clip=True)
    assert code == 11 and math.isnan(vctl)
    middle[3] = math.nan
    with pytest.raises(ValueError):
        bench_ring.choose_band(fast_end, middle, slow_end, VOLTS, 4.0)


def _square(t, frequency, delay):
    return 0.35 * (1 + np.sign(np.sin(2 * np.pi * frequency * (t - delay)) + 1e-12))


@pytest.mark.parametrize("lag_deg", [45, 135, -45, 90])
def test_sampler_margin_is_the_nearest_edge(lag_deg):
    frequency = 4.5e9
    t = np.arange(0, 4e-9, 0.1e-12)
    clock = _square(t, frequency, 0.0)
    data = _square(t, frequency, lag_deg / 360 / frequency)
    margin = bench_ring.sampler_margins(t, clock, data, 0.35, 0.5e-9, 3.5e-9)
    nearest = min(abs(lag_deg) % 180, 180 - abs(lag_deg) % 180)
    assert margin == pytest.approx(nearest / 360 / frequency, abs=0.3e-12)


def test_sampler_margin_rejects_a_still_clock():
    t = np.arange(0, 4e-9, 0.1e-12)
    with pytest.raises(ValueError):
        bench_ring.sampler_margins(t, _square(t, 4.5e9, 0), np.zeros_like(t), 0.35, 0.5e-9, 3.5e-9)


def test_drift_margin():
    assert bench_ring.drift_margin_pct(4.5, 4.95, 4.41) == pytest.approx(2.0)
    assert bench_ring.drift_margin_pct(4.5, 4.59, 4.0) == pytest.approx(2.0)
    # a target outside the reach is a negative margin, on either side
    assert bench_ring.drift_margin_pct(4.5, 4.41, 4.0) == pytest.approx(-2.0)
    assert bench_ring.drift_margin_pct(4.5, 5.0, 4.59) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        bench_ring.drift_margin_pct(4.5, 4.0, 4.9)


def test_trk_figures():
    frequency = {trk: 4.0 * (1 + 0.004 * (trk - 32)) for trk in bench_ring.TRK_CODES}
    figures = bench_ring.trk_figures(frequency, [1.0, 0.5], [3.0, 4.5], 0.098)
    assert figures["trk_sign"] == 1
    assert figures["trk_range_low_pct"] == pytest.approx(-12.8)
    assert figures["trk_range_high_pct"] == pytest.approx(12.4)
    # the largest step is the one at the bottom, 0.4 / 0.872
    largest = 0.4 / 0.872
    assert figures["trk_step_max_pct"] == pytest.approx(largest, rel=1e-6)
    # 4.5 GHz on 0.5 GHz/V moves vctl the most
    assert figures["trk_vctl_step_max_mv"] == pytest.approx(largest / 100 * 4.5 / 0.5 * 1e3, rel=1e-6)
    assert figures["trk_vctl_step_ratio"] == pytest.approx(3 * largest / 100 * 9 / 0.098, rel=1e-6)


def test_trk_figures_reject_a_turning_sweep():
    frequency = {trk: 4.0 * (1 + 0.004 * abs(trk - 32)) for trk in bench_ring.TRK_CODES}
    with pytest.raises(ValueError):
        bench_ring.trk_figures(frequency, [1.0], [4.0], 0.1)


def test_local_kvco_takes_the_flatter_half():
    gain = bench_ring.local_kvco([4.2, 5.0], [4.1, 4.8], [3.9, 4.75], VOLTS)
    assert gain == pytest.approx([0.1 / 0.105, 0.05 / 0.105])


def test_carried_schedule():
    schedule, points, windows, stop = bench_band.carried_schedule([0, 1, 2], VOLTS)
    assert [code for _, code in schedule] == [0, 1, 2]
    assert [(code, index) for code, index, _, _ in windows] == [
        (0, 0), (0, 1), (0, 2), (1, 2), (1, 1), (1, 0), (2, 0), (2, 1), (2, 2)]
    starts = [start for _, _, start, _ in windows]
    assert starts == sorted(starts) and stop > windows[-1][3] - 1e-15
    # every read lies on its level, after the level's step
    for code, index, start, end in windows:
        assert np.interp(start, *zip(*points)) == pytest.approx(VOLTS[index])
        assert np.interp(end, *zip(*points)) == pytest.approx(VOLTS[index])
    with pytest.raises(ValueError):
        bench_band.carried_schedule([0, 2, 1], VOLTS)


def test_drift_spans_around_each_target():
    middle = 2.9 + 0.1 * np.arange(32)
    spans = bench_ring.drift_spans(middle, span=2)
    assert spans[3.0] == [0, 1, 2, 3]
    assert spans[4.5] == [14, 15, 16, 17, 18]
    top = bench_ring.drift_spans(2.0 + 0.08 * np.arange(32), span=4)
    assert top[4.5][-1] == 31 and top[4.5][0] == 27


def test_bus_takes_still_bits_from_the_rails():
    lines, nodes = bench_band.bus("band", 5, [(0.0, 4), (1e-9, 5), (2e-9, 6)])
    assert nodes.split() == ["zero", "zero", "one", "band1", "band0"]
    assert sum(line.startswith("xband") for line in lines) == 2
    lines, nodes = bench_band.bus("trk", 6, [(0.0, 32)])
    assert lines == [] and nodes.split() == ["one"] + ["zero"] * 5


TAPS = {"vlo": 0.21, "vtl": 0.26, "vmid": 0.315, "vth": 0.37, "vhi": 0.42}


def test_pass_schedule_dwells_only_on_the_dwell_codes():
    schedule, points, windows, stop = bench_ring.pass_schedule([0, 1, 2, 3], TAPS, dwell_codes=[1, 2])
    assert [(code, tap) for code, tap, _, _ in windows] == [
        (0, "vlo"), (1, "vlo"), (2, "vlo"), (3, "vlo"),
        (3, "vhi"), (2, "vhi"), (1, "vhi"), (0, "vhi"),
        (2, "vtl"), (1, "vtl"),
        (3, "vmid"), (2, "vmid"), (1, "vmid"), (0, "vmid"),
        (2, "vth"), (1, "vth")]
    # without dwell codes vmid is read on the way up
    _, _, windows, _ = bench_ring.pass_schedule([0, 1, 2], TAPS)
    assert [(code, tap) for code, tap, _, _ in windows][-3:] == [(0, "vmid"), (1, "vmid"), (2, "vmid")]
    assert stop > windows[-1][3] - 1e-15


def test_pass_schedule_waits_the_level_settle():
    _, _, short, _ = bench_ring.pass_schedule([12], TAPS, level_settle=0.25e-9)
    _, _, long, _ = bench_ring.pass_schedule([12], TAPS, level_settle=2e-9)
    assert long[1][2] - long[0][3] == pytest.approx(2e-9)
    assert short[1][2] - short[0][3] == pytest.approx(0.25e-9)


def _ring_wave(step_at, tau, step=2e-12, drift=0.0):
    t = np.arange(6e-9, 12.5e-9, 0.5e-12)
    period = 220e-12 + drift * (t - 6e-9) + step * np.where(t > step_at, 1 - np.exp(-(t - step_at) / tau), 0)
    return t, np.sin(2 * np.pi * np.cumsum(0.5e-12 / period))


@pytest.mark.parametrize("tau", [20e-12, 300e-12, 1.6e-9])
def test_pole_fit_finds_the_time_constant(tau):
    t, wave = _ring_wave(8.5e-9, tau, drift=1e-4)
    times, periods = bench_ring.period_samples(t, wave, 6.5e-9)
    found, step = bench_ring.pole_fit(times, periods, 8.5e-9)
    assert found == pytest.approx(tau, rel=0.05)
    assert step == pytest.approx(2e-12, rel=0.02)


def test_pole_fit_rejects_a_step_lost_in_the_error():
    t, wave = _ring_wave(8.5e-9, 300e-12, step=0.0)
    times, periods = bench_ring.period_samples(t, wave, 6.5e-9)
    with pytest.raises(ValueError):
        bench_ring.pole_fit(times, periods + 1e-15 * np.sin(np.arange(periods.size)), 8.5e-9)


def test_dwell_codes_widen_the_foreseen_set():
    ends = {(0, "vlo"): 2.59, (0, "vhi"): 2.31, (31, "vlo"): 6.94, (31, "vhi"): 6.49}
    codes = bench_ring.dwell_codes(ends, margin=2)
    # the series puts the slow end of code 7 below 3.0 and the fast end of code 18 above 4.5
    assert codes == list(range(5, 21))
    assert bench_ring.dwell_codes(ends, margin=9)[0] == 0


def test_kvco_linearity():
    found = {"taps": TAPS, "table": {}}
    # band 0 falls 2 GHz/V on both halves, band 1 twice as fast on the upper half, band 2 turns
    for code, (low, middle, high) in enumerate([(4.11, 4.0, 3.89), (4.11, 4.0, 3.78), (4.0, 4.1, 4.0)]):
        for tap, value in zip(("vtl", "vmid", "vth"), (low, middle, high)):
            found["table"][(code, tap)] = {"f_ghz": value}
    gain, ratio = bench_ring.kvco_linearity(found, [0, 1, 2])
    assert gain[0] == pytest.approx(2.0)
    assert ratio[0] == pytest.approx(1.0)
    assert ratio[1] == pytest.approx(2.0)
    assert math.isinf(ratio[2])


def test_instance_wires_ports_by_name(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt split band0 vctl\n+ ibr vss\n.ends\n")
    line = bench_ring.instance(netlist, "split", "xsplit", {"band0": "b", "ibr": "i", "vss": "0", "vctl": "c",
                                                             "trk0": "unused"})
    assert line == "xsplit b c i 0 split"
    with pytest.raises(Exception):
        bench_ring.instance(netlist, "split", "xsplit", {"band0": "b"})


def test_level_settle():
    # a fast path keeps bench_band's settle, a slow one waits until its residue is 0.3 %
    assert bench_ring.level_settle(20e-12) == bench_band.LEVEL_SETTLE
    tau = 1.6e-9
    assert bench_ring.level_settle(tau) == pytest.approx(tau * math.log(1 / 0.003))
    # a ringing path waits for its envelope, which here outlasts the pole
    ringing = {"decay": 1.2e-9, "share": 1.2}
    assert bench_ring.level_settle(100e-12, ringing) == pytest.approx(1.2e-9 * math.log(1.2 / 0.003))
    assert bench_ring.level_settle(tau, {"decay": 1.2e-9, "share": 0.001}) == pytest.approx(tau * math.log(1 / 0.003))


def _ringing_wave(step_at, decay, rate, share, step=2e-12):
    t = np.arange(6e-9, 12.5e-9, 0.5e-12)
    after = np.clip(t - step_at, 0, None)
    ring = share * np.exp(-after / decay) * np.cos(2 * np.pi * rate * after)
    period = 220e-12 + step * np.where(t > step_at, 1 - ring, 0)
    return t, np.sin(2 * np.pi * np.cumsum(0.5e-12 / period))


def test_ring_fit_reads_the_decay_and_rate():
    t, wave = _ringing_wave(8.5e-9, 0.8e-9, 2.4e9, 1.0)
    times, periods = bench_ring.period_samples(t, wave, 6.5e-9)
    found = bench_ring.ring_fit(times, periods, 8.5e-9)
    assert found["decay"] == pytest.approx(0.8e-9, rel=0.1)
    assert found["rate"] == pytest.approx(2.4e9, rel=0.03)
    assert found["share"] == pytest.approx(1.0, rel=0.2)


def test_ring_fit_fails_on_a_ringing_that_outlasts_the_hold():
    t, wave = _ringing_wave(8.5e-9, 50e-9, 2.4e9, 1.0)
    times, periods = bench_ring.period_samples(t, wave, 6.5e-9)
    with pytest.raises(ValueError):
        bench_ring.ring_fit(times, periods, 8.5e-9)


def test_pass_schedule_reads_every_code_on_its_level():
    codes = list(range(8))
    schedule, points, windows, stop = bench_ring.pass_schedule(codes, TAPS, dwell_codes=[3, 4, 5], level_settle=2e-9)
    wanted = [(code, tap) for code in codes for tap in ("vlo", "vmid", "vhi")]
    wanted += [(code, tap) for code in (3, 4, 5) for tap in ("vtl", "vth")]
    assert sorted((code, tap) for code, tap, _, _ in windows) == sorted(wanted)
    # the code moves one step at a time and never with vctl
    moves = [code for _, code in schedule]
    assert all(abs(b - a) == 1 for a, b in zip(moves, moves[1:]))
    for moment, _ in schedule[1:]:
        assert np.interp(moment, *zip(*points)) == pytest.approx(np.interp(moment + 0.1e-9, *zip(*points)))
    for code, tap, start, end in windows:
        assert np.interp(start, *zip(*points)) == pytest.approx(TAPS[tap])
        assert np.interp(end, *zip(*points)) == pytest.approx(TAPS[tap])
    # every read waits the level settle after a vctl step and the code settle after a code step
    steps = [moment for moment, _ in points[1::2]]
    for code, tap, start, end in windows:
        assert all(not (step < start < step + 2e-9) for step in steps)
    assert stop > windows[-1][3] - 1e-15


def test_pass_schedule_reads_the_inner_taps_after_alike_steps():
    # vtl, vmid and vth of a dwell code all follow a step down from the code above it, so that
    # what a code step leaves behind is alike in the three reads
    codes = list(range(10))
    dwell = [3, 4, 5, 6]
    schedule, _, windows, _ = bench_ring.pass_schedule(codes, TAPS, dwell_codes=dwell, level_settle=2e-9)
    for code, tap, start, _ in windows:
        if tap in ("vtl", "vmid", "vth") and code in dwell[:-1]:
            before = [step for moment, step in schedule if moment < start]
            assert before[-2:] == [code + 1, code]



def test_pass_schedule_waits_after_a_heavy_code_step():
    codes = list(range(20))
    dwell = [13, 14, 15, 16, 17]
    schedule, _, windows, _ = bench_ring.pass_schedule(codes, TAPS, dwell_codes=dwell, level_settle=2e-9,
                                                        code_wait=3e-9)
    landed = {}
    for moment, code in schedule:
        landed.setdefault(code, []).append(moment)
    reads = {(code, tap): (start, end) for code, tap, start, end in windows}
    # 16 to 15 flips bit 4, so the inner reads of 15 wait; 15 to 14 flips bit 0 alone
    for tap in ("vtl", "vmid", "vth"):
        start = reads[(15, tap)][0]
        step = max(moment for moment in landed[15] if moment < start)
        assert start - step == pytest.approx(3e-9)
        start = reads[(14, tap)][0]
        step = max(moment for moment in landed[14] if moment < start)
        assert start - step == pytest.approx(bench_band.CODE_SETTLE)
    # the outer reads keep the code settle
    start = reads[(16, "vlo")][0]
    assert start - max(moment for moment in landed[16] if moment < start) == pytest.approx(bench_band.CODE_SETTLE)
