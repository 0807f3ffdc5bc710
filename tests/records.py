import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CONVERSION = 5e-6
STEP = 0.1e-6


def clock(time, high=5.0):
    phase = np.mod(time, CONVERSION)
    return np.where(phase < 2.5e-6, high, 0.0)


def sample_instants(time):
    return np.arange(2.5e-6, time[-1], CONVERSION)


def held_wave(time, values, instants, other=None):
    wave = np.zeros_like(time) if other is None else other.copy()
    for instant, value in zip(instants, values):
        wave[(time >= instant) & (time < instant + CONVERSION)] = value
    return wave


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_script(name, folder, *arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "meas", name), *arguments],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines()}


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
