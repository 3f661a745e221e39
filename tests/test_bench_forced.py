import numpy as np
import pytest

from ondaq import bench_forced, bench_loop, model


def test_parameters_come_from_the_rtl():
    parameters = bench_loop.search_parameters()
    for name in ("SETTLE", "SEARCH_LOG2"):
        assert parameters[name] == model.rtl_parameter("bandsearch", name)


def test_missing_parameter_is_an_error():
    with pytest.raises(ValueError, match="NO_SUCH"):
        model.rtl_parameter("bandsearch", "NO_SUCH")


def test_window_spans_the_cycles_after_settle():
    parameters = bench_loop.search_parameters()
    settle, cycles = parameters["SETTLE"], 1 << parameters["SEARCH_LOG2"]
    first = 12e-9
    edges = first + bench_loop.T_REF * np.arange(settle + cycles + 3)
    start, stop = bench_forced.probe_window(edges, settle, cycles)
    assert start == pytest.approx(first + settle * bench_loop.T_REF)
    assert stop - start == pytest.approx(cycles * bench_loop.T_REF)
    with pytest.raises(ValueError):
        bench_forced.probe_window(edges[:settle + cycles], settle, cycles)


@pytest.mark.parametrize("ratio", [0.97, 1.0, 1.013, 1.05])
def test_count_of_a_steady_clock_is_within_one_of_the_expectation(ratio):
    settle, cycles = 16, 64
    references = 11e-9 + bench_loop.T_REF * np.arange(settle + cycles + 2)
    f_div = ratio * bench_loop.F_REF
    expected = bench_forced.expected_count(ratio * bench_loop.N * bench_loop.F_REF, cycles)
    assert expected == pytest.approx(cycles * ratio)
    start, stop = bench_forced.probe_window(references, settle, cycles)
    for phase in np.linspace(0.0, 0.95, 7):
        edges = references[0] + (phase + np.arange(int(90 * ratio))) / f_div
        count = bench_forced.count_in_window(edges, start, stop)
        assert abs(count - expected) < 1


def test_window_takes_its_start_edge_but_not_its_stop_edge():
    edges = np.array([1.0, 2.0, 3.0, 4.0])
    assert bench_forced.count_in_window(edges, 2.0, 4.0) == 2
    assert bench_forced.count_in_window(edges, 4.5, 9.0) == 0


@pytest.mark.parametrize("count, expected, ok", [
    (64, 63.5, True),
    (63, 63.5, True),
    (64, 65.3, False),
    (65, 64.4, True),
    (64, 64.4, True),
    (64, 65.0, False),
    (65, 63.0, False),
    (67, 67.1, True),
    (66, 67.1, False),
    (64, 67.1, False),
    (61, 62.5, False),
])
def test_verdict(count, expected, ok):
    assert bench_forced.verdict(count, expected, 64) is ok


def test_window_mean():
    t = np.linspace(0.0, 10.0, 101)
    assert bench_forced.window_mean(t, 2.0 * t, 2.0, 6.0) == pytest.approx(8.0)
    with pytest.raises(ValueError):
        bench_forced.window_mean(t, t, 2.01, 2.05)
