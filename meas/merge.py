import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import wavefile
from meas.wavefile import DataError

CONVERSION = 5e-6
FULL_SCALE = 1.6
CODES = 32768
LOW_GAIN = 6.4
HIGH_GAIN = 0.8
RANGE_RATIO = 8
T_DRIVE = 4096
T_USE = 3840
SCORE_AFTER = 2 * CONVERSION - 0.5e-6
ROUTE_AFTER = 22 * CONVERSION - 0.5e-6
LOW_SPAN = T_USE / T_DRIVE * 0.25
STEP = 1e-3
MIN_SCORED = 20
EDGE_WINDOW = 0.2e-6
RECORD_FIELDS = 8


def read_record(path):
    """The logic's record: sample time in ns, code_high, code_low, merged, range_low, track, preset, drive."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != RECORD_FIELDS:
                raise DataError(f"{path}:{number}: {len(fields)} fields, expected {RECORD_FIELDS}")
            try:
                sampled = float(fields[0]) * 1e-9
                values = [int(field) for field in fields[1:]]
            except ValueError:
                raise DataError(f"{path}:{number}: not a number")
            rows.append([sampled] + values)
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two conversions")
    data = np.array(rows, dtype=float)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: sample times do not rise")
    if not np.all(np.isin(data[:, 4], (0, 1))):
        raise DataError(f"{path}: range_low is not 0 or 1")
    return data


def matching_edges(sampled, edges):
    # the logic sees each sampling edge at its next clock, up to one clock period late
    index = np.searchsorted(edges, sampled, side="right") - 1
    if np.any(index < 0):
        raise DataError("a recorded sample comes before the first sampling edge")
    matched = edges[index]
    late = sampled - matched
    if np.any(late > EDGE_WINDOW):
        worst = np.argmax(late)
        raise DataError(f"recorded sample at {sampled[worst] * 1e6:.3f} us has no sampling edge within "
                        f"{EDGE_WINDOW * 1e9:.0f} ns before it")
    return matched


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


def merged_output(merged, range_low):
    """The merged code as the output voltage of the range it came from."""
    return merged / np.where(range_low, 1, RANGE_RATIO) * FULL_SCALE / CODES


def signed_errors(vin, merged, range_low):
    """Each merged sample's error against the input, in percent of its range's full scale."""
    gain = np.where(range_low, LOW_GAIN, HIGH_GAIN)
    return 100 * (merged_output(merged, range_low) + gain * vin) / FULL_SCALE


def score(instants, vin, merged, range_low, steps):
    low = np.asarray(range_low).astype(bool)
    since = since_step(instants, steps)
    scored = since >= SCORE_AFTER
    if np.count_nonzero(scored) < MIN_SCORED:
        raise DataError(f"{np.count_nonzero(scored)} scored samples, at least {MIN_SCORED} needed")

    errors = np.abs(signed_errors(vin, merged, low))
    misrouted = ~low & (since >= ROUTE_AFTER) & (np.abs(vin) < LOW_SPAN)
    errors[misrouted] = 100.0

    figures = {}
    for name, mask in (("low", low), ("high", ~low)):
        if not np.any(scored & mask):
            raise DataError(f"no scored sample in the {name} range")
        figures[f"error_{name}_pct"] = errors[scored & mask].max()
    worst = np.argmax(np.where(scored, errors, -1))
    figures["error_pct"] = errors[worst]
    figures["worst_time_us"] = instants[worst] * 1e6
    figures["misrouted"] = int(np.count_nonzero(misrouted & scored))
    figures["scored"] = int(np.count_nonzero(scored))
    return figures


def measure(folder):
    wave = wavefile.read(os.path.join(folder, "merge.txt"))
    record = read_record(os.path.join(folder, "logic.txt"))
    time, source, ain, vcm, clock, drive = wavefile.need(wave, "time", "source", "ain", "vcm", "clk", "drive")
    if np.max(drive) <= 0:
        raise DataError("drive never rises")
    instants = matching_edges(record[:, 0], wavefile.falling_edges(time, clock))
    vin = wavefile.at(time, ain - vcm, instants)
    return score(instants, vin, record[:, 3], record[:, 4], step_times(time, source))


if __name__ == "__main__":
    sys.exit(wavefile.main(measure))
