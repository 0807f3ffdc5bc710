import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import dr
from meas.wavefile import DataError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "nevrange_model.sv")
LEVELS_TOP = os.path.join(ROOT, "model", "levels_tb.sv")
POLES_TOP = os.path.join(ROOT, "model", "poles_tb.sv")
BLOCKS_DECK = os.path.join(ROOT, "model", "blocks.sp")
CHANNEL_DECK = os.path.join(ROOT, "model", "channel.sp")

# source levels about vcm, the same two points as the channel deck's 2.3 V and 2.7 V
LEVELS = (-0.2, 0.2)

# the ADC's 45 uV rms stays in, and 400 conversions a level average it to a small part of a code
CONVERSIONS = 400
SETTLE = 10
SEED = 1
FULL_SCALE = 1.6
CODES = 32768
R_SOURCE = 50.0
R_FILTER = 1e3
LINEAR_INPUT = 1e-3
ADC_NOISE = 45e-6

# each range's pole in the model, from its phase lag behind ain for a small sine
# well below the pole, over whole periods once the start has died away
MODEL_STEP = 100e-9
POLE_FREQUENCY = 50e3
POLE_AMPLITUDE = 0.02
POLE_SETTLE = 5
POLE_PERIODS = 20

BLOCK_FIGURES = ("r_in_high", "r_in_low", "r_fb_high", "r_fb_low", "c_fb_high", "c_fb_low", "gbw_high",
                 "gbw_low", "r_track", "r_drive", "offset_f1", "offset_f2")
CHANNEL_FIGURES = ("gain_high", "gain_low", "offset_high", "offset_low", "pole_high", "pole_low", "c_hold",
                   "leakage_top", "leakage_bottom")
SWEEP_COLUMNS = ("out_high_rel", "in_high", "out_low_rel", "in_low")
RANGES = ("high", "low")


class BenchError(Exception):
    pass


def figures(text, names):
    """The values printed as 'name = number' for each of names; each must appear once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S*)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise BenchError(f"{match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"{match[1]} = {match[2]!r} is no number") from None
        if not math.isfinite(value):
            raise BenchError(f"{match[1]} is {value}")
        found[match[1]] = value
    if missing := [name for name in names if name not in found]:
        raise BenchError("not printed: " + ", ".join(missing))
    return found


def read_sweep(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"sweep {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise BenchError(f"sweep {path} has fewer than two rows")
    names = lines[0]
    if any(len(row) != len(names) for row in lines[1:]):
        raise BenchError(f"sweep {path} has rows of another width than its header")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise BenchError(f"sweep {path} holds a value that is no number") from None
    if not np.all(np.isfinite(data)):
        raise BenchError(f"sweep {path} holds a value that is not finite")
    columns = dict(zip(names, data.T))
    if missing := [name for name in SWEEP_COLUMNS if name not in columns]:
        raise BenchError(f"sweep {path} lacks " + ", ".join(missing))
    return columns


def transfer(output, differential, points):
    """Differential input at each output level, inside the op-amp's linear part."""
    linear = np.abs(differential) < LINEAR_INPUT
    if linear.sum() < 3:
        raise BenchError("the op-amp sweep has no linear part")
    order = np.argsort(output[linear])
    out, vid = output[linear][order], differential[linear][order]
    if np.any(np.diff(out) <= 0):
        raise BenchError("the op-amp's output is not monotonic in its linear part")
    for point in points:
        if not out[0] <= point <= out[-1]:
            raise BenchError(f"output {point:.4g} V lies outside the op-amp's linear part")
    return np.interp(points, out, vid)


def swing(output):
    """Highest and lowest output, which both ends of the sweep must have reached."""
    step = np.abs(np.diff(output))
    if max(step[0], step[-1]) > 0.1 * np.median(step):
        raise BenchError("the op-amp sweep does not reach both of the output's limits")
    return float(output.max()), float(output.min())


def parameters(blocks, sweep, channel):
    """The model's parameters from the block figures, for the model's own DC points."""
    params = {name: blocks[name] for name in ("r_in_high", "r_fb_high", "c_fb_high", "r_in_low", "r_fb_low",
                                              "c_fb_low", "gbw_high", "gbw_low", "offset_f1", "offset_f2",
                                              "r_track", "r_drive")}
    parallel = 1 / (1 / blocks["r_in_high"] + 1 / blocks["r_in_low"])
    ain = np.array(LEVELS) * parallel / (R_SOURCE + R_FILTER + parallel)
    for name in RANGES:
        ratio = blocks[f"r_fb_{name}"] / blocks[f"r_in_{name}"]
        out = sweep[f"out_{name}_rel"]
        points = np.array([-ratio * ain[0], -ratio * ain[1], 0.0])
        vid = transfer(out, sweep[f"in_{name}"], points)
        if vid[1] == vid[0]:
            raise BenchError(f"the {name} op-amp's input does not move over its output span")
        params[f"a0_{name}"] = (points[1] - points[0]) / (vid[1] - vid[0])
        if params[f"a0_{name}"] <= 0:
            raise BenchError(f"the {name} op-amp's open-loop gain is not positive")
        params[f"offset_{name}"] = -vid[2] * (1 + 1 / ratio)
    params["out_max"], params["out_min"] = swing(sweep["out_low_rel"])
    for name in RANGES:
        params[f"pole_{name}"] = channel[f"pole_{name}"]
    leakage = max(channel["leakage_top"], channel["leakage_bottom"], key=abs)
    params["c_hold"] = channel["c_hold"]
    params["droop_rate"] = leakage / channel["c_hold"]
    params["noise_high_ain"] = 0.0
    params["noise_low_ain"] = 0.0
    params["seed"] = SEED
    return params


