"""Ripple counter bench: hcount behind div2 at the corner's top and bottom ck_half rates, and held with ck_half stopped; with --core, hcount counting in the whole core."""

import sys
import time
from pathlib import Path

import numpy as np

from . import bench_loop, drive, measure, sim, tile_data

BITS = 14

# The count is read 2 ns after the gate has surely closed (three ck_half periods after
# count_run falls), well before the logic's read 20 ns after it.
READ_WAIT = 2e-9
RESET_CYCLES = 6
STEPS_PER_PERIOD = 25

# The bottom-rate run stopped at a step of 17 ps, with the step too small in the clock buffer
MAX_STEP = 5e-12
RAMP = "pwl(0 0 100p {vdd})"

# ff's top-rate deck loses the step under gear at 3.07 ns and its bottom-rate deck under trap
# at 10.4 ns, so a deck that loses it under one method runs again under the other
METHODS = ("trap", "gear")

# The drive clock starts once the supplies are up
CLOCK_DELAY = 0.3e-9
BENCH_CELLS = (drive.BUFFER, drive.TIE_HIGH, drive.TIE_LOW, "INVx1_ASAP7_75t_R")

# ck_half periods a window: the first reaches bit 6, the second ends on a long carry
WINDOWS = {"top": (100, 31), "bottom": (24, 15)}

# count_run is asynchronous to ck_half, so each window starts at a different phase of it
PHASES = (0.37, 0.81)

# Hold deck at the top rate: ck_half periods a window and the level ck_half then stops at.
# 100 and 45 leave stages at 1 and at 0 with their clock high and with it low.
HOLD_WINDOWS = ((100, 1), (45, 0))
HOLD = 1.0e-6

# A 20 ps limit lost the step in the supply ramp at tt, 10 ps at ff's first counted edges
HOLD_MAX_STEP = 5e-12
NAMES = ["ck_half", "gate", "gck", "vcount"] + [f"q{bit}" for bit in range(BITS)]

# Core check: the counter in the whole core, behind div2 on cml2cmos's edges, with count_run and
# count_rstn from kit inverters as the logic drives them. The top rate is band 31 at vlo and the
# bottom rate band 0 at vhi, held open. Each deck has one window of count_run, of a fixed length
# and so at a phase of ck_half that the run sets.
CORE_RATES = {"top": (31, 0), "bottom": (0, 2)}
CORE_CLEAR = 0.5e-9
CORE_WINDOW = 10e-9

# The count is read this long after count_run falls: the gate closes within 2.5 ck_half
# periods, which is 2.2 ns at the slowest band of ss, and the read must come at least
# CORE_SETTLE after it closed.
CORE_READ = {"top": 2.0e-9, "bottom": 4.0e-9}
CORE_SETTLE = 0.5e-9
CORE_NAMES = ["ck_i", "ck_half", "gate", "gck"] + [f"q{bit}" for bit in range(BITS)]
CORE_VECTORS = ["v(ck_i)", "v(xcore.ck_half)", "v(xcore.xcount.gate)", "v(xcore.xcount.gck)"] + \
    [f"v(half_count{bit})" for bit in range(BITS)]


def rates(corner, data=None):
    """Top and bottom ck_half rates in Hz: the ring's band map at every vctl end, over 2."""
    data = data or tile_data.load()
    if corner not in data["corners"]:
        raise tile_data.DataError(f"the band map has no {corner} corner")
    found = [value for ends in data["corners"][corner]["f_ghz"].values() for value in ends]
    if not found:
        raise tile_data.DataError(f"the band map of {corner} is empty")
    return max(found) * 1e9 / 2, min(found) * 1e9 / 2


def schedule(frequency, windows):
    """Times of count_rstn and count_run for the windows, and the read time after each."""
    period = 1 / frequency
    time_now = CLOCK_DELAY + RESET_CYCLES * period / 2 + 1e-9
    clears, runs, reads = [], [], []
    for edges, phase in zip(windows, PHASES):
        clears.append((time_now, time_now + 1e-9))
        start = time_now + 1e-9 + (4 + phase) * period
        stop = start + edges * period
        runs.append((start, stop))
        reads.append(stop + 3 * period + READ_WAIT)
        time_now = reads[-1] + 0.5e-9
    return clears, runs, reads


