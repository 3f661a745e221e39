"""Closed loop on transistors at N = 18: lock, reference spur and power."""

import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import drive, measure, sim

N = 18
MSEL = 3
F_REF = 250e6
T_REF = 1 / F_REF
ICP_CODE = 25
LATE = 200e-12
TOLERANCE = 10e-12
LOCK_EDGES = 20
TAIL_CYCLES = 25

# Start-up schedule (seconds)
EN_AT = 1e-9
STEP_FROM = 6e-9
STEP_EVERY = 1e-9
SETTLE = 25e-9
RUN_AFTER_RELEASE = 400e-9
CHECK_EVERY = 20e-9
MAX_STEP = 3e-12

LOOP_VECTORS = ["v(ref)", "v(ck_div)", "v(ck_i)", "v(vctl)", "i(vdd)", "v(mode)"]
PROBE_VECTORS = ["v(ck_i)", "v(ck_q)", "v(mode)"]
# the bias is up about 2 ns after en; the last 4 ns of the probe are measured
PROBE_RAMP = 100e-12
PROBE_EN = 0.2e-9
PROBE_KICK = 3e-9
PROBE_NS = 10.0
PROBE_WINDOW_NS = 4.0
# The operating point fails at ff, so the probe starts from ramped supplies. At ff a 3 ps step
# then loses Newton on an early ck_i or ck_q edge (1 ps gets through, at 2.5 times the CPU).
PROBE_STEP = 3e-12
# runs of the held-open core that check the probes' choice, and how near the target it must be
CORE_PROBES = 3
CORE_TOLERANCE = 0.01
COLUMNS = ["ref", "ck_div", "ck_i", "vctl", "i_vdd", "mode"]
STAND_IN_VECTORS = ["v(ref)", "v(ck_div)", "v(vctl)", "v(ck_i)"]

# vlo, vmid and vhi as shares of vdd, as the bias block's resistor string taps them
WINDOW = (0.30, 0.45, 0.60)

# Static kit-cell nodes stall Newton at the default abstol, and the default solver fails the
# operating point of kit cells at opposite levels. At ff the operating point needs the 1e8
# shunt and more iterations. Trap and gear both took the band steps to code 15 at tt with a
# 3 ps step (own runs, 2026-12-22); an earlier sizing had lost the time step there at 2 ps.
OPTIONS = ".option method=trap klu rshunt=1e8 abstol=1e-10 itl4=50 itl1=500"


