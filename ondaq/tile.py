"""Cycle-level model of the analog tile that ondaq_ctrl drives, around the sampled loop."""

import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ondaq import model, sim, tile_data

F_REF = model.F_REF
PERIOD = 1 / F_REF

# Band map, levels, trk sweep and pump current a code at each corner, and the band map at any
# crossing of temperature and supply, as the ring and model benches measured them.
# tests/cases/tile_gains.json names the runs.
DATA = tile_data.load()
CORNERS = tuple(DATA["corners"])

# Reference string taps of the bias block, as fractions of vdd (vtl to vth is 98 mV at 0.7 V)
TAPS = {"vlo": 0.30, "vtl": 0.38, "vmid": 0.45, "vth": 0.52, "vhi": 0.60}

SCHEMATICS = Path(__file__).resolve().parent.parent / "xschem"
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# the pump's compliance: it stops pushing vctl this close to either rail
PUMP_HEADROOM = 0.05

# trk scales ibr by +-12 % over its 63 steps (the split's trim units), each step slewed through
# about 1 us. The tile takes the frequency against trk from the ring bench's sweep instead.
TRK_SPAN = 0.24
TRK_SLEW_S = 1e-6

# slow mode at 0.75 of the fast frequency (design review, DR10)
SLOW_RATIO = 0.75

# dsense gain: a clock against its complement gives 2 vdd a unit of duty, and the skew
# gates 4 vdd/360 a degree. The trims move 10 % of duty and 16 degrees over 16 codes.
DUTY_STEP = 0.10 / 16
SKEW_STEP_DEG = 16 / 16

# frc codes (cp) and dsense selections
FORCED = {1: "vlo", 2: "vmid", 3: "vhi"}
SENSED = {0: "duty_i", 1: "duty_q", 2: "skew", 3: "skew"}

# reference cycles from en to bgood (bias start-up and its settling detector)
BGOOD_CYCLES = 50

# a decision taken this soon after a trim, sel or chop change reads an unsettled sensor
SENSE_SETTLE_CYCLES = 4


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SPICE_SCALE.get(found.group(2), 1.0)


@functools.cache
def bias_string(path=SCHEMATICS / "bias.sch"):
    """The reference string's total resistance (ohm, before rfac) and the shares of vdd at vlo,
    vmid and vhi, from the .param line of the bias block's schematic."""
    lines = re.findall(r"\.param\s+([^\"\n]*)", Path(path).read_text())
    values = dict(pair.split("=", 1) for line in lines for pair in line.split() if "=" in pair)
    names = {"vlo": "tap_lo", "vmid": "tap_mid", "vhi": "tap_hi"}
    missing = [name for name in ("rstring", *names.values()) if name not in values]
    if missing:
        raise ValueError(f"{path} gives no {', '.join(missing)}")
    shares = {tap: spice_number(values[name]) for tap, name in names.items()}
    return spice_number(values["rstring"]), shares


@functools.cache
def loop_filter(path=SCHEMATICS / "lpf.sch"):
    """R1, C1 and C2 before the corner's rfac and cfac, from the filter's schematic."""
    text = Path(path).read_text()
    values = {}
    for name in ("R1", "C1", "C2"):
        found = re.search(rf"\bname={name} value=\\{{([^*}}]+)\*[rc]fac\\}}", text)
        if not found:
            raise ValueError(f"{path} gives no value of {name}")
        values[name.lower()] = spice_number(found.group(1))
    return values


def process_corner(name):
    """The process corner of a corner or crossing name."""
    crossing = DATA.get("crossings", {}).get(name)
    return name if crossing is None else crossing["corner"]


def corner_data(name):
    """A corner's data, or a crossing's supply, levels and band map over its corner's data."""
    if name in DATA["corners"]:
        return DATA["corners"][name]
    crossing = DATA.get("crossings", {}).get(name)
    if crossing is None:
        raise KeyError(f"no tile data at corner or crossing {name}")
    # The crossing's own trk sweep and pump were not run, so those stay the corner's.
    return {**DATA["corners"][crossing["corner"]], **{key: crossing[key] for key in ("vdd", "levels", "f_ghz")}}


def band_frequency(corner, code, end):
    """Ring frequency (Hz) at a band code with vctl at vlo, vmid or vhi, from the band map."""
    return corner_data(corner)["f_ghz"][end][code] * 1e9


