"""Bias and modedet testbench: output currents, taps, bgood, start-up and the mode flop."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import bench_band, kit, sim

TARGETS_UA = {"ibr": 20.0, "ibbi": 20.0, "ibbq": 20.0, "ibb3": 20.0, "ibcp": 10.0}
OUTPUTS = tuple(TARGETS_UA)
BIAS_LINE = "Xbias en ibr ibcp ibbi ibbq ibb3 vlo vtl vmid vth vhi bgood vdd vss bias"

# Bench loads: NMOS diodes like the consumers' (split, cml2cmos, cp)
LOADS = """
vmibr ibr ibr_d 0
vmibbi ibbi ibbi_d 0
vmibbq ibbq ibbq_d 0
vmibb3 ibb3 ibb3_d 0
vmibcp ibcp ibcp_d 0
Nload1 ibr_d ibr_d vss vss nmos_lvt l=40n nfin=8
Nload2 ibbi_d ibbi_d vss vss nmos_lvt l=40n nfin=8
Nload4 ibbq_d ibbq_d vss vss nmos_lvt l=40n nfin=8
Nload5 ibb3_d ibb3_d vss vss nmos_lvt l=40n nfin=8
Nload3 ibcp_d ibcp_d vss vss nmos_lvt l=40n nfin=4
"""
CURRENTS = ["i(vmibr)", "i(vmibbi)", "i(vmibbq)", "i(vmibb3)", "i(vmibcp)"]

RAMPS_NS = (1, 20)
# supply ramps with en tied to the supply, as the ring bench's ramps run
SUPPLY_RAMPS_NS = (10, 100)
SUPPLY_RAMP_TAIL_NS = 30
# ibr counts as settled within 2 % of its final value
SETTLED = 0.02
EN_HIGH_NS = 20
EN_LOW_NS = 8

# The kit cells' extracted networks need steps of a few ps near every edge
MAX_STEP_PS = 5
# At -40 C trap rings from one step to the next on the mirror currents (19.6 and 21.6 uA
# alternately at ff, 20.6 uA steady at a 1 ps step), so ibr's settling is judged on its
# mean over 50 ps.
RINGING_WINDOW = 50e-12
# The operating point of kit cells fails at the default solver and tolerances (an unforced
# flop, or the bias block's gates on a supply at zero), as in the loop bench.
KIT_OPTIONS = "klu rshunt=1e8 abstol=1e-10 itl1=500 cshunt=1e-17"


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return None
    return sim.ROOT / "build" / "work" / "bias" / sim.corner_name()


def header_with_rfac(header, folder, rfac):
    text = Path(header).read_text()
    text, count = re.subn(r"(?m)^(\.param\s.*?\brfac\s*=\s*)[^\s]+", rf"\g<1>{rfac}", text)
    if count != 1:
        raise sim.SimulationError(f"rfac not found exactly once in {header}")
    path = Path(folder) / f"header_rfac{rfac}.spice"
    path.write_text(text)
    return path


def kit_text(folder):
    path = Path(folder) / "bench_kit.spice"
    path.write_text(kit.cells(["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]))
    return f'.include "{path}"\n'


def running_mean(time, values, window=RINGING_WINDOW):
    """Mean of values over the window before each time point."""
    area = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])
    earlier = np.maximum(time - window, time[0])
    span = np.maximum(time - earlier, 1e-18)
    return np.where(time - time[0] < window, values, (area - np.interp(earlier, time, area)) / span)


def run_stats(text, name):
    seconds, points = sim.cpu_seconds(text)
    print(f"# {name}: {seconds:.1f} s CPU, {points} time points")


# Start-up: ramped supply from zero, then en pulsed twice

def en_windows(ramp_ns, pulses=2):
    first = ramp_ns + 10
    return [(first + k * (EN_HIGH_NS + EN_LOW_NS), first + k * (EN_HIGH_NS + EN_LOW_NS) + EN_HIGH_NS)
            for k in range(pulses)]


def transient(arguments, data, vectors):
    """The decks' common end: options, the transient and the vectors written to data."""
    return "\n".join([f".option method=trap {KIT_OPTIONS}", ".control", "set num_threads=1", f"tran {arguments}",
                      "rusage all", *sim.wrdata_lines(data, vectors), ".endc", ".end"])


