"""Sampled z-domain model of the Ondaq loop, with its gains taken from block simulations."""

import functools
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Optional

import control
import numpy as np

RTL = Path(__file__).resolve().parent.parent / "rtl"

F_REF = 250e6
R1 = 20e3
C1 = 9.5e-12
C2 = C1 / 50

# bandsearch counts div2's output (ck_half) through the core's ripple counter over
# KVCO_COUNT reference cycles at vlo and at vhi, and reads it COUNT_READ cycles after it stops
KVCO_COUNT = 512
COUNT_READ = 5
COUNTER_BITS = 14
TRK_MIDDLE = 32

# The pump gives Icp = 4.59 ibcp (RATIO_BASE + code)/RATIO_UNITS, with ibcp mirrored from the
# ring's whole reference current, so code 16 is the plain ratio and a half step is 0.8 %.
# The code is the ICP register's, reset to ICP_MIDDLE.
RATIO_BASE = 48
RATIO_UNITS = 64
ICP_MIDDLE = 16
ICP_CODES = (0, 31)

# the design's pump at code 16
ICP_DESIGN = 50e-6

# f ~ I**EXPONENT for the ring at a fixed band, so Kvco = EXPONENT f g_vi / I
EXPONENT = 0.63

BOLTZMANN = 1.380649e-23


@dataclass
class Gains:
    """Everything the loop model needs at one corner and N.

    kvco is in Hz/V and signed (negative for this ring: a higher vctl gives a lower
    frequency). f_vco, when given, maps vctl to the ring's frequency in Hz and replaces the
    line n*f_ref + kvco*(vctl - vctl0) in the time-domain model. dead_zone is the up/dn skew
    below which the pump delivers no net charge, and div_delay the lag of ck_div behind the
    ring edge that ends its count (both in seconds). rails, when given as (low, high) in
    volts, is the pump's compliance: it stops pushing vctl past either.
    """
    n: int
    icp: float
    kvco: float
    f_ref: float = F_REF
    r1: float = R1
    c1: float = C1
    c2: float = C2
    f_vco: Optional[Callable[[float], float]] = None
    vctl0: float = 0.315
    dead_zone: float = 0.0
    div_delay: float = 0.0
    rails: Optional[tuple] = None

    @property
    def period(self):
        return 1.0 / self.f_ref

    def frequency(self, vctl):
        if self.f_vco is not None:
            return float(self.f_vco(vctl))
        return self.n * self.f_ref + self.kvco * (vctl - self.vctl0)


def count_spread(n, f_low, f_high, f_ref=F_REF, cycles=KVCO_COUNT):
    """Expected difference of two ck_div counts, with the ring at f_low (vctl at vlo) and at
    f_high (vhi). Each count is good to one edge, so the difference to two."""
    return cycles * (f_low - f_high) / (n * f_ref)


def half_spread(f_low, f_high, f_ref=F_REF, cycles=KVCO_COUNT):
    """The same difference for bandsearch's counts of ck_half, which runs at half the ring's rate."""
    return cycles * (f_low - f_high) / (2 * f_ref)


def ratio(code):
    """The pump's ratio trim, 1 + (code - 16)/64."""
    if not ICP_CODES[0] <= code <= ICP_CODES[1]:
        raise ValueError(f"icp code {code!r} is out of range")
    return (RATIO_BASE + code) / RATIO_UNITS


def loop_gain(gains):
    """Icp R1 |Kvco| / (2 pi N) in Hz."""
    return gains.icp * gains.r1 * abs(gains.kvco) / (2 * np.pi * gains.n)


def self_biased_loop_gain(icp_over_i, r1_over_rs, exponent=EXPONENT, f_ref=F_REF):
    """The loop gain with Icp proportional to the ring's current I and Kvco = exponent f g_vi / I,
    g_vi = 1/Rs: N, band, trk and I all cancel."""
    return exponent * icp_over_i * r1_over_rs * f_ref / (2 * np.pi)


