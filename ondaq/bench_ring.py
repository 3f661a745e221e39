"""Ring bench on the core held open: band and mode map, trk sweep, mode boundary against the amplitude analysis, supply ramps and the drift row."""

import json
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench_band, drive, measure, modes, sim, tile_data

RING = sim.ROOT / "spice" / "ring8.spice"
STAGES = 8
SHARES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
SWEEP_SPAN = 1.2
SWEEP_TIME = 20e-9

# Kicks of a small fraction of the tail current test local stability; a kick near the full
# tail current would flip the ring between two modes that are both stable.
KICK = 0.05

# The kicks were sized against a 6-fin reference diode; they keep that size in amperes a stage
# whatever the split's diode carries.
KICK_DIODE_FINS = 6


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


def port_list(netlist, cell):
    """A subcircuit's ports, from the netlist that the run includes (the ring from its own file)."""
    lines = subckt_lines(RING if cell == "ring8" else netlist, cell)
    return lines[0].split()[2:]


def instance(netlist, cell, name, nodes):
    """An instance with each port on nodes[port]. nodes may name ports that the cell lacks
    (vctl moves from the ring to the split), and a port that it does not name fails here."""
    ports = port_list(netlist, cell)
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise sim.SimulationError(f"{name}: no node for {cell}'s ports {' '.join(missing)}")
    return f"{name} " + " ".join(nodes[port] for port in ports) + f" {cell}"


def bias_line(netlist, name, suffix, enable="en"):
    nodes = {port: f"{port}{suffix}" for port in ("ibr", "ibcp", "ibbi", "ibbq", "ibb3", "vlo", "vtl", "vmid",
                                                  "vth", "vhi", "bgood")}
    return instance(netlist, "bias", name, nodes | {"en": enable, "vdd": "vdd", "vss": "vss"})


def split_line(netlist, name, band, suffix, vctl):
    """The split at a fixed band code, trk 32, on its own bias block's ibr and bgood."""
    nodes = {f"band{bit}": "vdd" if (band >> bit) & 1 else "vss" for bit in range(5)}
    nodes |= {f"trk{bit}": "vdd" if (32 >> bit) & 1 else "vss" for bit in range(6)}
    nodes |= {"bgood": f"bgood{suffix}", "ibr": f"ibr{suffix}", "vbm": f"vbm{suffix}", "vba": f"vba{suffix}",
              "vbl": f"vbl{suffix}", "vctl": vctl, "ibcp": f"ibcps{suffix}", "vdd": "vdd", "vss": "vss"}
    return instance(netlist, "split", name, nodes)


def dcell_line(netlist, name, inputs, aux, outputs, vctl, vbm, vba, vbl):
    nodes = {"inp": inputs[0], "inn": inputs[1], "auxp": aux[0], "auxn": aux[1], "outp": outputs[0],
             "outn": outputs[1], "vctl": vctl, "vbm": vbm, "vba": vba, "vbl": vbl, "vdd": "vdd", "vss": "vss"}
    return instance(netlist, "dcell", name, nodes)


def reference_diode(netlist):
    """The split's diode that sets vbm, as a format string with {name} and {node}."""
    for line in subckt_lines(netlist, "split"):
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Nn" and fields[1] == fields[2] == "vbm":
            return "N{name} {node} {node} vss vss " + " ".join(fields[5:])
    raise sim.SimulationError("the split has no diode on vbm")


def diode_fins(netlist):
    """Fins of the split's diode on vbm."""
    found = re.search(r"\bnfin=(\d+)", reference_diode(netlist))
    if not found:
        raise sim.SimulationError("the split's diode on vbm states no nfin")
    return int(found.group(1))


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


TAPS = ("vlo", "vtl", "vmid", "vth", "vhi")
LEVEL_NAMES = ("vlo0", "vtl0", "vmid0", "vth0", "vhi0", "vbm0", "vba0", "vbl0", "vbm1", "vba1", "vbl1")

# The bias and split settle in a transient from ramped supplies and are read at its end, since
# the operating point of the split with its trk stage fails at ff (gmin and source stepping).
# Its step is the held-open runs' own, because a kit buffer's gate loses the time step at 20 ps
# and -40 C.
LEVEL_SETTLE = 12e-9

# Unloaded, the split's vbl rings at about 12 GHz (49 mV peak to peak at tt, 85 mV at ff, own
# runs of 2026-12-23), so vbl is averaged over the last nanosecond, where a sample at the end
# would catch an arbitrary phase of it. The other levels are still by then.
AVERAGED = ("vbl0", "vbl1")
AVERAGE_SPAN = 1e-9


def levels(header, cells, netlist, folder):
    """vlo to vhi, the split's outputs at codes 0 and 31, the ring's common mode and I_tot."""
    diode = reference_diode(netlist)
    supply = sim.header_vdd(header)
    ramp = "pwl(0 0 100p {vdd})"
    deck = ["* ring bench: levels", f'.include "{header}"', cells, f"vdd vdd 0 {ramp}", f"vdrv vdrv 0 {ramp}",
            "vss vss 0 0", *drive.bit_source("en", [(0.0, 0), (bench_band.EN_AT, 1)]),
            bias_line(netlist, "xbias0", "0"), bias_line(netlist, "xbias1", "1"),
            *buffer_inputs("ibbi0", "ibbq0", "ibb30", "ibbi1", "ibbq1", "ibb31", "ibcps0", "ibcps1"),
            split_line(netlist, "xsplit0", 0, "0", "vmid0"), split_line(netlist, "xsplit1", 31, "1", "vmid1"),
            ".ic v(xsplit0.hold)=0 v(xsplit1.hold)=0", bench_band.CARRIED_OPTIONS]
    deck += control([*sim.save_lines([f"v({name})" for name in LEVEL_NAMES]),
                     f"tran {MAX_STEP:.3g} {LEVEL_SETTLE:.4g} 0 {MAX_STEP:.3g} uic",
                     *[f"meas tran {name} find v({name}) at={LEVEL_SETTLE:.4g}" for name in LEVEL_NAMES
                       if name not in AVERAGED],
                     *[line for name in AVERAGED for line in (
                         f"meas tran mean_{name} avg v({name}) from={LEVEL_SETTLE - AVERAGE_SPAN:.4g} "
                         f"to={LEVEL_SETTLE:.4g}", f"let {name} = mean_{name}", f"print {name}")]])
    _, found = sim.run("\n".join(deck) + "\n", folder, "levels")
    result = dict(zip(LEVEL_NAMES, values(found, *LEVEL_NAMES)))
    for tap in TAPS:
        result[tap] = result.pop(f"{tap}0")

    # A cell with its outputs on its inputs sits at the ring's common mode. The node is swept
    # rather than left free, because the op does not converge at ff with it free.
    deck = ["* ring bench: common mode and reference diode", *header_lines(header, cells),
            *[f"v{name} {name} 0 {result[name]:.6g}" for name in ("vmid", "vbm1", "vba1", "vbl1")],
            dcell_line(netlist, "xtied", ("cm", "cm"), ("cm", "cm"), ("cm", "cm"), "vmid", "vbm1", "vba1", "vbl1"),
            f"vcm cm 0 dc {0.5 * supply:.4g}",
            "iprobe vdd probe dc 10u",
            diode.format(name="probe", node="probe")]
    deck += control([
        f"dc vcm 0.05 {supply:.4g} 0.5m",
        *sim.wrdata_lines("tied.dat", ["i(vcm)"]),
        "dc iprobe 2u 1.5m 2u",
        *sim.wrdata_lines("diode.dat", ["v(probe)"])])
    sim.run("\n".join(deck) + "\n", folder, "sweeps_dc")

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
    result["kick"] = KICK * total * KICK_DIODE_FINS / diode_fins(netlist)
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
            inputs, aux = (("ip", "in"), ("cm", "cm")) if pair == "m" else (("cm", "cm"), ("ip", "in"))
            tails = (bias, "vss") if pair == "m" else ("vss", bias)
            deck += [f"i{bias} vdd {bias} dc {share * total:.6g}", diode.format(name=bias, node=bias),
                     f"vop{cell} op{cell} 0 {cm:.6g}", f"von{cell} on{cell} 0 {cm:.6g}",
                     dcell_line(netlist, f"x{cell}", inputs, aux, (f"op{cell}", f"on{cell}"), "vctl", *tails, "vbl")]
            vectors += [f"i(vop{cell})", f"i(von{cell})"]

    # load at the top code's split, inputs balanced
    share = level["share_max"]
    deck += [f"ibrm vdd brm dc {(1 - share) * total:.6g}", diode.format(name="brm", node="brm"),
             f"ibra vdd bra dc {share * total:.6g}", diode.format(name="bra", node="bra"),
             dcell_line(netlist, "xload", ("cm", "cm"), ("cm", "cm"), ("rp", "rn"), "vctl", "brm", "bra", "vbl")]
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
    # The lags look up to a period past the last edge in the window, so the waves end at stop,
    # where the next step may already have moved the ring.
    keep = t <= stop
    t, waves = t[keep], {name: wave[keep] for name, wave in waves.items()}
    inside = t >= start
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


