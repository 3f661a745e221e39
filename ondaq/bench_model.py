"""Model bench: loop gains from block runs at the corner, then bandwidth, peaking, jitter and lock."""

import json
import os
import re
import resource
import sys
import time
import tomllib
from pathlib import Path

import control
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

# Ring map at vmid, every fourth code for 2.5 ns, to aim the core's bands; the codes between
# are interpolated. The map reads the last 1 ns of each code, and 2 ns a code (0.5 ns read)
# gave no frequency below 2.8 GHz at ss, so the aim fell on code 0. The core runs about 6 %
# faster than the ring alone at the same code and vctl, so the aim starts from that ratio.
MAP_STEP_NS = 2.5
MAP_CODES = list(range(0, 29, 4)) + [31]
CORE_OVER_RING = 1.06

# Held-open core: vctl at the first plateau's level while the ring starts, then a plateau at
# each of vlo, vtl, vmid, vth and vhi for every band, read over its last READ seconds. Bands
# alternate between rising and falling levels, so that no vctl step is longer than one tap.
# Between bands the code steps up one code every CODE_STEP, as the sequencer moves it.
#
# The start is long because the ring's frequency creeps for about 10 ns after the kick (1.5 %
# from 6 to 9 ns at ss and 0.5 % at tt, held-vctl runs begun at 03:15 and 03:19 on
# 2026-12-24). After a vctl step the frequency rings at about 0.45 ns for about 1 ns, and the
# period alternates from cycle to cycle between rising and falling edges, so a plateau is
# read late and over whole periods of both edges rather than fitted through one pole.
FIRST_PLATEAU = 9.0e-9
COLD_FIRST_PLATEAU = 9.0e-9
PLATEAU = 1.8e-9
READ = 0.8e-9
CODE_STEP = 0.1e-9
CODE_SETTLE = 0.6e-9
CORE_VECTORS = ["v(ck_i)", "v(ck_div)", "v(mode)"]

# The held-open core runs at the loop bench's own core steps, 5 ps and 4 ps below 0 C, which
# its pilot and ten-cycle runs held at tt, ss and ff in the CI run begun at 14:46 on 2026-12-23.
CORE_STEP = bench_loop.CORE_STEP
COLD_CORE_STEP = bench_loop.COLD_CORE_STEP

# Tuning path's pole: after the first band's plateaus vctl steps from vhi to vlo and holds for
# POLE_HOLD, and the ring's edges from POLE_BEFORE ahead of the step are fitted with one pole.
# Taus below POLE_TAUS[0] can't be told from the ring's own response within a cycle.
POLE_HOLD = 1.5e-9
POLE_BEFORE = 0.8e-9
POLE_TAUS = (2e-12, 5e-9)
POLE_GRID = 160

# bandwidth_drift: the counts at one end of the temperature and supply ranges choose icp, and
# Kvco (vlo to vhi) and Icp come from the other
ENDS = {"cold": (-40.0, 0.735), "hot": (125.0, 0.665)}

# Pump: Icp from the pump held up and held down at vtl, vmid and vth, then a transfer run at vmid
# with two cycles on time and one skew a cycle (ck_div's edge minus the reference's) for the
# dead zone and the reset pulse
PUMP_WARMUP = 2

# A lost time step repeats the pump's transfer run once at 1 ps. At ff it lost the step at
# the first reference edge (singular matrix in the pump's capacitors N15 and N21) at 5 ps
# with bands 18 to 20 and at 2 ps with band 19, and went through at 1 ps with each (own
# runs begun at 17:03 on 2026-12-25).
PUMP_RETRY_STEP = 1e-12

# A pump DC deck whose operating point fails is run again from a seed: the same circuit
# started from ramped supplies, whose state after SEED_TIME gives .nodeset values. At ss,
# -40 C and bands 27 and 28 the operating point failed after singular-matrix warnings in the
# pump's capacitors N15 and N21; no solver option tried carried it (own runs begun at 17:01
# and from 17:27 to 17:32 on 2026-12-25 of the icp_cold_16 deck), and a seed 1 Gohm-shunted
# DC deck failed at band 28 too. Seeded from 50 and 20 ns, bands 27 and 28 read Icp within
# 0.2 ppm of band 26's, which needs no seed (runs begun at 17:36 and 17:38).
SEED_TIME = 20e-9
SEED_LAST = 40e-12
OP_FAILED = "operating point could not be simulated"
PUMP_CYCLES = [0.0] * PUMP_WARMUP + [x * 1e-12 for x in (0, -20, -5, 5, 20)]

# ISF: small charge kicks into ph1p, spaced by a golden-ratio share of the period on top of
# whole cycles, so that their phases spread over the cycle
KICKS = 24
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
LINE_SEGMENT = 2.0e-9
LINE_SETTLE = 0.9e-9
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
RING8 = sim.ROOT / "spice" / "ring8.spice"
JITTER_ROW = "jitter"

# the ICP register's reset code, which bandsearch leaves in place
ICP_CODE = 16

# Noise groups of the bias lines. The split's devices are told apart by their nets: the trk
# slew resistor and its bypass switches, the replica and its amplifier, the V-to-I (gate on
# vctl, and whatever sits on its source), and the mirrors, switches and inverters. A device
# that none of these rules places goes into split_other, which is printed with its members.
SLEW_NETS = {"ibt", "ibs", "nt", "ibc"}
REPLICA_NETS = {"rep", "ref", "repm", "repa", "mir", "tail"}
VTOI_NETS = {"vx", "vd"}
CONTROL_NETS = ("band", "trk", "bgood", "late", "hold", "en")
RAILS = {"vdd", "vss"}
INSTANCE_GROUPS = {"xbias": "bias", "xring": "ring_loads"}
SHARES = ("ring", "pump", "r1", "vtoi", "slew_rc", "replica", "mirrors", "split_other", "bias", "ring_loads",
          "other", "div_pfd", "dead_zone")

