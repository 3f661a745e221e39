"""Forced-vctl probe counts: bandsearch's 64-cycle count at vmid in the whole core against the held-open ring."""

import argparse
import dataclasses
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import bench_loop, drive, measure, sim

FRC_VMID = 2
BANDS = 3

# A run that loses the time step runs once more at the next step down.
STEPS = (5e-12, 4e-12, 3e-12)

# The held-open reference holds vctl at vmid from the start and is read once the ring has
# settled, over a longer span than a plateau of the loop bench's probe.
OPEN_READ = 2e-9

# The dividers leave reset at the loop bench's RELEASE, with the ring long settled, and the
# first reference edge comes this much later.
REFERENCE_LAG = 1e-9

# smoke run: a few cycles only, so its counts say nothing about bandsearch
SMOKE_SETTLE = 1
SMOKE_CYCLES = 4

CORE_VECTORS = ["v(ref)", "v(ck_div)", "v(ck_i)", "v(vctl)", "v(xcore.vmid)"]
CORE_COLUMNS = ["ref", "ck_div", "ck_i", "vctl", "vmid"]

printing = threading.Lock()


def say(text):
    with printing:
        print(text, flush=True)


def probe_window(reference_edges, settle, cycles):
    """Start and end of reference cycles settle + 1 to settle + cycles, cycle 1 beginning at
    the first reference edge."""
    edges = np.asarray(reference_edges, dtype=float)
    if edges.size < settle + cycles + 1:
        raise ValueError(f"{edges.size} reference edges, the window needs {settle + cycles + 1}")
    return float(edges[settle]), float(edges[settle + cycles])


def count_in_window(edges, start, stop):
    """Edges at or after start and before stop."""
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def expected_count(f_open, cycles):
    return cycles * f_open / (bench_loop.N * bench_loop.F_REF)


def verdict(count, expected, cycles):
    """Whether the count is within one of the open expectation and falls on the same side of
    bandsearch's below (a count of at most cycles). An expectation just above the
    boundary, between cycles and cycles + 1, can give a count on either side, so there the
    side is not judged."""
    within = abs(count - expected) <= 1
    decided = not cycles < expected < cycles + 1
    same_side = (count <= cycles) == (expected <= cycles)
    return within and (same_side or not decided)


