import numpy as np
import pytest

from ondaq import bench_loop


def settling(count, tail_ps, tau_edges, step_ps=-200.0, loop_edges=6.0):
    """Edges and errors of a step that decays within loop_edges, then a tail of tail_ps that
    decays over tau_edges."""
    index = np.arange(count)
    errors = step_ps * np.exp(-index / loop_edges) + tail_ps * np.exp(-index / tau_edges)
    return index * bench_loop.T_REF, errors * 1e-12


def test_lock_held_on_a_settled_error():
    edges, errors = settling(80, 8.0, 10.0)
    assert bench_loop.lock_held(edges, errors)


def test_lock_held_waits_for_a_drifting_tail():
    # a tail with the filter zero's 48 edges at tt moves 2.0 ps from one ten-edge block to
    # the next at 80 edges, and 0.02 ps at 300
    edges, errors = settling(80, 40.0, 48.0)
    assert not bench_loop.lock_held(edges, errors)
    edges, errors = settling(300, 40.0, 48.0)
    assert bench_loop.lock_held(edges, errors)


def test_lock_held_needs_enough_edges_after_lock():
    edges, errors = settling(bench_loop.SETTLED_EDGES - 1, 0.0, 1.0, loop_edges=1.0)
    assert not bench_loop.lock_held(edges, errors)
    edges, errors = settling(60, 0.0, 1.0, loop_edges=8.0)
    assert not bench_loop.lock_held(edges, errors)


def test_lock_held_rejects_an_error_that_never_settles():
    edges = np.arange(80) * bench_loop.T_REF
    errors = 30e-12 * np.sin(2 * np.pi * np.arange(80) / 7)
    assert not bench_loop.lock_held(edges, errors)


def test_drivers_feed_the_complement():
    one, zero = bench_loop.held("tie_one", 1), bench_loop.held("tie_zero", 0)
    assert one[0].endswith("{0*vdd}") and zero[0].endswith("{1*vdd}")
    assert all(line.split()[-1] == bench_loop.DRIVER for line in (one[1], zero[1]))
    source, _ = bench_loop.stepped("en", [(0.0, 0), (2e-10, 1)])
    assert "pwl(0 {1*vdd} 2e-10 {1*vdd} 2.15e-10 {0*vdd})" in source
    source, _ = bench_loop.clock("ref", 250e6, 1e-9)
    assert "pulse({vdd} 0 1e-09" in source


@pytest.mark.parametrize("code", [0, 5, 22, 31])
def test_held_code_bits(code):
    lines = bench_loop.held_code("icp", 5, code)
    levels = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("v")}
    for bit in range(5):
        expected = "{0*vdd}" if (code >> bit) & 1 else "{1*vdd}"
        assert levels[f"vicp{bit}_src"] == expected