def ring_line(netlist, vctl="vctl", supply="vdd"):
    nodes = {f"ph{k}{side}": f"ph{k}{side}" for k in range(1, STAGES + 1) for side in "pn"}
    nodes |= {"vctl": vctl, "vbm": "vbm", "vba": "vba", "vbl": "vbl", "vdd": supply, "vss": "vss"}
    return instance(netlist, "ring8", "xring", nodes)


PHASES = [f"v(ph{k}{side})" for k in (1, 2, 5) for side in "pn"]
PHASE_NAMES = [f"ph{k}{side}" for k in (1, 2, 5) for side in "pn"]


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
    dwell is one time for every step or a list with one a step.

    The run stops at the end of the first step in another mode or none, so the steps after
    it are left out.
    """
    diode = reference_diode(netlist)
    total = level["total"]
    dwells = list(dwell) if isinstance(dwell, (list, tuple)) else [dwell] * len(shares)
    if len(dwells) != len(shares):
        raise ValueError(f"{len(dwells)} dwell times for {len(shares)} steps")
    edges = list(start_time + np.concatenate(([0.0], np.cumsum(dwells[:-1]))))
    ends = [moment + length for moment, length in zip(edges, dwells)]

    def schedule(fraction):
        points = [(0.0, fraction(0.0))]
        for moment, share in zip(edges, shares):
            points += [(moment, points[-1][1]), (moment + 100e-12, fraction(share))]
        return " ".join(f"{x:.6g} {y * total:.6g}" for x, y in points)

    deck = [f"* ring bench: {name}", *header_lines(header, cells),
            f"vctl vctl 0 {level['vmid']:.6g}", f"vbl vbl 0 {level['vbl0']:.6g}",
            f"ibm vdd vbm pwl({schedule(lambda share: 1 - share)})", diode.format(name="refm", node="vbm"),
            f"iba vdd vba pwl({schedule(lambda share: share)})", diode.format(name="refa", node="vba"),
            "vddring vddring 0 {vdd}", ring_line(netlist, supply="vddring"),
            *kick_lines("start", [0.2e-9], seeded_shape(1), level["kick"]),
            *kick_lines("slow", [moment + 0.5e-9 for moment in edges], mode_shape(modes.SLOW), level["kick"]),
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
                 f"shell mv {part}.tmp {part}", "rusage all"]
    deck += ["rusage all", ".endc", ".end"]

    def read(path):
        t, waves = sim.read_wrdata(path, names)
        return t, waves, [k for k, moment in enumerate(ends) if moment <= t[-1] + 1e-15]

    def lost(path):
        t, waves, done = read(path)
        return any(classify(t, waves, ends[k] - 2e-9, ends[k])["mode"] in LOST for k in done)

    text, path = sim.run_until("\n".join(deck) + "\n", folder, name, parts, lost)
    t, waves, done = read(path)
    cost = stopped_cost(name, text, len(t))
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


def stopped_cost(name, text, points):
    """Cost of a run that may have been stopped: its analysis time as last printed at a part."""
    seconds = re.findall(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", text)
    if not seconds:
        raise sim.SimulationError(f"{name}: no analysis time in the log")
    return {"run": name, "cpu_s": float(seconds[-1]), "points": points}


def run_cost(name, text):
    seconds, points = sim.cpu_seconds(text)
    if not points:
        points = sum(int(rows) for rows in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", text))
    return {"run": name, "cpu_s": seconds, "points": points}


def first_loss(steps):
    """Index of the first step in another mode or none; an unsettled step decides nothing."""
    return next((k for k, (_, found) in enumerate(steps) if found["mode"] in ("slow", "other", "none")), None)


COARSE_DWELL = 4e-9
FINE_DWELL = 8e-9


def find_boundary(header, cells, netlist, folder, level):
    """s_sim: a coarse staircase past the top code's share, then a fine one across the first loss."""
    top = level["share_max"]
    coarse = [0.0, 0.5 * top, top] + [share for share in np.arange(top + 0.05, 1.0001, 0.05)]
    steps, cost = boundary_run(header, cells, netlist, folder, level, coarse, COARSE_DWELL, "boundary_coarse")
    costs = [cost]
    if steps[0][1]["mode"] != "fast":
        raise sim.SimulationError(f"the ring does not start in the fast mode at share 0 ({steps[0][1]['mode']})")
    lost = first_loss(steps)
    if lost is None:
        return math.nan, steps, [], costs
    low = max(share for share, found in steps[:lost] if found["mode"] == "fast")
    high = steps[lost][0]
    # The steps below the last share that held in the coarse run only bring the ring up to it,
    # so they take the coarse run's dwell; the steps across the loss take twice that.
    fine = [0.0, 0.5 * top, top] + [share for share in (low - 0.04, low - 0.02) if share > top]
    dwells = [COARSE_DWELL] * len(fine) + [FINE_DWELL] * 6
    fine += list(np.linspace(low, high, 6))
    fine_steps, cost = boundary_run(header, cells, netlist, folder, level, fine, dwells, "boundary_fine", True)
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


# the ring as the loop carries it

TARGETS_GHZ = (3.0, 4.5)
N18_GHZ = 4.5

# drift row: the band chosen at one end of the temperature and supply ranges, checked at the other
COLD = (-40.0, 0.735)
HOT = (125.0, 0.665)
DRIFT_SPAN = 4

# The ring runs fastest hot and at the high supply, so band 0's slow end is read there as well
HOT_HIGH = (125.0, 0.735)
CROSSING_NAME = "hot_high"