def hold_schedule(frequency):
    """ck_half as (time, level) steps, with the clears, the run windows and the holds, each
    hold (begin, end, level) starting once its window's gate has closed and the ripple settled."""
    period = 1 / frequency
    clock, clears, runs, holds = [(0.0, 0)], [], [], []
    time_now = CLOCK_DELAY
    for (edges, level), phase in zip(HOLD_WINDOWS, PHASES):
        clear = time_now + RESET_CYCLES * period
        clears.append((clear, clear + 1e-9))
        start = clear + 1e-9 + (4 + phase) * period
        stop = start + edges * period
        runs.append((start, stop))
        cycles = int(np.ceil((stop + 3 * period + READ_WAIT - time_now) / period))
        for cycle in range(cycles):
            clock += [(time_now + cycle * period, 1), (time_now + (cycle + 0.5) * period, 0)]
        begin = time_now + cycles * period
        if level:
            clock.append((begin, 1))
        holds.append((begin + READ_WAIT, begin + READ_WAIT + HOLD, level))
        time_now = begin + READ_WAIT + HOLD + period
    return clock, clears, runs, holds


def bit_changes(pairs, idle):
    """(time, level) steps of a bit that is idle outside each (on, off) pair."""
    changes = [(0.0, idle)]
    for on, off in pairs:
        changes += [(on, 1 - idle), (off, idle)]
    return changes


def clear_changes(clears):
    """count_rstn low from power-up to the end of the first clear, as the logic holds it
    before its first count, then low again in each later clear."""
    return [(0.0, 0)] + bit_changes(clears, 1)[2:]


def word(levels, vdd):
    """The count from q13 .. q0 at one time, or None when a bit sits between the rails."""
    value = 0
    for bit, level in enumerate(levels):
        if 0.2 * vdd < level < 0.8 * vdd:
            return None
        value |= int(level > vdd / 2) << bit
    return value


def gated_edges(ck_rises, gate_rises, gate_falls):
    """ck_half rising edges inside each window that the gate was open."""
    return [int(np.count_nonzero((ck_rises > start) & (ck_rises < stop))) for start, stop in zip(gate_rises, gate_falls)]


def source_only(lines, node):
    """A drive straight from its source, without the kit buffer. Under trap the clock buffer's
    inner node lost the step, and under gear so did the clock node when fed through 200 ohm."""
    return [line.replace(f" {node}_src ", f" {node} ") for line in lines if not line.startswith(f"x{node}_buf")]


def head(header, cells, title, method):
    return [title,
            f'.include "{header}"',
            cells,

            # the loop bench's options
            f".option method={method} klu rshunt=1e8 abstol=1e-10 itl4=50 itl1=500 cshunt=1e-17",
            f"vdd vdd 0 {RAMP}",
            f"vdrv vdrv 0 {RAMP}",
            f"vcount vdd_count 0 {RAMP}"]


def counter():
    outputs = " ".join(f"q{bit}" for bit in reversed(range(BITS)))
    lines = [f"xcount ck_half count_run count_rstn {outputs} vdd_count 0 hcount"]

    # each bit into the first gate of the logic's synchroniser
    lines += [f"xload{bit} 0 vdd q{bit} q{bit}_load INVx1_ASAP7_75t_R" for bit in range(BITS)]
    return lines


def control(data, step, stop, max_step):
    vectors = ["v(ck_half)", "v(xcount.gate)", "v(xcount.gck)", "i(vcount)"] + [f"v(q{bit})" for bit in range(BITS)]
    return [".control",
            *sim.save_lines(vectors),
            f"tran {step:.4g} {stop:.6g} 0 {max_step:.4g}",
            *sim.wrdata_lines(data, vectors),
            "rusage all",
            ".endc",
            ".end"]


