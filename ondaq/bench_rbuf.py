"""Ring-and-buffer bench: quadrature and duty before and after the output calibration, under mismatch."""

import argparse
import json
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import drive, measure, mismatch, search, sim

SEEDS = (1, 2, 3, 4)

# Band and vctl for 4.5 GHz (N = 18) at each corner, as the loop bench chose them on the
# held-open core in the CI run of 2026-12-22 begun at 18:02, with Kvco over the window.
BANDS = {"tt": (13, 0.261), "ss": (20, 0.232), "ff": (9, 0.353)}
KVCO = {"tt": -0.88e9, "ss": -0.54e9, "ff": -1.73e9}

# Mismatch in the bias block moves ibr, and with it the ring, by up to 15 % (seed 1 ran at
# 3.81 GHz on the tt band), so each seed moves its band and vctl as the band search and the
# loop would. Bands are about 3 % apart.
F_TARGET = 4.5e9
F_TOLERANCE = 0.02
BAND_STEP = 0.03
BAND_TRIES = 4
WINDOW = (0.30, 0.60)

# start from ramped supplies as the loop bench does; the ring holds its frequency from
# about 5.5 ns at ss
RAMP = 100e-12
EN_AT = 0.2e-9
KICK_AT = 3e-9
START = 7e-9

# 1.99 ps, because an exact 2 ps lost the time step at code changes in the ring bench. The
# start, the stepped trims and the comparator runs need no edge timing and take 2.99 ps
# above 0 C, where the loop bench runs the whole core at 3 ps.
STEP = 1.99e-12
COARSE_STEP = {"tt": 2.99e-12, "ss": 2.99e-12, "ff": 1.99e-12}
OPTIONS = ".option method=trap klu rshunt=1e8 abstol=1e-10 itl4=50 itl1=500 cshunt=1e-17"

# Trims stepped one code a slot and read after the buffer has settled. The read window
# must hold two rising edges of the ring at 4.5 GHz less the band tolerance.
CODE_SLOT = 0.6e-9
CODE_SETTLE = 0.15e-9

# comparator runs: one evaluation in each chop state, read a quarter period after the edge
COMP_PERIOD = 0.6e-9
COMP_FIRST = 0.05e-9
CHOP_AT = 0.42e-9
DECISION_DELAY = 0.25e-9
COMP_STOP = 1.0e-9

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


# the bias and split instances, trk at its middle code
def bias_line(enable):
    return f"xbias {enable} ibr ibcp ibbi ibbq ibb3 vlo vtl vmid vth vhi bgood vdd 0 bias_mm"


def split_line(band):
    return (f"xsplit {drive.static_code('band', 5, band)} {drive.static_code('trk', 6, 32)} "
            "bgood ibr vctl vbm vba vbl ibcps vdd 0 split_mm")


@dataclass
class Setup:
    header: Path
    cells: str
    folder: Path
    corner: str
    vdd: float
    band: int
    vctl: float


def code_nets(prefix, width, schedule):
    """The nets of a code, most significant first, and the buffers that drive them.

    Every code keeps its buffers even when it never changes. Tied codes saved a fifth of the
    points' cost, but a run that then drove a code through buffers absent from the snapshot
    needed gmin stepping for its operating point, about 150 CPU-s a run.
    """
    names = " ".join(f"{prefix}{bit}" for bit in reversed(range(width)))
    return names, drive.code_sources(prefix, width, schedule)


