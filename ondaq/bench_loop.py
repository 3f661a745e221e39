"""Loop bench at N = 18: settling with a behavioural ring and dividers, ten cycles on transistors."""

import re
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench_pump, drive, measure, model, sim

N = 18
MSEL = 3
F_REF = 250e6
T_REF = 1 / F_REF

# icp is the ICP register's reset code: the pump already follows the ring's current, so
# bandsearch leaves the ratio at its middle
ICP_CODE = 16

# the split's ibcp is read at the end of a start from ramped supplies
IBCP_SETTLE = 20e-9

# declared steps: the reference comes this much after ck_div's edge (error = fb - ref)
SETTLING_PHASE_STEP = -200e-12
STEP_TOLERANCE = 20e-12
TEN_CYCLE_PHASE_STEP = -30e-12
TEN_CYCLES = 10

# lock: |error - settled| within TOLERANCE on LOCK_EDGES edges in a row
TOLERANCE = 10e-12
LOCK_EDGES = 20

# The settling run lasts SETTLING_CYCLES reference cycles in one analysis. Stopped and
# resumed in parts, so as to end it once settled, it lost the time step at a resume at ss.
SETTLING_CYCLES = 125
SETTLING_START = 10e-9

# vlo, vmid and vhi as shares of vdd, as the bias block's resistor string taps them
WINDOW = (0.30, 0.45, 0.60)

# one band towards the target at most this many times, as bandsearch does
BAND_MOVES = 4

# Transistor runs start from ramped supplies, because the operating point of the core does
# not converge at ff. en rises at 0.2 ns, the bias is up by about 2 ns, and a kick at 3 ns
# starts the ring. Its frequency then creeps for about 6 ns more (by 1.2 % from 6 to 9 ns in
# the own loop bench run at ss begun at 04:20 on 2026-12-24), so nothing is read before SETTLED.
RAMP = 100e-12
EN_AT = 0.2e-9
KICK_AT = 3e-9
SETTLED = 9.0e-9

# The pilot and the ten-cycle runs restart from the state of one warm-up run at RESTART,
# with the dividers still in reset. The warm-up reads the preset's frequency from SETTLED
# to RESTART.
RESTART = 10.8e-9
RELEASE = 11.0e-9

# The loop's own core runs take 5 ps, and 4 ps below 0 C. With tie cells and code buffers
# holding the codes they lost the time step at 4 ps (25 C) and 3 ps (-40 C) on those cells'
# internal gate nodes, so every bench driver is a kit inverter, which has none. At -40 C
# and 5 ps the on-time run still lost the time step 27 ns in, after singular-matrix warnings
# at div69's kit AOI gate (own run of the loop bench at ff begun at 13:01 on 2026-12-23,
# with dff in place).
CORE_STEP = 5e-12
COLD_CORE_STEP = 4e-12

# A lost time step repeats every core run 1 ps finer, once. With a former hold gate in the
# pfd the late run at ff lost the step at 4 ps, 28 ns in, on the tie driver's internal node
# (own loop bench run begun at 13:36 on 2026-12-25).
CORE_STEP_RETRY = 1e-12
CORE_STEP_RETRIES = 1

# The model bench's held-open runs keep their own steps.
MAX_STEP = 3e-12
COLD_STEP = 2e-12

# The settling run has no ring edges to follow, only the reference, ck_div and the pump,
# so it runs at 6 ps, and 4 ps below 0 C. With dff in the pfd it lost the time step at the
# pfd's first reset at 8 and 16 ps at tt and at 6 ps at ff, where ngspice names the first
# node of the deck. The 6 ps setting comes from the loop bench's run at tt begun at 12:46
# on 2026-12-23, and the 4 ps setting from its run at ff begun at 12:43.
SETTLING_STEP_MAX = 6e-12
COLD_SETTLING_STEP_MAX = 4e-12

# A lost time step repeats the settling run up to twice, each time 1 ps finer. With a former
# hold gate in the pfd it lost the step at tt at 6 and 5 ps, 68 ns in, on the en driver's
# internal node, and went through at 4 ps (own runs begun at 13:36 and 14:08 on 2026-12-25).
SETTLING_RETRIES = 2

# held-open probe: vctl at vlo for the start, then a plateau at each of vlo, vmid, vhi from
# SETTLED on. After a vctl step the frequency rings at about 0.45 ns for about 1 ns, and
# rising and falling edges alternate in period, so each plateau is read over its last
# PLATEAU_READ on both edges.
PLATEAU = 1.8e-9
PLATEAU_READ = 0.8e-9

# The ring alone runs slower than the held-open core (by 5.4 to 6.5 % in the CI run begun
# at 00:11 on 2026-12-23), so the search aims this much below the target. The ring alone
# holds its frequency within 0.03 % from 1 ns on, so its probe reads 1.25 to 2.5 ns.
CORE_SPEEDUP = 1.06
RING_PROBE_NS = 2.5

# Static kit-cell nodes stall Newton at the default abstol, and the default solver fails
# the operating point of kit cells at opposite levels. cshunt puts 10 aF on every node
# (against the 150 aF wire load) for the kit cells' internal nodes at -40 C.
OPTIONS = ".option method=trap klu rshunt=1e8 abstol=1e-10 itl4=50 itl1=500 cshunt=1e-17"

# bandsearch's ripple counter in the core
COUNT_BITS = 14

CORE_VECTORS = ["v(ref)", "v(ck_div)", "v(ck_i)", "v(vctl)", "v(xcore.xlpf.zero)", "i(vdd)", "v(mode)"]
CORE_COLUMNS = ["ref", "ck_div", "ck_i", "vctl", "plate", "i_vdd", "mode"]
PROBE_VECTORS = ["v(ck_i)", "v(mode)"]
STAND_IN_VECTORS = ["v(ref)", "v(ck_div)", "v(vctl)"]


# bench drivers: kit inverters fed at the complement

DRIVER = "INVx1_ASAP7_75t_R"


