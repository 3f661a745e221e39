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
