import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas.wavefile import DataError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FULL_SCALE = 1.6
CODES = 32768
LSB = FULL_SCALE / CODES
RECORDS = 4096
STEP_RECORDS = 16
SEED = 1
DESIGN_GAIN = {"high": -0.8, "low": -6.4}
HOLD_CAPACITANCE = 10e-12
BOLTZMANN = 1.380649e-23
TAIL_PCT = 1.0
NOISE_FIGURES = ["gain_high", "gain_low"] + [f"{figure}_{name}_{unit}" for name in ("high", "low") for figure, unit in
                                             (("held", "uv"), ("tail", "pct"), ("least", "density"), ("quiet", "uv"))]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+) = ({NUMBER}|\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                     r"no such (vector|command)|unable to open|cannot open|undefined parameter|"
                     r"too (few|many) parameters|^warning(?: from checkvalid| : ic on non-existent node|: (upper|lower) limit)", re.I)
TEMPERATURE = re.compile(rf"Doing analysis at TEMP = ({NUMBER})")


def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise DataError(f"{name} not printed")
        try:
            value = float(found[name])
        except ValueError:
            raise DataError(f"{name} = {found[name]} is not a number")
        if not math.isfinite(value):
            raise DataError(f"{name} is not finite")
        values[name] = value
    return values


def check_log(text, temperature=None):
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise DataError(f"ngspice: {failures[0]}")
    used = {float(value) for value in TEMPERATURE.findall(text)}
    if not used:
        raise DataError("ngspice ran no analysis")
    if temperature is not None and any(abs(value - temperature) > 0.01 for value in used):
        raise DataError(f"ngspice ran at {sorted(used)} C, not at the corner's {temperature:g} C")


def deck_text(deck, header, netlist, parameters):
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        title, *body = handle.read().splitlines()
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += [f".param {name}={value:.6g}" for name, value in parameters.items()]
    return "\n".join(lines + body) + "\n"


def simulate(folder, deck, parameters, names):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise DataError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
    stem = os.path.splitext(deck)[0]
    path = os.path.join(folder, stem + ".sp")
    with open(path, "w") as handle:
        handle.write(deck_text(deck, header, netlist, parameters))

    # the decks include the channel's levels through $ROOT, which ngspice takes from the environment
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, ROOT=ROOT))
    text = done.stdout + done.stderr
    with open(os.path.join(folder, stem + ".log"), "w") as handle:
        handle.write(text)
    if done.returncode != 0:
        raise DataError(f"ngspice stopped with exit code {done.returncode} on {deck}; see {stem}.log")
    temperature = os.environ.get("SIGNOFF_TEMP")
    check_log(text, float(temperature) if temperature else None)
    return figures(text, names)


def ktc_uv(temperature):
    return 1e6 * math.sqrt(BOLTZMANN * (temperature + 273.15) / HOLD_CAPACITANCE)


def sampled_noise(values, temperature):
    result = {}
    for name in ("high", "low"):
        held, quiet = values[f"held_{name}_uv"], values[f"quiet_{name}_uv"]
        gain = values[f"gain_{name}"]
        if gain <= 0 or held <= 0:
            raise DataError(f"{name} range: gain {gain:g} and held noise {held:g} uV must be positive")
        if values[f"least_{name}_density"] <= 0:
            raise DataError(f"{name} range: the noise spectrum at the held node is not positive everywhere")
        if values[f"tail_{name}_pct"] > TAIL_PCT:
            raise DataError(f"{name} range: {values[f'tail_{name}_pct']:.3g} % of the noise lies in the top decade, "
                            "so the spectrum has not rolled off")

        # the switch resistor's share is kT/C, less what the op-amp's output resistance takes of it
        if quiet > held:
            raise DataError(f"{name} range: the held node is quieter with the switch resistor noisy")
        switch = math.sqrt(held ** 2 - quiet ** 2)
        ratio = switch / ktc_uv(temperature)
        if not 0.5 < ratio < 1.15:
            raise DataError(f"{name} range: the switch resistor gives {switch:.3g} uV at the held node, "
                            f"{ratio:.2f} of kT/C")
        # the adc's own input noise already holds its sampling noise, so the
        # channel's sampled noise leaves the stand-in's kT/C out and prints it apart
        result[f"ktc_{name}_uv"] = switch
        result[f"sampled_{name}_uv"] = quiet / gain
        result[f"sampled_{name}_with_ktc_uv"] = held / gain
    return result


def write_parameters(path, noise_high, noise_low, seed=SEED):
    for value in (noise_high, noise_low):
        if not (math.isfinite(value) and 0 <= value < 1e-3):
            raise DataError(f"sampled noise {value!r} V is not a plausible noise in volts")
    with open(path, "w") as handle:
        handle.write(f"noise_high_ain {noise_high:.6e}\n")
        handle.write(f"noise_low_ain {noise_low:.6e}\n")
        handle.write(f"seed {seed}\n")


