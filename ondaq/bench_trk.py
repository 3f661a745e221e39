"""Tracking path bench: ring frequency against trk, the slew of one trk step and the vctl comparators' kickback."""

import resource
import sys
from pathlib import Path

import numpy as np

from . import bench_band, bench_pump, drive, measure, sim

BAND = 15
CODES = (0, 16, 31, 32, 48, 62, 63)
STEPS = ((31, 32), (62, 63))
F_REF = 250e6

# The ring decks start from the operating point, as the band map does, and a kick at 3 ns
# starts the ring, which is read from 5 to 9 ns. rshunt stays out of them: its 100 Mohm on
# every node put a code-dependent error on the trim units (a step of 0.69 % at the carry
# from 31 to 32 against 0.39 % elsewhere, band 15, tt). The kickback decks start from ramped
# supplies, because the bias block's operating point with the pump and comparators fails.
RAMP = 100e-12
KICK_AT = 3e-9
READ_FROM = 5e-9
STOP = 9e-9
OPTIONS = ".option method=trap klu rshunt=1e8 abstol=1e-10 itl4=50 itl1=500 cshunt=1e-17"
RING_OPTIONS = ".option method=trap klu"
# At ff the operating point of the bias block beside the ring fails (on a kit cell's internal
# node, with en from a buffer or an inverter, with and without klu), so there the band map's
# own deck is used, with ibr from a 20 uA bench source.
IDEAL_IBR_CORNERS = ("ff",)
# The split's slew node sits behind 20 Mohm once its bypass opens, where rshunt's 100 Mohm to
# ground would take a sixth of its voltage, so the slew deck runs without it. Plain trap lost
# the time step on a static kit node 0.4 us into this run at tt, and trap damped with xmu 0.4
# at the trk step at ss; xmu 0.25 gets through at both.
SLEW_OPTIONS = ".option method=trap xmu=0.25 klu abstol=1e-10 itl4=50 itl1=500 cshunt=1e-17"

# Kvco at band 15 and tt from the plan's own runs, for the spur estimate from the ripple alone
KVCO_HZ_PER_V = 0.91e9

# The slew deck has no ring, so it takes long steps. The split shorts its slew RC for about
# 0.7 us after bgood (1 us at ss), so the step comes at 2 us, and the run lasts five time
# constants after it at ss.
SLEW_START = 2e-6
SLEW_STOP = 10e-6
SLEW_STEP = 0.2e-9
# a slow supply ramp, since the kit cells would need ps steps on a fast one
SLEW_RAMP = 100e-9

# Kickback: the reference starts at 20 ns and the last eight of its cycles are read.
KICK_REF_AT = 20e-9
KICK_CYCLES = 16
KICK_READ = 8
# An exact 2 ps step lost the time step at a reference edge (the comparator's drain at tt), as
# the band map did at its code edges, and 1.99 ps gets through.
KICK_STEP = 1.99e-12
ICP_CODE = 21

PHASES = [f"ph{k}{side}" for k in range(1, 9) for side in "pn"]
JUNCTION = "asej='{n} * ajfin' adej='{n} * ajfin' psej='{n} * pjfin + pjend' pdej='{n} * pjfin + pjend'"


def supplies(*names, ramp=RAMP):
    wave = f"pwl(0 0 {ramp:.3g} {{vdd}})" if ramp else "{vdd}"
    return [f"{name} {name} 0 {wave}" for name in names] + ["vss vss 0 0"]


def diode(name, node, fins, length="40n"):
    return f"N{name} {node} {node} vss vss nmos_lvt l={length} nfin={fins} " + JUNCTION.format(n=fins)


def bias_lines(supply="vdd", enable=None):
    """The bias block with every output loaded by its consumer's input diode; en from a kit
    buffer on the supply unless another node is named."""
    lines = [] if enable else [f"xen vss {supply} {supply} en {drive.BUFFER}"]
    return lines + [
            f"xbias {enable or 'en'} ibr ibbi ibbq ibb3 vlo vtl vmid vth vhi bgood {supply} vss bias",
            diode("ibbi", "ibbi", 20, "20n"), diode("ibbq", "ibbq", 20, "20n"), diode("ibb3", "ibb3", 20, "20n")]