# One step serves every temperature, since cshunt carries kit cells' internal nodes through
# -40 C at 3 ps (the ff map at 2.99 ps lies within 0.12 % of the one at 1.99 ps, own runs of
# 2026-12-23). Longer steps lose a kit buffer's internal node: 6 ps at -40 C and 20 ps at 25 C
# on a 10 ns supply ramp, and free steps on a 100 ns ramp while the supply is still too low for
# the ring to start. A step that divides the plateau times exactly lands points within rounding
# of the code and vctl edges, and the step then collapses, so it is kept just under.
MAX_STEP = 2.99e-12

# The ramp runs read only the mode and modedet at their end, so at tt they take twice the
# step. The ramp at code 31 over 100 ns ended in the fast mode with modedet low and the same
# lags at both steps, at 6.644 GHz with 2.99 ps and 6.626 GHz with 6 ps, in 457 and 298 CPU-s
# (ring bench runs of 2026-12-23 begun at 18:16 and 18:41 on branch s6-ringcpu). ss takes
# 6 ps too, and the failures document compares its ramps with the 2.99 ps ones of the ring
# bench run begun at 01:03 on 2026-12-24 (branch s8-drift, the same circuit). ff keeps
# MAX_STEP, because 6 ps lost a kit buffer's internal node at -40 C.
RAMP_STEP = {"tt": 6e-12, "ss": 6e-12}

# The trim settles more slowly than the ring: at tt a jump across the trk range takes about
# 2 ns with some ringing after it and a single code about 1 ns, and after the start the
# frequency still falls by 0.07 % from 5.6 ns (own runs at band 13). Each read waits longer.
TRK_CODES = (0, 1, 31, 32, 33, 62, 63)
TRK_CORNERS = ("tt",)
TRK_SWITCH = "RING_TRK_SWEEP"
TRK_SMALL_SETTLE = 3.0e-9
TRK_LARGE_SETTLE = 6.0e-9
TRIM_START = 2.5e-9


class Held:
    """What every held-open run of one corner shares."""

    def __init__(self, header, netlist, folder, level):
        self.header, self.netlist, self.folder, self.level = header, netlist, folder, level
        self.cells = bench_band.carried_cells(netlist, folder)
        self.vdd = sim.header_vdd(header)
        self.temp = sim.header_temp(header)

    def own(self, conditions):
        return conditions is None or (conditions[0] == self.temp and abs(conditions[1] - self.vdd) < 1e-9)

    def taps(self, conditions=None):
        """vlo to vhi by name, which the bias block taps from vdd."""
        scale = 1.0 if conditions is None else conditions[1] / self.vdd
        return {tap: self.level[tap] * scale for tap in TAPS}

    def window(self, conditions=None):
        taps = self.taps(conditions)
        return [taps[tap] for tap in MAP_TAPS]

    def run(self, name, schedule, points, stop, conditions=None, trk=32, max_step=None, **options):
        text, data = bench_band.carried_deck(self.header, self.netlist, self.cells, name, schedule, points, stop,
                                             max_step or MAX_STEP, conditions=None if self.own(conditions) else
                                             conditions, trk=trk, **options)
        log, _ = sim.run(text, self.folder, name)
        t, waves = sim.read_wrdata(self.folder / data, bench_band.CARRIED_NAMES)
        return t, waves, run_cost(name, log)


MAP_TAPS = ("vlo", "vmid", "vhi")


# A read stops 20 ps short of the next code or trk step, whose buffered edge already moves
# the phases that the lags are read from.
READ_GUARD = 20e-12


def read_window(t, waves, start, stop, supply):
    stop -= READ_GUARD
    found = classify(t, waves, start, stop)
    late = max(start, stop - 0.3e-9)
    found["modedet"] = int(average(t, waves["mode"], late, stop) > 0.5 * supply)
    found["power_mw"] = -1e3 * supply * average(t, waves["ring_current"], start, stop)
    return found


# The held-open core still drifts slowly tens of nanoseconds after its start (at ff band 7
# read 0.4 to 1.9 MHz above reads of the same code held from the start, more the later the
# pass, own runs branch s9-ring, begun at 03:38 on 2026-12-24), so the vmid pass lies between
# the vtl and vth passes, where a steady drift moves both half-windows alike.
#
# A code step that flips a heavy band bit sets the tuning path ringing, and the ringing grows
# with the bit's weight: 16 to 15 left 1 % swings through the read of band 15 at tt after
# 0.35 ns, where steps of bits 0 and 1 left 0.05 % (own ring bench run at tt, branch s9-ring,
# begun at 03:15 on 2026-12-24). The inner reads of the dwell codes, from which
# kvco_linearity is taken, wait code_wait after a step that flips bit 2 or above.
INNER_TAPS = ("vtl", "vmid", "vth")
HEAVY_BIT = 2


def pass_schedule(codes, volts, dwell_codes=(), level_settle=bench_band.LEVEL_SETTLE, start=bench_band.STARTED,
                  code_wait=bench_band.CODE_SETTLE):
    """Codes read in passes at a fixed vctl: every code up at vlo and down at vhi, then the dwell
    codes down at vtl, every code down at vmid and the dwell codes down at vth (without dwell
    codes, every code up at vmid). The code moves one step at a time and never with vctl. volts maps each tap to its level. A dwell code read at vtl, vmid or vth waits
    code_wait after the last code step that flipped bit HEAVY_BIT or above. Returns the code
    schedule, vctl's points, the read windows [(code, tap, start, stop), ...] and the stop
    time."""
    codes = list(codes)
    if not codes or any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError("codes must rise, as the sequencer steps them")
    dwell = [code for code in codes if code in dwell_codes]
    passes = [("vlo", codes), ("vhi", codes[::-1])]
    if dwell:
        passes += [("vtl", dwell[::-1]), ("vmid", codes[::-1]), ("vth", dwell[::-1])]
    else:
        passes.append(("vmid", codes))
    schedule, points, windows = [(0.0, codes[0])], [(0.0, volts["vlo"])], []
    moment = start - bench_band.CODE_SETTLE
    current, moved, shaken = codes[0], moment, moment
    for tap, order in passes:
        level_at = None
        if points[-1][1] != volts[tap]:
            points += [(moment, points[-1][1]), (moment + 20e-12, volts[tap])]
            level_at = moment
            moment += 20e-12
        for code in order:
            if code != current:
                step = 1 if code > current else -1
                for between in range(current + step, code + step, step):
                    schedule.append((moment, between))
                    if ((between - step) ^ between) >> HEAVY_BIT:
                        shaken = moment
                    if between != code:
                        moment += bench_band.CODE_SETTLE
                current, moved = code, moment
            begin = moved + bench_band.CODE_SETTLE
            if tap in INNER_TAPS and code in dwell:
                begin = max(begin, shaken + code_wait)
            if level_at is not None:
                begin = max(begin, level_at + level_settle)
            begin = max(begin, moment)
            read = bench_band.read_time(code)
            windows.append((code, tap, begin, begin + read))
            moment = begin + read
    return schedule, points, windows, moment


def carried_map(held, name, codes=range(32), conditions=None, dwell_codes=(), level_settle=bench_band.LEVEL_SETTLE,
                code_wait=bench_band.CODE_SETTLE):
    """Frequency, mode and modedet of every code at vlo, vmid and vhi (and the dwell codes at vtl
    and vth), read in passes at a fixed vctl, the first pass stepping the codes up as the
    sequencer does."""
    volts = held.taps(conditions)
    schedule, points, windows, stop = pass_schedule(codes, volts, dwell_codes, level_settle, code_wait=code_wait)
    t, waves, cost = held.run(name, schedule, points, stop, conditions, kicks=[bench_band.kick_line()])
    supply = held.vdd if conditions is None else conditions[1]
    table = {(code, tap): read_window(t, waves, start, end, supply) for code, tap, start, end in windows}
    spans = {(code, tap): (start, end) for code, tap, start, end in windows}
    return {"codes": list(codes), "volts": [volts[tap] for tap in MAP_TAPS], "taps": volts, "table": table,
            "spans": spans, "t": t, "waves": waves, "cost": cost, "supply": supply}


