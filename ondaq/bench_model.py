"""Model bench: loop gains from block runs at the corner, then bandwidth, peaking, jitter and lock."""

import json
import os
import re
import resource
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from . import bench_band, bench_loop, bench_pump, bench_ring, drive, measure, model, sim, tile, tile_data

F_REF = model.F_REF
T_REF = 1 / F_REF
# div2 and div69 give even N only
TARGETS = {n: n * F_REF for n in (12, 14, 16, 18)}
WINDOW = bench_loop.WINDOW
BW_LIMITS = (8e6, 12e6)

# The held-open core is read at the bias block's five taps. bandsearch counts at vlo and vhi,
# and tracking holds the locked vctl between vtl and vth, so the loop's bandwidth is judged at
# INNER_POINTS slopes across vtl to vth.
LEVEL_NAMES = ("vlo", "vtl", "vmid", "vth", "vhi")
LEVELS = tuple(tile.TAPS[name] for name in LEVEL_NAMES)
INNER_POINTS = 9

# Ring map at vmid, every other code for 2.5 ns, to aim the core's bands; the odd codes are
# interpolated. The core runs about 6 % faster than the ring alone at the same code and vctl,
# so the aim starts from that ratio.
MAP_STEP_NS = 2.5
MAP_CODES = list(range(0, 31, 2)) + [31]
CORE_OVER_RING = 1.06

# Held-open core: vctl at vmid while the ring starts, then a plateau at each of vlo, vmid and
# vhi for every band, read over its last READ seconds. Between bands the code steps up one
# code every CODE_STEP, as the sequencer moves it. The ring holds its frequency from about
# 4 ns below 0 C and 5.5 ns at 125 C, so cold runs start their plateaus sooner.
FIRST_PLATEAU = 5.8e-9
COLD_FIRST_PLATEAU = 4.6e-9
PLATEAU = 0.9e-9
READ = 0.6e-9
CODE_STEP = 0.1e-9
CODE_SETTLE = 0.3e-9
CORE_VECTORS = ["v(ck_i)", "v(ck_div)", "v(mode)"]

# Drift case: Kvco at the far end of the temperature and supply ranges from vlo and vhi
ENDS = {"cold": (-40.0, 0.735), "hot": (125.0, 0.665)}

# pump transfer: two cycles on time, then one skew a cycle (ck_div's edge minus the reference's)
PUMP_WARMUP = 2
PUMP_CYCLES = [0.0] * PUMP_WARMUP + [x * 1e-12 for x in (0, -400, -20, -5, 5, 20, 400)]

# ISF: small charge kicks into ph1p, spaced by a golden-ratio share of the period on top of
# whole cycles, so that their phases spread over the cycle
KICKS = 28
KICK_CHARGE = 0.05e-15
KICK_WIDTH = 5e-12
KICK_GAP_CYCLES = 2.618
ISF_START = 3.0e-9
ISF_STEP = 1e-12
ISF_HARMONICS = 4
ISF_VECTORS = ["v(ph1p)", "v(ph1n)", "v(ph8p)", "v(ph8n)", "v(ph6p)", "v(ph6n)", "v(vbl)", "v(vbm)", "v(vba)"]
ISF_COLUMNS = ["ph1p", "ph1n", "ph8p", "ph8n", "ph6p", "ph6n", "vbl", "vbm", "vba"]

# Line sensitivity: after the kicks the same run moves the ring's side of each bias line by
# +-LINE_STEP through a source in series with it, one segment each after a plain one, and
# reads the frequency over the end of every segment. The split's side stays where it was.
LINES = ("vbm", "vba", "vbl")
LINE_STEP = 2e-3
LINE_SEGMENT = 2.5e-9
LINE_SETTLE = 1.0e-9
LINE_EDGE = 20e-12

# .noise of the bias lines from 1 kHz to 1 GHz, ten points a decade
LINE_NOISE_POINTS = 10

# .noise at bias points of the cycle, with the outputs held by a large inductor (a short at
# DC, open at every frequency of interest)
BIAS_POINTS = 8
HOLD_HENRY = 1e6
WHITE_AT = 1e9
RING_NODES = 16

# The jitter row is read where the limits say, and the ISF and .noise runs only there
LIMITS = sim.ROOT / "signoff" / "ondaq.limits.toml"
JITTER_ROW = "jitter"

# Noise groups of the bias lines. The split's devices are told apart by their nets: the trk
# slew resistor and its bypass switches, the replica and its amplifier, a V-to-I with its
# gate on vctl and the resistor at its source, and every other mirror, switch and inverter.
SLEW_NETS = {"nt", "ibc", "ibs"}
REPLICA_NETS = {"rep", "repm", "repa", "mir", "tail"}
VTOI_NETS = {"vx", "vd"}
INSTANCE_GROUPS = {"xbias": "bias", "xring": "ring_loads"}
SHARE_ORDER = ("ring", "pump", "r1", "slew_rc", "replica", "mirrors", "bias", "vtoi", "ring_loads", "other",
               "div_pfd", "dead_zone")

# divider and PFD edge noise: kT/C on each switching node (an assumed 1 fF) over ck_div's slope
SWITCHING_NODES = 12
NODE_CAPACITANCE = 1e-15

# tracking: one trk step of 0.4 % of the frequency, slewed through an RC of 1 us
TRK_STEP = 0.004
TRK_TAU = 1e-6
TRK_INTERVAL = 1024

MODEL_SETTLE = (10e-12, 20)


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def worst_bandwidth(values):
    """The bandwidth furthest outside the window, or nearest its edge."""
    low, high = BW_LIMITS
    return min(values, key=lambda bw: min(bw - low, high - bw))


# ring map and band aim

def ring_map(setup):
    vmid = WINDOW[1] * setup.vdd
    found = bench_band.band_map(setup.header, setup.netlist, setup.folder, [vmid], codes=MAP_CODES,
                                step_ns=MAP_STEP_NS, name="ringmap")[vmid]
    setup.costs["ringmap"] = {"cpu_s": found["cpu_s"], "points": found["points"]}
    mapped = np.array(found["f_ghz"]) * 1e9
    usable = np.isfinite(mapped)
    if usable.sum() < 2:
        raise sim.SimulationError("the ring map has fewer than two oscillating codes")
    return np.interp(np.arange(32), np.array(MAP_CODES)[usable], mapped[usable])


def aim(frequencies, target, ratio):
    usable = np.where(np.isfinite(frequencies))[0]
    return int(usable[np.argmin(np.abs(frequencies[usable] * ratio - target))])


# held-open core with the band stepped between plateaus

