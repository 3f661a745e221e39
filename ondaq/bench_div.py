"""Divider bench: div2 top toggle rate, div69 ratios, divider delay and power."""

import sys
from pathlib import Path

import numpy as np

from . import drive, measure, sim

F_IN = 4.5e9
F_TOP = 9.5e9
FMAX_STEPS_GHZ = (6.0, 8.0, 9.5, 11.0, 13.0, 16.0, 20.0, 25.0)
FMAX_CYCLES = 16
RATIOS = {0: 6, 1: 7, 2: 8, 3: 9}
PERIODS_PER_MSEL = {0: 3, 1: 3, 2: 3, 3: 4}
RESET_CYCLES = 6
MAX_STEP = 1e-12
RAMP = "pwl(0 0 100p {vdd})"
BENCH_CELLS = (drive.BUFFER, "DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R")



def common(header, cells, title):
    return [f"* {title}",
            f'.include "{header}"',
            cells,
            ".option method=trap",

            # The kit flip-flops hold leakage nodes that stall the time step at the default
            # abstol of 1 pA, and the whole chain has no operating point at full supply, so
            # abstol is 10 pA and the supplies ramp from zero.
            ".option abstol=1e-11",
            f"vdd vdd 0 {RAMP}",
            f"vdrv vdrv 0 {RAMP}",
            f"vdiv2 vdd_div2 0 {RAMP}",
            f"vdiv69 vdd_div69 0 {RAMP}"]


def chain(msel_schedule, release):
    """Buffered clock into div2, div69 behind it, and the pfd's dff and the logic's counter flip-flop on ck_div."""
    lines = drive.bit_source("rstn", [(0.0, 0), (release, 1)])
    lines += drive.code_sources("msel", 2, msel_schedule)
    lines += ["vck ck_drv ck 0",
              "xdiv2 ck rstn q qb vdd_div2 0 div2",
              "xqb 0 vdd qb qb_load INVx1_ASAP7_75t_R",
              "xdiv69 q msel1 msel0 rstn ck_div vdd_div69 0 div69",
              "xpfd vdd ck_div vdd pfd_q pfd_qb vdd 0 dff",
              "xcount 0 vdd ck_div 0 count_qn DFFHQNx1_ASAP7_75t_R"]
    return lines


def control(stop, step, vectors, data):
    return [".control",
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            *sim.wrdata_lines(data, vectors),
            "rusage all",
            ".endc",
            ".end"]


def toggles(t, q, vdd, frequency, start):
    """True when q makes exactly one full-swing period for every two ck periods after start."""
    window = t >= start
    if q[window].min() > 0.1 * vdd or q[window].max() < 0.9 * vdd:
        return False
    try:
        rises = measure.crossings(t, q, vdd / 2, "rise", start=start)
    except ValueError:
        return False
    if rises.size < 3:
        return False
    periods = np.diff(rises)
    if np.any(np.abs(periods * frequency / 2 - 1) > 0.05):
        return False
    expected = (t[-1] - start) * frequency / 2
    return abs(rises.size - expected) <= 1.5


def fmax_sweep(header, cells, folder, vdd):
    passed, cpu, points = [], 0.0, 0
    for ghz in FMAX_STEPS_GHZ:
        frequency = ghz * 1e9
        period = 1 / frequency
        release = RESET_CYCLES * period
        stop = release + FMAX_CYCLES * period
        lines = common(header, cells, f"div2 at {ghz} GHz")
        lines += drive.clock_source("ck_drv", frequency, 20e-12)
        lines += chain([(0.0, 3)], release)
        name = f"fmax_{ghz:g}".replace(".", "p")
        data = folder / f"{name}.txt"
        lines += control(stop, min(MAX_STEP, period / 50), ["v(ck)", "v(q)"], data)
        text, _ = sim.run("\n".join(lines) + "\n", folder, name)
        seconds, count = sim.cpu_seconds(text)
        cpu, points = cpu + seconds, points + count
        t, wave = sim.read_wrdata(data, ["ck", "q"])
        ok = toggles(t, wave["q"], vdd, frequency, release + 4 * period)
        print(f"div2_ok_{int(round(ghz * 1000))}mhz = {int(ok)}")
        passed.append(ok)

    # highest step with every step below it passing
    fmax = 0.0
    for ghz, ok in zip(FMAX_STEPS_GHZ, passed):
        if not ok:
            break
        fmax = ghz
    return fmax, cpu, points


