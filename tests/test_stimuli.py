import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import stimuli


def test_staircase_steps_finely_near_the_low_range_edges():
    points, end = stimuli.merge_staircase()
    levels = [level for _, level in points]
    for before, after in zip(levels, levels[1:]):
        if max(abs(abs(before) - 0.25), abs(abs(after) - 0.25)) <= 0.1:
            assert abs(after - before) <= 0.04 + 1e-9
    assert sum(abs(abs(level) - 0.25) <= 0.1 for level in levels) >= 16
    assert max(levels) == 1.9 and min(levels) == -1.9
    assert end > points[-1][0]


def test_each_level_holds_at_least_six_conversions():
    points, end = stimuli.merge_staircase()
    starts = [start for start, _ in points[1:]] + [end]
    assert min(b - a for a, b in zip(starts, starts[1:])) >= 6 * stimuli.CONVERSION - 1e-12
