"""Modes bench: the ring's modes, its mode boundary and its frequency spread under mismatch."""

import math
import re
import sys
import time

import numpy as np

from . import bench_rbuf, bench_ring, drive, mismatch, modes, sim

RING = sim.ROOT / "spice" / "ring8.spice"
SEEDS = (1, 2, 3, 4)
TARGETS_GHZ = (3.0, 4.5)

# the band that tells which trk end runs fast, and the trk ends
DIRECTION_BAND = 16
TRK_ENDS = (0, 63)

# levels of the split at codes 0 and 31
LEVEL_SETTLE = 12e-9
LEVEL_STEP = 5e-12
AVERAGE_SPAN = 1e-9

# boundary staircase
BOUNDARY_STEP = 0.04
BOUNDARY_DWELL = 4e-9
BOUNDARY_START = 6e-9
BOUNDARY_MAX_STEP = 2.99e-12

# held-open runs
SUPPLY_RISE = 100e-12
EN_AT = 0.2e-9
KICK_AT = 3e-9
HELD_MAX_STEP = 2.99e-12
# A read must hold two periods of band 0 at its slow end, which falls below 1.33 GHz under
# mismatch at ff (seed 3 made no two rising crossings in 1.5 ns, own run of commit 7431765).
HELD_READ = (6.5e-9, 9e-9)

# Band 31 is reached from band 0 one code at a time after the kick, as the sequencer does,
# because a ring held at the top code from the start can latch with no oscillation
# under mismatch (seed 1 at tt, own run of 2026-12-23).
CLIMB_FROM = 4e-9
CLIMB_STEP = 0.1e-9
CLIMB_READ = (8.5e-9, 10e-9)
SEQUENCE_FIRST_READ = (5.5e-9, 7e-9)
SEQUENCE_STEP = 0.2e-9
SEQUENCE_HOLD = 2.5e-9
SEQUENCE_READ = 1.5e-9

# Kit cells' internal nodes lose the time step at -40 C without cshunt, and static kit nodes
# stall Newton at the default abstol (the ring bench's held-open decks need the same).
OPTIONS = ".option method=trap klu rshunt=1e8 abstol=1e-10 itl4=50 itl1=500 cshunt=1e-17"
KIT = [drive.BUFFER, drive.TIE_HIGH, drive.TIE_LOW]

PHASE_VECTORS = [f"v(ph{k}{side})" for k in (1, 2, 5) for side in "pn"]
PHASE_NAMES = [f"ph{k}{side}" for k in (1, 2, 5) for side in "pn"]
DIODE_JUNCTION = "asej='{n} * ajfin' adej='{n} * ajfin' psej='{n} * pjfin + pjend' pdej='{n} * pjfin + pjend'"


def device(name, drain, gate, source, bulk, model, length, fins):
    return (f"N{name} {drain} {gate} {source} {bulk} {model} l={length} nfin={fins} "
            + DIODE_JUNCTION.format(n=fins))


# wiring by port name

class Cells:
    """Port lists of our cells, read from the netlists that the runs include."""

    def __init__(self, netlist, folder):
        self.netlist = netlist
        self.text = mismatch.netlist_text(netlist)
        self.blocks = mismatch.subcircuits(self.text)
        self.blocks |= mismatch.subcircuits(RING.read_text())
        self.include = sim.cells_text(netlist, folder, extra_kit=KIT) + f'.include "{RING}"\n'

    def ports(self, cell):
        if cell.lower() not in self.blocks:
            raise sim.SimulationError(f"no subcircuit {cell} in the netlists")
        return self.blocks[cell.lower()][0].split()[2:]

    def has(self, cell, port):
        return port in self.ports(cell)

    def line(self, instance, cell, nodes, model=None):
        """An instance with each port on nodes[port]; bus bits may come from nodes[prefix] as a
        fixed code. A port that the deck does not place fails the run."""
        wired = []
        for port in self.ports(cell):
            bus = re.fullmatch(r"([a-z_]+?)(\d+)", port)
            if port in nodes:
                wired.append(nodes[port])
            elif bus and bus.group(1) in nodes:
                code = nodes[bus.group(1)]
                wired.append(code[int(bus.group(2))] if isinstance(code, dict) else
                             ("tie_one" if (code >> int(bus.group(2))) & 1 else "tie_zero"))
            else:
                raise sim.SimulationError(f"{cell} has a port {port} that the modes bench does not place")
        return f"{instance} " + " ".join(wired) + f" {model or cell}"

    def width(self, cell, prefix):
        return sum(1 for port in self.ports(cell) if re.fullmatch(rf"{prefix}\d+", port))

    def node_in(self, cell, node):
        return any(re.search(rf"(?i)(^|\s){node}(\s|$)", line) for line in self.blocks[cell.lower()][1:])


