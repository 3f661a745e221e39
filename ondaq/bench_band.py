"""Ring decks: the ring alone for quick probes, and the core held open as the loop carries it."""

import re
from pathlib import Path

import numpy as np

from . import drive, measure, sim

DRIVER = "INVx1_ASAP7_75t_R"
EDGE = 15e-12
IBR = 20e-6
MAX_STEP_PS = 1.0

# The ring alone carries a few fF on I and Q in place of the buffers.
PHASE_LOAD = 2e-15

VECTORS = ["v(ph1p)", "v(ph1n)", "v(ph5p)", "v(ph5n)", "v(ph2p)", "v(ph2n)", "i(vring)", "v(vbl)", "v(vbm)", "v(vba)"]
PHASES = [f"ph{k}{side}" for k in range(1, 9) for side in "pn"]


def _bit_driver(node, changes):
    """Kit inverter driving node; its source carries the complement of each (time, bit) step."""
    level = 1 - changes[0][1]
    points = [(0.0, level)]
    for time, bit in changes[1:]:
        if 1 - bit != level:
            points += [(time, level), (time + EDGE, 1 - bit)]
            level = 1 - bit
    wave = " ".join(f"{time:.6g} {{{value}*vdd}}" for time, value in points)
    return [f"v{node}_src {node}_src 0 pwl({wave})", f"x{node}_drv 0 vdrv {node}_src {node} {DRIVER}"]


# The pump's input diode on the split's ibcp
IBCP_LOAD = ("nibcp_load ibcp ibcp vss vss nmos_lvt l=40n nfin=5 asej='5 * ajfin' adej='5 * ajfin' "
             "psej='5 * pjfin + pjend' pdej='5 * pjfin + pjend'")


