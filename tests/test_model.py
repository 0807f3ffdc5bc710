import importlib.util
import math
import os
import subprocess

import numpy as np
import pytest

from records import ROOT

CASES = os.path.join(ROOT, "tests", "cases")
MODEL = os.path.join(ROOT, "model", "nevrange_model.sv")
LSB = 1.6 / 32768

spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "model", "model_bench.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    tops = {"levels": os.path.join(ROOT, "model", "levels_tb.sv"), "probe": case("model_probe_tb.sv"),
            "poles": os.path.join(ROOT, "model", "poles_tb.sv")}
    for name, top in tops.items():
        subprocess.run(["iverilog", "-g2012", "-o", str(folder / name), top, MODEL], check=True)
    return folder


def simulate(compiled, top, params, *plusargs, fails=False):
    args = ["vvp", "-n", str(compiled / top), *plusargs]
    if params:
        args.append(f"+params={case(params)}")
    done = subprocess.run(args, capture_output=True, text=True)
    assert (done.returncode != 0) == fails, done.stdout + done.stderr
    return done.stdout


def levels(compiled, params, first, second, conversions=20):
    text = simulate(compiled, "levels", params, f"+first={first}", f"+second={second}",
                    f"+conversions={conversions}", "+settle=10")
    return text


def codes(text):
    rows = np.array([line.split()[3:5] for line in text.splitlines() if line.startswith("record")], dtype=float)
    return rows[:, 0], rows[:, 1]


def state(text):
    words = [line.split() for line in text.splitlines() if line.startswith("state")]
    assert len(words) == 1
    return dict(zip(("ain", "sum_low", "hold", "out_high", "out_low"), map(float, words[0][1:])))


def test_gain_of_ideal_ranges(compiled):
    model = bench.model_figures(bench.read_records(levels(compiled, "model_params_ideal.txt", -0.2, 0.2), 20))
    assert model["gain_low"] == pytest.approx(-6.4, rel=5e-5)
    assert model["gain_high"] == pytest.approx(-0.8, rel=3e-4)


def test_finite_open_loop_gain(compiled):
    model = bench.model_figures(bench.read_records(levels(compiled, "model_params_finite.txt", -0.2, 0.2), 20))
    assert model["gain_low"] == pytest.approx(-6.4 / (1 + 7.4 / 1000), rel=5e-5)
    assert model["gain_high"] == pytest.approx(-0.8, rel=3e-4)


def test_offsets_referred_to_ain(compiled):
    model = bench.model_figures(bench.read_records(levels(compiled, "model_params_offset.txt", -0.2, 0.2), 20))
    assert model["offset_low"] == pytest.approx(1e-3, abs=5e-6)
    assert model["offset_high"] == pytest.approx(-2e-3, abs=4e-5)


def test_adc_and_range_noise(compiled):
    high, low = codes(levels(compiled, None, 0.0, 0.0, 400))
    adc = math.hypot(45e-6 / LSB, math.sqrt(1 / 12))
    assert np.std(high) == pytest.approx(adc, rel=0.1)
    assert np.std(low) == pytest.approx(adc, rel=0.1)
    high, low = codes(levels(compiled, "model_params_noise.txt", 0.0, 0.0, 400))
    assert np.std(high) == pytest.approx(adc, rel=0.1)
    assert np.std(low) == pytest.approx(math.hypot(20e-6 * 6.4 / LSB, adc), rel=0.1)


def test_sample_and_code_timing(compiled):
    text = simulate(compiled, "probe", None, "+source=0.1", "+steps=200")
    samples = [int(line.split()[1]) for line in text.splitlines() if line.startswith("sample")]
    strobes = [int(line.split()[1]) for line in text.splitlines() if line.startswith("code")]
    assert samples == [25, 75, 125, 175]
    assert strobes == [85, 135, 185]


def test_positive_source_gives_negative_codes(compiled):
    text = simulate(compiled, "probe", None, "+source=0.1", "+steps=200")
    last = [line.split() for line in text.splitlines() if line.startswith("code")][-1]
    assert int(last[2]) == pytest.approx(-0.1 * 0.928 * 0.8 / LSB, rel=0.01)
    assert int(last[3]) == pytest.approx(-0.1 * 0.928 * 6.4 / LSB, rel=0.01)


