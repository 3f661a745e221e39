import numpy as np
import pytest

from ondaq import bench_loop, bench_pump, model, sim


def test_drivers_feed_the_complement():
    one, zero = bench_loop.held("tie_one", 1), bench_loop.held("tie_zero", 0)
    assert one[0].endswith("{0*vdd}") and zero[0].endswith("{1*vdd}")
    assert all(line.split()[-1] == bench_loop.DRIVER for line in (one[1], zero[1]))
    source, _ = bench_loop.stepped("en", [(0.0, 0), (2e-10, 1)])
    assert "pwl(0 {1*vdd} 2e-10 {1*vdd} 2.15e-10 {0*vdd})" in source
    source, _ = bench_loop.clock("ref", 250e6, 1e-9)
    assert "pulse({vdd} 0 1e-09" in source


def settling_setup(tmp_path):
    return bench_loop.Setup(tmp_path / "header", None, "", tmp_path, 0.7, ref_delay=8e-12)


@pytest.mark.parametrize("code", [0, 5, 22, 31])
def test_settling_deck_holds_codes_on_the_ties(tmp_path, code):
    band = {"code": code, "icp": 31 - code, "vctl": 0.3, "fit": (0.0, -2e9, 5e9)}
    deck = bench_loop.stand_in_deck(settling_setup(tmp_path), band, 0.4, 11e-9, 11.2e-9, 20e-9)
    drivers = [line.split()[0] for line in deck.splitlines() if line.endswith(bench_loop.DRIVER)]
    assert sorted(drivers) == ["xen_drv", "xref_drv", "xtie_one_drv", "xtie_zero_drv"]
    split = next(line for line in deck.splitlines() if line.startswith("xsplit")).split()
    pump = next(line for line in deck.splitlines() if line.startswith("xcp")).split()
    bits = [1 if net == "tie_one" else 0 for net in split[1:6]]
    assert int("".join(map(str, bits)), 2) == code
    assert split[6:12] == ["tie_one"] + ["tie_zero"] * 5
    bits = [1 if net == "tie_one" else 0 for net in pump[5:10]]
    assert int("".join(map(str, bits)), 2) == 31 - code
    assert pump[10:12] == ["tie_zero", "tie_zero"]


def test_pump_current_follows_ibcp():
    assert bench_loop.ICP_CODE == 16
    assert bench_loop.pump_current(16, 4e-6) == pytest.approx(20e-6 * 67 / 73)
    assert bench_loop.pump_current(0, 4e-6) == pytest.approx(15e-6 * 67 / 73)
    assert bench_loop.pump_current(31, 8e-6) == pytest.approx(2 * bench_loop.pump_current(31, 4e-6))


