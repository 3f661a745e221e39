"""Bias and modedet testbench: output currents, taps, bgood, start-up and the mode flop."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import kit, sim

TARGETS_UA = {"ibr": 20.0, "ibb": 20.0, "ibcp": 10.0}
OUTPUTS = ("ibr", "ibb", "ibcp")

# Bench loads: NMOS diodes like the consumers' (split, cml2cmos, cp)
LOADS = """
vmibr ibr ibr_d 0
vmibb ibb ibb_d 0
vmibcp ibcp ibcp_d 0
Nload1 ibr_d ibr_d vss vss nmos_lvt l=40n nfin=8
Nload2 ibb_d ibb_d vss vss nmos_lvt l=40n nfin=8
Nload3 ibcp_d ibcp_d vss vss nmos_lvt l=40n nfin=4
"""

RAMPS_NS = (1, 20)
EN_HIGH_NS = 20
EN_LOW_NS = 8

# The kit cells' extracted networks need steps of a few ps near every edge
MAX_STEP_PS = 5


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


def run_stats(text, name):
    seconds, points = sim.cpu_seconds(text)
    print(f"# {name}: {seconds:.1f} s CPU, {points} time points")


# Start-up: ramped supply from zero, then en pulsed twice

def en_windows(ramp_ns, pulses=2):
    first = ramp_ns + 10
    return [(first + k * (EN_HIGH_NS + EN_LOW_NS), first + k * (EN_HIGH_NS + EN_LOW_NS) + EN_HIGH_NS)
            for k in range(pulses)]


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
Xbias en ibr ibcp ibb vlo vmid vhi bgood vdd vss bias
Xbgload vss vddb bgood bgood_load INVx1_ASAP7_75t_R
{LOADS}
.option method=trap
.control
set num_threads=1
tran {MAX_STEP_PS}p {stop_ns}n 0 {MAX_STEP_PS}p
rusage all

{chr(10).join(sim.wrdata_lines(data, ["v(vdd)", "i(vdd)", "v(en)", "v(bgood)", "i(vmibr)", "i(vmibb)",
                                      "i(vmibcp)", "v(vlo)", "v(vmid)", "v(vhi)", "v(ibr)", "v(ibb)", "v(ibcp)"]))}
.endc
.end
"""


def measure_startup(header, cells, bench_kit, folder, ramp_ns):
    name = f"startup_{ramp_ns}ns"
    data = Path(folder) / f"{name}.txt"
    text, _ = sim.run(startup_deck(header, cells, bench_kit, data, ramp_ns), folder, name)
    run_stats(text, name)
    names = ["vdd", "idd", "en", "bgood", "ibr", "ibb", "ibcp", "vlo", "vmid", "vhi", "v_ibr", "v_ibb", "v_ibcp"]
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
        outside = np.nonzero(window & (np.abs(wave["ibr"] / values["ibr"] - 1) > 0.02))[0]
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
    time, wave = sim.read_wrdata(data, ["vdd", "idd", "en", "bgood", "ibr", "ibb", "ibcp", "vlo", "vmid", "vhi",
                                        "v_ibr", "v_ibb", "v_ibcp"])
    stop = en_windows(1)[0][1] * 1e-9
    settled = (time > stop - 10e-9) & (time < stop - 0.5e-9)
    return float(np.mean(wave["ibcp"][settled]))


# Mirror output over the consumer's diode voltage

def regulation(header, cells, bench_kit, folder):
    name = "regulation"
    data = Path(folder) / f"{name}.txt"
    deck = f"""* bias outputs against a swept consumer voltage
.include "{header}"
{cells}{bench_kit}
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en_src 0 {{vdd}}
Xdrv vss vdd en_src en BUFx2_ASAP7_75t_R
Xbias en ibr ibcp ibb vlo vmid vhi bgood vdd vss bias
vload held 0 0.3
vmibr ibr held 0
vmibb ibb held 0
vmibcp ibcp held 0
.control
set num_threads=1
dc vload 0.2 0.45 0.01
rusage all
{chr(10).join(sim.wrdata_lines(data, ["i(vmibr)", "i(vmibb)", "i(vmibcp)"]))}
.endc
.end
"""
    text, _ = sim.run(deck, folder, name)
    run_stats(text, name)
    volts, wave = sim.read_wrdata(data, list(OUTPUTS))
    spread = {}
    for key in OUTPUTS:
        current = wave[key]
        if np.min(np.abs(current)) < 0.5e-6 * TARGETS_UA[key]:
            raise sim.SimulationError(f"{name}: {key} did not start in the DC sweep")
        spread[key] = 100 * (np.max(current) - np.min(current)) / np.mean(current)
    return spread


