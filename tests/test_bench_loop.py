import pytest

from ondaq import bench_loop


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
