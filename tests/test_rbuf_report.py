import pytest

from ondaq import bench_rbuf, sim


def measured(seed, quad, duty_i, duty_q, refused=0):
    return {"seed": seed, "measured": 1, "reason": "search refused" if refused else "", "refused": refused,
            "refused_by": "", "cpu_s": 100.0, "band": 13, "vctl": 0.26, "frequency_ghz": 4.5,
            "code16_ghz": 3.5 + 0.1 * seed, "ring_quad_deg": quad / 2,
            "quad_untrimmed_deg": 3 * quad, "duty_i_untrimmed_pct": 2.0, "duty_q_untrimmed_pct": -2.0,
            "quad_deg": quad, "duty_i_pct": duty_i, "duty_q_pct": duty_q, "codes": {"dtrim_i": 8}}


def unmeasured(seed, reason="bgood at 0 V at the end of the start"):
    return {"seed": seed, "measured": 0, "reason": reason, "refused": 0, "refused_by": "", "cpu_s": 50.0}


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_rows_take_the_worst_measured_seed_in_either_order(capsys, order):
    results = [measured(1, 0.5, 0.2, -1.1), measured(2, -1.7, -0.9, 0.3)][::order]
    assert bench_rbuf.report(results) == 0
    found = figures(capsys.readouterr().out)
    assert found["quad_err_deg"] == pytest.approx(1.7)
    assert found["duty_err_pct"] == pytest.approx(1.1)
    assert found["quad_err_untrimmed_deg"] == pytest.approx(5.1)
    assert found["ring_quad_rms_deg"] == pytest.approx(((0.25 ** 2 + 0.85 ** 2) / 2) ** 0.5, rel=1e-4)
    assert found["ring_quad_worst_deg"] == pytest.approx(0.85)
    assert found["code16_spread"] == pytest.approx(3.7 / 3.6, rel=1e-4)
    assert found["seed1_code16_ghz"] == pytest.approx(3.6)
    assert found["failed_seeds"] == 0


def test_a_failed_seed_is_counted_and_the_others_still_print(capsys):
    results = [unmeasured(1), measured(2, 0.4, 0.1, 0.2), measured(3, 2.5, 4.0, 0.1, refused=1)]
    assert bench_rbuf.report(results) == 1
    out, err = capsys.readouterr()
    found = figures(out)
    assert found["quad_err_deg"] == pytest.approx(2.5)
    assert found["duty_err_pct"] == pytest.approx(4.0)
    assert found["measured_seeds"] == 2
    assert found["failed_seeds"] == 2
    assert found["refused_seeds"] == 1
    assert found["seed1_measured"] == 0
    assert "seed 1 failed: bgood" in err and "seed 3 failed: search refused" in err


def test_no_measured_seed_prints_no_row(capsys):
    assert bench_rbuf.report([unmeasured(1), unmeasured(2)]) == 2
    found = figures(capsys.readouterr().out)
    assert "quad_err_deg" not in found and "duty_err_pct" not in found
    assert found["failed_seeds"] == 2


def test_a_garbled_figure_fails():
    broken = measured(1, float("nan"), 0.1, 0.1)
    with pytest.raises(ValueError):
        bench_rbuf.report([broken])


def test_main_runs_every_seed_and_fails_on_an_unmeasured_one(monkeypatch, tmp_path):
    setup = bench_rbuf.Setup(tmp_path / "header.spice", "", tmp_path, "tt", 0.7)
    monkeypatch.setattr(bench_rbuf, "setup_from_environment", lambda: (setup, ""))
    seen = []

    def fake_seed(setup, text, number, svt):
        seen.append(number)
        return unmeasured(number) if number == 2 else measured(number, 0.3, 0.2, 0.1)
    monkeypatch.setattr(bench_rbuf, "one_seed", fake_seed)
    assert bench_rbuf.main(["--seeds", "1-4"]) == 1
    assert seen == [1, 2, 3, 4]
    monkeypatch.setattr(bench_rbuf, "one_seed", lambda setup, text, number, svt: measured(number, 0.3, 0.2, 0.1))
    assert bench_rbuf.main(["--seeds", "1-2"]) == 0


