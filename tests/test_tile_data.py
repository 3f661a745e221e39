import json

import pytest

from ondaq import tile_data


def ring_run(corner, scale=1.0):
    """A ring run whose band k runs (3 + 0.1 k) GHz at vmid, 0.2 GHz faster at vlo."""
    middle = [scale * (3.0 + 0.1 * code) for code in range(32)]
    return {"bench": "ring", "corner": corner, "begun": "2026-12-23 12:18", "commit": "a" * 40, "modified": [],
            "vdd": 0.7, "levels": {"vlo": 0.21, "vtl": 0.266, "vmid": 0.315, "vth": 0.364, "vhi": 0.42},
            "codes": list(range(32)),
            "f_ghz": {"vlo": [f + 0.2 for f in middle], "vmid": middle, "vhi": [f - 0.1 for f in middle]},
            "mode": {end: ["fast"] * 32 for end in ("vlo", "vmid", "vhi")},
            "trk_ghz": {"0": 4.0, "1": 4.01, "31": 4.39, "32": 4.4, "33": 4.41, "62": 4.9, "63": 5.0},
            "trk_band": 14}


def model_run(corner):
    bands = {n: {"code": code, "levels": [0.21, 0.266, 0.315, 0.364, 0.42], "f_ghz": [3.0] * 5, "vctl": 0.3,
                 "kvco_ghz_per_v": -1.5, "icp_code": icp}
             for n, code, icp in (("12", 2, 9), ("14", 6, 9), ("16", 10, 10), ("18", 14, 11))}
    return {"bench": "model", "corner": corner, "begun": "2026-12-23 13:05", "commit": "b" * 40, "modified": [],
            "vdd": 0.7, "icp_per_code_ua": 1.9, "bands": bands}


def crossing_run(corner, crossing="hot_high"):
    """A ring crossing run whose map is the ring run's at 1.1 times the frequency."""
    ring = ring_run(corner, scale=1.1)
    return {"bench": "ring_crossing", "corner": corner, "begun": "2026-12-25 01:40", "commit": "c" * 40,
            "modified": [], "crossing": crossing, "temp": 125.0, "vdd": 0.735,
            "levels": {name: level * 1.05 for name, level in ring["levels"].items()},
            "codes": list(range(32)), "f_ghz": ring["f_ghz"], "mode": ring["mode"]}


def folders(tmp_path, change=None):
    made = []
    for corner in tile_data.CORNERS:
        for bench, run in (("ring", ring_run(corner)), ("model", model_run(corner))):
            if change:
                change(bench, corner, run)
            folder = tmp_path / f"{bench}_{corner}"
            folder.mkdir()
            (folder / tile_data.RESULTS[bench]).write_text(json.dumps(run))
            made.append(folder)
    return made


def test_generate_takes_each_corner_from_its_runs(tmp_path):
    def scaled(bench, corner, run):
        if bench == "ring" and corner == "ss":
            run.update(ring_run("ss", scale=0.5))
    data = tile_data.generate(folders(tmp_path, scaled))
    assert data["generated"].startswith("by make tile-data")
    assert len(data["runs"]) == 6
    assert {(run["bench"], run["corner"], run["begun"]) for run in data["runs"]} >= {("ring", "tt", "2026-12-23 12:18")}
    tt, ss = data["corners"]["tt"], data["corners"]["ss"]
    assert tt["f_ghz"]["vlo"][10] == pytest.approx(4.2)
    assert tt["f_ghz"]["vhi"][10] == pytest.approx(3.9)
    assert ss["f_ghz"]["vmid"][10] == pytest.approx(2.0)
    assert tt["n"]["18"] == {"band": 14, "icp_code": 11, "vctl": 0.3, "kvco_ghz_per_v": -1.5}
    assert tt["icp_per_code_ua"] == pytest.approx(1.9)
    assert list(tt["trk_ghz"]) == ["0", "1", "31", "32", "33", "62", "63"]


def test_generate_takes_the_self_biased_pump_unit(tmp_path):
    def self_biased(bench, corner, run):
        if bench == "model":
            del run["icp_per_code_ua"]
            run["icp_unit_ua"] = 0.78
    data = tile_data.generate(folders(tmp_path, self_biased))
    assert data["corners"]["ss"]["icp_unit_ua"] == pytest.approx(0.78)
    assert "icp_per_code_ua" not in data["corners"]["ss"]


def test_the_written_file_loads(tmp_path):
    output = tmp_path / "tile_gains.json"
    assert tile_data.main([*map(str, folders(tmp_path)), "--output", str(output)]) == 0
    assert tile_data.load(output)["corners"]["ff"]["levels"]["vmid"] == pytest.approx(0.315)


@pytest.mark.parametrize("change, message", [
    (lambda bench, corner, run: run["mode"]["vhi"].__setitem__(5, "slow") if bench == "ring" else None,
     "not in the fast mode"),
    (lambda bench, corner, run: run["f_ghz"]["vlo"].__setitem__(5, float("nan")) if bench == "ring" else None,
     "not a number"),
    (lambda bench, corner, run: run.update(modified=["ondaq/tile.py"]), "modified tree"),
    (lambda bench, corner, run: run.update(modified=None), "modified tree"),
    (lambda bench, corner, run: run.update(commit=None), "names no commit"),
    (lambda bench, corner, run: run.update(corner="tt"), "two ring runs at tt"),
    (lambda bench, corner, run: run["bands"].pop("16") if bench == "model" else None, "no band for N = 16"),
    (lambda bench, corner, run: run["trk_ghz"].pop("63") if bench == "ring" else None, "lacks trk"),
    (lambda bench, corner, run: run.update(vdd=0.665) if bench == "model" and corner == "ff" else None,
     "different supplies"),
])
def test_generate_refuses(tmp_path, change, message):
    with pytest.raises(tile_data.DataError, match=message):
        tile_data.generate(folders(tmp_path, change))


