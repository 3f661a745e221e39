"""Block benches at the crossings of the ranges, once, outside sign-off (make crossings)."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench_band, sim

BLOCK_BENCHES = ("pump", "bias", "div", "outbuf")
RING_CODES = (0, 31)
WINDOW = (0.30, 0.60)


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


def ring_check(crossing, root):
    """The ring alone at the lowest and highest code, at vlo and vhi: frequency and I-to-Q lag."""
    folder = (root / crossing / "ring").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = sim.own_header(crossing, folder)
    vdd = sim.header_vdd(header)
    lines, status = [], 0
    for code in RING_CODES:
        for share in WINDOW:
            name = f"code{code}_{int(share * 100)}"
            try:
                found = bench_band.measure_one(header, None, folder, code, share * vdd, name=name)
            except sim.SimulationError as error:
                lines.append(f"# {name}: {error}")
                status = 1
                continue
            lines += [f"{name}_f_ghz = {found['f_ghz']:.6g}", f"{name}_iq_deg = {found['iq_deg']:.6g}",
                      f"{name}_cpu_s = {found['cpu_s']:.1f}"]
    log = folder / "bench.log"
    log.write_text("\n".join(lines) + "\n")
    return crossing, "ring", status, log


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("crossings", nargs="*", default=list(sim.CROSSINGS))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(sim.ROOT / "build" / "crossings"))
    arguments = parser.parse_args()
    root = Path(arguments.out).resolve()
    unknown = [name for name in arguments.crossings if name not in sim.CROSSINGS]
    if unknown:
        print(f"unknown crossing: {', '.join(unknown)}", file=sys.stderr)
        return 2

    with ThreadPoolExecutor(arguments.jobs) as pool:
        jobs = [pool.submit(ring_check, crossing, root) for crossing in arguments.crossings]
        jobs += [pool.submit(block_bench, crossing, bench, root)
                 for crossing in arguments.crossings for bench in BLOCK_BENCHES]
        results = [job.result() for job in jobs]

    failed = 0
    for crossing, bench, code, log in sorted(results):
        print(f"== {crossing} {bench}: {'ran' if code == 0 else f'FAILED (exit {code})'} ({log})")
        print(log.read_text().rstrip())
        failed += code != 0
    print(f"crossings: {len(results)} runs, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
