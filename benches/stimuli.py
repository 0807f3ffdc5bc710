"""Source stimuli of the merge and thd benches."""

import argparse
import sys

CONVERSION = 5e-6
FIRST_SAMPLE = 2.5e-6
STEP_DELAY = 0.3e-6
SOURCE_EDGE = 10e-9


def instant(k):
    return FIRST_SAMPLE + k * CONVERSION


def merge_levels():
    near = [0.37, 0.33, 0.29, 0.25, 0.21, 0.17]
    up = [-1.9, -1.5, -1.1, -0.7] + [-v for v in near] + [-0.09, 0.0, 0.09] + near[::-1] + [0.7, 1.1, 1.5, 1.9]
    down = up[-2::-1]
    dwell = [1] * len(up) + [5 if level == 0.25 else 1 for level in down]
    return up + down, dwell


def merge_staircase():
    """Source steps as (start, level) from 0 V at rest, and the end."""
    levels, dwell = merge_levels()
    points = [(0.0, 0.0)]
    time = instant(5) + STEP_DELAY
    for level, count in zip(levels, dwell):
        points.append((time, level))
        time += 6 * count * CONVERSION
    return points, time


def write_merge(handle):
    points, end = merge_staircase()
    lines = [f"* merge staircase of {len(points) - 1} levels, {end * 1e6:.1f} us", "vsrc src_ideal 0 pwl(", "+ 0 2.5"]
    last = 0.0
    for start, value in points[1:]:
        lines.append(f"+ {start:.9g} {2.5 + last:.4f} {start + SOURCE_EDGE:.9g} {2.5 + value:.4f}")
        last = value
    lines.append("+ )")
    handle.write("\n".join(lines) + "\n")
    handle.write(f".param stop_time={end:.9g}\n")


THD_START = 25e-6
THD_AMPLITUDE = 1.9
THD_FREQUENCY = 5e3


def write_thd(handle):
    end = THD_START + 2 / THD_FREQUENCY
    handle.write(f"vsrc src_ideal 0 sin(2.5 {THD_AMPLITUDE} {THD_FREQUENCY} {THD_START})\n")
    handle.write(f".param stop_time={end:.9g}\n")


# the same sine at the frequency that each run sets; the tail lets the codes of the
# last period's samples leave the logic, one conversion after each sample
CURVE_TAIL = 2 * CONVERSION


def write_thd_curve(handle):
    handle.write(f"vsrc src_ideal 0 sin(2.5 {THD_AMPLITUDE} {{frequency}} {THD_START})\n")
    handle.write(f".param stop_time={{{THD_START} + 2 / frequency + {CURVE_TAIL}}}\n")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["merge", "thd", "thd_curve"])
    parser.add_argument("output")
    options = parser.parse_args(argv)
    with open(options.output, "w") as handle:
        {"merge": write_merge, "thd": write_thd, "thd_curve": write_thd_curve}[options.bench](handle)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
