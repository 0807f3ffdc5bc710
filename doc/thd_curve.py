import argparse
import hashlib
import os
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stimuli
from meas import thd, wavefile
from meas.wavefile import DataError

CONFIG = "curves/thd_curve.toml"
BENCH = "thd_curve"
RATE = round(1 / stimuli.CONVERSION)
GRID = 500
LOWEST = 500
HIGHEST = 5000
SLOW_CORNER = "ss_hot"

# half the lowest logic supply, so one threshold serves every corner
DRIVE_THRESHOLD = 0.8
DRAWN = ["pga_low", "pga_high", "sample_hold", "bias_gen"]
LEAVES = ["opamp", "rnet_high", "rnet_low", "hold_switch", "tgate_wide", "level_shifter"]
FACTS = ["commit", "core", "changed", "logic", "cpu_s"]
FACT_LINE = re.compile(r"^(commit|core|changed|logic|cpu_s) = (.+)$")
LOGIC = "build/cosim/channel_logic.vvp"

# what the runs simulate besides the curve's own deck and stimulus
CORE = ["rtl/merge_ctrl.sv", "spice", "layout", "cells", "benches/channel_logic.sv", "benches/channel.spice",
        "benches/logic.spice", "benches/sampler.spice", "benches/quantizer.spice"]


class CurveError(Exception):
    pass


def frequencies(lowest=LOWEST, highest=HIGHEST, grid=GRID):
    return [frequency for frequency in range(lowest, highest + 1, grid) if RATE % frequency == 0]


def samples_per_period(frequency):
    if frequency <= 0 or RATE % frequency:
        raise CurveError(f"{frequency} Hz puts no whole number of samples in a period at {RATE} S/s")
    return RATE // frequency


def points():
    return [(frequency, "tt") for frequency in frequencies()] + [(LOWEST, SLOW_CORNER)]


def running_order(chosen):
    # the longest points start at once, the others shortest first beside them
    longest = min(frequency for frequency, _ in chosen)
    return sorted(chosen, key=lambda point: (point[0] != longest, -point[0]))


def window(frequency):
    """Start and end of the analysed period, the second of the sine."""
    samples_per_period(frequency)
    start = stimuli.THD_START + 1 / frequency
    return start, start + 1 / frequency


def run_name(frequency, corner):
    return f"{corner}_{frequency}"


def run_folder(runs, frequency, corner):
    return os.path.join(runs, run_name(frequency, corner), "spec", BENCH, f"{corner}_frequency_{float(frequency)}")


def netlist(cells):
    """Whether a run's cells are the extracted core."""
    defined = set(re.findall(r"(?mi)^\.subckt\s+(\S+)", cells))
    missing = [cell for cell in DRAWN if cell not in defined]
    leaves = [cell for cell in LEAVES if cell in defined]
    if missing or leaves:
        raise CurveError(f"not the extracted core: missing {missing}, schematic leaves {leaves}")
    return "extracted core"


def measure(folder, frequency):
    samples = samples_per_period(frequency)
    start, end = window(frequency)
    wave = wavefile.read(os.path.join(folder, "thd_curve.txt"))
    time, clock, output, vcm, drive = wavefile.need(wave, "time", "clk", "out_high", "vcm", "drive")
    if time[-1] < end:
        raise DataError(f"the record ends at {time[-1] * 1e6:.1f} us, before the window's end")

    edges = wavefile.falling_edges(time, clock)
    edges = edges[(edges >= start) & (edges < end)]
    if len(edges) != samples:
        raise DataError(f"{len(edges)} sampling edges in the window, expected {samples}")

    # out_high as the stand-in samples it, as the thd bench reads it
    values = wavefile.at(time, output - vcm, edges - thd.CLOCK_EDGE)
    driven = wavefile.at(time, drive, edges) > DRIVE_THRESHOLD

    # the largest sample of everything but the fundamental
    spectrum = np.fft.rfft(values - values.mean())
    fundamental = np.zeros_like(spectrum)
    fundamental[1] = spectrum[1]
    residual = values - values.mean() - np.fft.irfft(fundamental, samples)
    worst = np.argmax(np.abs(residual))

    return {
        "samples": samples,
        "out_high_dbc": thd.period_dbc(values),
        "merged_dbc": thd.merged_dbc(os.path.join(folder, "logic.txt"), start, samples),
        "driven": int(driven.sum()),
        "worst_uv": 1e6 * residual[worst],
        "worst_us": 1e6 * edges[worst],
        "worst_driven": bool(driven[worst]),
    }