# the line deck's operating point, and loads on the bias block's unused outputs
OPERATING_NODES = ("vbm", "vba", "vbl", "ibr", "bgood")
BIAS_LOADS = ["rload_ibbi ibbi 0 10k", "rload_ibbq ibbq 0 10k", "rload_ibb3 ibb3 0 10k"]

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

def core_plan(codes, levels, first, pole=False):
    """vctl wave, code schedule, the read windows [(code, level index, start, stop)], the stop
    time, and with pole the moment of the vctl step that the pole is read from."""
    points, schedule, reads = [(0.0, levels[0])], [(0.0, codes[0])], []
    moment, step_at, rising = first, None, True
    for index, code in enumerate(codes):
        if index:
            previous = codes[index - 1]
            steps = range(previous + 1, code + 1) if code > previous else [code]
            for step in steps:
                schedule.append((moment, step))
                moment += CODE_STEP
            moment += CODE_SETTLE
        order = range(len(levels)) if rising else range(len(levels) - 1, -1, -1)
        for level_index in order:
            if points[-1][1] != levels[level_index]:
                points += [(moment, points[-1][1]), (moment + 20e-12, levels[level_index])]
            reads.append((code, level_index, moment + PLATEAU - READ, moment + PLATEAU))
            moment += PLATEAU
        rising = not rising
        if pole and index == 0:
            points += [(moment, points[-1][1]), (moment + 20e-12, levels[0])]
            step_at = moment + 10e-12
            moment += POLE_HOLD
            rising = True
    wave = " ".join(f"{x:.6g} {y:.6g}" for x, y in points)
    return wave, schedule, reads, moment, step_at


def driven_band(deck, codes, schedule, release):
    """core_deck holds the band on tie cells; here kit buffers step it instead."""
    fixed = drive.static_code("band", 5, codes[0])
    reset = "rstn" if release is not None else "tie_zero"
    old = f"xcore ref en {reset} {fixed} "
    if deck.count(old) != 1:
        raise sim.SimulationError("the core instance is not laid out as expected; the band can't be driven")
    lines = "\n".join(drive.code_sources("band", 5, schedule))
    return deck.replace(old, f"{lines}\nxcore ref en {reset} band4 band3 band2 band1 band0 ")


def core_step(temperature):
    return COLD_CORE_STEP if temperature < 0 else CORE_STEP


def core_run(setup, codes, name, levels=None, dividers=True, pole=False):
    """Frequencies of the held-open core at each code and level, with dividers the lag of ck_div
    behind ck_i and ck_div's slope, and with pole the tuning path's pole fit.

    The largest change of a plateau's read when it is taken half a read earlier is kept as
    "unsettled"."""
    levels = levels or [share * setup.vdd for share in LEVELS]
    first = COLD_FIRST_PLATEAU if sim.header_temp(setup.header) < 0 else FIRST_PLATEAU
    wave, schedule, reads, stop, step_at = core_plan(codes, levels, first, pole=pole)
    release = first if dividers else None
    deck = bench_loop.core_deck(setup, "held open, band stepped", codes[0], stop, vctl_wave=wave, release=release,
                                vectors=CORE_VECTORS, data=f"{name}.txt")
    setup.run(driven_band(deck, codes, schedule, release), name)
    t, waves = sim.read_wrdata(setup.folder / f"{name}.txt", ["ck_i", "ck_div", "mode"])
    level = setup.vdd / 2
    fitted = None
    if pole:
        edges = [measure.crossings(t, waves["ck_i"], level, kind, start=step_at - POLE_BEFORE,
                                   stop=step_at + POLE_HOLD - 10e-12) for kind in ("rise", "fall")]
        fitted = tuning_pole(edges, step_at)
    found, unsettled = {}, 0.0
    for code, level_index, start, end in reads:
        read = plateau_frequency(t, waves["ck_i"], level, start, end)
        early = plateau_frequency(t, waves["ck_i"], level, start - READ / 2, end - READ / 2)
        unsettled = max(unsettled, abs(read / early - 1))
        found.setdefault(code, [None] * len(levels))[level_index] = read
        if np.mean(waves["mode"][(t >= start) & (t <= end)]) > level:
            raise sim.SimulationError(f"{name}: the held-open core reads the slow mode at band {code}")
    setup.costs[name]["unsettled"] = unsettled
    if not dividers:
        return levels, found, None, None, fitted

    div_edges = measure.crossings(t, waves["ck_div"], level, "rise", start=release + 1e-9)
    clock = measure.crossings(t, waves["ck_i"], level, "rise", start=release)
    slope = ck_div_slope(t, waves["ck_div"], setup.vdd, div_edges)
    return levels, found, divider_lag(clock, div_edges), slope, fitted


def plateau_frequency(t, wave, level, start, stop):
    """measure.plateau_frequency, with a short plateau reported as a failed run."""
    try:
        return measure.plateau_frequency(t, wave, level, start, stop)
    except ValueError as error:
        raise sim.SimulationError(f"too few ring edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns "
                                  f"({error})") from None


