import os

import numpy as np
import pytest

from meas import thd
from meas.wavefile import DataError
from records import ROOT, CONVERSION, run_script, figures, assert_fails, clock, write

FREQUENCY = 5e3


def tone(instants, second=-60.0, third=-70.0, amplitude=1.5):
    phase = 2 * np.pi * FREQUENCY * instants
    return amplitude * (np.sin(phase) + 10 ** (second / 20) * np.sin(2 * phase)
                        + 10 ** (third / 20) * np.sin(3 * phase + 0.3))


def expected(second, third):
    return 10 * np.log10(10 ** (second / 10) + 10 ** (third / 10))


def test_known_harmonics():
    instants = np.arange(40) * 5e-6
    assert thd.thd_dbc(tone(instants)) == pytest.approx(-59.586, abs=0.1)


def test_halved_harmonic_moves_six_db():
    instants = np.arange(40) * 5e-6
    full = thd.thd_dbc(tone(instants, -60, -200))
    half = thd.thd_dbc(tone(instants, -60 - 6.0206, -200))
    assert full - half == pytest.approx(6.02, abs=0.05)


def test_amplitude_does_not_matter_but_ratio_does():
    instants = np.arange(40) * 5e-6
    assert thd.thd_dbc(2 * tone(instants)) == pytest.approx(thd.thd_dbc(tone(instants)), abs=1e-9)


def test_wrong_sample_count_fails():
    with pytest.raises(DataError):
        thd.thd_dbc(np.ones(39))


def tracked_wave(time, before, after, lag):
    """before(edge) until lag after each falling edge, then after(edge) until the clock rises."""
    since = np.mod(time - 2.5e-6, CONVERSION)
    edge = time - since
    return np.where(since < lag, before(edge), np.where(since < 2.5e-6, after(edge), before(edge + CONVERSION)))


def record(second, third, held=(-70, -75)):
    time = np.arange(0, 425e-6, 0.1e-6)
    vcm = np.full_like(time, 2.5)

    # out_high moves 0.3 us after each falling edge, and the stand-in tracks it while the clock is high
    def tracking(t):
        return 2.5 + tone(t, second, third)
    output = tracked_wave(time, tracking, lambda t: 2.5 + tone(t, -20, -20), 0.3e-6)
    samples = tracked_wave(time, tracking, lambda t: 2.5 + tone(t, *held), 0.0)

    drive = np.where((time > 260e-6) & (time < 300e-6), 1.8, 0.0)
    ain = 2.5 + 0.2 * np.sin(2 * np.pi * FREQUENCY * time)
    sum_low = 2.5 + 0.01 * (ain - 2.5) + 1e-3 * np.where(ain > 2.6, 1.0, 0.0)
    return {"time": time, "v(clk)": clock(time), "v(out_high)": output, "v(samp_high)": samples,
            "v(vcm)": vcm, "v(drive)": drive, "v(sum_low)": sum_low, "v(ain)": ain}


def nohold_record(second, third, held=(-70, -75)):
    wave = record(second, third, held)
    return {key: wave[key] for key in ("time", "v(clk)", "v(out_high)", "v(samp_high)", "v(vcm)", "v(ain)")}


def run(folder, mode="hold"):
    return run_script("thd.py", folder, mode)


def test_hold_record_in_both_orders(tmp_path):
    write(tmp_path / "thd_hold.txt", record(-90, -95, held=(-75, -80)))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"hold_dbc", "held_hold_dbc", "sum_low_nonlin_mv"}
    assert values["hold_dbc"] == pytest.approx(expected(-90, -95), abs=0.2)
    assert values["held_hold_dbc"] == pytest.approx(expected(-75, -80), abs=0.2)

    write(tmp_path / "thd_hold.txt", record(-75, -80, held=(-90, -95)))
    values = figures(run(tmp_path).stdout)
    assert values["hold_dbc"] == pytest.approx(expected(-75, -80), abs=0.2)
    assert values["held_hold_dbc"] == pytest.approx(expected(-90, -95), abs=0.2)