def ends(found_map, tap, codes=None):
    codes = found_map["codes"] if codes is None else codes
    return np.array([found_map["table"][(code, tap)]["f_ghz"] for code in codes])


def covering_bands(fast_end, slow_end, low=TARGETS_GHZ[0], high=TARGETS_GHZ[1]):
    """First and last code of the bands that cover low to high: from the highest code whose slow
    end is at or below low (else code 0) to the lowest code whose fast end is at or above high
    (else the top code). The range rows say whether the ends are reached."""
    fast_end, slow_end = np.asarray(fast_end, dtype=float), np.asarray(slow_end, dtype=float)
    if fast_end.shape != slow_end.shape or fast_end.ndim != 1 or fast_end.size < 2:
        raise ValueError("both ends need one frequency a code, two codes or more")
    if not (np.all(np.isfinite(fast_end)) and np.all(np.isfinite(slow_end))):
        raise ValueError("a band has no frequency")
    below = np.flatnonzero(slow_end <= low)
    above = np.flatnonzero(fast_end >= high)
    first = int(below[-1]) if below.size else 0
    last = int(above[0]) if above.size else fast_end.size - 1
    if last <= first:
        raise ValueError(f"code {first} reaches {low} GHz but code {last} already reaches {high} GHz")
    return first, last


def choose_band(fast_end, middle, slow_end, volts, target, moves=4, clip=False):
    """Band and vctl as bandsearch finds them: the code nearest the target at vmid, then one
    band towards the target while the band's vlo and vhi ends do not bracket it; vctl from a
    parabola through the three levels. Frequencies in GHz by code, volts (vlo, vmid, vhi).
    With clip, a search that finds no bracket keeps its last code and gives no vctl."""
    fast_end, middle, slow_end = (np.asarray(values, dtype=float) for values in (fast_end, middle, slow_end))
    if not (np.all(np.isfinite(fast_end)) and np.all(np.isfinite(middle)) and np.all(np.isfinite(slow_end))):
        raise ValueError("a band has no frequency")
    code = int(np.argmin(np.abs(middle - target)))
    for _ in range(moves + 1):
        if slow_end[code] <= target <= fast_end[code]:
            break
        towards = code + (1 if fast_end[code] < target else -1)
        if not 0 <= towards < middle.size:
            break
        code = towards
    frequencies = [fast_end[code], middle[code], slow_end[code]]
    window = (frequencies[2] - frequencies[0]) / (volts[2] - volts[0])
    if not slow_end[code] <= target <= fast_end[code]:
        if clip:
            return code, math.nan, window
        raise ValueError(f"no band brackets {target} GHz")
    fit = np.polyfit(volts, frequencies, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, target])) if abs(root.imag) < 1e-9]
    inside = [root for root in roots if volts[0] - 1e-9 <= root <= volts[2] + 1e-9]
    if not inside:
        raise ValueError(f"band {code}: no vctl in the window gives {target} GHz")
    vctl = min(inside, key=lambda root: abs(root - volts[1]))
    return code, float(vctl), window


def sampler_margins(t, clock, data, level, start, stop):
    """Least time from a rising edge of clock to the nearest edge of data, either side, within [start, stop]."""
    edges = measure.crossings(t, clock, level, "rise", start, stop)
    changes = measure.crossings(t, data, level, "both")
    if changes.size < 2:
        raise ValueError("the sampled clock does not change")
    inside = edges[(edges > changes[0]) & (edges < changes[-1])]
    if inside.size == 0:
        raise ValueError("no clock edge between two changes of the sampled clock")
    after = np.searchsorted(changes, inside)
    return float(np.min(np.minimum(changes[after] - inside, inside - changes[after - 1])))


def local_kvco(fast_end, middle, slow_end, volts):
    """The smaller magnitude of the two half-window gains of each band, in GHz/V."""
    lower = np.abs(np.asarray(fast_end) - np.asarray(middle)) / (volts[1] - volts[0])
    upper = np.abs(np.asarray(middle) - np.asarray(slow_end)) / (volts[2] - volts[1])
    return np.minimum(lower, upper)


def band_figures(found_map, level):
    """Row figures of the corner's map, and the N = 18 band."""
    table, codes, volts = found_map["table"], found_map["codes"], found_map["volts"]
    fast_end, middle, slow_end = (ends(found_map, tap) for tap in MAP_TAPS)
    held = [all(table[(code, tap)]["mode"] == "fast" for tap in MAP_TAPS) for code in codes]
    figures = {"fast_codes": sum(held),
               "f_low_ghz": slow_end[0] if held[0] else math.nan,
               "f_high_ghz": fast_end[-1] if held[-1] else math.nan,
               "stage_delay_ps": 1e3 / (16 * fast_end[-1]) if held[-1] else math.nan}

    # overlap and Kvco over the bands that cover 3.0 to 4.5 GHz
    first, last = covering_bands(fast_end, slow_end)
    figures["cover_first_code"], figures["cover_last_code"] = first, last
    overlap, worst = overlap_min_pct(fast_end[first:last + 1], slow_end[first:last + 1])
    figures["overlap_min_pct"], figures["overlap_min_code"] = overlap, first + worst
    gain = kvco_ghz_per_v(fast_end, slow_end, volts[0], volts[2])
    for code in range(first, last + 1):
        figures[f"kvco_code{code}_ghz_per_v"] = gain[code]
    figures["kvco_min_ghz_per_v"] = float(np.min(gain[first:last + 1]))
    figures["kvco_max_ghz_per_v"] = float(np.max(gain[first:last + 1]))
    figures["ring_power_max_mw"] = max(found["power_mw"] for found in table.values())
    for code in (0, 8, 16, 24, 31):
        figures[f"f_code{code}_vlo_ghz"] = fast_end[code]
        figures[f"f_code{code}_vhi_ghz"] = slow_end[code]

    # the sampler's margin on the top band, at its fast end
    t, waves = found_map["t"], found_map["waves"]
    start, stop = found_map["spans"][(codes[-1], "vlo")]
    half = 0.5 * found_map["supply"]
    stage3 = sampler_margins(t, waves["ck_i"], waves["ck_3"], half, start, stop)
    quarter = sampler_margins(t, waves["ck_i"], waves["ck_q"], half, start, stop)
    figures["sampler3_margin_ps"] = stage3 * 1e12
    figures["sampler3_margin_deg"] = stage3 * fast_end[-1] * 1e9 * 360
    figures["samplerq_margin_ps"] = quarter * 1e12

    # the band and vctl that the loop bench's search finds at N = 18
    code, vctl, window = choose_band(fast_end, middle, slow_end, volts, N18_GHZ)
    figures.update({"n18_band": code, "n18_vctl_v": vctl, "n18_f_vlo_ghz": fast_end[code],
                    "n18_f_vmid_ghz": middle[code], "n18_f_vhi_ghz": slow_end[code],
                    "n18_kvco_window_ghz_per_v": window})
    return figures, first, last


