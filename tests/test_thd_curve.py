import os
import shutil
import sys

import numpy as np
import pytest

from meas import thd
from meas.wavefile import DataError
from records import ROOT, write

sys.path.insert(0, os.path.join(ROOT, "doc"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stimuli
import thd_curve

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def tone(phase, second, third, amplitude=1.0):
    return amplitude * (np.sin(phase) + 10 ** (second / 20) * np.sin(2 * phase + 0.4)
                        + 10 ** (third / 20) * np.sin(3 * phase + 0.3))


def expected(second, third):
    return 10 * np.log10(10 ** (second / 10) + 10 ** (third / 10))


# choice of whole periods

def test_frequencies_put_whole_samples_in_a_period():
    assert thd_curve.frequencies() == [500, 1000, 2000, 2500, 4000, 5000]
    assert thd_curve.frequencies(1000, 3000, 1000) == [1000, 2000]


@pytest.mark.parametrize("frequency, samples", [(500, 400), (1000, 200), (2500, 80), (5000, 40)])
def test_samples_per_period(frequency, samples):
    assert thd_curve.samples_per_period(frequency) == samples


@pytest.mark.parametrize("frequency", [1500, 3000, 0, -500])
def test_frequency_without_whole_samples_fails(frequency):
    with pytest.raises(thd_curve.CurveError):
        thd_curve.samples_per_period(frequency)


def test_points_hold_the_slow_corner_at_the_lowest_frequency():
    points = thd_curve.points()
    assert [point for point in points if point[1] != "tt"] == [(500, "ss_hot")]
    assert len(points) == 7


def test_longest_points_start_first():
    order = thd_curve.running_order(thd_curve.points())
    assert order[:2] == [(500, "tt"), (500, "ss_hot")]
    assert [frequency for frequency, _ in order[2:]] == [5000, 4000, 2500, 2000, 1000]


@pytest.mark.parametrize("frequency, start, end", [(5000, 225e-6, 425e-6), (500, 2.025e-3, 4.025e-3)])
def test_window_is_the_second_period(frequency, start, end):
    assert thd_curve.window(frequency) == pytest.approx((start, end), abs=1e-12)


def test_stimulus_runs_past_the_last_code_of_the_window(tmp_path):
    path = tmp_path / "stimulus.spice"
    assert stimuli.main(["thd_curve", str(path)]) == 0
    text = path.read_text()
    assert "sin(2.5 1.9 {frequency} 2.5e-05)" in text
    for frequency in thd_curve.frequencies():
        stop = stimuli.THD_START + 2 / frequency + stimuli.CURVE_TAIL
        _, end = thd_curve.window(frequency)

        # the last sample's code leaves the logic one conversion and 1.05 us later
        assert end + stimuli.CONVERSION + 1.1e-6 < stop < end + 3 * stimuli.CONVERSION


# thd of one whole period

@pytest.mark.parametrize("samples", [40, 80, 400])
def test_period_thd_known_harmonics(samples):
    phase = 2 * np.pi * np.arange(samples) / samples
    assert thd.period_dbc(tone(phase, -60, -70)) == pytest.approx(expected(-60, -70), abs=0.05)
    assert thd.period_dbc(tone(phase, -90, -84, amplitude=3e4)) == pytest.approx(expected(-90, -84), abs=0.05)


def test_period_thd_halved_harmonic_moves_six_db():
    phase = 2 * np.pi * np.arange(200) / 200
    full = thd.period_dbc(tone(phase, -80, -200))
    half = thd.period_dbc(tone(phase, -80 - 6.0206, -200))
    assert full - half == pytest.approx(6.02, abs=0.05)


def test_period_thd_agrees_with_the_thd_bench_at_forty_samples():
    phase = 2 * np.pi * np.arange(40) / 40
    values = tone(phase, -100, -110)
    assert thd.period_dbc(values) == pytest.approx(thd.thd_dbc(values), abs=1e-9)


@pytest.mark.parametrize("periods", [2, 3])
def test_window_of_several_periods_fails(periods):
    phase = 2 * np.pi * periods * np.arange(80) / 80
    with pytest.raises(DataError):
        thd.period_dbc(tone(phase, -60, -70))


def test_too_few_samples_fail():
    with pytest.raises(DataError):
        thd.period_dbc(np.sin(2 * np.pi * np.arange(4) / 4))


# merged code from the logic's record

def logic_lines(frequency, second, third, end, glitch_before=0, glitch_after=0):
    """One record line a conversion; glitches sit one conversion outside the window."""
    start, stop = thd_curve.window(frequency)
    lines = []
    for k in range(int(end / stimuli.CONVERSION)):
        edge = stimuli.FIRST_SAMPLE + k * stimuli.CONVERSION
        phase = 2 * np.pi * frequency * (edge - stimuli.THD_START)
        code = tone(phase, second, third, amplitude=230000)
        if start - stimuli.CONVERSION < edge < start:
            code += glitch_before
        if stop < edge < stop + stimuli.CONVERSION:
            code += glitch_after
        code = int(round(code))
        lines.append(f"{(edge + 0.1e-6) * 1e9:.1f} {code // 8} 0 {code} 0 0 0 1")
    return lines


def write_logic(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def merged(path, frequency):
    start, _ = thd_curve.window(frequency)
    return thd.merged_dbc(str(path), start, thd_curve.samples_per_period(frequency))


@pytest.mark.parametrize("frequency", [500, 2500, 5000])
@pytest.mark.parametrize("second, third", [(-84, -96), (-96, -84)])
def test_merged_code_known_answer(tmp_path, frequency, second, third):
    _, stop = thd_curve.window(frequency)
    write_logic(tmp_path / "logic.txt", logic_lines(frequency, second, third, stop + 10e-6))
    assert merged(tmp_path / "logic.txt", frequency) == pytest.approx(expected(second, third), abs=0.1)


def test_merged_code_window_leaves_out_its_neighbours(tmp_path):
    _, stop = thd_curve.window(2500)
    glitch = 3000
    write_logic(tmp_path / "logic.txt", logic_lines(2500, -90, -95, stop + 10e-6, glitch, glitch))
    assert merged(tmp_path / "logic.txt", 2500) == pytest.approx(expected(-90, -95), abs=0.1)


def test_record_that_stops_inside_the_window_fails(tmp_path):
    _, stop = thd_curve.window(2500)
    write_logic(tmp_path / "logic.txt", logic_lines(2500, -90, -95, stop - 10e-6))
    with pytest.raises(DataError):
        merged(tmp_path / "logic.txt", 2500)


def test_record_from_a_run():
    # the 5 kHz point's record at tt, whose held value carries the stand-in's own H2
    start, _ = thd_curve.window(5000)
    assert -86 < thd.merged_dbc(case("thd_curve_logic.txt"), start, 40) < -82
    with pytest.raises(DataError):
        thd.merged_dbc(case("thd_curve_logic.txt"), start + 20e-6, 40)


@pytest.mark.parametrize("name", ["thd_curve_logic_garbled.txt", "thd_curve_logic_fields.txt",
                                  "thd_curve_logic_wide.txt", "empty.txt", "no_such_record.txt"])
def test_bad_record_fails(name):
    with pytest.raises(DataError):
        thd.merged_dbc(case(name), 0.0, 40)


# extracted core and cpu time

def test_extracted_cells_pass():
    with open(case("thd_curve_cells_extracted.spice")) as handle:
        assert thd_curve.netlist(handle.read()) == "extracted core"


def test_schematic_cells_fail():
    with open(case("thd_curve_cells_schematic.spice")) as handle:
        text = handle.read()
    with pytest.raises(thd_curve.CurveError):
        thd_curve.netlist(text)


def test_missing_drawn_block_fails():
    with open(case("thd_curve_cells_extracted.spice")) as handle:
        text = handle.read().replace(".subckt sample_hold", ".subckt other_block")
    with pytest.raises(thd_curve.CurveError):
        thd_curve.netlist(text)


def test_run_facts_read():
    facts = thd_curve.run_facts(case("thd_curve_run.run"))
    assert facts == {"commit": "9f510ca", "core": "dc06c53b1929f903", "changed": "none", "logic": "3e905ada2aecd8b3",
                     "cpu_s": pytest.approx(187.4)}


@pytest.mark.parametrize("name", ["thd_curve_run_garbled.run", "thd_curve_run_twice.run", "thd_curve_run_unchanged.run",
                                  "thd_curve_run_commit.run", "thd_curve_run_logic.run", "thd_curve_run_zero.run",
                                  "empty.txt", "no_such.run"])
def test_bad_run_facts_fail(name):
    with pytest.raises(thd_curve.CurveError):
        thd_curve.run_facts(case(name))


def vvp(path, address, release):
    path.write_text(f'S_{address} .scope module, "merge_ctrl";\n'
                    f'P_{address}a .param/l "RELEASE_AFTER" 1 4 30, +C4<{release:08b}>;\n')
    return path


def test_logic_hash_ignores_addresses_only(tmp_path):
    first = vvp(tmp_path / "first.vvp", "0x5593", 64)
    second = vvp(tmp_path / "second.vvp", "0x7f01", 64)
    changed = vvp(tmp_path / "changed.vvp", "0x5593", 16)
    assert thd_curve.logic_hash(first) == thd_curve.logic_hash(second)
    assert thd_curve.logic_hash(first) != thd_curve.logic_hash(changed)
    with pytest.raises(thd_curve.CurveError):
        thd_curve.logic_hash(tmp_path / "none.vvp")


# a run folder from end to end

STEP = 1e-6


def wave(frequency, second, third, glitches=(), open_at=()):
    """out_high, vcm, clk and drive of a run, out_high disturbed just after every edge."""
    _, stop = thd_curve.window(frequency)
    end = stop + stimuli.CURVE_TAIL
    edges = np.arange(stimuli.FIRST_SAMPLE, end, stimuli.CONVERSION)
    time = np.unique(np.concatenate([np.arange(0, end, STEP), edges - 1e-9, edges + 1e-9, edges - 2e-9, [end]]))
    since = np.mod(time - stimuli.FIRST_SAMPLE, stimuli.CONVERSION)
    clock = np.where((since > 0.5e-9) & (since < 2.5e-6), 0.0, 5.0)
    phase = 2 * np.pi * frequency * (time - stimuli.THD_START)
    output = 2.5 + tone(phase, second, third, amplitude=1.4)
    output = np.where((since > 0.5e-9) & (since < 0.3e-6), output + 1e-3, output)
    drive = np.full_like(time, 1.8)
    for instant, glitch in glitches:
        output = np.where(np.abs(time - instant) < 0.1e-6, output + glitch, output)
    for instant in open_at:
        drive = np.where(np.abs(time - instant) < 1e-6, 0.0, drive)
    return {"time": time, "v(vcm)": np.full_like(time, 2.5), "v(clk)": clock,
            "v(out_high)": output, "v(samp_high)": output, "v(drive)": drive}


def make_run(runs, frequency, corner, second=-100, third=-105, **disturbance):
    folder = thd_curve.run_folder(str(runs), frequency, corner)
    os.makedirs(folder)
    write(os.path.join(folder, "thd_curve.txt"), wave(frequency, second, third, **disturbance))
    _, stop = thd_curve.window(frequency)
    write_logic(os.path.join(folder, "logic.txt"), logic_lines(frequency, -84, -97, stop + 10e-6))
    shutil.copy(case("thd_curve_cells_extracted.spice"), os.path.join(folder, "cells.spice"))
    shutil.copy(case("thd_curve_run.run"), os.path.join(runs, f"{thd_curve.run_name(frequency, corner)}.run"))
    return folder


@pytest.mark.parametrize("second, third", [(-100, -105), (-105, -100)])
def test_out_high_known_answer(tmp_path, second, third):
    folder = make_run(tmp_path, 2500, "tt", second, third)
    row = thd_curve.measure(folder, 2500)
    assert row["out_high_dbc"] == pytest.approx(expected(second, third), abs=0.1)
    assert row["merged_dbc"] == pytest.approx(expected(-84, -97), abs=0.1)
    assert row["driven"] == row["samples"] == 80


@pytest.mark.parametrize("glitch", [500e-6, -500e-6])
def test_worst_sample_names_its_time_sign_and_drive(tmp_path, glitch):
    start, _ = thd_curve.window(4000)
    instant = start + stimuli.FIRST_SAMPLE + 11 * stimuli.CONVERSION
    folder = make_run(tmp_path, 4000, "tt", -120, -125, glitches=[(instant, glitch)], open_at=[instant])
    row = thd_curve.measure(folder, 4000)
    assert row["worst_us"] == pytest.approx(instant * 1e6, abs=1e-3)
    assert 0.9 < row["worst_uv"] / (glitch * 1e6) < 1.0
    assert not row["worst_driven"]
    assert row["driven"] == 49


@pytest.mark.parametrize("first, second", [(300e-6, -500e-6), (-500e-6, 300e-6)])
def test_worst_sample_is_the_larger_in_both_orders(tmp_path, first, second):
    start, _ = thd_curve.window(4000)
    early = start + stimuli.FIRST_SAMPLE + 5 * stimuli.CONVERSION
    late = early + 20 * stimuli.CONVERSION
    folder = make_run(tmp_path, 4000, "tt", -120, -125, glitches=[(early, first), (late, second)])
    row = thd_curve.measure(folder, 4000)
    assert row["worst_us"] == pytest.approx((early if abs(first) > abs(second) else late) * 1e6, abs=1e-3)
    assert row["worst_uv"] == pytest.approx(-500, rel=0.1)
    assert row["worst_driven"] and row["driven"] == 50


@pytest.mark.parametrize("column", ["v(out_high)", "v(clk)", "v(drive)", "v(vcm)"])
def test_missing_column_fails(tmp_path, column):
    folder = make_run(tmp_path, 5000, "tt")
    columns = wave(5000, -100, -105)
    del columns[column]
    write(os.path.join(folder, "thd_curve.txt"), columns)
    with pytest.raises(DataError):
        thd_curve.measure(folder, 5000)


def test_wave_that_ends_early_fails(tmp_path):
    folder = make_run(tmp_path, 5000, "tt")
    columns = wave(5000, -100, -105)
    short = columns["time"] < 400e-6
    write(os.path.join(folder, "thd_curve.txt"), {name: values[short] for name, values in columns.items()})
    with pytest.raises(DataError):
        thd_curve.measure(folder, 5000)


def test_garbled_wave_fails(tmp_path):
    folder = make_run(tmp_path, 5000, "tt")
    shutil.copy(case("garbled.txt"), os.path.join(folder, "thd_curve.txt"))
    with pytest.raises(DataError):
        thd_curve.measure(folder, 5000)


def whole_curve(runs):
    for frequency, corner in thd_curve.points():
        make_run(runs, frequency, corner)


def options(tmp_path):
    return ["--reuse", "--runs", str(tmp_path / "runs"), "--record", str(tmp_path / "curve.rst"),
            "--plot", str(tmp_path / "curve.png")]


def test_record_from_every_point(tmp_path, monkeypatch):
    # the picture needs matplotlib, which ci does not install
    drawn = []
    monkeypatch.setattr(thd_curve, "plot", lambda rows, path: drawn.append((len(rows), path)))
    whole_curve(tmp_path / "runs")
    assert thd_curve.main(options(tmp_path)) == 0
    assert drawn == [(7, str(tmp_path / "curve.png"))]
    text = (tmp_path / "curve.rst").read_text()
    assert text.splitlines()[0].startswith(".. Generated by doc/thd_curve.py")
    assert "from the extracted core, on commit 9f510ca." in " ".join(text.split())
    assert text.count("     - -98.8") == 7
    assert text.count("     - -83.8") == 7
    assert "     - ss_hot" in text


def test_missing_point_fails_without_a_record(tmp_path):
    whole_curve(tmp_path / "runs")
    shutil.rmtree(thd_curve.run_folder(str(tmp_path / "runs"), 1000, "tt"))
    assert thd_curve.main(options(tmp_path)) == 1
    assert not (tmp_path / "curve.rst").exists()


def test_missing_run_facts_fail(tmp_path):
    whole_curve(tmp_path / "runs")
    os.remove(tmp_path / "runs" / f"{thd_curve.run_name(500, 'ss_hot')}.run")
    assert thd_curve.main(options(tmp_path)) == 1
    assert not (tmp_path / "curve.rst").exists()


def write_facts(runs, frequency, corner, commit="9f510ca", core="dc06c53b1929f903", changed="none",
                logic="3e905ada2aecd8b3"):
    with open(runs / f"{thd_curve.run_name(frequency, corner)}.run", "w") as handle:
        handle.write(f"commit = {commit}\ncore = {core}\nchanged = {changed}\nlogic = {logic}\ncpu_s = 187.4\n")


@pytest.mark.parametrize("facts", [{"core": "c84222fe9462cd85"}, {"changed": "rtl/merge_ctrl.sv"},
                                   {"logic": "5d1a46b6810c028e"}])
def test_runs_from_two_sources_fail(tmp_path, facts):
    whole_curve(tmp_path / "runs")
    write_facts(tmp_path / "runs", 2000, "tt", **facts)
    assert thd_curve.main(options(tmp_path)) == 1
    assert not (tmp_path / "curve.rst").exists()


def test_runs_on_two_commits_of_one_core_are_named(tmp_path, monkeypatch):
    monkeypatch.setattr(thd_curve, "plot", lambda rows, path: None)
    whole_curve(tmp_path / "runs")
    write_facts(tmp_path / "runs", 2000, "tt", commit="8ab06cc")
    assert thd_curve.main(options(tmp_path)) == 0
    text = " ".join((tmp_path / "curve.rst").read_text().split())
    assert "on commits 9f510ca and 8ab06cc, which hold the same core and logic." in text


def test_record_names_uncommitted_changes():
    row = {"commit": "9f510ca", "core": "dc06c53b1929f903", "changed": "rtl/merge_ctrl.sv spice/nevrange.spice",
           "logic": "3e905ada2aecd8b3",
           "frequency": 5000, "corner": "tt",
           "out_high_dbc": -106.2, "merged_dbc": -83.5, "driven": 40, "samples": 40, "worst_uv": -11.2,
           "worst_us": 372.5, "worst_driven": True, "cpu_s": 316.4}
    text = " ".join(thd_curve.record([row]).split())
    assert "on commit 9f510ca with uncommitted changes to ``rtl/merge_ctrl.sv``, ``spice/nevrange.spice``." in text


def test_point_off_the_curve_is_refused(tmp_path):
    whole_curve(tmp_path / "runs")
    assert thd_curve.main(options(tmp_path) + ["--only", "1500@tt"]) == 1
    assert thd_curve.main(options(tmp_path) + ["--only", "1000@ss_cold"]) == 1
