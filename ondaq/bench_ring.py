"""Ring bench: band and mode map, mode boundary against the amplitude analysis, supply ramps."""

import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import drive, measure, modes, sim

RING = sim.ROOT / "spice" / "ring8.spice"
STAGES = 8
SHARES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
SWEEP_SPAN = 1.2
SWEEP_TIME = 20e-9

# Kicks of a small fraction of the tail current test local stability; a kick near the full
# tail current would flip the ring between two modes that are both stable.
KICK = 0.05


# netlist pieces

def cells_text(netlist, folder):
    return sim.cells_text(netlist, folder, extra_kit=[drive.BUFFER]) + f'.include "{RING}"\n'


def subckt_lines(netlist, name):
    path = Path(netlist) if netlist else sim.ROOT / "build" / f"{name}.spice"
    text = path.read_text().replace("\n+", " ")
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
    if not found:
        raise sim.SimulationError(f"no subcircuit {name} in {path}")
    return found.group(0).splitlines()


def reference_diode(netlist):
    """The split's diode that sets vbm, as a format string with {name} and {node}."""
    for line in subckt_lines(netlist, "split"):
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Nn" and fields[1] == fields[2] == "vbm":
            return "N{name} {node} {node} vss vss " + " ".join(fields[5:])
    raise sim.SimulationError("the split has no diode on vbm")


def buffer_inputs(*nodes):
    """Each ibb output loaded by a buffer's input diode (20 fins), as in the core. Left open,
    the mirrors' drains stop the operating point at ff."""
    junction = "asej='20 * ajfin' adej='20 * ajfin' psej='20 * pjfin + pjend' pdej='20 * pjfin + pjend'"
    return [f"Nin_{node} {node} {node} vss vss nmos_lvt l=20n nfin=20 {junction}" for node in nodes]


def header_lines(header, cells):
    return [f'.include "{header}"', cells, "vdd vdd 0 {vdd}", "vss vss 0 0"]


def control(lines):
    return [".control", "set num_threads=1", *lines, "rusage all", ".endc", ".end"]


