import pytest

from ondaq import bench_bias, sim

FREQ_GHZ = 4.5

# lags of ck_q and ck_3 behind ck_i in degrees for each mode of the ring
PHASES = {"fast": (90, 45), "forward_slow": (90, -135), "backward_slow": (-90, 135)}


@pytest.fixture(scope="module")
def place(own_context):
    header, netlist, folder = own_context("modedet", "netlist")
    return header, sim.cells_text(netlist, folder), bench_bias.kit_text(folder), folder


def test_bench_phases_are_the_modes():
    for case, lags in PHASES.items():
        assert bench_bias.MODE_CASES[case][:2] == lags


# ck_i, ck_q and ck_3 come straight from kit buffers, not through cml2cmos
@pytest.mark.parametrize("case, mode", [("fast", 0), ("forward_slow", 1), ("backward_slow", 1)])
def test_cmos_level_clocks_give_mode(place, case, mode):
    assert bench_bias.modedet_run(*place, FREQ_GHZ, case) == mode