def bias_nodes(cells, suffix="", enable="en"):
    nodes = {port: f"{port}{suffix}" for port in ("ibr", "ibcp", "ibbi", "ibbq", "ibb3", "vlo", "vtl", "vmid",
                                                   "vth", "vhi", "bgood")}
    return nodes | {"en": enable, "vdd": "vdd", "vss": "vss"}


def bias_loads(cells, suffix=""):
    """Each current output into a diode like its consumer's: the buffers' inputs and the pump's mirror."""
    names = ["ibbi", "ibbq", "ibb3"] + (["ibcp"] if cells.has("bias", "ibcp") else [])
    return [device(f"in_{name}{suffix}", f"{name}{suffix}", f"{name}{suffix}", "vss", "vss", "nmos_lvt", "40n",
                   5 if name == "ibcp" else 20) for name in names]


def split_nodes(band, trk, suffix="", vctl="vctl", ibr="ibr"):
    return {"band": band, "trk": trk, "bgood": f"bgood{suffix}", "ibr": f"{ibr}{suffix}", "vbm": f"vbm{suffix}",
            "vba": f"vba{suffix}", "vbl": f"vbl{suffix}", "vctl": vctl, "ibcp": f"ibcp_split{suffix}",
            "vdd": "vdd", "vss": "vss"}


def split_loads(cells, suffix=""):
    if not cells.has("split", "ibcp"):
        return []
    return [device(f"in_ibcp_split{suffix}", f"ibcp_split{suffix}", f"ibcp_split{suffix}", "vss", "vss",
                   "nmos_lvt", "40n", 5)]


def hold_ic(cells, instance="xsplit"):
    """Releases vba at once, as the ring bench's held-open runs do, where the split has that node."""
    return [f".ic v({instance}.hold)=0"] if cells.node_in("split", "hold") else []


def ring_nodes(vctl, vbm="vbm", vba="vba", vbl="vbl", supply="vdd"):
    nodes = {f"ph{k}{side}": f"ph{k}{side}" for k in range(1, 9) for side in "pn"}
    return nodes | {"vctl": vctl, "vbm": vbm, "vba": vba, "vbl": vbl, "vdd": supply, "vss": "vss"}


# levels and the reference diode

