import math

import pytest

from ondaq import bench_modes, sim

SPLIT = """.subckt split band1 band0 bgood ibr vbm vba vbl vdd vss
N1 ibr ibr vss vss nmos_lvt l=40n nfin=4
.ends
.subckt bias en ibr vlo vmid vhi bgood vdd vss
N1 ibr en vss vss nmos_lvt l=40n nfin=4
.ends
"""


@pytest.fixture
def cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SPLIT)
    return bench_modes.Cells(netlist, tmp_path)


def test_line_places_ports_and_codes(cells):
    nodes = {"band": 2, "bgood": "bg", "ibr": "ibr", "vbm": "vbm", "vba": "vba", "vbl": "vbl", "vctl": "vctl",
             "vdd": "vdd", "vss": "vss"}
    assert cells.line("xsplit", "split", nodes) == "xsplit tie_one tie_zero bg ibr vbm vba vbl vdd vss split"
    assert cells.line("xsplit", "split", nodes, "split_mm").endswith(" split_mm")


def test_line_takes_driven_bits(cells):
    nodes = {"band": {0: "b0", 1: "b1"}, "bgood": "bg", "ibr": "ibr", "vbm": "vbm", "vba": "vba", "vbl": "vbl",
             "vdd": "vdd", "vss": "vss"}
    assert cells.line("xsplit", "split", nodes).startswith("xsplit b1 b0 ")


def test_line_refuses_an_unplaced_port(cells):
    with pytest.raises(sim.SimulationError, match="vbl"):
        cells.line("xsplit", "split", {"band": 0, "bgood": "bg", "ibr": "ibr", "vbm": "vbm", "vba": "vba",
                                       "vdd": "vdd", "vss": "vss"})


def test_ports_follow_the_netlist(cells):
    assert not cells.has("split", "vctl")
    assert cells.ports("bias") == ["en", "ibr", "vlo", "vmid", "vhi", "bgood", "vdd", "vss"]
    with pytest.raises(sim.SimulationError):
        cells.ports("nokit")


def test_bias_loads_only_for_outputs_present(cells):
    assert not any("ibcp" in line for line in bench_modes.bias_loads(cells))


def _ends(slow, fast, slow_mode="fast", fast_mode="fast"):
    return {"slow": {"mode": slow_mode, "f_ghz": slow}, "fast": {"mode": fast_mode, "f_ghz": fast}}


@pytest.mark.parametrize("found, reached", [
    (_ends(2.9, 4.7), True),
    (_ends(3.0, 4.5), True),
    (_ends(3.1, 4.7), False),
    (_ends(2.9, 4.4), False),
    (_ends(2.9, 4.7, slow_mode="slow"), False),
    (_ends(2.9, 4.7, fast_mode="none"), False),
])
def test_reaches(found, reached):
    assert bench_modes.reaches(found) is reached


def test_spread():
    assert bench_modes.spread_pct([4.0, 4.2, 4.4, 4.1]) == pytest.approx(10.0)
    assert math.isnan(bench_modes.spread_pct([4.0, math.nan, 4.4, 4.1]))
    assert math.isnan(bench_modes.spread_pct([4.0]))