def window_mean(t, wave, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two points in the window")
    return float(np.trapezoid(wave[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=sim.ROOT, capture_output=True, text=True)
    if found.returncode != 0 or not found.stdout.strip():
        raise sim.SimulationError("git names no commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=sim.ROOT,
                             capture_output=True, text=True)
    return found.stdout.strip() + (" with changes" if changed.stdout.strip() else "")


# runs

def open_frequency(setup, code):
    """The held-open core with vctl at vmid from the start."""
    vmid = bench_loop.WINDOW[1] * setup.vdd
    stop = bench_loop.SETTLED + OPEN_READ
    deck = bench_loop.core_deck(setup, "held open at vmid", code, stop, vctl_wave=f"0 {vmid:.5f} {stop:.6g} {vmid:.5f}",
                                vectors=bench_loop.PROBE_VECTORS, data="open.txt")
    setup.run(deck, "open")
    t, waves = sim.read_wrdata(setup.folder / "open.txt", ["ck_i", "mode"])
    if np.mean(waves["mode"][t > bench_loop.SETTLED]) > setup.vdd / 2:
        raise sim.SimulationError(f"band {code}: the held-open core reads the slow mode")
    return measure.plateau_frequency(t, waves["ck_i"], setup.vdd / 2, bench_loop.SETTLED, stop)


def lost_step(setup, name):
    log = setup.folder / f"{name}.log"
    return log.exists() and "timestep too small" in log.read_text(errors="replace").lower()


def core_run(setup, code, hold, settle, cycles):
    """The whole core with frc at vmid from ramped supplies to the window's end; its waveforms
    and the reference's first edge. A run that loses the time step runs once more one step down."""
    vmid = bench_loop.WINDOW[1] * setup.vdd
    ref_at = bench_loop.RELEASE + REFERENCE_LAG
    stop = ref_at + (settle + cycles + 0.5) * bench_loop.T_REF
    smaller = [step for step in STEPS if step < setup.step - 1e-15]
    steps = [setup.step] + smaller[:1]
    for index, step in enumerate(steps):
        name = f"core_{step * 1e12:.0f}ps"
        attempt = dataclasses.replace(setup, step=step)
        deck = bench_loop.core_deck(attempt, "forced to vmid", code, stop, icp=bench_loop.ICP_CODE, vctl=vmid,
                                    release=bench_loop.RELEASE, ref_at=ref_at, vectors=CORE_VECTORS,
                                    data=f"{name}.txt", frc=FRC_VMID, hold=hold)
        try:
            attempt.run(deck, name, timeout_minutes=240)
        except sim.SimulationError:
            if index + 1 < len(steps) and lost_step(attempt, name):
                say(f"band {code}: the core run lost the time step at {step * 1e12:.0f} ps, "
                    f"run again at {steps[index + 1] * 1e12:.0f} ps (log {name}.log kept)")
                continue
            raise
        t, waves = sim.read_wrdata(setup.folder / f"{name}.txt", CORE_COLUMNS)
        return t, waves, ref_at, step


def band_figures(setup, code, hold, settle, cycles):
    """Open expectation, whole-core count and their verdict at one band, in its own folder."""
    folder = setup.folder / f"band{code}"
    folder.mkdir(parents=True, exist_ok=True)
    own = dataclasses.replace(setup, folder=folder, costs={})
    figures = {}
    f_open = open_frequency(own, code)
    expected = expected_count(f_open, cycles)
    figures.update(open_ghz=f_open / 1e9, expected=expected)
    say(f"band {code}: held open at vmid {f_open / 1e9:.4f} GHz, expected count {expected:.2f}")

    t, waves, ref_at, step = core_run(own, code, hold, settle, cycles)
    level = setup.vdd / 2
    references = measure.crossings(t, waves["ref"], level, "rise", start=bench_loop.RELEASE)
    if abs(references[0] - ref_at) > 0.1 * bench_loop.T_REF:
        raise sim.SimulationError(f"band {code}: first reference edge at {references[0] * 1e9:.3f} ns, "
                                  f"{ref_at * 1e9:.3f} ns set")
    start, stop = probe_window(references, settle, cycles)
    count = count_in_window(measure.crossings(t, waves["ck_div"], level, "rise"), start, stop)
    last = probe_window(references, settle + cycles - 1, 1)
    figures.update(
        count=count, step_ps=step * 1e12, window_start_ns=start * 1e9, window_stop_ns=stop * 1e9,
        mean_vctl=window_mean(t, waves["vctl"], start, stop), mean_vmid_tap=window_mean(t, waves["vmid"], start, stop),
        end_ghz=measure.frequency(t, waves["ck_i"], level, *last) / 1e9,
        below_open=int(expected <= cycles), below_core=int(count <= cycles),
        ok=int(verdict(count, expected, cycles)))
    for run, cost in own.costs.items():
        figures[f"cpu_{run}_s"] = cost["cpu_s"]
    say(f"band {code}: counted {count} in the core")
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ondaq.bench_forced")
    parser.add_argument("--hold-low", action="store_true", help="hold the pfd's hold low, so the pump runs")
    parser.add_argument("--smoke", action="store_true",
                        help=f"count {SMOKE_CYCLES} cycles after {SMOKE_SETTLE}, only to try the bench")
    parser.add_argument("--band", type=int, help="lowest band, in place of the loop bench's search")
    options = parser.parse_args(arguments)
    begun = time.strftime("%Y-%m-%d %H:%M", time.gmtime())
    started = time.time()
    corner = sim.corner_name()

    parameters = bench_loop.search_parameters()
    settle, cycles = parameters["SETTLE"], 1 << parameters["SEARCH_LOG2"]
    if options.smoke:
        settle, cycles = SMOKE_SETTLE, SMOKE_CYCLES
    hold = False if options.hold_low else None
    mode = "hold held low (pfd and pump running)" if options.hold_low else "hold following frc"
    smoke = f"SMOKE RUN ({cycles} cycles after {settle}, not bandsearch's window), " if options.smoke else ""
    print(f"forced counts at {corner}, {smoke}{mode}, begun {begun} UTC on {commit()}", flush=True)

    header, netlist, folder = sim.context()
    vdd = sim.header_vdd(header)
    cells = sim.cells_text(netlist, folder, extra_kit=[bench_loop.DRIVER, drive.BUFFER])
    setup = bench_loop.Setup(header, netlist, cells, folder, vdd, reduced=True, step=bench_loop.CORE_STEP)
    if sim.header_temp(header) < 0:
        setup.step = bench_loop.COLD_CORE_STEP

    def show(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    show("hold_low", int(options.hold_low))
    show("smoke", int(options.smoke))
    show("settle_cycles", settle)
    show("window_cycles", cycles)
    show("max_step_ps", setup.step * 1e12)
    setup.ref_delay = bench_loop.reference_delay(setup)
    show("ref_buffer_delay_ps", setup.ref_delay * 1e12)

    if options.band is None:
        band = bench_loop.choose_band(setup, bench_loop.N * bench_loop.F_REF)
        lowest = band["code"]
        show("band_code", lowest)
        show("vctl_preset", band["vctl"])
    else:
        lowest = options.band
        show("band_code_given", lowest)
    codes = [code for code in range(lowest, lowest + BANDS) if code <= 31]
    if len(codes) < BANDS:
        print(f"band {lowest} has {len(codes) - 1} bands above it, {BANDS - 1} needed", flush=True)

    # one ngspice at a time in each band's thread
    results = {}
    with ThreadPoolExecutor(max_workers=BANDS) as pool:
        jobs = {code: pool.submit(band_figures, setup, code, hold, settle, cycles) for code in codes}
        for code, job in jobs.items():
            try:
                results[code] = job.result()
            except (sim.SimulationError, ValueError) as error:
                print(f"band {code} failed: {error}", flush=True)

    missed = [code for code in codes if code not in results or not results[code]["ok"]]
    for code in codes:
        for name, value in results.get(code, {}).items():
            show(f"band{code}_{name}", value)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    show("bench_cpu_s", used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime)
    show("bench_wall_s", time.time() - started)

    passed = len(codes) == BANDS and not missed
    outcome = "pass" if passed else "fail"
    detail = f", bands {', '.join(map(str, missed))} missed" if missed else ""
    print(f"{'SMOKE RUN ' if options.smoke else ''}forced counts {outcome} at {corner} with {mode}{detail}", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, ValueError) as error:
        print(f"forced counts failed: {error}", file=sys.stderr)
        sys.exit(1)
