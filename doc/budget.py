"""THD budget of the merged code on the channel model, one contribution at a time."""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))
from meas.thd import periods_dbc as thd_dbc
from meas.wavefile import DataError
from model_bench import closed_loop

SOURCES = [os.path.join(ROOT, path) for path in ("model/budget_tb.sv", "model/nevrange_model.sv", "rtl/merge_ctrl.sv")]
WORK = os.path.join(ROOT, "build", "budget")

AMPLITUDE = 0.5
FREQUENCY = 1e3
PERIODS = 8
CONVERSIONS_PER_PERIOD = 200
SETTLE = 200
CODES_PER_VOLT = 32768 / 1.6
LOW_GAIN = 6.4


class BudgetError(Exception):
    pass


def read_parameters(path):
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split("#")[0].split()
            if not fields:
                continue
            if len(fields) != 2:
                raise BudgetError(f"{path}:{number}: expected a name and a value")
            try:
                params[fields[0]] = float(fields[1])
            except ValueError:
                raise BudgetError(f"{path}:{number}: {fields[1]} is no number") from None
    for name in ("r_in_high", "r_fb_high", "c_fb_high", "r_in_low", "r_fb_low", "c_fb_low", "a0_high", "a0_low",
                 "gbw_high", "gbw_low", "pole_high", "pole_low", "r_drive", "offset_f1", "offset_f2", "droop_rate"):
        if name not in params:
            raise BudgetError(f"{path}: no {name}")
    return params


def matched_r_fb_low(params):
    """R_FB_L that makes the low range's gain exactly eight times the high range's."""
    target = 8 * closed_loop(params["r_in_high"], params["r_fb_high"], params["a0_high"])
    low, high = 0.5 * params["r_fb_low"], 2 * params["r_fb_low"]
    for _ in range(200):
        middle = 0.5 * (low + high)
        if closed_loop(params["r_in_low"], middle, params["a0_low"]) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def variants(params, mismatch_pct, offset_mv, offset_mean_mv):
    """Each contribution alone, on a channel with every other one removed, then all together."""
    ideal = dict(params, offset_high=0.0, offset_low=0.0, offset_f1=0.0, offset_f2=0.0, droop_rate=0.0,
                 r_drive=1e-3, noise_adc=0.0, noise_high_ain=0.0, noise_low_ain=0.0)
    ideal["r_fb_low"] = matched_r_fb_low(params)
    ideal["pole_low"] = params["pole_high"]
    gain = dict(ideal, r_fb_low=ideal["r_fb_low"] * (1 + mismatch_pct / 100))
    offset = dict(ideal, offset_low=offset_mv * 1e-3)
    offset_mean = dict(ideal, offset_low=offset_mean_mv * 1e-3)
    residual = dict(ideal, **{name: params[name] for name in ("r_drive", "offset_f1", "offset_f2", "droop_rate")})
    pole = dict(ideal, pole_low=params["pole_low"])
    combined = dict(residual, r_fb_low=gain["r_fb_low"], offset_low=offset["offset_low"], pole_low=pole["pole_low"])
    return [("none, the record's floor (16-bit quantization)", ideal, 1),
            (f"gain mismatch alone, {mismatch_pct:+.3f} %", gain, 1),
            (f"offset mismatch alone, {offset_mv:+.2f} mV", offset, 1),
            (f"offset mismatch alone, {offset_mean_mv:+.2f} mV", offset_mean, 1),
            ("residual nonlinear current alone (F2 and SW2, follower offsets, droop)", residual, 1),
            ("pole mismatch alone (each range's pole from the channel)", pole, 1),
            ("none, with the hold gated off", ideal, 0),
            ("all of the above", combined, 1),
            ("all of the above, with the hold gated off", combined, 0)]


def read_record(text, count):
    values = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "merged":
            continue
        if len(fields) != 4:
            raise BudgetError(f"record line {line!r} has {len(fields)} fields")
        try:
            values.append(int(fields[1]))
        except ValueError:
            raise BudgetError(f"record line {line!r} has no code") from None
    if len(values) != count:
        raise BudgetError(f"{len(values)} codes recorded, expected {count}")
    return np.array(values, dtype=float)


def run(binary, params, hold, name):
    path = os.path.join(WORK, name + ".par")
    with open(path, "w") as handle:
        for key, value in params.items():
            handle.write(f"{key} {int(value) if key == 'seed' else repr(value)}\n")
    conversions = PERIODS * CONVERSIONS_PER_PERIOD
    result = subprocess.run(["vvp", "-n", binary, f"+params={path}", f"+amplitude={AMPLITUDE}",
                             f"+frequency={FREQUENCY}", f"+conversions={conversions}", f"+settle={SETTLE}",
                             f"+hold={hold}"], capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise BudgetError(f"model run {name} failed:\n{result.stdout}{result.stderr}")
    return read_record(result.stdout, conversions) / CODES_PER_VOLT / LOW_GAIN


def main(arguments):
    if len(arguments) != 5:
        raise BudgetError("usage: budget.py PARAMETERS MISMATCH_PCT OFFSET_MV OFFSET_MEAN_MV OUTPUT")
    parameters_path, mismatch, offset, offset_mean, output = arguments
    params = read_parameters(parameters_path)
    os.makedirs(WORK, exist_ok=True)
    binary = os.path.join(WORK, "budget.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + SOURCES, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BudgetError("iverilog failed:\n" + compiled.stderr)

    rows = []
    for index, (label, values, hold) in enumerate(variants(params, float(mismatch), float(offset), float(offset_mean))):
        rows.append((label, thd_dbc(run(binary, values, hold, f"variant{index}"), PERIODS)))

    with open(output, "w") as handle:
        handle.write(".. written by doc/budget.py from the model parameters at tt of the run that the datasheet names\n\n")
        handle.write(".. list-table::\n   :header-rows: 1\n\n   * - contribution\n     - THD of the merged code, dBc\n")
        for label, value in rows:
            handle.write(f"   * - {label}\n     - {value:.1f}\n")
    for label, value in rows:
        print(f"{label}: {value:.2f} dBc")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BudgetError, DataError, OSError) as error:
        print(f"budget.py: {error}", file=sys.stderr)
        sys.exit(1)
