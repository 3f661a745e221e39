"""Block benches and the ring's span at the crossings of the ranges, once, outside sign-off (make crossings)."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench_band, bench_ring, sim

BLOCK_BENCHES = ("pump", "bias", "div", "outbuf")

# the held-open core at every corner's models and passives, at both ends of temperature and supply
SPAN_CORNERS = ("tt", "ss", "ff")
SPAN_CONDITIONS = [(temp, supply) for temp in (-40.0, 125.0) for supply in (0.665, 0.735)]
SPAN_CODES = (0, 31)
SPAN_LOW_GHZ, SPAN_HIGH_GHZ = bench_ring.TARGETS_GHZ


def block_bench(crossing, bench, root):
    folder = root / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    environment = os.environ | {"SIGNOFF_CORNER": crossing, "SIGNOFF_DIR": str(folder)}
    environment.pop("SIGNOFF_HEADER", None)
    environment.pop("SIGNOFF_NETLIST", None)
    with open(folder / "bench.log", "w") as log:
        done = subprocess.run([sys.executable, "-u", "-m", f"ondaq.bench_{bench}"], cwd=sim.ROOT, stdout=log,
                              stderr=subprocess.STDOUT, env=environment)
    return crossing, bench, done.returncode, folder / "bench.log"


def span_check(corner, root, jobs):
    """Bands 0 and 31 at vlo, vmid and vhi and trk 32 on the bias block's own ibr, at the four
    ends of the temperature and supply ranges: band 0 at vhi must reach 3.0 GHz and band 31 at
    vlo 4.5 GHz, both in the fast mode."""
    folder = (root / "span" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = sim.own_header(corner, folder)
    netlist = None
    cells = bench_ring.cells_text(netlist, folder)
    level = bench_ring.levels(header, cells, netlist, folder)
    held = bench_ring.Held(header, netlist, folder, level)

    def one(conditions):
        temp, supply = conditions
        name = f"span_{temp:+.0f}C_{supply * 1e3:.0f}mV"
        try:
            return conditions, bench_ring.carried_map(held, name, SPAN_CODES, conditions), None
        except sim.SimulationError as error:
            return conditions, None, error

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, SPAN_CONDITIONS))
    lines, status = [], 0
    for (temp, supply), found, error in results:
        name = f"{corner}_{temp:+.0f}C_{supply * 1e3:.0f}mV"
        if error is not None:
            lines.append(f"# {name}: {error}")
            status = 1
            continue
        table = found["table"]
        for code in SPAN_CODES:
            for tap in bench_ring.MAP_TAPS:
                entry = table[(code, tap)]
                lines.append(f"{name}_band{code}_{tap}_ghz = {entry['f_ghz']:.6g}")
                if entry["mode"] != "fast":
                    lines.append(f"# {name}: band {code} at {tap} is in the {entry['mode']} mode")
                    status = 1
        low, high = table[(0, "vhi")]["f_ghz"], table[(31, "vlo")]["f_ghz"]
        covered = low <= SPAN_LOW_GHZ and high >= SPAN_HIGH_GHZ
        lines.append(f"{name}_covered = {int(covered)}")
        status |= not covered
    log = folder / "bench.log"
    log.write_text("\n".join(lines) + "\n")
    return corner, "span", status, log


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("crossings", nargs="*", default=list(sim.CROSSINGS))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(sim.ROOT / "build" / "crossings"))
    parser.add_argument("--span-only", action="store_true", help="only the held-open core's span at each corner")
    arguments = parser.parse_args()
    root = Path(arguments.out).resolve()
    unknown = [name for name in arguments.crossings if name not in sim.CROSSINGS]
    if unknown:
        print(f"unknown crossing: {', '.join(unknown)}", file=sys.stderr)
        return 2

    # the span's four runs a corner share the jobs, one ngspice thread each
    results = [span_check(corner, root, arguments.jobs) for corner in SPAN_CORNERS]
    if not arguments.span_only:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            jobs = [pool.submit(block_bench, crossing, bench, root)
                    for crossing in arguments.crossings for bench in BLOCK_BENCHES]
            results += [job.result() for job in jobs]

    failed = 0
    for crossing, bench, code, log in sorted(results):
        print(f"== {crossing} {bench}: {'ran' if code == 0 else f'FAILED (exit {code})'} ({log})")
        print(log.read_text().rstrip())
        failed += code != 0
    print(f"crossings: {len(results)} runs, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
