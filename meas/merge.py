import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import wavefile
from meas.wavefile import DataError

CONVERSION = 5e-6
HOLD_DELAY = 1e-6
FULL_SCALE = 1.6
CODES = 32768
GAIN = {"low": 6.4, "high": 0.8}
T_DRIVE = 4096
T_USE = 3840
SETTLE_COUNT = 4
SCORE_AFTER = 2 * CONVERSION - 0.5e-6
ROUTE_AFTER = 22 * CONVERSION - 0.5e-6
LOW_SPAN = T_USE / T_DRIVE * 0.25
STEP = 1e-3
MIN_SCORED = 20


def code(held):
    return np.clip(np.round(held / FULL_SCALE * CODES), -CODES, CODES - 1).astype(int)


def choose_ranges(code_high, code_low, driving):
    ranges = []
    count = 0
    for c, low, drive in zip(code_high, code_low, driving):
        count = count + 1 if abs(c) < T_DRIVE and not drive else 0
        clipped = low <= -CODES or low >= CODES - 1
        usable = count >= SETTLE_COUNT and abs(c) < T_USE and not clipped
        ranges.append("low" if usable else "high")
    return ranges


def step_times(time, source):
    # the start of the record counts as a step
    jumps = np.nonzero(np.abs(np.diff(source)) > STEP)[0]
    return np.concatenate(([time[0]], time[jumps + 1]))


def since_step(instants, steps):
    since = np.full(len(instants), np.inf)
    for index, instant in enumerate(instants):
        before = steps[steps <= instant]
        if len(before):
            since[index] = instant - before[-1]
    return since


def score(instants, vin, held_high, held_low, driving, steps):
    code_high, code_low = code(held_high), code(held_low)
    ranges = choose_ranges(code_high, code_low, driving)
    since = since_step(instants, steps)
    scored = since >= SCORE_AFTER
    if np.count_nonzero(scored) < MIN_SCORED:
        raise DataError(f"{np.count_nonzero(scored)} scored samples, at least {MIN_SCORED} needed")

    errors = np.zeros(len(instants))
    misrouted = np.zeros(len(instants), dtype=bool)
    for index, used in enumerate(ranges):
        held = held_low[index] if used == "low" else held_high[index]
        errors[index] = 100 * abs(held + GAIN[used] * vin[index]) / FULL_SCALE
        misrouted[index] = (used == "high" and since[index] >= ROUTE_AFTER
                            and abs(vin[index]) < LOW_SPAN)
    errors[misrouted] = 100.0

    figures = {}
    for used in ("low", "high"):
        mask = scored & (np.array(ranges) == used)
        if not np.any(mask):
            raise DataError(f"no scored sample in the {used} range")
        figures[f"error_{used}_pct"] = errors[mask].max()
    worst = np.argmax(np.where(scored, errors, -1))
    figures["error_pct"] = errors[worst]
    figures["worst_time_us"] = instants[worst] * 1e6
    figures["misrouted"] = int(np.count_nonzero(misrouted & scored))
    figures["scored"] = int(np.count_nonzero(scored))
    return figures


def measure(folder):
    wave = wavefile.read(os.path.join(folder, "merge.txt"))
    time, source, ain, vcm, clock, high, low, drive = wavefile.need(
        wave, "time", "src", "ain", "vcm", "clk", "samp_high", "samp_low", "drive")
    if np.max(drive) <= 0:
        raise DataError("drive never rises")
    edges = wavefile.falling_edges(time, clock)
    edges = edges[edges + HOLD_DELAY <= time[-1]]
    vin = wavefile.at(time, ain - vcm, edges)
    held_high = wavefile.at(time, high - vcm, edges + HOLD_DELAY)
    held_low = wavefile.at(time, low - vcm, edges + HOLD_DELAY)
    driving = wavefile.at(time, drive, edges) > 0.5 * np.max(drive)
    return score(edges, vin, held_high, held_low, driving, step_times(time, source))


if __name__ == "__main__":
    sys.exit(wavefile.main(measure))