def run_facts(path):
    """Commit, its core, uncommitted changes to the core, compiled logic and CPU seconds of one run."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file")
    facts = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = FACT_LINE.match(line.strip())
            if not match or match[1] in facts:
                raise CurveError(f"{path}:{number}: not one of {', '.join(FACTS)} given once")
            facts[match[1]] = match[2]
    if sorted(facts) != sorted(FACTS):
        raise CurveError(f"{path}: holds {', '.join(sorted(facts)) or 'nothing'}, expected {', '.join(FACTS)}")
    try:
        facts["cpu_s"] = float(facts["cpu_s"])
    except ValueError:
        raise CurveError(f"{path}: cpu_s is not a number: {facts['cpu_s']}")
    if not np.isfinite(facts["cpu_s"]) or facts["cpu_s"] <= 0:
        raise CurveError(f"{path}: cpu_s is {facts['cpu_s']}")
    for name, size in (("commit", "7,40"), ("core", "16"), ("logic", "16")):
        if not re.fullmatch(f"[0-9a-f]{{{size}}}", facts[name]):
            raise CurveError(f"{path}: {name} is not a hash: {facts[name]}")
    return facts


def git(*arguments):
    result = subprocess.run(["git", "--no-optional-locks", *arguments], capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise CurveError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout


def logic_hash(path):
    """Hash of the compiled logic that d_cosim loads, without the addresses that differ between compilations."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        text = re.sub(r"0x[0-9a-f]+", "", handle.read())
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def core_hash(revision):
    """Hash of the core's files at a commit, so that runs on commits that leave the core alone agree."""
    objects = git("rev-parse", *[f"{revision}:{path}" for path in CORE])
    return hashlib.sha256(objects.encode()).hexdigest()[:16]


def source():
    revision = git("rev-parse", "--short", "HEAD").strip()
    changed = sorted(line[3:] for line in git("status", "--porcelain", "--", *CORE).splitlines())
    return revision, core_hash(revision), " ".join(changed) or "none", logic_hash(os.path.join(ROOT, LOGIC))


def simulate(runs, point):
    frequency, corner = point
    name = run_name(frequency, corner)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--at", f"frequency={frequency}",
               "-j", "1", "--out", os.path.join(runs, name)]
    revision, core, changed, logic = source()
    with open(os.path.join(runs, f"{name}.log"), "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)

        # wait4 gives the run's own CPU time, ngspice's and the extraction's, while others run beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(os.path.join(runs, f"{name}.run"), "w") as handle:
        handle.write(f"commit = {revision}\ncore = {core}\nchanged = {changed}\nlogic = {logic}\n"
                     f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}\n")
    if process.returncode != 0:
        raise CurveError(f"{' '.join(command)} exited with {process.returncode}, see {log.name}")


def run_all(runs, chosen, jobs):
    os.makedirs(runs, exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, runs, point) for point in running_order(chosen)]
    failures = [str(future.exception()) for future in futures if future.exception()]
    if failures:
        raise CurveError("\n".join(failures))


def collect(runs, chosen):
    rows = []
    for frequency, corner in chosen:
        folder = run_folder(runs, frequency, corner)
        cells = os.path.join(folder, "cells.spice")
        if not os.path.isfile(cells):
            raise CurveError(f"{cells}: no such file")
        with open(cells) as handle:
            netlist(handle.read())
        row = measure(folder, frequency)
        row.update(run_facts(os.path.join(runs, f"{run_name(frequency, corner)}.run")))
        row.update(frequency=frequency, corner=corner)
        rows.append(row)
    sources = {(row["core"], row["changed"], row["logic"]) for row in rows}
    if len(sources) != 1:
        raise CurveError(f"the runs come from {len(sources)} different sources: {sorted(sources)}")
    return rows


def commits(rows):
    names = list(dict.fromkeys(row["commit"] for row in rows))
    if len(names) == 1:
        text = f"commit {names[0]}"
    else:
        text = f"commits {', '.join(names[:-1])} and {names[-1]}, which hold the same core and logic"
    if rows[0]["changed"] != "none":
        text += " with uncommitted changes to " + ", ".join(f"``{path}``" for path in rows[0]["changed"].split())
    return text


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 88).splitlines() + [""]


