"""Ring-and-buffer bench: quadrature and duty before and after the output calibration, under mismatch."""

import argparse
import json
import multiprocessing
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench_band, bench_loop, drive, measure, mismatch, search, sim

SEEDS = (1, 2, 3, 4)

# Each seed finds its own band and vctl for 4.5 GHz (N = 18): a map of its own ring at vmid
# gives the band, and dwells at vtl, vth and vmid in the start run give vctl.
F_TARGET = 4.5e9
F_TOLERANCE = 0.02
TAPS = ("vlo", "vtl", "vmid", "vth", "vhi")

# The map starts at code 0 and steps every other code up, as fast as the sequencer would
# and on the ring's own loads without the sensor, whose kit cells would about double the
# run's cost. A code step settles within one cycle, and each read holds two rising
# crossings down to about 3.3 GHz. Codes in between are interpolated, and the start run's
# dwells then set vctl on the whole deck.
MAP_START = 6e-9
MAP_CODES = (0, *range(2, 31, 2), 31)
MAP_DWELL = 0.85e-9
MAP_SETTLE = 0.25e-9
MAP_GUARD = 20e-12
FIXED_CODE = 16

# vctl dwells after the start, each settled for two cycles before its read
DWELL = 1.0e-9
DWELL_SETTLE = 0.3e-9
DWELL_ORDER = ("vtl", "vth", "vmid")

# Start from ramped supplies as the loop bench does; the ring holds its frequency from
# about 5.5 ns at ss. A start from the map's last point instead needed gmin stepping for
# the blocks that the map leaves out, which cost more than the 7 ns it saved.
RAMP = 100e-12
EN_AT = 0.2e-9
KICK_AT = 3e-9
START = 7e-9

# 1.99 ps, because an exact 2 ps lost the time step at code changes in the ring bench. The
# map, the start, the code reads and the comparator runs need no edge timing and take
# 2.99 ps, which cshunt carries through -40 C as in the ring bench's map.
STEP = 1.99e-12
COARSE_STEP = 2.99e-12
OPTIONS = ".option method=trap klu rshunt=1e8 abstol=1e-10 itl4=50 itl1=500 cshunt=1e-17"

# Each code that the search tries is read in its own short run from the untrimmed run's end
# state, after the buffer has settled. The read window must hold two rising edges of the
# ring at 4.5 GHz less the band tolerance.
CODE_SLOT = 0.6e-9
CODE_SETTLE = 0.15e-9

# comparator runs: one evaluation in each chop state, read a quarter period after the edge.
# The run stops once the second decision is read, with a margin for the clock buffer.
COMP_PERIOD = 0.6e-9
COMP_FIRST = 0.05e-9
CHOP_AT = 0.42e-9
DECISION_DELAY = 0.25e-9
COMP_STOP = COMP_FIRST + COMP_PERIOD + DECISION_DELAY + 0.05e-9

# 20 cycles at the chosen codes, after the codes have settled
FINAL_SETTLE = 0.5e-9
FINAL_CYCLES = 20

# A run that starts from the snapshot must hold the ring's period, or the snapshot was not a
# steady state (bgood low with vba still falling gave a period that grew 30 % in 20 cycles).
PERIOD_DRIFT = 0.005

MIDDLE = search.MIDDLE

# Every node restarts from the snapshot except the sources' own nodes, which drive any new
# code from time zero. The devices' internal nodes take no .ic, and with uic they would start
# at zero and stop the ring, so the run solves its operating point with the rest held.
FRESH = re.compile(r"^(.*_src|vdd|vdrv|vctl)$|#")

TRIM_NETS = tuple(trim.name for trim in search.TRIMS)


def mismatch_plan():
    plan = [("dcell", f"dcell_{k}", f"xring.x{k}") for k in range(1, 9)]
    return plan + [("split", "split_mm", "xsplit"), ("bias", "bias_mm", "xbias"),
                   ("cml2cmos", "cml2cmos_i", "xbufi"), ("cml2cmos", "cml2cmos_q", "xbufq"),
                   ("dsense", "dsense_mm", "xsense"), ("comp", "comp_mm", "xcomp")]