def values(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise sim.SimulationError(f"not printed: {', '.join(missing)}")
    return [found[name] for name in names]


# bias levels and tail references

def sorted_pair(x, y):
    order = np.argsort(x)
    return x[order], y[order]


def levels(header, cells, netlist, folder):
    """vlo, vmid, vhi, the split's outputs at codes 0 and 31, the ring's common mode and I_tot."""
    diode = reference_diode(netlist)
    supply = sim.header_vdd(header)
    deck = ["* ring bench: levels", *header_lines(header, cells),
            f"xen 0 vdd vdd en {drive.BUFFER}",
            "xbias0 en ibr0 ibcp0 ibbi0 ibbq0 ibb30 vlo vtl vmid vth vhi bgood0 vdd vss bias",
            "xbias1 en ibr1 ibcp1 ibbi1 ibbq1 ibb31 vlo1 vtl1 vmid1 vth1 vhi1 bgood1 vdd vss bias",
            *buffer_inputs("ibbi0", "ibbq0", "ibb30", "ibbi1", "ibbq1", "ibb31"),
            "xsplit0 vss vss vss vss vss vdd vss vss vss vss vss bgood0 ibr0 vbm0 vba0 vbl0 vdd vss split",
            "xsplit1 vdd vdd vdd vdd vdd vdd vss vss vss vss vss bgood1 ibr1 vbm1 vba1 vbl1 vdd vss split",
            # A cell with its outputs on its inputs sits at the ring's common mode. The node is
            # swept rather than left free, because the op does not converge at ff with it free.
            "xtied cm cm cm cm cm cm vmid vbm1 vba1 vbl1 vdd vss dcell",
            f"vcm cm 0 dc {0.5 * supply:.4g}",
            "iprobe vdd probe dc 10u",
            diode.format(name="probe", node="probe")]
    deck += control([
        "op",
        *[f"echo {name} = $&v({name})" for name in ("vlo", "vmid", "vhi", "vbm0", "vba0", "vbl0", "vbm1", "vba1")],
        f"dc vcm 0.05 {supply:.4g} 0.5m",
        *sim.wrdata_lines("tied.dat", ["i(vcm)"]),
        "dc iprobe 0.5u 300u 0.5u",
        *sim.wrdata_lines("diode.dat", ["v(probe)"])])
    _, found = sim.run("\n".join(deck) + "\n", folder, "levels")
    names = ("vlo", "vmid", "vhi", "vbm0", "vba0", "vbl0", "vbm1", "vba1")
    result = dict(zip(names, values(found, *names)))

    # common mode where the held node takes no current
    held, data = sim.read_wrdata(folder / "tied.dat", ["current"])
    crossing = np.flatnonzero(np.diff(np.sign(data["current"])) != 0)
    if crossing.size != 1:
        raise sim.SimulationError(f"the tied cell has {crossing.size} balance points, one expected")
    k = crossing[0]
    result["cm"] = float(np.interp(0.0, *sorted_pair(data["current"][k:k + 2], held[k:k + 2])))

    current, data = sim.read_wrdata(folder / "diode.dat", ["probe"])
    voltage = data["probe"]
    inside = voltage < 0.95 * supply
    current, voltage = current[inside], voltage[inside]
    if current.size < 10 or np.any(np.diff(voltage) <= 0):
        raise sim.SimulationError("the reference diode's voltage does not rise with its current")
    if not voltage[0] < result["vbm0"] < voltage[-1]:
        raise sim.SimulationError(f"vbm at code 0 ({result['vbm0']:.3f} V) is outside the diode sweep")
    total = float(np.interp(result["vbm0"], voltage, current))
    result["total"] = total
    main, aux = (float(np.interp(result[name], voltage, current)) for name in ("vbm1", "vba1"))
    result["share_max"] = aux / (main + aux)
    return result


# pair transfer and load

def pair_sweeps(header, cells, netlist, folder, level):
    """DC transfer of the main and auxiliary pairs at each reference current, and the load R, at vctl = vmid."""
    diode = reference_diode(netlist)
    total, cm, span = level["total"], level["cm"], SWEEP_SPAN
    deck = ["* ring bench: pair sweeps", *header_lines(header, cells),
            f"vctl vctl 0 {level['vmid']:.6g}", f"vbl vbl 0 {level['vbl0']:.6g}", f"vcm cm 0 {cm:.6g}",
            f"vip ip 0 pwl(0 {cm - span / 2:.6g} {SWEEP_TIME:.6g} {cm + span / 2:.6g})",
            f"vin in 0 pwl(0 {cm + span / 2:.6g} {SWEEP_TIME:.6g} {cm - span / 2:.6g})",
            f"vrp rp 0 pwl(0 {cm - span / 4:.6g} {SWEEP_TIME:.6g} {cm + span / 4:.6g})",
            f"vrn rn 0 pwl(0 {cm + span / 4:.6g} {SWEEP_TIME:.6g} {cm - span / 4:.6g})"]
    vectors = ["v(ip)", "v(in)", "v(rp)", "v(rn)"]
    for k, share in enumerate(SHARES):
        for pair in ("m", "a"):
            cell = f"{pair}{k}"
            bias = f"b{cell}"
            inputs = "ip in cm cm" if pair == "m" else "cm cm ip in"
            tails = f"{bias} vss" if pair == "m" else f"vss {bias}"
            deck += [f"i{bias} vdd {bias} dc {share * total:.6g}", diode.format(name=bias, node=bias),
                     f"vop{cell} op{cell} 0 {cm:.6g}", f"von{cell} on{cell} 0 {cm:.6g}",
                     f"x{cell} {inputs} op{cell} on{cell} vctl {tails} vbl vdd vss dcell"]
            vectors += [f"i(vop{cell})", f"i(von{cell})"]

    # load at the top code's split, inputs balanced
    share = level["share_max"]
    deck += [f"ibrm vdd brm dc {(1 - share) * total:.6g}", diode.format(name="brm", node="brm"),
             f"ibra vdd bra dc {share * total:.6g}", diode.format(name="bra", node="bra"),
             "xload cm cm cm cm rp rn vctl brm bra vbl vdd vss dcell"]
    vectors += ["i(vrp)", "i(vrn)"]
    deck += control([*sim.save_lines(vectors), f"tran {SWEEP_TIME / 400:.4g} {SWEEP_TIME:.4g}",
                     *sim.wrdata_lines("sweeps.dat", vectors)])
    sim.run("\n".join(deck) + "\n", folder, "sweeps")
    _, data = sim.read_wrdata(folder / "sweeps.dat", vectors)

    drive_in = data["v(ip)"] - data["v(in)"]
    sweeps = {}
    for pair in ("m", "a"):
        sweeps[pair] = []
        for k in range(len(SHARES)):
            current = data[f"i(von{pair}{k})"] - data[f"i(vop{pair}{k})"]
            sweeps[pair].append(current - np.interp(0.0, drive_in, current))
    # small-signal load, as the study's R_o
    out = data["v(rp)"] - data["v(rn)"]
    near = np.abs(out) <= 0.1
    conductance = np.polyfit(out[near], (data["i(vrn)"] - data["i(vrp)"])[near], 1)[0]
    if not conductance > 0:
        raise sim.SimulationError(f"the cell's load conductance came out as {conductance:g} S")
    currents = [share * total for share in SHARES]
    return currents, drive_in, sweeps["m"], sweeps["a"], 1.0 / conductance


# mode of a window

def classify(t, waves, start, stop, least_swing=0.02):
    """Mode in [start, stop] from the signed lag of stage 5 behind stage 1 and of stage 2 behind stage 1.

    The fast mode puts stage 5 a quarter cycle behind stage 1 and stage 2 at 180 + 22.5
    degrees behind it; the slow mode puts stage 2 at 180 + 112.5 (or 180 - 112.5).
    """
    inside = (t >= start) & (t <= stop)
    first = waves["ph1p"][inside] - waves["ph1n"][inside]
    result = {"mode": "none", "f_ghz": math.nan, "iq_lag_deg": math.nan, "adjacent_lag_deg": math.nan,
              "swing": float(np.ptp(first)) / 2 if first.size else 0.0}
    if result["swing"] < least_swing:
        return result
    try:
        result["f_ghz"] = measure.frequency(t, waves["ph1p"] - waves["ph1n"], 0.0, start, stop) / 1e9
        pair = {k: (waves[f"ph{k}p"], waves[f"ph{k}n"]) for k in (1, 2, 5)}
        result["iq_lag_deg"] = measure.phase_lag_differential(t, pair[1], pair[5], start, stop, 0.05)
        result["adjacent_lag_deg"] = measure.phase_lag_differential(t, pair[1], pair[2], start, stop, 0.05)
    except ValueError:
        result["mode"] = "unsettled"
        return result
    result["mode"] = mode_name(result["iq_lag_deg"], result["adjacent_lag_deg"])
    return result


def mode_name(iq_lag, adjacent_lag):
    """fast, slow or other from the two lags in degrees (-180, 180]."""
    def near(value, target, tolerance):
        return abs((value - target + 180) % 360 - 180) <= tolerance

    if near(iq_lag, 90, 30) and near(adjacent_lag, 180 + 22.5, 15):
        return "fast"
    if near(iq_lag, 90, 30) and near(adjacent_lag, 180 + 112.5, 15):
        return "slow"
    if near(iq_lag, -90, 30) and near(adjacent_lag, 180 - 112.5, 15):
        return "slow"
    return "other"


# stimulus

def kick_lines(name, when, shape, peak, width=20e-12):
    """Differential charge kicks into the eight stages, weighted by shape, at each time in when."""
    lines = []
    for k, weight in enumerate(shape, start=1):
        points = [(0.0, 0.0)]
        for moment in when:
            level = weight * peak
            points += [(moment, 0.0), (moment + 5e-12, level), (moment + 5e-12 + width, level),
                       (moment + 10e-12 + width, 0.0)]
        text = " ".join(f"{x:.6g} {y:.6g}" for x, y in points)
        lines.append(f"i{name}{k} ph{k}n ph{k}p pwl({text})")
    return lines


def mode_shape(theta, offset=0.3):
    return [math.cos(k * theta + offset) for k in range(1, STAGES + 1)]


def seeded_shape(seed):
    return list(np.random.default_rng(seed).uniform(-1, 1, STAGES))


def ring_line(vctl="vctl", supply="vdd"):
    phases = " ".join(f"ph{k}p ph{k}n" for k in range(1, STAGES + 1))
    return f"xring {phases} {vctl} vbm vba vbl {supply} vss ring8"


PHASES = [f"v(ph{k}{side})" for k in (1, 2, 5) for side in "pn"]
PHASE_NAMES = [f"ph{k}{side}" for k in (1, 2, 5) for side in "pn"]


def transient(stop, step=2e-12):
    return [f"tran {step / 4:.3g} {stop:.6g} 0 {step:.3g}"]


# boundary past code 31

def trim_lines():
    """Both buffers and modedet's stage-3 copy at their middle trim codes, ibb from the bench."""
    # The operating point fails with the buffers powered and the ring balanced (gmin stepping
    # finds the trim capacitors' devices singular, and source stepping fails at tt and ff), so
    # the buffers and modedet get their own supply, which rises in the first 100 ps.
    lines = ["vddbuf vddbuf 0 pwl(0 0 100p {vdd})",
             f"xtrimhi vss vddbuf vddbuf trimhi {drive.BUFFER}", f"xtrimlo vss vddbuf vss trimlo {drive.BUFFER}",
             "iibbi vddbuf ibbi dc 20u", "iibbq vddbuf ibbq dc 20u", "iibb3 vddbuf ibb3 dc 20u"]
    trims = "trimhi trimlo trimlo trimlo trimhi trimlo trimlo trimlo"
    lines += [f"xbufi ph1p ph1n {trims} ibbi ck_i ck_ib vddbuf vss cml2cmos",
              f"xbufq ph5p ph5n {trims} ibbq ck_q ck_qb vddbuf vss cml2cmos",
              f"xbuf3 ph3p ph3n {trims} ibb3 ck_3 ck_3b vddbuf vss cml2cmos",
              "xmodedet ck_i ck_q ck_3 mode vddbuf vss modedet"]
    return lines


LOST = ("slow", "other", "none")


def boundary_run(header, cells, netlist, folder, level, shares, dwell, name, detector=False, start_time=6e-9):
    """Ring on bench-driven tail references, stepped through shares; the mode at the end of each step.

    The run stops at the end of the first step in another mode or none, so the steps after
    it are left out.
    """
    diode = reference_diode(netlist)
    total = level["total"]
    edges = [start_time + k * dwell for k in range(len(shares))]
    ends = [moment + dwell for moment in edges]

    def schedule(fraction):
        points = [(0.0, fraction(0.0))]
        for moment, share in zip(edges, shares):
            points += [(moment, points[-1][1]), (moment + 100e-12, fraction(share))]
        return " ".join(f"{x:.6g} {y * total:.6g}" for x, y in points)

    deck = [f"* ring bench: {name}", *header_lines(header, cells),
            f"vctl vctl 0 {level['vmid']:.6g}", f"vbl vbl 0 {level['vbl0']:.6g}",
            f"ibm vdd vbm pwl({schedule(lambda share: 1 - share)})", diode.format(name="refm", node="vbm"),
            f"iba vdd vba pwl({schedule(lambda share: share)})", diode.format(name="refa", node="vba"),
            "vddring vddring 0 {vdd}", ring_line(supply="vddring"),
            *kick_lines("start", [0.2e-9], seeded_shape(1), KICK * total),
            *kick_lines("slow", [moment + 0.5e-9 for moment in edges], mode_shape(modes.SLOW), KICK * total),
            ".option method=trap"]
    vectors, names = PHASES + ["i(vddring)"], PHASE_NAMES + ["supply"]
    if detector:
        deck += trim_lines()
        vectors.append("v(mode)")
        names.append("mode")

    # waveforms written at the end of each step
    step = 2e-12
    deck += [f".tran {step / 4:.3g} {ends[-1]:.6g} 0 {step:.3g}", ".control", "set num_threads=1",
             *sim.save_lines(vectors)]
    parts = [f"{name}_{k:02d}.dat" for k in range(len(shares))]
    for k, (moment, part) in enumerate(zip(ends, parts)):
        if k < len(ends) - 1:
            deck += ["delete all", f"stop when time > {moment:.6g}"]
        deck += ["run" if k == 0 else "resume", *sim.wrdata_lines(f"{part}.tmp", vectors),
                 f"shell mv {part}.tmp {part}"]
    deck += ["rusage all", ".endc", ".end"]

    def read(path):
        t, waves = sim.read_wrdata(path, names)
        return t, waves, [k for k, moment in enumerate(ends) if moment <= t[-1] + 1e-15]

    def lost(path):
        t, waves, done = read(path)
        return any(classify(t, waves, ends[k] - 2e-9, ends[k])["mode"] in LOST for k in done)

    (text, path), cost = measured(name, lambda: sim.run_until("\n".join(deck) + "\n", folder, name, parts, lost))
    t, waves, done = read(path)
    cost["points"] = len(t)
    steps = []
    for k in done:
        moment, share = ends[k], shares[k]
        found = classify(t, waves, moment - 2e-9, moment)
        found["power_mw"] = -1e3 * sim.header_vdd(header) * average(t, waves["supply"], moment - 2e-9, moment)
        if detector:
            level_mode = average(t, waves["mode"], moment - 1e-9, moment)
            found["modedet"] = int(level_mode > 0.5 * sim.header_vdd(header))
        steps.append((share, found))
    return steps, cost


def average(t, y, start, stop):
    inside = (t >= start) & (t <= stop)
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def measured(name, call):
    """call's result and its cost; the CPU time is the child's own, since a stopped run prints no rusage."""
    before = children_cpu()
    result = call()
    return result, {"run": name, "cpu_s": children_cpu() - before, "points": 0}


def run_cost(name, text):
    seconds, points = sim.cpu_seconds(text)
    if not points:
        points = sum(int(rows) for rows in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", text))
    return {"run": name, "cpu_s": seconds, "points": points}


def first_loss(steps):
    """Index of the first step in another mode or none; an unsettled step decides nothing."""
    return next((k for k, (_, found) in enumerate(steps) if found["mode"] in ("slow", "other", "none")), None)


def find_boundary(header, cells, netlist, folder, level, detector):
    """s_sim: a coarse staircase past the top code's share, then a fine one across the first loss."""
    top = level["share_max"]
    coarse = [0.0, 0.5 * top, top] + [share for share in np.arange(top + 0.05, 1.0001, 0.05)]
    steps, cost = boundary_run(header, cells, netlist, folder, level, coarse, 4e-9, "boundary_coarse")
    costs = [cost]
    if steps[0][1]["mode"] != "fast":
        raise sim.SimulationError(f"the ring does not start in the fast mode at share 0 ({steps[0][1]['mode']})")
    lost = first_loss(steps)
    if lost is None:
        return math.nan, steps, [], costs
    low = max(share for share, found in steps[:lost] if found["mode"] == "fast")
    high = steps[lost][0]
    fine = [0.0, 0.5 * top, top] + [share for share in (low - 0.04, low - 0.02) if share > top]
    fine += list(np.linspace(low, high, 6))
    fine_steps, cost = boundary_run(header, cells, netlist, folder, level, fine, 8e-9, "boundary_fine", detector)
    costs.append(cost)
    lost = first_loss(fine_steps)
    if lost is None:
        raise sim.SimulationError(f"the fine staircase held the fast mode up to {high:.3f}, the coarse one lost it")
    if lost == 0:
        raise sim.SimulationError("the fine staircase did not start in the fast mode")
    held = [share for share, found in fine_steps[:lost] if found["mode"] == "fast"]
    if not held:
        raise sim.SimulationError("no step of the fine staircase held the fast mode")
    share = 0.5 * (held[-1] + fine_steps[lost][0])
    return share, steps, fine_steps, costs


# supply ramps

def ramp_run(header, cells, folder, level, code, ramp, seed):
    """vdd from 0 over ramp with the band held at code; the mode at the end."""
    supply = sim.header_vdd(header)
    # vba rises through the split's RC after bgood, so the end is read 30 ns after the ramp and 60 ns at least
    stop = max(ramp + 30e-9, 60e-9)
    bits = ["vdd" if (code >> bit) & 1 else "vss" for bit in (4, 3, 2, 1, 0)]
    name = f"ramp_{code}_{ramp * 1e9:.0f}ns"
    deck = [f"* ring bench: {name}", f'.include "{header}"', cells,
            f"vdd vdd 0 pwl(0 0 {ramp:.6g} {supply:.6g})", "vss vss 0 0",
            f"xen vss vdd vdd en {drive.BUFFER}",
            *[f"xband{4 - k} vss vdd {bit} band{4 - k} {drive.BUFFER}" for k, bit in enumerate(bits)],
            *[f"xtrk{5 - k} vss vdd {bit} trk{5 - k} {drive.BUFFER}" for k, bit in enumerate(["vdd"] + ["vss"] * 5)],
            "xbias en ibr ibcp ibbi ibbq ibb3 vlo vtl vmid vth vhi bgood vdd vss bias",
            *buffer_inputs("ibbi", "ibbq", "ibb3"),
            "xsplit band4 band3 band2 band1 band0 trk5 trk4 trk3 trk2 trk1 trk0 bgood ibr vbm vba vbl vdd vss split",
            ring_line(vctl="vmid"),
            *kick_lines("seeded", [0.5 * ramp, ramp], seeded_shape(seed), KICK * level["total"]),
            *kick_lines("slow", [ramp + delay for delay in (2e-9, 8e-9, 16e-9, 24e-9)], mode_shape(modes.SLOW),
                        KICK * level["total"]),
            ".option method=trap"]
    vectors = PHASES + ["v(bgood)", "v(vba)"]
    deck += control([*sim.save_lines(vectors), *transient(stop), *sim.wrdata_lines(f"{name}.dat", vectors)])
    text, _ = sim.run("\n".join(deck) + "\n", folder, name)
    t, waves = sim.read_wrdata(folder / f"{name}.dat", PHASE_NAMES + ["bgood", "vba"])
    found = classify(t, waves, stop - 2e-9, stop)
    return found, run_cost(name, text)


# figures

def overlap_min_pct(fast_end, slow_end):
    """Least overlap of adjacent bands as % of the band step, and the lower band of that pair.

    fast_end and slow_end hold each band's frequency at vlo and at vhi, by code.
    """
    fast_end = np.asarray(fast_end, dtype=float)
    slow_end = np.asarray(slow_end, dtype=float)
    if fast_end.ndim != 1 or fast_end.shape != slow_end.shape or fast_end.size < 2:
        raise ValueError("both ends need one frequency a code, two codes or more")
    if not (np.all(np.isfinite(fast_end)) and np.all(np.isfinite(slow_end))):
        raise ValueError("a band has no frequency")
    step = 0.5 * (np.diff(fast_end) + np.diff(slow_end))
    if np.any(step <= 0):
        raise ValueError(f"band {int(np.argmax(step <= 0)) + 1} is not above the band below it")
    overlap = 100 * (fast_end[:-1] - slow_end[1:]) / step
    worst = int(np.argmin(overlap))
    return float(overlap[worst]), worst


def kvco_ghz_per_v(fast_end, slow_end, vlo, vhi):
    """Fine-tuning gain of each band in GHz/V from frequencies in GHz, as a magnitude (the ring's gain is negative)."""
    if not vhi > vlo:
        raise ValueError("vhi must be above vlo")
    return (np.asarray(fast_end, dtype=float) - np.asarray(slow_end, dtype=float)) / (vhi - vlo)


def boundary_error_pct(simulated, predicted):
    if not (math.isfinite(simulated) and math.isfinite(predicted)) or simulated <= 0:
        raise ValueError(f"no boundary to compare (simulated {simulated}, predicted {predicted})")
    return abs(simulated - predicted) / simulated * 100


def show(name, value):
    text = "nan" if value is None or not math.isfinite(value) else f"{value:.6g}"
    print(f"{name} = {text}", flush=True)


def band_section(header, netlist, folder, level):
    """Band map at both ends of vctl after the sequenced start, and its figures."""
    from . import bench_band

    # own subfolder, so that its kit-cell file does not replace ours
    place = folder / "band"
    place.mkdir(exist_ok=True)
    found = bench_band.band_map(header, netlist, place, [level["vlo"], level["vhi"]])
    fast_end, slow_end = found[level["vlo"]], found[level["vhi"]]

    # bench_band gives phase differences, the negatives of the lags used here
    held = [[mode_name(-iq, -adjacent) == "fast" for iq, adjacent in zip(end["iq_deg"], end["next_deg"])]
            for end in (fast_end, slow_end)]
    figures = {"f_low_ghz": slow_end["f_ghz"][0] if held[1][0] else math.nan,
               "f_high_ghz": fast_end["f_ghz"][-1] if held[0][-1] else math.nan,
               "fast_codes": sum(low and high for low, high in zip(*held)),
               "stage_delay_ps": 1e3 / (16 * fast_end["f_ghz"][-1]) if held[0][-1] else math.nan}
    try:
        figures["overlap_min_pct"], worst = overlap_min_pct(fast_end["f_ghz"], slow_end["f_ghz"])
        figures["overlap_min_code"] = worst
    except ValueError as error:
        print(f"band overlap: {error}", file=sys.stderr)
        figures["overlap_min_pct"] = math.nan
    gain = kvco_ghz_per_v(fast_end["f_ghz"], slow_end["f_ghz"], level["vlo"], level["vhi"])
    figures["kvco_min_ghz_per_v"] = float(np.min(gain))
    figures["kvco_max_ghz_per_v"] = float(np.max(gain))
    figures["ring_power_max_mw"] = float(max(max(end["power_mw"]) for end in (fast_end, slow_end)))
    for code in (0, 8, 16, 24, 31):
        figures[f"f_code{code}_vlo_ghz"] = fast_end["f_ghz"][code]
        figures[f"f_code{code}_vhi_ghz"] = slow_end["f_ghz"][code]
    figures["costs"] = [{"run": f"band_{end}", "cpu_s": entry["cpu_s"], "points": entry["points"]}
                        for end, entry in (("vlo", fast_end), ("vhi", slow_end))]
    return figures


def has_block(name):
    return (sim.ROOT / "xschem" / f"{name}.sch").exists()


def main():
    started = time.process_time()
    header, netlist, folder = sim.context()
    cells = cells_text(netlist, folder)
    costs = []

    level = levels(header, cells, netlist, folder)
    show("vlo_v", level["vlo"])
    show("vhi_v", level["vhi"])
    show("share_max", level["share_max"])

    # band map after the sequenced start
    band = band_section(header, netlist, folder, level)
    costs += band.pop("costs")
    for name, value in band.items():
        show(name, value)

    # mode boundary, amplitude analysis against the staircase
    currents, drive_in, main_sweeps, aux_sweeps, load = pair_sweeps(header, cells, netlist, folder, level)
    predicted, fit_amplitude, main_pair, aux_pair = modes.predict_boundary(
        currents, drive_in, main_sweeps, aux_sweeps, load, level["total"])
    detector = has_block("modedet") and has_block("cml2cmos")
    simulated, coarse, fine, boundary_costs = find_boundary(header, cells, netlist, folder, level, detector)
    costs += boundary_costs
    show("load_ohm", load)
    show("fit_amplitude_v", fit_amplitude)
    show("share_boundary_pred", predicted)
    show("share_boundary_sim", simulated)
    try:
        show("mode_boundary_err_pct", boundary_error_pct(simulated, predicted))
    except ValueError as error:
        print(f"mode boundary: {error}", file=sys.stderr)
        show("mode_boundary_err_pct", math.nan)
    top = next(found for share, found in coarse if share == level["share_max"])
    show("stage_delay_vmid_ps", 1e3 / (16 * top["f_ghz"]) if top["mode"] == "fast" else math.nan)
    show("swing_top_code_v", top["swing"])
    show("ring_power_top_code_mw", top["power_mw"])
    show("swing_top_code_pred_v", modes.amplitude(modes.FAST, *modes.cell_at(level["share_max"], main_pair, aux_pair,
                                                                            level["total"]), load))
    if detector and all("modedet" in found for _, found in fine):
        agree = sum(found["modedet"] == (found["mode"] != "fast") for _, found in fine)
        show("modedet_agree", agree)
        show("modedet_steps", len(fine))

    # supply ramps
    ramps = 0
    for code in (0, 31):
        for ramp in (10e-9, 100e-9):
            found, cost = ramp_run(header, cells, folder, level, code, ramp, seed=code + int(ramp * 1e9))
            costs.append(cost)
            ramps += found["mode"] == "fast"
            show(f"ramp_{code}_{ramp * 1e9:.0f}ns_f_ghz", found["f_ghz"])
    show("ramp_fast_runs", ramps)

    for cost in costs:
        show(f"cpu_{cost['run']}_s", cost["cpu_s"])
        show(f"points_{cost['run']}", cost["points"])
    show("cpu_total_s", sum(cost["cpu_s"] for cost in costs))
    show("python_cpu_s", time.process_time() - started)
    show("bench_cpu_s", time.process_time() - started + children_cpu())


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