def scaled(n, kvco, rfac=1.0, cfac=1.0, code=ICP_MIDDLE, **extra):
    """Gains with the filter scaled by the corner's passive spread and the design's pump at an icp code."""
    return Gains(n=n, icp=ICP_DESIGN * ratio(code), kvco=kvco, r1=R1 * rfac, c1=C1 * cfac, c2=C2 * cfac,
                 **extra)


# The former pump's rules, which the model and loop benches still read until they take the
# self-biased pump: Icp of 2 uA a code chosen as the code nearest ICP_PRODUCT over the ck_div
# counts' spread, and moved by track at ICP_RATE sixteenths of a code a trk step.
ICP_PRODUCT = 512
ICP_STEP = 2e-6
FORMER_CODES = (1, 31)
SEARCH_TOP = 63
ICP_RATE = 22


def icp_code(spread, product=ICP_PRODUCT, top=FORMER_CODES[1]):
    """The former choice: the code nearest product/spread, a half rounded up, within 1 to top."""
    if not np.isfinite(spread):
        raise ValueError(f"count spread {spread!r} is not a number")
    if abs(spread) < 1e-12:
        return top
    return int(np.clip(np.floor(product / abs(spread) + 0.5), FORMER_CODES[0], top))


def followed_icp(base, trk, rate=ICP_RATE):
    """The former track's code: base + (trk - 32) x rate/16, rounded, within 1 to 31."""
    if not 0 <= trk <= 63 or not 0 <= base <= SEARCH_TOP:
        raise ValueError(f"trk {trk!r} or search code {base!r} is out of range")
    moved = ((int(trk) - TRK_MIDDLE) * rate + 8) >> 4
    return int(np.clip(int(base) + moved, *FORMER_CODES))


def open_loop(gains):
    """G(z): the ck_div edge's shift per unit phase error, summed over the following edges.

    Each reference edge puts a charge Icp*e on the filter. A unit charge at t = 0 moves
    vctl by v(t) = 1/Ctot + C1/(Ctot*C2)*exp(-t/tau), and the ring's count by
    |Kvco|*g(t) with g the integral of v, so the k-th later ck_div edge moves by
    |Kvco|*Icp*g(kT - div_delay)/(N f_ref). The sum of those samples is the exact
    z-transform of a charge impulse each cycle, which carries the sampling lag.
    """
    period, delay = gains.period, gains.div_delay
    total = gains.c1 + gains.c2
    tau = gains.r1 * gains.c1 * gains.c2 / total
    settled = gains.r1 * gains.c1 ** 2 / total ** 2
    pole = np.exp(-period / tau)
    gain = gains.icp * abs(gains.kvco) / (gains.n * gains.f_ref)

    # g(t) = t/Ctot + settled*(1 - exp(-t/tau)), sampled at kT - delay for k >= 1
    ramp = control.tf([period / total, 0.0], [1.0, -2.0, 1.0], period)
    ramp_back = control.tf([delay / total], [1.0, -1.0], period)
    step = control.tf([settled], [1.0, -1.0], period)
    decay = control.tf([settled * np.exp(delay / tau) * pole], [1.0, -pole], period)
    return gain * (ramp - ramp_back + step - decay)


def closed_loop(gains):
    """H(z) = G/(1+G): ck_div's phase against the reference's, sampled once a reference cycle."""
    g = open_loop(gains)
    return control.minreal(control.feedback(g, 1), verbose=False)


def response(gains, f):
    """|H| at the frequencies f (Hz), H evaluated on the unit circle."""
    return np.abs(control.frequency_response(closed_loop(gains), 2 * np.pi * np.asarray(f, dtype=float)).magnitude
                  ).ravel()