def settled_phase(edges, step_at, tau):
    """Least-squares fit of each edge's count within its kind, k = phase0 + f0 (t - step) +
    (f1 - f0) h(t - step), with h the phase that a unit frequency step gains through one pole
    of time constant tau. edges is a list of arrays (rising, then falling edges), each with a
    phase of its own. Returns (f0, f1, rms misfit in cycles)."""
    x = np.concatenate([np.asarray(kind, dtype=float) for kind in edges]) - step_at
    kinds = np.concatenate([np.full(len(kind), index) for index, kind in enumerate(edges)])
    counts = np.concatenate([np.arange(len(kind), dtype=float) for kind in edges])
    after = np.clip(x, 0.0, None)
    shaped = after - tau * (1 - np.exp(-after / tau))
    matrix = np.column_stack([(kinds == index).astype(float) for index in range(len(edges))] + [x, shaped])
    solution, *_ = np.linalg.lstsq(matrix, counts, rcond=None)
    misfit = float(np.sqrt(np.mean((matrix @ solution - counts) ** 2)))
    return float(solution[-2]), float(solution[-2] + solution[-1]), misfit


def tuning_pole(edges, step_at, taus=POLE_TAUS, points=POLE_GRID):
    """The pole of vctl's path to the ring's frequency, from the ring's edges around a vctl step
    (rising edges, or a list of rising and falling edges).

    The edges are fitted with a frequency that moves from f0 to f1 through one pole, over a
    log grid of time constants, and the best is refined by a parabola in log tau. A tau at
    the grid's lower end means that the path settles within the ring's own cycle, and the
    pole is then given as that bound.
    """
    if isinstance(edges, np.ndarray):
        edges = [edges]
    edges = [np.asarray(kind, dtype=float) for kind in edges]
    before = sum(np.count_nonzero(kind < step_at) for kind in edges)
    after = sum(np.count_nonzero(kind > step_at) for kind in edges)
    if before < 2 or after < 4 or any(len(kind) < 2 for kind in edges):
        raise sim.SimulationError("too few ring edges around the vctl step to read the tuning pole")
    grid = np.geomspace(*taus, points)
    misfits = np.array([settled_phase(edges, step_at, tau)[2] for tau in grid])
    best = int(np.argmin(misfits))
    tau = float(grid[best])
    if 0 < best < points - 1:
        logs = np.log(grid[best - 1:best + 2])
        curve = np.polyfit(logs, misfits[best - 1:best + 2], 2)
        if curve[0] > 0:
            tau = float(np.exp(np.clip(-curve[1] / (2 * curve[0]), logs[0], logs[-1])))
    f0, f1, misfit = settled_phase(edges, step_at, tau)
    return {"tau": tau, "pole_hz": 1 / (2 * np.pi * tau), "bound": best == 0, "f_before": f0, "f_after": f1,
            "misfit_cycles": misfit}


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
    spread = model.half_spread(frequencies[0], frequencies[-1])
    return {"fit": fit, "window_kvco": window_kvco, "brackets": brackets, "vctl": float(vctl),
            "kvco": float(np.polyval(slope, vctl)), "frequencies": list(frequencies), "spread": spread,
            "icp_code": ICP_CODE, "inner": points, "inner_kvco": np.polyval(slope, points)}


def choose_bands(setup, ring):
    """One core run for the four bands aimed from the ring map, with the tuning pole's step after
    the first band; a band that misses its bracket is moved and checked once more in a second run."""
    ratios = {n: CORE_OVER_RING for n in TARGETS}
    codes = {n: aim(ring, target, CORE_OVER_RING) for n, target in TARGETS.items()}
    bands, lag, slope, pole = {}, None, None, None
    for attempt in range(2):
        wanted = sorted({codes[n] for n in TARGETS if n not in bands})
        # the dividers and the pole's step run in the first run only, since a second one can
        # end before ck_div's first edge
        levels, found, lag_now, slope_now, pole_now = core_run(setup, wanted, f"core{attempt}",
                                                               dividers=attempt == 0, pole=attempt == 0)
        lag, slope = lag if lag is not None else lag_now, slope if slope is not None else slope_now
        pole = pole or pole_now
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
    return {n: bands[n] for n in TARGETS}, lag, slope, pole


# loop with the tuning path's pole

def open_loop(gains, tau=0.0):
    """G(z) with one pole of time constant tau between vctl and the ring's frequency.

    A unit charge moves vctl by v(t) = a + (settled/tau_f) exp(-t/tau_f), with a = 1/Ctot and
    tau_f the filter's own pole. Through the tuning pole the frequency follows u(t), and the
    count moves by |Kvco| times g(t), the integral of u:
    g(t) = a t + (settled - a tau) - c_f exp(-t/tau_f) + c_v exp(-t/tau), sampled at kT - div_delay.
    With tau at zero this is the model's own open loop.
    """
    if tau <= 1e-6 * gains.period:
        return model.open_loop(gains)
    period, delay = gains.period, gains.div_delay
    total = gains.c1 + gains.c2
    filter_tau = gains.r1 * gains.c1 * gains.c2 / total
    if abs(filter_tau - tau) < 1e-3 * filter_tau:
        tau *= 1.001
    slope = 1 / total
    settled = gains.r1 * gains.c1 ** 2 / total ** 2
    filter_part = settled * filter_tau / (filter_tau - tau)
    tuning_part = slope * tau + settled * tau / (filter_tau - tau)
    gain = gains.icp * abs(gains.kvco) / (gains.n * gains.f_ref)
    ramp = control.tf([slope * period, 0.0], [1.0, -2.0, 1.0], period)
    step = control.tf([settled - slope * tau - slope * delay], [1.0, -1.0], period)
    filter_decay = control.tf([filter_part * np.exp(-(period - delay) / filter_tau)],
                              [1.0, -np.exp(-period / filter_tau)], period)
    tuning_decay = control.tf([tuning_part * np.exp(-(period - delay) / tau)], [1.0, -np.exp(-period / tau)],
                              period)
    return gain * (ramp + step - filter_decay + tuning_decay)


