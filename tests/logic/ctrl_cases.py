"""cocotb cases: ondaq_ctrl on Icarus with its loops closed around the tile model."""

import os

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from ondaq import model, search, tile_data
from ondaq.tile import FORCED, PERIOD, Sensor, Tile

FIELDS = (("en", 1), ("rstn", 1), ("band", 5), ("trk", 6), ("icp", 5), ("frc", 2), ("hold", 1), ("count_run", 1),
          ("count_rstn", 1), ("msel", 2), ("dtrimi", 4), ("strimi", 4), ("dtrimq", 4), ("strimq", 4), ("sel", 2),
          ("chop", 1), ("cmpclk", 1), ("pslverr", 1))

CTRL, NDIV, BAND, ICP, TRK, TRIM_DI, TRIM_DQ, TRIM_SQ, STATUS, JUMPS, BANDMAX, ID = range(12)
LOCK, LOL, BAND_DONE, BAND_FAIL, CAL_DONE, CAL_REFUSED, MODE_JUMP, TRACK_RAIL = (1 << bit for bit in range(8))

TRACE = int(os.environ.get("LOGIC_TRACE", "0"))

COUNT_TOLERANCE = {"probe": 1.5, "bracket": 2.0}

# comparison runs only (bench_logic --hold-low): the tile sees hold low, so the pump runs
# through the forced counts
HOLD_LOW = os.environ.get("LOGIC_HOLD_LOW") == "1"


def decode(value):
    word = int(value)
    fields = {}
    for name, width in reversed(FIELDS):
        fields[name] = word & ((1 << width) - 1)
        word >>= width
    return fields


def note(text):
    print(f"note: {text}", flush=True)


class Bench:
    """One reference cycle at a time: read ondaq_ctrl's outputs, run the tile, drive its inputs."""

    def __init__(self, dut, tile):
        self.dut = dut
        self.tile = tile
        self.cycle = 0
        self.outputs = {}
        self.lock = 0
        self.lock_lost = 0
        self.last_rise = -100
        self.highest_band = 0
        self.forced = set()
        self.icp_codes = set()
        self.counts = []
        self.faults = []

    async def step(self):
        await FallingEdge(self.dut.clk)
        self.cycle += 1
        outputs = decode(self.dut.tile_out.value)
        previous = self.outputs.get("band")
        if previous is not None and outputs["band"] > previous:
            # upward band moves keep the mode-safe ramp
            if outputs["band"] != previous + 1 or self.cycle - self.last_rise < 8:
                self.faults.append(f"band rose {previous} -> {outputs['band']} at cycle {self.cycle}, "
                                   f"{self.cycle - self.last_rise} cycles after the last rise")
            self.last_rise = self.cycle
        self.outputs = outputs
        self.highest_band = max(self.highest_band, outputs["band"])
        self.forced.add((outputs["band"], outputs["frc"]))
        self.icp_codes.add(outputs["icp"])
        self.lock = int(self.dut.lock.value)
        self.lock_lost = int(self.dut.lock_lost.value)
        if self.dut.probe_taken.value:
            self.counts.append(("probe", outputs["band"], outputs["frc"], int(self.dut.probe_count.value)))
        if self.dut.read_taken.value:
            self.counts.append(("bracket", outputs["band"], outputs["frc"], int(self.dut.read_count.value)))
        if HOLD_LOW:
            outputs["hold"] = 0
        inputs, half = self.tile.cycle(outputs)
        if TRACE and self.cycle % TRACE == 0:
            shown = {name: outputs[name] for name in ("en", "rstn", "band", "frc", "icp", "trk", "sel", "chop")}
            print(f"trace {self.cycle}: {shown} lock {self.lock} {inputs} f {self.tile.frequency() / 1e9:.4f} "
                  f"vctl {self.tile.vctl:.4f} half {half}", flush=True)
        for name, value in inputs.items():
            getattr(self.dut, name).value = value
        if half is None:
            self.dut.running.value = 0
        else:
            self.dut.half_ps.value = half * 1e12
            self.dut.running.value = 1

    async def run(self, cycles, until=None):
        """Run up to cycles; with until, stop at the first cycle where it holds and return that cycle."""
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self):
                return self.cycle
        return None

    async def reset(self):
        self.dut.rst_n.value = 0
        await self.run(4)
        self.dut.rst_n.value = 1

    async def access(self, address, data=None):
        dut = self.dut
        dut.psel.value = 1
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = data or 0
        dut.penable.value = 0
        await self.step()
        dut.penable.value = 1
        await self.step()
        # still in the access phase: prdata and pslverr hold until psel falls
        value, error = int(dut.prdata.value), self.outputs["pslverr"]
        dut.psel.value = 0
        dut.penable.value = 0
        return value, error

    async def write(self, address, data):
        _, error = await self.access(address, data)
        return error

    async def read(self, address):
        value, _ = await self.access(address)
        return value

    def check(self, condition, text):
        if not condition:
            self.faults.append(text)

    def finish(self):
        if self.tile.unsettled_decisions:
            self.faults.append(f"{self.tile.unsettled_decisions} comparator decisions on an unsettled sensor")
        for fault in self.faults[:10]:
            self.dut._log.error(fault)
        assert not self.faults, "; ".join(self.faults[:3])


