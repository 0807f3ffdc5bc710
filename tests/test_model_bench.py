import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from records import ROOT

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "model", "model_bench.py")

spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


def block_inputs():
    blocks = bench.figures(text("model_blocks.log"), bench.BLOCK_FIGURES)
    channel = bench.figures(text("model_channel.log"), bench.CHANNEL_FIGURES)
    return blocks, bench.read_sweep(case("model_sweep.txt")), channel


def test_figures_known_answer():
    channel = bench.figures(text("model_channel.log"), bench.CHANNEL_FIGURES)
    assert channel["gain_low"] == -6.398
    assert channel["pole_high"] == 185e3
    assert channel["leakage_bottom"] == -3e-15


@pytest.mark.parametrize("name", ["model_channel_no_pole.log", "model_channel_nan.log"])
def test_figures_missing_or_garbled_fail(name):
    with pytest.raises(bench.BenchError):
        bench.figures(text(name), bench.CHANNEL_FIGURES)


def test_figures_printed_twice_fail():
    with pytest.raises(bench.BenchError):
        bench.figures(text("model_channel.log") * 2, bench.CHANNEL_FIGURES)


def test_parameters_known_answer():
    params = bench.parameters(*block_inputs())
    assert params["a0_high"] == pytest.approx(20000, rel=1e-4)
    assert params["a0_low"] == pytest.approx(50000, rel=1e-4)
    assert params["offset_high"] == pytest.approx(20e-6 * (1 + 1 / 0.8), rel=1e-4)
    assert params["offset_low"] == pytest.approx(-30e-6 * (1 + 1 / 6.4), rel=1e-4)
    assert params["out_max"] == pytest.approx(2.4)
    assert params["out_min"] == pytest.approx(-2.45)
    assert params["r_fb_low"] == 128e3
    assert params["seed"] == bench.SEED


def test_droop_takes_the_larger_leakage_in_either_order():
    blocks, sweep, channel = block_inputs()
    assert bench.parameters(blocks, sweep, channel)["droop_rate"] == pytest.approx(-3e-15 / 20e-12)
    channel["leakage_top"], channel["leakage_bottom"] = channel["leakage_bottom"], channel["leakage_top"]
    assert bench.parameters(blocks, sweep, channel)["droop_rate"] == pytest.approx(-3e-15 / 20e-12)
    channel["leakage_top"], channel["leakage_bottom"] = 4e-15, -1e-15
    assert bench.parameters(blocks, sweep, channel)["droop_rate"] == pytest.approx(4e-15 / 20e-12)


def test_parameters_take_each_pole_from_the_channel():
    params = bench.parameters(*block_inputs())
    assert params["pole_high"] == 185e3
    assert params["pole_low"] == 170e3


def wave_text(poles, frequency=bench.POLE_FREQUENCY, gains=(-0.8, -6.4), samples=None):
    """Rows of the poles bench for ranges with first-order poles at the given frequencies."""
    samples = samples or bench.POLE_PERIODS * round(1 / (bench.POLE_FREQUENCY * bench.MODEL_STEP))
    time = bench.MODEL_STEP * np.arange(samples)
    ain = 0.0185 * np.sin(2 * math.pi * frequency * time + 0.4) + 1e-4
    outs = []
    for pole, gain in zip(poles, gains):
        lag = math.atan(frequency / pole)
        size = abs(gain) / math.hypot(1, frequency / pole)
        outs.append(math.copysign(1, gain) * size * 0.0185 * np.sin(2 * math.pi * frequency * time + 0.4 - lag))
    return "".join(f"wave {a:.12e} {h:.12e} {low:.12e}\n" for a, h, low in zip(ain, *outs))


@pytest.mark.parametrize("poles", [(178e3, 150e3), (150e3, 178e3)])
def test_model_poles_known_answer_in_both_orders(poles):
    found = bench.model_poles(wave_text(poles))
    assert found["high"] == pytest.approx(poles[0], rel=1e-6)
    assert found["low"] == pytest.approx(poles[1], rel=1e-6)


def test_pole_twice_as_high_is_seen():
    assert bench.model_poles(wave_text((356e3, 150e3)))["high"] == pytest.approx(356e3, rel=1e-6)