def pump_unit(corner):
    """The pump's unit current in A (Icp = unit x (48 + code)) at the search's bias point, and
    where it comes from."""
    data = corner_data(corner)
    if "icp_unit_ua" in data:
        return data["icp_unit_ua"] * 1e-6, "self-biased pump"
    # Tile data from runs of the former pump, whose current was code x icp_per_code: its current
    # at code 16 stands in for the ratio's middle until runs of the self-biased pump are in.
    return model.ICP_MIDDLE * data["icp_per_code_ua"] * 1e-6 / model.RATIO_UNITS, "former pump at code 16"


@functools.cache
def trk_curve(corner):
    sweep = corner_data(corner)["trk_ghz"]
    codes = sorted(int(code) for code in sweep)
    return np.array(codes, dtype=float), np.array([sweep[str(code)] for code in codes]) / sweep["32"]


def trk_factor(corner, trk):
    """Frequency at trk against trk 32, straight between the codes of the ring bench's sweep."""
    return float(np.interp(trk, *trk_curve(corner)))


@dataclass
class Sensor:
    """dsense and comp. Each error is what the trims must cancel, at the middle code 8:
    duty in units of duty (0.01 is 1 %), skew in degrees with Q late. In chop state 0 a
    higher dtrim lowers vsp - vsn and a higher strim raises it, as the buffer draws them."""
    duty_i: float = 0.0
    duty_q: float = 0.0
    skew: float = 0.0
    offset: float = 0.0

    def difference(self, vdd, selected, codes):
        """vsp - vsn with chop at 0."""
        if selected == "skew":
            return 4 * vdd / 360 * (SKEW_STEP_DEG * (codes["strimq"] - 8) - self.skew)
        code = codes["dtrimi"] if selected == "duty_i" else codes["dtrimq"]
        error = self.duty_i if selected == "duty_i" else self.duty_q
        return 2 * vdd * (error - DUTY_STEP * (code - 8))

    def decide(self, vdd, selected, chop, codes):
        """comp's out: 1 when its inputs, swapped by chop, read positive past its offset."""
        difference = self.difference(vdd, selected, codes)
        return int((-difference if chop else difference) + self.offset > 0)

    def ideal(self, vdd, selected):
        """The code that leaves the least error, as a real number."""
        if selected == "skew":
            return 8 + self.skew / SKEW_STEP_DEG
        error = self.duty_i if selected == "duty_i" else self.duty_q
        return 8 + error / DUTY_STEP