def held(node, bit, supply="vdrv"):
    return [f"v{node}_src {node}_src 0 {{{1 - bit}*vdd}}", f"x{node}_drv 0 {supply} {node}_src {node} {DRIVER}"]


def stepped(node, changes, supply="vdrv", edge=drive.EDGE):
    """node follows the (time, bit) changes, each with a real edge."""
    level = 1 - changes[0][1]
    points = [f"0 {{{level}*vdd}}"]
    for moment, bit in changes[1:]:
        if 1 - bit != level:
            points += [f"{moment:.6g} {{{level}*vdd}}", f"{moment + edge:.6g} {{{1 - bit}*vdd}}"]
            level = 1 - bit
    return [f"v{node}_src {node}_src 0 pwl({' '.join(points)})", f"x{node}_drv 0 {supply} {node}_src {node} {DRIVER}"]


def clock(node, frequency, delay, supply="vdrv", edge=drive.EDGE):
    """A square clock whose first rising edge at node comes about delay after zero."""
    period = 1.0 / frequency
    return [f"v{node}_src {node}_src 0 pulse({{vdd}} 0 {delay:.6g} {edge:.3g} {edge:.3g} {period / 2 - edge:.6g} "
            f"{period:.6g})", f"x{node}_drv 0 {supply} {node}_src {node} {DRIVER}"]


def ties(supply="vdrv"):
    """tie_one and tie_zero for codes that never change."""
    return held("tie_one", 1, supply) + held("tie_zero", 0, supply)


def pump_current(code, ibcp):
    """The pump's current at a code from the ibcp that the split delivers."""
    return ibcp * bench_pump.icp_ratio(code)


def split_ibcp(setup, band):
    """ibcp of the bias block and split at the band, trk 32 and the preset vctl, into the
    pump's input diode, read at the end of a start from ramped supplies."""
    ramp = "pwl(0 0 100p {vdd})"
    diode = "nibcp_in ibcp ibcp 0 0 nmos_lvt l=40n nfin=73 asej='73 * ajfin' adej='73 * ajfin' " \
            "psej='73 * pjfin + pjend' pdej='73 * pjfin + pjend'"
    lines = ["* ibcp of the split at the band", f'.include "{setup.header}"', setup.cells, OPTIONS,
             f"vdd vdd 0 {ramp}", f"vdrv vdrv 0 {ramp}", *stepped("en", [(0.0, 0), (EN_AT, 1)]),
             *ties(), f"vctl vctl 0 {band['vctl']:.5f}",
             "xbias en ibr ibbi ibbq ibb3 vlo vtl vmid vth vhi bgood vdd 0 bias",
             "rload_ibbi ibbi 0 10k", "rload_ibbq ibbq 0 10k", "rload_ibb3 ibb3 0 10k",
             f"xsplit {drive.static_code('band', 5, band['code'])} {drive.static_code('trk', 6, 32)} bgood ibr vctl "
             "vbm vba vbl ibcp_s vdd 0 split", "vibcp_meter ibcp_s ibcp 0", diode, ".ic v(xsplit.hold)=0",
             f".tran 5p {IBCP_SETTLE:.3g} 0 5p uic",
             ".control", "run", "rusage all",
             f"meas tran mean_ibcp avg i(vibcp_meter) from={IBCP_SETTLE - 1e-9:.4g} to={IBCP_SETTLE:.4g}",
             "let ibcp_a = mean_ibcp", "print ibcp_a",
             ".endc", ".end"]
    _, found = setup.run("\n".join(lines) + "\n", "ibcp")
    if "ibcp_a" not in found:
        raise sim.SimulationError("the ibcp run printed no current")
    return float(found["ibcp_a"])


@dataclass
class Setup:
    """What every run of the bench at one corner shares."""
    header: Path
    netlist: Path
    cells: str
    folder: Path
    vdd: float
    ref_delay: float = 0.0
    step: float = MAX_STEP
    settling_step: float = SETTLING_STEP_MAX
    restart: bool = True
    reduced: bool = False
    costs: dict = field(default_factory=dict)

    def run(self, deck, name, **options):
        text, values = sim.run(deck, self.folder, name, **options)
        self.costs[name] = spent(text)
        return text, values


def spent(text):
    seconds, points = sim.cpu_seconds(text)
    return {"cpu_s": seconds, "points": points}


# transistor core

def div2_input(cells):
    """A div2_input subcircuit with div2's ports and only its clocked devices, their other
    terminals on the rail of their type, and q and qb held low and high as reset holds them."""
    files = re.findall(r'(?im)^\.include\s+"([^"]+)"', cells)
    found = [match for name in files for match in
             re.findall(r"(?ims)^\.subckt\s+div2\s+([^\n]*)\n(.*?)^\.ends", Path(name).read_text())]
    if len(found) != 1:
        raise sim.SimulationError(f"div2 is defined {len(found)} times among the cells")
    header, text = found[0]
    ports = header.split()
    clock_port, rails = ports[0], {"nmos": ports[-1], "pmos": ports[-2]}
    devices = []
    for line in text.splitlines():
        words = line.split()
        if line[:1].upper() == "N" and len(words) > 5 and words[2] == clock_port:
            kind = "pmos" if words[5].startswith("pmos") else "nmos"
            drain, source = (word if word in ports else rails[kind] for word in (words[1], words[3]))
            devices.append(" ".join([words[0], drain, words[2], source, *words[4:]]))
    if not devices:
        raise sim.SimulationError("div2 has no device on its clock input")
    return "\n".join([f".subckt div2_input {' '.join(ports)}", *devices,
                      f"rq {ports[2]} {rails['nmos']} 1k", f"rqb {ports[3]} {rails['pmos']} 1k", ".ends div2_input"])


