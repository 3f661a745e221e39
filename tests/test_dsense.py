import pytest

from ondaq import bench_outbuf


@pytest.fixture(scope="module")
def figures(own_context):
    header, netlist, folder = own_context("dsense", "build/dsense.spice")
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


def test_late_complements_leave_the_null(figures):
    # both complements 3 ps late would move a reading against Ib alone by 2.4 degrees
    assert abs(figures["dsense_complement_deg"]) < 0.3


# Listed miss: the duty reading nulls 0.61 % off at tt (pending dsense_duty_offset).
@pytest.mark.xfail(reason="listed miss: dsense's duty null is 0.61 % off against 0.3 %", strict=False)
def test_duty_read_against_half_supply(figures):
    # a clock against vdd/2 gives vdd a unit of duty
    assert 0.6 < figures["dsense_duty_gain_v"] < 0.8
    assert abs(figures["dsense_duty_zero_pct"]) < 0.3