@dataclass
class Tile:
    """Bias, ring, dividers, pump and filter, modedet, dsense and comparators at one corner.

    cycle() takes ondaq_ctrl's outputs once a reference cycle and gives its inputs and the
    half period of ck_div for the next cycle. While frc forces vctl, the tap drives vctl
    through the string's Thevenin resistance, so C1 follows it through that and R1. If hold
    is low meanwhile, the pfd runs on ck_div and the pump's current flows into the string
    too, which the sampled loop of ondaq/model.py carries with the string in it. Once frc is
    released the sampled loop carries vctl alone. The filter is lpf.sch's and the string
    bias.sch's, with the corner's passive spread. The pump's current is its unit times
    (48 + icp), scaled by the ring's current against the search's, so it follows trk and vctl
    as the mirror of the ring's reference does. The core's ripple counter counts ck_half
    while count_run is high and holds 0 while count_rstn is low.
    """
    corner: str = "tt"
    seed: int = 1
    jump_code: int | None = None       # band at which the ring falls into the slow mode
    jump_flagged: bool = True          # modedet reads the slow mode
    band_scale: dict = field(default_factory=dict)   # code: frequency factor
    fine_scale: dict = field(default_factory=dict)   # code: factor on the fine range
    drift: float = 1.0                 # temperature and supply factor on the frequency
    held_ratio: float | None = None    # closed loop held at this ratio of the target
    vtl_offset: float = 0.0
    vth_offset: float = 0.0
    sensor: Sensor = field(default_factory=Sensor)
    exact_forcing: bool = False        # vctl on the tap at once while frc forces it
    string_pump: bool = True           # the pump drives the string while frc forces and hold is low

    def __post_init__(self):
        data = corner_data(self.corner)
        self.vdd = data["vdd"]
        passives = sim.CORNERS[process_corner(self.corner)]
        self.rfac, self.cfac = passives["rfac"], passives["cfac"]
        self.rstring, self.shares = bias_string()
        parts = loop_filter()
        self.r1, self.c1, self.c2 = parts["r1"] * self.rfac, parts["c1"] * self.cfac, parts["c2"] * self.cfac
        self.levels = dict(data["levels"])
        self.pump_unit, self.pump_source = pump_unit(self.corner)
        self.half_edges = 0.0
        self.counter_cleared = True
        self.random = np.random.default_rng(self.seed)
        self.en_cycles = 0
        self.slow = False
        self.trk_slewed = 32.0
        self.trk_seen = (None, 1.0)
        self.vctl = self.plate = self.levels["vmid"]
        self.loop = None
        self.forced_loop = None
        self.loop_icp = None
        self.n = 18
        self.codes = {}
        self.last_change = -100
        self.cycles = 0
        self.cmpclk = 0
        self.cmpout = 0
        self.unsettled_decisions = 0

    # ring

    def fast_frequency(self, band, vctl, trk=None):
        """Fast-mode frequency at a band, the slewed trk (or trk) and vctl: straight between vlo,
        vmid and vhi, and on along the end slopes outside them."""
        v_lo, v_mid, v_hi = (self.levels[end] for end in ("vlo", "vmid", "vhi"))
        f_lo, f_mid, f_hi = (band_frequency(self.corner, band, end) for end in ("vlo", "vmid", "vhi"))
        vctl = min(max(vctl, 0.0), self.vdd)
        if vctl < v_mid:
            f = f_lo + (f_mid - f_lo) * (vctl - v_lo) / (v_mid - v_lo)
        else:
            f = f_mid + (f_hi - f_mid) * (vctl - v_mid) / (v_hi - v_mid)
        f = f_mid + (f - f_mid) * self.fine_scale.get(band, 1.0)

        # the slewed trk holds within a cycle, where this runs many times
        trk = self.trk_slewed if trk is None else trk
        if trk != self.trk_seen[0]:
            self.trk_seen = (trk, trk_factor(self.corner, trk))
        f *= self.trk_seen[1]
        return f * self.band_scale.get(band, 1.0) * self.drift

    def frequency(self, vctl=None):
        band = self.codes.get("band", 0)
        f = self.fast_frequency(band, self.vctl if vctl is None else vctl)
        if self.slow:
            f *= SLOW_RATIO
        if self.held_ratio is not None and self.loop is not None:
            f = self.held_ratio * self.n * F_REF
        return f

    def kvco(self, band):
        """Kvco over vlo to vhi at a band, Hz/V (negative)."""
        vlo, vhi = self.levels["vlo"], self.levels["vhi"]
        return (self.fast_frequency(band, vhi) - self.fast_frequency(band, vlo)) / (vhi - vlo)

    # pump

    def current_ratio(self, band, vctl):
        """The ring's reference current against the search's (vmid, trk 32), from f ~ I**EXPONENT.
        The drift moves the frequency at a fixed current, so it cancels here."""
        searched = self.fast_frequency(band, self.levels["vmid"], trk=model.TRK_MIDDLE)
        return (self.fast_frequency(band, vctl) / searched) ** (1 / model.EXPONENT)

    def pump_current(self, icp_code, vctl=None):
        band = self.codes.get("band", 0)
        vctl = self.levels["vmid"] if vctl is None else vctl
        return self.pump_unit * (model.RATIO_BASE + icp_code) * self.current_ratio(band, vctl)

    def gains(self, icp_code):
        """The loop's gains at the search's bias point."""
        return model.Gains(n=self.n, icp=self.pump_current(icp_code),
                           kvco=self.kvco(self.codes.get("band", 0)),
                           r1=self.r1, c1=self.c1, c2=self.c2, f_vco=self.frequency, vctl0=self.levels["vmid"])

    # forced vctl

    def string_resistance(self, tap):
        """The string's Thevenin resistance at a tap, ohm."""
        share = self.shares[tap]
        return self.rstring * self.rfac * share * (1 - share)

    def force(self, tap, outputs):
        """One cycle with frc tying vctl to a tap."""
        level = self.levels[tap]
        if self.exact_forcing:
            self.forced_loop = None
            self.vctl = self.plate = level
            return
        resistance = self.string_resistance(tap)
        if not (self.string_pump and outputs["rstn"] and not outputs["hold"]):
            # the pfd is held in reset (or ck_div stopped), and starts afresh when hold falls
            self.forced_loop = None
            self.plate, self.vctl, _ = model.string_step(self.r1, self.c1, self.c2, level, resistance,
                                                         self.plate, self.vctl, PERIOD)
            return

        loop = self.forced_loop
        if loop is None or loop.gains.n != self.n:
            gains = self.gains(outputs["icp"])
            gains.rails = (PUMP_HEADROOM, self.vdd - PUMP_HEADROOM)
            loop = self.forced_loop = model.SampledLoop(gains, self.vctl)
            loop.v1 = self.plate
            loop.string = (level, resistance)
            loop.gains.icp = self.pump_current(outputs["icp"], loop.vctl)
            loop.cycle(ref_shift_s=self.random.uniform(-0.45, 0.45) * PERIOD)
        else:
            loop.string = (level, resistance)
            loop.gains.icp = self.pump_current(outputs["icp"], loop.vctl)
            loop.cycle()
        self.plate, self.vctl = loop.v1, loop.v2

    # one reference cycle

    def cycle(self, outputs):
        """outputs: ondaq_ctrl's outputs by name. Returns (inputs by name, ck_div half period in s or None)."""
        self.cycles += 1
        previous = self.codes
        self.codes = dict(outputs)
        sensed = ("dtrimi", "dtrimq", "strimq", "sel", "chop")
        if any(previous.get(name) != outputs[name] for name in sensed):
            self.last_change = self.cycles

        # bias
        self.en_cycles = self.en_cycles + 1 if outputs["en"] else 0
        bgood = int(self.en_cycles >= BGOOD_CYCLES)

        # ring mode: the slow mode holds until the band is back at 0
        band = outputs["band"]
        if self.jump_code is not None and band >= self.jump_code and outputs["en"]:
            self.slow = True
        if band == 0 or not outputs["en"]:
            self.slow = False

        # trk, slewed
        self.trk_slewed += (outputs["trk"] - self.trk_slewed) * (1 - np.exp(-PERIOD / TRK_SLEW_S))

        # dividers
        self.n = 2 * (6 + outputs["msel"])

        # vctl: at vmid until the bias is up, forced through the string, or carried by the loop
        forced = FORCED.get(outputs["frc"])
        if not bgood or (forced is None and not outputs["rstn"]):
            self.loop = self.forced_loop = None
            self.vctl = self.plate = self.levels[forced or "vmid"]
        elif forced is not None:
            self.loop = None
            self.force(forced, outputs)
        else:
            self.forced_loop = None
            if self.loop is None or self.loop_icp != outputs["icp"] or self.loop.gains.n != self.n:
                # release with ck_div at a random phase against the reference
                self.loop = model.SampledLoop(self.gains(outputs["icp"]), self.vctl)
                self.loop.v1 = self.plate
                self.loop_icp = outputs["icp"]
                self.loop.cycle(ref_shift_s=self.random.uniform(-0.45, 0.45) * PERIOD)
            else:
                self.loop.gains.icp = self.pump_current(outputs["icp"], self.loop.vctl)
                self.loop.cycle()
            # the pump cannot take vctl past its rails
            low, high = PUMP_HEADROOM, self.vdd - PUMP_HEADROOM
            if not low <= self.loop.vctl <= high:
                self.loop.vctl = min(max(self.loop.vctl, low), high)
            self.vctl, self.plate = self.loop.vctl, self.loop.v1

        # comparators on vctl, clocked by the reference
        vctl_lo = int(self.vctl < self.levels["vtl"] + self.vtl_offset)
        vctl_hi = int(self.vctl > self.levels["vth"] + self.vth_offset)

        # modedet
        mode = int(self.slow and self.jump_flagged)

        # dsense and comp, decided on cmpclk's rising edge
        if outputs["cmpclk"] and not self.cmpclk:
            if self.cycles - self.last_change < SENSE_SETTLE_CYCLES:
                self.unsettled_decisions += 1
            selected = SENSED[outputs["sel"]]
            self.cmpout = self.sensor.decide(self.vdd, selected, outputs["chop"], outputs)
        self.cmpclk = outputs["cmpclk"]

        running = outputs["en"] and outputs["rstn"] and bgood

        # ripple counter on ck_half, from a random phase at its release
        if not outputs["count_rstn"]:
            self.half_edges, self.counter_cleared = 0.0, True
        else:
            if self.counter_cleared:
                self.half_edges, self.counter_cleared = self.random.uniform(), False
            if outputs["count_run"] and running:
                self.half_edges += self.frequency() / 2 * PERIOD
        half_count = int(self.half_edges) % (1 << model.COUNTER_BITS)

        half = self.n / self.frequency() / 2 if running else None
        inputs = dict(bgood=bgood, mode=mode, cmpout=self.cmpout, vctl_lo=vctl_lo, vctl_hi=vctl_hi,
                      half_count=half_count)
        return inputs, half