def read_wave(text, samples):
    """ain, out_high and out_low of the poles bench, one row a model step."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("wave"):
            continue
        words = line.split()
        try:
            row = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"garbled wave line: {line!r}") from None
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise BenchError(f"garbled wave line: {line!r}")
        rows.append(row)
    if len(rows) != samples:
        raise BenchError(f"the poles bench gave {len(rows)} rows, expected {samples}")
    return np.array(rows).T


def phase(signal, frequency, step):
    """Phase of a sine at frequency, fitted with its mean over the record."""
    time = step * np.arange(len(signal))
    basis = np.column_stack([np.sin(2 * math.pi * frequency * time), np.cos(2 * math.pi * frequency * time),
                             np.ones_like(time)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    if math.hypot(sine, cosine) == 0:
        raise BenchError("no sine in the record")
    return math.atan2(cosine, sine)


def response_pole(ain, out, frequency, step):
    """First-order pole of an inverting range from the output's lag behind ain."""
    lag = (phase(ain, frequency, step) - phase(-out, frequency, step)) % (2 * math.pi)
    if not 0 < lag < math.pi / 2:
        raise BenchError(f"the output's lag behind ain is {math.degrees(lag):.2f} deg, not that of one pole")
    return frequency / math.tan(lag)


def model_poles(text):
    ain, out_high, out_low = read_wave(text, POLE_PERIODS * round(1 / (POLE_FREQUENCY * MODEL_STEP)))
    return {"high": response_pole(ain, out_high, POLE_FREQUENCY, MODEL_STEP),
            "low": response_pole(ain, out_low, POLE_FREQUENCY, MODEL_STEP)}


def write_parameters(path, params):
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} {value}\n" if name == "seed" else f"{name} {value:.9e}\n")


def read_records(text, conversions):
    """Mean ain and codes at each level, from the levels bench's record lines."""
    records = {0: [], 1: []}
    for line in text.splitlines():
        if not line.startswith("record"):
            continue
        words = line.split()
        try:
            level, ain, high, low = int(words[1]), float(words[2]), int(words[3]), int(words[4])
        except (IndexError, ValueError):
            raise BenchError(f"garbled record: {line!r}") from None
        if len(words) != 5 or level not in records or not math.isfinite(ain):
            raise BenchError(f"garbled record: {line!r}")
        if not (-CODES <= high < CODES and -CODES <= low < CODES):
            raise BenchError(f"code out of range: {line!r}")
        records[level].append((ain, high, low))
    for level, rows in records.items():
        if len(rows) != conversions:
            raise BenchError(f"level {level} has {len(rows)} records, expected {conversions}")
    return [np.mean(np.array(records[level], dtype=float), axis=0) for level in (0, 1)]


def model_figures(means):
    """Gain and offset of each range, from ain to code in volts, at the two levels."""
    (ain0, high0, low0), (ain1, high1, low1) = means
    if ain1 == ain0:
        raise BenchError("ain did not move between the levels")
    found = {}
    for name, code0, code1 in (("high", high0, high1), ("low", low0, low1)):
        out0, out1 = code0 * FULL_SCALE / CODES, code1 * FULL_SCALE / CODES
        gain = (out1 - out0) / (ain1 - ain0)
        if gain == 0:
            raise BenchError(f"the model's {name} range does not respond")
        found[f"gain_{name}"] = gain
        found[f"offset_{name}"] = ain0 - out0 / gain
    return found


def closed_loop(r_in, r_fb, a0):
    """Inverting gain with the op-amp's finite open-loop gain."""
    beta = r_in / (r_in + r_fb)
    return -(r_fb / r_in) / (1 + 1 / (a0 * beta))


def corner_parameters(folder):
    """The model's parameters from the block and channel runs at the corner, and the channel's figures."""
    blocks = figures(simulate(BLOCKS_DECK, folder, "blocks"), BLOCK_FIGURES)
    sweep = read_sweep(os.path.join(folder, "opamp_sweep.txt"))
    channel = figures(simulate(CHANNEL_DECK, folder, "channel"), CHANNEL_FIGURES)
    return parameters(blocks, sweep, channel), channel


def sampled_noise(folder, temperature):
    """Each range's sampled noise at ain from .noise at the corner, with the stand-ins' switches as resistors."""
    switch = dr.simulate(folder, "dr_switch.sp", {}, ["ron_high_ohm", "ron_low_ohm"])
    noise = dr.simulate(folder, "dr_noise.sp", {"ron_high": switch["ron_high_ohm"], "ron_low": switch["ron_low_ohm"]},
                        dr.NOISE_FIGURES)
    return dr.sampled_noise(noise, temperature)