@pytest.mark.parametrize("gains", [(0.8, -6.4), (-0.8, 6.4)])
def test_output_that_does_not_invert_fails(gains):
    with pytest.raises(bench.BenchError, match="lag"):
        bench.model_poles(wave_text((178e3, 150e3), gains=gains))


def test_output_that_leads_fails():
    with pytest.raises(bench.BenchError, match="lag"):
        bench.model_poles(wave_text((-178e3, 150e3)))


def test_short_or_garbled_wave_fails():
    text = wave_text((178e3, 150e3))
    with pytest.raises(bench.BenchError, match="rows"):
        bench.model_poles("".join(text.splitlines(keepends=True)[:-1]))
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.model_poles(text.replace("wave 1", "wave x", 1) if "wave 1" in text else "wave 1 2\n" + text)
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.model_poles(text + "wave nan 0 0\n")


def test_sweep_that_misses_a_limit_fails():
    blocks, _, channel = block_inputs()
    with pytest.raises(bench.BenchError, match="limits"):
        bench.parameters(blocks, bench.read_sweep(case("model_sweep_short.txt")), channel)


@pytest.mark.parametrize("name", ["model_sweep_garbled.txt", "model_sweep_missing.txt", "model_records.txt"])
def test_garbled_or_missing_sweep_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_sweep(case(name))


def test_output_outside_the_linear_part_fails():
    sweep = bench.read_sweep(case("model_sweep.txt"))
    with pytest.raises(bench.BenchError, match="outside"):
        bench.transfer(sweep["out_low_rel"], sweep["in_low"], np.array([2.44]))


def test_records_known_answer():
    model = bench.model_figures(bench.read_records(text("model_records.txt"), 4))
    assert model["gain_low"] == pytest.approx(-6.4, rel=1e-9)
    assert model["gain_high"] == pytest.approx(-0.8, rel=1e-9)
    assert model["offset_low"] == pytest.approx(128 / 131072, rel=1e-9)
    assert model["offset_high"] == pytest.approx(32 / 16384, rel=1e-9)


@pytest.mark.parametrize("name", ["model_records_short.txt", "model_records_garbled.txt", "model_channel.log"])
def test_short_or_garbled_records_fail(name):
    with pytest.raises(bench.BenchError):
        bench.read_records(text(name), 4)


@pytest.mark.parametrize("name, kind", [("model_netlist_extracted.spice", "extracted"),
                                        ("model_netlist_schematic.spice", "schematic")])
def test_netlist_kind(name, kind):
    assert bench.netlist_kind(case(name)) == kind


@pytest.mark.parametrize("name", ["model_netlist_none.spice", "model_netlist_missing.spice"])
def test_netlist_without_pga_low_fails(name):
    with pytest.raises(bench.BenchError):
        bench.netlist_kind(case(name))


def test_bench_outside_signoff_fails_and_prints_no_figure():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env, cwd=ROOT)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "SIGNOFF_DIR" in done.stderr


@pytest.mark.parametrize("script", ["import sys; sys.exit(3)", "print('Error: no such vector x')",
                                    "import sys; print('fatal error in ngspice', file=sys.stderr)"])
def test_failing_tool_fails(tmp_path, script):
    with pytest.raises(bench.BenchError):
        bench.run([sys.executable, "-c", script], str(tmp_path / "tool.log"), str(tmp_path))


def test_tool_output_is_passed_on(tmp_path):
    assert bench.run([sys.executable, "-c", "print('gain_low = -6.4')"], str(tmp_path / "tool.log"),
                     str(tmp_path)) == "gain_low = -6.4\n"


def test_adc_noise_is_added_in_quadrature_and_referred_by_the_gain():
    adc_uv = 1e6 * math.sqrt(45e-6 ** 2 + (1.6 / 32768) ** 2 / 12)
    assert bench.with_adc(0.0, 1.0) == pytest.approx(47.16, abs=0.01)
    assert bench.with_adc(0.0, 6.4) == pytest.approx(adc_uv / 6.4, rel=1e-9)
    assert bench.with_adc(20.0, 6.4) == pytest.approx(math.hypot(20.0, adc_uv / 6.4), rel=1e-9)
    assert bench.with_adc(20.0, 0.8) > bench.with_adc(20.0, 6.4)