def levels(header, cells, folder):
    """The taps, the split's outputs at codes 0 and 31 (trk 32), I_tot and the top code's share."""
    diode = bench_ring.reference_diode(cells.netlist)
    ramp = f"pwl(0 0 {SUPPLY_RISE:.3g} {{vdd}})"
    names = ["vlo", "vtl", "vmid", "vth", "vhi", "vbm0", "vba0", "vbl0", "vbm1", "vba1", "vbl1"]
    deck = ["* modes bench: levels", f'.include "{header}"', cells.include, f"vdd vdd 0 {ramp}",
            f"vdrv vdrv 0 {ramp}", "vss vss 0 0", *drive.ties(),
            *drive.bit_source("en", [(0.0, 0), (EN_AT, 1)]), OPTIONS]
    for suffix, band in (("0", 0), ("1", 31)):
        deck += [cells.line(f"xbias{suffix}", "bias", bias_nodes(cells, suffix)), *bias_loads(cells, suffix),
                 cells.line(f"xsplit{suffix}", "split", split_nodes(band, 32, suffix, vctl=f"vmid{suffix}")),
                 *split_loads(cells, suffix)]
    deck += [line.replace("xsplit.", f"xsplit{suffix}.") for suffix in "01" for line in hold_ic(cells)]
    read = [name if name[-1] in "01" else f"{name}0" for name in names]
    vectors = [f"v({node})" for node in read]
    deck += bench_ring.control([*sim.save_lines(vectors),
                     f"tran {LEVEL_STEP:.3g} {LEVEL_SETTLE:.4g} 0 {LEVEL_STEP:.3g} uic",
                     *[line for name, node in zip(names, read) for line in (
                         f"meas tran mean_{name} avg v({node}) from={LEVEL_SETTLE - AVERAGE_SPAN:.4g} "
                         f"to={LEVEL_SETTLE:.4g}", f"let {name} = mean_{name}", f"print {name}")]])
    log, found = sim.run("\n".join(deck) + "\n", folder, "levels")
    level = dict(zip(names, bench_ring.values(found, *names)))
    costs = [bench_ring.run_cost("levels", log)]

    # the ring's common mode, from a cell with its outputs on its inputs, and the diode's curve
    supply = sim.header_vdd(header)
    tied = {"inp": "cm", "inn": "cm", "auxp": "cm", "auxn": "cm", "outp": "cm", "outn": "cm",
            "vctl": "vmid1", "vbm": "vbm1", "vba": "vba1", "vbl": "vbl1", "vdd": "vdd", "vss": "vss"}
    deck = ["* modes bench: common mode and reference diode", f'.include "{header}"', cells.include,
            "vdd vdd 0 {vdd}", "vss vss 0 0",
            *[f"v{name} {name} 0 {level[name]:.6g}" for name in ("vmid1", "vbm1", "vba1", "vbl1")
              if not name.startswith("vmid")], f"vvmid1 vmid1 0 {level['vmid']:.6g}",
            cells.line("xtied", "dcell", tied), f"vcm cm 0 dc {0.5 * supply:.4g}",
            "iprobe vdd probe dc 10u", diode.format(name="probe", node="probe")]
    deck += bench_ring.control([f"dc vcm 0.05 {supply:.4g} 0.5m", *sim.wrdata_lines("tied.dat", ["i(vcm)"]),
                     "dc iprobe 2u 1.5m 2u", *sim.wrdata_lines("diode.dat", ["v(probe)"])])
    sim.run("\n".join(deck) + "\n", folder, "levels_dc")
    held, data = sim.read_wrdata(folder / "tied.dat", ["current"])
    crossing = np.flatnonzero(np.diff(np.sign(data["current"])) != 0)
    if crossing.size != 1:
        raise sim.SimulationError(f"the tied cell has {crossing.size} balance points, one expected")
    k = crossing[0]
    level["cm"] = float(np.interp(0.0, *bench_ring.sorted_pair(data["current"][k:k + 2], held[k:k + 2])))
    current, data = sim.read_wrdata(folder / "diode.dat", ["probe"])
    voltage = data["probe"]
    inside = voltage < 0.95 * supply
    current, voltage = current[inside], voltage[inside]
    if current.size < 10 or np.any(np.diff(voltage) <= 0):
        raise sim.SimulationError("the reference diode's voltage does not rise with its current")
    if not voltage[0] < level["vbm0"] < voltage[-1]:
        raise sim.SimulationError(f"vbm at code 0 ({level['vbm0']:.3f} V) is outside the diode sweep")
    level["total"] = float(np.interp(level["vbm0"], voltage, current))
    main, aux = (float(np.interp(level[name], voltage, current)) for name in ("vbm1", "vba1"))
    level["share_max"] = aux / (main + aux)
    return level, costs


# pair sweeps

