import math

from ondaq import bench_ring


def test_modedet_misses_counts_disagreements_both_ways():
    groups = {"code reads": [{"mode": "fast", "modedet": 0}, {"mode": "fast", "modedet": 1}],
              "boundary run": [{"mode": "slow", "modedet": 1}, {"mode": "other", "modedet": 0}],
              "ramps": [{"mode": "none", "modedet": 1}]}
    assert bench_ring.modedet_misses(groups) == (2, 5)


def test_modedet_misses_counts_an_unread_level_or_mode_as_a_miss():
    groups = {"code reads": [{"mode": "unsettled", "modedet": 0}, {"mode": "fast", "modedet": None},
                             {"mode": "fast"}, {"modedet": 0}, {"mode": "fast", "modedet": 0}]}
    assert bench_ring.modedet_misses(groups) == (4, 5)


def test_modedet_misses_is_nan_for_an_empty_group():
    misses, reads = bench_ring.modedet_misses({"code reads": [{"mode": "fast", "modedet": 0}], "ramps": []})
    assert math.isnan(misses) and reads == 1
