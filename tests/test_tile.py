import pytest

from ondaq import tile


def test_band_map_returns_its_anchors():
    assert tile.band_frequency("tt", 16, "vlo") == pytest.approx(4.7659e9)
    assert tile.band_frequency("ss", 31, "vhi") == pytest.approx(5.65024e9)
    # geometric between anchors: code 4 at tt is the mean of codes 0 and 8 in log
    middle = (tile.band_frequency("tt", 0, "vlo") * tile.band_frequency("tt", 8, "vlo")) ** 0.5
    assert tile.band_frequency("tt", 4, "vlo") == pytest.approx(middle)


def test_kvco_is_negative_and_near_the_loop_bench():
    model = tile.Tile(corner="tt")
    # the loop bench's held-open core gave -0.88 GHz/V at band 13 (tt)
    assert -1.1e9 < model.kvco(13) < -0.7e9
    assert model.fast_frequency(13, 0.2) > model.fast_frequency(13, 0.4)


def test_trk_moves_twelve_percent_each_way():
    model = tile.Tile(corner="tt")
    middle = model.fast_frequency(15, 0.315)
    model.trk_slewed = 63
    assert model.fast_frequency(15, 0.315) / middle == pytest.approx(1 + 0.24 * 31 / 63)
    model.trk_slewed = 0
    assert model.fast_frequency(15, 0.315) / middle == pytest.approx(1 - 0.24 * 32 / 63)


@pytest.mark.parametrize("offset", [-0.03, 0.0, 0.03])
def test_sensor_chop_swaps_the_decision_outside_the_offset(offset):
    sensor = tile.Sensor(duty_i=0.01, offset=offset)
    codes = {"dtrimi": 8, "dtrimq": 8, "strimq": 8}
    far_low, far_high = dict(codes, dtrimi=0), dict(codes, dtrimi=15)
    for chop in (0, 1):
        assert sensor.decide(0.7, "duty_i", chop, far_low) == 1 - chop
        assert sensor.decide(0.7, "duty_i", chop, far_high) == chop


def test_sensor_ideal_code():
    sensor = tile.Sensor(duty_i=-0.01, skew=2.0)
    assert sensor.ideal(0.7, "duty_i") == pytest.approx(8 - 1.6)
    assert sensor.ideal(0.7, "skew") == pytest.approx(10)


def test_tile_slow_mode_holds_until_band_zero():
    model = tile.Tile(corner="tt", jump_code=16)
    outputs = dict(en=1, rstn=1, band=16, trk=32, icp=16, frc=2, msel=3, dtrimi=8, strimi=8,
                   dtrimq=8, strimq=8, sel=0, chop=0, cmpclk=0, pslverr=0)
    inputs, _ = model.cycle(outputs)
    assert model.slow and inputs["mode"] == 1
    model.cycle(dict(outputs, band=8))
    assert model.slow
    model.cycle(dict(outputs, band=0))
    assert not model.slow