def probe_deck(header, cells, code, vctl, stop, vdd, data):
    """The loop's own core held open: divider in reset, no reference, vctl from a source and the
    band code static from the start. The core starts from zero with both supplies ramped, with
    split's vba hold node at zero: the 15 ns release of vba after bgood (DR7) is left out, since
    only the settled frequency is wanted here."""
    fixed = {name: drive.static_code(name, width, value) for name, width, value in
             (("band", 5, code), ("icp", 5, ICP_CODE), ("frc", 2, 0), ("msel", 2, MSEL), ("trim", 4, 8), ("sel", 2, 2))}
    trims = " ".join([fixed["trim"]] * 4)
    lines = [f"* Ondaq core held open, band {code}, vctl {vctl:.4g} V",
             f'.include "{header}"', cells,
             f'.include "{sim.ROOT / "spice" / "ring8.spice"}"',
             f'.include "{sim.ROOT / "spice" / "core.spice"}"',
             # no operating point, which does not converge at ff
             OPTIONS, f"vdd vdd 0 pwl(0 0 {PROBE_RAMP:.3g} {{vdd}})", f"vdrv vdrv 0 pwl(0 0 {PROBE_RAMP:.3g} {{vdd}})",
             *drive.ties(),
             f"vctl vctl 0 {vctl:.6g}",
             *drive.bit_source("en", [(0.0, 0), (PROBE_EN, 1)]),
             f"xcore tie_zero en tie_zero {fixed['band']} {fixed['icp']} {fixed['frc']} {fixed['msel']}",
             f"+ {trims}",
             f"+ {fixed['sel']} tie_zero tie_zero ck_i ck_ib ck_q ck_qb ck_div mode cmpout bgood vctl vdd 0 core",
             "cobs_i ck_i 0 20f", "cobs_q ck_q 0 20f",
             f"ikick 0 xcore.ph1p pulse(0 20u {PROBE_KICK:.3g} 10p 10p 20p 1)",
             f".ic v(xcore.xsplit.hold)=0 v(xcore.xpfd.qnr)={vdd} v(xcore.xpfd.qnf)={vdd}",
             f".tran {PROBE_STEP:.3g} {stop:.6g} 0 {PROBE_STEP:.3g} uic",
             ".control", *sim.save_lines(PROBE_VECTORS), "run", "rusage all",
             *sim.wrdata_lines(data, PROBE_VECTORS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe(header, cells, folder, code, vctl, vdd, name):
    """Frequency of the loop's own oscillator at one band code and vctl, from the last half of a short run."""
    stop = PROBE_NS * 1e-9
    text, _ = sim.run(probe_deck(header, cells, code, vctl, stop, vdd, f"{name}.txt"), folder, name)
    t, waves = sim.read_wrdata(Path(folder) / f"{name}.txt", ["ck_i", "ck_q", "mode"])
    return measure.frequency(t, waves["ck_i"], vdd / 2, stop - PROBE_WINDOW_NS * 1e-9, stop)


# ring probes already run in this bench, by (code, vctl)
RING_PROBES = {}


def choose_band(header, netlist, folder, target, vdd):
    """Band and vctl preset from ring runs at the corner: binary search at vmid, then both ends."""
    from . import bench_band
    low, high = 0, 31
    found = {}
    vmid = WINDOW[1] * vdd

    def ring(code, vctl, name):
        key = (code, round(vctl, 6))
        if key not in RING_PROBES:
            RING_PROBES[key] = bench_band.measure_one(header, netlist, folder, code, vctl, name=name)["f_ghz"] * 1e9
        return RING_PROBES[key]

    while high - low > 1:
        middle = (low + high) // 2
        found[middle] = ring(middle, vmid, f"probe{middle}")
        if found[middle] < target:
            low = middle
        else:
            high = middle
    for code in (low, high):
        if code not in found:
            found[code] = ring(code, vmid, f"probe{code}")
    code = min((low, high), key=lambda k: abs(found[k] - target))
    volts = [fraction * vdd for fraction in WINDOW]
    frequencies = [ring(code, volts[0], f"probe{code}_lo"), found[code], ring(code, volts[2], f"probe{code}_hi")]
    if not min(frequencies) <= target <= max(frequencies):
        raise sim.SimulationError(f"band {code} runs {min(frequencies) / 1e9:.3f} to {max(frequencies) / 1e9:.3f} GHz "
                                  f"and does not bracket {target / 1e9:.3f} GHz")
    fit = np.polyfit(volts, frequencies, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, target])) if abs(root.imag) < 1e-9]
    vctl = min((root for root in roots if volts[0] <= root <= volts[2]), key=lambda root: abs(root - volts[1]))
    kvco = (frequencies[2] - frequencies[0]) / (volts[2] - volts[0])
    return {"code": code, "vctl": float(vctl), "kvco": float(kvco), "frequencies": frequencies}


def choose(header, netlist, cells, folder, target, vdd):
    """Band and vctl preset for the loop's own oscillator.

    The ring probes (ideal ibr, 2 fF on I and Q) are cheap but miss the loop's oscillator, which
    runs on the bias block and the buffers: at tt they put band 15 at 4.5 GHz where the loop
    ran 4.77. So each choice of the probes is checked by a run of the whole core held open,
    and the probes' aim is scaled by the ratio seen there, at most CORE_PROBES times. The last
    check then moves vctl by the probes' slope, scaled by the same ratio.
    """
    aim = target
    checks = []
    for _ in range(CORE_PROBES):
        band = choose_band(header, netlist, folder, aim, vdd)
        seen = probe(header, cells, folder, band["code"], band["vctl"], vdd, f"core{len(checks)}")
        ratio = seen / aim
        checks.append({"code": band["code"], "vctl": band["vctl"], "f": seen, "ratio": ratio})
        if abs(seen / target - 1) <= CORE_TOLERANCE:
            break
        aim = target / ratio
    low, high = WINDOW[0] * vdd, WINDOW[2] * vdd
    band["kvco"] *= ratio
    band["vctl"] = float(np.clip(band["vctl"] + (target - seen) / band["kvco"], low, high))
    band["checks"] = checks
    return band