def pair_sweeps(header, cells, folder, level):
    """The ring bench's DC transfer of the main and auxiliary pairs and the load R, with the
    run's cost."""
    sweeps = bench_ring.pair_sweeps(header, cells.include, cells.netlist, folder, level)
    log = (folder / "sweeps.log").read_text(errors="replace")
    return sweeps, [bench_ring.run_cost("sweeps", log)]


# boundary with the tails through transistor mirrors

# 16 fins of steering mirror for every 40 uA of I_tot. With 16 fins for every 100 uA the
# mirrors carried only 273 of 453 uA at ss at the top code's share, and with 40 uA they carry
# 380 of 453 uA (own runs of 2026-12-23); the boundary run then scales its reference to
# bring the ring's total near I_tot.
STEERING_FINS = 16
STEERING_UNIT = 40e-6


def steering_lines(total, gate_main, gate_aux, sized_for=None):
    """I_tot mirrored into an NMOS pair that steers it between two PMOS mirrors, whose outputs
    feed the ring's tail diodes vbm_r and vba_r through ammeters. The share is measured, not set."""
    fins = STEERING_FINS * max(1, math.ceil((sized_for or total) / STEERING_UNIT))
    lines = [f"iref vdd nref dc {total:.6g}",
             device("ref", "nref", "nref", "vss", "vss", "nmos_lvt", "80n", fins),
             device("tail", "st", "nref", "vss", "vss", "nmos_lvt", "80n", fins),
             device("steerm", "pm", gate_main, "st", "vss", "nmos_lvt", "40n", fins),
             device("steera", "pa", gate_aux, "st", "vss", "nmos_lvt", "40n", fins)]
    for side in "ma":
        lines += [device(f"diode{side}", f"p{side}", f"p{side}", "vdd", "vdd", "pmos_lvt", "80n", fins),
                  device(f"out{side}", f"o{side}", f"p{side}", "vdd", "vdd", "pmos_lvt", "80n", fins),
                  f"vmeas{side} o{side} vb{side}_r 0"]
    return lines


def steering_curve(header, cells, folder, level):
    """Share against the aux gate's offset, from a DC sweep with the ring's tail diodes as loads."""
    diode = bench_ring.reference_diode(cells.netlist)
    supply = sim.header_vdd(header)
    gate = 0.6 * supply
    deck = ["* modes bench: steering pair", f'.include "{header}"', cells.include, "vdd vdd 0 {vdd}", "vss vss 0 0",
            f"vgm gm 0 {gate:.6g}", f"vga ga 0 {gate:.6g}", *steering_lines(level["total"], "gm", "ga"),
            diode.format(name="rm", node="vbm_r"), diode.format(name="ra", node="vba_r")]
    deck += bench_ring.control([f"dc vga {gate - 0.25:.4g} {gate + 0.25:.4g} 1m",
                     *sim.wrdata_lines("steering.dat", ["i(vmeasm)", "i(vmeasa)"])])
    sim.run("\n".join(deck) + "\n", folder, "steering")
    gates, data = sim.read_wrdata(folder / "steering.dat", ["main", "aux"])
    share = data["aux"] / (data["main"] + data["aux"])
    if np.any(np.diff(share) <= 0):
        raise sim.SimulationError("the steering pair's share does not rise with its gate")
    return gate, gates, share, data["main"] + data["aux"]