def bandwidth_peaking(gains, tau=0.0, points=4000):
    """The -3 dB bandwidth (Hz) and peaking (dB) of the sampled closed loop with the tuning pole."""
    if tau <= 1e-6 * gains.period:
        return model.bandwidth_peaking(gains, points)
    closed = control.minreal(control.feedback(open_loop(gains, tau), 1), verbose=False)
    f = np.logspace(4, np.log10(gains.f_ref / 2) - 1e-6, points)
    magnitude_db = 20 * np.log10(np.abs(control.frequency_response(closed, 2 * np.pi * f).magnitude).ravel())
    peaking = max(0.0, float(magnitude_db.max()))
    below = np.nonzero(magnitude_db < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the closed loop with the tuning pole has no -3 dB point below Nyquist")
    k = below[0]
    span = np.log10(f[k - 1:k + 1])
    return float(10 ** np.interp(-3.0, magnitude_db[k - 1:k + 1][::-1], span[::-1])), peaking


def window_response(gains, slopes, currents=None, tau=0.0):
    """Bandwidth and peaking of the loop at each of the local slopes (Hz/V) across the window,
    with the pump current at each point when currents is given, and the tuning pole tau.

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
            found.append(bandwidth_peaking(model.Gains(**moved), tau))
    return found


def pump_current(points, levels, currents):
    """Icp at each vctl in points from the currents read at the rising levels, straight between
    them and held at the nearer end outside."""
    levels, currents = np.asarray(levels, dtype=float), np.asarray(currents, dtype=float)
    if levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise ValueError(f"the pump's levels {levels.tolist()} must be two or more, rising")
    if levels.size != currents.size or not np.all(currents > 0):
        raise ValueError("the pump needs one positive current at each level")
    return np.interp(np.asarray(points, dtype=float), levels, currents)


def edge_codes(spread):
    """The icp codes to judge. The pump follows the ring's current and bandsearch leaves icp at
    the ICP register's code, so a count one edge off no longer moves it."""
    return {"nominal": ICP_CODE}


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
                             step=core_step(temperature), costs=setup.costs)
    levels = [WINDOW[0] * vdd, WINDOW[2] * vdd]
    levels, found, _, _, _ = core_run(other, [code], name, levels=levels, dividers=False)
    return (found[code][1] - found[code][0]) / (levels[1] - levels[0]), found[code]


# bias path and pump

def ports(netlist, cell):
    """A cell's ports, from the netlist (ring8 from its own SPICE file)."""
    path = RING8 if cell == "ring8" else netlist
    return bench_ring.subckt_lines(path, cell)[0].split()[2:]


def wired(netlist, cell, instance, nodes):
    """An instance of one of our cells with each port on nodes[port]. Ports are read from the
    netlist, so a port added to the cell fails here until the deck says where it goes."""
    found = ports(netlist, cell)
    missing = [port for port in found if port not in nodes]
    if missing:
        raise sim.SimulationError(f"{cell} has ports that the deck does not wire: {' '.join(missing)}")
    return f"{instance} " + " ".join(nodes[port] for port in found) + f" {cell}"


def pump_feeder(netlist):
    """The block whose ibcp feeds the pump: the split once it mirrors the ring's current, else the bias block."""
    return "split" if "ibcp" in ports(netlist, "split") else "bias"


def bias_line(netlist, supply="vdd", enable="tie_one"):
    nodes = {port: port for port in ("ibr", "ibbi", "ibbq", "ibb3", "vlo", "vtl", "vmid", "vth", "vhi", "bgood")}
    nodes |= {"ibcp": "ibcp" if pump_feeder(netlist) == "bias" else "ibcp_bias"}
    return wired(netlist, "bias", "xbias", nodes | {"en": enable, "vdd": supply, "vss": "0"})


def split_line(netlist, band, trk, supply="vdd"):
    """The split at a fixed band and trk through tie cells, bgood from the bias block."""
    nodes = {f"band{bit}": "tie_one" if (band >> bit) & 1 else "tie_zero" for bit in range(5)}
    nodes |= {f"trk{bit}": "tie_one" if (trk >> bit) & 1 else "tie_zero" for bit in range(6)}
    nodes |= {port: port for port in ("bgood", "ibr", "vbm", "vba", "vbl", "vctl", "ibcp")}
    return wired(netlist, "split", "xsplit", nodes | {"vdd": supply, "vss": "0"})


def pump_line(netlist, controls, supply="vdd"):
    """The pump with its controls on the nodes that controls names, the taps from the bias block."""
    nodes = {port: port for port in ("ibcp", "vctl", "vlo", "vmid", "vhi")}
    return wired(netlist, "cp", "xcp", nodes | controls | {"vdd": supply, "vss": "0"})


def ring_line():
    """The ring with its phases on nodes of their own names, as a load on the bias lines."""
    nodes = {phase: phase for phase in bench_band.PHASES}
    nodes |= {"vctl": "vctl", "vbm": "vbm", "vba": "vba", "vbl": "vbl", "vdd": "vring", "vss": "0"}
    return wired(None, "ring8", "xring", nodes)


def dcell_line(netlist):
    nodes = {port: port for port in ("inp", "inn", "auxp", "auxn", "outp", "outn", "vctl", "vbm", "vba", "vbl")}
    return wired(netlist, "dcell", "xcell", nodes | {"vdd": "vdd", "vss": "0"})