def test_saturated_low_range_loads_the_filter(compiled):
    found = state(simulate(compiled, "probe", "model_params_ideal.txt", "+source=1.0", "+steps=400"))
    g_source, g_high, g_low = 1 / 1050, 1 / 40e3, 1 / 148e3
    ain = (1.0 * g_source - 2.45 * g_low) / (g_source + g_high + g_low)
    assert found["out_low"] == pytest.approx(-2.45)
    assert found["ain"] == pytest.approx(ain, abs=1e-6)
    assert found["sum_low"] == pytest.approx((ain * 128e3 - 2.45 * 20e3) / 148e3, abs=1e-6)


def test_hold_tracks_then_drives_and_droops(compiled):
    tracked = state(simulate(compiled, "probe", "model_params_hold.txt", "+source=0.0", "+open=100", "+steps=100"))
    assert tracked["hold"] == pytest.approx(2e-3, abs=1e-6)

    driven = state(simulate(compiled, "probe", "model_params_hold.txt", "+source=1.0", "+open=100",
                            "+drive=150", "+steps=600"))
    assert driven["hold"] == pytest.approx(2e-3 + 100 * 500 * 100e-9, abs=2e-5)
    node = (driven["ain"] / 20e3 + driven["out_low"] / 128e3 + (driven["hold"] - 1e-3) / 100) \
        / (1 / 20e3 + 1 / 128e3 + 1 / 100)
    assert driven["sum_low"] == pytest.approx(node, abs=2e-5)
    assert abs(driven["sum_low"]) < 0.02


def test_preset_tracks_vcm(compiled):
    found = state(simulate(compiled, "probe", "model_params_hold.txt", "+source=1.0", "+open=100", "+preset",
                           "+steps=100"))
    assert found["sum_low"] > 0.3
    assert found["hold"] == pytest.approx(2e-3, abs=1e-6)


@pytest.mark.parametrize("name, message", [("model_params_unknown.txt", "unknown parameter r_fb_lo"),
                                           ("model_params_garbled.txt", "no readable number"),
                                           ("model_params_no_value.txt", "expected a name and a value"),
                                           ("model_params_seed.txt", "no integer"),
                                           ("model_params_missing.txt", "cannot be opened")])
def test_bad_parameter_file_is_fatal(compiled, name, message):
    text = simulate(compiled, "probe", name, "+source=0.0", "+steps=10", fails=True)
    assert message in text
    assert "state" not in text


def poles(compiled, params):
    return bench.model_poles(simulate(compiled, "poles", params, f"+frequency={bench.POLE_FREQUENCY}",
                                      f"+amplitude={bench.POLE_AMPLITUDE}", f"+settle={bench.POLE_SETTLE}",
                                      f"+periods={bench.POLE_PERIODS}"))


def test_poles_given_as_parameters(compiled, tmp_path):
    path = tmp_path / "poles.txt"
    with open(case("model_params_ideal.txt")) as handle:
        path.write_text(handle.read() + "pole_high 178e3\npole_low 150e3\n")
    found = poles(compiled, str(path))
    assert found["high"] == pytest.approx(178e3, rel=1e-5)
    assert found["low"] == pytest.approx(150e3, rel=1e-5)


def test_poles_from_the_parts_without_pole_parameters(compiled):
    found = poles(compiled, "model_params_ideal.txt")
    tau = 128e3 * 6.33e-12 + (20e3 + 128e3) / 20e3 / (2 * math.pi * 12e6)
    assert found["low"] == pytest.approx(1 / (2 * math.pi * tau), rel=1e-5)


def test_negative_pole_is_fatal(compiled, tmp_path):
    path = tmp_path / "poles.txt"
    with open(case("model_params_ideal.txt")) as handle:
        path.write_text(handle.read() + "pole_low -1\n")
    simulate(compiled, "levels", str(path), "+first=0", "+second=0.1", "+conversions=2", "+settle=1", fails=True)


def test_poles_bench_needs_whole_steps_in_a_period(compiled):
    simulate(compiled, "poles", "model_params_ideal.txt", "+frequency=33e3", "+amplitude=0.02", "+settle=1",
             "+periods=2", fails=True)