def boundary(header, cells, folder, level):
    """The ring on the steered tails, stepped up in share past the top code until it leaves the
    fast mode; vbl and vctl come from the bias and split at band 31."""
    gate, gates, curve, carried = steering_curve(header, cells, folder, level)
    top = level["share_max"]
    shares = [top] + list(np.arange(top + BOUNDARY_STEP, 1.0, BOUNDARY_STEP))
    shares = [share for share in shares if curve[0] <= share <= curve[-1]]
    if len(shares) < 3:
        raise sim.SimulationError(f"the steering pair reaches only shares {curve[0]:.3f} to {curve[-1]:.3f}")
    offsets = [float(np.interp(share, curve, gates)) for share in shares]
    edges = [BOUNDARY_START + k * BOUNDARY_DWELL for k in range(len(shares))]
    ends = [edge + BOUNDARY_DWELL for edge in edges]
    points = [(0.0, offsets[0])]
    for edge, offset in zip(edges[1:], offsets[1:]):
        points += [(edge, points[-1][1]), (edge + 100e-12, offset)]
    ramp = f"pwl(0 0 {SUPPLY_RISE:.3g} {{vdd}})"
    total = level["total"]
    diode = bench_ring.reference_diode(cells.netlist)

    # The tail mirror runs near the edge of saturation, so the reference is scaled by what the
    # steering sweep carried at the top code's share, to bring the ring's total near I_tot.
    reference = total * total / float(np.interp(top, curve, carried))
    deck = ["* modes bench: boundary on transistor mirrors", f'.include "{header}"', cells.include,
            f"vdd vdd 0 {ramp}", f"vdrv vdrv 0 {ramp}", "vss vss 0 0", *drive.ties(),
            *drive.bit_source("en", [(0.0, 0), (EN_AT, 1)]), OPTIONS,
            cells.line("xbias", "bias", bias_nodes(cells)), *bias_loads(cells),
            cells.line("xsplit", "split", split_nodes(31, 32)), *split_loads(cells), *hold_ic(cells),
            "vctl vctl vmid 0",
            f"vgm gm 0 {gate:.6g}", f"vga ga 0 {bench_ring.bench_band.pwl(points)}",
            *steering_lines(reference, "gm", "ga", sized_for=total),
            diode.format(name="rm", node="vbm_r"), diode.format(name="ra", node="vba_r"),
            cells.line("xring", "ring8", ring_nodes("vctl", "vbm_r", "vba_r", "vbl")),
            *bench_ring.kick_lines("start", [KICK_AT], bench_ring.seeded_shape(1), kick_size(cells, total)),
            *bench_ring.kick_lines("slow", [edge + 0.5e-9 for edge in edges], bench_ring.mode_shape(modes.SLOW),
                                   kick_size(cells, total))]
    vectors = PHASE_VECTORS + ["i(vmeasm)", "i(vmeasa)"]
    names = PHASE_NAMES + ["main", "aux"]
    step = BOUNDARY_MAX_STEP
    deck += [f".tran {step / 4:.3g} {ends[-1]:.6g} 0 {step:.3g} uic", ".control", "set num_threads=1",
             *sim.save_lines(vectors)]
    parts = [f"boundary_{k:02d}.dat" for k in range(len(shares))]
    for k, (moment, part) in enumerate(zip(ends, parts)):
        if k < len(ends) - 1:
            deck += ["delete all", f"stop when time > {moment:.6g}"]
        deck += ["run" if k == 0 else "resume", *sim.wrdata_lines(f"{part}.tmp", vectors),
                 f"shell mv {part}.tmp {part}", "rusage all"]
    deck += [".endc", ".end"]

    def read(path):
        t, waves = sim.read_wrdata(path, names)
        return t, waves, [k for k, moment in enumerate(ends) if moment <= t[-1] + 1e-15]

    def lost(path):
        t, waves, done = read(path)
        return any(bench_ring.classify(t, waves, ends[k] - 2e-9, ends[k])["mode"] in bench_ring.LOST for k in done)

    text, path = sim.run_until("\n".join(deck) + "\n", folder, "boundary", parts, lost)
    t, waves, done = read(path)
    cost = bench_ring.stopped_cost("boundary", text, len(t))
    steps = []
    for k in done:
        found = bench_ring.classify(t, waves, ends[k] - 2e-9, ends[k])
        main = bench_ring.average(t, waves["main"], ends[k] - 1e-9, ends[k])
        aux = bench_ring.average(t, waves["aux"], ends[k] - 1e-9, ends[k])
        found["share"] = aux / (main + aux)
        found["total_ua"] = 1e6 * (main + aux)
        steps.append(found)
    if steps[0]["mode"] != "fast":
        raise sim.SimulationError(f"the ring is not in the fast mode at the top code's share ({steps[0]['mode']})")
    loss = next((k for k, found in enumerate(steps) if found["mode"] in bench_ring.LOST), None)
    if loss is None:
        return math.nan, steps, cost
    held = [found["share"] for found in steps[:loss] if found["mode"] == "fast"]
    return 0.5 * (held[-1] + steps[loss]["share"]), steps, cost