def bias_path(netlist, band, trk, supply="vdd", pump=True, enable="tie_one"):
    """Bias block and split as drawn, each output that nothing in the deck takes into a resistor.
    A pump deck leaves the split out while the bias block feeds the pump, since the split then
    only adds cost there."""
    lines = [bias_line(netlist, supply, enable), *BIAS_LOADS]
    if pump and pump_feeder(netlist) == "bias":
        lines.append("rload_ibr ibr 0 10k")
    else:
        lines.insert(1, split_line(netlist, band, trk, supply))
    if pump_feeder(netlist) == "split" and "ibcp" in ports(netlist, "bias"):
        lines.append("rload_ibcp_bias ibcp_bias 0 10k")
    if not pump:
        lines.append("rload_ibcp ibcp 0 10k")
    return lines


def pump_controls(code, up, dn, level_nodes=True):
    """The pump's control ports on the tie cells (level_nodes False) or on nodes of their own
    for DC sources that a control loop alters."""
    held = bench_pump.static_inputs(code, up, dn)
    if level_nodes:
        return {name: "one" if bit else "zero" for name, bit in held.items()}
    return {name: f"c_{name}" for name in held} | {"frc1": "tie_zero", "frc0": "tie_zero"}


def pump_dc_deck(setup, header, band, trk, levels, codes, nodeset=(), seed=None):
    """The pump held down and then up at each vctl level and icp code, fed by the bias path.

    Each op from scratch needs gmin stepping (about a second here), so each code is one DC
    sweep, nested over vctl and a select line that turns dn off and up on; the later points
    start from the earlier ones. nodeset lines start the operating point. With seed (a file
    name) the deck is instead a transient from ramped supplies, held at the first code, level
    and select, which writes every vector of its last SEED_LAST to seed, for seed_nodeset."""
    vdd = sim.header_vdd(header)
    volts = [level for _, level in levels]
    spacing = np.diff(volts)
    if spacing.size and (np.any(spacing <= 0) or np.ptp(spacing) > 1e-9):
        raise ValueError(f"the pump's DC levels {volts} must rise in equal steps")
    step = float(spacing[0]) if spacing.size else 1.0
    lines = ["* pump current held up and down, fed by bias and split", f'.include "{header}"', setup.cells,
             # The operating point fails at -40 C without the shunt and the looser abstol, and at
             # tt with band 21 without cshunt too. cshunt moved the pump's current by under 1 ppm
             # at 125 C (own runs begun at 02:40 on 2026-12-25 of the decks of commit 7431765).
             ".option rshunt=1e12 abstol=1e-10 cshunt=1e-17", *nodeset,
             *([f"vdd vdd 0 {bench_pump.RAMP}", f"vdrv vdrv 0 {bench_pump.RAMP}"] if seed is not None
               else ["vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}"]), *drive.ties(),
             *bias_path(setup.netlist, band, trk), f"vhold vctl 0 {volts[0]:.5f}",
             pump_line(setup.netlist, pump_controls(0, 0, 0, level_nodes=False)),
             "vselect select 0 0",
             f"bc_up c_up 0 v = {vdd:.4f} * v(select)", f"bc_upb c_upb 0 v = {vdd:.4f} * (1 - v(select))",
             f"bc_dn c_dn 0 v = {vdd:.4f} * (1 - v(select))", f"bc_dnb c_dnb 0 v = {vdd:.4f} * v(select)"]
    lines += [f"vc_icp{bit} c_icp{bit} 0 0" for bit in range(5)]
    lines += [".control"]
    if seed is not None:
        lines += [f"alter vc_icp{bit} dc = {((codes[0] >> bit) & 1) * vdd:.4f}" for bit in range(5)]
        lines += [f"tran {SEED_LAST / 4:.6g} {SEED_TIME:.6g} {SEED_TIME - SEED_LAST:.6g}", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata {seed} all", "rusage all", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    for code in codes:
        lines += [f"alter vc_icp{bit} dc = {((code >> bit) & 1) * vdd:.4f}" for bit in range(5)]
        lines.append(f"dc vhold {volts[0]:.5f} {volts[-1] + step / 4:.5f} {step:.5f} vselect 0 1 1")
        for select, direction in enumerate(("dn", "up")):
            for index, (name, _) in enumerate(levels):
                point = select * len(levels) + index
                lines += [f"let pump_{name}_{code}_{direction} = i(vhold)[{point}]",
                          f"print pump_{name}_{code}_{direction}"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_currents(setup, header, band, trk, levels, codes, name):
    """Icp {level name: {code: A}} at each (name, volts) of levels, the mean of the pump held up
    and held down, so that the leakage on vctl cancels."""
    codes = sorted(set(int(code) for code in codes))
    deck = pump_dc_deck(setup, header, band, trk, levels, codes)
    try:
        _, values = setup.run(deck, name)
    except sim.SimulationError:
        if OP_FAILED not in (setup.folder / f"{name}.log").read_text(errors="replace"):
            raise
        # the same circuit started from ramped supplies, whose last state starts the real
        # deck's operating point through .nodeset
        setup.run(pump_dc_deck(setup, header, band, trk, levels, codes, seed=f"{name}_seed.txt"), f"{name}_seed")
        nodeset = seed_nodeset(setup.folder / f"{name}_seed.txt", deck)
        _, values = setup.run(pump_dc_deck(setup, header, band, trk, levels, codes, nodeset=nodeset), name)
        show(f"{name}_seeded", 1)
    found = {}
    for level, _ in levels:
        for code in codes:
            keys = [f"pump_{level}_{code}_{direction}" for direction in ("up", "dn")]
            if any(key not in values for key in keys):
                raise sim.SimulationError(f"{name}: no pump current printed at {level}, code {code}")
            # up sinks from vctl, so vhold sources it (ngspice's i(vhold) is then negative)
            current = (values[keys[1]] - values[keys[0]]) / 2
            if not current > 0:
                raise sim.SimulationError(f"{name}: Icp at {level}, code {code} is {current * 1e6:.3g} uA")
            found.setdefault(level, {})[code] = float(current)
    return found


def seed_nodeset(path, deck, per_line=8):
    """.nodeset lines from the last point of a seed run's vectors (wrdata with its names),
    leaving out the nodes that a source of the deck drives, and the simulator's internal nodes
    and branch currents (their names hold '#' or '%')."""
    if not path.exists():
        raise sim.SimulationError(f"{path.name} was not written")
    with open(path) as stream:
        rows = [line.split() for line in stream if line.strip()]
    names, last = (rows[0], rows[-1]) if len(rows) > 1 else ([], [None])
    if not names or len(names) != len(last):
        raise sim.SimulationError(f"{path.name}: {len(names)} names against {len(last)} values in its last row")
    driven = {line.split()[1].lower() for line in deck.splitlines() if re.match(r"(?i)^[vb]\S*\s", line)}
    pairs = [f"v({name})={float(value):.6g}" for name, value in zip(names, last)
             if name.lower() != "time" and "#" not in name and "%" not in name
             and name.lower() not in driven]
    if not pairs:
        raise sim.SimulationError(f"{path.name}: no node voltages")
    return [".nodeset " + " ".join(pairs[start:start + per_line]) for start in range(0, len(pairs), per_line)]


def skew_wave(vdd):
    """ck_div's stand-in: rising PUMP_CYCLES from the reference's edge, one a cycle after two on time."""
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(PUMP_CYCLES):
        rise = 1e-9 + cycle * T_REF + offset
        points += [(rise, 0.0), (rise + drive.EDGE, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + drive.EDGE, 0.0)]
    return "pwl(" + " ".join(f"{x:.6g} {y:.4g}" for x, y in points) + ")"


def pump_deck(setup, band, code, vhold, data, step=bench_pump.MAX_STEP):
    vdd = setup.vdd
    stop = 1e-9 + len(PUMP_CYCLES) * T_REF - T_REF / 4
    edge = drive.EDGE
    lines = ["* PFD and pump transfer fed by bias and split", f'.include "{setup.header}"', setup.cells,
             # Trap rings on the pump's switched nodes until the step collapses, so this deck uses gear.
             bench_pump.OPTIONS, ".option method=gear",
             f"vdrv vdrv 0 {bench_pump.RAMP}", f"vpfd vpfd 0 {bench_pump.RAMP}", f"vcp vcp 0 {bench_pump.RAMP}",
             *drive.ties(), *drive.bit_source("en_bias", [(0.0, 0), (bench_loop.EN_AT, 1)]),
             *bias_path(setup.netlist, band, model.TRK_MIDDLE, "vcp", enable="en_bias"),
             f"vhold vctl 0 {vhold:.5f}",
             f"vref_src ref_src 0 pulse(0 {{vdd}} 1n {edge} {edge} {T_REF / 2 - edge:.6g} {T_REF:.6g})",
             f"xref_buf 0 vdrv ref_src ref {drive.BUFFER}",
             f"vfb_src fb_src 0 {skew_wave(vdd)}",
             f"xfb_buf 0 vdrv fb_src fb {drive.BUFFER}",
             *bench_pump.levels(), "xpfd ref fb zero up upb dn dnb vpfd 0 pfd",
             pump_line(setup.netlist, pump_controls(code, 0, 0) | {port: port for port in ("up", "upb", "dn", "dnb")},
                       "vcp"),
             ".control", f"tran 0.5p {stop:.6g} 0 {step:.3g}",
             *sim.wrdata_lines(data, ["i(vhold)", "v(up)", "v(dn)"]),
             "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_transfer(setup, band, code, vhold, icp, name):
    """Dead zone, static offset and small-skew gain against the held pump's Icp, and the reset
    pulse's width, with vctl held at vhold."""
    for step in (bench_pump.MAX_STEP, PUMP_RETRY_STEP):
        try:
            setup.run(pump_deck(setup, band, code, vhold, f"{name}.txt", step), name)
            break
        except sim.SimulationError as error:
            if "Timestep too small" not in str(error) or step == PUMP_RETRY_STEP:
                raise
    show(f"{name}_step_ps", step * 1e12)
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
    gains = {offset: -(charge[offset] - zero) / offset / icp for offset in charge if offset}
    dead = max([abs(offset) for offset, gain in gains.items() if gain < 0.5], default=0.0)

    # reset pulse: up's width in the first on-time cycle
    start = 1e-9 + PUMP_WARMUP * T_REF - T_REF / 2
    level = setup.vdd / 2
    rise = measure.crossings(t, columns["up"], level, "rise", start=start, stop=start + T_REF)
    fall = measure.crossings(t, columns["up"], level, "fall", start=rise[0])
    return {"dead_zone_ps": dead * 1e12, "reset_ps": (fall[0] - rise[0]) * 1e12, "static_offset_ps": zero / icp * 1e12,
            "gain_small_rel": min(gain for offset, gain in gains.items() if abs(offset) <= 5e-12),
            "gain_20ps_rel": float(np.mean([gain for offset, gain in gains.items() if abs(offset) >= 20e-12]))}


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
    lines += [dcell_line(setup.netlist), "itest 0 outp dc 0 ac 1",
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
             *bias_path(setup.netlist, band, model.TRK_MIDDLE, pump=False), ring_line()]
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
    """Noise group of each device of the split, from its nets; a device that no rule places is
    in split_other."""
    devices = []
    for line in lines[1:]:
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            continue
        devices.append((fields[0].lower(), [node.lower() for node in fields[1:]]))
    mosfets = [(name, nodes[:3]) for name, nodes in devices if name[0] == "n" and len(nodes) >= 4]
    vtoi_sources = ({source for _, (_, gate, source) in mosfets if gate == "vctl"} | VTOI_NETS) - RAILS
    diodes = {drain for _, (drain, gate, _) in mosfets if drain == gate}

    def control(net):
        return net.startswith(CONTROL_NETS)

    groups = {}
    for name, nodes in devices:
        if name[0] == "n" and len(nodes) >= 4:
            drain, gate, source = nodes[:3]
            if gate == "vctl" or gate in VTOI_NETS or {drain, source} & vtoi_sources:
                groups[name] = "vtoi"
            elif {drain, source} <= SLEW_NETS:
                groups[name] = "slew_rc"
            elif {drain, gate, source} & REPLICA_NETS:
                groups[name] = "replica"
            elif gate in diodes or gate in SLEW_NETS or control(gate) or control(drain):
                groups[name] = "mirrors"
            else:
                groups[name] = "split_other"
        elif name[0] == "r" and len(nodes) >= 2:
            ends = set(nodes[:2])
            if ends & SLEW_NETS:
                groups[name] = "slew_rc"
            elif ends & vtoi_sources:
                groups[name] = "vtoi"
            elif ends & REPLICA_NETS:
                groups[name] = "replica"
            elif any(control(end) for end in ends) or ends & diodes:
                # a resistor across a diode (the swing reference's) goes with the diode
                groups[name] = "mirrors"
            else:
                groups[name] = "split_other"
    return groups


def group_of(device, groups):
    """The noise group of a device named as ngspice names it (type letter, instances, device)."""
    parts = device.lower().split(".")
    if len(parts) < 3:
        return "other"
    if parts[1] == "xsplit":
        return groups.get(parts[2], "split_other") if len(parts) == 3 else "split_other"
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
    groups = split_groups(bench_ring.subckt_lines(setup.netlist, "split"))
    unplaced = sorted(name for name, group in groups.items() if group == "split_other")
    if unplaced:
        print(f"split_other holds {len(unplaced)} devices of the split: {' '.join(unplaced)}", file=sys.stderr)
    found = grouped_noise(device_noise(vectors), groups)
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


def pump_noise_deck(setup, band, code):
    vdd = setup.vdd
    lines = ["* pump noise with up and dn both on, fed by bias and split", f'.include "{setup.header}"',
             setup.cells,
             # The operating point fails at -40 C without the shunt and the looser abstol. KLU
             # is left out because it breaks .noise.
             ".option rshunt=1e12 abstol=1e-10",
             "vdrv vdrv 0 {vdd}", "vcp vcp 0 {vdd}", *drive.ties(),
             *bench_pump.levels(),
             *bias_path(setup.netlist, band, model.TRK_MIDDLE, "vcp"),
             f"vset vset 0 {WINDOW[1] * vdd:.5f}", f"lhold vset vctl {HOLD_HENRY:g}",
             pump_line(setup.netlist, pump_controls(code, 1, 1), "vcp"), "itest 0 vctl dc 0 ac 1",
             ".control", "noise v(vctl) itest dec 4 1k 10g", "setplot noise1", "set wr_singlescale",
             "wrdata pump_noise.txt inoise_spectrum", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_noise(setup, band, code, reset_s):
    """The pump's noise current while up and dn overlap, gated by the reset pulse each cycle."""
    setup.run(pump_noise_deck(setup, band, code), "pump_noise")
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

    pump_density = pump_noise(setup, band["code"], code, reset)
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
    # every named share is printed, at zero where the deck has no such device
    for name in SHARES + tuple(sorted(set(shares) - set(SHARES))):
        show(f"jitter_{name}_ps", shares.get(name, 0.0) * 1e12)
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
    setup = bench_loop.Setup(header, netlist, cells, folder, vdd, step=core_step(temperature))
    show("rfac", rfac)
    show("cfac", cfac)
    show("core_step_ps", setup.step * 1e12)

    # bands for N = 12, 14, 16 and 18: the ring's map aims, the held-open core decides
    ring = ring_map(setup)
    bands, div_lag, div_slope, pole = choose_bands(setup, ring)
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
        show(f"half_spread_n{n}", band["spread"])
        # one edge in each of bandsearch's two counts of ck_half
        show(f"kvco_count_err_n{n}_pct", 200 / abs(band["spread"]) if band["spread"] else float("inf"))

    # the tuning path's pole, from the vctl step after the first band's plateaus
    tau = pole["tau"]
    if pole["bound"]:
        print(f"the tuning path settles within the fit's shortest tau ({POLE_TAUS[0] * 1e12:g} ps), so its pole "
              f"is given as that bound", file=sys.stderr)
    show("vctl_pole_mhz", pole["pole_hz"] / 1e6)
    show("vctl_pole_tau_ps", tau * 1e12)
    show("vctl_pole_misfit_cycles", pole["misfit_cycles"])
    show("vctl_pole_f_before_ghz", pole["f_before"] / 1e9)
    show("vctl_pole_f_after_ghz", pole["f_after"] / 1e9)
    # what of a step is left where the plateau's read begins, if the path were that pole alone
    show("plateau_unsettled_pct", 100 * np.exp(-(PLATEAU - READ) / tau))

    # Icp with the pump held up and down at vtl, vmid and vth, at the register's code. The
    # pump's feed comes before the band split, so N = 18's band serves every N.
    levels = [(name, tile.TAPS[name] * vdd) for name in ("vtl", "vmid", "vth")]
    volts = [level for _, level in levels]
    cases = {n: edge_codes(band["spread"]) for n, band in bands.items()}
    icp = pump_currents(setup, header, bands[18]["code"], model.TRK_MIDDLE, levels,
                        [code for case in cases.values() for code in case.values()], "icp")

    def icp_at(points, code):
        return pump_current(points, volts, [icp[name][code] for name, _ in levels])

    codes = {n: band["icp_code"] for n, band in bands.items()}
    for n in bands:
        for name, _ in levels:
            show(f"icp_n{n}_{name}_ua", icp[name][codes[n]] * 1e6)
    per_unit = {name: icp[name][codes[18]] / (48 + codes[18]) for name in ("vtl", "vth")}

    # transfer at vmid: dead zone, reset pulse and the small-skew gain
    pump = pump_transfer(setup, bands[18]["code"], codes[18], WINDOW[1] * vdd, icp["vmid"][codes[18]], "pump_vmid")
    for figure, value in pump.items():
        show(f"pump_{figure}", value)
    dead_zone = pump["dead_zone_ps"] * 1e-12
    reset = pump["reset_ps"] * 1e-12

    # bandwidth and peaking at each N, worst over vtl to vth
    print("bw_mhz and peaking_db are the worst over vctl from vtl to vth at N = 12, 14, 16 and 18, with Icp read "
          "at vtl, vmid and vth at the ICP register's code, which bandsearch leaves in place, and the tuning "
          "path's pole in the ring's transfer", file=sys.stderr)
    gains = {}
    for n, band in bands.items():
        gains[n] = model.Gains(n=n, icp=float(icp_at([band["vctl"]], codes[n])[0]), kvco=band["kvco"],
                               r1=model.R1 * rfac, c1=model.C1 * cfac, c2=model.C2 * cfac, vctl0=band["vctl"],
                               f_vco=tuning(band["fit"], band["levels"]), dead_zone=dead_zone, div_delay=div_lag,
                               rails=(0.0, vdd))
        show(f"icp_code_n{n}", codes[n])
        show(f"bw_lock_n{n}_mhz", bandwidth_peaking(gains[n], tau)[0] / 1e6)
        band["bw"], band["peaking"] = [], []
        for case, code in cases[n].items():
            inner = window_response(gains[n], band["inner_kvco"], icp_at(band["inner"], code), tau)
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

    # drift: icp chosen from the counts at one end of temperature and supply, Kvco (vlo to vhi)
    # and Icp (vmid) at the other, N = 18's band at trk 32
    band = bands[18]
    end = {}
    for key, (end_temperature, end_vdd) in ENDS.items():
        if abs(end_temperature - temperature) < 1 and abs(end_vdd - vdd) < 1e-3:
            kvco, found, end_header_path = band["window_kvco"], [band["frequencies"][0], band["frequencies"][-1]], header
        else:
            kvco, found = end_kvco(setup, band["code"], end_temperature, end_vdd, f"core_{key}")
            end_header_path = end_header(setup, end_temperature, end_vdd)
            show(f"f_{key}_vlo_ghz", found[0] / 1e9)
            show(f"f_{key}_vhi_ghz", found[1] / 1e9)
        spread = model.count_spread(18, *found)
        end[key] = {"kvco": kvco, "spread": spread, "code": ICP_CODE, "header": end_header_path,
                    "vmid": WINDOW[1] * end_vdd}
        show(f"kvco_{key}_ghz_per_v", kvco / 1e9)
        show(f"icp_search_{key}", end[key]["code"])
    drift = []
    for chosen, other in (("cold", "hot"), ("hot", "cold")):
        code = end[chosen]["code"]
        current = pump_currents(setup, end[other]["header"], band["code"], model.TRK_MIDDLE,
                                [("vmid", end[other]["vmid"])], [code], f"icp_{other}_{code}")["vmid"][code]
        case = model.Gains(n=18, icp=current, kvco=end[other]["kvco"], r1=model.R1 * rfac, c1=model.C1 * cfac,
                           c2=model.C2 * cfac, div_delay=div_lag)
        bw, peaking = bandwidth_peaking(case, tau)
        show(f"drift_{chosen}_to_{other}_icp_code", code)
        show(f"drift_{chosen}_to_{other}_icp_ua", current * 1e6)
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

    write_results(folder, record, vdd, bands, per_unit, icp, pole)
    for run, cost in setup.costs.items():
        show(f"cpu_{run}_s", cost["cpu_s"])
        if "unsettled" in cost:
            show(f"unsettled_{run}_pct", 100 * cost["unsettled"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    show("bench_cpu_s", used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime)
    show("bench_wall_s", time.time() - started)
    return 0


def write_results(folder, record, vdd, bands, per_unit, icp, pole):
    """Band, levels, frequencies and icp code at each N, the pump's current at each code read
    and its unit (Icp over 48 + code) at N = 18, and the tuning pole, as model_results.json for
    the tile data."""
    results = {**record, "vdd": vdd, "icp_unit_ua": float(np.mean(list(per_unit.values()))) * 1e6,
               "icp_unit_window_ua": {name: value * 1e6 for name, value in per_unit.items()},
               "icp_ua": {level: {str(code): value * 1e6 for code, value in found.items()} for level, found in icp.items()},
               "vctl_pole_mhz": pole["pole_hz"] / 1e6,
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
