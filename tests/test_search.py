import pytest

from ondaq import search


def threshold(balance):
    """A trim whose sensed difference crosses balance at a fractional code."""
    return lambda code: code < balance


def comparator_for(balances, offset=0.0, gain=1.0, rising=None):
    """comp's out bit for a sensor that reads gain * (code - balance) in chop state 0, with an
    input offset added to vsp - vsn in both chop states."""
    def decide(trim, chop, code, chosen):
        slope = gain if (rising if rising is not None else trim.rising) else -gain
        sensed = slope * (code - balances[trim.name])
        difference = (-sensed if chop else sensed) + offset
        return int(difference > 0)
    return decide


def test_sar_finds_last_code_below_balance():
    assert search.sar(threshold(5.5)) == (5, [8, 4, 6, 5])
    assert search.sar(threshold(10.2)) == (10, [8, 12, 10, 11])


def test_sar_rails():
    assert search.sar(lambda code: False)[0] == 0
    assert search.sar(lambda code: True)[0] == 15


@pytest.mark.parametrize("balance", [x + 0.5 for x in range(1, 14)])
def test_sar_every_balance(balance):
    assert search.sar(threshold(balance))[0] == int(balance)


def test_mean_code_rounds_half_up():
    assert search.mean_code(6, 9) == 8
    assert search.mean_code(9, 6) == 8
    assert search.mean_code(7, 7) == 7
    assert search.mean_code(4, 7) == 6


@pytest.mark.parametrize("bad", [-1, 16, 2.0, None])
def test_mean_code_refuses_bad_codes(bad):
    with pytest.raises(ValueError):
        search.mean_code(bad, 8)
    with pytest.raises(ValueError):
        search.mean_code(8, bad)


def test_raise_code_truth_table():
    # rising trim: out 1 in chop 0 means above balance, so the code goes down
    assert search.raise_code(1, 0, True) is False
    assert search.raise_code(0, 0, True) is True
    assert search.raise_code(1, 1, True) is True
    assert search.raise_code(0, 1, True) is False
    assert search.raise_code(1, 0, False) is True


@pytest.mark.parametrize("out,chop", [(2, 0), (1, 2), (None, 0)])
def test_raise_code_refuses_garbage(out, chop):
    with pytest.raises(ValueError):
        search.raise_code(out, chop, True)


def test_calibrate_without_offset():
    balances = {"dtrim_i": 5.5, "dtrim_q": 9.5, "strim_q": 7.5}
    outcome = search.calibrate(comparator_for(balances))
    assert not outcome.refused
    # each search ends on the last code below balance
    assert outcome.codes == {"dtrim_i": 5, "dtrim_q": 9, "strim_q": 7}


@pytest.mark.parametrize("rising", [True, False])
def test_chop_cancels_offset(rising):
    # An offset of 3 codes puts the two searches 6 codes apart, and their mean back at balance.
    trims = tuple(search.Trim(t.name, t.sel, rising) for t in search.TRIMS)
    balances = {"dtrim_i": 7.5, "dtrim_q": 7.5, "strim_q": 7.5}
    for offset in (3.0, -3.0):
        outcome = search.calibrate(comparator_for(balances, offset=offset), trims)
        assert not outcome.refused
        ends = sorted(outcome.searches[("dtrim_i", chop)][0] for chop in (0, 1))
        assert ends == [4, 10]
        assert outcome.codes["dtrim_i"] == 7


def test_offset_alone_gives_one_side():
    # without the second chop state the code would sit 3 codes off, on the side set by the
    # trim's direction
    balances = {"dtrim_i": 7.5, "dtrim_q": 7.5, "strim_q": 7.5}
    for rising, ends in ((True, (4, 10)), (False, (10, 4))):
        trims = tuple(search.Trim(t.name, t.sel, rising) for t in search.TRIMS)
        outcome = search.calibrate(comparator_for(balances, offset=3.0), trims)
        assert (outcome.searches[("dtrim_i", 0)][0], outcome.searches[("dtrim_i", 1)][0]) == ends


def test_rail_refuses_and_keeps_middle_codes():
    balances = {"dtrim_i": 7.5, "dtrim_q": 15.5, "strim_q": 7.5}
    calls = []

    def comparator(trim, chop, code, chosen):
        calls.append(trim.name)
        return comparator_for(balances)(trim, chop, code, chosen)

    outcome = search.calibrate(comparator)
    assert outcome.refused
    assert outcome.refused_by == "dtrim_q chop 0"
    assert outcome.codes == {"dtrim_i": 8, "dtrim_q": 8, "strim_q": 8}
    assert "strim_q" not in calls


def test_rail_from_offset_in_one_chop_state():
    balances = {"dtrim_i": 1.5, "dtrim_q": 7.5, "strim_q": 7.5}
    outcome = search.calibrate(comparator_for(balances, offset=2.0))
    assert outcome.refused
    assert outcome.refused_by.startswith("dtrim_i")


def test_later_trims_see_earlier_codes():
    seen = {}

    def comparator(trim, chop, code, chosen):
        seen.setdefault(trim.name, dict(chosen))
        return comparator_for({"dtrim_i": 5.5, "dtrim_q": 9.5, "strim_q": 7.5})(trim, chop, code, chosen)

    search.calibrate(comparator)
    assert seen["dtrim_i"] == {}
    assert seen["dtrim_q"] == {"dtrim_i": 5}
    assert seen["strim_q"] == {"dtrim_i": 5, "dtrim_q": 9}


def test_comparator_garbage_fails():
    with pytest.raises(ValueError):
        search.calibrate(lambda trim, chop, code, chosen: "high")