def ring_deck(header, netlist, folder, trk, name):
    """Ring at band BAND on the bias block's ibr, vctl on the vmid tap, trk held from the start."""
    lines = [f"* ring at band {BAND}, trk {trk}", f'.include "{header}"',
             sim.cells_text(netlist, folder, [bench_band.DRIVER, drive.BUFFER]).rstrip(),
             f'.include "{sim.ROOT / "spice" / "ring8.spice"}"',
             RING_OPTIONS, *supplies("vdd", "vring", "vdrv", ramp=0),
             # en from a driven kit inverter: with a kit buffer's input on the supply the
             # operating point failed on that buffer's internal node
             *bench_band._bit_driver("en", [(0.0, 1)]), *bias_lines(enable="en"), "vibr ibr ibr_split 0"]
    for bit in range(5):
        lines += bench_band._bit_driver(f"band{bit}", [(0.0, (BAND >> bit) & 1)])
    for bit in range(6):
        lines += bench_band._bit_driver(f"trk{bit}", [(0.0, (trk >> bit) & 1)])
    lines += ["xsplit band4 band3 band2 band1 band0 trk5 trk4 trk3 trk2 trk1 trk0 bgood ibr_split vmid vbm vba vbl ibcps vdd "
              "vss split", bench_band.IBCP_LOAD.replace("ibcp", "ibcps"),
              "xring " + " ".join(PHASES) + " vbm vba vbl vring vss ring8"]
    lines += [f"cload_{node} {node} vss {bench_band.PHASE_LOAD:.3g}" for node in ("ph1p", "ph1n", "ph5p", "ph5n")]
    lines.append(f"ikick vss ph1p pulse(0 20u {KICK_AT:.3g} 10p 10p 20p 1)")
    vectors = ["v(ph1p)", "v(ph1n)", "i(vring)", "i(vibr)"]
    lines += [".control", *sim.save_lines(vectors),
              f"tran 0.5p {STOP:.3g} 0 {bench_band.MAX_STEP_PS:g}p",
              *sim.wrdata_lines(f"{name}.dat", vectors), "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def frequency_at(header, netlist, folder, trk, ideal_ibr=False):
    """Frequency, ibr and CPU seconds at one trk code; with ideal_ibr, the band map's own deck."""
    name = f"ring_trk{trk}"
    if ideal_ibr:
        found = bench_band.measure_one(header, netlist, folder, BAND, 0.45 * sim.header_vdd(header), name=name, trk=trk)
        return found["f_ghz"] * 1e9, bench_band.IBR, found["cpu_s"]
    text, _ = sim.run(ring_deck(header, netlist, folder, trk, name), folder, name)
    t, waves = sim.read_wrdata(Path(folder) / f"{name}.dat", ["ph1p", "ph1n", "iring", "ibr"])
    frequency = measure.frequency(t, waves["ph1p"] - waves["ph1n"], 0.0, READ_FROM, STOP)
    late = t >= READ_FROM
    return frequency, float(np.mean(waves["ibr"][late])), sim.cpu_seconds(text)[0]


# slew of one step

def slew_deck(header, netlist, folder, before, after, name):
    """Split and bias alone, trk stepped at SLEW_START; a copy of the main tail reads its current."""
    changes = [(0.0, before), (SLEW_START, after)]
    lines = [f"* trk step {before} to {after}", f'.include "{header}"',
             sim.cells_text(netlist, folder, [drive.BUFFER, drive.TIE_HIGH, drive.TIE_LOW]).rstrip(),
             SLEW_OPTIONS, *supplies("vdd", "vdrv", ramp=SLEW_RAMP), *drive.ties(), *bias_lines(enable="tie_one")]
    lines += drive.code_sources("band", 5, [(0.0, BAND)])
    lines += drive.code_sources("trk", 6, changes)
    lines += ["xsplit band4 band3 band2 band1 band0 trk5 trk4 trk3 trk2 trk1 trk0 bgood ibr vmid vbm vba vbl ibcps vdd vss "
              "split", bench_band.IBCP_LOAD.replace("ibcp", "ibcps"),
              "vsense vdd sense 0",
              "Ncopy sense vbm vss vss nmos_lvt l=40n nfin=6 " + JUNCTION.format(n=6)]
    vectors = ["i(vsense)"]
    lines += [".control", *sim.save_lines(vectors),
              f"tran {SLEW_STEP:.3g} {SLEW_STOP:.3g} 0 {SLEW_STEP:.3g} uic",
              *sim.wrdata_lines(f"{name}.dat", vectors), "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slew(header, netlist, folder, before, after):
    """10-to-90 % time and the fitted time constant of the tail current after the step."""
    name = f"slew_{before}_{after}"
    text, _ = sim.run(slew_deck(header, netlist, folder, before, after, name), folder, name)
    t, waves = sim.read_wrdata(Path(folder) / f"{name}.dat", ["current"])
    current = -waves["current"]
    start = np.mean(current[(t > SLEW_START - 50e-9) & (t < SLEW_START)])
    end = np.mean(current[t > SLEW_STOP - 0.2e-6])
    share = (current - start) / (end - start)
    after_step = t > SLEW_START
    ten = t[after_step][np.argmax(share[after_step] >= 0.1)]
    ninety = t[after_step][np.argmax(share[after_step] >= 0.9)]
    if not 0.05 < share[after_step][-1] < 1.5 or ninety <= ten:
        raise sim.SimulationError(f"{name}: the tail current does not settle after the step")
    return (ninety - ten), (ninety - ten) / np.log(9), (end / start - 1), sim.cpu_seconds(text)[0]


# comparator kickback on vctl

def kick_deck(header, netlist, folder, vctl, comparators, name):
    """vctl on the filter with the pump idle; the two vctl comparators behind their RC and
    clocked by the reference through a kit buffer as in the core, or left out."""
    lines = [f"* vctl kickback, comparators {'in' if comparators else 'out'}", f'.include "{header}"',
             sim.cells_text(netlist, folder, [drive.BUFFER, drive.TIE_HIGH, drive.TIE_LOW, "INVx1_ASAP7_75t_R"]).rstrip(),
             OPTIONS, *supplies("vdd", "vdrv"), *drive.ties(), *bias_lines(), *bench_pump.bias_source("ibcp", "vdd"),
             *drive.clock_source("ref", F_REF, KICK_REF_AT),
             f"xcp tie_zero tie_one tie_zero tie_one {drive.static_code('icp', 5, ICP_CODE)} tie_zero tie_zero "
             "ibcp vctl vlo vmid vhi vdd vss cp",
             "xlpf vctl vss lpf"]
    if comparators:
        lines += ["rtrk vctl vctl_trk {1e6*rfac}", "ctrk vctl_trk vss {100f*cfac}", "cwtrk vctl_trk vss {cw*wmul}",
                  f"xtrkclk vss vdd ref trkclk {drive.BUFFER}",
                  "xcomplo vtl vctl_trk trkclk vctl_lo vdd vss comp",
                  "xcomphi vctl_trk vth trkclk vctl_hi vdd vss comp",
                  "xloadlo vss vdd vctl_lo vctl_lo_load INVx1_ASAP7_75t_R",
                  "xloadhi vss vdd vctl_hi vctl_hi_load INVx1_ASAP7_75t_R"]
    stop = KICK_REF_AT + KICK_CYCLES / F_REF
    vectors = ["v(vctl)", "v(ref)"] + (["v(vctl_lo)", "v(vctl_hi)"] if comparators else [])
    # the comparators' RC starts at vctl, or its charging would pull vctl down for 100 ns
    preset = f" v(vctl_trk)={vctl:.5f}" if comparators else ""
    lines += [f".ic v(vctl)={vctl:.5f} v(xlpf.zero)={vctl:.5f}{preset}",
              f".tran {KICK_STEP:.3g} {stop:.6g} 0 {KICK_STEP:.3g} uic",
              ".control", *sim.save_lines(vectors), "run", "rusage all",
              *sim.wrdata_lines(f"{name}.dat", vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def kickback(header, netlist, folder, vctl, comparators):
    """Ripple of vctl in each of the last reference cycles: peak to peak, the net change a
    cycle, the fundamental, and the comparators' last decisions."""
    name = f"kick_{'on' if comparators else 'off'}_{round(vctl * 1e3)}mv"
    text, vectors = kick_deck(header, netlist, folder, vctl, comparators, name)
    log, _ = sim.run(text, folder, name)
    columns = [vector[2:-1] for vector in vectors]
    t, waves = sim.read_wrdata(Path(folder) / f"{name}.dat", columns)
    period = 1 / F_REF
    start = KICK_REF_AT + (KICK_CYCLES - KICK_READ) * period
    spans, steps = [], []
    for cycle in range(KICK_READ):
        inside = (t >= start + cycle * period) & (t < start + (cycle + 1) * period)
        spans.append(np.ptp(waves["vctl"][inside]))
        steps.append(np.interp(start + (cycle + 1) * period, t, waves["vctl"]) -
                     np.interp(start + cycle * period, t, waves["vctl"]))

    # fundamental at the reference over the read cycles, on a uniform grid with the drift removed
    grid = np.linspace(start, start + KICK_READ * period, KICK_READ * 400, endpoint=False)
    wave = np.interp(grid, t, waves["vctl"])
    wave = wave - np.polyval(np.polyfit(grid, wave, 1), grid)
    fundamental = 2 * abs(np.mean(wave * np.exp(-2j * np.pi * F_REF * grid)))
    decisions = {}
    if comparators:
        late = t > t[-1] - period / 4
        for key in ("vctl_lo", "vctl_hi"):
            decisions[key] = int(np.mean(waves[key][late]) > sim.header_vdd(header) / 2)
    return {"ripple_mv": float(np.max(spans)) * 1e3, "step_mv": float(np.mean(steps)) * 1e3,
            "fundamental_mv": fundamental * 1e3, "cpu_s": sim.cpu_seconds(log)[0], **decisions}


def main():
    header, netlist, folder = sim.context()
    corner = sim.corner_name()
    vdd = sim.header_vdd(header)
    print(f"# trk bench, corner {corner}, band {BAND}, header {header}")

    ideal_ibr = corner in IDEAL_IBR_CORNERS
    if ideal_ibr:
        print("# ibr from a 20 uA bench source at this corner")
    found = {trk: frequency_at(header, netlist, folder, trk, ideal_ibr) for trk in CODES}
    for trk, (frequency, ibr, cpu) in found.items():
        print(f"# trk {trk:2d}: {frequency / 1e9:.5f} GHz, ibr {ibr * 1e6:.3f} uA, {cpu:.1f} CPU-s")
        print(f"f_trk{trk}_ghz = {frequency / 1e9:.5f}")
    middle = found[32][0]
    print(f"trk_range_up_pct = {(found[63][0] / middle - 1) * 100:.3f}")
    print(f"trk_range_down_pct = {(found[0][0] / middle - 1) * 100:.3f}")
    print(f"trk_mean_step_pct = {((found[63][0] / found[0][0]) ** (1 / 63) - 1) * 100:.4f}")
    for before, after in STEPS:
        print(f"trk_step_{before}_{after}_pct = {(found[after][0] / found[before][0] - 1) * 100:.4f}")
    ordered = [found[trk][0] for trk in CODES]
    print(f"trk_monotonic = {int(all(b > a for a, b in zip(ordered, ordered[1:])))}")

    for before, after in STEPS:
        rise, tau, change, cpu = slew(header, netlist, folder, before, after)
        print(f"# slew {before} to {after}: tail current {change * 100:+.3f} %, {cpu:.1f} CPU-s")
        print(f"slew_{before}_{after}_10_90_us = {rise * 1e6:.3f}")
        print(f"slew_{before}_{after}_tau_us = {tau * 1e6:.3f}")

    for share in (0.38, 0.45, 0.52):
        vctl = share * vdd
        with_comparators = kickback(header, netlist, folder, vctl, True)
        without = kickback(header, netlist, folder, vctl, False)
        tag = f"{round(share * 100)}"
        print(f"# vctl {vctl:.4f} V: ripple {with_comparators['ripple_mv']:.3f} mV with the comparators, "
              f"{without['ripple_mv']:.3f} mV without; vctl_lo {with_comparators['vctl_lo']}, "
              f"vctl_hi {with_comparators['vctl_hi']}; {with_comparators['cpu_s'] + without['cpu_s']:.1f} CPU-s")
        print(f"kick_ripple_{tag}_mv = {with_comparators['ripple_mv']:.4f}")
        print(f"kick_ripple_{tag}_without_mv = {without['ripple_mv']:.4f}")
        print(f"kick_step_{tag}_mv = {with_comparators['step_mv'] - without['step_mv']:.5f}")
        print(f"kick_fundamental_{tag}_mv = {with_comparators['fundamental_mv']:.5f}")
        print(f"kick_fundamental_{tag}_without_mv = {without['fundamental_mv']:.5f}")
        print(f"kick_spur_{tag}_dbc = {measure.spur_from_ripple(with_comparators['fundamental_mv'] * 1e-3, KVCO_HZ_PER_V, F_REF):.2f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        print(f"bench_trk failed: {error}", file=sys.stderr)
        sys.exit(1)