def with_adc(sampled_uv, gain):
    """A range's sampled noise at ain with the ADC's noise and quantization added, referred the same way."""
    adc_uv = 1e6 * math.sqrt(ADC_NOISE ** 2 + (FULL_SCALE / CODES) ** 2 / 12)
    return math.sqrt(sampled_uv ** 2 + (adc_uv / gain) ** 2)


def noise_figures(folder, params, temperature):
    """The transistors' sampled noise of each range, and the model's from records that carry it."""
    sampled = sampled_noise(folder, temperature)
    noisy = dict(params, noise_high_ain=1e-6 * sampled["sampled_high_uv"],
                 noise_low_ain=1e-6 * sampled["sampled_low_uv"])
    path = os.path.join(folder, "model_parameters_noise.txt")
    write_parameters(path, noisy)
    model = dr.range_noise(dr.run_model(folder, path))
    return {name: (model[f"model_{name}_uv"], with_adc(sampled[f"sampled_{name}_uv"], abs(model[f"gain_{name}"])))
            for name in RANGES}


def netlist_kind(path):
    """Whether the netlist's pga_low is Magic's extraction or the hand-written level."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"netlist {path}: {error.strerror}") from None
    body = re.search(r"(?ims)^\.subckt\s+pga_low\b.*?^\.ends", text)
    if not body:
        raise BenchError("the netlist has no pga_low")
    return "schematic" if re.search(r"(?im)^x\S*\s.*\bopamp\s*$", body[0]) else "extracted"


def run(command, log, folder, env=None):
    """Standard output of a tool, whose output and errors both go to the log."""
    done = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{os.path.basename(command[0])} failed with exit code {done.returncode}, see {log}")
    if errors := [line for line in done.stderr.splitlines() + done.stdout.splitlines()
                  if re.match(r"\s*(error|fatal)\b", line, re.I)]:
        raise BenchError(f"{os.path.basename(command[0])}: {errors[0].strip()}, see {log}")
    return done.stdout


def simulate(deck, folder, name):
    return run(["ngspice", "-b", deck], os.path.join(folder, f"{name}.log"), folder, dict(os.environ, ROOT=ROOT))


def run_model(folder, top, name, params_path, *plusargs):
    """Standard output of the model under one testbench, compiled into the run folder."""
    compiled = os.path.join(folder, f"{name}.vvp")
    run(["iverilog", "-g2012", "-o", compiled, top, MODEL], os.path.join(folder, f"iverilog_{name}.log"), folder)
    return run(["vvp", "-n", compiled, f"+params={params_path}", *plusargs], os.path.join(folder, f"{name}.log"),
               folder)


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist")}
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; the bench runs under signoff") from None


def main():
    places = environment()
    folder = places["dir"]
    kind = netlist_kind(places["netlist"])
    print(f"pga_low netlist: {kind}")

    params, channel = corner_parameters(folder)
    params_path = os.path.join(folder, "model_parameters.txt")
    write_parameters(params_path, params)
    text = run_model(folder, LEVELS_TOP, "levels", params_path, f"+first={LEVELS[0]}", f"+second={LEVELS[1]}",
                     f"+conversions={CONVERSIONS}", f"+settle={SETTLE}")
    model = model_figures(read_records(text, CONVERSIONS))
    poles = model_poles(run_model(folder, POLES_TOP, "poles", params_path, f"+frequency={POLE_FREQUENCY}",
                                  f"+amplitude={POLE_AMPLITUDE}", f"+settle={POLE_SETTLE}",
                                  f"+periods={POLE_PERIODS}"))

    error = 100 * abs(model["gain_low"] / channel["gain_low"] - 1)
    print(f"gain_error_pct = {error:.6f}")
    for name in RANGES:
        print(f"gain_{name}_model = {model[f'gain_{name}']:.7f}")
        print(f"gain_{name}_{kind} = {channel[f'gain_{name}']:.7f}")
    for name in RANGES:
        print(f"pole_{name}_model_hz = {poles[name]:.1f}")
        print(f"pole_{name}_{kind}_hz = {channel[f'pole_{name}']:.1f}")
        print(f"pole_{name}_error_pct = {100 * abs(poles[name] / channel[f'pole_{name}'] - 1):.5f}")
    for name in RANGES:
        print(f"offset_{name}_model_mv = {1e3 * model[f'offset_{name}']:.5f}")
        print(f"offset_{name}_{kind}_mv = {1e3 * channel[f'offset_{name}']:.5f}")

    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise BenchError("SIGNOFF_TEMP is not set")
    print("noise at ain with the ADC's: the model's records against the transistors' sampled noise from .noise "
          "with the ADC's 45 uV and quantization added")
    for name, (model_uv, transistor_uv) in noise_figures(folder, params, temperature).items():
        print(f"noise_{name}_model_uv = {model_uv:.3f}")
        print(f"noise_{name}_{kind}_uv = {transistor_uv:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DataError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
