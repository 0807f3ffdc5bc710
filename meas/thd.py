import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import merge, wavefile
from meas.wavefile import DataError

PERIOD = 200e-6
SAMPLES = 40
HOLD_DELAY = 1e-6
CLOCK_EDGE = 2e-9
SETTLE = 2e-6


def thd_dbc(values):
    if len(values) != SAMPLES:
        raise DataError(f"{len(values)} samples in the window, expected {SAMPLES}")
    return period_dbc(values)


def window_edges(time, clock):
    end = time[-1]
    edges = wavefile.falling_edges(time, clock)
    return edges[(edges >= end - PERIOD) & (edges + HOLD_DELAY <= end)]


def output_samples(wave):
    time, clock, output, vcm = wavefile.need(wave, "time", "clk", "out_high", "vcm")

    # the stand-in still tracks one clock edge ahead of the falling edge's midpoint, so this
    # is the value it samples, with every kick it has given out_high included
    return wavefile.at(time, output - vcm, window_edges(time, clock) - CLOCK_EDGE)


def held_samples(wave):
    time, clock, held, vcm = wavefile.need(wave, "time", "clk", "samp_high", "vcm")
    return wavefile.at(time, held - vcm, window_edges(time, clock) + HOLD_DELAY)


def nonlinear_mv(wave):
    time, clock, drive, sum_low, ain = wavefile.need(wave, "time", "clk", "drive", "sum_low", "ain")
    threshold = 0.5 * np.max(drive)
    if threshold <= 0:
        raise DataError("drive never rises")

    # at the sample instants, past the closing transient of SW2; the sampler's
    # own kick through the feedback capacitor decays long before them
    instants = wavefile.falling_edges(time, clock)
    driving = instants[(wavefile.at(time, drive, instants) > threshold)
                       & (wavefile.at(time, drive, instants - SETTLE) > threshold)]
    if len(driving) < 3:
        raise DataError("fewer than three samples with drive asserted")
    x = wavefile.at(time, ain, driving)
    y = wavefile.at(time, sum_low, driving)
    if np.ptp(x) == 0:
        raise DataError("ain does not move while driving")
    slope, offset = np.polyfit(x, y, 1)
    residual = y - (offset + slope * x)
    return 1e3 * np.ptp(residual)


def measure_hold(folder):
    hold = wavefile.read(os.path.join(folder, "thd_hold.txt"))
    return {
        "hold_dbc": thd_dbc(output_samples(hold)),
        "held_hold_dbc": thd_dbc(held_samples(hold)),
        "sum_low_nonlin_mv": nonlinear_mv(hold),
    }


def measure_nohold(folder):
    nohold = wavefile.read(os.path.join(folder, "thd_nohold.txt"))
    return {
        "nohold_dbc": thd_dbc(output_samples(nohold)),
        "held_nohold_dbc": thd_dbc(held_samples(nohold)),
    }


def periods_dbc(values, periods):
    """Harmonic power over the fundamental's, for a record of whole periods."""
    values = np.asarray(values, dtype=float)
    if periods < 1 or len(values) % periods or len(values) // periods < 8:
        raise DataError(f"{len(values)} samples do not hold {periods} whole periods")
    power = np.abs(np.fft.rfft(values - np.mean(values))) ** 2
    if power[periods] <= 0:
        raise DataError("the record holds no fundamental")
    harmonics = power[2 * periods::periods].sum()
    if harmonics <= 0:
        raise DataError("the record holds no harmonic power")
    return 10 * np.log10(harmonics / power[periods])


# merged code of other frequencies, from the logic's record
MERGED_LIMIT = 2 ** 18


def period_dbc(values):
    """THD of exactly one period of a sine, sampled a whole number of times, in dBc."""
    values = np.asarray(values, dtype=float)
    if len(values) < 8:
        raise DataError(f"{len(values)} samples, too few for one period")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    if power[1] <= 0 or np.argmax(power) != 1:
        raise DataError("the fundamental is not the first bin, so the window is not one period")
    harmonics = power[2:len(values) // 2].sum()
    if harmonics <= 0:
        raise DataError("no harmonic power")
    return 10 * np.log10(harmonics / power[1])


def merged_dbc(path, start, samples):
    """THD of the merged code in logic.txt over the samples taken from start on."""
    record = merge.read_record(path)
    instants, codes = record[:, 0], record[:, 3]
    if np.any((codes < -MERGED_LIMIT) | (codes >= MERGED_LIMIT)):
        raise DataError(f"{path}: a merged code outside 19 bits")
    window = (instants >= start) & (instants < start + samples * merge.CONVERSION)
    if window.sum() != samples:
        raise DataError(f"{path}: {window.sum()} conversions in the window, expected {samples}")
    return period_dbc(codes[window])


MEASURES = {"hold": measure_hold, "nohold": measure_nohold}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MEASURES:
        print("usage: thd.py hold|nohold", file=sys.stderr)
        sys.exit(2)
    sys.exit(wavefile.main(MEASURES[sys.argv[1]]))