def bandwidth_peaking(gains, points=4000):
    """The -3 dB bandwidth (Hz) and the peaking (dB) of the sampled closed loop."""
    f = np.logspace(4, np.log10(gains.f_ref / 2) - 1e-6, points)
    magnitude_db = 20 * np.log10(response(gains, f))
    peaking = max(0.0, float(magnitude_db.max()))
    below = np.nonzero(magnitude_db < -3.0)[0]
    if below.size == 0:
        raise ValueError("the closed loop does not fall 3 dB below Nyquist")
    k = below[0]
    if k == 0:
        raise ValueError("the closed loop is below -3 dB at the lowest frequency")
    span = np.log10(f[k - 1:k + 1])
    bandwidth = 10 ** np.interp(-3.0, magnitude_db[k - 1:k + 1][::-1], span[::-1])
    return float(bandwidth), peaking


def step_response(gains, step_s, cycles):
    """Phase error at each reference edge after the reference moves step_s late at edge 0.

    The error is ck_div's edge minus the reference edge, so the first value is -step_s
    (ck_div early), and the loop takes it back to zero. It comes from the time-domain
    SampledLoop, started in lock, so the dead zone and the charge's timing within the
    cycle are in it.
    """
    loop = SampledLoop(gains, gains.vctl0)
    errors = []
    for k in range(cycles):
        _, error = loop.cycle(ref_shift_s=step_s if k == 0 else 0.0)
        errors.append(error)
    return np.array(errors)


def linear_step_response(gains, step_s, cycles):
    """The same step through the z-domain model: -step/(1 + G(z)) applied to a unit step."""
    sensitivity = control.feedback(1, open_loop(gains))
    _, y = control.step_response(sensitivity, T=np.arange(cycles) * gains.period)
    return -step_s * np.ravel(y)