def test_one_seed_turns_a_simulation_failure_into_a_failed_seed(monkeypatch, tmp_path):
    class Broken:
        def __init__(self, *args):
            raise sim.SimulationError("0 crossings in the window")
    monkeypatch.setattr(bench_rbuf, "Seed", Broken)
    result = bench_rbuf.one_seed(None, "", 1, 0.03)
    assert result["measured"] == 0 and "0 crossings" in result["reason"]


def test_check_steady():
    import numpy as np
    bench_rbuf.check_steady("run", np.arange(21) * 222e-12)
    drifting = np.cumsum(np.linspace(211e-12, 277e-12, 21))
    with pytest.raises(sim.SimulationError):
        bench_rbuf.check_steady("run", drifting)
    with pytest.raises(sim.SimulationError):
        bench_rbuf.check_steady("run", np.arange(5) * 222e-12)


@pytest.mark.parametrize("lag, error", [(90.0, 0.0), (92.5, 2.5), (87.0, -3.0), (-173.78, 96.22), (-90.0, 180.0),
                                        (180.0, 90.0)])
def test_quadrature_error_wraps(lag, error):
    assert bench_rbuf.quadrature_error(lag) == pytest.approx(error)


def test_no_typed_in_band_or_gain():
    for name in ("BANDS", "KVCO", "BAND_STEP", "BAND_TRIES"):
        assert not hasattr(bench_rbuf, name)


def test_choose_code_interpolates_between_mapped_codes():
    mapped = {code: 2.0 * 1.03 ** code for code in bench_rbuf.MAP_CODES}
    assert bench_rbuf.choose_code(mapped, 2.0 * 1.03 ** 17.2) == 17
    assert bench_rbuf.choose_code(mapped, 2.0 * 1.03 ** 16.8) == 17
    assert bench_rbuf.choose_code(mapped, 99.0) == 31


def test_choose_code_skips_codes_without_a_period_and_fails_with_none():
    mapped = {0: float("nan"), 2: float("nan"), 4: 3.0, 6: 3.2}
    assert bench_rbuf.choose_code(mapped, 3.1, codes=range(8)) in (4, 5, 6)
    with pytest.raises(sim.SimulationError):
        bench_rbuf.choose_code({0: float("nan"), 2: 3.0}, 3.0)


@pytest.mark.parametrize("target, volts", [(4.5e9, 0.30), (4.65e9, 0.225), (4.45e9, 0.325), (9e9, 0.2)])
def test_vctl_for_interpolates_extends_and_clips(target, volts):
    # a falling gain of -2 GHz/V from 4.5 GHz at 0.30 V
    points = [(0.25, 4.6e9), (0.35, 4.4e9), (0.30, 4.5e9)]
    found = bench_rbuf.vctl_for(points, target, 0.2, 0.4)
    assert found == pytest.approx(volts)


def test_vctl_for_needs_a_slope():
    with pytest.raises(sim.SimulationError):
        bench_rbuf.vctl_for([(0.25, 4.5e9), (0.35, 4.5e9)], 4.6e9, 0.2, 0.4)
    with pytest.raises(sim.SimulationError):
        bench_rbuf.vctl_for([(0.25, float("nan")), (0.35, 4.5e9)], 4.6e9, 0.2, 0.4)


def test_map_frequencies_leaves_nan_where_no_period():
    import numpy as np
    t = np.linspace(0, 4e-9, 40001)
    ring = np.sin(2 * np.pi * 4e9 * t) * (t > 2e-9)
    found = bench_rbuf.map_frequencies(t, ring, [(0.1e-9, 1.9e-9), (2.1e-9, 3.9e-9)])
    assert np.isnan(found[0]) and found[1] == pytest.approx(4.0, rel=1e-3)


