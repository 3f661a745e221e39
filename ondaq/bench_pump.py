"""PFD and charge pump bench."""

import sys

import numpy as np

from . import drive, sim

T_REF = 4e-9
IBCP = 10e-6
WINDOW = (0.30, 0.45, 0.60)
SWEEP_POINTS = 12
OFFSETS_PS = (0, -1000, -400, -100, -40, -20, -10, -5, 5, 10, 20, 40, 100, 400, 1000)
WARMUP = 2
CODES = (0, 8, 16, 24, 31)
IBCP_SHARES = (0.75, 1.0, 1.25)
NOMINAL_CODE = 16
PUMP_PORTS = "up upb dn dnb icp4 icp3 icp2 icp1 icp0 frc1 frc0"

# Sparse fails the operating point of kit cells driven to opposite levels, and their
# capacitor-only nodes need a shunt even with KLU. Trap rings on the pump's switched
# nodes until the step collapses, so this bench integrates with gear.
OPTIONS = ".option klu rshunt=1e12 abstol=1e-10"
MAX_STEP = 5e-12

# The input diode has 73 fins where 67 gave 5/64 of ibcp a unit, to lower the loop gain
DIODE_SCALE = 67 / 73

# The held decks' operating point failed at tt and ff (singular matrix in the pump's gate
# switches) once the reference diode grew to 67 fins; a nodeset on the bias lines gets it.
NODESET = {"ibcp": 0.36, "xcp.pbias": 0.64, "xcp.ptail": 0.57}

# The transient starts from zero supplies because the operating point of the PFD and
# pump fails at ff
RAMP = "pwl(0 0 200p {vdd})"


# up, dn and frc of each held state; the forced ones sink the full current into the filter
DC_STATES = {"up": (1, 0, 0), "dn": (0, 1, 0), "off": (0, 0, 0), "lo": (1, 0, 1), "mid": (1, 0, 2), "hi": (1, 0, 3)}



def static_inputs(code, up, dn, force=0):
    """Pump controls held through kit buffers: up/dn levels, the icp code and frc."""
    held = {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn, "frc1": force >> 1, "frc0": force & 1}
    held |= {f"icp{bit}": (code >> bit) & 1 for bit in range(5)}
    return held


def icp_ratio(code):
    """Icp over ibcp at an icp code: a fixed 48 units and the code's, each 5/64 of ibcp
    scaled by DIODE_SCALE."""
    return 5 * (48 + code) / 64 * DIODE_SCALE


def bias_source(node, supply, ramp=False):
    """ibcp from a PMOS mirror, as the bias block will deliver it, read by the meter v{node}_in."""
    current = f"pwl(0 0 200p {IBCP})" if ramp else IBCP
    return [f"i{node}_ref {node}_ref 0 {current}",
            f"n{node}_ref {node}_ref {node}_ref {supply} {supply} pmos_lvt l=40n nfin=5",
            f"n{node}_out {node}_in {node}_ref {supply} {supply} pmos_lvt l=40n nfin=5",
            f"v{node}_in {node}_in {node} 0"]


def nodeset(vdd):
    return ".nodeset " + " ".join(f"v({node})={share * vdd:.4f}" for node, share in NODESET.items())


def levels(supply="vdrv"):
    """Static logic levels one and zero from kit buffers, shared by every held input."""
    return ["vone_src one_src 0 {vdd}", f"xone 0 {supply} one_src one {drive.BUFFER}",
            "vzero_src zero_src 0 0", f"xzero 0 {supply} zero_src zero {drive.BUFFER}"]