def startup_deck(header, cells, bench_kit, data, ramp_ns, pulses=2):
    windows = en_windows(ramp_ns, pulses)
    points = ["0 0"]
    for start, stop in windows:
        points += [f"{start}n 0", f"{start + 0.015}n {{vdd}}", f"{stop}n {{vdd}}", f"{stop + 0.015}n 0"]
    stop_ns = windows[-1][1] + 5
    return f"""* bias start-up, supply ramp {ramp_ns} ns
.include "{header}"
{cells}{bench_kit}
vdd vdd 0 PWL(0 0 {ramp_ns}n {{vdd}})
vddb vddb 0 {{vdd}}
vss vss 0 0
ven en_src 0 PWL({' '.join(points)})
Xdrv vss vddb en_src en BUFx2_ASAP7_75t_R
{BIAS_LINE}
Xbgload vss vddb bgood bgood_load INVx1_ASAP7_75t_R
{LOADS}
{transient(f"{MAX_STEP_PS}p {stop_ns}n 0 {MAX_STEP_PS}p", data,
           ["v(vdd)", "i(vdd)", "v(en)", "v(bgood)", *CURRENTS, "v(vlo)", "v(vtl)", "v(vmid)", "v(vth)", "v(vhi)"])}
"""


def measure_startup(header, cells, bench_kit, folder, ramp_ns):
    name = f"startup_{ramp_ns}ns"
    data = Path(folder) / f"{name}.txt"
    text, _ = sim.run(startup_deck(header, cells, bench_kit, data, ramp_ns), folder, name)
    run_stats(text, name)
    names = ["vdd", "idd", "en", "bgood", *OUTPUTS, "vlo", "vtl", "vmid", "vth", "vhi"]
    time, wave = sim.read_wrdata(data, names)
    supply = wave["vdd"][-1]
    results = []
    for start, stop in en_windows(ramp_ns):
        start, stop = start * 1e-9, stop * 1e-9
        settled = (time > stop - 10e-9) & (time < stop - 0.5e-9)
        if settled.sum() < 3:
            raise sim.SimulationError(f"{name}: too few points in the settled window")
        values = {key: float(np.mean(wave[key][settled])) for key in names}
        rising = np.nonzero((time > start) & (wave["en"] > supply / 2))[0]
        good = np.nonzero((time > start) & (time < stop) & (wave["bgood"] > supply / 2))[0]
        values["bgood_ns"] = (time[good[0]] - time[rising[0]]) * 1e9 if len(good) and len(rising) else float("nan")
        window = (time > start) & (time < stop)
        ibr = running_mean(time, wave["ibr"])
        outside = np.nonzero(window & (np.abs(ibr / values["ibr"] - 1) > SETTLED))[0]
        values["settle_ns"] = (time[outside[-1]] - time[rising[0]]) * 1e9 if len(outside) and len(rising) else 0.0
        before = (time > start - EN_LOW_NS * 0.5e-9) & (time < start)
        values["bgood_low_v"] = float(np.max(wave["bgood"][before]))
        values["power_uw"] = -values["idd"] * values["vdd"] * 1e6
        values["started"] = bool(all(abs(values[key] * 1e6) > 0.8 * TARGETS_UA[key] for key in OUTPUTS)
                                 and values["bgood"] > 0.9 * supply and values["bgood_low_v"] < 0.1 * supply)
        results.append(values)
    return results


# ibcp*R over the passive spread

def ibcp_at(header, cells, bench_kit, folder, rfac):
    name = f"rfac_{rfac}"
    data = Path(folder) / f"{name}.txt"
    text = startup_deck(header_with_rfac(header, folder, rfac), cells, bench_kit, data, 1, pulses=1)
    text, _ = sim.run(text, folder, name)
    run_stats(text, name)
    time, wave = sim.read_wrdata(data, ["vdd", "idd", "en", "bgood", *OUTPUTS, "vlo", "vtl", "vmid", "vth", "vhi"])
    stop = en_windows(1)[0][1] * 1e-9
    settled = (time > stop - 10e-9) & (time < stop - 0.5e-9)
    return float(np.mean(wave["ibcp"][settled]))


# Mirror output over the consumer's diode voltage

# The sweep is a slow transient after a start from zero supply, because the operating point
# of the bias block with its kit gates fails at a fixed supply.
SWEEP_FROM_NS = 15
SWEEP_NS = 50


def regulation(header, cells, bench_kit, folder):
    name = "regulation"
    data = Path(folder) / f"{name}.txt"
    start, stop = SWEEP_FROM_NS, SWEEP_FROM_NS + SWEEP_NS
    deck = f"""* bias outputs against a swept consumer voltage
.include "{header}"
{cells}{bench_kit}
vdd vdd 0 PWL(0 0 1n {{vdd}})
vss vss 0 0
Xdrv vss vdd vdd en BUFx2_ASAP7_75t_R
{BIAS_LINE}
vload held 0 PWL(0 0.2 {start}n 0.2 {stop}n 0.45)
vmibr ibr held 0
vmibbi ibbi held 0
vmibbq ibbq held 0
vmibb3 ibb3 held 0
{"vmibcp ibcp held 0" if "ibcp" in OUTPUTS else ""}
{transient(f"{MAX_STEP_PS}p {stop}n 0 {MAX_STEP_PS * 4}p", data, ["v(held)", *CURRENTS])}
"""
    text, _ = sim.run(deck, folder, name)
    run_stats(text, name)
    time, wave = sim.read_wrdata(data, ["held", *OUTPUTS])
    sweep = time >= start * 1e-9
    spread = {}
    for key in OUTPUTS:
        current = wave[key][sweep]
        if np.min(np.abs(current)) < 0.5e-6 * TARGETS_UA[key]:
            raise sim.SimulationError(f"{name}: {key} did not start before the sweep")
        spread[key] = 100 * (np.max(current) - np.min(current)) / np.mean(current)
    return spread


