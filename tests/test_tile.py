import json
import re

import numpy as np
import pytest

from ondaq import model, sim, tile, tile_data

DATA = tile_data.load()


@pytest.mark.parametrize("corner", tile_data.CORNERS)
def test_band_map_is_the_generated_one(corner):
    part = DATA["corners"][corner]
    for code in (0, 13, 31):
        for end in ("vlo", "vmid", "vhi"):
            assert tile.band_frequency(corner, code, end) == pytest.approx(part["f_ghz"][end][code] * 1e9)


@pytest.mark.parametrize("corner", tile_data.CORNERS)
def test_levels_supply_and_pump_come_from_the_runs(corner):
    part = DATA["corners"][corner]
    model = tile.Tile(corner=corner)
    assert model.vdd == part["vdd"]
    assert model.levels == part["levels"]
    if "icp_unit_ua" in part:
        unit = part["icp_unit_ua"] * 1e-6
    else:
        unit = 16 * part["icp_per_code_ua"] * 1e-6 / 64
    assert model.gains(11).icp == pytest.approx(unit * (48 + 11))


@pytest.mark.parametrize("corner", tile_data.CORNERS)
def test_tuning_passes_through_the_map(corner):
    part = DATA["corners"][corner]
    model = tile.Tile(corner=corner)
    band = part["n"]["18"]["band"]
    levels = part["levels"]
    ends = [part["f_ghz"][end][band] * 1e9 for end in ("vlo", "vmid", "vhi")]
    for end, expected in zip(("vlo", "vmid", "vhi"), ends):
        assert model.fast_frequency(band, levels[end]) == pytest.approx(expected)
    halfway = 0.5 * (levels["vlo"] + levels["vmid"])
    assert model.fast_frequency(band, halfway) == pytest.approx(0.5 * (ends[0] + ends[1]))
    assert model.kvco(band) == pytest.approx((ends[2] - ends[0]) / (levels["vhi"] - levels["vlo"]))
    assert model.kvco(band) < 0


@pytest.mark.parametrize("corner", tile_data.CORNERS)
def test_trk_follows_the_ring_sweep(corner):
    sweep = DATA["corners"][corner]["trk_ghz"]
    model = tile.Tile(corner=corner)
    vmid = model.levels["vmid"]
    middle = model.fast_frequency(15, vmid)
    for trk in (0, 63):
        model.trk_slewed = trk
        assert model.fast_frequency(15, vmid) / middle == pytest.approx(sweep[str(trk)] / sweep["32"])
    model.trk_slewed = 47.5
    between = (sweep["33"] + (sweep["62"] - sweep["33"]) * (47.5 - 33) / 29) / sweep["32"]
    assert model.fast_frequency(15, vmid) / middle == pytest.approx(between)


@pytest.fixture
def crossing_tile(tmp_path, monkeypatch):
    """tile.DATA with a crossing ff_hot_high whose map is the ff map at 1.3 times the frequency."""
    data = json.loads(tile_data.DATA.read_text())
    ff = data["corners"]["ff"]
    data["crossings"] = {"ff_hot_high": {
        "corner": "ff", "temp": 125.0, "vdd": 0.75,
        "levels": {name: level * 0.75 / ff["vdd"] for name, level in ff["levels"].items()},
        "f_ghz": {end: [1.3 * value for value in values] for end, values in ff["f_ghz"].items()}}}
    path = tmp_path / "tile_gains.json"
    path.write_text(json.dumps(data))
    monkeypatch.setattr(tile, "DATA", tile_data.load(path))
    tile.trk_curve.cache_clear()
    yield data
    tile.trk_curve.cache_clear()


def test_tile_at_a_crossing_takes_its_map_and_the_corner_trk(crossing_tile):
    crossing, ff = crossing_tile["crossings"]["ff_hot_high"], crossing_tile["corners"]["ff"]
    model = tile.Tile(corner="ff_hot_high")
    assert model.vdd == 0.75
    assert model.levels == crossing["levels"]
    assert (model.rfac, model.cfac) == (sim.CORNERS["ff"]["rfac"], sim.CORNERS["ff"]["cfac"])
    for code in (0, 31):
        for end in ("vlo", "vmid", "vhi"):
            expected = 1.3 * ff["f_ghz"][end][code] * 1e9
            assert model.fast_frequency(code, model.levels[end]) == pytest.approx(expected)
    assert model.pump_unit == tile.Tile(corner="ff").pump_unit
    vmid = model.levels["vmid"]
    middle = model.fast_frequency(15, vmid)
    sweep = ff["trk_ghz"]
    for trk in (0, 63):
        model.trk_slewed = trk
        assert model.fast_frequency(15, vmid) / middle == pytest.approx(sweep[str(trk)] / sweep["32"])


def test_unknown_corner_is_refused():
    with pytest.raises(KeyError):
        tile.Tile(corner="slow_cold")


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


OUTPUTS = dict(en=1, rstn=1, band=16, trk=32, icp=16, frc=2, hold=1, count_run=0, count_rstn=0, msel=3, dtrimi=8,
               strimi=8, dtrimq=8, strimq=8, sel=0, chop=0, cmpclk=0, pslverr=0)


