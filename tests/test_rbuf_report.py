import pytest

from ondaq import bench_rbuf, sim


def measured(seed, quad, duty_i, duty_q, refused=0):
    return {"seed": seed, "measured": 1, "reason": "search refused" if refused else "", "refused": refused,
            "refused_by": "", "cpu_s": 100.0, "band": 13, "vctl": 0.26, "frequency_ghz": 4.5,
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
    setup = bench_rbuf.Setup(tmp_path / "header.spice", "", tmp_path, "tt", 0.7, 13, 0.26)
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
