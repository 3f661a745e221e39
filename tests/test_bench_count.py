import numpy as np
import pytest

from ondaq import bench_count, bench_loop, drive, tile_data


def band_map(ends):
    return {"corners": {"tt": {"f_ghz": ends}}}


def test_rates_take_the_fastest_and_slowest_band_over_two():
    data = band_map({"vlo": [2.6, 6.9], "vmid": [2.4, 6.6], "vhi": [2.3, 6.5]})
    top, bottom = bench_count.rates("tt", data)
    assert top == pytest.approx(3.45e9)
    assert bottom == pytest.approx(1.15e9)


def test_rates_refuse_a_missing_corner_and_an_empty_map():
    with pytest.raises(tile_data.DataError):
        bench_count.rates("nokit", band_map({"vlo": [2.6]}))
    with pytest.raises(tile_data.DataError):
        bench_count.rates("tt", band_map({"vlo": []}))


def test_schedule_keeps_each_window_inside_its_clear_and_read():
    frequency = 3e9
    windows = bench_count.WINDOWS["top"]
    clears, runs, reads = bench_count.schedule(frequency, windows)
    assert len(clears) == len(runs) == len(reads) == len(windows)
    for (clear, release), (start, stop), read, edges in zip(clears, runs, reads, windows):
        assert clear < release < start < stop < read
        assert (stop - start) * frequency == pytest.approx(edges)
        assert read - stop == pytest.approx(3 / frequency + bench_count.READ_WAIT)
    assert all(read < clear for read, (clear, _) in zip(reads, clears[1:]))


def test_bit_changes_step_away_from_idle_in_each_pair():
    assert bench_count.bit_changes([(1, 2), (3, 4)], 1) == [(0.0, 1), (1, 0), (2, 1), (3, 1 - 1), (4, 1)]
    assert bench_count.bit_changes([], 0) == [(0.0, 0)]


def test_word_reads_lsb_first_and_refuses_a_mid_level():
    vdd = 0.7
    levels = [vdd, 0.0, vdd] + [0.0] * 11
    assert bench_count.word(levels, vdd) == 5
    assert bench_count.word([0.35] + [0.0] * 13, vdd) is None


def test_gated_edges_count_only_inside_each_window():
    rises = np.arange(0.5, 20.5, 1.0)
    assert bench_count.gated_edges(rises, np.array([0.0, 10.2]), np.array([3.0, 11.9])) == [3, 2]


def test_hold_schedule_stops_the_clock_at_each_level_after_the_gate_closes():
    frequency = 3e9
    clock, clears, runs, holds = bench_count.hold_schedule(frequency)
    assert len(clears) == len(runs) == len(holds) == len(bench_count.HOLD_WINDOWS)
    times = [time for time, _ in clock]
    assert times == sorted(times)
    for (start, stop), (begin, end, level), (edges, stop_level) in zip(runs, holds, bench_count.HOLD_WINDOWS):
        assert (stop - start) * frequency == pytest.approx(edges)
        assert begin - stop > 3 / frequency
        assert end - begin == pytest.approx(bench_count.HOLD)
        assert level == stop_level
        before = [value for time, value in clock if time <= begin]
        assert before[-1] == level
        assert not [time for time, _ in clock if begin < time < end]


def test_clear_changes_hold_the_clear_from_power_up():
    assert bench_count.clear_changes([(1, 2), (3, 4)]) == [(0.0, 0), (2, 1), (3, 0), (4, 1)]


def test_source_only_drives_the_clock_node_without_a_buffer():
    lines = bench_count.source_only(drive.clock_source("ck_drv", 1e9, 0.3e-9), "ck_drv")
    assert len(lines) == 1
    assert lines[0].startswith("vck_drv_src ck_drv 0 pulse(")


@pytest.mark.parametrize("name", ["top", "bottom"])
def test_core_schedule_clears_then_counts_one_window_after_release(name):
    changes, (start, stop), read, end = bench_count.core_schedule(name)
    clear = changes["count_rstn"][-1][0]
    assert changes["count_rstn"][0] == (0.0, 0) and changes["count_run"][0] == (0.0, 0)
    assert bench_loop.RELEASE < clear < start < stop < read < end
    assert changes["count_run"][1:] == [(start, 1), (stop, 0)]
    assert stop - start == pytest.approx(bench_count.CORE_WINDOW)
    assert read - stop == pytest.approx(bench_count.CORE_READ[name])


def test_core_bottom_read_waits_for_the_slowest_gate_close():
    # 2.5 ck_half periods at the slowest band of ss is 2.2 ns
    assert bench_count.CORE_READ["bottom"] >= 2.2e-9 + bench_count.CORE_SETTLE


def test_core_rates_are_band_31_at_vlo_and_band_0_at_vhi():
    assert bench_count.CORE_RATES == {"top": (31, 0), "bottom": (0, 2)}
    assert bench_loop.WINDOW[0] < bench_loop.WINDOW[2]
