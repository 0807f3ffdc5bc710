"""Stimuli and the timed range-select pattern, from ideal high-range codes."""

import argparse
import math
import sys

CONVERSION = 5e-6
FIRST_SAMPLE = 2.5e-6
STEP_DELAY = 0.3e-6
STROBE_DELAY = 1.0e-6
BREAK_DELAY = 0.3e-6
EDGE = 2e-9
SOURCE_EDGE = 10e-9
CODES_PER_VOLT = 32768 / 2.0
FILTER_GAIN = 13.33 / 14.38

T_NEAR = 3584
T_DRIVE = 4096
T_SAT = 4500
SETTLE_COUNT = 4
REFRESH_AFTER = 4
RELEASE_AFTER = 16


def instant(k):
    return FIRST_SAMPLE + k * CONVERSION


class Control:
    def __init__(self):
        self.previous = None
        self.settled = 0
        self.track = False
        self.drive = False
        self.hold_valid = False
        self.tracked = 0
        self.open_in_band = 0
        self.inside_while_driving = 0
        self.level_only = False

    def step(self, code, sampled):
        """sampled: (track, drive, preset) in force when this code's sample was taken."""
        track_then, drive_then, preset_then = sampled
        magnitude = abs(code)
        previous = code if self.previous is None else self.previous
        self.previous = code
        predicted = magnitude + 2 * abs(code - previous)

        # settle count
        if magnitude < T_DRIVE and not drive_then:
            self.settled += 1
        else:
            self.settled = 0
        low_valid = self.settled >= SETTLE_COUNT

        # a saturated sample taken through sw1 spoils the hold
        spoiled = magnitude >= T_SAT and track_then and not preset_then
        if spoiled:
            self.hold_valid = False

        # sw2 released after a long stay inside, slope ignored until |c| reaches T_DRIVE
        if self.drive and magnitude < T_DRIVE:
            self.inside_while_driving += 1
        else:
            self.inside_while_driving = 0
        if self.inside_while_driving >= RELEASE_AFTER:
            self.level_only = True
            self.inside_while_driving = 0
        if magnitude >= T_DRIVE:
            self.level_only = False

        # sw1
        preset = False
        track = low_valid and predicted < T_NEAR
        if low_valid and not track and not self.drive and magnitude < T_DRIVE:
            self.open_in_band += 1
            if self.open_in_band > REFRESH_AFTER:
                track = True
                self.open_in_band = 0
        else:
            self.open_in_band = 0
        if not self.hold_valid and not low_valid and magnitude >= T_SAT and not self.track:
            # outside without a hold: charge the hold from vcm for one conversion
            track = preset = True

        opened = self.track and not track
        if opened and self.tracked >= 1 and not spoiled:
            self.hold_valid = True
        self.tracked = self.tracked + 1 if track else 0

        # sw2
        demand = magnitude if self.level_only else predicted
        if track or opened or not self.hold_valid:
            drive = False
        elif demand >= T_DRIVE:
            drive = True
        elif demand < T_NEAR or self.level_only:
            drive = False
        else:
            drive = self.drive

        self.track, self.drive = track, drive
        return track, drive, preset


def run(level, conversions):
    """States per conversion; state k is in force from strobe k on."""
    control = Control()
    states = [(False, False, False)]
    for k in range(conversions):
        code = round(-level(instant(k)) * FILTER_GAIN * CODES_PER_VOLT)
        sampled = states[k - 1] if k >= 1 else states[0]
        states.append(control.step(code, sampled))
    return states


def switch_points(states, which):
    points = []
    for k, state in enumerate(states):
        on = state[which]
        # sw1 opens before sw2 closes and sw2 opens before sw1 closes
        points.append((instant(k) + STROBE_DELAY + (BREAK_DELAY if on else 0.0), 1 if on else 0))
    return points


def pwl_lines(name, node, points, scale):
    lines = [f"{name} {node} 0 pwl("]
    last = None
    for time, level in points:
        if level == last:
            continue
        if last is None:
            lines.append(f"+ 0 {{{level}*{scale}}}")
        else:
            lines.append(f"+ {time:.9g} {{{last}*{scale}}} {time + EDGE:.9g} {{{level}*{scale}}}")
        last = level
    lines.append("+ )")
    return lines


def write_controls(states, handle, scale="vdd_logic"):
    for which, name, node in ((0, "vtrack", "track_src"), (1, "vdrive", "drive_src"), (2, "vpreset", "preset_src")):
        handle.write("\n".join(pwl_lines(name, node, switch_points(states, which), scale)) + "\n")


def merge_levels():
    near = [0.37, 0.33, 0.29, 0.25, 0.21, 0.17]
    up = [-1.9, -1.5, -1.1, -0.7] + [-v for v in near] + [-0.09, 0.0, 0.09] + near[::-1] + [0.7, 1.1, 1.5, 1.9]
    down = up[-2::-1]
    dwell = [1] * len(up) + [5 if level == 0.25 else 1 for level in down]
    return up + down, dwell


def merge_staircase():
    """Source steps as (start, level) from 0 V at rest, the level at a time, and the end."""
    levels, dwell = merge_levels()
    points = [(0.0, 0.0)]
    time = instant(5) + STEP_DELAY
    for level, count in zip(levels, dwell):
        points.append((time, level))
        time += 6 * count * CONVERSION

    def level_at(t):
        return [value for start, value in points if start <= t][-1]

    return points, level_at, time


def write_merge(handle):
    points, level_at, end = merge_staircase()
    lines = [f"* merge staircase of {len(points) - 1} levels, {end * 1e6:.1f} us", "vsrc src_ideal 0 pwl(", "+ 0 2.5"]
    last = 0.0
    for start, value in points[1:]:
        lines.append(f"+ {start:.9g} {2.5 + last:.4f} {start + SOURCE_EDGE:.9g} {2.5 + value:.4f}")
        last = value
    lines.append("+ )")
    handle.write("\n".join(lines) + "\n")
    write_controls(run(level_at, int(math.ceil(end / CONVERSION))), handle)
    handle.write(f".param stop_time={end:.9g}\n")


THD_START = 25e-6
THD_AMPLITUDE = 1.9
THD_FREQUENCY = 5e3


def thd_level(t):
    if t < THD_START:
        return 0.0
    return THD_AMPLITUDE * math.sin(2 * math.pi * THD_FREQUENCY * (t - THD_START))


def write_thd(handle):
    end = THD_START + 2 / THD_FREQUENCY
    handle.write(f"vsrc src_ideal 0 sin(2.5 {THD_AMPLITUDE} {THD_FREQUENCY} {THD_START})\n")
    # hold_on = 0 runs the same record with the hold never engaged
    write_controls(run(thd_level, int(math.ceil(end / CONVERSION))), handle, "vdd_logic*hold_on")
    handle.write(f".param stop_time={end:.9g}\n")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["merge", "thd"])
    parser.add_argument("output")
    options = parser.parse_args(argv)
    with open(options.output, "w") as handle:
        {"merge": write_merge, "thd": write_thd}[options.bench](handle)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