def msel_schedule(plan, frequency, release):
    """msel held for a number of output periods each; returns the schedule and each segment's span."""
    schedule, spans, time = [], {}, release
    for msel, periods in plan:
        length = periods * 2 * RATIOS[msel] / frequency
        schedule.append((0.0 if not schedule else time, msel))
        spans[msel] = (time, time + length)
        time += length
    return schedule, spans, time


def last_before(edges, times):
    index = np.searchsorted(edges, times) - 1
    if np.any(index < 0):
        raise ValueError("an output edge has no input edge before it")
    return edges[index]


def divider_run(header, cells, folder, name, frequency, plan, vectors, vdd):
    """div2 and div69 with msel stepped through plan; returns the waveforms, ck_div's edges in each segment, CPU time and points."""
    period = 1 / frequency
    release = RESET_CYCLES * period
    schedule, spans, stop = msel_schedule(plan, frequency, release)
    lines = common(header, cells, f"div2 and div69 at {frequency / 1e9:g} GHz, msel stepped")
    lines += drive.clock_source("ck_drv", frequency, 20e-12)
    lines += chain(schedule, release)
    data = folder / f"{name}.txt"
    lines += control(stop, min(MAX_STEP, period / 50), [f"{kind}({node})" for node, kind in vectors], data)
    text, _ = sim.run("\n".join(lines) + "\n", folder, name)
    seconds, points = sim.cpu_seconds(text)
    t, wave = sim.read_wrdata(data, [node for node, _ in vectors])
    out_rises = measure.crossings(t, wave["ck_div"], vdd / 2, "rise")
    segments = {msel: out_rises[(out_rises > start) & (out_rises <= end)] for msel, (start, end) in spans.items()}
    return t, wave, segments, seconds, points


def ratios_ok(segments, frequency, tag):
    """Print each segment's division ratio; True when every whole period in every segment is exact."""

    # Each segment's first output period can straddle the msel change, so it is skipped.
    good = True
    for msel, edges in segments.items():
        periods = np.diff(edges[1:]) * frequency
        measured = float(np.median(periods)) if periods.size else 0.0
        print(f"n_msel{msel}{tag} = {measured:.3f}")
        good &= periods.size >= 1 and bool(np.all(np.abs(periods - 2 * RATIOS[msel]) < 0.1))
    return good


def ratio_run(header, cells, folder, vdd):
    plan = [(msel, PERIODS_PER_MSEL[msel]) for msel in RATIOS]
    vectors = [("ck", "v"), ("q", "v"), ("ck_div", "v"), ("vck", "i"), ("vdiv2", "i"), ("vdiv69", "i")]
    t, wave, segments, seconds, points = divider_run(header, cells, folder, "ratio", F_IN, plan, vectors, vdd)
    print(f"ratio_ok = {int(ratios_ok(segments, F_IN, ''))}")
    level = vdd / 2
    ck_rises = measure.crossings(t, wave["ck"], level, "rise")
    q_rises = measure.crossings(t, wave["q"], level, "rise")

    # delay at N = 18, through the q edge that clocked div69
    edges = segments[3][1:]
    if edges.size < 2:
        raise sim.SimulationError("ratio: too few ck_div edges at N = 18")
    q_edges = last_before(q_rises, edges)
    ck_edges = last_before(ck_rises, q_edges)
    delay = float(np.mean(edges - ck_edges))
    print(f"delay_ps = {delay * 1e12:.2f}")
    print(f"div2_delay_ps = {np.mean(q_edges - ck_edges) * 1e12:.2f}")
    print(f"duty_pct = {100 * measure.duty(t, wave['ck_div'], level, start=edges[0], stop=edges[-1]):.2f}")

    # power over whole ck_div periods at N = 18
    span = (t >= edges[0]) & (t <= edges[-1])
    length = edges[-1] - edges[0]
    print(f"div2_power_uw = {-vdd * np.trapezoid(wave['vdiv2'][span], t[span]) / length * 1e6:.2f}")
    print(f"div69_power_uw = {-vdd * np.trapezoid(wave['vdiv69'][span], t[span]) / length * 1e6:.2f}")

    # input capacitance from the charge that the clock buffer puts into ck each cycle
    charge = np.trapezoid(np.clip(wave["vck"][span], 0, None), t[span]) / (length * F_IN)
    print(f"div2_cin_ff = {charge / vdd * 1e15:.3f}")
    rise_low = measure.crossings(t, wave["ck"], 0.2 * vdd, "rise", start=edges[0], stop=edges[-1])
    rise_high = measure.crossings(t, wave["ck"], 0.8 * vdd, "rise", start=rise_low[0])
    print(f"ck_edge_ps = {np.mean(rise_high[:rise_low.size - 1] - rise_low[:-1]) * 1e12:.2f}")
    return delay, seconds, points


