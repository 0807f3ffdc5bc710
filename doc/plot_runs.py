"""Datasheet curves from the folders of a signoff run.

python3 doc/plot_runs.py merge|noise PNG RUN_FOLDER
python3 doc/plot_runs.py thd PNG HOLD_FOLDER NOHOLD_FOLDER
"""

import os
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import merge, thd, wavefile

SIZE = (6.0, 3.4)


def merge_error(folder, axes):
    wave = wavefile.read(os.path.join(folder, "merge.txt"))
    record = merge.read_record(os.path.join(folder, "logic.txt"))
    time, source, ain, vcm, clock = wavefile.need(wave, "time", "source", "ain", "vcm", "clk")
    instants = merge.matching_edges(record[:, 0], wavefile.falling_edges(time, clock))
    vin = wavefile.at(time, ain - vcm, instants)
    low = record[:, 4].astype(bool)
    scored = merge.since_step(instants, merge.step_times(time, source)) >= merge.SCORE_AFTER
    error = merge.signed_errors(vin, record[:, 3], low)
    for mask, label, marker in ((low, "low range", "o"), (~low, "high range", "s")):
        axes.plot(vin[scored & mask], error[scored & mask], marker, markersize=3, label=label)
    axes.set_xlabel("input at ain against vcm (V)")
    axes.set_ylabel("merged code error (% of range full scale)")
    axes.legend()


def thd_spectrum(hold_folder, nohold_folder, axes):
    hold = wavefile.read(os.path.join(hold_folder, "thd_hold.txt"))
    nohold = wavefile.read(os.path.join(nohold_folder, "thd_nohold.txt"))
    for wave, label, offset in ((nohold, "without the hold", -0.15), (hold, "hold engaged", 0.15)):
        samples = thd.output_samples(wave)
        power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
        level = 10 * np.log10(power[1:] / power[1])
        harmonic = np.arange(1, len(power))
        axes.bar(harmonic + offset, level + 160, bottom=-160, width=0.3, label=label)
    axes.set_xticks(range(1, len(power), 2))
    axes.set_xlabel("harmonic of 5 kHz")
    axes.set_ylabel("dBc at out_high")
    axes.set_ylim(-160, 5)
    axes.legend()


def noise_spectrum(folder, axes):
    log = open(os.path.join(folder, "dr_noise.log")).read()
    for name in ("high", "low"):
        gain = float(re.search(rf"^gain_{name} = (\S+)", log, re.M)[1])
        data = np.loadtxt(os.path.join(folder, f"noise_{name}.txt"))
        axes.loglog(data[:, 0], 1e9 * np.sqrt(data[:, 1]) / gain, label=f"{name} range")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("held-node noise over dc gain (nV/rtHz)")
    axes.legend()


def main(kind, png, *folders):
    figure, axes = plt.subplots(figsize=SIZE)
    {"merge": merge_error, "thd": thd_spectrum, "noise": noise_spectrum}[kind](*folders, axes)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=100, metadata={"Source": f"doc/plot_runs.py {kind} {' '.join(folders)}"})


if __name__ == "__main__":
    main(*sys.argv[1:])