def deck(header, cells, folder, frequency, name, method):
    drive_frequency = 2 * frequency
    clears, runs, reads = schedule(frequency, WINDOWS[name])
    step = min(MAX_STEP, 1 / drive_frequency / STEPS_PER_PERIOD)
    lines = head(header, cells, f"* hcount behind div2, ck_half at {frequency / 1e9:.3f} GHz", method)
    lines += source_only(drive.clock_source("ck_drv", drive_frequency, CLOCK_DELAY), "ck_drv")
    lines += drive.bit_source("rstn", [(0.0, 0), (CLOCK_DELAY + RESET_CYCLES / drive_frequency, 1)])
    lines += drive.bit_source("count_rstn", clear_changes(clears))
    lines += drive.bit_source("count_run", bit_changes(runs, 0))
    lines += drive.ties()
    lines += ["xdiv2 ck_drv rstn ck_half ck_halfb vdd 0 div2",
              f"xdiv69 ck_half {drive.static_code('msel', 2, 3)} rstn ck_div vdd 0 div69"]
    lines += counter()
    data = folder / f"{name}.txt"
    lines += control(data, step, reads[-1] + 0.1e-9, step)
    return "\n".join(lines) + "\n", data, runs, reads


def hold_deck(header, cells, folder, frequency, method):
    """ck_half from a source, so that it stops at a clean level: div2 would hold its own
    state on charge with its clock stopped."""
    clock, clears, runs, holds = hold_schedule(frequency)
    step = min(MAX_STEP, 1 / frequency / STEPS_PER_PERIOD)
    lines = head(header, cells, f"* hcount held with ck_half stopped, ck_half at {frequency / 1e9:.3f} GHz", method)
    lines += source_only(drive.bit_source("ck_half", clock), "ck_half")

    # ff lost the step in the kit buffer of count_rstn under trap and gear alike
    lines += source_only(drive.bit_source("count_rstn", clear_changes(clears)), "count_rstn")
    lines += source_only(drive.bit_source("count_run", bit_changes(runs, 0)), "count_run")
    lines += counter()
    data = folder / "hold.txt"
    lines += control(data, step, holds[-1][1] + 0.1e-9, HOLD_MAX_STEP)
    return "\n".join(lines) + "\n", data, holds


def counts(t, wave, vdd, frequency, reads, name):
    """Checks each window's count at its read against the ck_half edges that the gate let through;
    the expected counts, or None when the gate did not open and close once a window."""
    level = vdd / 2
    ck_rises = measure.crossings(t, wave["ck_half"], level, "rise")
    gck_rises = measure.crossings(t, wave["gck"], level, "rise")
    gate_rises = measure.crossings(t, wave["gate"], level, "rise")
    gate_falls = measure.crossings(t, wave["gate"], level, "fall")
    print(f"{name}_gate_windows = {min(gate_rises.size, gate_falls.size)}")
    if gate_rises.size != len(reads) or gate_falls.size != len(reads):
        return None, False
    if "vcount" in wave:
        span = (t >= gate_rises[0]) & (t <= gate_falls[0])
        power = -vdd * np.trapezoid(wave["vcount"][span], t[span]) / (gate_falls[0] - gate_rises[0])
        print(f"{name}_power_uw = {power * 1e6:.2f}")

    good = True
    expected = gated_edges(ck_rises, gate_rises, gate_falls)
    clocked = gated_edges(gck_rises, gate_rises, gate_falls + 0.5 / frequency)
    for index, read in enumerate(reads):
        at = np.searchsorted(t, read)
        count = word([wave[f"q{bit}"][at] for bit in range(BITS)], vdd)
        ok = count == expected[index] == clocked[index]
        print(f"{name}_expected_{index} = {expected[index]}")
        print(f"{name}_gck_edges_{index} = {clocked[index]}")
        print(f"{name}_count_{index} = {-1 if count is None else count}")
        print(f"{name}_ok_{index} = {int(ok)}")
        good &= ok
    return expected, good