def cells_with_div2(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return f'.include "{path}"\n'


DIV2 = """.subckt div2 ck rstn q qb vdd vss
N1 vdd x n1a vdd pmos_lvt l=20n nfin=2
N2 n1a ck n1 vdd pmos_lvt l=20n nfin=2
N8 n2a ck vss vss nmos_lvt l=20n nfin=2
N9 vdd n2 x vdd pmos_lvt l=20n nfin=2
.ends
"""


def test_reduced_core_keeps_div2_clock_devices(tmp_path):
    setup = bench_loop.Setup(tmp_path / "header", None, cells_with_div2(tmp_path, DIV2), tmp_path, 0.7, reduced=True)
    text = bench_loop.reduced_core(setup).read_text()
    lines = text.splitlines()
    assert "N2 vdd ck vdd vdd pmos_lvt l=20n nfin=2" in lines
    assert "N8 vss ck vss vss nmos_lvt l=20n nfin=2" in lines
    assert not any(line.startswith(("N1 ", "N9 ")) for line in lines)
    assert "rdiv69 ck_div vss 1k" in lines
    assert not any(line.startswith("xdiv69") for line in lines)
    assert sum(line.startswith("x") and line.endswith(" div2_input") for line in lines) == 3
    assert not any(line.startswith("xcount") or line.endswith(" hcount") for line in lines)
    assert [line for line in lines if line.startswith("rcount")] == \
        [f"rcount{bit} half_count{bit} vss 1k" for bit in range(bench_loop.COUNT_BITS)]


def test_reduced_core_without_div2_fails(tmp_path):
    setup = bench_loop.Setup(tmp_path / "header", None, cells_with_div2(tmp_path, "* nothing\n"), tmp_path, 0.7)
    with pytest.raises(sim.SimulationError):
        bench_loop.reduced_core(setup)


def test_state_drops_internal_nodes(tmp_path):
    path = tmp_path / "state.ic"
    nodes = [f".ic v(n{k}) = 0.{k}" for k in range(120)] + [".ic v(xcore.n1#dint) = 0.3", "* Recorded at 7.3e-09"]
    path.write_text("\n".join(nodes) + "\n")
    lines = bench_loop.read_state(path)
    assert len(lines) == 120 and not any("#" in line for line in lines)
    path.write_text(".ic v(a) = 1\n")
    with pytest.raises(sim.SimulationError):
        bench_loop.read_state(path)


def test_restarted_deck_counts_from_the_restart(tmp_path):
    state = tmp_path / "state.ic"
    state.write_text("\n".join(f".ic v(n{k}) = 0.1" for k in range(120)) + "\n")
    setup = bench_loop.Setup(tmp_path / "header", None, "", tmp_path, 0.7)
    deck = bench_loop.core_deck(setup, "test", 17, 20e-9, icp=16, vctl=0.3, release=bench_loop.RELEASE,
                                ref_at=9e-9, state=state)
    assert "ikick" not in deck and " uic" not in deck
    assert f".tran {setup.step:.3g} {20e-9 - bench_loop.RESTART:.6g} 0" in deck
    fresh = bench_loop.core_deck(setup, "test", 17, 20e-9, icp=16, vctl=0.3, release=bench_loop.RELEASE,
                                 ref_at=9e-9, save_state="warm_up.ic")
    assert "ikick" in fresh and fresh.count("wrnodev warm_up.ic") == 1


def test_counter_idle_unless_the_deck_counts(tmp_path):
    setup = bench_loop.Setup(tmp_path / "header", None, "", tmp_path, 0.7)
    idle = bench_loop.core_deck(setup, "test", 17, 20e-9, icp=16, vctl=0.3, release=bench_loop.RELEASE)
    assert "+ tie_one tie_zero tie_zero tie_zero tie_zero tie_zero ck_i" in idle
    assert "count_run" not in idle and "xcount_load" not in idle
    changes = {"count_rstn": [(0.0, 0), (8e-9, 1)], "count_run": [(0.0, 0), (9e-9, 1), (12e-9, 0)]}
    counting = bench_loop.core_deck(setup, "test", 17, 20e-9, vctl_wave="0 0.3 20e-9 0.3",
                                    release=bench_loop.RELEASE, count=changes)
    assert " count_run count_rstn ck_i " in counting
    assert "vcount_run_src count_run_src 0 pwl(0 {1*vdd} 9e-09 {1*vdd}" in counting
    assert counting.count("xcount_load") == bench_loop.COUNT_BITS
    ports = " ".join(f"half_count{bit}" for bit in reversed(range(bench_loop.COUNT_BITS)))
    assert f"+ {ports} mode " in idle and f"+ {ports} mode " in counting


def test_core_ports_name_the_count_as_the_logic_does():
    text = (sim.ROOT / "spice" / "core.spice").read_text()
    header = text.split(".subckt core", 1)[1].split("\n\n", 1)[0].replace("\n+", " ").split()
    assert header.index("count_run") == header.index("cmpclk") + 1
    assert header.index("count_rstn") == header.index("count_run") + 1
    bits = [f"half_count{bit}" for bit in reversed(range(bench_loop.COUNT_BITS))]
    start = header.index("ck_div") + 1
    assert header[start:start + len(bits)] == bits


def test_forced_schedule_follows_the_rtl():
    rtl = bench_loop.search_parameters()
    moves, windows, stop = bench_loop.forced_schedule(rtl)
    assert [code for _, code in moves] == [2, 1, 3, 1]
    assert [level for level, _, _ in windows] == ["vmid", "vlo", "vhi", "vlo2"]
    cycle = bench_loop.T_REF
    assert windows[0][2] - windows[0][1] == pytest.approx((1 << rtl["SEARCH_LOG2"]) * cycle)
    for (moment, _), (_, begin, end) in zip(moves[1:], windows[1:]):
        assert begin - moment == pytest.approx((rtl["FORCE_SETTLE"] + 1) * cycle)
        assert end - begin == pytest.approx((1 << rtl["KVCO_LOG2"]) * cycle)
    assert stop == windows[-1][2]
