"""Output path bench: cml2cmos, the dsense skew check and the comparator."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import drive, measure, mismatch, sim

F_CLOCK = 4.5e9
PERIOD = 1 / F_CLOCK
MAX_STEP = 1e-12
BENCH_CELLS = (drive.BUFFER, "INVx1_ASAP7_75t_R")

SKEWS_PS = (0.0, -5.0, -2.0, 2.0, 5.0)
ZERO_SKEW_NS = 7.0
GAIN_SKEW_NS = 4.0
WINDOW_NS = 2.0

# the ring at ph1 in the rbuf bench at tt: 160 mV differential peak to peak around vdd - 50 mV
CML_SWING = 0.16
CML_DROP = 0.05
SOURCE_OHMS = 1000
CODE_NS = 2.0
COMP_CLOCK = 1e9
COMP_MIDDLE = 0.5



def common(header, cells, title):
    return [f"* {title}",
            f'.include "{header}"',
            cells,
            "* Static kit-cell nodes stall Newton at the default abstol of 1 pA, and the step falls",
            "* to femtoseconds. Some trim codes also need rshunt for the operating point.",
            ".option method=trap abstol=1e-10 rshunt=1e9",
            "vdd vdd 0 {vdd}",
            "vdrv vdrv 0 {vdd}"]


def control(stop, vectors, data, extra=(), uic=False):
    return [".control",
            f"tran {MAX_STEP:.4g} {stop:.6g} 0 {MAX_STEP:.4g}" + (" uic" if uic else ""),
            *extra,
            *sim.wrdata_lines(data, vectors),
            "rusage all",
            ".endc",
            ".end"]


def window_mean(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 10:
        raise sim.SimulationError(f"too few points between {start:.3g} and {stop:.3g} s")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


# dsense fed with exact quadrature

def dsense_deck(header, cells, skew, start_diff, stop, data, complement_late=0.0, duty=None):
    """Four buffered clocks a quarter period apart, Q and Qb moved late by skew, sel = 10. With
    complement_late both complements come that much later; with duty, ck_i has that duty and
    sel = 00."""
    lines = common(header, cells, f"dsense skew {skew * 1e12:+.1f} ps")
    for name, quarter in (("ck_i", 0), ("ck_q", 1), ("ck_ib", 2), ("ck_qb", 3)):
        late = skew if name in ("ck_q", "ck_qb") else 0.0
        late += complement_late if name in ("ck_ib", "ck_qb") else 0.0
        delay = 100e-12 + quarter * PERIOD / 4 + late
        if name == "ck_i" and duty is not None:
            edge = drive.EDGE
            lines += [f"vck_i_src ck_i_src 0 pulse(0 {{vdd}} {delay:.6g} {edge:.3g} {edge:.3g} "
                      f"{duty * PERIOD - edge:.6g} {PERIOD:.6g})",
                      f"xck_i_buf 0 vdrv ck_i_src ck_i {drive.BUFFER}"]
        else:
            lines += drive.clock_source(name, F_CLOCK, delay)
    lines += drive.bit_source("sel1", [(0.0, 0 if duty is not None else 1)])
    lines += drive.bit_source("sel0", [(0.0, 0)])
    lines += drive.bit_source("chop", [(0.0, 0)])
    lines += ["xsense ck_i ck_ib ck_q ck_qb sel1 sel0 chop vsp vsn vdd 0 dsense"]

    # Start the averages near their end values to keep the run short; the settling check covers it.
    if duty is None:
        high = low = "0.45*vdd"
    else:
        high, low = f"{duty:.4f}*vdd", "0.5*vdd"
    lines += [f".ic v(xsense.avg1_p)={{{high}+{start_diff / 2:.6g}}} v(xsense.avg_p)={{{high}+{start_diff / 2:.6g}}}",
              f".ic v(xsense.avg1_n)={{{low}-{start_diff / 2:.6g}}} v(xsense.avg_n)={{{low}-{start_diff / 2:.6g}}}"]
    lines += control(stop, ["v(vsp)", "v(vsn)", "v(ck_i)"], data)
    return "\n".join(lines) + "\n"


def dsense_check(header, netlist, folder):
    """Skew reading of dsense at exact quadrature, through the gain measured at +-2 and +-5 ps."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = sim.cells_text(netlist, folder, BENCH_CELLS)
    supply = sim.header_vdd(header)
    readings, cpu, points, settle = {}, 0.0, 0, 0.0
    for skew_ps in SKEWS_PS:
        skew = skew_ps * 1e-12
        stop = (ZERO_SKEW_NS if skew_ps == 0 else GAIN_SKEW_NS) * 1e-9
        name = f"dsense_{'m' if skew_ps < 0 else 'p'}{abs(skew_ps):.0f}ps"
        data = folder / f"{name}.data"
        ideal = 4 * supply * skew / PERIOD
        log, _ = sim.run(dsense_deck(header, cells, skew, ideal, stop, data), folder, name)
        seconds, count = sim.cpu_seconds(log)
        cpu, points = cpu + seconds, points + count
        t, wave = sim.read_wrdata(data, ["vsp", "vsn", "ck_i"])
        diff = wave["vsp"] - wave["vsn"]
        window = WINDOW_NS * 1e-9
        last = window_mean(t, diff, stop - window, stop)
        before = window_mean(t, diff, stop - 2 * window, stop - window)
        readings[skew_ps] = last
        if skew_ps == 0:
            settle = abs(last - before)

    skews = np.array([s for s in SKEWS_PS if s != 0]) * 1e-12
    diffs = np.array([readings[s * 1e12] for s in skews])
    degrees = skews * F_CLOCK * 360
    gain, _ = np.polyfit(degrees, diffs, 1)
    if gain <= 0:
        raise sim.SimulationError(f"dsense gain {gain * 1e3:.3g} mV/deg has the wrong sign")
    fit_error = float(np.max(np.abs(diffs - gain * degrees - readings[0.0])) / gain)
    # both complements 3 ps late, as a buffer's own delay from out to outb would put them
    stop = ZERO_SKEW_NS * 1e-9
    data = folder / "dsense_complement.data"
    log, _ = sim.run(dsense_deck(header, cells, 0.0, readings[0.0], stop, data, complement_late=3e-12), folder,
                     "dsense_complement")
    cpu += sim.cpu_seconds(log)[0]
    t, wave = sim.read_wrdata(data, ["vsp", "vsn", "ck_i"])
    complement = window_mean(t, wave["vsp"] - wave["vsn"], stop - WINDOW_NS * 1e-9, stop)

    # duty of I at 45 and 55 %, read against the reference
    duty_readings = {}
    for duty in (0.45, 0.55):
        name = f"dsense_duty{100 * duty:.0f}"
        data = folder / f"{name}.data"
        log, _ = sim.run(dsense_deck(header, cells, 0.0, 0.0, stop, data, duty=duty), folder, name)
        cpu += sim.cpu_seconds(log)[0]
        t, wave = sim.read_wrdata(data, ["vsp", "vsn", "ck_i"])
        actual = measure.duty(t, wave["ck_i"], supply / 2, stop - WINDOW_NS * 1e-9, stop)
        duty_readings[actual] = window_mean(t, wave["vsp"] - wave["vsn"], stop - WINDOW_NS * 1e-9, stop)
    (low, low_reading), (high, high_reading) = sorted(duty_readings.items())
    duty_gain = (high_reading - low_reading) / (high - low)
    if duty_gain <= 0:
        raise sim.SimulationError(f"dsense duty gain {duty_gain:.3g} V a unit has the wrong sign")
    null = low - low_reading / duty_gain
    return {
        "dsense_complement_deg": (complement - readings[0.0]) / gain,
        "dsense_duty_gain_v": duty_gain,
        "dsense_duty_zero_pct": 100 * (null - 0.5),
        "dsense_gain_mv_per_deg": gain * 1e3,
        "dsense_zero_mv": readings[0.0] * 1e3,
        "dsense_zero_deg": readings[0.0] / gain,
        "dsense_settle_deg": settle / gain,
        "dsense_fit_error_deg": fit_error,
        "dsense_cpu_s": cpu,
        "dsense_points": points,
    }