def dc_deck(header, cell_text, code, vdd, state):
    """One pump in one held state, with vctl swept over the window or forced into the filter."""
    up, dn, force = DC_STATES[state]
    held = static_inputs(code, up, dn, force)
    nodes = " ".join("one" if held[name] else "zero" for name in PUMP_PORTS.split())
    start, stop = WINDOW[0] * vdd, WINDOW[-1] * vdd
    step = (stop - start) / SWEEP_POINTS
    load = ["xlpf filter 0 lpf", "vsweep sweep 0 0"] if force else ["vsweep vset 0 {0.45*vdd}"]
    lines = [f"* pump held {state}", f'.include "{header}"', cell_text, OPTIONS,
             "vdrv vdrv 0 {vdd}", "vcp vcp 0 {vdd}",
             "vlo vlo 0 {0.30*vdd}", "vmid vmid 0 {0.45*vdd}", "vhi vhi 0 {0.60*vdd}", *levels(),
             *bias_source("ibcp", "vdrv"), *load,
             f"vm {'filter' if force else 'vset'} vctl 0",
             f"xcp {nodes} ibcp vctl vlo vmid vhi vcp 0 cp", nodeset(vdd),
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc vsweep {start:.5f} {stop + step / 2:.5f} {step:.5f}",
             f"wrdata pump_dc_{state}.txt i(vm) i(vcp) v(vctl)",
             "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ratio_deck(header, cell_text, code, vdd, state):
    """One pump held up or dn with vctl at vmid, ibcp's reference swept over +-25 %.

    The sweep runs downwards: at ff the operating point of the pump held up at code 0 failed
    at 75 % of ibcp and converges at 125 %."""
    up, dn, _ = DC_STATES[state]
    held = static_inputs(code, up, dn)
    nodes = " ".join("one" if held[name] else "zero" for name in PUMP_PORTS.split())
    low, high = IBCP_SHARES[0] * IBCP, IBCP_SHARES[-1] * IBCP
    step = (high - low) / (len(IBCP_SHARES) - 1)
    lines = [f"* pump held {state} at code {code}, ibcp swept", f'.include "{header}"', cell_text, OPTIONS,
             "vdrv vdrv 0 {vdd}", "vcp vcp 0 {vdd}",
             "vlo vlo 0 {0.30*vdd}", "vmid vmid 0 {0.45*vdd}", "vhi vhi 0 {0.60*vdd}", *levels(),
             *bias_source("ibcp", "vdrv"), "vm vset vctl 0", "vset vset 0 {0.45*vdd}",
             f"xcp {nodes} ibcp vctl vlo vmid vhi vcp 0 cp", nodeset(vdd),
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc iibcp_ref {high:.5g} {low - step / 2:.5g} {-step:.5g}",
             f"wrdata pump_ratio_{state}_{code}.txt i(vm) i(vibcp_in)",
             "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fb_wave(vdd, edge=drive.EDGE):
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate([0] * WARMUP + list(OFFSETS_PS)):
        rise = 1e-9 + cycle * T_REF + offset * 1e-12
        points += [(rise, 0.0), (rise + edge, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + edge, 0.0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def transfer_deck(header, cell_text, code, vdd, vhold):
    cycles = WARMUP + len(OFFSETS_PS)
    stop = 1e-9 + cycles * T_REF - T_REF / 4
    edge = drive.EDGE
    held = static_inputs(code, 0, 0)
    lines = ["* PFD and pump transfer", f'.include "{header}"', cell_text, OPTIONS, ".option method=gear",
             f"vdrv vdrv 0 {RAMP}", f"vpfd vpfd 0 {RAMP}", f"vcp vcp 0 {RAMP}",
             "vlo vlo 0 {0.30*vdd}", "vmid vmid 0 {0.45*vdd}", "vhi vhi 0 {0.60*vdd}",
             *bias_source("ibcp", "vdrv", ramp=True), f"vhold vctl 0 {vhold:.5f}",
             f"vref_src ref_src 0 pulse(0 {{vdd}} 1n {edge} {edge} {T_REF / 2 - edge:.6g} {T_REF:.6g})",
             f"xref_buf 0 vdrv ref_src ref {drive.BUFFER}",
             f"vfb_src fb_src 0 {fb_wave(vdd)}",
             f"xfb_buf 0 vdrv fb_src fb {drive.BUFFER}"]
    codes = " ".join("one" if held[name] else "zero" for name in PUMP_PORTS.split()[4:])
    lines += [*levels(), "xpfd ref fb zero up upb dn dnb vpfd 0 pfd",
              f"xcp up upb dn dnb {codes} ibcp vctl vlo vmid vhi vcp 0 cp",
              ".control", f"tran 0.5p {stop:.6g} 0 {MAX_STEP:.3g}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata pump_tran.txt i(vhold) v(up) v(dn) i(vpfd) i(vcp) v(ref) v(fb)",
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(t, v, level, rising):
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def analyse_dc(data, vdd):
    vset, columns = data
    i_up = columns["i_up"]
    i_dn = -columns["i_dn"]
    figures = {}
    for share, name in zip(WINDOW, ("vlo", "vmid", "vhi")):
        figures[f"icp_up_{name}_ua"] = float(np.interp(share * vdd, vset, i_up) * 1e6)
        figures[f"icp_dn_{name}_ua"] = float(np.interp(share * vdd, vset, i_dn) * 1e6)
    mismatch = 200 * (i_up - i_dn) / (i_up + i_dn)
    figures["mismatch_pct"] = float(np.max(np.abs(mismatch)))
    figures["idle_leak_na"] = float(np.max(np.abs(columns["i_off"])) * 1e9)
    figures["cp_idle_uw"] = float(-np.interp(WINDOW[1] * vdd, vset, columns["i_dd_off"]) * vdd * 1e6)
    errors = [columns[f"v_{name}"] - share * vdd for share, name in zip(WINDOW, ("lo", "mid", "hi"))]
    figures["force_err_mv"] = float(np.max(np.abs(errors)) * 1e3)
    return figures


def analyse_transfer(t, columns, vdd, icp):
    """Average pump current for each phase offset, reset delay, dead zone and power."""
    figures, transfer = {}, []
    cycles = [0] * WARMUP + list(OFFSETS_PS)
    for cycle, offset in enumerate(cycles):
        if cycle < WARMUP:
            continue
        start = 1e-9 + cycle * T_REF - T_REF / 2
        inside = (t >= start) & (t <= start + T_REF)
        if np.count_nonzero(inside) < 10:
            raise sim.SimulationError(f"transfer: cycle {cycle} has too few points")
        average = np.trapezoid(columns["i_out"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
        transfer.append((offset, average))

    # reset delay: up and dn widths in the zero-offset cycle
    start = 1e-9 + WARMUP * T_REF - T_REF / 2
    widths = []
    for name in ("up", "dn"):
        rise = crossings(t, columns[name], vdd / 2, True)
        fall = crossings(t, columns[name], vdd / 2, False)
        rise = rise[(rise > start) & (rise < start + T_REF)]
        if len(rise) != 1:
            raise sim.SimulationError(f"transfer: {len(rise)} {name} pulses in the zero-offset cycle")
        fall = fall[fall > rise[0]]
        if not len(fall):
            raise sim.SimulationError(f"transfer: {name} never falls")
        widths.append(fall[0] - rise[0])
    figures["reset_ps"] = float(np.mean(widths) * 1e12)

    # transfer, gain against the ideal -Icp/T, dead zone
    ideal = -icp / T_REF
    for offset, average in sorted(transfer):
        tag = f"m{-offset}" if offset < 0 else f"p{offset}"
        figures[f"iavg_{tag}_ua"] = average * 1e6
    zero = dict(transfer)[0]
    figures["iavg_zero_ua"] = zero * 1e6
    figures["static_offset_ps"] = float(-zero / ideal * 1e12)
    dead = 0.0
    for offset, average in transfer:
        if offset and (average - zero) / (ideal * offset * 1e-12) < 0.5:
            dead = max(dead, abs(offset))
    figures["dead_zone_ps"] = dead
    small = [(average - zero) / (ideal * offset * 1e-12) for offset, average in transfer if 0 < abs(offset) <= 20]
    large = [(average - zero) / (ideal * offset * 1e-12) for offset, average in transfer if abs(offset) >= 100]
    figures["gain_small_rel"] = float(min(small))
    figures["gain_large_rel"] = float(np.mean(large))

    # pump switch time: up edge to 90 % of the sunk current, in the widest up pulse
    cycle = WARMUP + OFFSETS_PS.index(max(OFFSETS_PS))
    start_wide = 1e-9 + cycle * T_REF - T_REF / 2
    rise = crossings(t, columns["up"], vdd / 2, True)
    rise = rise[(rise > start_wide) & (rise < start_wide + T_REF)]
    settled = crossings(t, columns["i_out"], -0.9 * icp, False)
    settled = settled[settled > rise[0]] if len(rise) else settled[:0]
    if not len(settled):
        raise sim.SimulationError("transfer: the pump current never reached 90 % in the widest up pulse")
    figures["switch_ps"] = float((settled[0] - rise[0]) * 1e12)

    # power over the zero-offset cycle
    inside = (t >= start) & (t <= start + T_REF)
    for name in ("pfd", "cp"):
        current = -np.trapezoid(columns[f"i_{name}"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
        figures[f"{name}_uw"] = float(current * vdd * 1e6)
    return figures


def read_ratio(path):
    """A ratio deck's sweep in rising ibcp: each reference share, Icp and the ibcp the pump got."""
    if not path.exists():
        raise sim.SimulationError(f"{path.name} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape != (len(IBCP_SHARES), 3):
        raise sim.SimulationError(f"{path.name}: expected {len(IBCP_SHARES)} rows of 3 columns, found {data.shape}")
    data = data[np.argsort(data[:, 0])]
    if not np.allclose(data[:, 0], np.array(IBCP_SHARES) * IBCP, rtol=1e-3):
        raise sim.SimulationError(f"{path.name}: sweep points {data[:, 0]} are not the shares of ibcp")
    return {"i": data[:, 1], "i_bcp": data[:, 2]}


def analyse_ratio(found, code):
    """Icp against ibcp at one code: each state's current over its ideal share of the ibcp it got."""
    figures = {}
    for state, sign in (("up", 1), ("dn", -1)):
        icp, ibcp = sign * found[state]["i"], found[state]["i_bcp"]
        for share, current, bias in zip(IBCP_SHARES, icp, ibcp):
            figures[f"icp_{state}_c{code}_i{round(100 * share)}_ua"] = float(current * 1e6)
        errors = 100 * (icp / (icp_ratio(code) * ibcp) - 1)
        figures[f"ratio_err_{state}_c{code}_pct"] = float(errors[np.argmax(np.abs(errors))])
        figures[f"ratio_spread_{state}_c{code}_pct"] = float(100 * (np.ptp(icp / ibcp) / np.mean(icp / ibcp)))
    return figures


def window_sweeps(header, cell_text, code, vdd, folder, states):
    """The held states' vctl sweeps at one code, with their CPU."""
    columns, seconds, vset = {}, 0.0, None
    for state in states:
        text, _ = sim.run(dc_deck(header, cell_text, code, vdd, state), folder, f"pump_dc_{state}")
        seconds += sim.cpu_seconds(text)[0]
        vset, found = sim.read_wrdata(folder / f"pump_dc_{state}.txt", ["i", "i_dd", "v"])
        if state in ("lo", "mid", "hi"):
            columns[f"v_{state}"] = found["v"]
        else:
            columns[f"i_{state}"] = found["i"]
        if state == "off":
            columns["i_dd_off"] = found["i_dd"]
    return vset, columns, seconds


def measure_ratio(header, netlist, folder):
    """Icp against the icp code and against ibcp, and up/dn mismatch over the window at the end codes."""
    vdd = sim.header_vdd(header)
    cell_text = sim.cells_text(netlist, folder, [drive.BUFFER])
    figures, seconds = {}, 0.0
    for code in CODES:
        found = {}
        for state in ("up", "dn"):
            text, _ = sim.run(ratio_deck(header, cell_text, code, vdd, state), folder, f"pump_ratio_{state}_{code}")
            seconds += sim.cpu_seconds(text)[0]
            found[state] = read_ratio(folder / f"pump_ratio_{state}_{code}.txt")
        figures |= analyse_ratio(found, code)

    # up/dn mismatch over vlo to vhi at the end codes
    for code in (CODES[0], CODES[-1]):
        vset, columns, spent = window_sweeps(header, cell_text, code, vdd, folder, ("up", "dn"))
        seconds += spent
        mismatch = 200 * (columns["i_up"] + columns["i_dn"]) / (columns["i_up"] - columns["i_dn"])
        figures[f"mismatch_c{code}_pct"] = float(np.max(np.abs(mismatch)))
    figures["ratio_cpu_s"] = seconds
    return figures


def measure(header, netlist, folder, code=NOMINAL_CODE):
    """Pump figures at one corner, printed by main and used by the loop bench."""
    vdd = sim.header_vdd(header)
    cell_text = sim.cells_text(netlist, folder, [drive.BUFFER])
    figures = {}

    # the six states run apart: at ff their joint operating point does not converge
    vset, columns, seconds = window_sweeps(header, cell_text, code, vdd, folder, DC_STATES)
    figures["dc_cpu_s"] = seconds
    figures["dc_points"] = len(DC_STATES) * (SWEEP_POINTS + 1)
    figures |= analyse_dc((vset, columns), vdd)

    icp = 0.5 * (figures["icp_up_vmid_ua"] + figures["icp_dn_vmid_ua"]) * 1e-6
    text, _ = sim.run(transfer_deck(header, cell_text, code, vdd, WINDOW[1] * vdd), folder, "pump_tran")
    figures["tran_cpu_s"], figures["tran_points"] = sim.cpu_seconds(text)
    t, columns = sim.read_wrdata(folder / "pump_tran.txt", ["i_out", "up", "dn", "i_pfd", "i_cp", "ref", "fb"])
    figures |= analyse_transfer(t, columns, vdd, icp)
    figures["icp_up_ua"] = figures["icp_up_vmid_ua"]
    figures["icp_dn_ua"] = figures["icp_dn_vmid_ua"]
    return figures


def main():
    header, netlist, folder = sim.context()
    figures = measure(header, netlist, folder)
    figures |= measure_ratio(header, netlist, folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    print("Icp (uA, up and dn at vmid) against the icp code and ibcp:")
    print("code  ideal/ibcp  " + "  ".join(f"{round(100 * share):>3d} % ibcp" for share in IBCP_SHARES))
    for code in CODES:
        cells = [f"{figures[f'icp_up_c{code}_i{round(100 * share)}_ua']:5.2f}/{figures[f'icp_dn_c{code}_i{round(100 * share)}_ua']:5.2f}"
                 for share in IBCP_SHARES]
        print(f"{code:4d}  {icp_ratio(code):10.4f}  " + "  ".join(cells))
    print(f"cpu_s = {figures['dc_cpu_s'] + figures['tran_cpu_s'] + figures['ratio_cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