# tracking trim

def trk_sweep(held, code):
    """Frequency of one band at vmid against trk, in one run."""
    vmid = held.window()[1]
    moment = bench_band.STARTED + TRIM_START
    schedule, windows = [(0.0, TRK_CODES[0])], [(TRK_CODES[0], moment, moment + bench_band.READ)]
    moment += bench_band.READ
    for previous, trk in zip(TRK_CODES, TRK_CODES[1:]):
        schedule.append((moment, trk))
        moment += TRK_SMALL_SETTLE if abs(trk - previous) == 1 else TRK_LARGE_SETTLE
        windows.append((trk, moment, moment + bench_band.READ))
        moment += bench_band.READ
    t, waves, cost = held.run(f"trk_{code}", [(0.0, code)], [(0.0, vmid)], moment, trk=schedule,
                              kicks=[bench_band.kick_line()])
    found = {trk: read_window(t, waves, start, stop, held.vdd) for trk, start, stop in windows}
    lost = [trk for trk, entry in found.items() if entry["mode"] != "fast"]
    if lost:
        raise sim.SimulationError(f"trk sweep at band {code}: trk {lost} not in the fast mode")
    return {trk: entry["f_ghz"] for trk, entry in found.items()}, cost


def trk_figures(frequency, gain_by_code, middle_by_code, window_v):
    """Range, steps and the largest move of the locked vctl that one step makes, against a third
    of the inner window. frequency maps trk to GHz; the gains (GHz/V) and vmid frequencies
    are by band, over the covering bands."""
    centre = frequency[32]
    steps = [100 * (frequency[b] / frequency[a] - 1) for a, b in ((0, 1), (31, 32), (32, 33), (62, 63))]
    if not all(step > 0 for step in steps) and not all(step < 0 for step in steps):
        raise ValueError(f"the frequency does not move one way with trk (steps {steps} %)")
    largest = max(abs(step) for step in steps)
    moves = [largest / 100 * f / gain for f, gain in zip(middle_by_code, gain_by_code)]
    return {"trk_range_low_pct": 100 * (frequency[0] / centre - 1),
            "trk_range_high_pct": 100 * (frequency[63] / centre - 1),
            "trk_sign": 1.0 if steps[0] > 0 else -1.0,
            **{f"trk_step_{a}_{b}_pct": step for (a, b), step in zip(((0, 1), (31, 32), (32, 33), (62, 63)), steps)},
            "trk_step_max_pct": largest,
            "trk_vctl_step_max_mv": 1e3 * max(moves),
            "trk_window_mv": 1e3 * window_v,
            "trk_vctl_step_ratio": 3 * max(moves) / window_v}


def trk_sweep_wanted(corner):
    """The trk sweep runs at tt, where its rows are read, and at every corner with
    RING_TRK_SWEEP=1, since the tile data needs it at all three."""
    return corner in TRK_CORNERS or os.environ.get(TRK_SWITCH) == "1"


# tuning path's pole and the map's dwell codes

# A small vctl step at the top band, read from the settling of its period, then codes 31 and 0
# at the ends of the window, from which the covering bands are foreseen for the map's dwells.
POLE_STEP = 0.02
POLE_CODE = 31
POLE_AT = 8.5e-9
POLE_AFTER = 4e-9
POLE_BEFORE = 2e-9
JUMP_SETTLE = 1.0e-9
PROBE_SETTLE = 0.5e-9

# The tuning path rings after a vctl step (about 2.4 GHz with a 0.71 ns decay at tt, 3.3 GHz
# and 1.26 ns at ff, fitted to the probes of the ring bench runs begun at 01:25 and 00:41 on
# 2026-12-24, branch s8-drift), so a single pole fits it as a fast path and a wait sized from
# that pole leaves a read inside the first swings. Each vctl step of the map waits until both
# the ringing's envelope and a single pole's residue are within 0.3 % of the step. The
# probe's hold must see the ringing decay, so a decay at the top of the grid fails the probe.
SETTLED = 0.003
RING_DECAYS = np.geomspace(50e-12, 5e-9, 81)
RING_RATES = np.linspace(0.3e9, 6e9, 115)

# The bands run close to a geometric series from code 0 to 31 (the series lies within two
# codes of the covering set at tt, ss and ff in the ring runs begun at 12:18 on 2026-12-23),
# so the dwells reach two codes past the foreseen set. The map then checks the set it finds.
DWELL_MARGIN = 2


def probe_run(held):
    """The held-open core at the top band: a vctl step of POLE_STEP from vmid, then the band's
    fast and slow ends, then band 0's."""
    taps = held.taps()
    points = [(0.0, taps["vmid"]), (POLE_AT, taps["vmid"]), (POLE_AT + 20e-12, taps["vmid"] + POLE_STEP)]
    schedule, reads, moment = [(0.0, POLE_CODE)], [], POLE_AT + POLE_AFTER
    for code, order in ((POLE_CODE, ("vlo", "vhi")), (0, ("vhi", "vlo"))):
        if code != schedule[-1][1]:
            schedule.append((moment, code))
        for rank, tap in enumerate(order):
            settle = JUMP_SETTLE if rank == 0 else PROBE_SETTLE
            points += [(moment, points[-1][1]), (moment + 20e-12, taps[tap])]
            read = bench_band.read_time(code)
            reads.append((code, tap, moment + settle, moment + settle + read))
            moment += settle + read
    t, waves, cost = held.run("probe", schedule, points, moment, kicks=[bench_band.kick_line()])

    for start, stop in ((POLE_AT - POLE_BEFORE, POLE_AT), (POLE_AT + POLE_AFTER - 1e-9, POLE_AT + POLE_AFTER)):
        if read_window(t, waves, start, stop, held.vdd)["mode"] != "fast":
            raise sim.SimulationError(f"probe: band {POLE_CODE} is not in the fast mode from {start * 1e9:.1f} ns")
    keep = t <= POLE_AT + POLE_AFTER
    times, periods = period_samples(t[keep], (waves["ph1p"] - waves["ph1n"])[keep], POLE_AT - POLE_BEFORE)
    tau, step = pole_fit(times, periods, POLE_AT)
    ringing = ring_fit(times, periods, POLE_AT)
    ends_found = {}
    for code, tap, start, stop in reads:
        entry = read_window(t, waves, start, stop, held.vdd)
        if entry["mode"] != "fast":
            raise sim.SimulationError(f"probe: band {code} at {tap} is not in the fast mode")
        ends_found[(code, tap)] = entry["f_ghz"]
    return {"tau": tau, "period_step": step, "ringing": ringing, "ends": ends_found, "cost": cost}


def period_samples(t, wave, start):
    """Periods from rising to rising and from falling to falling crossings after start, each at
    its midpoint, so that a sample comes every half period and the duty cancels."""
    times, periods = [], []
    for edge in ("rise", "fall"):
        edges = measure.crossings(t, wave, 0.0, edge, start)
        times.append(0.5 * (edges[1:] + edges[:-1]))
        periods.append(np.diff(edges))
    times, periods = np.concatenate(times), np.concatenate(periods)
    order = np.argsort(times)
    return times[order], periods[order]


def whole_periods(times, periods, step_at):
    """Samples, with each period's start and end, less those that span the step."""
    times, periods = np.asarray(times, dtype=float), np.asarray(periods, dtype=float)
    begin, end = times - periods / 2, times + periods / 2
    keep = (end <= step_at) | (begin >= step_at)
    return times[keep], periods[keep], begin[keep], end[keep]