def run_deck(build, folder, name):
    """Runs the deck that build(method) writes under each method in turn, until one keeps the
    step; the log, and the rest of what build returned."""
    for method in METHODS:
        text, *rest = build(method)
        try:
            log, _ = sim.run(text, folder, name)
        except sim.SimulationError as error:
            if "timestep too small" not in str(error).lower() or method == METHODS[-1]:
                raise
            log = Path(folder) / f"{name}.log"
            log.replace(log.with_name(f"{name}_{method}.log"))
            print(f"{name} lost the step under {method}, see {name}_{method}.log")
            continue
        print(f"{name} ran under {method}")
        return log, rest


def rate_run(header, cells, folder, frequency, name, vdd):
    """One deck; True when every window's count equals its gated ck_half edges, with CPU time and points."""
    log, (data, _, reads) = run_deck(lambda method: deck(header, cells, folder, frequency, name, method), folder, name)
    seconds, points = sim.cpu_seconds(log)
    t, wave = sim.read_wrdata(data, NAMES)
    _, good = counts(t, wave, vdd, frequency, reads, name)
    return good, seconds, points


def hold_run(header, cells, folder, frequency, vdd):
    """The hold deck; True when every count is exact and every bit keeps its rail through the
    whole hold, with CPU time and points."""
    log, (data, holds) = run_deck(lambda method: hold_deck(header, cells, folder, frequency, method), folder, "hold")
    seconds, points = sim.cpu_seconds(log)
    t, wave = sim.read_wrdata(data, NAMES)
    expected, good = counts(t, wave, vdd, frequency, [begin for begin, _, _ in holds], "hold")
    if expected is None:
        return False, seconds, points
    for index, (begin, end, level) in enumerate(holds):
        span = (t >= begin) & (t <= end)
        bits = np.array([wave[f"q{bit}"][span] for bit in range(BITS)])
        held = [word(column, vdd) for column in bits.T]
        margin = np.minimum(bits, vdd - bits).max(axis=1).max()
        stopped = wave["ck_half"][span]
        clock_held = bool(np.all(stopped > 0.8 * vdd) if level else np.all(stopped < 0.2 * vdd))
        ok = clock_held and len(held) > 1 and all(value == expected[index] for value in held)
        print(f"hold_{index}_clock_level = {level}")
        print(f"hold_{index}_us = {(end - begin) * 1e6:.3f}")
        print(f"hold_{index}_count_end = {-1 if held[-1] is None else held[-1]}")
        print(f"hold_{index}_off_rail_mv = {margin * 1e3:.1f}")
        print(f"hold_{index}_ok = {int(ok)}")
        good &= ok
    return good, seconds, points


def core_schedule(name):
    """count_rstn and count_run changes for the core deck, the window, the read and the stop."""
    clear = bench_loop.RELEASE + CORE_CLEAR
    start = clear + CORE_CLEAR
    stop = start + CORE_WINDOW
    read = stop + CORE_READ[name]
    changes = {"count_rstn": [(0.0, 0), (clear, 1)], "count_run": [(0.0, 0), (start, 1), (stop, 0)]}
    return changes, (start, stop), read, read + 0.05e-9