# cml2cmos from a CML-like source

def cml2cmos_deck(header, cells, dtrim, strim, stop, data, cell="cml2cmos"):
    """Sine pair through a source resistor into cml2cmos, codes stepped on the schedules given."""
    lines = common(header, cells, "cml2cmos")
    amplitude = CML_SWING / 4
    # The skew trim's gate capacitors leave the operating point singular at some codes and
    # seeds, so the buffer starts from a ramped supply instead.
    lines += ["vbuf vdd_buf 0 pwl(0 0 100p {vdd})",
              "ibb vdd ibb 20u",
              f"vinp inp_src 0 sin({{vdd-{CML_DROP}}} {amplitude} {F_CLOCK:.6g} 0 0 0)",
              f"vinn inn_src 0 sin({{vdd-{CML_DROP}}} {amplitude} {F_CLOCK:.6g} 0 0 180)",
              f"rinp inp_src inp {SOURCE_OHMS}",
              f"rinn inn_src inn {SOURCE_OHMS}"]
    lines += drive.code_sources("dtrim", 4, dtrim)
    lines += drive.code_sources("strim", 4, strim)
    lines += [f"xbuf inp inn dtrim3 dtrim2 dtrim1 dtrim0 strim3 strim2 strim1 strim0 ibb out outb vdd_buf 0 {cell}",
              "cout out 0 20f",
              "coutb outb 0 20f"]
    lines += control(stop, ["v(inp)", "v(inn)", "v(out)", "v(outb)", "i(vbuf)"], data, uic=True)
    return "\n".join(lines) + "\n"