def reduced_core(setup):
    """core.spice with the dividers, held in reset, cut down to what ck_i, ck_q and ck_3 see:
    div2's clocked devices, with their other terminals on the rail of their type. div69 and
    hcount go, since ck_half stays low in reset, and ck_div and the count are held low as
    reset holds them."""
    path = setup.folder / "core_reset.spice"
    subcircuit = div2_input(setup.cells)
    core = (sim.ROOT / "spice" / "core.spice").read_text()
    lines, replaced, skipping = [], set(), False
    for line in core.splitlines():
        name = line.split()[0].lower() if line.strip() else ""
        if skipping and name == "+":
            continue
        skipping = False
        if name == "xcount":
            lines += [f"rcount{bit} half_count{bit} vss 1k" for bit in range(COUNT_BITS)]
            replaced.add(name)
            skipping = True
        elif name in ("xdiv2", "xdivdummy", "xdiv3dummy"):
            words = line.split()
            lines.append(" ".join(words[:-1] + ["div2_input"]))
            replaced.add(name)
        elif name == "xdiv69":
            lines.append("rdiv69 ck_div vss 1k")
            replaced.add(name)
        else:
            lines.append(line)
    if replaced != {"xdiv2", "xdivdummy", "xdiv3dummy", "xdiv69", "xcount"}:
        raise sim.SimulationError(f"core.spice: only {sorted(replaced)} of the dividers and the counter found")
    path.write_text("\n".join(["* core with the dividers in reset reduced to their clock loads", subcircuit,
                                *lines]) + "\n")
    return path


def read_state(path):
    """wrnodev's node voltages as .ic lines, without the models' internal nodes."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith(".ic ") and "#" not in line]
    if len(lines) < 100:
        raise sim.SimulationError(f"{Path(path).name}: {len(lines)} node voltages")
    return lines


def core_deck(setup, title, code, stop, icp=0, vctl=None, vctl_wave=None, release=None, ref_at=None,
              vectors=CORE_VECTORS, data="core.txt", stop_on_div=False, state=None, save_state=None, count=None,
              frc=0, hold=None):
    """The whole core at a static band code. vctl_wave forces vctl from a source (held open);
    otherwise vctl starts at vctl on the filter. The dividers leave reset at release, and the
    reference's first rising edge is due at ref_at. With state the run restarts at RESTART from
    the node voltages in that file, and its times are counted from RESTART; save_state writes
    the node voltages at the end. A held-open run carries the reduced core when setup.reduced.
    The ripple counter stays cleared and stopped unless count gives (time, bit) changes of
    count_rstn and count_run. frc forces vctl to a tap, and hold follows it as ondaq_ctrl
    drives it unless given."""
    fixed = {name: drive.static_code(name, width, value) for name, width, value in
             (("band", 5, code), ("icp", 5, icp), ("frc", 2, frc), ("msel", 2, MSEL), ("trim", 4, 8), ("sel", 2, 2))}
    hold_net = "tie_one" if (frc != 0 if hold is None else hold) else "tie_zero"
    trims = " ".join([fixed["trim"]] * 4)
    start = RESTART if state is not None else 0.0
    core = sim.ROOT / "spice" / "core.spice"
    if vctl_wave is not None and release is None and setup.reduced:
        core = reduced_core(setup)
    lines = [f"* Ondaq core, {title}, band {code}",
             f'.include "{setup.header}"', setup.cells,
             f'.include "{sim.ROOT / "spice" / "ring8.spice"}"',
             f'.include "{core}"',
             OPTIONS]
    if state is None:
        lines += [f"vdd vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})", f"vdrv vdrv 0 pwl(0 0 {RAMP:.3g} {{vdd}})", *ties(),
                  *stepped("en", [(0.0, 0), (EN_AT, 1)])]
    else:
        lines += ["vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}", *ties(), *stepped("en", [(0.0, 1)])]

    # dividers in reset until release
    reset = "tie_zero"
    if release is not None:
        reset = "rstn"
        lines += stepped("rstn", [(0.0, 0), (release - start, 1)])

    # ripple counter idle unless the deck counts, each count bit into a synchroniser's first gate
    controls = "tie_zero tie_zero"
    if count is not None:
        controls = "count_run count_rstn"
        for node in ("count_rstn", "count_run"):
            lines += stepped(node, [(max(moment - start, 0.0), bit) for moment, bit in count[node]])
        lines += [f"xcount_load{bit} 0 vdd half_count{bit} half_count{bit}_load {DRIVER}" for bit in range(COUNT_BITS)]
    half_count = " ".join(f"half_count{bit}" for bit in reversed(range(COUNT_BITS)))

    # The reference buffer is in every deck, idle past the end where there is no reference,
    # so that decks differ only in when its first edge comes.
    first = ref_at if ref_at is not None else stop + 10e-9
    lines += clock("ref", F_REF, first - start - setup.ref_delay - drive.EDGE / 2)

    if vctl_wave is not None:
        lines.append(f"vctl vctl 0 pwl({vctl_wave})")
    lines += [f"xcore ref en {reset} {fixed['band']} {drive.static_code('trk', 6, 32)} {fixed['icp']} {fixed['frc']} {hold_net} "
              f"{fixed['msel']}",
              f"+ {trims}",
              f"+ {fixed['sel']} tie_zero tie_zero {controls} ck_i ck_ib ck_q ck_qb ck_div",
              f"+ {half_count} mode cmpout vctl_lo vctl_hi bgood vctl vdd 0 core",
              "cobs_i ck_i 0 20f", "cobs_ib ck_ib 0 20f", "cobs_q ck_q 0 20f", "cobs_qb ck_qb 0 20f"]
    if state is None:
        lines.append(f"ikick 0 xcore.ph1p pulse(0 20u {KICK_AT:.3g} 10p 10p 20p 1)")

    # vba released at once (the 15 ns release after bgood is left out, as the band is preset),
    # both PFD flip-flops cleared
    # and both plates of the filter and the comparators' input RC at the preset, since C1 and
    # the RC would otherwise pull vctl down
    vdd = setup.vdd
    initial = ["v(xcore.xsplit.hold)=0", f"v(xcore.xpfd.qnr)={vdd}", f"v(xcore.xpfd.qnf)={vdd}",
               f"v(xcore.xpfd.x1.x)={vdd}", f"v(xcore.xpfd.x2.x)={vdd}"]
    if vctl_wave is None:
        initial += [f"v(vctl)={vctl:.5f}", f"v(xcore.xlpf.zero)={vctl:.5f}", f"v(xcore.vctl_trk)={vctl:.5f}"]

    # A restart takes every node from the warm-up run and solves the operating point with
    # them held, which gives the models' internal nodes, instead of starting them at zero.
    if state is None:
        lines += [".ic " + " ".join(initial), f".tran {setup.step:.3g} {stop:.6g} 0 {setup.step:.3g} uic"]
    else:
        lines += [*read_state(state), f".tran {setup.step:.3g} {stop - start:.6g} 0 {setup.step:.3g}"]
    lines += [".control", *sim.save_lines(vectors)]
    if stop_on_div:
        lines += [f"stop when time > {release - start:.6g} when v(ck_div) > {vdd / 2:.4f}"]
    lines += ["run", "rusage all", *sim.wrdata_lines(data, vectors)]
    if save_state:
        lines.append(f"wrnodev {save_state}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_core(setup, data, columns, restarted):
    """A core run's waveforms, with a restarted run's times moved back to the whole run's."""
    t, waves = sim.read_wrdata(setup.folder / data, columns)
    return (t + RESTART if restarted else t), waves