def core_plan(codes, levels, first):
    """vctl wave, code schedule and the read windows [(code, level index, start, stop)]."""
    points, schedule, reads = [(0.0, levels[len(levels) // 2])], [(0.0, codes[0])], []
    moment = first
    for index, code in enumerate(codes):
        if index:
            previous = codes[index - 1]
            steps = range(previous + 1, code + 1) if code > previous else [code]
            for step in steps:
                schedule.append((moment, step))
                moment += CODE_STEP
            moment += CODE_SETTLE
        for level_index, level in enumerate(levels):
            points += [(moment, points[-1][1]), (moment + 20e-12, level)]
            reads.append((code, level_index, moment + PLATEAU - READ, moment + PLATEAU))
            moment += PLATEAU
    wave = " ".join(f"{x:.6g} {y:.6g}" for x, y in points)
    return wave, schedule, reads, moment


def driven_band(deck, codes, schedule, release):
    """core_deck holds the band on tie cells; here kit buffers step it instead."""
    fixed = drive.static_code("band", 5, codes[0])
    reset = "rstn" if release is not None else "tie_zero"
    old = f"xcore ref en {reset} {fixed} "
    if deck.count(old) != 1:
        raise sim.SimulationError("the core instance is not laid out as expected; the band can't be driven")
    lines = "\n".join(drive.code_sources("band", 5, schedule))
    return deck.replace(old, f"{lines}\nxcore ref en {reset} band4 band3 band2 band1 band0 ")


def core_run(setup, codes, name, levels=None, dividers=True):
    """Frequencies of the held-open core at each code and level, and with dividers the lag of
    ck_div behind ck_i and ck_div's slope."""
    levels = levels or [share * setup.vdd for share in LEVELS]
    first = COLD_FIRST_PLATEAU if sim.header_temp(setup.header) < 0 else FIRST_PLATEAU
    wave, schedule, reads, stop = core_plan(codes, levels, first)
    release = first if dividers else None
    deck = bench_loop.core_deck(setup, "held open, band stepped", codes[0], stop, vctl_wave=wave, release=release,
                                vectors=CORE_VECTORS, data=f"{name}.txt")
    setup.run(driven_band(deck, codes, schedule, release), name)
    t, waves = sim.read_wrdata(setup.folder / f"{name}.txt", ["ck_i", "ck_div", "mode"])
    level = setup.vdd / 2
    found = {}
    for code, level_index, start, end in reads:
        found.setdefault(code, [None] * len(levels))[level_index] = short_frequency(t, waves["ck_i"], level, start,
                                                                                     end)
        if np.mean(waves["mode"][(t >= start) & (t <= end)]) > level:
            raise sim.SimulationError(f"{name}: the held-open core reads the slow mode at band {code}")
    if not dividers:
        return levels, found, None, None

    div_edges = measure.crossings(t, waves["ck_div"], level, "rise", start=release + 1e-9)
    clock = measure.crossings(t, waves["ck_i"], level, "rise", start=release)
    slope = ck_div_slope(t, waves["ck_div"], setup.vdd, div_edges)
    return levels, found, divider_lag(clock, div_edges), slope


def divider_lag(clock, div_edges, longest=1e-9):
    """ck_div's lag behind the ck_i edge that ends its count.

    Each ck_div edge gives its lag only modulo the ring period around it, and the lag can be
    longer than a period (at ss it is about one 4.5 GHz period). The edges fall in bands of
    different periods, so the lag up to longest that agrees best with every edge is taken.
    """
    readings = []
    for edge in div_edges:
        before = clock[clock < edge]
        if before.size >= 2:
            readings.append((edge - before[-1], before[-1] - before[-2]))
    if not readings:
        raise sim.SimulationError("ck_div never rose after the dividers' release")
    readings = np.array(readings)

    def misfit(lag):
        phase = (lag - readings[:, 0]) / readings[:, 1]
        return float(np.sum(((phase + 0.5) % 1.0 - 0.5) ** 2 * readings[:, 1] ** 2))

    candidates = [lag + k * period for lag, period in readings for k in range(int(longest / period) + 1)
                  if lag + k * period <= longest]
    best = min(candidates, key=lambda lag: (round(misfit(lag) * 1e24, 3), lag))
    return float(best)


def short_frequency(t, wave, level, start, stop):
    """Frequency from rising and falling crossings in a window of one to two periods."""
    estimates = []
    for edge in ("rise", "fall"):
        try:
            found = measure.crossings(t, wave, level, edge, start=start, stop=stop)
        except ValueError:
            continue
        if found.size >= 2:
            estimates.append((found.size - 1) / (found[-1] - found[0]))
    if not estimates:
        raise sim.SimulationError(f"no full period of ck_i between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.mean(estimates))


def ck_div_slope(t, wave, vdd, edges):
    slopes = []
    for edge in edges[:8]:
        k = np.searchsorted(t, edge)
        if 0 < k < t.size:
            slopes.append((wave[k] - wave[k - 1]) / (t[k] - t[k - 1]))
    if not slopes:
        raise sim.SimulationError("no ck_div edge to read its slope from")
    return float(np.median(slopes))


def tuning(fit, levels):
    """f(vctl) through the three points, carried on with the end slopes outside the window so
    that it keeps its sign where the parabola would turn."""
    low, high = levels[0], levels[-1]
    slope = np.polyder(fit)

    def frequency(vctl):
        if vctl < low:
            return float(np.polyval(fit, low) + np.polyval(slope, low) * (vctl - low))
        if vctl > high:
            return float(np.polyval(fit, high) + np.polyval(slope, high) * (vctl - high))
        return float(np.polyval(fit, vctl))
    return frequency


def fit_band(levels, frequencies, target, n):
    """bandsearch's view of a band (bracket, counts at vlo and vhi, icp code) and the loop's
    (lock vctl, local Kvco, and the slopes across vtl to vth).

    levels and frequencies run vlo, vtl, vmid, vth, vhi. A cubic through the five points gives
    the slopes; with three points it is a parabola.
    """
    if len(levels) not in (3, 5) or len(frequencies) != len(levels):
        raise ValueError(f"a band needs three or five levels, not {len(levels)} with {len(frequencies)} frequencies")
    fit = np.polyfit(levels, frequencies, min(3, len(levels) - 1))
    slope = np.polyder(fit)
    window_kvco = (frequencies[-1] - frequencies[0]) / (levels[-1] - levels[0])
    brackets = min(frequencies) <= target <= max(frequencies)
    middle = levels[len(levels) // 2]
    shifted = fit.copy()
    shifted[-1] -= target
    roots = [root.real for root in np.roots(shifted) if abs(root.imag) < 1e-9]
    inside = [root for root in roots if levels[0] <= root <= levels[-1]]
    if inside:
        vctl = min(inside, key=lambda root: abs(root - middle))
    else:
        # no lock point in the window: the nearer end stands for it
        vctl = levels[0] if abs(frequencies[0] - target) < abs(frequencies[-1] - target) else levels[-1]
    inner = levels[1:-1] if len(levels) == 5 else levels
    points = np.linspace(inner[0], inner[-1], INNER_POINTS)
    spread = model.count_spread(n, frequencies[0], frequencies[-1])
    return {"fit": fit, "window_kvco": window_kvco, "brackets": brackets, "vctl": float(vctl),
            "kvco": float(np.polyval(slope, vctl)), "frequencies": list(frequencies), "spread": spread,
            "icp_code": model.icp_code(spread), "inner": points, "inner_kvco": np.polyval(slope, points)}


def choose_bands(setup, ring):
    """One core run for the three bands aimed from the ring map; a band that misses its bracket
    is moved and checked once more in a second run."""
    ratios = {n: CORE_OVER_RING for n in TARGETS}
    codes = {n: aim(ring, target, CORE_OVER_RING) for n, target in TARGETS.items()}
    bands, lag, slope = {}, None, None
    for attempt in range(2):
        wanted = sorted({codes[n] for n in TARGETS if n not in bands})
        # the dividers run in the first run only, since a second one can end before ck_div's first edge
        levels, found, lag_now, slope_now = core_run(setup, wanted, f"core{attempt}", dividers=attempt == 0)
        lag, slope = lag if lag is not None else lag_now, slope if slope is not None else slope_now
        for n, target in TARGETS.items():
            if n in bands:
                continue
            band = fit_band(levels, found[codes[n]], target, n) | {"code": codes[n], "levels": levels}
            if band["brackets"] or attempt == 1:
                bands[n] = band
                continue

            # re-aim with the ratio seen at vmid, at least one code towards the target
            ratios[n] = found[codes[n]][len(levels) // 2] / ring[codes[n]]
            towards = 1 if max(found[codes[n]]) < target else -1
            aimed = aim(ring, target, ratios[n])
            moved = aimed if (aimed - codes[n]) * towards > 0 else int(np.clip(codes[n] + towards, 0, 31))
            if moved == codes[n]:
                # already on the end code: no band brackets the target
                bands[n] = band
                continue
            codes[n] = moved
        if all(n in bands for n in TARGETS):
            break
    return {n: bands[n] for n in TARGETS}, lag, slope


def window_response(gains, slopes, currents=None):
    """Bandwidth and peaking of the loop at each of the local slopes (Hz/V) across the window,
    with the pump current at each point when currents is given.

    The ring's frequency falls as vctl rises, and the loop only closes with that sign. Where a
    tuning curve turns, a slope of the other sign feeds back positively and the loop runs
    away, so such a point counts as no bandwidth, and its peaking as None.
    """
    if len(slopes) == 0:
        raise ValueError("no slopes to judge the loop at")
    if currents is None:
        currents = [gains.icp] * len(slopes)
    if len(currents) != len(slopes):
        raise ValueError(f"{len(currents)} pump currents for {len(slopes)} slopes")
    found = []
    for slope, current in zip(slopes, currents):
        if slope >= 0:
            found.append((0.0, None))
        else:
            moved = vars(gains) | {"kvco": float(slope), "icp": float(current)}
            found.append(model.bandwidth_peaking(model.Gains(**moved)))
    return found


def pump_current(points, vtl, vth, per_code_vtl, per_code_vth, code):
    """Icp at each vctl in points, from the pump's current a code read at vtl and at vth,
    straight between them and held at the nearer value outside."""
    if not vth > vtl:
        raise ValueError(f"vth ({vth!r}) must lie above vtl ({vtl!r})")
    if not (per_code_vtl > 0 and per_code_vth > 0):
        raise ValueError("the pump's current a code must be positive at vtl and vth")
    return code * np.interp(np.asarray(points, dtype=float), [vtl, vth], [per_code_vtl, per_code_vth])


def edge_codes(spread):
    """bandsearch's icp code for the count spread, and for the spread one edge off either way."""
    sign = 1.0 if spread >= 0 else -1.0
    return {"nominal": model.icp_code(spread), "more": model.icp_code(spread + sign),
            "less": model.icp_code(spread - sign)}


def worst_peaking(responses):
    """The largest peaking, unbounded where the slope crosses zero: as the loop gain falls to
    zero, so does the damping."""
    if not responses:
        raise ValueError("no responses to take the peaking from")
    if any(peaking is None for _, peaking in responses):
        return float("inf")
    return max(peaking for _, peaking in responses)


def end_header(setup, temperature, vdd):
    """The corner's header with temperature and supply moved to one end of their ranges."""
    path = setup.folder / f"header_{temperature:+.0f}C.spice"
    # These two lines come after the corner's header and override its .temp and vdd.
    path.write_text(f'.include "{setup.header}"\n.temp {temperature:g}\n.param vdd={vdd:g}\n')
    return path


def end_kvco(setup, code, temperature, vdd, name):
    """Window Kvco of one band at another temperature and supply, from vlo and vhi."""
    other = bench_loop.Setup(end_header(setup, temperature, vdd), setup.netlist, setup.cells, setup.folder, vdd,
                             step=bench_loop.COLD_STEP if temperature < 0 else bench_loop.MAX_STEP,
                             costs=setup.costs)
    levels = [WINDOW[0] * vdd, WINDOW[2] * vdd]
    levels, found, _, _ = core_run(other, [code], name, levels=levels, dividers=False)
    return (found[code][1] - found[code][0]) / (levels[1] - levels[0]), found[code]


# pump transfer with the bias block's ibcp

def skew_wave(vdd):
    """ck_div's stand-in: rising PUMP_OFFSETS from the reference's edge, one a cycle after two on time."""
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(PUMP_CYCLES):
        rise = 1e-9 + cycle * T_REF + offset
        points += [(rise, 0.0), (rise + drive.EDGE, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + drive.EDGE, 0.0)]
    return "pwl(" + " ".join(f"{x:.6g} {y:.4g}" for x, y in points) + ")"


def bias_instance(netlist):
    """The bias block with each port on a node of its own name, fed from the pump's supply.
    Ports are read from the netlist so that taps added to the block need no change here."""
    ports = bench_ring.subckt_lines(netlist, "bias")[0].split()[2:]
    nodes = {"vdd": "vcp", "vss": "0"}
    return "xbias " + " ".join(nodes.get(port, port) for port in ports) + " bias"


def pump_deck(setup, code, vhold, data):
    vdd = setup.vdd
    held = bench_pump.static_inputs(code, 0, 0)
    codes = " ".join("one" if held[name] else "zero" for name in bench_pump.PUMP_PORTS.split()[4:])
    stop = 1e-9 + len(PUMP_CYCLES) * T_REF - T_REF / 4
    edge = drive.EDGE
    lines = ["* PFD and pump transfer with the bias block", f'.include "{setup.header}"', setup.cells,
             # Trap rings on the pump's switched nodes until the step collapses, so this deck uses gear.
             bench_pump.OPTIONS, ".option method=gear",
             f"vdrv vdrv 0 {bench_pump.RAMP}", f"vpfd vpfd 0 {bench_pump.RAMP}", f"vcp vcp 0 {bench_pump.RAMP}",
             *drive.bit_source("en", [(0.0, 0), (bench_loop.EN_AT, 1)]),
             bias_instance(setup.netlist),
             "rload_ibr ibr 0 10k", "rload_ibbi ibbi 0 10k", "rload_ibbq ibbq 0 10k", "rload_ibb3 ibb3 0 10k",
             f"vhold vctl 0 {vhold:.5f}",
             f"vref_src ref_src 0 pulse(0 {{vdd}} 1n {edge} {edge} {T_REF / 2 - edge:.6g} {T_REF:.6g})",
             f"xref_buf 0 vdrv ref_src ref {drive.BUFFER}",
             f"vfb_src fb_src 0 {skew_wave(vdd)}",
             f"xfb_buf 0 vdrv fb_src fb {drive.BUFFER}",
             *bench_pump.levels(), "xpfd ref fb up upb dn dnb vpfd 0 pfd",
             f"xcp up upb dn dnb {codes} ibcp vctl vlo vmid vhi vcp 0 cp",
             ".control", f"tran 0.5p {stop:.6g} 0 {bench_pump.MAX_STEP:.3g}",
             *sim.wrdata_lines(data, ["i(vhold)", "v(up)", "v(dn)"]),
             "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_transfer(setup, code, vhold, name):
    """Icp from the widest skews, the dead zone from the narrow ones, and the reset pulse's width,
    with vctl held at vhold."""
    setup.run(pump_deck(setup, code, vhold, f"{name}.txt"), name)
    t, columns = sim.read_wrdata(setup.folder / f"{name}.txt", ["i_out", "up", "dn"])
    charge = {}
    for cycle, offset in enumerate(PUMP_CYCLES):
        if cycle < PUMP_WARMUP:
            continue
        start = 1e-9 + cycle * T_REF - T_REF / 2
        inside = (t >= start) & (t <= start + T_REF)
        if np.count_nonzero(inside) < 10:
            raise sim.SimulationError(f"pump: cycle {cycle} has too few points")
        charge[offset] = float(np.trapezoid(columns["i_out"][inside], t[inside]))

    # the net charge is -Icp*skew (ck_div late gives up, which sinks current from vctl)
    zero = charge[0.0]
    wide = [-(charge[offset] - zero) / offset for offset in charge if abs(offset) >= 100e-12]
    icp = float(np.mean(wide))
    if not icp > 0:
        raise sim.SimulationError(f"pump: the transfer's slope gives Icp = {icp * 1e6:.2f} uA")
    gains = {offset: -(charge[offset] - zero) / offset / icp for offset in charge if offset}
    dead = max([abs(offset) for offset, gain in gains.items() if gain < 0.5], default=0.0)

    # reset pulse: up's width in the first on-time cycle
    start = 1e-9 + PUMP_WARMUP * T_REF - T_REF / 2
    level = setup.vdd / 2
    rise = measure.crossings(t, columns["up"], level, "rise", start=start, stop=start + T_REF)
    fall = measure.crossings(t, columns["up"], level, "fall", start=rise[0])
    figures = {"icp_ua": icp * 1e6, "dead_zone_ps": dead * 1e12, "reset_ps": (fall[0] - rise[0]) * 1e12,
               "static_offset_ps": zero / icp * 1e12,
               "gain_small_rel": min(gain for offset, gain in gains.items() if abs(offset) <= 5e-12)}
    return icp, figures


# ISF and line sensitivity: the ring alone, kicked, then its bias lines stepped

def line_segments(start, segment=LINE_SEGMENT, step=LINE_STEP):
    """[(line or None, step on it, start, stop)]: a plain segment, then each line up and down."""
    plan = [(None, 0.0)] + [(line, sign * step) for line in LINES for sign in (1, -1)]
    return [(line, delta, start + k * segment, start + (k + 1) * segment) for k, (line, delta) in enumerate(plan)]


def step_wave(line, segments, edge=LINE_EDGE):
    """The series source's wave on one line: its own segments' steps, zero elsewhere."""
    points = [(0.0, 0.0)]
    for name, delta, start, stop in segments:
        if name != line:
            continue
        points += [(start, 0.0), (start + edge, delta), (stop - edge, delta), (stop, 0.0)]
    return "pwl(" + " ".join(f"{x:.9g} {y:.6g}" for x, y in points) + ")"


def split_ring_lines(text):
    """The deck with the ring's gates on vbm_ring, vba_ring and vbl_ring in place of the lines."""
    lines = text.splitlines()
    rings = [k for k, line in enumerate(lines) if line.split()[:1] == ["xring"]]
    if len(rings) != 1:
        raise sim.SimulationError(f"the ring deck has {len(rings)} ring instances, not one")
    fields = lines[rings[0]].split()
    if any(fields.count(line) != 1 for line in LINES):
        raise sim.SimulationError("the ring instance does not carry vbm, vba and vbl once each")
    lines[rings[0]] = " ".join(f"{field}_ring" if field in LINES else field for field in fields)
    return "\n".join(lines)


def isf_deck(setup, code, vctl, period, name):
    text, data = bench_band.deck(setup.header, setup.netlist, setup.folder, [(0.0, code)], vctl, 1.0, name)
    kicks, points, moment = [], [(0.0, 0.0)], ISF_START
    for _ in range(KICKS):
        moment += KICK_GAP_CYCLES * period
        kicks.append(moment)
        height = KICK_CHARGE / KICK_WIDTH
        points += [(moment, 0.0), (moment + 1e-12, height), (moment + KICK_WIDTH - 1e-12, height),
                   (moment + KICK_WIDTH, 0.0)]
    kicked = moment + 3 * period
    segments = line_segments(kicked)
    stop = segments[-1][3]
    wave = " ".join(f"{x:.9g} {y:.6g}" for x, y in points)
    lines = []
    for line in split_ring_lines(text).splitlines():
        if line.startswith("tran "):
            line = f"tran 0.5p {stop:.6g} 0 {ISF_STEP:.3g}"
        elif line.startswith("save "):
            line = "save " + " ".join(ISF_VECTORS)
        elif line.startswith("wrdata "):
            line = f"wrdata {name}.txt " + " ".join(ISF_VECTORS)
        elif line.startswith(".control"):
            lines.append(f"ikicks vss ph1p pwl({wave})")
            lines += [f"vstep_{bias} {bias}_ring {bias} {step_wave(bias, segments)}" for bias in LINES]
        lines.append(line)
    return "\n".join(lines) + "\n", kicks, kicked, segments


def line_sensitivity(t, clock, segments, settle=LINE_SETTLE):
    """Fractional frequency per volt on each stepped line, (f_up - f_down)/(step_up - step_down)/f,
    with f read over the plain segment. Each segment is read from settle after its start."""
    readings = {}
    for line, delta, start, stop in segments:
        try:
            frequency = measure.frequency(t, clock, 0.0, start + settle, stop)
        except ValueError as error:
            raise sim.SimulationError(f"no frequency with {line or 'no line'} stepped {delta * 1e3:+.1f} mV: "
                                      f"{error}") from None
        readings.setdefault(line, []).append((delta, frequency))
    if None not in readings:
        raise ValueError("no plain segment to refer the steps to")
    base = readings.pop(None)[0][1]
    found = {"f_hz": base}
    for line, pairs in readings.items():
        pairs = sorted(pairs)
        if len(pairs) < 2 or pairs[0][0] == pairs[-1][0]:
            raise ValueError(f"line {line} needs steps of two sizes")
        (low, f_low), (high, f_high) = pairs[0], pairs[-1]
        found[line] = (f_high - f_low) / (high - low) / base
    return found


def impulse_sensitivity(setup, code, vctl, f_core):
    """Phase shift per unit charge (rad/C) against the kick's phase in the cycle (0 to 1, from
    ph1's differential rising crossing), the stage-1 waveforms over one free cycle, and the
    ring's fractional frequency per volt on each bias line."""
    period = CORE_OVER_RING / f_core
    text, kicks, kicked, segments = isf_deck(setup, code, vctl, period, "isf")
    setup.run(text, "isf")
    t, waves = sim.read_wrdata(setup.folder / "isf.txt", ISF_COLUMNS)
    clock = waves["ph1p"] - waves["ph1n"]
    rises = measure.crossings(t, clock, 0.0, "rise", start=ISF_START - 2 * period, stop=kicked)

    # Each crossing is fitted as start + m*P plus the shifts of the kicks before it, skipping
    # the two cycles after each kick while its amplitude settles.
    kicks = np.array(kicks)
    index = np.arange(rises.size)
    count = np.searchsorted(kicks, rises)
    since = rises - np.concatenate([[-np.inf], kicks])[count]
    usable = since > 1.5 * period
    matrix = np.column_stack([np.ones(usable.sum()), index[usable]]
                             + [(count[usable] > k).astype(float) for k in range(kicks.size)])
    solution, *_ = np.linalg.lstsq(matrix, rises[usable] - rises[0], rcond=None)
    fitted_period, shifts = solution[1], solution[2:]
    residual = float(np.std(matrix @ solution - (rises[usable] - rises[0])))

    before = [rises[rises < kick][-1] for kick in kicks]
    phases = ((kicks + KICK_WIDTH / 2 - np.array(before)) / fitted_period) % 1.0
    gamma = -2 * np.pi * shifts / fitted_period / KICK_CHARGE

    # one free cycle before the first kick, for the bias points
    cycle_start = rises[rises < kicks[0] - period][-1]
    cycle = {name: waves[name] for name in ISF_COLUMNS}
    return {"phases": phases, "gamma": gamma, "period": fitted_period, "residual": residual, "t": t,
            "waves": cycle, "cycle_start": cycle_start, "lines": line_sensitivity(t, clock, segments)}


def fourier_fit(phases, values, harmonics=ISF_HARMONICS):
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * phases), np.sin(2 * np.pi * k * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)

    def evaluate(x):
        x = np.asarray(x, dtype=float)
        total = np.full_like(x, coefficients[0])
        for k in range(1, harmonics + 1):
            total += coefficients[2 * k - 1] * np.cos(2 * np.pi * k * x) + coefficients[2 * k] * np.sin(2 * np.pi * k * x)
        return total
    return evaluate


# device noise at the cycle's bias points

def dcell_noise_deck(setup, bias, name):
    """One dcell frozen at a point of the cycle: inputs from sources, outputs held through large
    inductors, and the noise current into outp referred through a test source there."""
    lines = ["* dcell noise at a bias point of the cycle", f'.include "{setup.header}"',
             sim.cells_text(setup.netlist, setup.folder).rstrip(),
             "vdd vdd 0 {vdd}", f"vctl vctl 0 {bias['vctl']:.6g}"]
    for node in ("inp", "inn", "auxp", "auxn", "vbm", "vba", "vbl"):
        lines.append(f"v{node} {node} 0 {bias[node]:.6g}")
    for node in ("outp", "outn"):
        lines += [f"v{node}_set {node}_set 0 {bias[node]:.6g}", f"l{node} {node}_set {node} {HOLD_HENRY:g}"]
    lines += ["xcell inp inn auxp auxn outp outn vbm vba vbl vdd 0 dcell",
              "itest 0 outp dc 0 ac 1",
              ".control", "noise v(outp) itest dec 4 1k 10g", "setplot noise1", "set wr_singlescale",
              f"wrdata {name}.txt inoise_spectrum", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_noise(setup, isf, vctl):
    """S_phi of the free-running ring (rad^2/Hz) from the ISF and .noise at BIAS_POINTS points."""
    t, waves, period = isf["t"], isf["waves"], isf["period"]
    start = isf["cycle_start"]
    gamma = fourier_fit(isf["phases"], isf["gamma"])
    points = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    averages = {name: float(np.mean(waves[name][(t >= start) & (t <= start + period)]))
                for name in ("vbl", "vbm", "vba")}

    # stage 1: main inputs from stage 8 and auxiliary from stage 6, both crossed
    frequency, spectra = None, []
    for index, phase in enumerate(points):
        moment = start + phase * period
        value = {name: float(np.interp(moment, t, waves[name])) for name in ISF_COLUMNS[:6]}
        bias = {"inp": value["ph8n"], "inn": value["ph8p"], "auxp": value["ph6n"], "auxn": value["ph6p"],
                "outp": value["ph1p"], "outn": value["ph1n"], "vctl": vctl} | averages
        name = f"noise{index}"
        setup.run(dcell_noise_deck(setup, bias, name), name)
        data = np.loadtxt(setup.folder / f"{name}.txt", skiprows=0, ndmin=2)
        if data.shape[1] < 2 or not np.all(np.isfinite(data[:, 1])):
            raise sim.SimulationError(f"{name}: no noise spectrum")
        # ngspice gives the spectrum as a density in A/sqrt(Hz)
        frequency, density = data[:, 0], data[:, 1] ** 2
        spectra.append(density)
    spectra = np.array(spectra)
    weights = gamma(points)

    def white(spectrum):
        return float(np.interp(np.log10(WHITE_AT), np.log10(frequency), spectrum))

    white_levels = np.array([white(spectrum) for spectrum in spectra])
    white_part = float(np.mean(weights ** 2 * white_levels))

    def density(f):
        f = np.atleast_1d(np.asarray(f, dtype=float))
        flicker = np.array([np.clip(np.interp(np.log10(f), np.log10(frequency), spectrum) - level, 0, None)
                            for spectrum, level in zip(spectra, white_levels)])
        upconverted = np.mean(weights[:, None] * np.sqrt(flicker), axis=0) ** 2
        return RING_NODES * (white_part + upconverted) / (2 * np.pi * f) ** 2

    return density, {"gamma_rms": float(np.sqrt(np.mean(gamma(np.linspace(0, 1, 256, endpoint=False)) ** 2))),
                     "gamma_dc": float(np.mean(gamma(np.linspace(0, 1, 256, endpoint=False)))),
                     "white_a2_per_hz": float(np.mean(white_levels))}


def wired(netlist, cell, instance, nodes):
    """An instance of one of our cells with each port on nodes[port]. Ports are read from the
    netlist, so a port added to the cell fails here until the deck says where it goes."""
    ports = bench_ring.subckt_lines(netlist, cell)[0].split()[2:]
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise sim.SimulationError(f"{cell} has ports that the noise deck does not wire: {' '.join(missing)}")
    return f"{instance} " + " ".join(nodes[port] for port in ports) + f" {cell}"


def bias_nodes(supply="vdd"):
    """The bias block on, its unused outputs into resistors and the taps on their own nodes."""
    nodes = {port: port for port in ("ibr", "ibcp", "ibbi", "ibbq", "ibb3", "vlo", "vtl", "vmid", "vth", "vhi",
                                     "bgood")}
    return nodes | {"en": "tie_one", "vdd": supply, "vss": "0"}


OPERATING_NODES = ("vbm", "vba", "vbl", "ibr", "bgood")
BIAS_LOADS = ["rload_ibbi ibbi 0 10k", "rload_ibbq ibbq 0 10k", "rload_ibb3 ibb3 0 10k"]


def split_nodes(band, trk):
    """The split at a fixed band and trk through tie cells, bgood from the bias block."""
    nodes = {f"band{bit}": "tie_one" if (band >> bit) & 1 else "tie_zero" for bit in range(5)}
    nodes |= {f"trk{bit}": "tie_one" if (trk >> bit) & 1 else "tie_zero" for bit in range(6)}
    return nodes | {"bgood": "bgood", "ibr": "ibr", "vbm": "vbm", "vba": "vba", "vbl": "vbl", "vctl": "vctl",
                    "ibcp": "ibcps", "vdd": "vdd", "vss": "0"}


def line_noise_deck(setup, band, vctl, common, sensitivity, name):
    """Bias and split as drawn, with the ring's gates on their lines, and the ring's fractional
    frequency noise as the output: the three lines weighted by their sensitivities.

    The ring's phases sit on sources at their common level, so the ring is a load on the lines
    and nothing more. Its own noise is counted by the dcell runs.
    """
    lines = ["* bias line noise", f'.include "{setup.header}"',
             sim.cells_text(setup.netlist, setup.folder, extra_kit=[drive.TIE_HIGH, drive.TIE_LOW]).rstrip(),
             f'.include "{sim.ROOT / "spice" / "ring8.spice"}"',
             # KLU is left out because it breaks .noise.
             ".option rshunt=1e12 abstol=1e-10",
             "vdd vdd 0 {vdd}", "vring vring 0 {vdd}", "vdrv vdrv 0 {vdd}", f"vctl vctl 0 {vctl:.6g}",
             *drive.ties(),
             wired(setup.netlist, "bias", "xbias", bias_nodes()), *BIAS_LOADS, "rload_ibcp ibcp 0 10k",
             wired(setup.netlist, "split", "xsplit", split_nodes(band, model.TRK_MIDDLE)), "rload_ibcps ibcps 0 10k",
             "xring " + " ".join(bench_band.PHASES) + " vbm vba vbl vring 0 ring8"]
    lines += [f"v{phase} {phase} 0 {common:.6g}" for phase in bench_band.PHASES]

    # fractional frequency: sensitivity-weighted sum of the lines
    lines += [f"esum_vbm sum_vbm 0 vbm 0 {sensitivity['vbm']:.6g}",
              f"esum_vba sum_vba sum_vbm vba 0 {sensitivity['vba']:.6g}",
              f"esum_vbl sum sum_vba vbl 0 {sensitivity['vbl']:.6g}",
              # .noise needs an input source, and only the output noise is read, so it drives nothing
              "vnoise_in noise_in 0 dc 0 ac 1",
              ".control", "op", *[f"let line_{node} = v({node})" for node in OPERATING_NODES],
              "print " + " ".join(f"line_{node}" for node in OPERATING_NODES),
              # A summary every point makes ngspice keep each device's share as a vector of its own.
              f"noise v(sum) vnoise_in dec {LINE_NOISE_POINTS} 1k 1g 1", "setplot noise1", "set filetype=ascii",
              f"write {name}.raw", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_ascii_raw(path):
    """The vectors of an ngspice ASCII raw file as {name: array}, the scale first."""
    path = Path(path)
    if not path.exists():
        raise sim.SimulationError(f"{path.name} was not written")
    text = path.read_text(errors="replace")
    head, found, body = text.partition("Values:")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    if not (found and count and points):
        raise sim.SimulationError(f"{path.name} is not an ASCII raw file")
    count, points = int(count.group(1)), int(points.group(1))
    listed = re.split(r"(?m)^Variables:\s*$", head)
    names = [fields[1] for fields in (line.split() for line in listed[-1].splitlines())
             if len(fields) >= 3 and fields[0].isdigit()] if len(listed) == 2 else []
    if len(names) != count:
        raise sim.SimulationError(f"{path.name}: {len(names)} variable names where it declares {count}")
    try:
        values = np.array(body.split(), dtype=float)
    except ValueError:
        raise sim.SimulationError(f"{path.name}: a value that is not a number") from None
    if values.size != points * (count + 1) or points < 2:
        raise sim.SimulationError(f"{path.name}: {values.size} numbers for {points} points of {count} vectors")
    table = values.reshape(points, count + 1)
    if np.any(table[:, 0] != np.arange(points)):
        raise sim.SimulationError(f"{path.name}: the points are not numbered in order")
    vectors = {}
    for k, name in enumerate(names):
        vectors.setdefault(name, table[:, k + 1])
    return vectors


def device_noise(vectors, prefix="onoise_"):
    """Each device's output noise density from a .noise run's vectors: a device's total is the
    vector that no other vector's name continues with an underscore (its parts do)."""
    names = [name for name in vectors if name.startswith(prefix) and name != f"{prefix}spectrum"]
    totals = {}
    for name in names:
        if not any(name.startswith(other + "_") for other in names if other != name):
            totals[name[len(prefix):]] = vectors[name]
    if not totals:
        raise sim.SimulationError("the noise run lists no device's noise")
    return totals


def split_groups(lines):
    """Noise group of each device of the split, from its nets."""
    devices = []
    for line in lines[1:]:
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            continue
        devices.append((fields[0].lower(), [node.lower() for node in fields[1:]]))
    vtoi_sources = {nodes[2] for name, nodes in devices if name[0] == "n" and nodes[1] == "vctl"} - {"vdd", "vss"}
    groups = {}
    for name, nodes in devices:
        if name[0] == "n":
            drain, gate, source = nodes[:3]
            if gate == "vctl" or {drain, gate, source} & VTOI_NETS:
                groups[name] = "vtoi"
            elif {drain, source} <= SLEW_NETS:
                groups[name] = "slew_rc"
            elif {drain, gate, source} & REPLICA_NETS:
                groups[name] = "replica"
            else:
                groups[name] = "mirrors"
        elif name[0] == "r":
            ends = set(nodes[:2])
            if ends & SLEW_NETS:
                groups[name] = "slew_rc"
            elif ends & vtoi_sources:
                groups[name] = "vtoi"
            else:
                groups[name] = "mirrors"
    return groups


def group_of(device, groups):
    """The noise group of a device named as ngspice names it (type letter, instances, device)."""
    parts = device.lower().split(".")
    if len(parts) < 3:
        return "other"
    if parts[1] == "xsplit" and len(parts) == 3:
        return groups.get(parts[2], "mirrors")
    return INSTANCE_GROUPS.get(parts[1], "other")


def grouped_noise(totals, groups):
    """{group: power density} summed over the devices of each group."""
    found = {}
    for device, density in totals.items():
        group = group_of(device, groups)
        found[group] = found.get(group, 0.0) + np.asarray(density, dtype=float) ** 2
    return found


def line_noise(setup, band, vctl, common, sensitivity):
    """The ring's fractional frequency noise from the bias lines, as {group: S_y(f) callable}, and
    the operating point of the lines."""
    name = "line_noise"
    text, values = setup.run(line_noise_deck(setup, band, vctl, common, sensitivity, name), name)
    vectors = read_ascii_raw(setup.folder / f"{name}.raw")
    frequency, total = vectors["frequency"], vectors["onoise_spectrum"] ** 2
    found = grouped_noise(device_noise(vectors), split_groups(bench_ring.subckt_lines(setup.netlist, "split")))
    summed = sum(found.values())
    if not np.allclose(summed, total, rtol=0.02, atol=0):
        raise sim.SimulationError(f"{name}: the devices' noise adds to {np.sqrt(summed[0]):.3g}, the output reads "
                                  f"{np.sqrt(total[0]):.3g} at {frequency[0]:g} Hz")

    def density(spectrum):
        logged = np.log10(np.clip(spectrum, 1e-300, None))
        return lambda f: 10 ** np.interp(np.log10(np.asarray(f, dtype=float)), np.log10(frequency), logged)
    missing = [node for node in OPERATING_NODES if f"line_{node}" not in values]
    if missing:
        raise sim.SimulationError(f"{name}: no operating point printed for {' '.join(missing)}")
    operating = {node: values[f"line_{node}"] for node in OPERATING_NODES}
    return {group: density(spectrum) for group, spectrum in found.items()}, operating


def pump_noise_deck(setup, code):
    vdd = setup.vdd
    held = bench_pump.static_inputs(code, 1, 1)
    nodes = " ".join("one" if held[name] else "zero" for name in bench_pump.PUMP_PORTS.split())
    lines = ["* pump noise with up and dn both on, ibcp from the bias block", f'.include "{setup.header}"',
             setup.cells,
             # The operating point fails at -40 C without the shunt and the looser abstol. KLU
             # is left out because it breaks .noise.
             ".option rshunt=1e12 abstol=1e-10",
             "vdrv vdrv 0 {vdd}", "vcp vcp 0 {vdd}", *drive.ties(),
             *bench_pump.levels(),
             wired(setup.netlist, "bias", "xbias", bias_nodes("vcp")), *BIAS_LOADS, "rload_ibr ibr 0 10k",
             f"vset vset 0 {WINDOW[1] * vdd:.5f}", f"lhold vset vctl {HOLD_HENRY:g}",
             f"xcp {nodes} ibcp vctl vlo vmid vhi vcp 0 cp", "itest 0 vctl dc 0 ac 1",
             ".control", "noise v(vctl) itest dec 4 1k 10g", "setplot noise1", "set wr_singlescale",
             "wrdata pump_noise.txt inoise_spectrum", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_noise(setup, code, reset_s):
    """The pump's noise current while up and dn overlap, gated by the reset pulse each cycle."""
    setup.run(pump_noise_deck(setup, code), "pump_noise")
    data = np.loadtxt(setup.folder / "pump_noise.txt", ndmin=2)
    frequency, spectrum = data[:, 0], data[:, 1] ** 2
    duty = reset_s / T_REF
    white = float(np.interp(np.log10(WHITE_AT), np.log10(frequency), spectrum))

    def density(f):
        level = np.interp(np.log10(np.asarray(f, dtype=float)), np.log10(frequency), spectrum)
        return duty ** 2 * np.clip(level - white, 0, None) + duty * white
    return density


# jitter

def jitter_corners(path=LIMITS, row=JITTER_ROW):
    """The corners at which the limits read the jitter row."""
    path = Path(path)
    if not path.exists():
        raise sim.SimulationError(f"no limits file at {path}")
    with open(path, "rb") as stream:
        limits = tomllib.load(stream)
    rows = [spec for spec in limits.get("spec", []) if spec.get("name") == row]
    if len(rows) != 1:
        raise sim.SimulationError(f"the limits hold {len(rows)} rows named {row}, not one")
    corners = rows[0].get("corners") or [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise sim.SimulationError(f"the limits name no corner for the {row} row")
    return list(corners)


def jitter_estimate(setup, band, gains, code, reset, dead_zone, div_slope, temperature):
    """Every source's share of the jitter at N = 18, printed, and the total."""
    isf = impulse_sensitivity(setup, band["code"], band["vctl"], TARGETS[18])
    show("isf_ring_ghz", 1e-9 / isf["period"])
    show("isf_fit_residual_fs", isf["residual"] * 1e15)
    for line in LINES:
        show(f"sensitivity_{line}_per_v", isf["lines"][line])
    ring_density, ring_figures = ring_noise(setup, isf, band["vctl"])
    show("isf_gamma_rms_rad_per_fc", ring_figures["gamma_rms"] * 1e-15)
    show("isf_gamma_dc_rad_per_fc", ring_figures["gamma_dc"] * 1e-15)
    show("ring_l1mhz_dbc", 10 * np.log10(ring_density([1e6])[0] / 2))

    # bias and split as drawn, the ring's gates on their lines
    t, waves = isf["t"], isf["waves"]
    cycle = (t >= isf["cycle_start"]) & (t <= isf["cycle_start"] + isf["period"])
    common = float(np.mean(waves["ph1p"][cycle] + waves["ph1n"][cycle]) / 2)
    line_densities, operating = line_noise(setup, band["code"], band["vctl"], common, isf["lines"])
    for node, value in operating.items():
        show(f"line_op_{node}_v", value)
    carrier = TARGETS[18]
    lines_total = sum(density([1e6])[0] for density in line_densities.values())
    show("lines_l1mhz_dbc", 10 * np.log10((carrier / 1e6) ** 2 * lines_total / 2))

    pump_density = pump_noise(setup, code, reset)
    edge_jitter = np.sqrt(SWITCHING_NODES * model.BOLTZMANN * (temperature + 273.15) / NODE_CAPACITANCE) / div_slope
    sources = [model.NoiseSource("ring", "ring", ring_density),
               model.resistor_source(gains, temperature),
               model.NoiseSource("pump", "pump", pump_density),
               model.NoiseSource("div_pfd", "timing", lambda f: np.full_like(np.asarray(f, float),
                                                                            2 * edge_jitter ** 2 / F_REF))]
    sources += [model.NoiseSource(group, "frequency", density) for group, density in line_densities.items()]
    total, shares = model.jitter(gains, sources)
    show("jitter_lines_ps", np.sqrt(sum(shares[group] ** 2 for group in line_densities)) * 1e12)

    # within the dead zone the loop is open and the phase wanders over it
    shares["dead_zone"] = dead_zone / np.sqrt(3)
    total = float(np.sqrt(total ** 2 + shares["dead_zone"] ** 2))
    for name in sorted(shares, key=lambda name: SHARE_ORDER.index(name) if name in SHARE_ORDER else len(SHARE_ORDER)):
        show(f"jitter_{name}_ps", shares[name] * 1e12)
    show("jitter_ps", total * 1e12)
    return total, shares


# lock from reset and tracking

def lock_time(gains, code, vmid):
    """Band search, settling from vmid at the worst of eight starting phases, and lockdet's window (cycles)."""
    ramp, counts, kvco = model.search_cycles(code)
    settle = 0
    for phase in np.arange(8) / 8 - 0.5 + 1 / 16:
        settle = max(settle, model.settling_cycles(gains, vmid, phase * T_REF, *MODEL_SETTLE))
    return {"search": ramp + counts + kvco, "settle": settle, "window": model.LOCK_WINDOW}


def tracking_wander(gains):
    """Peak phase error after one trk step, and the rms error while trk toggles every 1024 cycles."""
    shift = {"value": 0.0, "aim": 0.0}
    base = gains.f_vco

    def stepped(vctl):
        return base(vctl) * (1 + shift["value"])
    moved = model.Gains(**(vars(gains) | {"f_vco": stepped}))
    loop = model.SampledLoop(moved, gains.vctl0)
    decay = np.exp(-T_REF / TRK_TAU)
    errors = []
    for k in range(6 * TRK_INTERVAL):
        if k % TRK_INTERVAL == 0:
            shift["aim"] = TRK_STEP if (k // TRK_INTERVAL) % 2 == 0 else 0.0
        shift["value"] = shift["aim"] + (shift["value"] - shift["aim"]) * decay
        errors.append(loop.cycle()[1])
    errors = np.array(errors)
    return float(np.max(np.abs(errors[:TRK_INTERVAL]))), float(np.sqrt(np.mean(errors[TRK_INTERVAL:] ** 2)))


def main():
    header, netlist, folder = sim.context()
    vdd = sim.header_vdd(header)
    temperature = sim.header_temp(header)
    corner = sim.corner_name()
    rfac = float(os.environ.get("SIGNOFF_RFAC", sim.CORNERS.get(corner, sim.CORNERS["tt"])["rfac"]))
    cfac = float(os.environ.get("SIGNOFF_CFAC", sim.CORNERS.get(corner, sim.CORNERS["tt"])["cfac"]))
    cells = sim.cells_text(netlist, folder, extra_kit=[drive.BUFFER, drive.TIE_HIGH, drive.TIE_LOW])
    started = time.time()
    record = tile_data.run_record("model")
    setup = bench_loop.Setup(header, netlist, cells, folder, vdd)
    if temperature < 0:
        setup.step = bench_loop.COLD_STEP
    show("rfac", rfac)
    show("cfac", cfac)

    # bands for N = 12, 14, 16 and 18: the ring's map aims, the held-open core decides
    ring = ring_map(setup)
    bands, div_lag, div_slope = choose_bands(setup, ring)
    show("div_delay_ps", div_lag * 1e12)
    for n, band in bands.items():
        show(f"band_n{n}", band["code"])
        show(f"bracket_n{n}", float(band["brackets"]))
        for name, frequency in zip(LEVEL_NAMES, band["frequencies"]):
            show(f"f_n{n}_{name}_ghz", frequency / 1e9)
        show(f"vctl_n{n}", band["vctl"])
        show(f"kvco_n{n}_ghz_per_v", band["kvco"] / 1e9)
        show(f"kvco_window_n{n}_ghz_per_v", band["window_kvco"] / 1e9)
        show(f"kvco_vtl_n{n}_ghz_per_v", band["inner_kvco"][0] / 1e9)
        show(f"kvco_vth_n{n}_ghz_per_v", band["inner_kvco"][-1] / 1e9)
        show(f"count_spread_n{n}", band["spread"])
        # one edge in each of the two counts
        show(f"kvco_count_err_n{n}_pct", 200 / abs(band["spread"]) if band["spread"] else float("inf"))

    # pump at N = 18's code with vctl at vtl and at vth: Icp per code, transfer and dead zone
    codes = {n: band["icp_code"] for n, band in bands.items()}
    vtl, vth = tile.TAPS["vtl"] * vdd, tile.TAPS["vth"] * vdd
    per_code, pumps = {}, {}
    for name, level in (("vtl", vtl), ("vth", vth)):
        icp_18, pumps[name] = pump_transfer(setup, codes[18], level, f"pump_{name}")
        per_code[name] = icp_18 / codes[18]
        show(f"icp_per_code_{name}_ua", per_code[name] * 1e6)
        for figure in ("dead_zone_ps", "reset_ps", "static_offset_ps", "gain_small_rel"):
            show(f"pump_{figure}_{name}", pumps[name][figure])
    dead_zone = max(pump["dead_zone_ps"] for pump in pumps.values()) * 1e-12
    reset = float(np.mean([pump["reset_ps"] for pump in pumps.values()])) * 1e-12

    def icp_at(points, code):
        return pump_current(points, vtl, vth, per_code["vtl"], per_code["vth"], code)

    # bandwidth and peaking at each N, worst over vtl to vth and over one edge of count error
    print("bw_mhz and peaking_db are the worst over vctl from vtl to vth at N = 12, 14, 16 and 18, with Icp read "
          "at vtl and vth, and with the icp code that bandsearch's counts at vlo and vhi give, and the codes that "
          "they give one edge off either way", file=sys.stderr)
    gains = {}
    for n, band in bands.items():
        gains[n] = model.Gains(n=n, icp=float(icp_at([band["vctl"]], codes[n])[0]), kvco=band["kvco"],
                               r1=model.R1 * rfac, c1=model.C1 * cfac, c2=model.C2 * cfac, vctl0=band["vctl"],
                               f_vco=tuning(band["fit"], band["levels"]), dead_zone=dead_zone, div_delay=div_lag,
                               rails=(0.0, vdd))
        show(f"icp_code_n{n}", codes[n])
        show(f"bw_lock_n{n}_mhz", model.bandwidth_peaking(gains[n])[0] / 1e6)
        band["bw"], band["peaking"] = [], []
        for case, code in edge_codes(band["spread"]).items():
            inner = window_response(gains[n], band["inner_kvco"], icp_at(band["inner"], code))
            bandwidths = [bw for bw, _ in inner]
            band["bw"] += bandwidths
            band["peaking"].append(worst_peaking(inner))
            show(f"icp_code_{case}_n{n}", code)
            show(f"bw_vtl_{case}_n{n}_mhz", inner[0][0] / 1e6)
            show(f"bw_vth_{case}_n{n}_mhz", inner[-1][0] / 1e6)
            show(f"bw_worst_{case}_n{n}_mhz", worst_bandwidth(bandwidths) / 1e6)
            show(f"peaking_{case}_n{n}_db", band["peaking"][-1])
            show(f"kvco_wrong_sign_{case}_n{n}", sum(peaking is None for _, peaking in inner))
        show(f"bw_inner_low_n{n}_mhz", min(band["bw"]) / 1e6)
        show(f"bw_inner_high_n{n}_mhz", max(band["bw"]) / 1e6)
        show(f"peaking_inner_n{n}_db", max(band["peaking"]))
    show("bw_mhz", worst_bandwidth([bw for band in bands.values() for bw in band["bw"]]) / 1e6)
    show("peaking_db", max(max(band["peaking"]) for band in bands.values()))
    per_code_middle = float(np.mean(list(per_code.values())))

    # drift: icp chosen at one end of temperature and supply, moved with trk as track moves it,
    # and Kvco (vlo to vhi, trk 32) at the other end (N = 18's band)
    band = bands[18]
    end = {}
    for key, (end_temperature, end_vdd) in ENDS.items():
        if abs(end_temperature - temperature) < 1 and abs(end_vdd - vdd) < 1e-3:
            kvco, found = band["window_kvco"], [band["frequencies"][0], band["frequencies"][-1]]
        else:
            kvco, found = end_kvco(setup, band["code"], end_temperature, end_vdd, f"core_{key}")
            show(f"f_{key}_vlo_ghz", found[0] / 1e9)
            show(f"f_{key}_vhi_ghz", found[1] / 1e9)
        spread = model.count_spread(18, *found)
        end[key] = {"kvco": kvco, "spread": spread, "middle": float(np.mean(found)),
                    "code": model.icp_code(spread, top=model.SEARCH_TOP)}
        show(f"kvco_{key}_ghz_per_v", kvco / 1e9)
        show(f"icp_search_{key}", end[key]["code"])
        show(f"icp_wanted_{key}", model.ICP_PRODUCT / abs(spread))

    # trk steps that hold the band's frequency from cold to hot, and the icp rate they ask for
    hot_steps = float(np.log(end["cold"]["middle"] / end["hot"]["middle"]) / np.log(1 + tile.TRK_SPAN / 63))
    show("drift_trk_steps", hot_steps)
    show("icp_rate_wanted", 16 * model.ICP_PRODUCT * (1 / abs(end["hot"]["spread"]) - 1 / abs(end["cold"]["spread"]))
         / hot_steps)
    drift = []
    for chosen, other, sign in (("cold", "hot", 1), ("hot", "cold", -1)):
        trk = int(np.clip(model.TRK_MIDDLE + round(sign * hot_steps), 0, 63))
        code = model.followed_icp(end[chosen]["code"], trk)
        case = model.Gains(n=18, icp=code * per_code_middle, kvco=end[other]["kvco"],
                           r1=model.R1 * rfac, c1=model.C1 * cfac, c2=model.C2 * cfac)
        bw, peaking = model.bandwidth_peaking(case)
        show(f"drift_{chosen}_to_{other}_trk", trk)
        show(f"drift_{chosen}_to_{other}_icp_code", code)
        show(f"drift_{chosen}_to_{other}_bw_mhz", bw / 1e6)
        show(f"drift_{chosen}_to_{other}_peaking_db", peaking)
        drift.append((bw, peaking))
    show("drift_bw_mhz", worst_bandwidth([bw for bw, _ in drift]) / 1e6)
    show("drift_peaking_db", max(peaking for _, peaking in drift))

    # jitter at N = 18, where the row is read
    if corner in jitter_corners():
        print("jitter_ps is an estimate from the ring's impulse sensitivity and .noise at the cycle's bias points, "
              "with every bias line as transistors, integrated from 10 kHz to 125 MHz through the model's loop at "
              "N = 18", file=sys.stderr)
        jitter_estimate(setup, band, gains[18], codes[18], reset, dead_zone, div_slope, temperature)
    else:
        print(f"no jitter figure at {corner}: the jitter row is read at {', '.join(jitter_corners())} only",
              file=sys.stderr)
    peak, rms = tracking_wander(gains[18])
    show("trk_step_error_ps", peak * 1e12)
    show("trk_toggle_rms_ps", rms * 1e12)

    # lock from reset at each N
    times = {}
    for n, band in bands.items():
        try:
            parts = lock_time(gains[n], band["code"], WINDOW[1] * vdd)
        except ValueError as error:
            # no lock_us then: a loop that never settles at one N has no lock time
            print(f"N = {n}: {error}", file=sys.stderr)
            show(f"lock_n{n}_settled", 0.0)
            times[n] = None
            continue
        for name, cycles in parts.items():
            show(f"lock_n{n}_{name}_us", cycles * T_REF * 1e6)
        times[n] = sum(parts.values()) * T_REF
        show(f"lock_n{n}_us", times[n] * 1e6)
    if all(value is not None for value in times.values()):
        show("lock_us", max(times.values()) * 1e6)

    write_results(folder, record, vdd, bands, per_code)
    for run, cost in setup.costs.items():
        show(f"cpu_{run}_s", cost["cpu_s"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    show("bench_cpu_s", used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime)
    show("bench_wall_s", time.time() - started)
    return 0


def write_results(folder, record, vdd, bands, per_code):
    """Band, levels, frequencies and icp code at each N, and the pump's current a code, as
    model_results.json for the tile data."""
    results = {**record, "vdd": vdd, "icp_per_code_ua": float(np.mean(list(per_code.values()))) * 1e6,
               "icp_per_code_window_ua": {name: value * 1e6 for name, value in per_code.items()},
               "bands": {str(n): {"code": int(band["code"]), "levels": [float(v) for v in band["levels"]],
                                  "f_ghz": [f / 1e9 for f in band["frequencies"]], "vctl": band["vctl"],
                                  "kvco_ghz_per_v": band["kvco"] / 1e9, "icp_code": int(band["icp_code"])}
                         for n, band in bands.items()}}
    (folder / "model_results.json").write_text(json.dumps(results, indent=1, default=float))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