def divider_latency(header, cells, folder, frequency, vdd):
    """Time from rstn's rising edge to ck_div's first rising edge, with ck at the target."""
    release = 2e-9
    lines = ["* divider latency from reset", f'.include "{header}"', cells, OPTIONS,
             "vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}", *drive.ties()]
    lines += drive.bit_source("rstn", [(0.0, 0), (release, 1)])
    lines += drive.clock_source("ck", frequency, 0.5e-9)
    lines += ["xdiv2 ck rstn half halfb vdd 0 div2",
              f"xdiv69 half {drive.static_code('msel', 2, MSEL)} rstn ck_div vdd 0 div69",
              "cload ck_div 0 2f",
              f".tran {MAX_STEP:.3g} {release + 12e-9:.6g} 0 {MAX_STEP:.3g}",
              ".control", *sim.save_lines(["v(rstn)", "v(ck_div)"]), "run", "rusage all",
              *sim.wrdata_lines("latency.txt", ["v(rstn)", "v(ck_div)"]), ".endc", ".end"]
    text, _ = sim.run("\n".join(lines) + "\n", folder, "latency")
    t, waves = sim.read_wrdata(folder / "latency.txt", ["rstn", "ck_div"])
    start = measure.crossings(t, waves["rstn"], vdd / 2, "rise")[0]
    first = measure.crossings(t, waves["ck_div"], vdd / 2, "rise", start=start)[0]
    return first - start


def schedule(code):
    """The band code stepped up one step at a time from 0, as the sequencer does."""
    return [(0.0, 0)] + [(STEP_FROM + STEP_EVERY * (k - 1), k) for k in range(1, code + 1)]