class SampledLoop:
    """The loop in time, advanced one reference cycle at a time.

    The pump and filter are solved exactly between events (reference and ck_div edges,
    pump on and off), and the ring's phase is integrated over sub-steps of at most T/32,
    so a nonlinear gains.f_vco can be used. The PFD is tri-state: a reference edge sets
    up, a ck_div edge sets dn, and both together reset. Up sinks icp from vctl, so with a
    negative Kvco a late ck_div speeds the ring up. The pump starts dead_zone after a
    single-sided pulse opens, which models the dead zone.

    Reference edge k is due at k*T plus every ref_shift_s given so far. cycle() runs the
    loop from half a period before that edge to half a period after it and returns the
    number of ck_div rising edges in that window and the phase error (ck_div's edge nearest
    the reference edge, within the window, minus the reference edge; NaN with no ck_div
    edge there). The ring starts at vctl with ck_div's first edge on reference edge 0.

    Attributes: vctl (the pump's node, settable: setting it puts both plates of the filter
    at that voltage), frequency (the ring's frequency now, Hz), time (s), string (None, or
    (tap, rth) while frc ties vctl to a tap of the bias block's string through its Thevenin
    resistance rth, which the pump's current then flows through as well).
    """

    SUBSTEPS = 32

    def __init__(self, gains, vctl):
        self.gains = gains
        self.v2 = self.v1 = float(vctl)
        period = gains.period
        self.time = -period / 2
        self.ref_offset = 0.0
        self.edge_index = 0
        self.up = self.dn = False
        self.pulse_start = None
        self.pending = []
        # ring phase counted in ck_div cycles; edge m comes div_delay after phase m
        lead = period / 2 - gains.div_delay
        self.phase = -lead * gains.frequency(vctl) / gains.n
        self.next_count = 0
        self.string = None

    @property
    def vctl(self):
        return self.v2

    @vctl.setter
    def vctl(self, value):
        self.v2 = self.v1 = float(value)

    @property
    def frequency(self):
        return self.gains.frequency(self.v2)

    # filter

    def _filter(self, duration, current):
        """Plates after duration with current into vctl, and the integral of vctl over it."""
        g = self.gains
        if self.string is not None:
            return string_step(g.r1, g.c1, g.c2, *self.string, self.v1, self.v2, duration, current)
        total = g.c1 + g.c2
        tau = g.r1 * g.c1 * g.c2 / total
        mean = (g.c1 * self.v1 + g.c2 * self.v2) / total
        spread = self.v2 - self.v1
        final = current * g.r1 * g.c1 / total
        decay = np.exp(-duration / tau)
        new_mean = mean + current * duration / total
        new_spread = final + (spread - final) * decay
        v2 = new_mean + g.c1 / total * new_spread
        v1 = v2 - new_spread
        area = (mean * duration + current * duration ** 2 / (2 * total)
                + g.c1 / total * (final * duration + (spread - final) * tau * (1 - decay)))
        return v1, v2, area

    def _current(self, pump):
        if not pump or self.up == self.dn or self.pulse_start is None:
            return 0.0
        if self.time < self.pulse_start + self.gains.dead_zone - 1e-18:
            return 0.0
        rails = self.gains.rails
        if rails is not None and (self.v2 <= rails[0] if self.up else self.v2 >= rails[1]):
            return 0.0
        return -self.gains.icp if self.up else self.gains.icp

    def _advance(self, duration, current):
        """Run the ring and filter for duration at a constant pump current; return the phase gained."""
        if duration <= 0:
            return 0.0
        g = self.gains
        if g.f_vco is None:
            v1, v2, area = self._filter(duration, current)
            gained = (g.frequency(g.vctl0) * duration + g.kvco * (area - g.vctl0 * duration)) / g.n
        else:
            # Simpson over the exact vctl trajectory
            _, mid, _ = self._filter(duration / 2, current)
            v1, v2, _ = self._filter(duration, current)
            gained = duration / 6 * (g.frequency(self.v2) + 4 * g.frequency(mid) + g.frequency(v2)) / g.n
        self.v1, self.v2 = v1, v2
        self.time += duration
        self.phase += gained
        return gained

    def _step_to(self, stop, current):
        """Advance to stop, or to the next ck_div phase crossing if it comes first; True at a crossing."""
        saved = (self.v1, self.v2, self.phase, self.time)
        target = self.next_count
        duration = stop - self.time
        self._advance(duration, current)
        if self.phase < target:
            self.time = stop
            return False

        # Illinois regula falsi on the crossing time, redone from the saved state: the phase is
        # nearly linear within a sub-step, so it takes a few rounds to reach 0.01 fs
        low, high = 0.0, duration
        miss_low, miss_high = saved[2] - target, self.phase - target
        tolerance = 1e-17 * (miss_high - miss_low) / duration
        side, guess, miss = 0, high, miss_high
        for _ in range(60):
            guess = (low * miss_high - high * miss_low) / (miss_high - miss_low)
            self.v1, self.v2, self.phase, self.time = saved
            self._advance(guess, current)
            miss = self.phase - target
            if abs(miss) < tolerance:
                break
            if miss < 0:
                low, miss_low = guess, miss
                if side < 0:
                    miss_high /= 2
                side = -1
            else:
                high, miss_high = guess, miss
                if side > 0:
                    miss_low /= 2
                side = 1
        if abs(miss) >= tolerance and miss < 0:
            self.v1, self.v2, self.phase, self.time = saved
            self._advance(high, current)
        self.phase = max(self.phase, target)
        self.next_count += 1
        return True

    def cycle(self, ref_shift_s=0.0, pump=True):
        """One reference cycle: (ck_div rising edges in it, phase error in s)."""
        period = self.gains.period
        self.ref_offset += ref_shift_s
        reference = self.edge_index * period + self.ref_offset
        start, stop = reference - period / 2, reference + period / 2
        edges = []
        if self.time < start:
            self._run(start, pump, edges)
        self._run(stop, pump, edges, reference=reference)
        self.edge_index += 1
        if not edges:
            return 0, float("nan")
        nearest = min(edges, key=lambda edge: abs(edge - reference))
        return len(edges), float(nearest - reference)

    def _run(self, stop, pump, edges, reference=None):
        """Advance to stop through reference and ck_div edges, running the PFD; ck_div edges go in edges."""
        g = self.gains
        limit = g.period / self.SUBSTEPS
        while self.time < stop:
            marks = [stop, self.time + limit]
            if reference is not None:
                marks.append(max(reference, self.time))
            if self.pending:
                marks.append(max(self.pending[0], self.time))
            if pump and self.pulse_start is not None and self.up != self.dn:
                onset = self.pulse_start + g.dead_zone
                if self.time < onset:
                    marks.append(onset)
            mark = min(marks)
            if self._step_to(mark, self._current(pump)):
                self.pending.append(self.time + g.div_delay)
                continue

            # events due now: the reference edge sets up, a ck_div edge sets dn
            if reference is not None and self.time >= reference:
                self._set(up=True)
                reference = None
            while self.pending and self.pending[0] <= self.time:
                edges.append(self.pending.pop(0))
                self._set(dn=True)

    def _set(self, up=False, dn=False):
        was = self.up != self.dn
        self.up |= up
        self.dn |= dn
        if self.up and self.dn:
            self.up = self.dn = False
            self.pulse_start = None
        elif not was:
            self.pulse_start = self.time