def core_run(setup, name):
    """One window of the counter in the core; True when the read count equals the ck_half edges
    that the gate let through and the gate had closed CORE_SETTLE before the read."""
    code, tap = CORE_RATES[name]
    vctl = bench_loop.WINDOW[tap] * setup.vdd
    changes, (start, stop), read, end = core_schedule(name)
    deck = bench_loop.core_deck(setup, f"ripple counter at the {name} rate", code, end,
                                vctl_wave=f"0 {vctl:.5f} {end:.6g} {vctl:.5f}", release=bench_loop.RELEASE,
                                vectors=CORE_VECTORS, data=f"core_{name}.txt", count=changes)
    setup.run(deck, f"core_{name}")
    t, wave = sim.read_wrdata(setup.folder / f"core_{name}.txt", CORE_NAMES)
    vdd = setup.vdd
    frequency = measure.frequency(t, wave["ck_half"], vdd / 2, start, stop)
    print(f"core_{name}_band = {code}")
    print(f"core_{name}_vctl = {vctl:.4f}")
    print(f"core_{name}_ck_i_ghz = {measure.frequency(t, wave['ck_i'], vdd / 2, start, stop) / 1e9:.3f}")
    print(f"core_{name}_ck_half_ghz = {frequency / 1e9:.3f}")
    ck_rises = measure.crossings(t, wave["ck_half"], vdd / 2, "rise")
    print(f"core_{name}_run_edges = {int(np.count_nonzero((ck_rises > start) & (ck_rises < stop)))}")
    _, good = counts(t, wave, vdd, frequency, [read], f"core_{name}")
    gate_falls = measure.crossings(t, wave["gate"], vdd / 2, "fall")
    settled = bool(gate_falls.size) and read - gate_falls[-1] >= CORE_SETTLE
    print(f"core_{name}_read_after_gate_ns = {(read - gate_falls[-1]) * 1e9 if gate_falls.size else -1:.3f}")
    return good and settled


def core_main():
    begun = time.strftime("%Y-%m-%d %H:%M")
    header, netlist, folder = sim.context()
    vdd = sim.header_vdd(header)
    cells = sim.cells_text(netlist, folder, extra_kit=[bench_loop.DRIVER, drive.BUFFER])
    setup = bench_loop.Setup(Path(header), netlist, cells, Path(folder), vdd, step=bench_loop.CORE_STEP)
    if sim.header_temp(header) < 0:
        setup.step = bench_loop.COLD_CORE_STEP
    corner = sim.corner_name()
    print(f"begun {begun}, corner {corner}, hcount in the core")
    print(f"core_max_step_ps = {setup.step * 1e12:g}")

    passed = True
    for name in CORE_RATES:
        try:
            ok = core_run(setup, name)
        except sim.SimulationError as error:
            print(f"core_{name} failed: {error}")
            ok = False
        print(f"core_{name}_ok = {int(ok)}")
        passed &= ok
    for run, cost in setup.costs.items():
        print(f"{run}_cpu_s = {cost['cpu_s']:.1f}")
        print(f"{run}_points = {cost['points']}")
    print(f"core_cpu_s = {sum(cost['cpu_s'] for cost in setup.costs.values()):.1f}")
    print(f"count in the core {'pass' if passed else 'fail'} at {corner}")
    return 0 if passed else 1


def main():
    if "--core" in sys.argv:
        return core_main()
    begun = time.strftime("%Y-%m-%d %H:%M")
    header, netlist, folder = sim.context()
    header, folder = Path(header).resolve(), Path(folder).resolve()
    vdd = sim.header_vdd(header)
    cells = sim.cells_text(netlist, folder, BENCH_CELLS)
    corner = sim.corner_name()
    data = tile_data.load()
    top, bottom = rates(corner, data)
    ring = [run for run in data["runs"] if run.get("bench") == "ring" and run.get("corner") == corner]
    source = f"ring run begun {ring[0]['begun']} on {ring[0]['commit'][:7]}" if ring else "no ring run named"
    print(f"begun {begun}, corner {corner}, band map of the tile data from the {source}")
    print(f"top_ghz = {top / 1e9:.3f}")
    print(f"bottom_ghz = {bottom / 1e9:.3f}")

    passed, total = True, 0.0
    for name, frequency in (("top", top), ("bottom", bottom)):
        ok, seconds, points = rate_run(header, cells, folder, frequency, name, vdd)
        print(f"{name}_cpu_s = {seconds:.1f}")
        print(f"{name}_points = {points}")
        passed &= ok
        total += seconds
    ok, seconds, points = hold_run(header, cells, folder, top, vdd)
    print(f"hold_cpu_s = {seconds:.1f}")
    print(f"hold_points = {points}")
    passed &= ok
    total += seconds
    print(f"count_cpu_s = {total:.1f}")
    print(f"count {'pass' if passed else 'fail'} at {corner}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