# held-open runs

def held_deck(cells, header, name, band, trk, vctl, stop, seed_file=None, release=True, kicks=()):
    """Bias, split and ring with the three buffers that the core hangs on ph1, ph5 and ph3,
    each with its fabric load. band is a code or a schedule [(time, code), ...]; vctl names
    the bias tap that holds it."""
    ramp = f"pwl(0 0 {SUPPLY_RISE:.3g} {{vdd}})"
    lines = [f"* modes bench: {name}", f'.include "{header}"', cells.include]
    if seed_file:
        lines.append(f'.include "{seed_file}"')
    lines += [OPTIONS, f"vdd vdd 0 {ramp}", f"vdrv vdrv 0 {ramp}", "vss vss 0 0", *drive.ties(),
              *drive.bit_source("en", [(0.0, 0), (EN_AT, 1)])]
    if isinstance(band, int):
        band_nodes = band
    else:
        lines += drive.code_sources("band", 5, band)
        band_nodes = {bit: f"band{bit}" for bit in range(5)}
    suffix = "_mm" if seed_file else ""
    lines += [f"vmibr ibr ibr_in 0", f"vctl vctl {vctl} 0",
              cells.line("xbias", "bias", bias_nodes(cells), f"bias{suffix}"), *bias_loads(cells),
              cells.line("xsplit", "split", split_nodes(band_nodes, trk, ibr="ibr_in"), f"split{suffix}"),
              *split_loads(cells),
              cells.line("xring", "ring8", ring_nodes("vctl"), f"ring8{suffix}")]
    middle = {"dtrim": 1 << (cells.width("cml2cmos", "dtrim") - 1),
              "strim": 1 << (cells.width("cml2cmos", "strim") - 1)}
    for buffer, phase, out in (("xbufi", 1, "ck_i"), ("xbufq", 5, "ck_q"), ("xbuf3", 3, "ck_3")):
        nodes = middle | {"inp": f"ph{phase}p", "inn": f"ph{phase}n", "ibb": f"ibb{buffer[4:]}",
                          "out": out, "outb": f"{out}b", "en": "bgood", "vdd": "vdd", "vss": "vss"}
        lines += [cells.line(buffer, "cml2cmos", nodes), f"cfabric_{out} {out} vss 20f"]
    lines += [f"ikick vss ph1p pulse(0 20u {KICK_AT:.6g} 10p 10p 20p 1)", *kicks]
    if release:
        lines += hold_ic(cells)
    vectors = PHASE_VECTORS + ["i(vmibr)"]
    data = f"{name}.dat"
    lines += bench_ring.control([*sim.save_lines(vectors),
                      f"tran {HELD_MAX_STEP:.3g} {stop:.6g} 0 {HELD_MAX_STEP:.3g} uic",
                      *sim.wrdata_lines(data, vectors)])
    return "\n".join(lines) + "\n", data


def held_run(cells, header, folder, name, band, trk, vctl, stop, windows, **options):
    text, data = held_deck(cells, header, name, band, trk, vctl, stop, **options)
    log, _ = sim.run(text, folder, name)
    t, waves = sim.read_wrdata(folder / data, PHASE_NAMES + ["ibr"])
    found = []
    for start, end in windows:
        entry = bench_ring.classify(t, waves, start, end)
        entry["ibr_ua"] = 1e6 * bench_ring.average(t, waves["ibr"], start, end)
        found.append(entry)
    return found, bench_ring.run_cost(name, log)


def kick_size(cells, total):
    """A kick of the ring bench's size a stage, whatever the split's diodes carry."""
    return bench_ring.KICK * total * bench_ring.KICK_DIODE_FINS / bench_ring.diode_fins(cells.netlist)