# modedet: ck_q lagging (fast mode) or leading (slow mode) by a quarter cycle

def modedet_run(header, cells, bench_kit, folder, freq_ghz, lead):
    period = 1e3 / freq_ghz
    delay = period * (0.75 if lead else 0.25)
    cycles = 12
    name = f"modedet_{'lead' if lead else 'lag'}_{freq_ghz:g}ghz".replace(".", "p")
    data = Path(folder) / f"{name}.txt"
    edge, width = 15, period / 2 - 15
    deck = f"""* modedet at {freq_ghz} GHz, ck_q {'leading' if lead else 'lagging'} by a quarter cycle
.include "{header}"
{cells}{bench_kit}
vdd vdd 0 {{vdd}}
vss vss 0 0
vi ck_i_src 0 PULSE(0 {{vdd}} 100p {edge}p {edge}p {width:.3f}p {period:.3f}p)
vq ck_q_src 0 PULSE(0 {{vdd}} {100 + delay:.3f}p {edge}p {edge}p {width:.3f}p {period:.3f}p)
Xbi vss vdd ck_i_src ck_i BUFx2_ASAP7_75t_R
Xbq vss vdd ck_q_src ck_q BUFx2_ASAP7_75t_R
Xdet ck_i ck_q mode vdd vss modedet
Xload vss vdd mode mode_load INVx1_ASAP7_75t_R
.ic v(xdet.qn)=0
.option method=trap
.control
set num_threads=1
tran 0.5p {100 + cycles * period:.1f}p 0 1p
rusage all

{chr(10).join(sim.wrdata_lines(data, ["v(mode)", "v(vdd)"]))}
.endc
.end
"""
    text, _ = sim.run(deck, folder, name)
    run_stats(text, name)
    time, wave = sim.read_wrdata(data, ["mode", "vdd"])
    tail = time > time[-1] - 4 * period * 1e-12
    level = float(np.mean(wave["mode"][tail])) / float(wave["vdd"][-1])
    if 0.1 < level < 0.9:
        raise sim.SimulationError(f"{name}: mode is not a logic level ({level:.2f} of vdd)")
    return int(level > 0.5)


def main():
    header, netlist, folder = sim.context(run_folder())
    cells = sim.cells_text(netlist, folder)
    bench_kit = kit_text(folder)
    corner = sim.corner_name()
    print(f"# bias bench, corner {corner}, header {header}")

    runs = {ramp: measure_startup(header, cells, bench_kit, folder, ramp) for ramp in RAMPS_NS}
    first = runs[RAMPS_NS[0]][0]
    for key in OUTPUTS:
        print(f"{key}_ua = {first[key] * 1e6:.3f}")
    for key in ("vlo", "vmid", "vhi"):
        print(f"{key} = {first[key]:.4f}")
        print(f"{key}_frac = {first[key] / first['vdd']:.4f}")
    print(f"bgood_ns = {first['bgood_ns']:.3f}")
    print(f"ibr_settle_ns = {first['settle_ns']:.3f}")
    print(f"power_uw = {first['power_uw']:.2f}")

    starts = [window for ramp in RAMPS_NS for window in runs[ramp]]
    for ramp in RAMPS_NS:
        for index, window in enumerate(runs[ramp]):
            print(f"# ramp {ramp} ns, en pulse {index + 1}: ibr {window['ibr'] * 1e6:.2f} uA, "
                  f"bgood after {window['bgood_ns']:.2f} ns, bgood before en {window['bgood_low_v']:.3f} V, "
                  f"{'started' if window['started'] else 'FAILED'}")
    print(f"startups_ok = {sum(window['started'] for window in starts)}")
    print(f"startups_run = {len(starts)}")

    low, high = (ibcp_at(header, cells, bench_kit, folder, rfac) for rfac in (0.8, 1.2))
    product_low, product_high = low * 0.8, high * 1.2
    print(f"ibcp_rfac08_ua = {low * 1e6:.3f}")
    print(f"ibcp_rfac12_ua = {high * 1e6:.3f}")
    print(f"ibcp_r_drift_pct = {200 * (product_high - product_low) / (product_high + product_low):.3f}")

    for key, value in regulation(header, cells, bench_kit, folder).items():
        print(f"{key}_spread_pct = {value:.3f}")

    for freq in (4.5, 3.0):
        tag = f"{freq:g}ghz".replace(".", "p")
        print(f"mode_fast_lag_{tag} = {modedet_run(header, cells, bench_kit, folder, freq, lead=False)}")
        print(f"mode_slow_lead_{tag} = {modedet_run(header, cells, bench_kit, folder, freq, lead=True)}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, KeyError, ValueError) as error:
        print(f"bench_bias failed: {error}", file=sys.stderr)
        sys.exit(1)
