import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from meas import dr
from meas.wavefile import DataError
from records import ROOT

CASES = os.path.join(ROOT, "tests", "cases")
CODE_VOLTS = 1.6 / 32768


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def noise_values(text=None):
    return dr.figures(text or case("dr_noise.log"), dr.NOISE_FIGURES)


def changed(name, value):
    return re.sub(rf"(?m)^{name} = .*$", f"{name} = {value}", case("dr_noise.log"))


def write_records(path, sigma_high, sigma_low, gain_high=-0.8, gain_low=-6.4, count=dr.RECORDS, steps=64, seed=3):
    generator = np.random.default_rng(seed)
    lines = ["segment ain code_high code_low"]
    for segment, level, number in (("vcm", 0.0, count), ("plus", 0.09, steps), ("minus", -0.09, steps)):
        for _ in range(number):
            high = round(gain_high * level / CODE_VOLTS + generator.normal(0, sigma_high))
            low = round(gain_low * level / CODE_VOLTS + generator.normal(0, sigma_low))
            lines.append(f"{segment} {level:.9e} {high} {low}")
    path.write_text("\n".join(lines) + "\n")
    return path


def model_uv(sigma_codes, gain):
    # rounding to whole codes adds a twelfth of a code squared
    return 1e6 * math.sqrt(sigma_codes ** 2 + 1 / 12) * CODE_VOLTS / abs(gain)


# figures printed by the decks

def test_figures_from_log():
    values = noise_values()
    assert values["held_high_uv"] == pytest.approx(70.6014)
    assert values["least_low_density"] == pytest.approx(7.21792e-23)
    assert values["quiet_low_uv"] == pytest.approx(117.412)


def test_missing_figure_fails():
    with pytest.raises(DataError, match="quiet_low_uv not printed"):
        noise_values(re.sub(r"(?m)^quiet_low_uv = .*\n", "", case("dr_noise.log")))


def test_garbled_figure_fails():
    with pytest.raises(DataError, match="not a number"):
        noise_values(changed("held_high_uv", "7o.6014"))


def test_nan_figure_fails():
    with pytest.raises(DataError, match="not finite"):
        noise_values(changed("gain_low", "nan"))


def test_clean_log_passes():
    dr.check_log(case("dr_noise.log"), 27.0)


def test_error_in_log_fails():
    with pytest.raises(DataError, match="ngspice"):
        dr.check_log(case("dr_noise.log") + "Error: no such vector held_low\n", 27.0)


def test_checkvalid_warning_fails():
    with pytest.raises(DataError, match="ngspice"):
        dr.check_log(case("dr_noise.log") + "Warning from checkvalid: m.x1.m1: vds out of range\n", 27.0)


def test_log_at_another_temperature_fails():
    with pytest.raises(DataError, match="not at the corner"):
        dr.check_log(case("dr_noise.log"), 125.0)


def test_log_without_analysis_fails():
    with pytest.raises(DataError, match="no analysis"):
        dr.check_log("Note: Compatibility modes selected: hs a\n", 27.0)


# sampled noise from .noise

def test_sampled_noise_known_answer():
    sampled = dr.sampled_noise(noise_values(), 27.0)
    assert sampled["sampled_high_uv"] == pytest.approx(68.5199 / 0.799939, rel=1e-6)
    assert sampled["sampled_low_uv"] == pytest.approx(117.412 / 6.39924, rel=1e-6)
    assert sampled["sampled_high_with_ktc_uv"] == pytest.approx(70.6014 / 0.799939, rel=1e-6)
    assert sampled["sampled_low_with_ktc_uv"] == pytest.approx(118.579 / 6.39924, rel=1e-6)
    assert sampled["ktc_high_uv"] == pytest.approx(math.sqrt(70.6014 ** 2 - 68.5199 ** 2), rel=1e-6)


def test_ktc_of_ten_picofarads():
    assert dr.ktc_uv(26.85) == pytest.approx(20.35, abs=0.01)
    assert dr.ktc_uv(125.0) / dr.ktc_uv(-40.0) == pytest.approx(math.sqrt(398.15 / 233.15))


def test_noise_without_ktc_fails():
    with pytest.raises(DataError, match="of kT/C"):
        dr.sampled_noise(noise_values(changed("quiet_high_uv", "70.6014")), 27.0)


def test_noise_with_doubled_ktc_fails():
    quiet = math.sqrt(70.6014 ** 2 - 2 * (70.6014 ** 2 - 68.5199 ** 2))
    with pytest.raises(DataError, match="of kT/C"):
        dr.sampled_noise(noise_values(changed("quiet_high_uv", f"{quiet:.6f}")), 27.0)


def test_quiet_node_louder_fails():
    with pytest.raises(DataError, match="quieter"):
        dr.sampled_noise(noise_values(changed("quiet_low_uv", "120")), 27.0)