def locked(bench):
    return bench.lock == 1


def target_bracketed(tile, n, band):
    target = n * model.F_REF
    return tile.fast_frequency(band, tile.levels["vhi"]) <= target <= tile.fast_frequency(band, tile.levels["vlo"])


def home_band(tile, n=18):
    """The band nearest N x 250 MHz at vmid that brackets it, from the tile's own map."""
    target = n * model.F_REF
    middle = [tile.fast_frequency(code, tile.levels["vmid"]) for code in range(32)]
    code = int(np.argmin(np.abs(np.asarray(middle) - target)))
    for _ in range(32):
        if target_bracketed(tile, n, code):
            return code
        code += 1 if tile.fast_frequency(code, tile.levels["vlo"]) < target else -1
        if not 0 <= code <= 31:
            break
    raise ValueError(f"no band of the {tile.corner} map brackets {target / 1e9:.2f} GHz")


def probe_above(band):
    """The binary search's first probe above a band (16, then 24, 28, 30, 31)."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        if trial > band:
            return trial
        code = trial
    raise ValueError(f"no probe lies above band {band}")


async def cold_start(dut, corner, n, limit=6000):
    tile = Tile(corner=corner, seed=n)
    bench = Bench(dut, tile)
    await bench.reset()
    if n != 18:
        bench.check(await bench.write(NDIV, n) == 0, f"NDIV {n} refused")
    locked_at = await bench.run(limit, until=locked)
    if locked_at is None:
        # without a lock there is no lock time to print, so the case stops here
        status = await bench.read(STATUS)
        search = "ended in band_fail" if status & BAND_FAIL else "done" if status & BAND_DONE else "not done"
        bench.check(False, f"no lock within {limit} cycles, band search {search} at band {bench.outputs['band']} "
                           f"(STATUS {status:#04x})")
        bench.finish()
        return
    band, icp = bench.outputs["band"], bench.outputs["icp"]
    bench.check(target_bracketed(tile, n, band), f"band {band} does not bracket {n} x 250 MHz")

    # the search leaves icp at the register's reset code
    bench.check(bench.icp_codes == {model.ICP_MIDDLE}, f"icp {sorted(bench.icp_codes)} from reset to lock")
    ends = [tile.fast_frequency(band, tile.levels[end], trk=model.TRK_MIDDLE) for end in ("vlo", "vhi")]
    spread = model.half_spread(*ends)
    gains = tile.gains(icp)
    bandwidth, peaking = model.bandwidth_peaking(model.Gains(n=n, icp=gains.icp, kvco=gains.kvco,
                                                             r1=gains.r1, c1=gains.c1, c2=gains.c2))

    # lock holds and calibration ends
    await bench.run(1500)
    status = await bench.read(STATUS)
    bench.check(status & LOCK and not status & LOL, f"lock not held after lock (STATUS {status:#04x})")
    bench.check(status & CAL_DONE and not status & CAL_REFUSED, f"calibration did not end well (STATUS {status:#04x})")
    lock_us = locked_at * PERIOD * 1e6
    bench.check(await bench.read(ICP) == model.ICP_MIDDLE, "ICP does not read the reset code")
    note(f"cold start {corner} N = {n}: band {band}, spread {spread:.0f} edges, icp {icp}, "
         f"Icp {gains.icp * 1e6:.1f} uA from the {tile.pump_source}, loop gain "
         f"{model.loop_gain(gains) / 1e6:.2f} MHz, lock at {lock_us:.2f} us, model bw {bandwidth / 1e6:.2f} MHz, "
         f"peaking {peaking:.2f} dB")
    print(f"figure: lock_us_{corner}_n{n} = {lock_us:.3f}", flush=True)
    print(f"figure: spread_{corner}_n{n} = {spread:.1f}", flush=True)
    bench.finish()


@cocotb.test()
async def cold_start_tt_n12(dut):
    await cold_start(dut, "tt", 12)


@cocotb.test()
async def cold_start_tt_n14(dut):
    await cold_start(dut, "tt", 14)


@cocotb.test()
async def cold_start_tt_n16(dut):
    await cold_start(dut, "tt", 16)


@cocotb.test()
async def cold_start_tt_n18(dut):
    await cold_start(dut, "tt", 18)


@cocotb.test()
async def cold_start_ss_n12(dut):
    await cold_start(dut, "ss", 12)


@cocotb.test()
async def cold_start_ss_n14(dut):
    await cold_start(dut, "ss", 14)


@cocotb.test()
async def cold_start_ss_n16(dut):
    await cold_start(dut, "ss", 16)


@cocotb.test()
async def cold_start_ss_n18(dut):
    await cold_start(dut, "ss", 18)


@cocotb.test()
async def cold_start_ff_n12(dut):
    await cold_start(dut, "ff", 12)


@cocotb.test()
async def cold_start_ff_n14(dut):
    await cold_start(dut, "ff", 14)


@cocotb.test()
async def cold_start_ff_n16(dut):
    await cold_start(dut, "ff", 16)


@cocotb.test()
async def cold_start_ff_n18(dut):
    await cold_start(dut, "ff", 18)


@cocotb.test()
async def cold_start_ff_hot_high_n12(dut):
    await cold_start(dut, "ff_hot_high", 12)


def tap_count(tile, n, kind, band, frc):
    """The count that a band gives with vctl on the tap: ck_div over 64 cycles for a probe,
    ck_half over 512 for a bracket check."""
    f = tile.fast_frequency(band, tile.levels[FORCED[frc]])
    if kind == "probe":
        return 64 * f / (n * model.F_REF)
    return model.KVCO_COUNT * f / 2 * PERIOD


async def forced_counts(dut, corner, n, **options):
    tile = Tile(corner=corner, seed=n, **options)
    bench = Bench(dut, tile)
    await bench.reset()
    if n != 18:
        bench.check(await bench.write(NDIV, n) == 0, f"NDIV {n} refused")
    locked_at = await bench.run(8000, until=locked)
    status = await bench.read(STATUS)
    jumps = await bench.read(JUMPS)
    band = bench.outputs["band"]
    bench.check(locked_at is not None, f"no lock (STATUS {status:#04x}, band {band})")
    bench.check(status & BAND_DONE and not status & BAND_FAIL, f"search not done (STATUS {status:#04x})")
    bench.check(jumps == 0 and not status & MODE_JUMP, f"{jumps} mode jumps between fast-mode bands")
    bench.check(target_bracketed(tile, n, band), f"band {band} does not bracket {n} x 250 MHz")

    # every count against the tap's
    worst = {"probe": 0.0, "bracket": 0.0}
    shown = []
    for kind, code, frc, count in bench.counts:
        error = count - tap_count(tile, n, kind, code, frc)
        worst[kind] = max(worst[kind], abs(error))
        shown.append(f"{kind} {code}/{frc} {count} ({error:+.1f})")
        bench.check(abs(error) <= COUNT_TOLERANCE[kind], f"{kind} count {count} at band {code}, frc {frc}, "
                    f"{error:+.2f} edges off the tap's")
    note(f"forced counts {corner} N = {n}, string {tile.rstring / 1e3:g} kohm: " + ", ".join(shown))
    note(f"forced counts {corner} N = {n}: band {band}, JUMPS {jumps}, STATUS {status:#04x}, worst probe "
         f"{worst['probe']:.2f}, bracket {worst['bracket']:.2f} edges")
    print(f"figure: forced_probe_error_{corner}_n{n} = {worst['probe']:.2f}", flush=True)
    print(f"figure: forced_bracket_error_{corner}_n{n} = {worst['bracket']:.2f}", flush=True)
    bench.finish()


@cocotb.test()
async def forced_counts_on_taps_tt(dut):
    await forced_counts(dut, "tt", 18)


@cocotb.test()
async def forced_counts_on_taps_ss(dut):
    await forced_counts(dut, "ss", 18)


@cocotb.test()
async def forced_counts_on_taps_ff(dut):
    await forced_counts(dut, "ff", 18)


@cocotb.test()
async def forced_settle_ss_n12(dut):
    # the settling alone: the pump never reaches the string here
    await forced_counts(dut, "ss", 12, string_pump=False)


@cocotb.test()
async def odd_ndiv_refused(dut):
    # div2 followed by div69 gives only even N, so N = 15 must be refused and 18 kept
    bench = Bench(dut, Tile(corner="tt"))
    await bench.reset()
    bench.check(await bench.write(NDIV, 15) == 1, "NDIV 15 taken without PSLVERR")
    bench.check(await bench.read(NDIV) == 18, "NDIV changed by a refused write")
    bench.check(bench.outputs["msel"] == 3, f"msel {bench.outputs['msel']} after a refused write")
    bench.check(await bench.write(ID, 0) == 1, "a write of ID taken without PSLVERR")
    bench.check(await bench.read(ID) == 0xD7, "ID")
    bench.finish()


@cocotb.test()
async def calibration_refused(dut):
    # I's duty 6 % high: past the trim's 5 %, so the chop-0 search ends on code 0
    tile = Tile(corner="tt", sensor=Sensor(duty_i=0.06))
    bench = Bench(dut, tile)
    await bench.reset()
    bench.check(await bench.run(6000, until=locked) is not None, "no lock")
    await bench.run(1500)
    status = await bench.read(STATUS)
    bench.check(status & CAL_REFUSED and not status & CAL_DONE, f"calibration not refused (STATUS {status:#04x})")
    bench.check(status & LOCK, "lock lost during the calibration")
    codes = [await bench.read(address) for address in (TRIM_DI, TRIM_DQ, TRIM_SQ)]
    bench.check(codes == [8, 8, 8], f"trims {codes} after a refusal, not the middle codes")
    note(f"refused calibration: STATUS {status:#04x}, trims {codes}")
    bench.finish()


async def offset_calibration(dut, offset):
    sensor = Sensor(duty_i=-0.010, duty_q=0.008, skew=2.0, offset=offset)
    tile = Tile(corner="tt", sensor=sensor)
    bench = Bench(dut, tile)
    await bench.reset()
    bench.check(await bench.run(6000, until=locked) is not None, "no lock")
    await bench.run(1500)
    status = await bench.read(STATUS)
    bench.check(status & CAL_DONE and not status & CAL_REFUSED, f"calibration did not end (STATUS {status:#04x})")
    chosen = {name: await bench.read(address)
              for name, address in (("duty_i", TRIM_DI), ("duty_q", TRIM_DQ), ("skew", TRIM_SQ))}
    for name, code in chosen.items():
        ideal = sensor.ideal(tile.vdd, name)
        bench.check(abs(code - ideal) <= 1.0, f"{name} code {code} against {ideal:.2f}")
    note(f"comparator offset {offset * 1e3:+.0f} mV: codes {chosen}, ideal "
         f"{ {name: round(sensor.ideal(tile.vdd, name), 2) for name in chosen} }")
    bench.finish()


@cocotb.test()
async def dsense_offset_plus_2sigma(dut):
    await offset_calibration(dut, 0.030)


@cocotb.test()
async def dsense_offset_minus_2sigma(dut):
    await offset_calibration(dut, -0.030)


async def mode_jump(dut, flagged):
    # the ring falls into the slow mode from the first probe above the band for 4.5 GHz at tt
    tile = Tile(corner="tt", jump_flagged=flagged)
    tile.jump_code = jump = probe_above(home_band(tile))
    bench = Bench(dut, tile)
    await bench.reset()
    bench.check(await bench.run(8000, until=locked) is not None, "no lock")
    await bench.run(600)
    status = await bench.read(STATUS)
    jumps = await bench.read(JUMPS)
    band = bench.outputs["band"]
    bench.check(status & MODE_JUMP and jumps >= 1, f"no jump counted (STATUS {status:#04x}, JUMPS {jumps})")
    bench.check(band < jump and not tile.slow, f"locked at band {band}, slow mode {tile.slow}")
    bench.check(target_bracketed(tile, 18, band), f"band {band} does not bracket 4.5 GHz")
    note(f"mode jump at band {jump} ({'modedet' if flagged else 'counts only'}): JUMPS {jumps}, "
         f"locked at band {band}")
    bench.finish()


@cocotb.test()
async def mode_jump_modedet(dut):
    await mode_jump(dut, True)


@cocotb.test()
async def mode_jump_counts(dut):
    await mode_jump(dut, False)


@cocotb.test()
async def ndiv_write_in_lock(dut):
    tile = Tile(corner="tt")
    bench = Bench(dut, tile)
    await bench.reset()
    await bench.write(NDIV, 16)
    bench.check(await bench.run(6000, until=locked) is not None, "no lock at N = 16")
    await bench.run(1500)
    written = bench.cycle
    bench.check(await bench.write(NDIV, 18) == 0, "NDIV 18 refused")
    dropped = await bench.run(256, until=lambda b: b.lock == 0)
    bench.check(dropped is not None, "lock held for 256 cycles after the NDIV write")
    relocked = await bench.run(6000, until=locked)
    bench.check(relocked is not None, "no lock at N = 18 after the write")
    band = bench.outputs["band"]
    bench.check(target_bracketed(tile, 18, band), f"band {band} does not bracket 4.5 GHz")
    note(f"NDIV 16 -> 18 in lock: lock dropped {(dropped or 0) - written} cycles after the write, "
         f"relocked after {((relocked or 0) - written) * PERIOD * 1e6:.2f} us at band {band}")
    bench.finish()


@cocotb.test()
async def slow_slip(dut):
    # locked, the ring then runs 0.22 % low with vctl at its rail (design review, SR4)
    tile = Tile(corner="tt")
    bench = Bench(dut, tile)
    await bench.reset()
    bench.check(await bench.run(6000, until=locked) is not None, "no lock")
    await bench.run(1500)
    tile.held_ratio = 1 - 0.0022
    started = bench.cycle
    dropped = await bench.run(3000, until=lambda b: b.lock == 0)
    bench.check(dropped is not None, "lock held through a slip of one cycle in 455")
    searching = await bench.run(20, until=lambda b: b.outputs["frc"] != 0)
    bench.check(searching is not None, "the search did not restart")
    status = await bench.read(STATUS)
    bench.check(status & LOL, f"lol not set (STATUS {status:#04x})")
    tile.held_ratio = None
    bench.check(await bench.run(6000, until=locked) is not None, "no lock after the slip ended")
    note(f"slow slip of 0.22 %: lock dropped {(dropped or 0) - started} cycles after it began")
    bench.finish()


@cocotb.test()
async def held_off_never_locks(dut):
    # a loop held 2 % off must never assert lock (design review, DR9)
    tile = Tile(corner="tt")
    tile.held_ratio = 1.02
    bench = Bench(dut, tile)
    await bench.reset()
    seen = await bench.run(9000, until=locked)
    bench.check(seen is None, f"lock asserted at cycle {seen} with the loop 2 % off")
    status = await bench.read(STATUS)
    bench.check(status & LOL, f"lol not set after the lock time-out (STATUS {status:#04x})")
    bench.finish()


@cocotb.test()
async def unbracketed_band_steps(dut):
    # The band for 4.5 GHz counts 63.2 at vmid and, with its fine range cut, tops out 0.2 %
    # short of 4.5 GHz. The band above counts 65.2, so the binary search keeps the lower one
    # and the bracket check must move up (design review, SR5).
    tile = Tile(corner="tt")
    low = home_band(tile)
    high = low + 1
    target = 18 * model.F_REF
    vlo, vmid = tile.levels["vlo"], tile.levels["vmid"]
    tile.band_scale[low] = 63.2 / 64 * target / tile.fast_frequency(low, vmid)
    tile.band_scale[high] = 65.2 / 64 * target / tile.fast_frequency(high, vmid)
    middle = tile.fast_frequency(low, vmid)
    tile.fine_scale[low] = (0.998 * target - middle) / (tile.fast_frequency(low, vlo) - middle)
    bench = Bench(dut, tile)
    await bench.reset()
    bench.check(await bench.run(8000, until=locked) is not None, "no lock")
    band = bench.outputs["band"]
    bench.check(band == high, f"locked at band {band}, not {high}")
    bench.check((low, 1) in bench.forced and (high, 1) in bench.forced,
                f"no bracket check on band {low}, then {high}")
    note(f"unbracketed band {low}: locked at band {band}")
    bench.finish()


@cocotb.test()
async def unbracketed_gap_fails(dut):
    # every band up to the one for 4.5 GHz too slow at vlo and every band above it too fast at
    # vhi: no band brackets, band_fail
    tile = Tile(corner="tt")
    low = home_band(tile)
    target = 18 * model.F_REF
    for code in range(32):
        if code <= low:
            fast_end = tile.fast_frequency(code, tile.levels["vlo"])
            tile.band_scale[code] = min(1.0, 0.995 * target / fast_end)
        else:
            slow_end = tile.fast_frequency(code, tile.levels["vhi"])
            tile.band_scale[code] = max(1.0, 1.005 * target / slow_end)
    bench = Bench(dut, tile)
    await bench.reset()
    seen = await bench.run(6000, until=locked)
    status = await bench.read(STATUS)
    bench.check(seen is None, "locked with no bracketing band")
    bench.check(status & BAND_FAIL and not status & BAND_DONE, f"band_fail not set (STATUS {status:#04x})")
    bench.check(bench.outputs["frc"] == 2, "vctl not held at vmid after band_fail")
    bench.finish()


@cocotb.test()
async def bandmax_below_target_fails(dut):
    # no code up to BANDMAX reaches 4.5 GHz
    tile = Tile(corner="tt")
    short = [code for code in range(32) if tile.fast_frequency(code, tile.levels["vlo"]) < 18 * model.F_REF]
    top = max(short)
    bench = Bench(dut, tile)
    await bench.reset()
    await bench.write(BANDMAX, top)
    seen = await bench.run(6000, until=locked)
    status = await bench.read(STATUS)
    bench.check(seen is None, "locked above BANDMAX")
    bench.check(status & BAND_FAIL, f"band_fail not set (STATUS {status:#04x})")
    bench.check(bench.highest_band <= top, f"band {bench.highest_band} above BANDMAX {top}")
    bench.finish()


@cocotb.test()
async def drift_held_by_track(dut):
    # locked at tt, the ring then drifts 7 % slower over a temperature ramp of 25000 cycles
    # (100 us), with both vctl comparators 2 sigma (42 mV) into the window
    tile = Tile(corner="tt", vtl_offset=0.042, vth_offset=-0.042)
    bench = Bench(dut, tile)
    await bench.reset()
    bench.check(await bench.run(6000, until=locked) is not None, "no lock")
    code, trk_at_lock = bench.outputs["icp"], bench.outputs["trk"]
    await bench.run(1500)
    pump_start = tile.pump_current(code, tile.vctl)
    ramp, hold = 25000, 6000
    trk_seen, vctl_seen, icp_seen, lost = [], [], set(), 0
    for k in range(ramp + hold):
        tile.drift = 1 - 0.07 * min(k / ramp, 1.0)
        await bench.step()
        lost += bench.lock_lost
        icp_seen.add(bench.outputs["icp"])
        if k % 256 == 0:
            trk_seen.append(bench.outputs["trk"])
            vctl_seen.append(tile.vctl)
    status = await bench.read(STATUS)
    steps = int(np.sum(np.diff(trk_seen) != 0))
    reversals = int(np.sum(np.diff(np.sign(np.diff(trk_seen))[np.diff(trk_seen) != 0]) != 0)) if steps > 1 else 0
    bench.check(lost == 0 and status & LOCK, f"lock lost {lost} times during the drift")
    bench.check(not status & TRACK_RAIL, "track_rail set")
    bench.check(tile.levels["vlo"] <= min(vctl_seen) and max(vctl_seen) <= tile.levels["vhi"],
                f"vctl left vlo..vhi: {min(vctl_seen):.3f} to {max(vctl_seen):.3f} V")

    # the pump's mirror follows trk, so the code stays at the register's
    pump_end = tile.pump_current(code, tile.vctl)
    bench.check(trk_at_lock == 32 and trk_seen[-1] > trk_seen[0], f"trk {trk_at_lock} at lock, then "
                f"{trk_seen[0]} -> {trk_seen[-1]}")
    bench.check(icp_seen == {model.ICP_MIDDLE}, f"icp {sorted(icp_seen)} during the drift")
    note(f"7 % drift with comparators 42 mV in: trk {trk_seen[0]} -> {trk_seen[-1]}, {steps} "
         f"changes seen, {reversals} reversals, vctl {min(vctl_seen):.3f} to {max(vctl_seen):.3f} V, "
         f"icp held at {sorted(icp_seen)}, Icp {pump_start * 1e6:.1f} -> {pump_end * 1e6:.1f} uA")
    bench.finish()


@cocotb.test()
async def outcal_against_replay(dut):
    # the RTL's calibration and the Python replay of it on the same decisions, fixed seeds
    disagreements = []
    for seed in range(1, 7):
        generator = np.random.default_rng(seed)
        sensor = Sensor(duty_i=generator.uniform(-0.035, 0.035), duty_q=generator.uniform(-0.035, 0.035),
                        skew=generator.uniform(-6, 6), offset=generator.normal(0, 0.015))
        tile = Tile(corner="tt", sensor=sensor, seed=seed)
        bench = Bench(dut, tile)
        await bench.reset()
        if await bench.run(6000, until=locked) is None:
            disagreements.append(f"seed {seed}: no lock")
            continue
        await bench.run(1500)
        status = await bench.read(STATUS)
        rtl = {"dtrim_i": await bench.read(TRIM_DI), "dtrim_q": await bench.read(TRIM_DQ),
               "strim_q": await bench.read(TRIM_SQ)}
        rtl_refused = bool(status & CAL_REFUSED)

        names = {"dtrim_i": ("dtrimi", "duty_i"), "dtrim_q": ("dtrimq", "duty_q"), "strim_q": ("strimq", "skew")}

        def comparator(trim, chop, code, chosen, sensor=sensor, vdd=tile.vdd):
            codes = {"dtrimi": 8, "dtrimq": 8, "strimq": 8}
            codes |= {names[name][0]: value for name, value in chosen.items()}
            codes[names[trim.name][0]] = code
            return sensor.decide(vdd, names[trim.name][1], chop, codes)

        replay = search.calibrate(comparator)
        if replay.refused != rtl_refused or replay.codes != rtl:
            disagreements.append(f"seed {seed}: RTL {rtl} refused {rtl_refused}, "
                                 f"replay {replay.codes} refused {replay.refused}")
        note(f"outcal seed {seed}: RTL {rtl} refused {rtl_refused}; replay {replay.codes} "
             f"refused {replay.refused} {replay.refused_by}")
        if bench.faults:
            disagreements.extend(f"seed {seed}: {fault}" for fault in bench.faults)
    assert not disagreements, "; ".join(disagreements)


@cocotb.test()
async def manual_codes(dut):
    # bring-up by registers alone: band, icp and trims written, no search or calibration; the
    # band is the map's own for 4.5 GHz and icp the model bench's code for it
    tile = Tile(corner="tt")
    band, icp = home_band(tile), tile_data.load()["corners"]["tt"]["n"]["18"]["icp_code"]
    bench = Bench(dut, tile)
    await bench.reset()
    for address, value in ((BAND, band), (ICP, icp), (TRIM_DI, 5), (TRIM_DQ, 11), (TRIM_SQ, 9), (CTRL, 0x13)):
        bench.check(await bench.write(address, value) == 0, f"write of {value} to {address} refused")
    bench.check(await bench.run(6000, until=locked) is not None, "no lock on the written codes")
    await bench.run(1100)
    shown = {name: bench.outputs[name] for name in ("band", "icp", "trk", "dtrimi", "dtrimq", "strimq", "strimi")}
    expected = dict(band=band, icp=icp, trk=32, dtrimi=5, dtrimq=11, strimq=9, strimi=8)
    bench.check(shown == expected, f"codes {shown}, written {expected}")
    status = await bench.read(STATUS)
    bench.check(status & LOCK and not status & (BAND_DONE | CAL_DONE), f"STATUS {status:#04x} in manual mode")

    # a 1 written to a sticky bit clears it
    tile.held_ratio = 1.02
    await bench.run(600, until=lambda b: b.lock == 0)
    await bench.run(10)
    bench.check(await bench.read(STATUS) & LOL, "lol not set by the loss of lock")
    tile.held_ratio = None
    await bench.write(STATUS, LOL)
    bench.check(not await bench.read(STATUS) & LOL, "lol not cleared by a 1 written")
    bench.finish()


@cocotb.test()
async def icp_written_in_automatic_mode(dut):
    # software's ratio trim: a code written before the search drives the pump through search,
    # lock and calibration
    bench = Bench(dut, Tile(corner="tt"))
    await bench.reset()
    bench.check(await bench.write(ICP, 20) == 0, "write of 20 to ICP refused")
    bench.icp_codes.clear()
    bench.check(await bench.run(6000, until=locked) is not None, "no lock with icp written")
    await bench.run(1500)
    status = await bench.read(STATUS)
    bench.check(status & LOCK and status & BAND_DONE and status & CAL_DONE, f"STATUS {status:#04x}")
    bench.check(bench.icp_codes == {20}, f"icp {sorted(bench.icp_codes)} after 20 was written")
    bench.check(await bench.read(ICP) == 20, "ICP does not read the written code")
    note(f"icp written as 20: band {bench.outputs['band']}, STATUS {status:#04x}")
    bench.finish()


@cocotb.test()
async def run_cleared_and_set(dut):
    # CTRL.run at 0 turns the tile off from lock, and a 1 brings it up again from the start
    bench = Bench(dut, Tile(corner="tt"))
    await bench.reset()
    bench.check(await bench.run(6000, until=locked) is not None, "no first lock")
    await bench.run(1500)
    await bench.write(CTRL, 0x0E)
    await bench.run(4)
    shown = {name: bench.outputs[name] for name in ("en", "rstn", "band", "frc")}
    bench.check(shown == dict(en=0, rstn=0, band=0, frc=2) and bench.lock == 0, f"not off after run cleared: {shown}")
    await bench.write(CTRL, 0x0F)
    bench.check(await bench.run(6000, until=locked) is not None, "no lock after run set again")
    await bench.run(1500)
    status = await bench.read(STATUS)
    bench.check(status & LOCK and status & CAL_DONE, f"STATUS {status:#04x} after the second start")
    bench.finish()