def deck(header, netlist, folder, schedule, vctl, stop_ns, name="band", bgood_ns=0.0, max_step_ps=MAX_STEP_PS,
         trk=32):
    """Ring, split and drivers; schedule is [(time_s, code), ...] from time zero, bgood rises at bgood_ns.
    trk is a fixed code or a schedule of its own."""
    header, folder = Path(header).resolve(), Path(folder).resolve()
    lines = [f"* ring band map, vctl {vctl:.4g} V", f'.include "{header}"',
             sim.cells_text(netlist, folder, [DRIVER]).rstrip(),
             f'.include "{sim.ROOT / "spice" / "ring8.spice"}"', "",
             "vdd vdd 0 {vdd}", "vring vring 0 {vdd}", "vss vss 0 0", "vdrv vdrv 0 {vdd}",
             f"vctl vctl 0 {vctl:.6g}",
             f"ibr vdd ibr {IBR:.6g}"]

    # codes and bgood through kit cells
    for bit in range(5):
        lines += _bit_driver(f"band{bit}", [(time, (code >> bit) & 1) for time, code in schedule])
    trk_schedule = [(0.0, trk)] if isinstance(trk, int) else trk
    for bit in range(6):
        lines += _bit_driver(f"trk{bit}", [(time, (code >> bit) & 1) for time, code in trk_schedule])
    lines += _bit_driver("bgood", [(0.0, 1)] if bgood_ns <= 0 else [(0.0, 0), (bgood_ns * 1e-9, 1)])

    lines += ["xsplit band4 band3 band2 band1 band0 trk5 trk4 trk3 trk2 trk1 trk0 bgood ibr vctl vbm vba vbl ibcp vdd vss "
              "split",
              IBCP_LOAD,
              "xring " + " ".join(PHASES) + " vbm vba vbl vring vss ring8"]
    for node in ("ph1p", "ph1n", "ph5p", "ph5n"):
        lines.append(f"cload_{node} {node} vss {PHASE_LOAD:.3g}")

    # start-up kick
    lines.append("ikick vss ph1p pulse(0 20u 50p 10p 10p 20p 1)")

    data = f"{name}.dat"
    lines += [".option method=trap", ".control",
              *sim.save_lines(VECTORS),
              f"tran 0.5p {stop_ns:.6g}n 0 {max_step_ps:g}p",
              *sim.wrdata_lines(data, VECTORS),
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", data


def _read(folder, data):
    t, waves = sim.read_wrdata(Path(folder) / data, ["ph1p", "ph1n", "ph5p", "ph5n", "ph2p", "ph2n", "idd", "vbl", "vbm", "vba"])
    return t, waves["ph1p"] - waves["ph1n"], waves["ph5p"] - waves["ph5n"], waves["ph2p"] - waves["ph2n"], -waves["idd"], waves


def _window(t, i_clock, q_clock, next_clock, supply, start, stop):
    """Frequency, I-to-Q lag (negative when Q lags), stage 1 to 2 lag and supply current in [start, stop].

    A lag that can't be measured (Q or stage 2 at another period while the ring changes mode) is NaN.
    """
    frequency = measure.frequency(t, i_clock, 0.0, start, stop)
    lags = []
    for other in (q_clock, next_clock):
        try:
            lags.append(-measure.phase_lag(t, i_clock, other, 0.0, 0.0, start, stop))
        except ValueError:
            lags.append(float("nan"))
    inside = (t >= start) & (t <= stop)
    current = np.trapezoid(supply[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    return frequency, lags[0], lags[1], current


# The ring-alone map runs at about 2 ps and 3 ns a code. A step of exactly 2 ps lands time
# points within rounding of the code edges, and the step then collapses at ff.
MAP_MAX_STEP_PS = 1.99
MAP_STEP_NS = 3
SETTLE_NS = 1.5
WINDOW_NS = 1.5


def band_map(header, netlist, folder, vctl_values, codes=range(32), step_ns=MAP_STEP_NS, name="band"):
    """One transient per vctl value, codes stepped every step_ns from code 0 up.

    Returns {vctl: {"f_ghz": [...], "iq_deg": [...], "next_deg": [...], "power_mw": [...],
    "cpu_s": ..., "points": ...}} with one entry a code in the order of codes. iq_deg is the
    phase of stage 5 minus that of stage 1 (-90 in the fast mode), next_deg that of stage 2
    minus stage 1 (+157.5 in the fast mode, which puts stage 2 22.5 degrees behind the inverse
    of stage 1).
    """
    codes = list(codes)
    if not codes or codes[0] != 0 or any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError("codes must rise from 0, as the sequencer steps them")
    vdd = sim.header_vdd(header)
    results = {}
    for index, vctl in enumerate(vctl_values):
        schedule = [(k * step_ns * 1e-9, code) for k, code in enumerate(codes)]
        run_name = f"{name}{index}"
        text, data = deck(header, netlist, folder, schedule, vctl, len(codes) * step_ns, run_name,
                          max_step_ps=MAP_MAX_STEP_PS)
        log, _ = sim.run(text, folder, run_name)
        t, i_clock, q_clock, next_clock, supply, _ = _read(folder, data)
        entry = {"f_ghz": [], "iq_deg": [], "next_deg": [], "power_mw": []}
        for k in range(len(codes)):
            stop = (k + 1) * step_ns * 1e-9
            start = max(stop - WINDOW_NS * 1e-9, k * step_ns * 1e-9 + SETTLE_NS * 1e-9)
            try:
                frequency, q_lag, next_lag, current = _window(t, i_clock, q_clock, next_clock, supply, start, stop)
            except ValueError:
                # no steady oscillation in this step (stopped, or hopping between modes)
                frequency = q_lag = next_lag = current = float("nan")
            entry["f_ghz"].append(frequency / 1e9)
            entry["iq_deg"].append(q_lag)
            entry["next_deg"].append(next_lag)
            entry["power_mw"].append(current * vdd * 1e3)
        entry["cpu_s"], entry["points"] = sim.cpu_seconds(log)
        results[vctl] = entry
    return results


def measure_one(header, netlist, folder, code, vctl, stop_ns=6.0, name="one", trk=32):
    """A short run held at one code from the start; the last half of it is measured."""
    text, data = deck(header, netlist, folder, [(0.0, code)], vctl, stop_ns, name, trk=trk)
    log, _ = sim.run(text, folder, name)
    t, i_clock, q_clock, next_clock, supply, waves = _read(folder, data)
    stop = stop_ns * 1e-9
    frequency, q_lag, next_lag, current = _window(t, i_clock, q_clock, next_clock, supply, stop / 2, stop)
    cpu, points = sim.cpu_seconds(log)
    late = t >= stop / 2
    return {"f_ghz": frequency / 1e9, "iq_deg": q_lag, "next_deg": next_lag,
            "power_mw": current * sim.header_vdd(header) * 1e3, "swing_v": float(np.max(i_clock[late])),
            "vbl_v": float(np.mean(waves["vbl"][late])), "cpu_s": cpu, "points": points}


# the ring as the loop carries it

# Every held-open run starts from ramped supplies, as the loop bench's do, because the
# operating point with the buffers powered finds their trim capacitors singular. en rises
# at 0.2 ns, the bias is up by about 2 ns and a kick at 3 ns starts the ring, which holds its
# frequency from about 4 ns at tt and ff and 5.5 ns at ss.
SUPPLY_RISE = 100e-12
EN_AT = 0.2e-9
KICK_AT = 3e-9
STARTED = 6.5e-9

# Static kit-cell nodes stall Newton at the default abstol, and kit cells' internal nodes
# lose the time step at -40 C without cshunt (10 aF a node, against the 150 aF wire load).
CARRIED_OPTIONS = ".option method=trap klu rshunt=1e8 abstol=1e-10 itl4=50 itl1=500 cshunt=1e-17"

CARRIED_VECTORS = ["v(ph1p)", "v(ph1n)", "v(ph2p)", "v(ph2n)", "v(ph5p)", "v(ph5n)",
                   "v(ck_i)", "v(ck_q)", "v(ck_3)", "v(mode)", "v(vba)", "v(bgood)", "i(vring)"]
CARRIED_NAMES = ["ph1p", "ph1n", "ph2p", "ph2n", "ph5p", "ph5n", "ck_i", "ck_q", "ck_3", "mode", "vba", "bgood",
                 "ring_current"]


def pwl(points):
    return "pwl(" + " ".join(f"{x:.6g} {y:.6g}" for x, y in points) + ")"


def port_names(netlist, name):
    """The ports of one of our subcircuits, from the netlist that the run includes."""
    path = Path(netlist) if netlist else sim.ROOT / "build" / f"{name}.spice"
    text = path.read_text().replace("\n+", " ")
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if not found:
        raise sim.SimulationError(f"no subcircuit {name} in {path}")
    return found.group(1).split()


def carried_cells(netlist, folder):
    """Leaf and kit-cell netlists for the held-open decks, written once so that runs in
    parallel never read a file that another is writing."""
    return sim.cells_text(netlist, folder, [drive.BUFFER]).rstrip() + f'\n.include "{sim.ROOT / "spice" / "ring8.spice"}"'


def bus(prefix, width, schedule):
    """Buffered bits of a code that follows schedule [(time, code), ...], and the split's node
    for each bit, most significant first. A bit that never changes is taken from the one or
    zero buffer, since every kit buffer adds to each Newton iteration's load."""
    lines, nodes = [], []
    for bit in reversed(range(width)):
        changes = [(time, (code >> bit) & 1) for time, code in schedule]
        levels = {level for _, level in changes}
        if len(levels) == 1:
            nodes.append("one" if levels.pop() else "zero")
        else:
            lines += drive.bit_source(f"{prefix}{bit}", changes)
            nodes.append(f"{prefix}{bit}")
    return lines, " ".join(nodes)


def carried_deck(header, netlist, cells, name, schedule, vctl_points, stop, max_step, *, supply_ramp=None,
                 conditions=None, trk=32, kicks=(), initial=(), vectors=CARRIED_VECTORS):
    """The core held open: bias, split, ring, the three buffers with their loads and modedet;
    vctl from a source, the pfd, pump and dividers left out (div2 stays, in reset, as ck_i's load).

    schedule is [(time_s, band code), ...] from time zero, vctl_points the source's
    [(time_s, volts), ...], or None to hold vctl on the bias block's vmid tap as the pump's
    force does. supply_ramp ramps every supply from zero over that time;
    conditions (temp_c, vdd_v) override the corner's temperature and supply. trk is a
    fixed code or a schedule of its own.
    """
    header = Path(header).resolve()
    lines = [f"* ring held open: {name}", f'.include "{header}"']
    if conditions is not None:
        temp, supply = conditions
        lines += ["* temperature and supply of the drift row, in place of the corner's own",
                  f".temp {temp:g}", f".param vdd={supply:g}"]
    lines += [cells, CARRIED_OPTIONS]

    # supplies
    rise = supply_ramp or SUPPLY_RISE
    ramp = f"pwl(0 0 {rise:.6g} {{vdd}})"
    lines += [f"vdd vdd 0 {ramp}", f"vring vring 0 {ramp}", f"vdrv vdrv 0 {ramp}", "vss vss 0 0"]
    vctl = "vmid" if vctl_points is None else "vctl"
    if vctl_points is not None:
        lines.append(f"vctl vctl 0 {pwl(vctl_points)}")

    # codes, trims and en through kit buffers
    lines += drive.bit_source("one", [(0.0, 1)]) + drive.bit_source("zero", [(0.0, 0)])
    band_lines, band_bits = bus("band", 5, schedule)
    lines += band_lines
    enable = "one" if supply_ramp else "en"
    if not supply_ramp:
        lines += drive.bit_source("en", [(0.0, 0), (EN_AT, 1)])
    split_ports = port_names(netlist, "split")
    trk_bits = ""
    trk_schedule = [(0.0, trk)] if isinstance(trk, int) else list(trk)
    if "trk0" in split_ports:
        trk_lines, trk_bits = bus("trk", 6, trk_schedule)
        lines += trk_lines
        trk_bits += " "
    elif any(code != 32 for _, code in trk_schedule):
        raise sim.SimulationError("the split has no trk input")
    bias_ports = port_names(netlist, "bias")
    taps = "vlo vtl vmid vth vhi" if "vtl" in bias_ports else "vlo vmid vhi"

    # bias, split and ring
    phases = " ".join(f"ph{k}{side}" for k in range(1, 9) for side in "pn")
    lines += [f"xbias {enable} ibr ibbi ibbq ibb3 {taps} bgood vdd vss bias",
              f"xsplit {band_bits} {trk_bits}bgood ibr {vctl} vbm vba vbl ibcps vdd vss split",
              IBCP_LOAD.replace("ibcp", "ibcps"),
              f"xring {phases} vbm vba vbl vring vss ring8"]

    # buffers, their loads and modedet, as the core connects them
    trims = "one zero zero zero one zero zero zero"
    lines += [f"xbufi ph1p ph1n {trims} ibbi ck_i ck_ib vdd vss cml2cmos",
              f"xbufq ph5p ph5n {trims} ibbq ck_q ck_qb vdd vss cml2cmos",
              "xdivdummy ck_q vss dummyq dummyqb vdd vss div2",
              "xdiv2 ck_i vss ck_half ck_halfb vdd vss div2",
              "xbuf3 ph3p ph3n vdd vss vss vss vdd vss vss vss ibb3 ck_3 ck_3b vdd vss cml2cmos",
              "xdiv3dummy ck_3 vss dummy3 dummy3b vdd vss div2",
              "cfabric3 ck_3 vss 20f", "cfabric_i ck_i vss 20f", "cfabric_q ck_q vss 20f",
              "xmodedet ck_i ck_q ck_3 mode vdd vss modedet"]
    lines += list(kicks)
    lines.append(".ic " + " ".join(["v(xsplit.hold)=0", *initial]))

    data = f"{name}.dat"
    lines += [".control", "set num_threads=1", *sim.save_lines(vectors),
              f"tran {max_step:.3g} {stop:.6g} 0 {max_step:.3g} uic",
              *sim.wrdata_lines(data, vectors), "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", data


# Plateau lengths of the held-open map. A code step settles within one cycle and a vctl step
# within two (own runs at tt, band 12 to 13). A read must hold two rising crossings, and with
# the range capacitors band 0 runs down to about 1.25 GHz (ss, -40 C, 0.665 V) and band 12 to
# about 2.6 GHz at ss, so the slow codes read for two of their periods.
CODE_SETTLE = 0.35e-9
LEVEL_SETTLE = 0.25e-9
READ = 0.65e-9
MIDDLE_READ = 1.0e-9
SLOW_READ = 2.0e-9
SLOW_CODES = 12
MIDDLE_CODES = 20


def read_time(code):
    if code < SLOW_CODES:
        return SLOW_READ
    return MIDDLE_READ if code < MIDDLE_CODES else READ


def kick_line(moment=KICK_AT):
    return f"ikick vss ph1p pulse(0 20u {moment:.6g} 10p 10p 20p 1)"


def carried_schedule(codes, levels, start=STARTED):
    """Codes stepped up from the first, each held through every vctl level (in turn up and
    down, so that vctl never jumps with the code). Returns the code schedule, vctl's points
    and the read windows [(code, level index, start, stop), ...]."""
    codes = list(codes)
    if not codes or any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError("codes must rise, as the sequencer steps them")
    schedule, points, windows = [], [(0.0, levels[0])], []
    moment = start - CODE_SETTLE
    for position, code in enumerate(codes):
        schedule.append((0.0 if position == 0 else moment, code))
        order = list(range(len(levels)))
        if position % 2:
            order.reverse()
        for rank, index in enumerate(order):
            settle = CODE_SETTLE if rank == 0 else LEVEL_SETTLE
            if points[-1][1] != levels[index]:
                points += [(moment, points[-1][1]), (moment + 20e-12, levels[index])]
            windows.append((code, index, moment + settle, moment + settle + read_time(code)))
            moment += settle + read_time(code)
    return schedule, points, windows, moment
