import os
import subprocess

import pytest

from ondaq import bench_outbuf, sim


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    subprocess.run(["make", "-s", "build/dsense.spice"], cwd=sim.ROOT, check=True)
    with pytest.MonkeyPatch.context() as patch:
        for name in list(os.environ):
            if name.startswith("SIGNOFF_"):
                patch.delenv(name)
        header, netlist, folder = sim.context(tmp_path_factory.mktemp("dsense"))
        assert netlist is None
        return bench_outbuf.dsense_check(header, netlist, folder)


def test_exact_quadrature_reads_zero(figures):
    assert abs(figures["dsense_zero_deg"]) < 0.3


def test_gain_near_ideal(figures):
    # 4 vdd / 360 per degree of Q lag, at 0.7 V
    assert 6.0 < figures["dsense_gain_mv_per_deg"] < 9.5
    assert figures["dsense_fit_error_deg"] < 0.1


def test_settled(figures):
    assert figures["dsense_settle_deg"] < 0.05
    assert figures["dsense_points"] > 0