def reference_delay(setup):
    """The kit inverter's delay from its source's mid-edge to ref's crossing, loaded by the pfd as in the core."""
    vdd = setup.vdd
    lines = ["* reference driver delay", f'.include "{setup.header}"', setup.cells, OPTIONS,
             "vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}", *ties(),
             *clock("ref", F_REF, 1e-9),
             "xpfd ref tie_zero tie_zero up upb dn dnb vdd 0 pfd",
             f".ic v(xpfd.qnr)={vdd} v(xpfd.qnf)={vdd} v(xpfd.x1.x)={vdd} v(xpfd.x2.x)={vdd}",
             ".tran 1p 3n 0 1p",
             ".control", *sim.save_lines(["v(ref)"]), "run", "rusage all",
             *sim.wrdata_lines("reference.txt", ["v(ref)"]), ".endc", ".end"]
    setup.run("\n".join(lines) + "\n", "reference")
    t, waves = sim.read_wrdata(setup.folder / "reference.txt", ["ref"])
    crossing = measure.crossings(t, waves["ref"], vdd / 2, "rise", start=0.5e-9)[0]
    return float(crossing - 1e-9 - drive.EDGE / 2)


def probe(setup, code, name):
    """Frequency of the held-open core at vlo, vmid and vhi, from plateaus of one run."""
    vdd = setup.vdd
    volts = [share * vdd for share in WINDOW]
    points, starts = [(0.0, volts[0])], []
    moment = SETTLED
    for level in volts:
        if level != points[-1][1]:
            points += [(moment, points[-1][1]), (moment + 20e-12, level)]
        starts.append(moment)
        moment += PLATEAU
    wave = " ".join(f"{x:.6g} {y:.6g}" for x, y in points)
    setup.run(core_deck(setup, "held open at vlo, vmid, vhi", code, moment, vctl_wave=wave,
                        vectors=PROBE_VECTORS, data=f"{name}.txt"), name)
    t, waves = sim.read_wrdata(setup.folder / f"{name}.txt", ["ck_i", "mode"])
    frequencies = [measure.plateau_frequency(t, waves["ck_i"], vdd / 2, start + PLATEAU - PLATEAU_READ,
                                             start + PLATEAU) for start in starts]
    mode = float(np.mean(waves["mode"][t > moment - PLATEAU]) > vdd / 2)
    return volts, frequencies, mode


def ring_probe(setup, code, vctl, cache):
    """The ring alone at one code and vctl (ideal ibr, light loads): cheap, for the binary search only."""
    from . import bench_band
    key = (code, round(vctl, 6))
    if key not in cache:
        found = bench_band.measure_one(setup.header, setup.netlist, setup.folder, code, vctl, stop_ns=RING_PROBE_NS,
                                       name=f"ring{code}")
        cache[key] = (found["f_ghz"] * 1e9, found["cpu_s"])
    return cache[key][0]


def choose_band(setup, target):
    """Band and vctl preset as bandsearch finds them: a binary search at vmid (on the ring alone,
    which is cheap), then the held-open core's bracket check at vlo and vhi, moving one band
    towards the target while the band does not bracket it."""
    cache = {}
    vmid = WINDOW[1] * setup.vdd

    def search(aim):
        low, high = 0, 31
        while high - low > 1:
            middle = (low + high) // 2
            if ring_probe(setup, middle, vmid, cache) < aim:
                low = middle
            else:
                high = middle
        return min((low, high), key=lambda k: abs(ring_probe(setup, k, vmid, cache) - aim))

    # A first miss of the bracket check scales the search's aim by the ratio seen at vmid.
    # Every later miss moves one band towards the target.
    code = search(target / CORE_SPEEDUP)
    checks = []
    for move in range(BAND_MOVES + 1):
        volts, frequencies, mode = probe(setup, code, f"core{move}")
        checks.append({"code": code, "f": frequencies, "mode": mode})
        if mode:
            raise sim.SimulationError(f"the held-open core reads the slow mode at band {code}")
        if min(frequencies) <= target <= max(frequencies):
            break
        towards = 1 if max(frequencies) < target else -1
        if move == 0:
            ratio = frequencies[1] / ring_probe(setup, code, vmid, cache)
            aimed = search(target / ratio)
            code = aimed if (aimed - code) * towards > 0 else code + towards
        else:
            code += towards
        if not 0 <= code <= 31:
            raise sim.SimulationError(f"no band brackets {target / 1e9:.3f} GHz")
    else:
        raise sim.SimulationError(f"no band brackets {target / 1e9:.3f} GHz after {BAND_MOVES} moves")
    setup.costs["ring_probes"] = {"cpu_s": sum(cpu for _, cpu in cache.values()), "points": 0}

    # f(vctl) through the three points; the preset is the root inside the window nearest vmid
    fit = np.polyfit(volts, frequencies, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, target])) if abs(root.imag) < 1e-9]
    inside = [root for root in roots if volts[0] <= root <= volts[2]]
    if not inside:
        raise sim.SimulationError(f"band {code}: no vctl in the window gives {target / 1e9:.3f} GHz")
    vctl = min(inside, key=lambda root: abs(root - volts[1]))
    kvco = float(np.polyval(np.polyder(fit), vctl))
    window_kvco = (frequencies[2] - frequencies[0]) / (volts[2] - volts[0])
    icp = ICP_CODE
    return {"code": code, "vctl": float(vctl), "kvco": kvco, "window_kvco": window_kvco, "icp": icp, "fit": fit,
            "volts": volts, "frequencies": frequencies, "checks": checks}