def sequenced(cells, header, folder, total):
    """Band 0 from the start with vba slewed in after bgood as the split does it, then every
    code up to 31 one at a time, and a slow-mode kick once 31 is reached."""
    schedule = [(0.0, 0)]
    moment = SEQUENCE_FIRST_READ[1]
    for code in range(1, 32):
        schedule.append((moment, code))
        moment += SEQUENCE_STEP
    kick = moment + 0.5e-9
    stop = moment + SEQUENCE_HOLD
    kicks = bench_ring.kick_lines("slow", [kick], bench_ring.mode_shape(modes.SLOW), kick_size(cells, total))
    found, cost = held_run(cells, header, folder, "sequenced", schedule, 32, "vmid", stop,
                           [SEQUENCE_FIRST_READ, (stop - SEQUENCE_READ, stop)], release=False, kicks=kicks)
    return found, cost


def trk_direction(cells, header, folder):
    """The trk end that runs slow and the one that runs fast, from band 16 at vmid on the nominal
    circuits, since the trim's sign is the split's own."""
    found, costs = {}, []
    for trk in TRK_ENDS:
        entry, cost = held_run(cells, header, folder, f"nominal_trk{trk}", DIRECTION_BAND, trk, "vmid",
                               HELD_READ[1], [HELD_READ])
        if entry[0]["mode"] != "fast":
            raise sim.SimulationError(f"band {DIRECTION_BAND} at trk {trk} is not in the fast mode")
        found[trk] = entry[0]["f_ghz"]
        costs.append(cost)
    slow, fast = sorted(TRK_ENDS, key=lambda trk: found[trk])
    return slow, fast, found, costs


def tuning_ends(cells, header, folder, slow_trk, fast_trk, seed_file=None, label="nominal"):
    """Band 0 at its slow end and band 31 at its fast end. A higher vctl lowers the frequency,
    so the slow end takes vhi and the fast end vlo."""
    climb = [(0.0, 0)] + [(CLIMB_FROM + (code - 1) * CLIMB_STEP, code) for code in range(1, 32)]
    runs = {"slow": (0, slow_trk, "vhi", HELD_READ), "fast": (climb, fast_trk, "vlo", CLIMB_READ)}
    found, costs = {}, []
    for key, (band, trk, vctl, window) in runs.items():
        entry, cost = held_run(cells, header, folder, f"{label}_{key}", band, trk, vctl, window[1],
                               [window], seed_file=seed_file)
        found[key] = entry[0]
        costs.append(cost)
    return found, costs


def mismatch_plan():
    plan = [("dcell", f"dcell_{k}", f"xring.x{k}") for k in range(1, 9)]
    return plan + [("split", "split_mm", "xsplit"), ("bias", "bias_mm", "xbias")]


def seed_file(cells, folder, seed, svt):
    spice, draw = mismatch.write(cells.text, mismatch_plan(), seed, svt, folder, stem=f"seed{seed}")
    spice.write_text(spice.read_text() + bench_rbuf.ring_copy())
    return spice, len(draw.rows)


def reaches(found):
    """Whether a seed holds the fast mode at both tuning ends and its slow end of band 0 and
    fast end of band 31 bracket 3.0 to 4.5 GHz."""
    if any(entry["mode"] != "fast" for entry in found.values()):
        return False
    return found["slow"]["f_ghz"] <= TARGETS_GHZ[0] and found["fast"]["f_ghz"] >= TARGETS_GHZ[1]