def edge_offsets(t, reference, signal, level, edge, start, stop):
    """Mean time from each rising zero crossing of reference to the next crossing of signal."""
    refs = measure.crossings(t, reference, 0.0, "rise", start, stop - PERIOD)
    edges = measure.crossings(t, signal, level, edge, start)
    index = np.searchsorted(edges, refs)
    if np.any(index >= edges.size):
        raise sim.SimulationError("output stopped switching")
    return float(np.mean(edges[index] - refs))


def buffer_window(t, wave, supply, start, stop):
    differential = wave["inp"] - wave["inn"]
    half = supply / 2
    duty = measure.duty(t, wave["out"], half, start, stop)
    duty_b = measure.duty(t, wave["outb"], half, start, stop)
    delay = edge_offsets(t, differential, wave["out"], half, "rise", start, stop)
    delay_b = edge_offsets(t, differential, wave["outb"], half, "fall", start, stop)
    return duty, duty_b, delay, delay_b


def cml2cmos_check(header, netlist, folder, seed=None):
    """Duty, skew and both trims of one buffer, nominal or with the mismatch of one seed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = sim.cells_text(netlist, folder, BENCH_CELLS)
    cell = "cml2cmos"
    if seed is not None:
        spice, _ = mismatch.write(mismatch.netlist_text(netlist), [("cml2cmos", "cml2cmos_mm", "xbuf")], seed, mismatch.stated_sigma(), folder)
        cells += f'.include "{spice}"\n'
        cell = "cml2cmos_mm"
    supply = sim.header_vdd(header)
    figures, cpu = {}, 0.0

    # nominal codes
    data = folder / "cml2cmos_mid.data"
    stop = 6e-9
    log, _ = sim.run(cml2cmos_deck(header, cells, [(0.0, 8)], [(0.0, 8)], stop, data, cell), folder, "cml2cmos_mid")
    cpu += sim.cpu_seconds(log)[0]
    t, wave = sim.read_wrdata(data, ["inp", "inn", "out", "outb", "i_vbuf"])
    start = 2e-9
    duty, duty_b, delay, delay_b = buffer_window(t, wave, supply, start, stop)
    inside = t >= start
    current = -np.trapezoid(wave["i_vbuf"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
    swing = wave["out"][inside].max() - wave["out"][inside].min()
    figures.update({"buf_duty_pct": 100 * duty, "buf_duty_b_pct": 100 * duty_b,
                    "buf_delay_ps": delay * 1e12, "buf_skew_ps": (delay - delay_b) * 1e12,
                    "buf_power_uw": current * supply * 1e6, "buf_swing_v": swing,
                    "buf_input_swing_v": CML_SWING})

    # trims stepped through their codes, the other trim at 8
    codes = list(range(16))
    schedule = [(k * CODE_NS * 1e-9, code) for k, code in enumerate(codes)]
    stop = len(codes) * CODE_NS * 1e-9
    for trim in ("dtrim", "strim"):
        data = folder / f"cml2cmos_{trim}.data"
        dtrim = schedule if trim == "dtrim" else [(0.0, 8)]
        strim = schedule if trim == "strim" else [(0.0, 8)]
        log, _ = sim.run(cml2cmos_deck(header, cells, dtrim, strim, stop, data, cell), folder, f"cml2cmos_{trim}")
        cpu += sim.cpu_seconds(log)[0]
        t, wave = sim.read_wrdata(data, ["inp", "inn", "out", "outb", "i_vbuf"])
        # a code at which the output stops switching is kept as a gap and counted
        rows = []
        for k in range(len(codes)):
            end = (k + 1) * CODE_NS * 1e-9
            try:
                rows.append(buffer_window(t, wave, supply, end - 5 * PERIOD, end))
            except (ValueError, sim.SimulationError):
                rows.append((np.nan,) * 4)
        rows = np.array(rows)
        dead = int(np.isnan(rows[:, 0]).sum())
        figures[f"{trim}_dead_codes"] = dead
        if np.isnan(rows[8]).any():
            raise sim.SimulationError(f"{trim}: the output stops switching at the middle code")
        if trim == "dtrim":
            duty = 100 * rows[:, 0]
            steps = np.diff(duty)
            figures.update({"dtrim_duty0_pct": duty[0], "dtrim_duty8_pct": duty[8], "dtrim_duty15_pct": duty[15],
                            "dtrim_low_pct": duty[8] - np.nanmin(duty), "dtrim_high_pct": np.nanmax(duty) - duty[8],
                            "dtrim_step_max_pct": np.nanmax(np.abs(steps)),
                            "dtrim_monotonic": float(not dead and (np.all(steps > 0) or np.all(steps < 0)))})
        else:
            delay = rows[:, 2] * 1e12
            steps = np.diff(delay)
            degrees = 360 * F_CLOCK * 1e-12
            figures.update({"strim_delay0_ps": delay[0], "strim_delay8_ps": delay[8], "strim_delay15_ps": delay[15],
                            "strim_early_deg": (delay[8] - np.nanmin(delay)) * degrees,
                            "strim_late_deg": (np.nanmax(delay) - delay[8]) * degrees,
                            "strim_step_max_ps": np.nanmax(np.abs(steps)),
                            "strim_duty_shift_pct": 100 * (np.nanmax(rows[:, 0]) - np.nanmin(rows[:, 0])),
                            "strim_monotonic": float(not dead and (np.all(steps > 0) or np.all(steps < 0)))})
    figures["buf_cpu_s"] = cpu
    return figures


# comparator

def comp_deck(header, cells, points, stop, data):
    """inp stepped at each clock fall (points of time, mV), inn held, both through dsense's output RC."""
    lines = common(header, cells, "comp")
    middle = f"{{{COMP_MIDDLE}*vdd}}"
    pwl = " ".join(f"{time:.6g} {{{COMP_MIDDLE}*vdd+{mv * 1e-3:.6g}}}" for time, mv in points)
    lines += [f"vinp inp_src 0 pwl({pwl})",
              f"vinn inn_src 0 {middle}",
              "rinp inp_src inp {7.5k*rfac}",
              "rinn inn_src inn {7.5k*rfac}",
              "cinp inp 0 {200f*cfac}",
              "cinn inn 0 {200f*cfac}"]
    lines += drive.clock_source("clk", COMP_CLOCK, 0.5 / COMP_CLOCK)
    lines += ["xcomp inp inn clk out vdd 0 comp",
              "xload 0 vdd out out_load INVx1_ASAP7_75t_R"]
    lines += control(stop, ["v(clk)", "v(out)", "v(inp)", "v(inn)"], data)
    return "\n".join(lines) + "\n"


