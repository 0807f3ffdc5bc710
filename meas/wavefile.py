import os
import sys

import numpy as np


class DataError(Exception):
    pass


def column_key(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read(path):
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise DataError(f"{path}: empty file or no header")
        keys = [column_key(name) for name in header]
        if keys[0] != "time":
            raise DataError(f"{path}: first column is {header[0]}, not time")
        if len(set(keys)) != len(keys):
            raise DataError(f"{path}: repeated column names")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(keys):
                raise DataError(f"{path}:{number}: {len(fields)} fields, expected {len(keys)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise DataError(f"{path}:{number}: not a number")
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: non-finite value")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise DataError(f"{path}: time runs backwards")

    # ngspice repeats a time point now and then; keep the later row
    data = data[np.concatenate((step > 0, [True]))]
    if len(data) < 2:
        raise DataError(f"{path}: fewer than two distinct times")
    return {key: data[:, index] for index, key in enumerate(keys)}


def need(wave, *names):
    missing = [name for name in names if name not in wave]
    if missing:
        raise DataError("missing column " + ", ".join(missing))
    return [wave[name] for name in names]


def falling_edges(time, clock):
    threshold = 0.5 * np.max(clock)
    if threshold <= 0:
        raise DataError("clock never rises")
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (clock[index] - threshold) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, values, instants):
    return np.interp(instants, time, values)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    return folder


def main(measure):
    try:
        figures = measure(run_dir())
    except DataError as error:
        print(f"{os.path.basename(sys.argv[0])}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
