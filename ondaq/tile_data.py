"""The tile model's band map and gains, generated from the ring and model benches' runs."""

import argparse
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

from . import sim

DATA = sim.ROOT / "tests" / "cases" / "tile_gains.json"
CORNERS = ("tt", "ss", "ff")
COMMAND = "make tile-data (python -m ondaq.tile_data)"
RESULTS = {"ring": "ring_results.json", "model": "model_results.json"}
CROSSING_RESULTS = {"ring_crossing": "crossing_results.json"}
FILES = {**RESULTS, **CROSSING_RESULTS}
ENDS = ("vlo", "vmid", "vhi")
TRK_CODES = ("0", "32", "63")
DIVISORS = ("12", "14", "16", "18")


class DataError(ValueError):
    pass


# run identity

def run_record(bench):
    """Bench, corner, time begun and commit, which every results file that the tile reads carries."""
    return {"bench": bench, "corner": sim.corner_name(), "begun": time.strftime("%Y-%m-%d %H:%M"),
            **commit()}


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=sim.ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=sim.ROOT,
                                 capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return {"commit": None, "modified": None}
    return {"commit": head, "modified": sorted(line[3:] for line in changed if line.strip())}


# reading the runs

def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DataError(f"{what} is {value!r}, not a number")
    return float(value)


def read_results(path):
    """A run's results file, with its identity checked: bench, corner, time begun and a clean commit."""
    path = Path(path)
    try:
        found = json.loads(path.read_text())
    except FileNotFoundError:
        raise DataError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise DataError(f"{path} is not JSON ({error})") from None
    if not isinstance(found, dict):
        raise DataError(f"{path} holds no table")
    for key in ("bench", "corner", "begun", "commit"):
        if not found.get(key):
            raise DataError(f"{path} names no {key}")
    if found.get("modified") != []:
        raise DataError(f"{path}: the run began on a modified tree ({found['modified']})")
    if found["corner"] not in CORNERS:
        raise DataError(f"{path}: corner {found['corner']} is not one of {', '.join(CORNERS)}")
    return found


def map_part(found, where):
    """Levels and the band map at vlo, vmid and vhi, every code in the fast mode."""
    codes = found.get("codes")
    if codes != list(range(32)):
        raise DataError(f"{where}: the map holds codes {codes}, not 0 to 31")
    modes = found.get("mode", {})
    for end in ENDS:
        lost = [code for code, mode in zip(codes, modes.get(end, [])) if mode != "fast"]
        if len(modes.get(end, [])) != 32 or lost:
            raise DataError(f"{where}: codes {lost or 'unread'} are not in the fast mode at {end}")
    band = {end: [finite(value, f"{where}: code {code} at {end}") for code, value in
                  zip(codes, found.get("f_ghz", {}).get(end, []))] for end in ENDS}
    if any(len(values) != 32 for values in band.values()):
        raise DataError(f"{where}: the map is short")
    levels = {name: finite(found.get("levels", {}).get(name), f"{where}: {name}")
              for name in ("vlo", "vtl", "vmid", "vth", "vhi")}
    if not levels["vlo"] < levels["vtl"] < levels["vmid"] < levels["vth"] < levels["vhi"]:
        raise DataError(f"{where}: levels out of order {levels}")
    return {"levels": levels, "f_ghz": band}


def ring_part(found):
    """Levels, band map at vlo, vmid and vhi, and the trk sweep, from a ring run."""
    where = f"ring run at {found['corner']}"
    band_map = map_part(found, where)
    trk = {code: finite(value, f"{where}: trk {code}") for code, value in found.get("trk_ghz", {}).items()}
    if not all(code in trk for code in TRK_CODES):
        raise DataError(f"{where}: the trk sweep lacks trk {', '.join(TRK_CODES)}")
    return {"vdd": finite(found.get("vdd"), f"{where}: vdd"), **band_map,
            "trk_ghz": dict(sorted(trk.items(), key=lambda item: int(item[0]))),
            "trk_band": int(finite(found.get("trk_band"), f"{where}: trk band"))}