def record(rows):
    lines = [
        ".. Generated by doc/thd_curve.py through make thd_curve. Do not edit by hand.",
        "",
        "THD against frequency",
        "=====================",
        "",
    ]
    lines += paragraph(f"""
        The curve gives the THD of a {stimuli.THD_AMPLITUDE} V sine from the source through the external
        1 kOhm and 1 nF filter, with the hold engaged under ``merge_ctrl`` and its calibration running,
        as the channel ships. Every figure is from the extracted core, on {commits(rows)}.""")
    lines += paragraph(f"""
        Each point is one run of ``signoff sim {CONFIG} {BENCH} --corner CORNER --at frequency=HZ``.
        The source rests at ``vcm`` for 25 us, the sine settles for one period, and the next period is
        analysed. Only frequencies on a {GRID / 1e3:g} kHz grid that put a whole number of samples in a
        period at {RATE / 1e3:g} kS/s are used, so no window is applied.""")
    lines += paragraph("""
        ``out_high`` is read just before each sampling edge, as the ``thd`` bench reads it. The merged
        code is the logic's own, one code a conversion from its record. Its THD stays near -84 dBc
        because the ADC stand-in's own charge injection sets the second harmonic of the held value from
        which the high range's code is taken, so the channel's own figure is the one at ``out_high``.
        The kit's model leaves out the poly resistors' voltage coefficient, so neither figure holds the
        resistors' own nonlinearity.""")
    lines += paragraph("""
        The largest residual is the sample at ``out_high`` furthest from the fundamental, given with
        the time at which it was taken and the state of SW2 then. The CPU time is that of the whole
        run, extraction included.""")
    lines += [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Frequency (kHz)",
        "     - Corner",
        "     - ``out_high`` (dBc)",
        "     - Merged code (dBc)",
        "     - Samples with SW2 closed",
        "     - Largest residual (uV)",
        "     - At (us)",
        "     - CPU time (s)",
    ]
    for row in rows:
        lines += [
            f"   * - {row['frequency'] / 1e3:g}",
            f"     - {row['corner']}",
            f"     - {row['out_high_dbc']:.1f}",
            f"     - {row['merged_dbc']:.1f}",
            f"     - {row['driven']} of {row['samples']}",
            f"     - {row['worst_uv']:+.1f}",
            f"     - {row['worst_us']:.1f} ({'SW2 closed' if row['worst_driven'] else 'SW2 open'})",
            f"     - {row['cpu_s']:.0f}",
        ]
    lines += [
        "",
        ".. figure:: thd_curve.png",
        "",
        f"   THD against frequency for a {stimuli.THD_AMPLITUDE} V sine with the hold engaged,",
        "   extracted core.",
    ]
    return "\n".join(lines) + "\n"


def plot(rows, path):
    # matplotlib only here, because ci installs numpy and pytest alone
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.0))
    for corner, marker in (("tt", "o"), (SLOW_CORNER, "s")):
        chosen = [row for row in rows if row["corner"] == corner]
        if not chosen:
            continue
        kilohertz = [row["frequency"] / 1e3 for row in chosen]
        axes.plot(kilohertz, [row["out_high_dbc"] for row in chosen], marker + "-", label=f"out_high, {corner}")
        axes.plot(kilohertz, [row["merged_dbc"] for row in chosen], marker + "--", label=f"merged code, {corner}")
    axes.set_xscale("log")
    axes.minorticks_off()
    ticks = sorted({row["frequency"] / 1e3 for row in rows})
    axes.set_xticks(ticks)
    axes.set_xticklabels([f"{tick:g}" for tick in ticks])
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("THD (dBc)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def parse_point(text):
    try:
        frequency, corner = text.split("@")
        return int(frequency), corner
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text}: expected HZ@CORNER")


def main(argv):
    parser = argparse.ArgumentParser(description="thd against frequency on the extracted core")
    parser.add_argument("--runs", default="build/thd_curve", help="folder of the signoff runs")
    parser.add_argument("--record", default="doc/thd_curve.rst")
    parser.add_argument("--plot", default="doc/thd_curve.png")
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, one core each")
    parser.add_argument("--only", type=parse_point, action="append", help="this HZ@CORNER alone, without the record")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --runs")
    options = parser.parse_args(argv)
    try:
        chosen = points()
        selected = options.only or chosen
        for point in selected:
            if point not in chosen:
                raise CurveError(f"{point[0]}@{point[1]} is not a point of the curve")
        if not options.reuse:
            run_all(options.runs, selected, options.jobs)
        rows = collect(options.runs, selected)
        for row in rows:
            print(f"{row['frequency']} Hz {row['corner']}: out_high {row['out_high_dbc']:.2f} dBc, "
                  f"merged code {row['merged_dbc']:.2f} dBc, SW2 closed at {row['driven']} of {row['samples']}, "
                  f"{row['cpu_s']:.0f} CPU-s")
        if options.only:
            return 0
        text = record(rows)
    except (CurveError, DataError) as error:
        print(f"thd_curve.py: {error}", file=sys.stderr)
        return 1
    with open(options.record, "w") as handle:
        handle.write(text)
    plot(rows, options.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