# modedet: both samplers against exact phases of the three modes


# lags of ck_q and ck_3 behind ck_i in degrees, and the mode that modedet must read
MODE_CASES = {"fast": (90, 45, 0), "forward_slow": (90, -135, 1), "backward_slow": (-90, 135, 1)}


def modedet_deck(header, cells, bench_kit, data, freq_ghz, case, cycles=12):
    """ck_i, ck_q and ck_3 from kit buffers at the case's phases. In the fast case both flops
    start on the slow value, so that a flop that never clocks fails it."""
    lag_q, lag_3, expected = MODE_CASES[case]
    period = 1e3 / freq_ghz
    edge, width = 15, period / 2 - 15
    start = {"i": 100.0, "q": 100 + period * (lag_q % 360) / 360, "3": 100 + period * (lag_3 % 360) / 360}
    sources = []
    for clock in ("i", "q", "3"):
        sources += [f"v{clock} ck_{clock}_src 0 PULSE(0 {{vdd}} {start[clock]:.3f}p {edge}p {edge}p {width:.3f}p {period:.3f}p)",
                    f"Xb{clock} vss vdd ck_{clock}_src ck_{clock} BUFx2_ASAP7_75t_R"]
    newline = chr(10)
    return f"""* modedet at {freq_ghz} GHz, {case.replace("_", " ")} phases
.include "{header}"
{cells}{bench_kit}
vdd vdd 0 {{vdd}}
vss vss 0 0
{newline.join(sources)}
Xdet ck_i ck_q ck_3 mode vdd vss modedet
Xload vss vdd mode mode_load INVx1_ASAP7_75t_R
{".ic v(xdet.qnq)=0 v(xdet.qn3)=0" if expected == 0 else ""}
{transient(f"0.5p {100 + cycles * period:.1f}p 0 1p", data, ["v(mode)", "v(vdd)"])}
"""


def modedet_run(header, cells, bench_kit, folder, freq_ghz, case):
    name = f"modedet_{case}_{freq_ghz:g}ghz".replace(".", "p")
    data = Path(folder) / f"{name}.txt"
    text, _ = sim.run(modedet_deck(header, cells, bench_kit, data, freq_ghz, case), folder, name)
    run_stats(text, name)
    time, wave = sim.read_wrdata(data, ["mode", "vdd"])
    tail = time > time[-1] - 4e-12 * 1e3 / freq_ghz
    level = float(np.mean(wave["mode"][tail])) / float(wave["vdd"][-1])
    if 0.1 < level < 0.9:
        raise sim.SimulationError(f"{name}: mode is not a logic level ({level:.2f} of vdd)")
    return int(level > 0.5)


# bgood on a ramped supply, en tied to the supply

def supply_ramp_deck(header, cells, bench_kit, data, ramp_ns):
    stop_ns = ramp_ns + SUPPLY_RAMP_TAIL_NS
    return f"""* bias on a supply ramp of {ramp_ns} ns, en following the supply
.include "{header}"
{cells}{bench_kit}
vdd vdd 0 PWL(0 0 {ramp_ns}n {{vdd}})
vss vss 0 0
Xdrv vss vdd vdd en BUFx2_ASAP7_75t_R
{BIAS_LINE}
Xbgload vss vdd bgood bgood_load INVx1_ASAP7_75t_R
{LOADS}
{transient(f"{MAX_STEP_PS}p {stop_ns}n 0 {MAX_STEP_PS}p", data, ["v(vdd)", "v(bgood)", "i(vmibr)"])}
"""