@functools.lru_cache(maxsize=64)
def _string_modes(r1, c1, c2, rth):
    coupling = np.array([[-1 / (r1 * c1), 1 / (r1 * c1)],
                         [1 / (r1 * c2), -(1 / r1 + 1 / rth) / c2]])
    rates, vectors = np.linalg.eig(coupling)
    vectors = np.real(vectors)
    return np.real(rates), vectors, np.linalg.inv(vectors)


def string_step(r1, c1, c2, tap, rth, v1, v2, duration, current=0.0):
    """C1's plate, vctl and the integral of vctl after duration, with vctl tied to tap through
    rth and current into vctl. Both plates head for tap + current x rth."""
    rates, vectors, inverse = _string_modes(r1, c1, c2, rth)
    rest = tap + current * rth
    weights = inverse @ np.array([v1 - rest, v2 - rest])
    decay = np.exp(rates * duration)
    new_v1, new_v2 = rest + vectors @ (weights * decay)
    area = rest * duration + float(vectors[1] @ (weights * (decay - 1) / rates))
    return float(new_v1), float(new_v2), area


# phase noise and jitter

@dataclass
class NoiseSource:
    """One noise source of the loop and how it reaches the output.

    kind "ring": psd is the free-running ring's phase noise S_phi (rad^2/Hz, one-sided),
    high-passed by the loop. kind "timing": psd is timing noise at the PFD's inputs
    (s^2/Hz), as from the dividers, the PFD or the reference, low-passed. kind "pump": psd
    is the pump's noise current into vctl (A^2/Hz), averaged over the cycle, which refers
    to the input as a timing noise of psd*(T/Icp)^2. kind "resistor": psd is a noise
    voltage in series with C1 (V^2/Hz, R1's 4kTR), which moves vctl through the filter and
    is high-passed by the loop like the ring's own noise. kind "frequency": psd is the ring's
    fractional frequency noise S_y (1/Hz, one-sided), as a bias line's noise weighted by the
    ring's sensitivity to it gives, which integrates to the phase noise (f_out/f)^2 S_y and
    is high-passed.
    """
    name: str
    kind: str
    psd: Callable[[np.ndarray], np.ndarray]


def output_phase_noise(gains, source, f):
    """S_phi at the output (rad^2/Hz, one-sided) that one source gives at the offsets f."""
    f = np.asarray(f, dtype=float)
    closed = control.frequency_response(closed_loop(gains), 2 * np.pi * f).complex.ravel()
    low_pass = np.abs(closed) ** 2
    high_pass = np.abs(1 - closed) ** 2
    f_out = gains.n * gains.f_ref
    psd = np.asarray(source.psd(f), dtype=float)
    if source.kind == "ring":
        return psd * high_pass
    if source.kind == "timing":
        return (2 * np.pi * f_out) ** 2 * psd * low_pass
    if source.kind == "pump":
        return (2 * np.pi * f_out) ** 2 * psd * (gains.period / gains.icp) ** 2 * low_pass
    if source.kind == "frequency":
        return (f_out / f) ** 2 * psd * high_pass
    if source.kind == "resistor":
        s = 2j * np.pi * f
        branch = s * gains.c1 / (1 + s * gains.r1 * gains.c1)
        to_vctl = np.abs(branch / (branch + s * gains.c2)) ** 2
        return (gains.kvco / f) ** 2 * to_vctl * psd * high_pass
    raise ValueError(f"unknown noise source kind {source.kind!r}")