def warm_up(setup, band):
    """The ten-cycle deck up to RESTART, with no reference and the dividers in reset: the
    preset's frequency and the state that the pilot and the ten-cycle runs start from."""
    setup.run(core_deck(setup, "warm-up", band["code"], RESTART, icp=band["icp"], vctl=band["vctl"], release=RELEASE,
                        data="warm_up.txt", save_state="warm_up.ic"), "warm_up")
    t, waves = sim.read_wrdata(setup.folder / "warm_up.txt", CORE_COLUMNS)
    return setup.folder / "warm_up.ic", measure.plateau_frequency(t, waves["ck_i"], setup.vdd / 2, SETTLED, RESTART)


def pilot(setup, band):
    """The ten-cycle deck without a reference, stopped at ck_div's first edge: that edge's time,
    the preset's frequency and the divider's delay from ck_i."""
    stop = RELEASE + 3 * T_REF
    state, frequency = warm_up(setup, band) if setup.restart else (None, None)
    setup.run(core_deck(setup, "pilot", band["code"], stop, icp=band["icp"], vctl=band["vctl"], release=RELEASE,
                        data="pilot.txt", stop_on_div=True, state=state), "pilot")
    t, waves = read_core(setup, "pilot.txt", CORE_COLUMNS, state is not None)
    vdd = setup.vdd
    edges = measure.crossings(t, waves["ck_div"], vdd / 2, "rise", start=RELEASE)
    clock = measure.crossings(t, waves["ck_i"], vdd / 2, "rise", start=RELEASE - 2e-9 if state is None else RESTART)
    before = clock[clock < edges[0]]
    if frequency is None:
        frequency = measure.plateau_frequency(t, waves["ck_i"], vdd / 2, SETTLED, RELEASE)
    return {"first_div": float(edges[0]), "f_preset": frequency, "div_lag": float(edges[0] - before[-1]),
            "state": state}


def ten_cycles(setup, band, ref_at, name, state=None):
    stop = ref_at + TEN_CYCLES * T_REF + 0.3e-9
    setup.run(core_deck(setup, name, band["code"], stop, icp=band["icp"], vctl=band["vctl"], release=RELEASE,
                        ref_at=ref_at, data=f"{name}.txt", state=state), name)
    return read_core(setup, f"{name}.txt", CORE_COLUMNS, state is not None)


def mean_period(t, clock, level, start, stop):
    return 1.0 / measure.frequency(t, clock, level, start, stop)


def stepped_runs(setup, band):
    """transistor_runs, repeated whole at a step CORE_STEP_RETRY finer when a run loses the
    time step, so that the on-time and late runs keep one step. Returns the retries too."""
    for retries in range(CORE_STEP_RETRIES + 1):
        try:
            return (*transistor_runs(setup, band), retries)
        except sim.SimulationError as error:
            if "Timestep too small" not in str(error) or retries == CORE_STEP_RETRIES:
                raise
            setup.step -= CORE_STEP_RETRY