def deck(setup, seed_file, band, vctl, title, stop, codes, sel, chop=((0.0, 0),), clock=False, ic=(), start=False,
         vectors=(), data="run.txt", snapshot=None, step=STEP):
    lines = [f"* rbuf {title}", f'.include "{setup.header}"', setup.cells, f'.include "{seed_file}"', OPTIONS]
    if start:
        lines += [f"vdd vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})", f"vdrv vdrv 0 pwl(0 0 {RAMP:.3g} {{vdd}})"]
        enable, driven = code_nets("en", 1, [(0.0, 0), (EN_AT, 1)])
    else:
        lines += ["vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}"]
        enable, driven = code_nets("en", 1, [(0.0, 1)])
    lines += driven + drive.ties()
    lines += [f"vctl vctl 0 {vctl:.5f}"]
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
    lines += [bias_line(enable), split_line(band),
              "xring ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n",
              "+ vbm vba vbl vdd 0 ring8_mm",
              "nibcps ibcps ibcps 0 0 nmos_lvt l=40n nfin=5 asej='5 * ajfin' adej='5 * ajfin' "
              "psej='5 * pjfin + pjend' pdej='5 * pjfin + pjend'"]

    # I and Q buffers with 20 fF of fabric on each output and div2's input on I and Q. The
    # complements need their 20 fF too, because the skew sensor takes ck_ib as I's exact
    # complement: with only dsense on it, ck_ib ran 17 ps ahead of I's complement.
    middle = drive.static_code("strim_i", 4, MIDDLE)
    lines += [f"xbufi ph1p ph1n {nets['dtrim_i']} {middle} ibbi ck_i ck_ib vdd 0 cml2cmos_i",
              f"xbufq ph5p ph5n {nets['dtrim_q']} {nets['strim_q']} ibbq ck_q ck_qb vdd 0 cml2cmos_q",
              "xdiv2 ck_i tie_one ck_half ck_halfb vdd 0 div2",
              "xdivdummy ck_q 0 dummyq dummyqb vdd 0 div2",
              "cfabric_i ck_i 0 20f", "cfabric_ib ck_ib 0 20f", "cfabric_q ck_q 0 20f", "cfabric_qb ck_qb 0 20f"]

    # stage 3's path to modedet loads the ring as in the core
    lines += ["xbuf3 ph3p ph3n vdd 0 0 0 vdd 0 0 0 ibb3 ck_3 ck_3b vdd 0 cml2cmos",
              "xdiv3dummy ck_3 0 dummy3 dummy3b vdd 0 div2",
              "cfabric3 ck_3 0 20f",
              "xmodedet ck_i ck_q ck_3 mode vdd 0 modedet"]

    # sensor and comparator, whose output drives a flip-flop's worth of load
    lines += [f"xsense ck_i ck_ib ck_q ck_qb {nets['sel']} {nets['chop']} vsp vsn vdd 0 dsense_mm",
              f"xcomp vsp vsn {nets['cmpclk']} cmpout vdd 0 comp_mm",
              "xcmpload 0 vdd cmpout cmpout_load INVx1_ASAP7_75t_R"]

    if start:
        lines += [f"ikick 0 ph1p pulse(0 20u {KICK_AT:.3g} 10p 10p 20p 1)", ".ic v(xsplit.hold)=0",
                  f".tran {step:.4g} {stop:.6g} {stop - 4 * step:.6g} {step:.4g} uic"]
    else:
        for k in range(0, len(ic), 12):
            lines.append(".ic " + " ".join(ic[k:k + 12]))
        lines.append(f".tran {step:.4g} {stop:.6g} 0 {step:.4g}")
    lines += [".control"]
    if snapshot:
        lines += ["run", "rusage all", "set filetype=ascii", f"write {snapshot}"]
    else:
        lines += [*sim.save_lines(vectors), "run", "rusage all", *sim.wrdata_lines(data, vectors)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_snapshot(path):
    """The last point of an ascii raw file, as {node: volts} for the voltage nodes."""
    text = Path(path).read_text()
    head, _, values = text.partition("Values:")
    names = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+(\S+)\s*$", head.partition("Variables:")[2])
    if not names or not values.strip():
        raise sim.SimulationError(f"{Path(path).name} holds no values")
    count = len(names)
    numbers = values.split()
    points = len(numbers) // (count + 1)
    if points < 1:
        raise sim.SimulationError(f"{Path(path).name} holds no whole point")
    last = numbers[(points - 1) * (count + 1):points * (count + 1)]
    state = {}
    for (index, name, kind), value in zip(names, last[1:]):
        if kind == "voltage":
            node = name[2:-1] if name.startswith("v(") else name
            state[node.lower()] = float(value)
    if len(state) < 100:
        raise sim.SimulationError(f"snapshot holds only {len(state)} nodes")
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
# each average is fed through two paths, whose mean is what it settles to
SENSOR_NAMES = ["mux_p", "mux_p2", "mux_n", "mux_n2", "avg1_p", "avg1_n", "ph1p", "ph1n"]
SENSOR = [f"v(xsense.{name})" for name in SENSOR_NAMES[:6]] + ["v(ph1p)", "v(ph1n)"]


class Seed:
    """Every run of one seed: start, untrimmed, stepped trims, comparator decisions, final."""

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
        self.coarse = COARSE_STEP.get(setup.corner, STEP)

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

    def start(self):
        self.run(self.deck("start", START, self.codes({}), 0, start=True, snapshot="snapshot.raw",
                           step=self.coarse), "start")
        self.state = read_snapshot(self.folder / "snapshot.raw")

        # without bgood the split keeps pulling vba down and the ring never settles
        bgood = self.state.get("bgood")
        if bgood is None:
            raise sim.SimulationError("the snapshot holds no bgood")
        if bgood < self.setup.vdd / 2:
            raise sim.SimulationError(f"bgood at {bgood:.3g} V at the end of the start, band {self.band}: the bias "
                                      f"block never released vba, which was {self.state.get('vba', float('nan')):.3g} V")

    def untrimmed(self):
        """Start at the corner's band, then move band and vctl until the ring runs near 4.5 GHz.

        A band is started only once: when the next band has been tried already, vctl moves
        instead, and a run from the same snapshot takes the new vctl since its source is fresh.
        """
        self.band, self.vctl = self.setup.band, self.setup.vctl
        self.frequency = (1 - 5 * F_TOLERANCE) * F_TARGET
        low, high = (share * self.setup.vdd for share in WINDOW)
        tried, started = set(), False
        for attempt in range(BAND_TRIES):
            if not started:
                self.start()
                tried.add(self.band)
                started = True
            found = self.clocks_run("untrimmed", {})
            error = found["frequency"] / F_TARGET - 1
            self.frequency = (1 - F_TOLERANCE) * min(found["frequency"], F_TARGET)
            print(f"seed{self.seed}_try{attempt}_band = {self.band}")
            print(f"seed{self.seed}_try{attempt}_vctl = {self.vctl:.4g}")
            print(f"seed{self.seed}_try{attempt}_frequency_ghz = {found['frequency'] / 1e9:.5g}")
            if abs(error) <= F_TOLERANCE:
                if found["cycles"] < FINAL_CYCLES:
                    raise sim.SimulationError(f"untrimmed: {found['cycles']} whole cycles, {FINAL_CYCLES} wanted")
                return found
            band = int(np.clip(self.band + round(-np.log1p(error) / np.log1p(BAND_STEP)), 0, 31))
            if band not in tried:
                self.band, started = band, False
                continue
            vctl = float(np.clip(self.vctl - error * F_TARGET / KVCO[self.setup.corner], low, high))
            if vctl == self.vctl:
                break
            self.vctl = vctl
        raise sim.SimulationError(f"{found['frequency'] / 1e9:.4g} GHz after {attempt + 1} tries, "
                                  f"band {self.band}, vctl {self.vctl:.3f} V")

    def codes(self, chosen, trim=None, schedule=None):
        codes = {name: [(0.0, chosen.get(name, MIDDLE))] for name in TRIM_NETS}
        if trim is not None:
            codes[trim] = schedule
        return codes

    def clocks_run(self, name, chosen, sel=0):
        """Frequency and steadiness from the ring itself, then the clocks' figures over whole
        cycles. A buffer that does not switch at these codes leaves only the ring's figures and
        the reason in "clocks"."""
        stop = FINAL_SETTLE + (FINAL_CYCLES + 2.5) / self.frequency
        data = f"{name}.txt"
        self.run(self.deck(name, stop, self.codes(chosen), sel, ic=ic_from(self.state),
                           vectors=CLOCKS + RING, data=data), name)
        t, wave = sim.read_wrdata(self.folder / data, CLOCK_NAMES + RING_NAMES)
        ring = wave["ph1p"] - wave["ph1n"]
        first, last = whole_periods(t, ring, 0.0, FINAL_SETTLE, stop)
        rises = measure.crossings(t, ring, 0.0, "rise", first, last)
        check_steady(f"{name} run", rises)
        cycles = min(rises.size - 2, FINAL_CYCLES)
        found = {"frequency": measure.frequency(t, ring, 0.0, rises[1], rises[1 + cycles]), "cycles": cycles,
                 "clocks": ""}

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

    def stepped(self, trim, chosen):
        """The trim through its 16 codes, one slot each, the sensor's mux outputs averaged per code."""
        schedule = [(k * CODE_SLOT, k) for k in range(16)]
        stop = 16 * CODE_SLOT
        data = f"step_{trim.name}.txt"
        half = self.setup.vdd / 2
        preset = {f"xsense.{node}": half for node in ("avg1_p", "avg_p", "avg1_n", "avg_n")}
        self.run(self.deck(f"step {trim.name}", stop, self.codes(chosen, trim.name, schedule), trim.sel,
                           ic=ic_from(self.state, preset), vectors=CLOCKS + SENSOR, data=data, step=self.coarse),
                 f"step_{trim.name}")
        t, wave = sim.read_wrdata(self.folder / data, CLOCK_NAMES + SENSOR_NAMES)
        # Means over whole periods of the ring itself, since a buffer may stop switching at
        # an end code; the clock figures of each code are only for the record.
        ring = wave["ph1p"] - wave["ph1n"]
        rows = []
        for code in range(16):
            first, last = whole_periods(t, ring, 0.0, code * CODE_SLOT + CODE_SETTLE, (code + 1) * CODE_SLOT)
            means = {name: mean_over(t, wave[name], first, last) for name in SENSOR_NAMES[:6]}
            means["input_p"] = (means["mux_p"] + means["mux_p2"]) / 2
            means["input_n"] = (means["mux_n"] + means["mux_n2"]) / 2
            try:
                figures = clock_figures(t, wave, half, first - 0.5 / self.frequency, last + 0.5 / self.frequency)
            except ValueError:
                figures = {"duty_i": float("nan"), "duty_q": float("nan"), "lag_deg": float("nan"),
                           "frequency": float("nan")}
            rows.append({"code": code, **means, **figures})
        self.sensor[trim.name] = rows
        return rows

    def comparator(self, trim, chop, code, chosen):
        key = (trim.name, code)
        if trim.name not in self.sensor:
            check_slope(self.seed, trim, self.stepped(trim, chosen))
        if key not in self.decisions:
            row = self.sensor[trim.name][code]
            preset = {"xsense.avg1_p": row["input_p"], "xsense.avg_p": row["input_p"],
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
                level = float(np.interp(rise + DECISION_DELAY, t, wave["cmpout"]))
                if abs(level - half) < 0.3 * self.setup.vdd:
                    raise sim.SimulationError(f"{name}: comparator output at {level:.3f} V, no decision")
                bits.append(int(level > half))
            self.decisions[key] = bits
        return self.decisions[key][chop]


def setup_from_environment(folder=None):
    header, netlist, folder = sim.context(folder)
    corner = sim.corner_name()
    if corner not in BANDS:
        raise sim.SimulationError(f"no band for corner {corner}")
    band, vctl = BANDS[corner]
    cells = sim.cells_text(netlist, folder, (drive.BUFFER, drive.TIE_HIGH, drive.TIE_LOW, "INVx1_ASAP7_75t_R"))
    return Setup(header, cells, folder, corner, sim.header_vdd(header), band, vctl), mismatch.netlist_text(netlist)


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
    """The trim must move its sensor the way outcal assumes."""
    difference = np.array([row["input_p"] - row["input_n"] for row in rows])
    slope = np.polyfit(np.arange(16), difference, 1)[0]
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
        result.update({"band": seed.band, "vctl": seed.vctl})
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
        result.update({
            "refused": int(outcome.refused),
            "refused_by": outcome.refused_by,
            "codes": outcome.codes,
            "searches": {f"{name}_chop{chop}": list(found) for (name, chop), found in outcome.searches.items()},
        })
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
        result.update({
            "decisions": {f"{name}_{code}": bits for (name, code), bits in seed.decisions.items()},
            "sensor": seed.sensor,
            "cpu_s": seed.cpu,
        })
        (seed.folder / "result.json").write_text(json.dumps(result, indent=1, default=float))
    return result


SEED_FIGURES = ("band", "vctl", "frequency_ghz", "quad_untrimmed_deg", "duty_i_untrimmed_pct", "duty_q_untrimmed_pct",
                "quad_deg", "duty_i_pct", "duty_q_pct")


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
    print(f"measured_seeds = {len(measured)}")
    print(f"failed_seeds = {len(failed)}")
    print(f"refused_seeds = {sum(result['refused'] for result in results)}")
    print(f"bench_cpu_s = {sum(result['cpu_s'] for result in results):.5g}")
    return len(results) - len(measured)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", default=f"{SEEDS[0]}-{SEEDS[-1]}", help="first-last, for example 1-20")
    options = parser.parse_args(argv)
    first, _, last = options.seeds.partition("-")
    seeds = range(int(first), int(last or first) + 1)
    setup, netlist_text = setup_from_environment()
    print(f"corner_band = {setup.band}")
    print(f"corner_vctl = {setup.vctl}")
    svt = mismatch.stated_sigma()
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