def spread_pct(frequencies):
    """Largest over smallest frequency at one code, in % above one; nan when a seed has none."""
    values = np.asarray(frequencies, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        return math.nan
    return float(100 * (np.max(values) / np.min(values) - 1))


def show(name, value):
    bench_ring.show(name, value)


def main():
    started = time.process_time()
    header, netlist, folder = sim.context()
    cells = Cells(netlist, folder)
    costs, figures = [], {}

    # levels and pair sweeps
    level, spent = levels(header, cells, folder)
    costs += spent
    figures |= {name: level[name] for name in ("vlo", "vmid", "vhi", "vbl0", "vbl1", "cm")}
    figures |= {"total_ua": 1e6 * level["total"], "share_max": level["share_max"]}
    sweeps, spent = pair_sweeps(header, cells, folder, level)
    costs += spent
    predicted, fit_amplitude, _, _ = modes.predict_boundary(*sweeps, level["total"])
    figures |= {"load_ohm": sweeps[-1], "fit_amplitude_v": fit_amplitude, "share_boundary_pred": predicted}

    # boundary on mirrored tails
    simulated, steps, cost = boundary(header, cells, folder, level)
    costs.append(cost)
    for k, step in enumerate(steps):
        print(f"boundary step {k}: share {step['share']:.4f}, {step['mode']}, {step['f_ghz']:.4g} GHz, "
              f"I_tot {step['total_ua']:.2f} uA", flush=True)
    figures["share_boundary_sim"] = simulated
    try:
        figures["boundary_err_pct"] = bench_ring.boundary_error_pct(simulated, predicted)
    except ValueError as error:
        print(f"mode boundary: {error}", file=sys.stderr)
        figures["boundary_err_pct"] = math.nan

    # sequenced start
    found, cost = sequenced(cells, header, folder, level["total"])
    costs.append(cost)
    for code, entry in zip((0, 31), found):
        figures[f"sequenced_code{code}_f_ghz"] = entry["f_ghz"]
        figures[f"sequenced_code{code}_fast"] = int(entry["mode"] == "fast")
    figures["sequenced_fast_codes"] = sum(entry["mode"] == "fast" for entry in found)

    # mismatch seeds at one code and at the tuning ends
    slow_trk, fast_trk, nominal, spent = trk_direction(cells, header, folder)
    costs += spent
    figures |= {f"nominal_trk{trk}_f_ghz": value for trk, value in nominal.items()}
    svt = mismatch.stated_sigma()
    frequencies, currents, failing = {"slow": [], "fast": []}, [], 0
    for seed in SEEDS:
        path, count = seed_file(cells, folder, seed, svt)
        found, spent = tuning_ends(cells, header, folder, slow_trk, fast_trk, path, f"seed{seed}")
        costs += spent
        figures[f"seed{seed}_devices"] = count
        for key, entry in found.items():
            value = entry["f_ghz"] if entry["mode"] == "fast" else math.nan
            frequencies[key].append(value)
            figures[f"seed{seed}_{key}_f_ghz"] = value
        currents.append(found["slow"]["ibr_ua"])
        figures[f"seed{seed}_ibr_ua"] = found["slow"]["ibr_ua"]
        reached = reaches(found)
        figures[f"seed{seed}_reaches"] = int(reached)
        failing += not reached
        print(f"seed {seed}: " + ", ".join(f"{key} end {entry['mode']} {entry['f_ghz']:.4g} GHz"
                                          for key, entry in found.items())
              + f", ibr {found['slow']['ibr_ua']:.2f} uA", flush=True)

    # spread at each fixed code, as the largest over the smallest frequency
    for key, values in frequencies.items():
        figures[f"spread_{key}_pct"] = spread_pct(values)
    spreads = [figures["spread_slow_pct"], figures["spread_fast_pct"]]
    figures["spread_pct"] = math.nan if any(math.isnan(value) for value in spreads) else max(spreads)
    figures["ibr_spread_pct"] = 100 * (max(currents) / min(currents) - 1)
    figures["range_mismatch"] = failing

    for name, value in figures.items():
        show(name, value)
    for cost in costs:
        show(f"cpu_{cost['run']}_s", cost["cpu_s"])
    show("cpu_total_s", sum(cost["cpu_s"] for cost in costs))
    show("bench_cpu_s", time.process_time() - started + bench_ring.children_cpu())


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as error:
        print(f"modes bench failed: {error}", file=sys.stderr)
        sys.exit(1)