def transistor_runs(setup, band):
    """Ten reference cycles started in lock, on time and 30 ps late, and their difference."""
    first = pilot(setup, band)
    vdd, level = setup.vdd, setup.vdd / 2
    figures = {"preset_ghz": first["f_preset"] / 1e9,
               "preset_error_pct": 100 * (first["f_preset"] / (N * F_REF) - 1),
               "div_lag_ps": first["div_lag"] * 1e12}

    runs = {}
    for name, shift in (("on_time", 0.0), ("late", -TEN_CYCLE_PHASE_STEP)):
        t, waves = ten_cycles(setup, band, first["first_div"] + shift, name, first["state"])
        ref_edges, errors = measure.phase_error(t, waves["ref"], waves["ck_div"], level)
        runs[name] = {"t": t, "waves": waves, "edges": ref_edges, "errors": errors}
        figures[f"{name}_first_error_ps"] = errors[0] * 1e12
        counts = measure.cycle_counts(t, waves["ck_i"], waves["ck_div"], level, start=RELEASE)
        figures[f"{name}_count_err"] = float(np.max(np.abs(counts - N)))
        figures[f"{name}_ck_div_cycles"] = float(counts.size)
        if runs[name]["edges"].size < TEN_CYCLES:
            raise sim.SimulationError(f"{name}: {runs[name]['edges'].size} reference edges, {TEN_CYCLES} expected")

    late, on_time = runs["late"], runs["on_time"]
    count = min(late["errors"].size, on_time["errors"].size)
    difference = late["errors"][:count] - on_time["errors"][:count]
    figures["difference_first_ps"] = difference[0] * 1e12
    figures["difference_last_ps"] = difference[-1] * 1e12

    # the model's response to the same step, with this run's band, pump code and filter
    rfac = sim.header_param(setup.header, "rfac")
    gains = model.Gains(n=N, icp=pump_current(band["icp"], band["ibcp"]), kvco=band["kvco"], vctl0=band["vctl"],
                        r1=model.R1 * rfac,
                        c1=model.C1 * sim.header_param(setup.header, "cfac"),
                        c2=model.C2 * sim.header_param(setup.header, "cfac"), div_delay=first["div_lag"])
    predicted = model.step_response(gains, -TEN_CYCLE_PHASE_STEP, count)
    gap = np.abs(difference - predicted)
    figures["step_err_pct"] = float(100 * gap.max() / abs(TEN_CYCLE_PHASE_STEP))
    figures["step_err_cycle"] = float(np.argmax(gap))
    np.savetxt(setup.folder / "step_difference.csv",
               np.column_stack([late["edges"][:count] * 1e9, on_time["errors"][:count] * 1e12,
                                late["errors"][:count] * 1e12, difference * 1e12, predicted * 1e12]),
               fmt="%.4f", delimiter=",", header="ref_edge_ns,on_time_ps,late_ps,difference_ps,model_ps", comments="")

    # The late reference means ck_div came early, so the ring must slow down: its period
    # rises, and the pump's net charge moves vctl against Kvco's sign. The net charge is read
    # on C1's plate, since vctl itself carries each cycle's R1 drop.
    window_start, window_stop = late["edges"][count - 3], late["edges"][count - 1]
    periods = {name: mean_period(run["t"], run["waves"]["ck_i"], level, window_start, window_stop)
               for name, run in runs.items()}
    period_change = periods["late"] - periods["on_time"]
    plate_change = late["waves"]["plate"][-1] - np.interp(late["t"][-1], on_time["t"], on_time["waves"]["plate"])
    figures["period_change_fs"] = period_change * 1e15
    figures["plate_change_mv"] = plate_change * 1e3
    right = period_change > 0 and plate_change * band["kvco"] < 0
    figures["correction_sign"] = 1.0 if right else -1.0
    figures["count_err"] = max(figures["on_time_count_err"], figures["late_count_err"])

    # spur and power of the late run, from its second reference edge to the end
    t, waves = late["t"], late["waves"]
    start, stop = late["edges"][1], t[-1] - 0.1e-9
    f_out = measure.frequency(t, waves["ck_i"], level, start, stop)
    figures["f_out_ghz"] = f_out / 1e9
    figures["spur_dbc"] = measure.spur_dbc(t, waves["ck_i"], f_out, F_REF, level, start, stop)
    inside = (t >= start) & (t <= stop)
    figures["power_mw"] = float(-np.trapezoid(waves["i_vdd"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
                                * vdd * 1e3)
    figures["mode_final"] = float(waves["mode"][-1] > level)
    return figures, first


# behavioural ring and dividers around the transistor pfd, cp, lpf and bias

def stand_in_deck(setup, band, delay_cycles, first_div, ref_at, stop):
    sharp = 60
    vdd = setup.vdd
    a2, a1, a0 = band["fit"]
    lines = [f"* Ondaq loop with behavioural ring and dividers, band {band['code']}",
             f'.include "{setup.header}"', setup.cells,
             f'.include "{sim.ROOT / "spice" / "behavioural_ring.spice"}"',
             OPTIONS, "vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}"]
    lines += stepped("en", [(0.0, 0), (EN_AT, 1)])
    lines += clock("ref", F_REF, ref_at - setup.ref_delay - drive.EDGE / 2)

    # Fixed codes sit on the two tie nets, as in the core decks. A kit driver for each of the
    # 18 bits took a large share of this long run's CPU.
    lines += ties()
    lines += ["xbias en ibr ibbi ibbq ibb3 vlo vtl vmid vth vhi bgood vdd 0 bias",
              f"xsplit {drive.static_code('band', 5, band['code'])} {drive.static_code('trk', 6, 32)} bgood ibr vctl "
              "vbm vba vbl ibcp vdd 0 split",
              "xpfd ref ck_div tie_zero up upb dn dnb vdd 0 pfd",
              f"xcp up upb dn dnb {drive.static_code('icp', 5, band['icp'])} {drive.static_code('frc', 2, 0)} ibcp vctl "
              "vlo vmid vhi vdd 0 cp",
              "xlpf vctl 0 lpf",
              f"xring vctl cycles vdd 0 ringfit a0={a0:.8g} a1={a1:.8g} a2={a2:.8g}",
              # ck_div from the ring's phase, delayed as the transistor dividers are, and low
              # until its first edge is near
              f"bdiv ck_div 0 v=(time > {first_div - 1e-9:.6g} ? "
              f"{vdd / 2}*(1+tanh({sharp}*sin(2*pi*(v(cycles)-{delay_cycles:.6f})/{N}))) : 0)",
              # the ring's and buffers' bias inputs, as their diodes would load them
              "rload_ibbi ibbi 0 10k", "rload_ibbq ibbq 0 10k", "rload_ibb3 ibb3 0 10k",
              f".ic v(vctl)={band['vctl']:.5f} v(xlpf.zero)={band['vctl']:.5f} v(cycles)=0 v(xsplit.hold)=0 v(xpfd.qnr)={vdd} "
              f"v(xpfd.qnf)={vdd} v(xpfd.x1.x)={vdd} v(xpfd.x2.x)={vdd}",
              f".tran {setup.settling_step:.3g} {stop:.6g} 0 {setup.settling_step:.3g}",
              ".control", *sim.save_lines(STAND_IN_VECTORS), "run", "rusage all",
              *sim.wrdata_lines("settling.txt", STAND_IN_VECTORS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# forced reads

FORCED_STEP = 1e-9
FORCED_BIAS_UP = 10e-9

# A kit driver loses the time step on the supply ramp and at each frc move at the steps
# that the rest of the run takes, so an idle source puts a time point every 10 ps until the
# bias is up and around each move.
PACE_STEP = 10e-12
PACE_AROUND = (-0.2e-9, 3e-9)


def search_parameters():
    """bandsearch's and seq's waits and count lengths, read from the RTL."""
    names = {"bandsearch": ("SETTLE", "FORCE_SETTLE", "STEP_CYCLES", "SEARCH_LOG2", "KVCO_LOG2", "READ_WAIT"),
             "seq": ("BIAS_WAIT",)}
    try:
        return {name: model.rtl_parameter(module, name) for module, found in names.items() for name in found}
    except ValueError as error:
        raise sim.SimulationError(str(error)) from None


def forced_schedule(rtl):
    """frc moves and count windows (s) as bandsearch makes them: the probes at vmid from the
    search's start (the ramp to the first probe's code 8, then six probes), the bracket counts
    at vlo and vhi, and a second count at vlo after a missed bracket, the largest step."""
    cycle = T_REF
    probe = (1 << rtl["SEARCH_LOG2"]) * cycle
    count = (1 << rtl["KVCO_LOG2"]) * cycle
    wait = (rtl["FORCE_SETTLE"] + 1) * cycle
    first = max(8 * rtl["STEP_CYCLES"] + rtl["SETTLE"], rtl["FORCE_SETTLE"])
    start = FORCED_BIAS_UP + (rtl["BIAS_WAIT"] + first + 1) * cycle
    windows = [("vmid", start, start + probe)]
    moment = start + 6 * probe + 5 * (rtl["SETTLE"] + 1) * cycle
    moves = [(0.0, 2)]
    for level, code in (("vlo", 1), ("vhi", 3), ("vlo2", 1)):
        moves.append((moment, code))
        windows.append((level, moment + wait, moment + wait + count))
        moment += wait + count + (rtl["READ_WAIT"] + 1) * cycle
    return moves, windows, windows[-1][2]


def forced_deck(setup, band, moves, windows, stop):
    """Bias block, split, pump and filter as core.spice wires them, the pump idle as hold leaves
    it, frc stepped by kit buffers, and a second bias block that nothing loads for the open taps."""
    from . import bench_model
    netlist = setup.netlist
    ramp = f"pwl(0 0 {RAMP:.3g} {{vdd}})"
    frc = {bit: [(moment, (code >> bit) & 1) for moment, code in moves] for bit in (1, 0)}
    controls = {f"icp{bit}": "tie_one" if (band["icp"] >> bit) & 1 else "tie_zero" for bit in range(5)}
    controls |= {"up": "tie_zero", "upb": "tie_one", "dn": "tie_zero", "dnb": "tie_one", "frc1": "frc1", "frc0": "frc0"}
    open_nodes = {port: f"open_{port}" for port in bench_model.ports(netlist, "bias")}
    lines = ["* forced reads: bandsearch's frc moves with the pump idle", f'.include "{setup.header}"', setup.cells,
             OPTIONS, ".option method=gear",
             f"vdd vdd 0 {ramp}", f"vdrv vdrv 0 {ramp}", *ties(), *stepped("en", [(0.0, 0), (EN_AT, 1)]),
             *stepped("frc1", frc[1]), *stepped("frc0", frc[0]),
             pace([(0.0, FORCED_BIAS_UP)] + [(moment + PACE_AROUND[0], moment + PACE_AROUND[1]) for moment, _ in moves[1:]]),
             *bench_model.bias_path(netlist, band["code"], 32, enable="en"),
             bench_model.pump_line(netlist, controls), "xlpf vctl 0 lpf",
             bench_model.wired(netlist, "bias", "xopen", open_nodes | {"en": "en", "vdd": "vdd", "vss": "0"}),
             *[f"rload_open_{port} open_{port} 0 10k" for port in ("ibr", "ibbi", "ibbq", "ibb3", "ibcp")
               if port in open_nodes],
             f".tran 10p {stop:.6g} 0 {FORCED_STEP:.3g} uic", ".control", "run", "rusage all"]
    for level, begin, end in windows:
        tap = level.rstrip("2")
        lines += [f"meas tran {level}_vctl avg v(vctl) from={begin:.6g} to={end:.6g}",
                  f"meas tran {level}_open avg v(open_{tap}) from={begin:.6g} to={end:.6g}",
                  f"meas tran {level}_tap avg v({tap}) from={begin:.6g} to={end:.6g}",
                  f"let {level}_error = ({level}_vctl - {level}_open) * 1e3",
                  f"let {level}_moved = ({level}_tap - {level}_open) * 1e3",
                  f"print {level}_error {level}_moved"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pace(spans):
    """An idle source with a corner every PACE_STEP over each (begin, end) span, and its load."""
    points = []
    for begin, end in spans:
        corners = int(round((end - begin) / PACE_STEP))
        points += [(begin + index * PACE_STEP, 1e-3 * (index % 2)) for index in range(corners + 1)]
    return "vpace pace 0 pwl(" + " ".join(f"{moment:.7g} {value:g}" for moment, value in points) + ")\nrpace pace 0 1k"


def forced_reads(setup, band):
    """Mean vctl over each of bandsearch's forced counts against its tap left open (mV): the
    first probe at vmid, made while C1 still charges from the start, and the bracket counts."""
    moves, windows, stop = forced_schedule(search_parameters())
    _, found = setup.run(forced_deck(setup, band, moves, windows, stop), "forced")
    figures = {}
    for level, _, _ in windows:
        for kind in ("error", "moved"):
            key = f"{level}_{kind}"
            if key not in found:
                raise sim.SimulationError(f"the forced-read run printed no {key}")
            figures[f"forced_{level}_{'error' if kind == 'error' else 'tap_moved'}_mv"] = found[key]
    figures["forced_probe_error_mv"] = abs(figures["forced_vmid_error_mv"])
    figures["forced_tap_error_mv"] = max(abs(figures[f"forced_{level}_error_mv"]) for level, _, _ in windows[1:])
    return figures


def settling_run(setup, band, div_lag):
    """Settling from the declared step with the fitted ring and dividers: lock_ns. ck_div lags
    the ring's edge as the transistor dividers' does (modulo a ring period)."""
    f_preset = np.polyval(band["fit"], band["vctl"])
    delay_cycles = div_lag * f_preset

    # ck_div's first edge after SETTLING_START, where the bias has long settled
    cycles = delay_cycles + N * np.ceil((SETTLING_START * f_preset - delay_cycles) / N)
    first_div = cycles / f_preset
    ref_at = first_div - SETTLING_PHASE_STEP
    for retries in range(SETTLING_RETRIES + 1):
        try:
            setup.run(stand_in_deck(setup, band, delay_cycles, first_div, ref_at,
                                    ref_at + (SETTLING_CYCLES + 0.25) * T_REF), "settling")
            break
        except sim.SimulationError as error:
            if "Timestep too small" not in str(error) or retries == SETTLING_RETRIES:
                raise
            setup.settling_step -= CORE_STEP_RETRY
    t, waves = sim.read_wrdata(setup.folder / "settling.txt", ["ref", "ck_div", "vctl"])
    # the last reference edge may have no ck_div edge after it within the run
    edges, errors = measure.phase_error(t, waves["ref"], waves["ck_div"], setup.vdd / 2, stop=t[-1] - T_REF / 2)
    figures = {"settling_retries": float(retries), "settling_step_ps": setup.settling_step * 1e12,
               "first_error_ps": errors[0] * 1e12, "settling_cycles": float(edges.size)}
    if abs(errors[0] - SETTLING_PHASE_STEP) > STEP_TOLERANCE:
        raise sim.SimulationError(f"settling run: first error {errors[0] * 1e12:.1f} ps, "
                                  f"{SETTLING_PHASE_STEP * 1e12:.0f} ps declared")
    np.savetxt(setup.folder / "settling_error.csv", np.column_stack([edges * 1e9, errors * 1e12]), fmt="%.4f",
               delimiter=",", header="ref_edge_ns,error_ps", comments="")
    locked, settled = measure.settled_lock(edges, errors, TOLERANCE, LOCK_EDGES)
    figures["static_phase_ps"] = settled * 1e12
    if locked is not None:
        figures["lock_ns"] = (locked - edges[0]) * 1e9
    return figures


# the whole transistor loop, outside CI

def whole_loop(setup, band, first, length=500e-9):
    ref_at = first["first_div"] - SETTLING_PHASE_STEP
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup.run(core_deck(setup, "whole loop", band["code"], ref_at + length, icp=band["icp"], vctl=band["vctl"],
                        release=RELEASE, ref_at=ref_at, data="whole.txt"), "whole", timeout_minutes=240)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    t, waves = sim.read_wrdata(setup.folder / "whole.txt", CORE_COLUMNS)
    edges, errors = measure.phase_error(t, waves["ref"], waves["ck_div"], setup.vdd / 2, stop=t[-1] - T_REF / 2)
    np.savetxt(setup.folder / "whole_error.csv", np.column_stack([edges * 1e9, errors * 1e12]), fmt="%.4f",
               delimiter=",", header="ref_edge_ns,error_ps", comments="")
    locked, settled = measure.settled_lock(edges, errors, TOLERANCE, LOCK_EDGES)
    figures = {"whole_first_error_ps": errors[0] * 1e12, "whole_static_phase_ps": settled * 1e12,
               "whole_cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime,
               "whole_simulated_ns": t[-1] * 1e9}
    if locked is not None:
        figures["whole_lock_ns"] = (locked - edges[0]) * 1e9
    return figures


def main():
    header, netlist, folder = sim.context()
    vdd = sim.header_vdd(header)
    cells = sim.cells_text(netlist, folder, extra_kit=[DRIVER, drive.BUFFER])
    started = time.time()
    setup = Setup(header, netlist, cells, folder, vdd, reduced=True)

    # --full runs the ten-cycle decks from zero and the held-open probes on the whole core,
    # for the A/B comparison with the restarted and reduced runs
    if "--full" in sys.argv:
        setup.restart = setup.reduced = False

    def show(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    show("restart", float(setup.restart))
    show("reduced_probes", float(setup.reduced))

    setup.step = CORE_STEP
    if sim.header_temp(header) < 0:
        setup.step, setup.settling_step = COLD_CORE_STEP, COLD_SETTLING_STEP_MAX
    show("max_step_ps", setup.step * 1e12)

    setup.ref_delay = reference_delay(setup)
    show("ref_buffer_delay_ps", setup.ref_delay * 1e12)

    band = choose_band(setup, N * F_REF)
    for index, check in enumerate(band["checks"]):
        show(f"core_probe{index}_code", check["code"])
        for level, frequency in zip(("vlo", "vmid", "vhi"), check["f"]):
            show(f"core_probe{index}_{level}_ghz", frequency / 1e9)
    show("band_code", band["code"])
    show("vctl_preset", band["vctl"])
    show("kvco_ghz_per_v", band["kvco"] / 1e9)
    show("kvco_window_ghz_per_v", band["window_kvco"] / 1e9)
    band["ibcp"] = split_ibcp(setup, band)
    icp = pump_current(band["icp"], band["ibcp"])
    show("icp_code", band["icp"])
    show("ibcp_ua", band["ibcp"] * 1e6)
    show("icp_ua", icp * 1e6)
    show("loop_gain_mhz", icp * model.R1 * sim.header_param(header, "rfac") * abs(band["window_kvco"])
         / (2 * np.pi * N) / 1e6)

    # transistor run: ten cycles in lock, on time and 30 ps late
    figures, first, retries = stepped_runs(setup, band)
    show("core_step_retries", retries)
    show("core_step_ps", setup.step * 1e12)
    for name, value in figures.items():
        show(name, value)

    for name, value in forced_reads(setup, band).items():
        show(name, value)

    # settling run: behavioural ring and dividers fitted to the core above
    for name, value in settling_run(setup, band, first["div_lag"]).items():
        show(name, value)

    if "--whole" in sys.argv:
        for name, value in whole_loop(setup, band, first).items():
            show(name, value)

    for run, cost in setup.costs.items():
        show(f"cpu_{run}_s", cost["cpu_s"])
        if cost["points"]:
            show(f"points_{run}", cost["points"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    show("bench_cpu_s", used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime)
    show("bench_wall_s", time.time() - started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