def crossing_folder(tmp_path, run, name="crossing_ff"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "crossing_results.json").write_text(json.dumps(run))
    return folder


def test_generate_takes_a_crossing_beside_the_corners(tmp_path):
    output = tmp_path / "tile_gains.json"
    made = [*folders(tmp_path), crossing_folder(tmp_path, crossing_run("ff"))]
    assert tile_data.main([*map(str, made), "--output", str(output)]) == 0
    data = tile_data.load(output)
    crossing = data["crossings"]["ff_hot_high"]
    assert set(crossing) == {"corner", "temp", "vdd", "levels", "f_ghz"}
    assert (crossing["corner"], crossing["temp"], crossing["vdd"]) == ("ff", 125.0, 0.735)
    assert crossing["levels"]["vmid"] == pytest.approx(0.315 * 1.05)
    assert crossing["f_ghz"]["vmid"][10] == pytest.approx(4.4)
    assert crossing["f_ghz"]["vhi"][0] == pytest.approx(3.2)
    assert data["corners"]["ff"]["f_ghz"]["vmid"][10] == pytest.approx(4.0)
    assert {"bench": "ring_crossing", "corner": "ff", "crossing": "hot_high", "begun": "2026-12-25 01:40",
            "commit": "c" * 40} in data["runs"]
    assert len(data["runs"]) == 7


def test_generate_leaves_out_crossings_when_none_was_run(tmp_path):
    assert "crossings" not in tile_data.generate(folders(tmp_path))


@pytest.mark.parametrize("change, message", [
    (lambda run: run["mode"]["vmid"].__setitem__(7, "slow"), "codes \\[7\\] are not in the fast mode at vmid"),
    (lambda run: run["f_ghz"]["vlo"].pop(), "the map is short"),
    (lambda run: run["levels"].pop("vth"), "vth is None, not a number"),
    (lambda run: run["levels"].update(vtl=0.5), "levels out of order"),
    (lambda run: run.update(modified=["ondaq/bench_ring.py"]), "modified tree"),
    (lambda run: run.update(corner="fs"), "corner fs is not one of"),
    (lambda run: run.update(crossing=None), "is not a name"),
    (lambda run: run.update(temp=float("inf")), "temp is inf"),
])
def test_generate_refuses_a_bad_crossing(tmp_path, change, message):
    run = crossing_run("ff")
    change(run)
    with pytest.raises(tile_data.DataError, match=message):
        tile_data.generate([*folders(tmp_path), crossing_folder(tmp_path, run)])


def test_generate_takes_one_run_at_each_crossing(tmp_path):
    made = [*folders(tmp_path), crossing_folder(tmp_path, crossing_run("ff"))]
    with pytest.raises(tile_data.DataError, match="two ring_crossing runs at ff_hot_high"):
        tile_data.generate([*made, crossing_folder(tmp_path, crossing_run("ff"), name="crossing_ff_again")])
    other = crossing_folder(tmp_path, crossing_run("ss"), name="crossing_ss")
    assert set(tile_data.generate([*made, other])["crossings"]) == {"ff_hot_high", "ss_hot_high"}


def test_generate_refuses_a_missing_corner_and_a_garbled_file(tmp_path):
    made = folders(tmp_path)
    with pytest.raises(tile_data.DataError, match="no run of model at ff"):
        tile_data.generate([folder for folder in made if folder.name != "model_ff"])
    (tmp_path / "model_ff" / "model_results.json").write_text("{\"bench\": ")
    with pytest.raises(tile_data.DataError, match="not JSON"):
        tile_data.generate(made)
    (tmp_path / "model_ff" / "model_results.json").unlink()
    with pytest.raises(tile_data.DataError, match="holds no"):
        tile_data.generate(made)


def test_load_refuses_a_file_that_was_not_generated(tmp_path):
    path = tmp_path / "tile_gains.json"
    with pytest.raises(tile_data.DataError, match="missing"):
        tile_data.load(path)
    path.write_text(json.dumps({"corners": {}}))
    with pytest.raises(tile_data.DataError, match="how it was generated"):
        tile_data.load(path)
    path.write_text(json.dumps({"generated": "by hand", "corners": {"tt": {}}}))
    with pytest.raises(tile_data.DataError, match="tt has no vdd|no ss"):
        tile_data.load(path)
    part = {"vdd": 0.7, "levels": {}, "f_ghz": {}, "trk_ghz": {}, "n": {}}
    path.write_text(json.dumps({"generated": "by hand", "corners": {corner: part for corner in tile_data.CORNERS}}))
    with pytest.raises(tile_data.DataError, match="no pump current"):
        tile_data.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda crossing: crossing.pop("f_ghz"), "ff_hot_high has no f_ghz"),
    (lambda crossing: crossing.update(corner="ss"), "ff_hot_high names corner ss"),
])
def test_load_checks_each_crossing(tmp_path, change, message):
    data = json.loads(tile_data.DATA.read_text())
    crossing = {"corner": "ff", "temp": 125.0, "vdd": 0.735, "levels": data["corners"]["ff"]["levels"],
                "f_ghz": data["corners"]["ff"]["f_ghz"]}
    path = tmp_path / "tile_gains.json"
    path.write_text(json.dumps({**data, "crossings": {"ff_hot_high": crossing}}))
    assert tile_data.load(path)["crossings"]["ff_hot_high"]["temp"] == 125.0
    change(crossing)
    path.write_text(json.dumps({**data, "crossings": {"ff_hot_high": crossing}}))
    with pytest.raises(tile_data.DataError, match=message):
        tile_data.load(path)