def top_run(header, cells, folder, vdd):
    """div69 behind div2 at the top input rate, at every ratio."""
    plan = [(msel, PERIODS_PER_MSEL[msel]) for msel in RATIOS]
    _, _, segments, seconds, points = divider_run(header, cells, folder, "top", F_TOP, plan, [("ck_div", "v")], vdd)
    print(f"ratio_top_ok = {int(ratios_ok(segments, F_TOP, '_top'))}")
    return seconds, points


def behavioural_run(header, cells, folder, vdd, delay):
    period = 1 / F_IN
    stop = 8 * 18 * period
    lines = [f"* divbeh at N = 18, tdel = {delay * 1e12:.2f} ps",
             f'.include "{header}"',
             f'.include "{sim.ROOT / "spice" / "behavioural_div.spice"}"',
             cells,
             ".option method=trap",
             ".option abstol=1e-11",
             f"vdd vdd 0 {RAMP}",
             f"vdrv vdrv 0 {RAMP}"]
    lines += drive.clock_source("ck", F_IN, 20e-12)
    lines += [f"xdiv ck ck_div vdd 0 divbeh n=18 tdel={delay:.4g}",
              "xpfd vdd ck_div vdd pfd_q pfd_qb vdd 0 dff"]
    data = folder / "beh.txt"
    lines += control(stop, MAX_STEP, ["v(ck)", "v(ck_div)"], data)
    text, _ = sim.run("\n".join(lines) + "\n", folder, "beh")
    seconds, points = sim.cpu_seconds(text)
    t, wave = sim.read_wrdata(data, ["ck", "ck_div"])
    level = vdd / 2
    ck_rises = measure.crossings(t, wave["ck"], level, "rise")
    out_rises = measure.crossings(t, wave["ck_div"], level, "rise", start=4 * period)
    ratio = np.median(np.diff(out_rises)) * F_IN
    measured = float(np.mean(out_rises - last_before(ck_rises, out_rises)))
    print(f"beh_n = {ratio:.3f}")
    print(f"beh_delay_err_ps = {(measured - delay) * 1e12:.2f}")
    return seconds, points


def main():
    header, netlist, folder = sim.context()
    header, folder = Path(header).resolve(), Path(folder).resolve()
    vdd = sim.header_vdd(header)
    cells = sim.cells_text(netlist, folder, BENCH_CELLS)

    fmax, cpu, points = fmax_sweep(header, cells, folder, vdd)
    print(f"div2_fmax_ghz = {fmax:g}")
    print(f"fmax_cpu_s = {cpu:.1f}")
    print(f"fmax_points = {points}")

    delay, cpu, points = ratio_run(header, cells, folder, vdd)
    print(f"ratio_cpu_s = {cpu:.1f}")
    print(f"ratio_points = {points}")

    cpu, points = top_run(header, cells, folder, vdd)
    print(f"top_cpu_s = {cpu:.1f}")
    print(f"top_points = {points}")

    cpu, points = behavioural_run(header, cells, folder, vdd, delay)
    print(f"beh_cpu_s = {cpu:.1f}")
    print(f"beh_points = {points}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