def crossing_name(found):
    crossing = found.get("crossing")
    if not isinstance(crossing, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", crossing):
        raise DataError(f"ring crossing run at {found['corner']}: crossing {crossing!r} is not a name")
    return f"{found['corner']}_{crossing}"


def crossing_part(found):
    """Temperature, supply, levels and band map at one crossing, from a ring crossing run."""
    where = f"ring crossing run {crossing_name(found)}"
    return {"corner": found["corner"], "temp": finite(found.get("temp"), f"{where}: temp"),
            "vdd": finite(found.get("vdd"), f"{where}: vdd"), **map_part(found, where)}


def model_part(found):
    """The pump's current, and band, icp code and Kvco at each N, from a model run.

    A run of the self-biased pump gives its unit (Icp = unit x (48 + code)) as icp_unit_ua, and
    a run of the former pump its current a code as icp_per_code_ua; the tile takes either.
    """
    where = f"model run at {found['corner']}"
    pump = "icp_unit_ua" if "icp_unit_ua" in found else "icp_per_code_ua"
    current = finite(found.get(pump), f"{where}: {pump}")
    if current <= 0:
        raise DataError(f"{where}: {pump} is {current} uA")
    divisors = {}
    for n in DIVISORS:
        band = found.get("bands", {}).get(n)
        if not isinstance(band, dict):
            raise DataError(f"{where}: no band for N = {n}")
        divisors[n] = {"band": int(finite(band.get("code"), f"{where}: band at N = {n}")),
                       "icp_code": int(finite(band.get("icp_code"), f"{where}: icp code at N = {n}")),
                       "vctl": finite(band.get("vctl"), f"{where}: vctl at N = {n}"),
                       "kvco_ghz_per_v": finite(band.get("kvco_ghz_per_v"), f"{where}: Kvco at N = {n}")}
    return {"vdd": finite(found.get("vdd"), f"{where}: vdd"), pump: current, "n": divisors}


def generate(folders):
    """The tile data from run folders that hold one ring and one model run at each corner, and
    any ring crossing runs."""
    runs = {}
    for folder in folders:
        held = [Path(folder) / name for name in FILES.values() if (Path(folder) / name).exists()]
        if not held:
            *others, last = FILES.values()
            raise DataError(f"{folder} holds no {', '.join(others)} or {last}")
        for path in held:
            found = read_results(path)
            if path.name != FILES.get(found["bench"]):
                raise DataError(f"{path} says it is from the {found['bench']} bench")
            key = (found["bench"], found["corner"])
            if found["bench"] in CROSSING_RESULTS:
                key = (found["bench"], crossing_name(found))
            if key in runs:
                raise DataError(f"two {key[0]} runs at {key[1]}")
            runs[key] = found
    missing = [f"{bench} at {corner}" for bench in RESULTS for corner in CORNERS if (bench, corner) not in runs]
    if missing:
        raise DataError(f"no run of {', '.join(missing)}")

    corners = {}
    for corner in CORNERS:
        ring, pump = ring_part(runs[("ring", corner)]), model_part(runs[("model", corner)])
        if abs(ring.pop("vdd") - pump.pop("vdd")) > 1e-9:
            raise DataError(f"the ring and model runs at {corner} had different supplies")
        corners[corner] = {"vdd": runs[("ring", corner)]["vdd"], **ring, **pump}
    crossings = {name: crossing_part(found) for (bench, name), found in sorted(runs.items())
                 if bench in CROSSING_RESULTS}

    named = [{key: found[key] for key in ("bench", "corner", "crossing", "begun", "commit") if key in found}
             for _, found in sorted(runs.items())]
    data = {"generated": f"by {COMMAND} from the runs below; regenerate, don't edit", "runs": named,
            "corners": corners}
    if crossings:
        data["crossings"] = crossings
    return data


# the generated file

def load(path=None):
    """The tile data as generated, with each corner's and crossing's parts checked."""
    path = DATA if path is None else path
    try:
        found = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DataError(f"{path} is missing: run make tile-data") from None
    except json.JSONDecodeError as error:
        raise DataError(f"{path} is not JSON ({error})") from None
    if not isinstance(found, dict) or not str(found.get("generated", "")).startswith("by "):
        raise DataError(f"{path} does not say how it was generated")
    corners = found.get("corners", {})
    for corner in CORNERS:
        part = corners.get(corner)
        if not isinstance(part, dict):
            raise DataError(f"{path} has no {corner} corner")
        for key in ("vdd", "levels", "f_ghz", "trk_ghz", "n"):
            if key not in part:
                raise DataError(f"{path}: {corner} has no {key}")
        if "icp_unit_ua" not in part and "icp_per_code_ua" not in part:
            raise DataError(f"{path}: {corner} has no pump current")
    crossings = found.get("crossings", {})
    if not isinstance(crossings, dict):
        raise DataError(f"{path}: crossings is not a table")
    for name, part in crossings.items():
        if not isinstance(part, dict):
            raise DataError(f"{path}: crossing {name} is not a table")
        for key in ("corner", "temp", "vdd", "levels", "f_ghz"):
            if key not in part:
                raise DataError(f"{path}: crossing {name} has no {key}")
        if part["corner"] not in CORNERS or not name.startswith(f"{part['corner']}_"):
            raise DataError(f"{path}: crossing {name} names corner {part['corner']}")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help=f"run folders holding {', '.join(FILES.values())}")
    parser.add_argument("--output", type=Path, default=DATA)
    options = parser.parse_args(arguments)
    try:
        data = generate(options.folders)
    except DataError as error:
        print(f"tile data: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(json.dumps(data, indent=1) + "\n")
    for run in data["runs"]:
        where = " ".join(run[key] for key in ("corner", "crossing") if key in run)
        print(f"{run['bench']} {where}: begun {run['begun']}, commit {run['commit'][:7]}")
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