def measure_supply_ramp(header, cells, bench_kit, folder, ramp_ns):
    """bgood's rise against the supply and against ibr's settling within 2 % of its final value."""
    name = f"supply_ramp_{ramp_ns}ns"
    data = Path(folder) / f"{name}.txt"
    text, _ = sim.run(supply_ramp_deck(header, cells, bench_kit, data, ramp_ns), folder, name)
    run_stats(text, name)
    time, wave = sim.read_wrdata(data, ["vdd", "bgood", "ibr"])
    supply = sim.header_vdd(header)
    final = (time > time[-1] - 5e-9)
    ibr_final = float(np.mean(wave["ibr"][final]))
    risen = np.nonzero(wave["bgood"] > 0.5 * supply)[0]
    if not len(risen):
        raise sim.SimulationError(f"{name}: bgood never rose")
    rise = risen[0]
    if np.any(wave["bgood"][rise:] < 0.5 * supply):
        raise sim.SimulationError(f"{name}: bgood fell again after rising")
    ibr = running_mean(time, wave["ibr"])
    outside = np.nonzero(np.abs(ibr / ibr_final - 1) > SETTLED)[0]
    early = time < time[rise] - 0.5e-9
    return {"bgood_ns": time[rise] * 1e9,
            "vdd_at_bgood_frac": float(wave["vdd"][rise]) / supply,
            "ibr_settle_ns": time[outside[-1]] * 1e9 if len(outside) else 0.0,
            "ibr_at_bgood_pct": 100 * (float(ibr[rise]) / ibr_final - 1),
            "bgood_before_v": float(np.max(wave["bgood"][early])) if early.any() else 0.0,
            "ibr_final_ua": ibr_final * 1e6}


def leave_out_ibcp():
    """Decks for a bias block without ibcp, whose pump current now comes from the split."""
    global OUTPUTS, BIAS_LINE, LOADS, CURRENTS
    OUTPUTS = tuple(key for key in OUTPUTS if key != "ibcp")
    BIAS_LINE = BIAS_LINE.replace(" ibcp ", " ")
    LOADS = "\n".join(line for line in LOADS.splitlines() if "ibcp" not in line)
    CURRENTS = [name for name in CURRENTS if "ibcp" not in name]


def main():
    header, netlist, folder = sim.context(run_folder())
    if "ibcp" not in bench_band.port_names(netlist, "bias"):
        leave_out_ibcp()
    cells = sim.cells_text(netlist, folder)
    bench_kit = kit_text(folder)
    corner = sim.corner_name()
    print(f"# bias bench, corner {corner}, header {header}")

    runs = {ramp: measure_startup(header, cells, bench_kit, folder, ramp) for ramp in RAMPS_NS}
    first = runs[RAMPS_NS[0]][0]
    for key in OUTPUTS:
        print(f"{key}_ua = {first[key] * 1e6:.3f}")
    for key in ("vlo", "vtl", "vmid", "vth", "vhi"):
        print(f"{key} = {first[key]:.4f}")
        print(f"{key}_frac = {first[key] / first['vdd']:.4f}")
    print(f"bgood_ns = {first['bgood_ns']:.3f}")
    print(f"ibr_settle_ns = {first['settle_ns']:.3f}")
    print(f"bgood_margin_ns = {first['bgood_ns'] - first['settle_ns']:.3f}")
    print(f"power_uw = {first['power_uw']:.2f}")

    starts = [window for ramp in RAMPS_NS for window in runs[ramp]]
    for ramp in RAMPS_NS:
        for index, window in enumerate(runs[ramp]):
            print(f"# ramp {ramp} ns, en pulse {index + 1}: ibr {window['ibr'] * 1e6:.2f} uA, "
                  f"bgood after {window['bgood_ns']:.2f} ns, bgood before en {window['bgood_low_v']:.3f} V, "
                  f"{'started' if window['started'] else 'FAILED'}")
    print(f"startups_ok = {sum(window['started'] for window in starts)}")
    print(f"startups_run = {len(starts)}")

    if "ibcp" in OUTPUTS:
        low, high = (ibcp_at(header, cells, bench_kit, folder, rfac) for rfac in (0.8, 1.2))
        product_low, product_high = low * 0.8, high * 1.2
        print(f"ibcp_rfac08_ua = {low * 1e6:.3f}")
        print(f"ibcp_rfac12_ua = {high * 1e6:.3f}")
        print(f"ibcp_r_drift_pct = {200 * (product_high - product_low) / (product_high + product_low):.3f}")

    for key, value in regulation(header, cells, bench_kit, folder).items():
        print(f"{key}_spread_pct = {value:.3f}")

    # bgood on ramped supplies
    for ramp in SUPPLY_RAMPS_NS:
        for key, value in measure_supply_ramp(header, cells, bench_kit, folder, ramp).items():
            print(f"supply_ramp_{ramp}ns_{key} = {value:.4f}")

    for freq in (4.5, 3.0):
        tag = f"{freq:g}ghz".replace(".", "p")
        for case in MODE_CASES:
            print(f"mode_{case}_{tag} = {modedet_run(header, cells, bench_kit, folder, freq, case)}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, KeyError, ValueError) as error:
        print(f"bench_bias failed: {error}", file=sys.stderr)
        sys.exit(1)