def test_tile_slow_mode_holds_until_band_zero():
    ring = tile.Tile(corner="tt", jump_code=16)
    inputs, _ = ring.cycle(OUTPUTS)
    assert ring.slow and inputs["mode"] == 1
    ring.cycle(dict(OUTPUTS, band=8))
    assert ring.slow
    ring.cycle(dict(OUTPUTS, band=0))
    assert not ring.slow


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_ripple_counter_counts_ck_half_to_one_edge(seed):
    ring = tile.Tile(corner="tt", seed=seed)
    for _ in range(tile.BGOOD_CYCLES):
        ring.cycle(OUTPUTS)
    inputs, _ = ring.cycle(dict(OUTPUTS, count_rstn=1))
    assert inputs["half_count"] == 0
    for _ in range(512):
        inputs, _ = ring.cycle(dict(OUTPUTS, count_rstn=1, count_run=1))
    expected = 512 * ring.fast_frequency(16, ring.levels["vmid"]) / 2 * tile.PERIOD
    held, _ = ring.cycle(dict(OUTPUTS, count_rstn=1))
    assert abs(inputs["half_count"] - expected) < 1 and held["half_count"] == inputs["half_count"]
    cleared, _ = ring.cycle(OUTPUTS)
    assert cleared["half_count"] == 0


def test_pump_follows_the_ring_current():
    ring = tile.Tile(corner="tt")
    ring.codes = dict(OUTPUTS)
    vmid = ring.levels["vmid"]
    searched = ring.pump_current(16)
    assert searched == pytest.approx(ring.pump_unit * 64)
    ring.trk_slewed = 63
    faster = ring.fast_frequency(16, vmid) / ring.fast_frequency(16, vmid, trk=32)
    assert ring.pump_current(16) == pytest.approx(searched * faster ** (1 / model.EXPONENT))
    ring.trk_slewed = 32
    assert ring.pump_current(16, ring.levels["vlo"]) > searched > ring.pump_current(16, ring.levels["vhi"])
    ring.drift = 0.93
    assert ring.pump_current(16) == pytest.approx(searched)


@pytest.mark.parametrize("text, value", [("300k", 300e3), ("2.5K", 2.5e3), ("9.5p", 9.5e-12), ("190f", 190e-15),
                                         ("1meg", 1e6), ("0.45", 0.45), ("1e3", 1e3)])
def test_spice_numbers(text, value):
    assert tile.spice_number(text) == pytest.approx(value)


def test_string_and_filter_come_from_the_schematics(tmp_path):
    text = (tile.SCHEMATICS / "bias.sch").read_text()
    line = re.search(r"\.param [^\"]*", text).group(0)
    values = dict(pair.split("=") for pair in line.split()[1:])
    rstring, shares = tile.bias_string()
    assert rstring == tile.spice_number(values["rstring"])
    assert shares == {"vlo": float(values["tap_lo"]), "vmid": float(values["tap_mid"]), "vhi": float(values["tap_hi"])}
    assert shares == {tap: tile.TAPS[tap] for tap in shares}
    assert (tile.TAPS["vtl"], tile.TAPS["vth"]) == (float(values["tap_tl"]), float(values["tap_th"]))
    ring = tile.Tile(corner="ss")
    share = shares["vlo"]
    assert ring.string_resistance("vlo") == pytest.approx(rstring * sim.CORNERS["ss"]["rfac"] * share * (1 - share))

    # the filter is the model's, with the corner's spread
    assert (ring.r1, ring.c1, ring.c2) == pytest.approx((model.R1 * 1.2, model.C1 * 1.2, model.C2 * 1.2))

    # a schematic without the string's values is refused
    broken = tmp_path / "bias.sch"
    broken.write_text(text.replace("rstring=", "rtotal="))
    with pytest.raises(ValueError):
        tile.bias_string(broken)


def started(corner="tt", **options):
    """A tile with the bias up and vctl forced to vmid."""
    ring = tile.Tile(corner=corner, **options)
    for _ in range(tile.BGOOD_CYCLES + 1):
        ring.cycle(OUTPUTS)
    return ring


@pytest.mark.parametrize("corner", tile_data.CORNERS)
def test_forced_vctl_settles_through_the_string(corner):
    ring = started(corner)
    assert ring.vctl == pytest.approx(ring.levels["vmid"])
    vmid, vlo = ring.levels["vmid"], ring.levels["vlo"]
    resistance = ring.string_resistance("vlo")
    tau = (resistance + ring.r1) * ring.c1
    for k in range(1, 301):
        ring.cycle(dict(OUTPUTS, frc=1))
        if k in (16, 64, 300):
            plate = vlo + (vmid - vlo) * np.exp(-k * tile.PERIOD / tau)
            expected = vlo + (plate - vlo) * resistance / (resistance + ring.r1)
            # C2 (C1/50) moves the slow pole by about 2 %, which the divider leaves out
            assert ring.vctl == pytest.approx(expected, abs=0.01 * (vmid - vlo))
    exact = started(corner, exact_forcing=True)
    exact.cycle(dict(OUTPUTS, frc=1))
    assert exact.vctl == vlo


def test_pump_pulls_forced_vctl_with_hold_low():
    # band 16 runs below 4.5 GHz at tt, so up pulses pull vctl down through the string
    held, running = started(), started()
    target = 18 * model.F_REF
    assert held.fast_frequency(16, held.levels["vmid"]) < target
    for _ in range(200):
        held.cycle(OUTPUTS)
        running.cycle(dict(OUTPUTS, hold=0))
    assert held.vctl == pytest.approx(held.levels["vmid"])
    assert running.vctl < held.levels["vmid"] - 0.01
    assert running.frequency() > held.frequency()

    # not so without the pump into the string
    quiet = started(string_pump=False)
    for _ in range(200):
        quiet.cycle(dict(OUTPUTS, hold=0))
    assert quiet.vctl == pytest.approx(quiet.levels["vmid"])


def test_release_keeps_the_plates():
    ring = started()
    for _ in range(20):
        ring.cycle(dict(OUTPUTS, frc=3))
    plate, vctl = ring.plate, ring.vctl
    assert plate != pytest.approx(vctl)
    ring.cycle(dict(OUTPUTS, frc=0, hold=0))
    assert ring.loop is not None and ring.plate != pytest.approx(ring.vctl)