def decisions(t, wave, supply, cycles):
    """Each evaluation's decision and its resolve time from the clock's rising crossing."""
    half = supply / 2
    rises = measure.crossings(t, wave["clk"], half, "rise")
    if rises.size < cycles:
        raise sim.SimulationError(f"{rises.size} clock edges, {cycles} needed")
    result, times = [], []
    for rise in rises[:cycles]:
        sample = np.interp(rise + 0.45 / COMP_CLOCK, t, wave["out"])
        before = np.interp(rise, t, wave["out"])
        result.append(sample > half)
        if (sample > half) != (before > half):
            edge = measure.crossings(t, wave["out"], half, "rise" if sample > half else "fall", rise)
            times.append(edge[0] - rise)
    return np.array(result), np.array(times)


def comp_check(header, netlist, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = sim.cells_text(netlist, folder, BENCH_CELLS)
    supply = sim.header_vdd(header)
    period = 1 / COMP_CLOCK
    figures, cpu = {}, 0.0

    # +-1 mV, the sign held for a few cycles so that the input RC settles
    hold, blocks = 5, 4
    cycles = hold * blocks
    points = [(0.0, 1.0)]
    for block in range(1, blocks):
        level = 1.0 if block % 2 == 0 else -1.0
        points += [(block * hold * period - 20e-12, -level), (block * hold * period, level)]
    data = folder / "comp_step.data"
    log, _ = sim.run(comp_deck(header, cells, points, (cycles + 0.5) * period, data), folder, "comp_step")
    cpu += sim.cpu_seconds(log)[0]
    t, wave = sim.read_wrdata(data, ["clk", "out", "inp", "inn"])
    result, times = decisions(t, wave, supply, cycles)
    wanted = np.array([(k // hold) % 2 == 0 for k in range(cycles)])
    settled = np.array([k % hold >= 2 for k in range(cycles)])
    if times.size == 0:
        raise sim.SimulationError("comparator output never moved")
    figures.update({"comp_errors_1mv": float(np.sum((result != wanted) & settled)),
                    "comp_resolve_ps": float(times.max() * 1e12)})

    # slow ramp from -3 to +3 mV for the offset
    cycles = 61
    points = [(k * period, -3.0 + 0.1 * k) for k in range(cycles + 1)]
    points = [(0.0, -3.0)] + [(time, mv) for time, mv in points[1:]]
    data = folder / "comp_ramp.data"
    log, _ = sim.run(comp_deck(header, cells, points, (cycles + 0.5) * period, data), folder, "comp_ramp")
    cpu += sim.cpu_seconds(log)[0]
    t, wave = sim.read_wrdata(data, ["clk", "out", "inp", "inn"])
    result, _ = decisions(t, wave, supply, cycles)
    if result[0] or not result[-1]:
        raise sim.SimulationError("offset outside the +-3 mV ramp")
    first = int(np.argmax(result))
    rises = measure.crossings(t, wave["clk"], supply / 2, "rise")[:cycles]
    offset = np.interp(rises[first], t, wave["inp"] - wave["inn"])
    figures.update({"comp_offset_mv": float(offset * 1e3), "comp_ramp_flips": float(np.sum(np.diff(result) != 0)),
                    "comp_cpu_s": cpu})
    return figures


def buffer_seeds(header, netlist, folder, seeds):
    """cml2cmos alone under each seed's mismatch, for the spread of duty, skew and trim range."""
    rows, failed = [], 0
    for seed in seeds:
        try:
            figures = cml2cmos_check(header, netlist, folder / f"buffer_seed{seed}", seed)
        except (sim.SimulationError, ValueError) as error:
            print(f"bench_outbuf: seed {seed}: {error}", file=sys.stderr)
            failed += 1
            continue
        for name, value in figures.items():
            print(f"seed{seed}_{name} = {value:.6g}")
        rows.append(figures)
    if not rows:
        raise sim.SimulationError("no seed could be measured")
    worst = {
        "seeds_buf_duty_err_pct": max(abs(row["buf_duty_pct"] - 50) for row in rows),
        "seeds_buf_duty_b_err_pct": max(abs(row["buf_duty_b_pct"] - 50) for row in rows),
        "seeds_buf_duty_sum_err_pct": max(abs(row["buf_duty_pct"] + row["buf_duty_b_pct"] - 100) for row in rows),
        "seeds_buf_skew_ps": max(abs(row["buf_skew_ps"]) for row in rows),
        "seeds_dtrim_reach_pct": min(min(row["dtrim_low_pct"], row["dtrim_high_pct"]) for row in rows),
        "seeds_dtrim_monotonic": min(row["dtrim_monotonic"] for row in rows),
        "seeds_strim_reach_deg": min(min(row["strim_early_deg"], row["strim_late_deg"]) for row in rows),
        "seeds_strim_monotonic": min(row["strim_monotonic"] for row in rows),
        "seeds_dead_codes": sum(row["dtrim_dead_codes"] + row["strim_dead_codes"] for row in rows),
        "seeds_failed": failed,
    }
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--buffer-seeds", help="first-last: run cml2cmos alone under these mismatch seeds")
    options = parser.parse_args(argv)
    header, netlist, folder = sim.context()
    if options.buffer_seeds:
        first, _, last = options.buffer_seeds.partition("-")
        worst = buffer_seeds(header, netlist, folder / "outbuf", range(int(first), int(last or first) + 1))
        for name, value in worst.items():
            print(f"{name} = {value:.6g}")
        return
    figures = {}
    figures.update(cml2cmos_check(header, netlist, folder / "outbuf"))
    figures.update(comp_check(header, netlist, folder / "outbuf"))
    figures.update(dsense_check(header, netlist, folder / "outbuf"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        print(f"bench_outbuf: {error}", file=sys.stderr)
        sys.exit(1)