def read_records(path):
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["segment", "ain", "code_high", "code_low"]:
            raise DataError(f"{path}: header {' '.join(header) or 'missing'}")
        segments, ain, codes = [], [], []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != 4 or fields[0] not in ("vcm", "plus", "minus"):
                raise DataError(f"{path}:{number}: not a record")
            try:
                ain.append(float(fields[1]))
                codes.append((int(fields[2]), int(fields[3])))
            except ValueError:
                raise DataError(f"{path}:{number}: not a number")
            segments.append(fields[0])
    records = {"segment": np.array(segments), "ain": np.array(ain), "codes": np.array(codes, dtype=int).reshape(-1, 2)}
    if not np.all(np.isfinite(records["ain"])):
        raise DataError(f"{path}: non-finite ain")
    if np.any(records["codes"] < -CODES) or np.any(records["codes"] >= CODES):
        raise DataError(f"{path}: a code outside 16 bits")
    for segment, least in (("vcm", RECORDS), ("plus", STEP_RECORDS), ("minus", STEP_RECORDS)):
        count = int(np.sum(records["segment"] == segment))
        if count < least:
            raise DataError(f"{path}: {count} records at {segment}, fewer than {least}")
    return records


def range_noise(records):
    segment, ain = records["segment"], records["ain"]
    span = ain[segment == "plus"].mean() - ain[segment == "minus"].mean()
    if span <= 0:
        raise DataError("ain does not rise from the negative step to the positive one")
    result = {}
    for column, name in enumerate(("high", "low")):
        codes = records["codes"][:, column]
        gain = (codes[segment == "plus"].mean() - codes[segment == "minus"].mean()) * LSB / span
        design = DESIGN_GAIN[name]
        if abs(gain / design - 1) > 0.1:
            raise DataError(f"{name} range: gain {gain:.4g} from ain, not about {design:g}")
        rest = codes[segment == "vcm"]
        if np.any(rest <= -CODES) or np.any(rest >= CODES - 1):
            raise DataError(f"{name} range: clipped codes at vcm")
        spread = rest.std(ddof=1)
        if spread == 0:
            raise DataError(f"{name} range: every code at vcm is the same, so the record holds no noise")
        result[f"gain_{name}"] = gain
        result[f"model_{name}_uv"] = 1e6 * spread * LSB / abs(gain)
    return result


def dynamic_range(model):
    sine_uv = 1e6 * FULL_SCALE / abs(model["gain_high"]) / math.sqrt(2)
    return {
        "gain_db": 20 * math.log10(model["model_high_uv"] / model["model_low_uv"]),
        "dr_high_db": 20 * math.log10(sine_uv / model["model_high_uv"]),
        "dr_merged_db": 20 * math.log10(sine_uv / model["model_low_uv"]),
    }


def run_model(folder, parameters):
    program = os.path.join(folder, "dr_record.vvp")
    records = os.path.join(folder, "dr_records.txt")
    if os.path.exists(records):
        os.remove(records)
    sources = [os.path.join(ROOT, "benches", "dr_record.sv"), os.path.join(ROOT, "model", "nevrange_model.sv")]
    steps = [["iverilog", "-g2012", "-o", program, *sources],
             ["vvp", "-n", program, f"+params={parameters}", f"+records={records}"]]
    with open(os.path.join(folder, "dr_model.log"), "w") as log:
        for step in steps:
            done = subprocess.run(step, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                raise DataError(f"{step[0]} stopped with exit code {done.returncode}; see dr_model.log")
    return read_records(records)


def measure(folder):
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise DataError("SIGNOFF_TEMP is not set")

    switch = simulate(folder, "dr_switch.sp", {}, ["ron_high_ohm", "ron_low_ohm"])
    for name, value in switch.items():
        if not 10 < value < 1e5:
            raise DataError(f"{name} = {value:g} is no on-resistance")

    noise = simulate(folder, "dr_noise.sp", {"ron_high": switch["ron_high_ohm"], "ron_low": switch["ron_low_ohm"]},
                     NOISE_FIGURES)
    sampled = sampled_noise(noise, temperature)

    parameters = os.path.join(folder, "dr_params.txt")
    write_parameters(parameters, 1e-6 * sampled["sampled_high_uv"], 1e-6 * sampled["sampled_low_uv"])
    model = range_noise(run_model(folder, parameters))

    return {
        **dynamic_range(model),
        "sampled_high_uv": sampled["sampled_high_uv"],
        "sampled_low_uv": sampled["sampled_low_uv"],
        "sampled_high_with_ktc_uv": sampled["sampled_high_with_ktc_uv"],
        "sampled_low_with_ktc_uv": sampled["sampled_low_with_ktc_uv"],
        "model_high_uv": model["model_high_uv"],
        "model_low_uv": model["model_low_uv"],
        "ron_high_ohm": switch["ron_high_ohm"],
        "ron_low_ohm": switch["ron_low_ohm"],
        "ktc_high_uv": sampled["ktc_high_uv"],
        "ktc_low_uv": sampled["ktc_low_uv"],
        "ktc_expected_uv": ktc_uv(temperature),
        "tail_high_pct": noise["tail_high_pct"],
        "tail_low_pct": noise["tail_low_pct"],
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder or not os.path.isdir(folder):
            raise DataError("SIGNOFF_DIR does not name a folder")
        values = measure(folder)
    except DataError as error:
        print(f"dr.py: {error}", file=sys.stderr)
        return 1
    print("sampled noise estimated by .noise over the whole band at each stand-in's held node while tracking")
    print("each stand-in's switch was a resistor equal to its on-resistance at this corner's operating point "
          "(ron_*_ohm), whose thermal noise gives the kT/C on 10 pF (ktc_*_uv at the held node)")
    print("sampled_*_uv leave that kT/C out, because the ADC's 45 uV already holds its own sampling noise, "
          "and are what the model and the dynamic ranges use; sampled_*_with_ktc_uv count it")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
