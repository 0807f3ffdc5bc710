import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import pattern


def test_sine_from_rest_presets_once_then_drives():
    states = pattern.run(pattern.thd_level, 85)
    presets = [k for k, (_, _, preset) in enumerate(states) if preset]
    assert len(presets) == 1
    drives = [k for k, (_, drive, _) in enumerate(states) if drive]
    assert drives and drives[0] > presets[0] + 1
    assert all(drive for _, drive, _ in states[drives[0]:])


def test_switches_never_both_closed_and_no_drive_as_sw1_opens():
    _, level_at, end = pattern.merge_staircase()
    states = pattern.run(level_at, int(end / pattern.CONVERSION))
    for previous, current in zip(states, states[1:]):
        assert not (current[0] and current[1])
        if previous[0] and not current[0]:
            assert not current[1]


def test_long_stay_inside_releases_sw2():
    # 1 V for 30 conversions, then 0.23 V at the filter node, between T_NEAR and T_DRIVE
    inside = 0.23 / pattern.FILTER_GAIN

    def level_at(t):
        return 1.0 if t < 150e-6 else inside

    # the first inside sample is number 30; its code decides state 31
    states = pattern.run(level_at, 90)
    released = [k for k in range(31, 90) if not states[k][1]]
    assert released, "sw2 never opened"
    assert released[0] - 30 == pattern.RELEASE_AFTER
    assert not any(drive for _, drive, _ in states[released[0]:])


def test_saturated_sample_through_sw1_clears_the_hold():
    control = pattern.Control()
    for _ in range(6):
        control.step(0, (False, False, False))
    assert control.track

    # the code that opens sw1 was itself sampled through it, saturated
    control.step(6000, (True, False, False))
    assert not control.hold_valid
    track, drive, preset = control.step(6000, (False, False, False))
    assert preset and track and not drive


def test_saturated_sample_arriving_after_sw1_opened_clears_the_hold():
    control = pattern.Control()
    for _ in range(6):
        control.step(0, (False, False, False))
    control.step(3700, (True, False, False))
    assert control.hold_valid and not control.track
    track, drive, _ = control.step(6000, (True, False, False))
    assert not control.hold_valid and not drive
