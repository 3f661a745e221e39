"""Output calibration search as outcal runs it, replayed on comparator decisions."""

from dataclasses import dataclass, field

WIDTH = 4
MIDDLE = 1 << (WIDTH - 1)
TOP = (1 << WIDTH) - 1
RAILS = (0, TOP)


@dataclass(frozen=True)
class Trim:
    """One trim of the calibration: its dsense selection and the way its code moves the sensor.

    rising is True when a higher code raises vsp - vsn in chop state 0 (the sensed duty or
    lag goes up with the code).
    """
    name: str
    sel: int
    rising: bool


# Duty of I, duty of Q, then skew of Q against I, in outcal's order. A higher dtrim sinks
# more current from the buffer's pre node and shortens the high time; a higher strim loads
# both pre nodes and delays Q, so the lag of Q behind I grows.
TRIMS = (Trim("dtrim_i", 0, False), Trim("dtrim_q", 1, False), Trim("strim_q", 2, True))


def raise_code(out, chop, rising):
    """True when the code must go up. comp's out is 1 when vsp > vsn, chop 1 swaps vsp and vsn,
    and the code goes up while the sensed difference is below balance."""
    if out not in (0, 1, False, True) or chop not in (0, 1):
        raise ValueError(f"decision {out!r} or chop state {chop!r} is not a bit")
    above = bool(out) != bool(chop)
    return above != rising


def sar(decide, width=WIDTH):
    """Successive approximation from the top bit: each trial code sets the next bit, which stays
    set when decide(trial) says the code must go up. Returns the code and the trials in order."""
    code, trials = 0, []
    for bit in reversed(range(width)):
        trial = code | (1 << bit)
        trials.append(trial)
        if decide(trial):
            code = trial
    return code, trials


def mean_code(first, second):
    """The mean of the two chop states' codes, with a half rounded up: (a + b + 1) >> 1."""
    for code in (first, second):
        if not isinstance(code, int) or not 0 <= code <= TOP:
            raise ValueError(f"code {code!r} is outside 0 to {TOP}")
    return (first + second + 1) >> 1


@dataclass
class Outcome:
    codes: dict = field(default_factory=dict)
    searches: dict = field(default_factory=dict)
    refused: bool = False
    refused_by: str = ""


def calibrate(comparator, trims=TRIMS):
    """Run outcal's searches on comparator(trim, chop, code, codes so far) -> out bit.

    Each trim is searched once in chop state 0 and once in chop state 1, and takes the mean of
    the two codes before the next trim is searched. A search that ends on a rail code refuses
    the calibration: every trim goes back to the middle code and the rest is not searched.
    """
    outcome = Outcome(codes={trim.name: MIDDLE for trim in trims})
    chosen = {}
    for trim in trims:
        ends = []
        for chop in (0, 1):
            def decide(code, trim=trim, chop=chop):
                out = comparator(trim, chop, code, dict(chosen))
                return raise_code(out, chop, trim.rising)

            code, trials = sar(decide)
            outcome.searches[(trim.name, chop)] = (code, trials)
            ends.append(code)
            if code in RAILS:
                outcome.refused, outcome.refused_by = True, f"{trim.name} chop {chop}"
                return outcome
        chosen[trim.name] = mean_code(*ends)
    outcome.codes.update(chosen)
    return outcome