def deck(header, cells, code, vctl_preset, release, latency, stop, step, vdd):
    lines = [f"* Ondaq loop, N = {N}, band {code}",
             f'.include "{header}"',
             cells,
             f'.include "{sim.ROOT / "spice" / "ring8.spice"}"',
             f'.include "{sim.ROOT / "spice" / "core.spice"}"',
             OPTIONS,
             "vdd vdd 0 {vdd}",
             "vdrv vdrv 0 {vdd}"]

    # static and stepped controls
    lines += drive.bit_source("en", [(0.0, 0), (EN_AT, 1)])
    lines += drive.bit_source("rstn", [(0.0, 0), (release, 1)])
    lines += drive.code_sources("band", 5, schedule(code))
    lines += drive.ties()

    # the reference comes 200 ps after the divider's first edge
    lines += drive.clock_source("ref", F_REF, release + latency + LATE)

    fixed = {name: drive.static_code(name, width, code) for name, width, code in
             (("icp", 5, ICP_CODE), ("frc", 2, 0), ("msel", 2, MSEL), ("trim", 4, 8), ("sel", 2, 2))}
    trims = " ".join([fixed["trim"]] * 4)
    lines += [f"xcore ref en rstn band4 band3 band2 band1 band0 {fixed['icp']} {fixed['frc']} {fixed['msel']}",
              f"+ {trims}",
              f"+ {fixed['sel']} tie_zero tie_zero ck_i ck_ib ck_q ck_qb ck_div mode cmpout bgood vctl vdd 0 core",
              "cobs_i ck_i 0 20f", "cobs_q ck_q 0 20f",
              # a short kick into one phase starts the ring once the bias is up
              "ikick 0 xcore.ph1p pulse(0 20u 3n 10p 10p 20p 1)",
              # vctl preset, and both PFD flip-flops cleared so the pump idles until release
              f".ic v(vctl)={vctl_preset:.4f} v(xcore.xpfd.qnr)={vdd} v(xcore.xpfd.qnf)={vdd}",
              f".tran {step:.3g} {stop:.6g} 0 {step:.3g}",
              ".control",
              *sim.save_lines(LOOP_VECTORS)]

    # the waveforms so far are written at each check, so that the bench can stop the run once
    # it has the lock and the cycles after it
    checks = check_times(release, stop)
    for index, time_s in enumerate(checks):
        lines += ["delete all", f"stop when time > {time_s:.6g}", "run" if index == 0 else "resume",
                  *part_lines(index)]
    lines += ["delete all", "resume" if checks else "run", *part_lines(len(checks)), "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_times(release, stop):
    """Times at which the loop's waveforms are written: from the first at which a lock at the
    first reference edge could be complete, every CHECK_EVERY up to the end."""
    first = release + (LOCK_EDGES + TAIL_CYCLES) * T_REF
    return [float(t) for t in np.arange(first, stop - CHECK_EVERY / 2, CHECK_EVERY)]


def part_name(index):
    return f"loop_{index:02d}.txt"


def part_lines(index):
    temporary = f"loop_{index:02d}.tmp"
    return [*sim.wrdata_lines(temporary, LOOP_VECTORS), f"shell mv {temporary} {part_name(index)}"]


def stand_in_deck(header, cells, band, vdd, first_edge, stop):
    """The transistor pfd, cp, lpf and bias around a behavioural oscillator and divider
    fitted to the band's probes at this corner; the divider's edge is released at first_edge."""
    sharp = 60
    lines = [f"* Ondaq loop with behavioural oscillator and divider, band {band['code']}",
             f'.include "{header}"', cells,
             f'.include "{sim.ROOT / "spice" / "behavioural_ring.spice"}"',
             OPTIONS, "vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}", *drive.ties()]
    lines += drive.bit_source("en", [(0.0, 0), (EN_AT, 1)])
    lines += drive.clock_source("ref", F_REF, first_edge + LATE - drive.EDGE)
    lines += ["xbias en ibr ibcp ibb vlo vmid vhi bgood vdd 0 bias",
              "xpfd ref ck_div up upb dn dnb vdd 0 pfd",
              f"xcp up upb dn dnb {drive.static_code('icp', 5, ICP_CODE)} tie_zero tie_zero ibcp vctl vlo vmid vhi vdd 0 cp",
              "xlpf vctl 0 lpf",
              f"xring vctl ck_i ck_ib ck_q ck_qb vdd 0 ringbeh f0={N * F_REF:.6g} v0={band['vctl']:.5f} "
              f"kvco={band['kvco']:.6g} sharp={sharp}",
              # divider from the oscillator's phase, held low until its first edge is due
              f"bdiv ck_div 0 v=(time > {first_edge - 1e-9:.6g} ? "
              f"{vdd / 2}*(1+tanh({sharp}*sin(2*pi*(v(xring.cycles)-0.25)/{N}))) : 0)",
              # the ring's and buffers' bias inputs, as diodes would load them
              "rload_ibr ibr 0 10k", "rload_ibb ibb 0 10k",
              f".ic v(vctl)={band['vctl']:.4f} v(xring.cycles)=0 v(xpfd.qnr)={vdd} v(xpfd.qnf)={vdd}",
              f".tran 4p {stop:.6g} 0 4p",
              ".control", *sim.save_lines(STAND_IN_VECTORS), "run", "rusage all",
              *sim.wrdata_lines("stand_in.txt", STAND_IN_VECTORS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stand_in_run(header, cells, band, vdd, folder):
    """Settling with the oscillator and divider as fitted behavioural models; lock time only."""
    first_edge = (N * 5 + 0.25) / (N * F_REF)
    text, _ = sim.run(stand_in_deck(header, cells, band, vdd, first_edge, first_edge + RUN_AFTER_RELEASE), folder, "stand_in")
    seconds, points = sim.cpu_seconds(text)
    t, waves = sim.read_wrdata(folder / "stand_in.txt", ["ref", "ck_div", "vctl", "ck_i"])
    edges, errors = measure.phase_error(t, waves["ref"], waves["ck_div"], vdd / 2)
    keep = edges > first_edge
    edges, errors = edges[keep], errors[keep]
    locked = measure.locked_at(edges, errors, TOLERANCE, LOCK_EDGES)
    figures = {"stand_in_cpu_s": seconds, "stand_in_points": points, "stand_in_first_error_ps": errors[0] * 1e12}
    if locked is not None:
        figures["stand_in_lock_ns"] = (locked - edges[0]) * 1e9
    return figures


def analyse(t, waves, vdd, release, folder):
    level = vdd / 2
    edges, errors = measure.phase_error(t, waves["ref"], waves["ck_div"], level)
    keep = edges > release
    edges, errors = edges[keep], errors[keep]
    np.savetxt(folder / "phase_error.csv", np.column_stack([edges * 1e9, errors * 1e12]), fmt="%.4f",
               delimiter=",", header="ref_edge_ns,error_ps", comments="")
    locked = measure.locked_at(edges, errors, TOLERANCE, LOCK_EDGES)
    if locked is None:
        return {"phase_error_last_ps": float(errors[-1] * 1e12) if len(errors) else float("nan")}, None
    first = int(np.searchsorted(edges, locked))
    start = edges[first + LOCK_EDGES - 1]
    stop = start + TAIL_CYCLES * T_REF
    if stop > t[-1]:
        return {"phase_error_last_ps": float(errors[-1] * 1e12)}, None
    window = (t >= start) & (t <= stop)
    supply = -waves["i_vdd"][window] * vdd
    power_mw = float(np.trapezoid(supply, t[window]) / (t[window][-1] - t[window][0]) * 1e3)
    f_out = measure.frequency(t, waves["ck_i"], level, start, stop)
    spur = measure.spur_dbc(t, waves["ck_i"], f_out, F_REF, level, start, stop)
    tail = errors[first:first + LOCK_EDGES]
    figures = {"lock_ns": (locked - edges[0]) * 1e9,
               "first_error_ps": float(errors[0] * 1e12),
               "spur_dbc": spur,
               "power_mw": power_mw,
               "f_locked_ghz": f_out / 1e9,
               "static_phase_ps": float(np.mean(tail) * 1e12)}
    return figures, (start, stop)


def main():
    header, netlist, folder = sim.context()
    vdd = sim.header_vdd(header)
    cells = sim.cells_text(netlist, folder, extra_kit=[drive.BUFFER, drive.TIE_HIGH, drive.TIE_LOW])
    started = time.time()

    band = choose(header, netlist, cells, folder, N * F_REF, vdd)
    for index, check in enumerate(band["checks"]):
        print(f"core_check{index}_code = {check['code']}")
        print(f"core_check{index}_vctl = {check['vctl']:.4f}")
        print(f"core_check{index}_ghz = {check['f'] / 1e9:.4f}")
        print(f"core_check{index}_ratio = {check['ratio']:.4f}")
    print(f"band_code = {band['code']}")
    print(f"vctl_preset = {band['vctl']:.4f}")
    print(f"kvco_ghz_per_v = {band['kvco'] / 1e9:.4f}")

    from . import bench_pump
    pump = bench_pump.measure(header, netlist, folder, code=ICP_CODE)
    print(f"icp_up_ua = {pump['icp_up_ua']:.3f}")
    print(f"icp_dn_ua = {pump['icp_dn_ua']:.3f}")

    if "--stand-ins" in sys.argv:
        for name, value in stand_in_run(header, cells, band, vdd, folder).items():
            print(f"{name} = {value:.4f}")
        return 0

    latency = divider_latency(header, cells, folder, N * F_REF, vdd)
    print(f"divider_latency_ns = {latency * 1e9:.4f}")

    release = STEP_FROM + STEP_EVERY * band["code"] + SETTLE
    stop = release + RUN_AFTER_RELEASE
    parts = [part_name(index) for index in range(len(check_times(release, stop)) + 1)]

    def complete(path):
        t, columns = sim.read_wrdata(path, COLUMNS)
        try:
            return analyse(t, columns, vdd, release, folder)[1] is not None
        except ValueError:
            # no steady feedback edges yet: judged again on the next part
            return False

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text, path = sim.run_until(deck(header, cells, band["code"], band["vctl"], release, latency, stop, MAX_STEP, vdd),
                               folder, "loop", parts, complete, timeout_minutes=150)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    t, columns = sim.read_wrdata(path, COLUMNS)
    print(f"loop_cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    print(f"loop_points = {len(t)}")
    print(f"loop_simulated_ns = {t[-1] * 1e9:.1f}")

    figures, window = analyse(t, columns, vdd, release, folder)
    figures["mode_final"] = float(columns["mode"][-1] > vdd / 2)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    if window is None:
        print("the loop did not hold |phase error| <= 10 ps on 20 reference edges with 25 cycles to follow", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