def pole_fit(times, periods, step_at, taus=np.geomspace(1e-12, 20e-9, 500)):
    """Time constant of a first-order settling of the period after a step at step_at, and the
    step in seconds. Each sample is fitted as a line (the trim's slow drift) plus the step's
    settled share averaged over its own period, for every time constant of the grid; periods
    across the step are left out."""
    times, periods, begin, end = whole_periods(times, periods, step_at)
    after = begin >= step_at
    if after.sum() < 6 or (~after).sum() < 4:
        raise ValueError(f"{(~after).sum()} periods before the vctl step and {after.sum()} after it, too few to fit")
    best = None
    for tau in taus:
        share = np.zeros_like(times)
        decay = tau * (np.exp(-(begin[after] - step_at) / tau) - np.exp(-(end[after] - step_at) / tau))
        share[after] = 1 - decay / periods[after]
        basis = np.column_stack([np.ones_like(times), times - step_at, share])
        fit, *_ = np.linalg.lstsq(basis, periods, rcond=None)
        residual = float(np.sum((basis @ fit - periods) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, fit[2])
    residual, tau, step = best
    spread = math.sqrt(residual / times.size)
    if not abs(step) > 5 * spread:
        raise ValueError(f"the vctl step moved the period by {step * 1e15:.0f} fs against a fit error of "
                         f"{spread * 1e15:.0f} fs")
    return tau, step


def ring_fit(times, periods, step_at, decays=RING_DECAYS, rates=RING_RATES):
    """Decay time, frequency and size (as a share of the step) of a damped ringing of the period
    after a step at step_at. Each sample is fitted as a line (the slow drift), the settled step
    and the ringing averaged over its own period, for every decay and frequency of the grid."""
    times, periods, begin, end = whole_periods(times, periods, step_at)
    after = begin >= step_at
    if after.sum() < 12 or (~after).sum() < 4:
        raise ValueError(f"{(~after).sum()} periods before the vctl step and {after.sum()} after it, too few to fit")
    spots = np.linspace(begin, end, 9, axis=1) - step_at
    inside = spots >= 0
    best = None
    for decay in decays:
        envelope = np.exp(-np.clip(spots, 0, None) / decay)
        for rate in rates:
            turn = 2 * np.pi * rate * spots
            cosine = np.where(inside, envelope * np.cos(turn), 0).mean(axis=1)
            sine = np.where(inside, envelope * np.sin(turn), 0).mean(axis=1)
            basis = np.column_stack([np.ones_like(times), times - step_at, after.astype(float), cosine, sine])
            fit, *_ = np.linalg.lstsq(basis, periods, rcond=None)
            residual = float(np.sum((basis @ fit - periods) ** 2))
            if best is None or residual < best[0]:
                best = (residual, decay, rate, fit)
    residual, decay, rate, fit = best
    if decay >= decays[-1]:
        raise ValueError(f"the ringing after the vctl step decays more slowly than {decay * 1e9:.1f} ns")
    if not abs(fit[2]) > 0:
        raise ValueError("the vctl step did not move the period")
    return {"decay": decay, "rate": rate, "share": math.hypot(fit[3], fit[4]) / abs(fit[2]),
            "spread": math.sqrt(residual / times.size) / abs(fit[2])}


def ring_wait(ringing):
    """Wait until the ringing's envelope is within SETTLED of its step, and never less than
    bench_band's code settle."""
    if ringing["share"] <= SETTLED:
        return bench_band.CODE_SETTLE
    return max(bench_band.CODE_SETTLE, ringing["decay"] * math.log(ringing["share"] / SETTLED))


def level_settle(tau, ringing=None):
    """Wait after a vctl step until a single pole of time constant tau and the ringing (decay and
    share of the step) are both within SETTLED of the step, and never less than bench_band's
    level settle."""
    waits = [bench_band.LEVEL_SETTLE, tau * math.log(1 / SETTLED)]
    if ringing:
        waits.append(ring_wait(ringing))
    return max(waits)


def dwell_codes(ends_found, top=31, margin=DWELL_MARGIN):
    """Codes that the map reads at vtl and vth: the covering set of a geometric series through
    codes 0 and top at vlo and at vhi, widened by margin on each side."""
    codes = np.arange(top + 1)
    series = [ends_found[(0, tap)] * (ends_found[(top, tap)] / ends_found[(0, tap)]) ** (codes / top)
              for tap in ("vlo", "vhi")]
    first, last = covering_bands(*series)
    return list(range(max(0, first - margin), min(top, last + margin) + 1))


def kvco_linearity(found_map, codes):
    """Kvco over vtl to vth (GHz/V, a magnitude) and the ratio of the larger to the smaller local
    gain of its two halves, by code. Halves of opposite sign or no slope give an infinite ratio."""
    volts = [found_map["taps"][tap] for tap in ("vtl", "vmid", "vth")]
    gain, ratio = {}, {}
    for code in codes:
        f = [found_map["table"][(code, tap)]["f_ghz"] for tap in ("vtl", "vmid", "vth")]
        halves = [(f[1] - f[0]) / (volts[1] - volts[0]), (f[2] - f[1]) / (volts[2] - volts[1])]
        gain[code] = abs(f[2] - f[0]) / (volts[2] - volts[0])
        same = halves[0] * halves[1] > 0
        ratio[code] = max(map(abs, halves)) / min(map(abs, halves)) if same else math.inf
    return gain, ratio


# drift row

def drift_spans(middle, span=DRIFT_SPAN):
    """For each target, the codes from span below to span above the band nearest it at the
    corner's own vmid, where the other end of the ranges will look. Each is contiguous,
    since the band choice moves one code at a time; the codes between the two are not needed."""
    spans = {}
    for target in TARGETS_GHZ:
        nearest = int(np.argmin(np.abs(np.asarray(middle) - target)))
        spans[target] = list(range(max(0, nearest - span), min(31, nearest + span) + 1))
    return spans


def reach_run(held, name, codes, conditions, trk):
    """Each code at trk 63 and vlo, its fastest, or at trk 0 and vhi, its slowest."""
    vlo, _, vhi = held.window(conditions)
    vctl = vlo if trk == 63 else vhi
    schedule, windows, moment = [], [], bench_band.STARTED + TRIM_START - bench_band.CODE_SETTLE
    for position, code in enumerate(codes):
        schedule.append((0.0 if position == 0 else moment, code))
        read = bench_band.read_time(code)
        windows.append((code, moment + bench_band.CODE_SETTLE, moment + bench_band.CODE_SETTLE + read))
        moment += bench_band.CODE_SETTLE + read
    t, waves, cost = held.run(f"{name}_trk{trk}", schedule, [(0.0, vctl)], moment, conditions, trk=trk,
                              kicks=[bench_band.kick_line()])
    found = {}
    for code, start, stop in windows:
        entry = read_window(t, waves, start, stop, conditions[1])
        if entry["mode"] != "fast":
            raise sim.SimulationError(f"{name}: band {code} at trk {trk} is not in the fast mode")
        found[code] = entry["f_ghz"]
    return found, cost


def crossing_map(held, conditions=HOT_HIGH):
    """Every code at vlo, vmid and vhi and trk 32 at another temperature and supply, as the
    band search would read them there."""
    found = carried_map(held, f"map_{CROSSING_NAME}", conditions=conditions)
    lost = [(code, tap) for (code, tap), entry in found["table"].items() if entry["mode"] != "fast"]
    if lost:
        raise sim.SimulationError(f"crossing map: {lost} not in the fast mode")
    return found


def drift_margin_pct(target, fastest, slowest):
    """How far inside the reach [slowest, fastest] the target lies, in % of the target; negative outside."""
    if not (fastest > slowest > 0 and target > 0):
        raise ValueError(f"reach {slowest} to {fastest} GHz is not a range")
    return 100 * min(fastest / target - 1, 1 - slowest / target)


# supply ramps

# Slow-mode kicks come 2 and 6 ns after the ramp, and the mode is read over the last 1.5 ns,
# 14 ns after the ramp. vba must have settled by then, or still be decaying below 0.2 V, where
# the auxiliary tails are off (code 0, whose vba only leaks away, from 0.12 V at ff and -40 C).
RAMP_AFTER = 14e-9
RAMP_KICKS = (2e-9, 6e-9)
VBA_SETTLED = 0.01
VBA_OFF = 0.2


def ramp_run(held, code, ramp, seed):
    """Every supply from zero over ramp with the band held at code; the mode and modedet at the end."""
    name = f"ramp_{code}_{ramp * 1e9:.0f}ns"
    stop = ramp + RAMP_AFTER
    kicks = kick_lines("seeded", [0.5 * ramp, ramp], seeded_shape(seed), held.level["kick"])
    kicks += kick_lines("slow", [ramp + delay for delay in RAMP_KICKS], mode_shape(modes.SLOW),
                        held.level["kick"])
    t, waves, cost = held.run(name, [(0.0, code)], None, stop, supply_ramp=ramp, kicks=kicks,
                              max_step=RAMP_STEP.get(sim.corner_name(), MAX_STEP))
    found = read_window(t, waves, stop - 1.5e-9, stop, held.vdd)
    before, after = (average(t, waves["vba"], moment - 0.5e-9, moment) for moment in (stop - 4e-9, stop))
    if after > VBA_OFF and abs(after - before) > VBA_SETTLED * after:
        raise sim.SimulationError(f"{name}: vba still moves at the end ({before:.4f} to {after:.4f} V)")
    return found, cost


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


def boundary_section(header, cells, netlist, folder, level):
    """Mode boundary: the amplitude analysis against the staircase, with modedet checked past it."""
    currents, drive_in, main_sweeps, aux_sweeps, load = pair_sweeps(header, cells, netlist, folder, level)
    predicted, fit_amplitude, main_pair, aux_pair = modes.predict_boundary(
        currents, drive_in, main_sweeps, aux_sweeps, load, level["total"])
    simulated, coarse, fine, costs = find_boundary(header, cells, netlist, folder, level)
    figures = {"load_ohm": load, "fit_amplitude_v": fit_amplitude, "share_boundary_pred": predicted,
               "share_boundary_sim": simulated}
    try:
        figures["mode_boundary_err_pct"] = boundary_error_pct(simulated, predicted)
    except ValueError as error:
        print(f"mode boundary: {error}", file=sys.stderr)
        figures["mode_boundary_err_pct"] = math.nan
    top = next(found for share, found in coarse if share == level["share_max"])
    figures["stage_delay_vmid_ps"] = 1e3 / (16 * top["f_ghz"]) if top["mode"] == "fast" else math.nan
    figures["swing_top_code_v"] = top["swing"]
    figures["swing_top_code_pred_v"] = modes.amplitude(
        modes.FAST, *modes.cell_at(level["share_max"], main_pair, aux_pair, level["total"]), load)
    figures["modedet_past_boundary"] = fine[-1][1]["modedet"] if fine and fine[-1][1]["mode"] in LOST else math.nan
    steps = {"coarse": [step_record(share, found) for share, found in coarse],
             "fine": [step_record(share, found) for share, found in fine]}
    return figures, costs, [found for _, found in fine], steps


def step_record(share, found):
    return {"share": share, "mode": found["mode"], "f_ghz": found["f_ghz"], "modedet": found.get("modedet")}


def modedet_misses(groups):
    """Reads where modedet disagrees with the mode from both lags, summed over the groups, and the
    number of reads. A read with no mode or no modedet level is a miss, and an empty group makes
    the count nan, so that nothing unread passes as agreement."""
    misses, reads = 0, 0
    for name, group in groups.items():
        group = list(group)
        if not group:
            print(f"modedet: no reads in {name}", file=sys.stderr)
            return math.nan, reads
        for found in group:
            reads += 1
            mode, level = found.get("mode"), found.get("modedet")
            if mode not in ("fast", *LOST) or level not in (0, 1):
                misses += 1
            elif level != int(mode != "fast"):
                misses += 1
    return misses, reads


def drift_ends(held):
    """The end of the temperature and supply ranges where the bands are chosen, and the far end
    where they are probed: the corner's own end at ss and ff, the cold end at tt."""
    if held.own(HOT):
        return ("hot", HOT), ("cold", COLD)
    return ("cold", COLD), ("hot", HOT)


def drift_section(held, own_map, pool, level_settle):
    """Bands chosen at vmid and trk 32 at one end of the temperature and supply ranges, and how
    far inside trk's and vctl's reach the target stays at the other end, from short probes of
    the two bands there."""
    (near, near_conditions), (far, far_conditions) = drift_ends(held)
    figures, costs = {}, []
    if held.own(near_conditions):
        found, spans = own_map, {target: own_map["codes"] for target in TARGETS_GHZ}
    else:
        spans = drift_spans(ends(own_map, "vmid"))
        codes = sorted({code for span in spans.values() for code in span})
        found = pool.submit(carried_map, held, f"drift_{near}", codes, near_conditions,
                            level_settle=level_settle).result()
        costs.append(found["cost"])

    chosen = {}
    for target in TARGETS_GHZ:
        codes = spans[target]
        fast_end, middle, slow_end = (ends(found, tap, codes) for tap in MAP_TAPS)
        position, _, _ = choose_band(fast_end, middle, slow_end, found["volts"], target, clip=True)
        code = codes[position]
        if position in (0, len(codes) - 1) and code not in (0, 31):
            raise ValueError(f"the {near} band for {target} GHz lies at the edge of its map (code {code})")
        chosen[target] = code
        figures[f"drift_{near}_band_{target * 1e3:.0f}mhz"] = code

    codes = sorted(set(chosen.values()))
    jobs = {trk: pool.submit(reach_run, held, f"reach_{far}", codes, far_conditions, trk) for trk in (63, 0)}
    reach = {}
    for trk, job in jobs.items():
        reach[trk], cost = job.result()
        costs.append(cost)
    margins = []
    for target, code in chosen.items():
        slowest, fastest = sorted((reach[63][code], reach[0][code]))
        margin = drift_margin_pct(target, fastest, slowest)
        figures[f"drift_{near}_to_{far}_{target * 1e3:.0f}mhz_pct"] = margin
        margins.append(margin)
    figures["drift_margin_pct"] = min(margins)
    return figures, costs


def main():
    started = time.process_time()
    record = tile_data.run_record("ring")
    header, netlist, folder = sim.context()
    cells = cells_text(netlist, folder)
    # Two runs at a time, so that the map's long run overlaps the boundary, ramp and reach runs.
    # Each run keeps one thread.
    jobs = int(os.environ.get("RING_JOBS", "2"))
    corner = sim.corner_name()

    level = levels(header, cells, netlist, folder)
    held = Held(header, netlist, folder, level)
    figures = {"vlo_v": level["vlo"], "vtl_v": level["vtl"], "vmid_v": level["vmid"], "vth_v": level["vth"],
               "vhi_v": level["vhi"], "share_max": level["share_max"]}
    costs = []

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # the probe first, since the map takes its dwell codes and vctl settling from it
        probe = pool.submit(probe_run, held)
        boundary = pool.submit(boundary_section, header, cells, netlist, folder, level)
        found = probe.result()
        costs.append(found["cost"])
        settle = level_settle(found["tau"], found["ringing"])
        code_wait = ring_wait(found["ringing"])
        dwell = dwell_codes(found["ends"])
        figures.update({"vi_pole_mhz": 1e-6 / (2 * math.pi * found["tau"]), "vi_tau_ps": 1e12 * found["tau"],
                        "vi_period_step_fs": 1e15 * found["period_step"],
                        "vi_ring_mhz": 1e-6 * found["ringing"]["rate"],
                        "vi_ring_decay_ps": 1e12 * found["ringing"]["decay"],
                        "vi_ring_share": found["ringing"]["share"],
                        "vi_ring_misfit": found["ringing"]["spread"], "map_level_settle_ps": 1e12 * settle,
                        "map_code_wait_ps": 1e12 * code_wait,
                        "dwell_first_code": dwell[0], "dwell_last_code": dwell[-1]})

        own = pool.submit(carried_map, held, "map", dwell_codes=dwell, level_settle=settle, code_wait=code_wait)
        # band 0 at vhi and trk 32 at 125 C and 0.735 V, on the bias block's own ibr
        hot_high = pool.submit(reach_run, held, CROSSING_NAME, [0], HOT_HIGH, 32)
        ramps = {}
        for code, ramp in ((31, 100e-9), (0, 100e-9), (31, 10e-9), (0, 10e-9)):
            seed = 131 if (code, ramp) == (31, 100e-9) else code + int(ramp * 1e9)
            ramps[(code, ramp)] = pool.submit(ramp_run, held, code, ramp, seed)

        own_map = own.result()
        costs.append(own_map["cost"])
        band, first, last = band_figures(own_map, level)
        figures.update(band)
        if not (first in dwell and last in dwell):
            raise sim.SimulationError(f"the covering bands {first} to {last} lie outside the map's dwell codes "
                                      f"{dwell[0]} to {dwell[-1]}")
        gain, ratio = kvco_linearity(own_map, range(first, last + 1))
        for code in range(first, last + 1):
            figures[f"kvco_inner_code{code}_ghz_per_v"] = gain[code]
            figures[f"kvco_ratio_code{code}"] = ratio[code]
        figures["kvco_linearity"] = max(ratio.values())

        frequency = {}
        sweep_wanted = trk_sweep_wanted(corner)
        if sweep_wanted:
            sweep = pool.submit(trk_sweep, held, band["n18_band"])
        else:
            print(f"trk sweep: not run at {corner}, since no row reads it there ({TRK_SWITCH}=1 runs it)",
                  file=sys.stderr, flush=True)

        drift, drift_costs = drift_section(held, own_map, pool, settle)
        figures.update(drift)
        costs += drift_costs

        found, cost = hot_high.result()
        figures["hot_high_band0_vhi_ghz"] = found[0]
        costs.append(cost)

        if sweep_wanted:
            frequency, cost = sweep.result()
            costs.append(cost)
            for trk, value in frequency.items():
                figures[f"trk{trk}_ghz"] = value
            fast_end, middle, slow_end = (ends(own_map, tap) for tap in MAP_TAPS)
            inner = local_kvco(fast_end, middle, slow_end, own_map["volts"])
            figures.update(trk_figures(frequency, inner[first:last + 1], middle[first:last + 1],
                                       level["vth"] - level["vtl"]))

        section, boundary_costs, boundary_reads, steps = boundary.result()
        figures.update(section)
        costs += boundary_costs

        fast, ramp_reads = 0, []
        for (code, ramp), job in sorted(ramps.items()):
            found, cost = job.result()
            costs.append(cost)
            fast += found["mode"] == "fast"
            ramp_reads.append(found)
            figures[f"ramp_{code}_{ramp * 1e9:.0f}ns_f_ghz"] = found["f_ghz"]
            figures[f"ramp_{code}_{ramp * 1e9:.0f}ns_modedet"] = found["modedet"]
        figures["ramp_fast_runs"] = fast

    figures["modedet_misses"], figures["modedet_reads"] = modedet_misses(
        {"code reads": own_map["table"].values(), "boundary run": boundary_reads, "ramps": ramp_reads})
    write_results(folder, record, level, own_map, frequency, figures, steps)
    report(figures, costs, started)


def crossing_main():
    """The band map at 125 C and 0.735 V alone, for the tile data (make crossing-map)."""
    started = time.process_time()
    record = tile_data.run_record("ring_crossing")
    header, netlist, folder = sim.context()
    cells = cells_text(netlist, folder)
    level = levels(header, cells, netlist, folder)
    held = Held(header, netlist, folder, level)
    found = crossing_map(held)
    table = found["table"]
    temp, supply = HOT_HIGH
    results = {**record, "crossing": CROSSING_NAME, "temp": temp, "vdd": supply,
               "levels": held.taps(HOT_HIGH), "codes": found["codes"],
               "f_ghz": {tap: [table[(code, tap)]["f_ghz"] for code in found["codes"]] for tap in MAP_TAPS},
               "mode": {tap: [table[(code, tap)]["mode"] for code in found["codes"]] for tap in MAP_TAPS}}
    (folder / "crossing_results.json").write_text(json.dumps(results, indent=1, default=float))
    figures = {f"{CROSSING_NAME}_band{code}_{tap}_ghz": table[(code, tap)]["f_ghz"]
               for code in (0, 31) for tap in MAP_TAPS}
    report(figures, [found["cost"]], started)


def write_results(folder, record, level, own_map, frequency, figures, steps):
    """The map, the trk sweep and the boundary steps as ring_results.json, for the tile data."""
    table = own_map["table"]
    results = {**record, "vdd": own_map["supply"],
               "levels": {tap: level[tap] for tap in TAPS},
               "codes": own_map["codes"], "volts": dict(zip(MAP_TAPS, own_map["volts"])),
               "f_ghz": {tap: [table[(code, tap)]["f_ghz"] for code in own_map["codes"]] for tap in MAP_TAPS},
               "mode": {tap: [table[(code, tap)]["mode"] for code in own_map["codes"]] for tap in MAP_TAPS},
               "trk_ghz": {str(trk): value for trk, value in frequency.items()},
               "trk_band": figures["n18_band"], "boundary": steps}
    (folder / "ring_results.json").write_text(json.dumps(results, indent=1, default=float))


def report(figures, costs, started):
    for name, value in figures.items():
        show(name, value)
    for cost in costs:
        show(f"cpu_{cost['run']}_s", cost["cpu_s"])
        show(f"points_{cost['run']}", cost["points"])
    show("cpu_total_s", sum(cost["cpu_s"] for cost in costs))
    show("python_cpu_s", time.process_time() - started)
    show("bench_cpu_s", time.process_time() - started + children_cpu())


if __name__ == "__main__":
    try:
        crossing_main() if sys.argv[1:] == ["--crossing"] else main()
    except (sim.SimulationError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