def ring_copy():
    """ring8 with each stage on its own mismatched dcell."""
    lines = []
    for line in (sim.ROOT / "spice" / "ring8.spice").read_text().splitlines():
        stage = re.match(r"(?i)^x(\d)\s.*\sdcell\s*$", line)
        if stage:
            line = re.sub(r"(?i)\sdcell\s*$", f" dcell_{stage.group(1)}", line)
        line = re.sub(r"(?i)^(\.subckt\s+)ring8\b", r"\1ring8_mm", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def ports(setup, cell):
    """A subcircuit's ports, from the netlist that the runs include (ring8 from its own file)."""
    if cell == "ring8":
        return bench_band.port_names(sim.ROOT / "spice" / "ring8.spice", cell)
    return bench_band.port_names(setup.netlist, cell)


def connect(setup, cell, nets):
    """Each port on the net of its own name unless nets names another; vss on ground."""
    nets = {"vss": "0", **nets}
    return " ".join(nets.get(port, port) for port in ports(setup, cell))


def bits(prefix, width, nets):
    return dict(zip((f"{prefix}{bit}" for bit in reversed(range(width))), nets.split()))


# bias, split and ring instances, trk at its middle code
def bias_line(setup, enable):
    return f"xbias {connect(setup, 'bias', {'en': enable})} bias_mm"


def split_line(setup, band_nets):
    """The split, and the pump's input diode on its ibcp where it has one."""
    nets = {**bits("band", 5, band_nets), **bits("trk", 6, drive.static_code("trk", 6, 32))}
    line = f"xsplit {connect(setup, 'split', nets)} split_mm"
    if "ibcp" in ports(setup, "split"):
        line += "\n" + bench_band.IBCP_LOAD.replace("vss", "0")
    return line


def ring_line(setup):
    return f"xring {connect(setup, 'ring8', {})} ring8_mm"


@dataclass
class Setup:
    header: Path
    cells: str
    folder: Path
    corner: str
    vdd: float
    netlist: Path = None


def code_nets(prefix, width, schedule):
    """The nets of a code, most significant first, and the buffers that drive them.

    Every code keeps its buffers even when it never changes. Tied codes saved a fifth of the
    points' cost, but a run that then drove a code through buffers absent from the snapshot
    needed gmin stepping for its operating point, about 150 CPU-s a run.
    """
    names = " ".join(f"{prefix}{bit}" for bit in reversed(range(width)))
    return names, drive.code_sources(prefix, width, schedule)


def vctl_source(vctl):
    """A fixed vctl, a list of (time, volts) points, or the bias block's vmid tap."""
    if vctl == "vmid":
        return "vctl vctl vmid 0"
    if isinstance(vctl, (list, tuple)):
        return f"vctl vctl 0 {bench_band.pwl(vctl)}"
    return f"vctl vctl 0 {vctl:.5f}"


def deck(setup, seed_file, band, vctl, title, stop, codes, sel, chop=((0.0, 0),), clock=False, ic=(), start=False,
         vectors=(), data="run.txt", snapshot=None, step=STEP, keep_from=None, state=None):
    lines = [f"* rbuf {title}", f'.include "{setup.header}"', setup.cells, f'.include "{seed_file}"', OPTIONS]
    if start:
        lines += [f"vdd vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})", f"vdrv vdrv 0 pwl(0 0 {RAMP:.3g} {{vdd}})"]
        enable, driven = code_nets("en", 1, [(0.0, 0), (EN_AT, 1)])
    else:
        lines += ["vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}"]
        enable, driven = code_nets("en", 1, [(0.0, 1)])
    lines += driven + drive.ties()
    lines.append(vctl_source(vctl))
    nets = {}
    for name, schedule in [*codes.items(), ("sel", [(0.0, sel)]), ("chop", list(chop))]:
        nets[name], driven = code_nets(name, 1 if name == "chop" else 2 if name == "sel" else 4, schedule)
        lines += driven
    if clock:
        lines += drive.clock_source("cmpclk", 1 / COMP_PERIOD, COMP_FIRST)
    else:
        lines += drive.bit_source("cmpclk", [(0.0, 0)])
    nets["cmpclk"] = "cmpclk"

    # bias, split and ring
    lines += [bias_line(setup, enable), split_line(setup, drive.static_code("band", 5, band)), ring_line(setup)]

    # I and Q buffers with 20 fF of fabric on each output and div2's input on I and Q. The
    # complements need their 20 fF too, because the skew sensor takes ck_ib as I's exact
    # complement: with only dsense on it, ck_ib ran 17 ps ahead of I's complement.
    middle = drive.static_code("strim_i", 4, MIDDLE)
    lines += [f"xbufi ph1p ph1n {nets['dtrim_i']} {middle} ibbi ck_i ck_ib vdd 0 cml2cmos_i",
              f"xbufq ph5p ph5n {nets['dtrim_q']} {nets['strim_q']} ibbq ck_q ck_qb vdd 0 cml2cmos_q",
              "xdiv2 ck_i tie_one ck_half ck_halfb vdd 0 div2",
              "xdivdummy ck_q 0 dummyq dummyqb vdd 0 div2_input",
              "cfabric_i ck_i 0 20f", "cfabric_ib ck_ib 0 20f", "cfabric_q ck_q 0 20f", "cfabric_qb ck_qb 0 20f"]

    # stage 3's path to modedet loads the ring as in the core
    lines += ["xbuf3 ph3p ph3n vdd 0 0 0 vdd 0 0 0 ibb3 ck_3 ck_3b vdd 0 cml2cmos",
              "xdiv3dummy ck_3 0 dummy3 dummy3b vdd 0 div2_input",
              "cfabric3 ck_3 0 20f",
              "xmodedet ck_i ck_q ck_3 mode vdd 0 modedet"]

    # sensor and comparator, whose output drives a flip-flop's worth of load
    lines += [f"xsense ck_i ck_ib ck_q ck_qb {nets['sel']} {nets['chop']} vsp vsn vdd 0 dsense_mm",
              f"xcomp vsp vsn {nets['cmpclk']} cmpout vdd 0 comp_mm",
              "xcmpload 0 vdd cmpout cmpout_load INVx1_ASAP7_75t_R"]

    if start:
        kept = stop - 4 * step if keep_from is None else keep_from
        lines += [f"ikick 0 ph1p pulse(0 20u {KICK_AT:.3g} 10p 10p 20p 1)", ".ic v(xsplit.hold)=0",
                  f".tran {step:.4g} {stop:.6g} {kept:.6g} {step:.4g} uic"]
    else:
        for k in range(0, len(ic), 12):
            lines.append(".ic " + " ".join(ic[k:k + 12]))
        lines.append(f".tran {step:.4g} {stop:.6g} 0 {step:.4g}")
    lines += [".control"]
    if snapshot:
        # every vector stays, since the snapshot needs every node; only the kept span is stored
        lines += ["run", "rusage all", "set filetype=binary", f"write {snapshot}"]
    else:
        lines += [*sim.save_lines(vectors), "run", "rusage all", *sim.wrdata_lines(data, vectors)]
    if state:
        lines.append(f"wrnodev {state}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def map_deck(setup, seed_file, schedule, stop, step, data, vectors):
    """Bias, split, ring and the three buffers at their middle trims with their outputs' loads,
    band codes stepped from the ramped start and vctl on the vmid tap."""
    lines = ["* rbuf map", f'.include "{setup.header}"', setup.cells, f'.include "{seed_file}"', OPTIONS,
             f"vdd vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})", f"vdrv vdrv 0 pwl(0 0 {RAMP:.3g} {{vdd}})",
             vctl_source("vmid")]
    enable, driven = code_nets("en", 1, [(0.0, 0), (EN_AT, 1)])
    lines += driven + drive.ties()
    band_nets, driven = code_nets("band", 5, schedule)
    lines += driven
    lines += [bias_line(setup, enable), split_line(setup, band_nets), ring_line(setup)]

    middle = drive.static_code("trim", 4, MIDDLE)
    lines += [f"xbufi ph1p ph1n {middle} {middle} ibbi ck_i ck_ib vdd 0 cml2cmos_i",
              f"xbufq ph5p ph5n {middle} {middle} ibbq ck_q ck_qb vdd 0 cml2cmos_q",
              "xdiv2 ck_i tie_one ck_half ck_halfb vdd 0 div2",
              "xdivdummy ck_q 0 dummyq dummyqb vdd 0 div2_input",
              "cfabric_i ck_i 0 20f", "cfabric_ib ck_ib 0 20f", "cfabric_q ck_q 0 20f", "cfabric_qb ck_qb 0 20f",
              "xbuf3 ph3p ph3n vdd 0 0 0 vdd 0 0 0 ibb3 ck_3 ck_3b vdd 0 cml2cmos",
              "xdiv3dummy ck_3 0 dummy3 dummy3b vdd 0 div2_input",
              "cfabric3 ck_3 0 20f",
              "xmodedet ck_i ck_q ck_3 mode vdd 0 modedet",
              f"ikick 0 ph1p pulse(0 20u {KICK_AT:.3g} 10p 10p 20p 1)", ".ic v(xsplit.hold)=0",
              f".tran {step:.4g} {stop:.6g} 0 {step:.4g} uic",
              ".control", *sim.save_lines(vectors), "run", "rusage all", *sim.wrdata_lines(data, vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """A binary raw file of real vectors: [(name, kind), ...] and the values, one row a point."""
    path = Path(path)
    if not path.exists():
        raise sim.SimulationError(f"{path.name} was not written")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise sim.SimulationError(f"{path.name} is not a binary raw file")
    head = blob[:marker].decode(errors="replace")
    count = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not count or not points or "complex" in head.partition("Flags:")[2].splitlines()[0]:
        raise sim.SimulationError(f"{path.name}: no real vectors in its header")
    count, points = int(count.group(1)), int(points.group(1))
    names = re.findall(r"(?m)^[ \t]+\d+[ \t]+(\S+)[ \t]+(\S+)", head.partition("Variables:")[2])
    if len(names) != count:
        raise sim.SimulationError(f"{path.name}: {len(names)} names for {count} variables")
    values = np.frombuffer(blob, dtype="<f8", offset=marker + len("Binary:\n"))
    if points < 1 or values.size < count * points:
        raise sim.SimulationError(f"{path.name} holds no whole point")
    return names, values[:count * points].reshape(points, count)


def read_snapshot(path):
    """The last point of a raw file, as {node: volts} for the voltage nodes, and the file's
    time and vectors."""
    names, values = read_raw(path)
    state, waves = {}, {}
    for (name, kind), column, last in zip(names, values.T, values[-1]):
        node = (name[2:-1] if name.lower().startswith("v(") else name).lower()
        waves[node] = column
        if kind == "voltage":
            state[node] = float(last)
    if len(state) < 100:
        raise sim.SimulationError(f"snapshot holds only {len(state)} nodes")
    return state, values[:, 0], waves


def read_state(path):
    """wrnodev's last point as {node: volts}, without the models' internal nodes."""
    path = Path(path)
    if not path.exists():
        raise sim.SimulationError(f"{path.name} was not written")
    state = {}
    for node, value in re.findall(r"(?im)^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", path.read_text()):
        if "#" not in node:
            state[node.lower()] = float(value)
    if len(state) < 100:
        raise sim.SimulationError(f"{path.name} holds only {len(state)} nodes")
    return state


def ic_from(state, preset=None):
    items = {node: value for node, value in state.items() if not FRESH.search(node)}
    items.update(preset or {})
    return [f"v({node})={value:.6g}" for node, value in items.items()]


def whole_periods(t, clock, level, start, stop):
    rises = measure.crossings(t, clock, level, "rise", start, stop)
    if rises.size < 2:
        raise sim.SimulationError(f"no whole period between {start:.4g} and {stop:.4g} s")
    return rises[0], rises[-1]


def mean_over(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 10:
        raise sim.SimulationError(f"too few points between {start:.4g} and {stop:.4g} s")
    grid = np.r_[start, t[inside], stop]
    values = np.interp(grid, t, v)
    return float(np.trapezoid(values, grid) / (stop - start))


def clock_figures(t, wave, level, start, stop):
    duty_i = measure.duty(t, wave["ck_i"], level, start, stop)
    duty_q = measure.duty(t, wave["ck_q"], level, start, stop)
    lag = measure.phase_lag(t, wave["ck_i"], wave["ck_q"], level, start=start, stop=stop)
    frequency = measure.frequency(t, wave["ck_i"], level, start, stop)
    return {"duty_i": duty_i, "duty_q": duty_q, "lag_deg": lag, "frequency": frequency}


CLOCKS = ["v(ck_i)", "v(ck_ib)", "v(ck_q)", "v(ck_qb)"]
CLOCK_NAMES = ["ck_i", "ck_ib", "ck_q", "ck_qb"]
RING = ["v(ph1p)", "v(ph1n)"]
RING_NAMES = ["ph1p", "ph1n"]
QUARTER = ["v(ph5p)", "v(ph5n)"]
QUARTER_NAMES = ["ph5p", "ph5n"]
# Each average is fed through two paths, whose mean is what it settles to. The reads and the
# comparator runs preset the sensor's reference (xsense.half) to its divider's value, half
# the supply, because it settles with the averages far more slowly than the start runs.
SENSOR_NAMES = ["mux_p", "mux_p2", "mux_n", "mux_n2", "avg1_p", "avg1_n", "ph1p", "ph1n"]
SENSOR = [f"v(xsense.{name})" for name in SENSOR_NAMES[:6]] + ["v(ph1p)", "v(ph1n)"]


class Seed:
    """Every run of one seed: start, untrimmed, code reads, comparator decisions, final."""

    def __init__(self, setup, netlist_text, seed, svt):
        self.setup, self.seed = setup, seed
        self.folder = setup.folder / f"seed{seed}"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.file, self.draw = mismatch.write(netlist_text, mismatch_plan(), seed, svt, self.folder)
        with open(self.file, "a") as stream:
            stream.write(ring_copy())
        self.sensor = {}
        self.decisions = {}
        self.cpu = 0.0
        self.coarse = COARSE_STEP

    def run(self, deck_text, name):
        """One deck, with the CPU time of the finished child beside ngspice's own analysis time."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        text, values = sim.run(deck_text, self.folder, name)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        self.cpu += seconds
        print(f"seed{self.seed}_{name}_cpu_s = {seconds:.4g}")
        print(f"seed{self.seed}_{name}_wall_s = {sim.cpu_seconds(text)[0]:.4g}")
        return text, values

    def deck(self, *args, **options):
        return deck(self.setup, self.file, self.band, self.vctl, *args, **options)

    def map(self):
        """Frequency of the mapped codes at vmid in one run, codes stepped up from 0 after the
        start. Sets the band nearest 4.5 GHz and the bias taps."""
        schedule = [(0.0, 0)] + [(MAP_START + (k - 1) * MAP_DWELL, code) for k, code in enumerate(MAP_CODES[1:], 1)]
        stop = MAP_START + (len(MAP_CODES) - 1) * MAP_DWELL
        vectors = RING + [f"v({tap})" for tap in TAPS]
        self.run(map_deck(self.setup, self.file, schedule, stop, self.coarse, "map.txt", vectors), "map")
        t, wave = sim.read_wrdata(self.folder / "map.txt", RING_NAMES + list(TAPS))
        windows = [(MAP_START - MAP_DWELL + MAP_SETTLE, MAP_START - MAP_GUARD)]
        windows += [(moment + MAP_SETTLE, moment + MAP_DWELL - MAP_GUARD) for moment, _ in schedule[1:]]
        self.map_ghz = dict(zip(MAP_CODES, map_frequencies(t, wave["ph1p"] - wave["ph1n"], windows)))
        self.taps = {tap: mean_over(t, wave[tap], stop - MAP_DWELL, stop) for tap in TAPS}
        self.band = choose_code(self.map_ghz, F_TARGET / 1e9)
        return self.map_ghz

    def start(self):
        """The start at the seed's band, then dwells at vtl, vth and vmid, whose frequencies give vctl."""
        points = [(0.0, self.taps["vmid"])]
        windows = {}
        for index, tap in enumerate(DWELL_ORDER):
            begin = START + index * DWELL
            points += [(begin, points[-1][1]), (begin + 20e-12, self.taps[tap])]
            windows[tap] = (begin + DWELL_SETTLE, begin + DWELL - MAP_GUARD)
        stop = START + len(DWELL_ORDER) * DWELL
        self.vctl = points
        self.run(self.deck("start", stop, self.codes({}), 0, start=True, keep_from=START, snapshot="snapshot.raw",
                           step=self.coarse), "start")
        self.state, t, wave = read_snapshot(self.folder / "snapshot.raw")

        # without bgood the split keeps pulling vba down and the ring never settles
        bgood = self.state.get("bgood")
        if bgood is None:
            raise sim.SimulationError("the snapshot holds no bgood")
        if bgood < self.setup.vdd / 2:
            raise sim.SimulationError(f"bgood at {bgood:.3g} V at the end of the start, band {self.band}: the bias "
                                      f"block never released vba, which was {self.state.get('vba', float('nan')):.3g} V")

        ring = wave["ph1p"] - wave["ph1n"]
        self.dwells = {}
        for tap, (begin, end) in windows.items():
            try:
                self.dwells[tap] = measure.frequency(t, ring, 0.0, begin, end)
            except ValueError as error:
                raise sim.SimulationError(f"start at band {self.band}: no frequency at {tap} ({error})") from None
        low, high = self.taps["vlo"], self.taps["vhi"]
        self.vctl = vctl_for([(self.taps[tap], frequency) for tap, frequency in self.dwells.items()], F_TARGET,
                             min(low, high), max(low, high))
        self.frequency = (1 - F_TOLERANCE) * min(self.dwells["vmid"], F_TARGET)

    def untrimmed(self):
        """The seed's own map gives the band, the start gives vctl, and one run at the middle
        codes gives the ring's and the clocks' figures before trim. Its last point, steady at
        the seed's own vctl, is where every later run starts."""
        self.map()
        self.start()
        found = self.clocks_run("untrimmed", {}, state="untrimmed.ic")
        self.state = read_state(self.folder / "untrimmed.ic")
        error = found["frequency"] / F_TARGET - 1
        self.frequency = (1 - F_TOLERANCE) * min(found["frequency"], F_TARGET)
        if abs(error) > F_TOLERANCE:
            raise sim.SimulationError(f"band {self.band} at vctl {self.vctl:.3f} V runs {found['frequency'] / 1e9:.4g} "
                                      f"GHz, {100 * error:+.2f} % from 4.5 GHz (vlo {self.taps['vlo']:.3f}, vhi "
                                      f"{self.taps['vhi']:.3f} V)")
        if found["cycles"] < FINAL_CYCLES:
            raise sim.SimulationError(f"untrimmed: {found['cycles']} whole cycles, {FINAL_CYCLES} wanted")
        return found

    def codes(self, chosen, trim=None, schedule=None):
        codes = {name: [(0.0, chosen.get(name, MIDDLE))] for name in TRIM_NETS}
        if trim is not None:
            codes[trim] = schedule
        return codes

    def clocks_run(self, name, chosen, sel=0, state=None):
        """Frequency and steadiness from the ring itself, then the clocks' figures over whole
        cycles. A buffer that does not switch at these codes leaves only the ring's figures and
        the reason in "clocks"."""
        stop = FINAL_SETTLE + (FINAL_CYCLES + 2.5) / self.frequency
        data = f"{name}.txt"
        self.run(self.deck(name, stop, self.codes(chosen), sel, ic=ic_from(self.state),
                           vectors=CLOCKS + RING + QUARTER, data=data, state=state), name)
        t, wave = sim.read_wrdata(self.folder / data, CLOCK_NAMES + RING_NAMES + QUARTER_NAMES)
        ring = wave["ph1p"] - wave["ph1n"]
        first, last = whole_periods(t, ring, 0.0, FINAL_SETTLE, stop)
        rises = measure.crossings(t, ring, 0.0, "rise", first, last)
        check_steady(f"{name} run", rises)
        cycles = min(rises.size - 2, FINAL_CYCLES)
        found = {"frequency": measure.frequency(t, ring, 0.0, rises[1], rises[1 + cycles]), "cycles": cycles,
                 "clocks": ""}

        # the ring's own ph1-to-ph5 lag, before the buffers
        found["ring_lag_deg"] = measure.phase_lag_differential(
            t, (wave["ph1p"], wave["ph1n"]), (wave["ph5p"], wave["ph5n"]), rises[1], rises[1 + cycles])

        # Q's and the complements' edges are searched a period either side of I's, so the
        # window opens a period late to keep them clear of the restart
        level = self.setup.vdd / 2
        try:
            first, last = whole_periods(t, wave["ck_i"], level, FINAL_SETTLE, stop)
            edges = measure.crossings(t, wave["ck_i"], level, "rise", first, last)
            cycles = min(edges.size - 2, FINAL_CYCLES)
            found.update(clock_figures(t, wave, level, edges[1], edges[1 + cycles]))
            found["cycles"] = cycles
        except (ValueError, sim.SimulationError) as error:
            found["clocks"] = f"{name}: {error}"
        return found

    def read_code(self, trim, code, chosen):
        """The sensor's mux outputs averaged over whole periods of the ring at one code of the
        trim, the other trims at their chosen codes."""
        name = f"read_{trim.name}_{code}"
        data = f"{name}.txt"
        half = self.setup.vdd / 2
        preset = {f"xsense.{node}": half for node in ("half", "avg1_p", "avg_p", "avg1_n", "avg_n")}
        self.run(self.deck(name, CODE_SLOT, self.codes({**chosen, trim.name: code}), trim.sel,
                           ic=ic_from(self.state, preset), vectors=CLOCKS + SENSOR, data=data, step=self.coarse), name)
        t, wave = sim.read_wrdata(self.folder / data, CLOCK_NAMES + SENSOR_NAMES)

        # Means over whole periods of the ring itself, since a buffer may stop switching at
        # an end code; the clock figures of each code are only for the record.
        first, last = whole_periods(t, wave["ph1p"] - wave["ph1n"], 0.0, CODE_SETTLE, CODE_SLOT)
        means = {name: mean_over(t, wave[name], first, last) for name in SENSOR_NAMES[:6]}
        means["input_p"] = (means["mux_p"] + means["mux_p2"]) / 2
        means["input_n"] = (means["mux_n"] + means["mux_n2"]) / 2
        try:
            figures = clock_figures(t, wave, half, first - 0.5 / self.frequency, last + 0.5 / self.frequency)
        except ValueError:
            figures = {"duty_i": float("nan"), "duty_q": float("nan"), "lag_deg": float("nan"),
                       "frequency": float("nan")}
        rows = self.sensor.setdefault(trim.name, [])
        rows.append({"code": code, **means, **figures})
        rows.sort(key=lambda row: row["code"])
        return rows[[row["code"] for row in rows].index(code)]

    def comparator(self, trim, chop, code, chosen):
        key = (trim.name, code)
        if key not in self.decisions:
            row = self.read_code(trim, code, chosen)
            preset = {"xsense.half": self.setup.vdd / 2,
                      "xsense.avg1_p": row["input_p"], "xsense.avg_p": row["input_p"],
                      "xsense.avg1_n": row["input_n"], "xsense.avg_n": row["input_n"]}
            name = f"comp_{trim.name}_{code}"
            data = f"{name}.txt"
            codes = self.codes({**chosen, trim.name: code})
            self.run(self.deck(name, COMP_STOP, codes, trim.sel, chop=((0.0, 0), (CHOP_AT, 1)), clock=True,
                               step=self.coarse,
                               ic=ic_from(self.state, preset), vectors=["v(cmpclk)", "v(cmpout)", "v(vsp)", "v(vsn)"],
                               data=data), name)
            t, wave = sim.read_wrdata(self.folder / data, ["cmpclk", "cmpout", "vsp", "vsn"])
            half = self.setup.vdd / 2
            rises = measure.crossings(t, wave["cmpclk"], half, "rise")
            if rises.size < 2:
                raise sim.SimulationError(f"{name}: {rises.size} comparator clock edges, 2 needed")
            bits = []
            for rise in rises[:2]:
                if rise + DECISION_DELAY > t[-1]:
                    raise sim.SimulationError(f"{name}: the run ends before the decision at "
                                              f"{rise + DECISION_DELAY:.4g} s")
                level = float(np.interp(rise + DECISION_DELAY, t, wave["cmpout"]))
                if abs(level - half) < 0.3 * self.setup.vdd:
                    raise sim.SimulationError(f"{name}: comparator output at {level:.3f} V, no decision")
                bits.append(int(level > half))
            self.decisions[key] = bits
        return self.decisions[key][chop]


def setup_from_environment(folder=None):
    header, netlist, folder = sim.context(folder)
    cells = sim.cells_text(netlist, folder, (drive.BUFFER, drive.TIE_HIGH, drive.TIE_LOW, "INVx1_ASAP7_75t_R"))

    # the dummy dividers stay in reset, so ck_q and ck_3 see only their clocked devices
    cells += "\n" + bench_loop.div2_input(cells)
    setup = Setup(header, cells, folder, sim.corner_name(), sim.header_vdd(header), netlist)
    return setup, mismatch.netlist_text(netlist)


def map_frequencies(t, ring, windows):
    """GHz in each (start, stop) window, NaN where the ring makes no whole period there."""
    found = []
    for start, stop in windows:
        try:
            found.append(measure.frequency(t, ring, 0.0, start, stop) / 1e9)
        except ValueError:
            found.append(float("nan"))
    return found


def choose_code(mapped, target, codes=range(32)):
    """The code whose frequency lies nearest the target, as bandsearch's first pick, with the
    codes between mapped ones interpolated in log frequency. mapped is {code: GHz}."""
    known = sorted((code, value) for code, value in mapped.items() if np.isfinite(value) and value > 0)
    if len(known) < 2:
        raise sim.SimulationError(f"map: {len(known)} codes made a whole period, two needed")
    estimate = np.exp(np.interp(list(codes), [code for code, _ in known], [np.log(value) for _, value in known]))
    return int(list(codes)[int(np.argmin(np.abs(estimate - target)))])


def vctl_for(points, target, low, high):
    """vctl for the target frequency, linear between the two readings that bracket it, else
    extended from the pair nearest it, and held within low to high. points are (volts, Hz)."""
    points = sorted(points)
    if len(points) < 2 or not all(np.isfinite(value) for point in points for value in point):
        raise sim.SimulationError(f"vctl needs two readings or more, not {points}")
    pairs = list(zip(points, points[1:]))
    bracketing = [pair for pair in pairs if min(pair[0][1], pair[1][1]) <= target <= max(pair[0][1], pair[1][1])]
    if bracketing:
        (v0, f0), (v1, f1) = bracketing[0]
    else:
        (v0, f0), (v1, f1) = min(pairs, key=lambda pair: min(abs(pair[0][1] - target), abs(pair[1][1] - target)))
    if f1 == f0:
        raise sim.SimulationError(f"vctl moves the frequency nowhere between {v0:.3f} and {v1:.3f} V")
    return float(np.clip(v0 + (target - f0) * (v1 - v0) / (f1 - f0), low, high))


def check_steady(what, rises):
    """The ring's period at the end of a run must match its start within PERIOD_DRIFT."""
    periods = np.diff(rises)
    if periods.size < 10:
        raise sim.SimulationError(f"{what}: {periods.size} whole periods, 10 needed")
    drift = np.mean(periods[-5:]) / np.mean(periods[:5]) - 1
    if abs(drift) > PERIOD_DRIFT:
        raise sim.SimulationError(f"{what}: the period moves {100 * drift:+.2f} % from its first five cycles to its "
                                  f"last five, so the run did not start at steady state")


def check_slope(number, trim, rows):
    """The trim must move its sensor the way outcal assumes, over the codes its search read."""
    if len(rows) < 2:
        raise sim.SimulationError(f"seed {number}: {trim.name} read at {len(rows)} code, two needed for its slope")
    codes = np.array([row["code"] for row in rows])
    difference = np.array([row["input_p"] - row["input_n"] for row in rows])
    slope = np.polyfit(codes, difference, 1)[0]
    print(f"seed{number}_{trim.name}_slope_mv = {slope * 1e3:.4g}")
    if (slope > 0) != trim.rising:
        raise sim.SimulationError(f"seed {number}: {trim.name} moves the sensor the wrong way "
                                  f"({slope * 1e3:.3g} mV a code)")


def quadrature_error(lag_deg):
    """Q's lag behind I less 90 degrees, wrapped into (-180, 180]."""
    error = (lag_deg - 90.0) % 360.0
    return error - 360.0 if error > 180.0 else error


def one_seed(setup, netlist_text, number, svt):
    """Every run of one seed. A seed that can't be measured is returned with its reason, so the
    other seeds still run."""
    result = {"seed": number, "measured": 0, "reason": "", "refused": 0, "refused_by": "", "cpu_s": 0.0}
    seed = None
    try:
        seed = Seed(setup, netlist_text, number, svt)
        before = seed.untrimmed()
        result.update({"untrimmed_ghz": before["frequency"] / 1e9,
                       "ring_quad_deg": quadrature_error(before["ring_lag_deg"])})
        if before["clocks"]:
            result["untrimmed_reason"] = before["clocks"]
            print(f"bench_rbuf: seed {number}: no untrimmed figures ({before['clocks']})", file=sys.stderr)
        else:
            result.update({
                "quad_untrimmed_deg": quadrature_error(before["lag_deg"]),
                "duty_i_untrimmed_pct": 100 * (before["duty_i"] - 0.5),
                "duty_q_untrimmed_pct": 100 * (before["duty_q"] - 0.5),
            })

        # a refused search keeps the middle codes, and the seed is measured there
        outcome = search.calibrate(seed.comparator)
        for trim in search.TRIMS:
            if trim.name in seed.sensor:
                check_slope(number, trim, seed.sensor[trim.name])
        result.update({
            "refused": int(outcome.refused),
            "refused_by": outcome.refused_by,
            "codes": outcome.codes,
            "searches": {f"{name}_chop{chop}": list(found) for (name, chop), found in outcome.searches.items()},
        })

        # codes left at the middle, as a refused search leaves them, are the untrimmed run's own
        if all(code == MIDDLE for code in outcome.codes.values()):
            after = before
        else:
            after = seed.clocks_run("trimmed", outcome.codes)
        if after["clocks"]:
            raise sim.SimulationError(after["clocks"])
        if after["cycles"] < FINAL_CYCLES:
            raise sim.SimulationError(f"trimmed: {after['cycles']} whole cycles, {FINAL_CYCLES} wanted")
        result.update({
            "measured": 1,
            "frequency_ghz": after["frequency"] / 1e9,
            "quad_deg": quadrature_error(after["lag_deg"]),
            "duty_i_pct": 100 * (after["duty_i"] - 0.5),
            "duty_q_pct": 100 * (after["duty_q"] - 0.5),
        })
        if outcome.refused:
            result["reason"] = f"search refused ({outcome.refused_by} ended on a rail code)"
    except (sim.SimulationError, ValueError, KeyError) as error:
        result["reason"] = str(error)
    if seed is not None:
        if hasattr(seed, "map_ghz"):
            result["map_ghz"] = {str(code): value for code, value in seed.map_ghz.items()}
            result[f"code{FIXED_CODE}_ghz"] = seed.map_ghz[FIXED_CODE]
        if hasattr(seed, "dwells"):
            result.update({f"start_{tap}_ghz": frequency / 1e9 for tap, frequency in seed.dwells.items()})
            result.update({"band": seed.band, "vctl": seed.vctl})
        result.update({
            "decisions": {f"{name}_{code}": bits for (name, code), bits in seed.decisions.items()},
            "sensor": seed.sensor,
            "cpu_s": seed.cpu,
        })
        (seed.folder / "result.json").write_text(json.dumps(result, indent=1, default=float))
    return result


SEED_FIGURES = (f"code{FIXED_CODE}_ghz", "band", "start_vmid_ghz", "vctl", "untrimmed_ghz", "ring_quad_deg",
                "quad_untrimmed_deg", "duty_i_untrimmed_pct", "duty_q_untrimmed_pct", "frequency_ghz", "quad_deg",
                "duty_i_pct", "duty_q_pct")


def report(results):
    """Print each seed and the worst of the measured seeds; returns the number of seeds that
    could not be measured."""
    for result in results:
        prefix = f"seed{result['seed']}"
        for key in SEED_FIGURES:
            if key in result:
                print(f"{prefix}_{key} = {result[key]:.5g}")
        for name, code in result.get("codes", {}).items():
            print(f"{prefix}_{name} = {code}")
        print(f"{prefix}_measured = {result['measured']}")
        print(f"{prefix}_refused = {result['refused']}")
        print(f"{prefix}_cpu_s = {result['cpu_s']:.5g}")
        if result["reason"]:
            print(f"bench_rbuf: seed {result['seed']} failed: {result['reason']}", file=sys.stderr)

    # rows over the seeds that could be measured, refused ones at their middle codes
    measured = [result for result in results if result["measured"]]
    failed = [result for result in results if not result["measured"] or result["refused"]]
    untrimmed = [result for result in results if "quad_untrimmed_deg" in result]
    if measured:
        quad = measure.worst([result["quad_deg"] for result in measured])
        duty = measure.worst([value for result in measured for value in (result["duty_i_pct"], result["duty_q_pct"])])
        print(f"quad_err_deg = {abs(quad):.5g}")
        print(f"duty_err_pct = {abs(duty):.5g}")
    if untrimmed:
        worst = measure.worst([result["quad_untrimmed_deg"] for result in untrimmed])
        print(f"quad_err_untrimmed_deg = {abs(worst):.5g}")

    # the ring alone, and the spread of one code across the seeds
    ring = [result["ring_quad_deg"] for result in results if "ring_quad_deg" in result]
    if ring:
        print(f"ring_quad_rms_deg = {float(np.sqrt(np.mean(np.square(ring)))):.5g}")
        print(f"ring_quad_worst_deg = {abs(measure.worst(ring)):.5g}")
    fixed = [result[f"code{FIXED_CODE}_ghz"] for result in results if f"code{FIXED_CODE}_ghz" in result]
    if len(fixed) > 1 and all(np.isfinite(fixed)):
        print(f"code{FIXED_CODE}_spread = {max(fixed) / min(fixed):.5g}")
    print(f"measured_seeds = {len(measured)}")
    print(f"failed_seeds = {len(failed)}")
    print(f"refused_seeds = {sum(result['refused'] for result in results)}")
    print(f"bench_cpu_s = {sum(result['cpu_s'] for result in results):.5g}")
    return len(results) - len(measured)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", default=f"{SEEDS[0]}-{SEEDS[-1]}", help="first-last, for example 1-20")
    parser.add_argument("--jobs", type=int, default=1, help="seeds run at once, one ngspice each")
    options = parser.parse_args(argv)
    first, _, last = options.seeds.partition("-")
    seeds = range(int(first), int(last or first) + 1)
    setup, netlist_text = setup_from_environment()
    svt = mismatch.stated_sigma()
    if options.jobs > 1:
        with multiprocessing.get_context("fork").Pool(options.jobs) as pool:
            results = pool.starmap(one_seed, [(setup, netlist_text, number, svt) for number in seeds])
    else:
        results = [one_seed(setup, netlist_text, number, svt) for number in seeds]
    (setup.folder / "rbuf_seeds.json").write_text(json.dumps(results, indent=1, default=float))
    unmeasured = report(results)
    if unmeasured:
        print(f"bench_rbuf: {unmeasured} of {len(results)} seeds could not be measured", file=sys.stderr)
    return 1 if unmeasured else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, ValueError, KeyError) as error:
        print(f"bench_rbuf: {error}", file=sys.stderr)
        sys.exit(1)