def test_instances_follow_the_netlists_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt split band4 band3 band2 band1 band0 trk5 trk4 trk3 trk2 trk1 trk0 vctl bgood ibr\n"
                       "+ vbm vba vbl vdd vss\n.ends\n"
                       ".subckt bias en ibr ibcp ibbi ibbq ibb3 vlo vtl vmid vth vhi bgood vdd vss\n.ends\n")
    setup = bench_rbuf.Setup(tmp_path / "header.spice", "", tmp_path, "tt", 0.7, netlist)
    line = bench_rbuf.split_line(setup, "b4 b3 b2 b1 b0")
    assert line.split() == ["xsplit", "b4", "b3", "b2", "b1", "b0", "tie_one", "tie_zero", "tie_zero", "tie_zero",
                            "tie_zero", "tie_zero", "vctl", "bgood", "ibr", "vbm", "vba", "vbl", "vdd", "0",
                            "split_mm"]
    assert bench_rbuf.bias_line(setup, "en0").split()[:2] == ["xbias", "en0"]
    assert bench_rbuf.ring_line(setup).split()[-1] == "ring8_mm"


def test_read_raw_takes_the_last_point(tmp_path):
    import numpy as np
    names = ["time", "v(ph1p)"] + [f"v(n{k})" for k in range(120)]
    head = ("Title: rbuf\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: 3\nVariables:\n"
            + "".join(f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}\n" for k, name in enumerate(names))
            + "Binary:\n")
    values = np.arange(3 * len(names), dtype="<f8").reshape(3, len(names))
    (tmp_path / "snap.raw").write_bytes(head.encode() + values.tobytes())
    state, t, waves = bench_rbuf.read_snapshot(tmp_path / "snap.raw")
    assert state["ph1p"] == values[-1, 1] and list(t) == list(values[:, 0])
    assert "time" not in state and len(state) == 121


def test_state_keeps_nodes_and_drops_internal_ones(tmp_path):
    path = tmp_path / "untrimmed.ic"
    nodes = "\n".join(f".ic v(xring.n{k}) = {k / 1000}" for k in range(120))
    path.write_text(f"* Intermediate Transient Solution\n{nodes}\n.ic v(xbufi.n1#dbody) = 0.1\n.ic v(PH1P) = 0.62\n")
    state = bench_rbuf.read_state(path)
    assert state["ph1p"] == pytest.approx(0.62) and state["xring.n7"] == pytest.approx(0.007)
    assert not any("#" in node for node in state)
    with pytest.raises(sim.SimulationError):
        bench_rbuf.read_state(tmp_path / "missing.ic")
    path.write_text(".ic v(a) = 1\n")
    with pytest.raises(sim.SimulationError):
        bench_rbuf.read_state(path)


def test_slope_over_the_codes_read(capsys):
    from ondaq import search
    falling = search.Trim("dtrim_i", 0, False)
    rows = [{"code": code, "input_p": 0.35 - 0.004 * code, "input_n": 0.35} for code in (8, 4, 2, 3)]
    bench_rbuf.check_slope(1, falling, rows)
    assert figures(capsys.readouterr().out)["seed1_dtrim_i_slope_mv"] == pytest.approx(-4.0)
    with pytest.raises(sim.SimulationError):
        bench_rbuf.check_slope(1, search.Trim("strim_q", 2, True), rows)
    with pytest.raises(sim.SimulationError):
        bench_rbuf.check_slope(1, falling, rows[:1])


class MiddleSeed:
    """A seed whose search is refused at once, so every trim stays at its middle code."""
    runs = []

    def __init__(self, setup, text, number, svt):
        self.folder, self.sensor, self.decisions, self.cpu = setup.folder, {}, {}, 0.0

    def untrimmed(self):
        return {"frequency": 4.5e9, "lag_deg": 93.0, "duty_i": 0.52, "duty_q": 0.49, "cycles": 20, "clocks": "",
                "ring_lag_deg": 91.0}

    def comparator(self, trim, chop, code, chosen):
        return 0

    def clocks_run(self, name, chosen):
        self.runs.append(name)
        raise AssertionError("the middle codes need no run of their own")


def test_middle_codes_take_the_untrimmed_figures(monkeypatch, tmp_path):
    setup = bench_rbuf.Setup(tmp_path / "header.spice", "", tmp_path, "tt", 0.7)
    monkeypatch.setattr(bench_rbuf, "Seed", MiddleSeed)
    result = bench_rbuf.one_seed(setup, "", 1, 0.03)
    assert MiddleSeed.runs == []
    assert result["measured"] == 1 and result["refused"] == 1
    assert result["quad_deg"] == result["quad_untrimmed_deg"] == pytest.approx(3.0)
    assert result["duty_i_pct"] == pytest.approx(2.0)