def test_spectrum_not_rolled_off_fails():
    with pytest.raises(DataError, match="rolled off"):
        dr.sampled_noise(noise_values(changed("tail_low_pct", "3.5")), 27.0)


def test_negative_density_fails():
    with pytest.raises(DataError, match="not positive"):
        dr.sampled_noise(noise_values(changed("least_high_density", "-4.1e-20")), 27.0)


# parameter file for the model

def test_parameters_in_volts(tmp_path):
    path = tmp_path / "params.txt"
    dr.write_parameters(path, 88.2585e-6, 18.5302e-6, seed=5)
    lines = dict(line.split() for line in path.read_text().splitlines())
    assert lines == {"noise_high_ain": "8.825850e-05", "noise_low_ain": "1.853020e-05", "seed": "5"}


def test_parameters_in_microvolts_fail(tmp_path):
    with pytest.raises(DataError, match="volts"):
        dr.write_parameters(tmp_path / "params.txt", 88.2585, 18.5302)


# model records

def test_record_noise_known_answer(tmp_path):
    records = dr.read_records(write_records(tmp_path / "records.txt", 30.0, 10.0))
    model = dr.range_noise(records)
    assert model["gain_high"] == pytest.approx(-0.8, rel=0.01)
    assert model["gain_low"] == pytest.approx(-6.4, rel=0.01)
    assert model["model_high_uv"] == pytest.approx(model_uv(30.0, -0.8), rel=0.04)
    assert model["model_low_uv"] == pytest.approx(model_uv(10.0, -6.4), rel=0.04)


def test_record_noise_scales_with_spread(tmp_path):
    narrow = dr.range_noise(dr.read_records(write_records(tmp_path / "narrow.txt", 20.0, 10.0)))
    wide = dr.range_noise(dr.read_records(write_records(tmp_path / "wide.txt", 40.0, 5.0)))
    assert wide["model_high_uv"] / narrow["model_high_uv"] == pytest.approx(2.0, rel=0.06)
    assert narrow["model_low_uv"] / wide["model_low_uv"] == pytest.approx(2.0, rel=0.06)


def test_non_inverting_range_fails(tmp_path):
    with pytest.raises(DataError, match="low range: gain"):
        dr.range_noise(dr.read_records(write_records(tmp_path / "records.txt", 30.0, 10.0, gain_low=6.4)))


def test_swapped_steps_fail(tmp_path):
    path = write_records(tmp_path / "records.txt", 30.0, 10.0)
    text = path.read_text().replace("plus ", "swap ").replace("minus ", "plus ").replace("swap ", "minus ")
    path.write_text(text)
    with pytest.raises(DataError, match="does not rise"):
        dr.range_noise(dr.read_records(path))


def test_noiseless_record_fails(tmp_path):
    with pytest.raises(DataError, match="holds no noise"):
        dr.range_noise(dr.read_records(write_records(tmp_path / "records.txt", 0.0, 10.0)))


def test_clipped_record_fails(tmp_path):
    path = write_records(tmp_path / "records.txt", 30.0, 10.0)
    path.write_text(re.sub(r"(?m)^vcm (\S+) (\S+) (\S+)$", r"vcm \1 \2 32767", path.read_text(), count=1))
    with pytest.raises(DataError, match="clipped"):
        dr.range_noise(dr.read_records(path))


def test_short_record_fails(tmp_path):
    with pytest.raises(DataError, match="fewer than 4096"):
        dr.read_records(write_records(tmp_path / "records.txt", 30.0, 10.0, count=4000))


def test_record_header_fails():
    with pytest.raises(DataError, match="header"):
        dr.read_records(os.path.join(CASES, "dr_records_header.txt"))


def test_garbled_record_fails():
    with pytest.raises(DataError, match=":3: not a number"):
        dr.read_records(os.path.join(CASES, "dr_records_garbled.txt"))


def test_missing_record_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        dr.read_records(str(tmp_path / "records.txt"))


# dynamic ranges

def test_dynamic_range_known_answer():
    result = dr.dynamic_range({"gain_high": -0.8, "model_high_uv": 100.0, "model_low_uv": 25.0})
    assert result["gain_db"] == pytest.approx(12.041, abs=1e-3)
    assert result["dr_high_db"] == pytest.approx(83.010, abs=1e-3)
    assert result["dr_merged_db"] == pytest.approx(95.051, abs=1e-3)


def test_dynamic_range_order_matters():
    result = dr.dynamic_range({"gain_high": -0.8, "model_high_uv": 25.0, "model_low_uv": 100.0})
    assert result["gain_db"] == pytest.approx(-12.041, abs=1e-3)


# the command as signoff runs it

def run_command(environment):
    return subprocess.run([sys.executable, os.path.join(ROOT, "meas", "dr.py")], capture_output=True, text=True,
                          cwd=ROOT, env=environment)


def test_command_without_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_command(environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_command_without_models_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27",
                    "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    result = run_command(environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "dr.py" in result.stderr