def jitter(gains, sources, f_low=10e3, f_high=125e6, points=3000):
    """rms jitter (s) integrated from f_low to f_high, and each source's share {name: rms s}.

    The shares add in power: jitter**2 is the sum of their squares.
    """
    if f_high > gains.f_ref / 2 * (1 + 1e-9):
        raise ValueError("the sampled loop is defined up to half the reference frequency")
    f = np.logspace(np.log10(f_low), np.log10(f_high), points)
    f_out = gains.n * gains.f_ref
    shares = {}
    for source in sources:
        density = output_phase_noise(gains, source, f)
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise ValueError(f"noise source {source.name}: the density is not finite and positive")
        shares[source.name] = float(np.sqrt(np.trapezoid(density, f)) / (2 * np.pi * f_out))
    total = float(np.sqrt(sum(value ** 2 for value in shares.values())))
    return total, shares


def resistor_source(gains, temperature_c, name="r1"):
    """R1's thermal noise at the corner's temperature."""
    density = 4 * BOLTZMANN * (temperature_c + 273.15) * gains.r1
    return NoiseSource(name, "resistor", lambda f: np.full_like(np.asarray(f, dtype=float), density))


# lock from reset

RAMP_CYCLES = 8
SEARCH_COUNT = 64
LOCK_WINDOW = 256
BAND_BITS = 5


def rtl_parameter(module, name):
    """An integer parameter's default in rtl/MODULE.sv."""
    text = (RTL / f"{module}.sv").read_text()
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(-?\d+)", text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} parameters {name} in {module}.sv, not one")
    return int(found[0])


def search_cycles(code):
    """Reference cycles of the band search that ends on code.

    The ring starts at band 0, and every upward move is stepped one code per 8 cycles. A
    successive-approximation search tries each bit from the top with a 64-cycle count,
    then two 512-cycle counts of ck_half at vlo and vhi check that the band brackets the
    target. Each of those waits bandsearch's FORCE_SETTLE after frc moves and is read 5
    cycles after it stops. The wait at the search's start lies within the ramp from band 0.
    Returns (ramp, counts, kvco) cycles.
    """
    ramp, counts, current, found = 0, 0, 0, 0
    for bit in reversed(range(BAND_BITS)):
        trial = found | (1 << bit)
        ramp += RAMP_CYCLES * max(0, trial - current)
        current = trial
        counts += SEARCH_COUNT
        if trial <= code:
            found = trial
    ramp += RAMP_CYCLES * max(0, found - current)
    force_settle = rtl_parameter("bandsearch", "FORCE_SETTLE")
    return ramp, counts, 2 * (force_settle + KVCO_COUNT + COUNT_READ)


def settling_cycles(gains, vctl_start, phase_error, tolerance=10e-12, count=20, limit=20000):
    """Reference cycles until the loop, released at vctl_start with ck_div phase_error (s) off,
    holds its error within tolerance for count cycles in a row, counted to the first of them."""
    loop = SampledLoop(gains, vctl_start)
    loop.phase += phase_error * gains.frequency(vctl_start) / gains.n * -1
    run, first = 0, None
    for k in range(limit):
        _, error = loop.cycle()
        if np.isfinite(error) and abs(error) <= tolerance:
            if run == 0:
                first = k
            run += 1
            if run >= count:
                return first
        else:
            run = 0
    raise ValueError(f"the model does not settle within {limit} reference cycles")