def test_nohold_record_in_both_orders(tmp_path):
    write(tmp_path / "thd_nohold.txt", nohold_record(-60, -70, held=(-50, -55)))
    result = run(tmp_path, "nohold")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"nohold_dbc", "held_nohold_dbc"}
    assert values["nohold_dbc"] == pytest.approx(expected(-60, -70), abs=0.2)
    assert values["held_nohold_dbc"] == pytest.approx(expected(-50, -55), abs=0.2)

    write(tmp_path / "thd_nohold.txt", nohold_record(-50, -55, held=(-60, -70)))
    values = figures(run(tmp_path, "nohold").stdout)
    assert values["nohold_dbc"] == pytest.approx(expected(-50, -55), abs=0.2)
    assert values["held_nohold_dbc"] == pytest.approx(expected(-60, -70), abs=0.2)


def test_each_mode_reads_its_own_record(tmp_path):
    write(tmp_path / "thd_hold.txt", record(-90, -95))
    assert_fails(run(tmp_path, "nohold"))
    (tmp_path / "thd_hold.txt").unlink()
    write(tmp_path / "thd_nohold.txt", nohold_record(-60, -70))
    assert_fails(run(tmp_path, "hold"))


@pytest.mark.parametrize("arguments", [(), ("both",), ("hold", "nohold")])
def test_mode_must_be_named(tmp_path, arguments):
    write(tmp_path / "thd_hold.txt", record(-90, -95))
    assert_fails(run_script("thd.py", tmp_path, *arguments))


def test_nohold_record_without_the_sampler_fails(tmp_path):
    wave = nohold_record(-60, -70)
    del wave["v(samp_high)"]
    write(tmp_path / "thd_nohold.txt", wave)
    assert_fails(run(tmp_path, "nohold"))


@pytest.mark.parametrize("output, held", [((-95, -100), (-80, -85)), ((-80, -85), (-95, -100))])
def test_output_and_held_value_are_kept_apart(tmp_path, output, held):
    write(tmp_path / "thd_hold.txt", record(*output, held=held))
    values = figures(run(tmp_path).stdout)
    assert values["hold_dbc"] == pytest.approx(expected(*output), abs=0.2)
    assert values["held_hold_dbc"] == pytest.approx(expected(*held), abs=0.2)


def test_output_is_read_before_the_falling_edge(tmp_path):
    write(tmp_path / "thd_nohold.txt", nohold_record(-90, -95))
    values = figures(run(tmp_path, "nohold").stdout)
    assert values["nohold_dbc"] == pytest.approx(expected(-90, -95), abs=0.2)


def test_nonlinear_part_of_sum_low(tmp_path):
    write(tmp_path / "thd_hold.txt", record(-90, -95))
    values = figures(run(tmp_path).stdout)
    # a 1 mV step riding on a linear term, seen only while driving
    assert 0.6 < values["sum_low_nonlin_mv"] < 1.2


def test_no_drive_fails(tmp_path):
    hold = record(-90, -95)
    hold["v(drive)"] = np.zeros_like(hold["time"])
    write(tmp_path / "thd_hold.txt", hold)
    assert_fails(run(tmp_path))


@pytest.mark.parametrize("column", ["v(out_high)", "v(samp_high)", "v(clk)"])
def test_missing_column_fails(tmp_path, column):
    hold = record(-90, -95)
    del hold[column]
    write(tmp_path / "thd_hold.txt", hold)
    assert_fails(run(tmp_path))


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path))
    assert_fails(run(tmp_path, "nohold"))


def test_short_record_fails(tmp_path):
    short = {name: values[:1500] for name, values in record(-90, -95).items()}
    short["time"] = short["time"] * 0.5
    write(tmp_path / "thd_hold.txt", short)
    assert_fails(run(tmp_path))


@pytest.mark.parametrize("mode, name", [("hold", "thd_hold.txt"), ("nohold", "thd_nohold.txt")])
def test_garbled_file_fails(tmp_path, mode, name):
    with open(os.path.join(ROOT, "tests", "cases", "garbled.txt")) as handle:
        (tmp_path / name).write_text(handle.read())
    assert_fails(run(tmp_path, mode))
