
import numpy as np
import pytest

from meas import merge
from records import run_script, figures, assert_fails, clock, sample_instants, held_wave, write

LEVEL = 30e-6


def staircase(levels, low_error=0.0, high_error=0.0, sign=-1.0, drive_levels=None, late_error=None, dwell=None):
    dwell = np.ones(len(levels)) if dwell is None else np.asarray(dwell, dtype=float)
    time = np.arange(0, LEVEL * dwell.sum(), 0.1e-6)
    instants = sample_instants(time)
    starts = np.concatenate(([0.0], np.cumsum(dwell)[:-1])) * LEVEL + 2.8e-6
    starts[0] = 0.0
    index = np.searchsorted(starts, time, side="right") - 1
    vin = np.asarray(levels)[index]
    vcm = np.full_like(time, 2.5)
    sample_index = np.searchsorted(starts, instants, side="right") - 1
    sample_vin = np.asarray(levels)[sample_index]
    high = sign * 0.8 * sample_vin + high_error
    low = np.clip(sign * 6.4 * sample_vin, -1.7, 1.7) + low_error
    if late_error is not None:
        low = low + late_error(instants)
    drive = np.zeros_like(time)
    if drive_levels is not None:
        drive = 1.8 * np.asarray(drive_levels, dtype=float)[index]
    return {"time": time, "v(src)": 2.5 + vin, "v(ain)": 2.5 + vin, "v(vcm)": vcm,
            "v(clk)": clock(time), "v(samp_high)": held_wave(time, 2.5 + high, instants),
            "v(samp_low)": held_wave(time, 2.5 + low, instants), "v(drive)": drive}


LEVELS = [0.0, 0.1, 0.5, 1.0, -0.2, 0.05]
DRIVE = [0, 0, 1, 1, 0, 0]


def run(folder):
    return run_script("merge.py", folder)


def measured(tmp_path, **options):
    write(tmp_path / "merge.txt", staircase(LEVELS, drive_levels=DRIVE, **options))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def test_perfect_channel_scores_zero(tmp_path):
    values = measured(tmp_path)
    assert values["error_pct"] < 0.01
    assert values["misrouted"] == 0
    assert values["scored"] >= 20


def test_low_offset_of_4mv_is_a_quarter_percent(tmp_path):
    values = measured(tmp_path, low_error=4e-3)
    assert values["error_low_pct"] == pytest.approx(0.25, abs=0.005)
    assert values["error_high_pct"] < 0.01


def test_high_offset_is_scored_on_high_range(tmp_path):
    values = measured(tmp_path, high_error=8e-3)
    assert values["error_high_pct"] == pytest.approx(0.5, abs=0.005)
    assert values["error_low_pct"] < 0.01


def test_swapped_sign_fails_large(tmp_path):
    values = measured(tmp_path, sign=1.0)
    assert values["error_pct"] > 50


def test_worst_is_found_early_or_late(tmp_path):
    early = measured(tmp_path, late_error=lambda t: np.where(t < 40e-6, 6e-3, 2e-3))
    late = measured(tmp_path, late_error=lambda t: np.where(t > 140e-6, 6e-3, 2e-3))
    assert early["error_low_pct"] == pytest.approx(0.375, abs=0.005)
    assert late["error_low_pct"] == pytest.approx(0.375, abs=0.005)
    assert early["worst_time_us"] < 40
    assert late["worst_time_us"] > 140


def test_settle_count_needs_four_open_conversions():
    code_high = np.array([100] * 6)
    code_low = np.array([800] * 6)
    ranges = merge.choose_ranges(code_high, code_low, [False] * 6)
    assert ranges == ["high", "high", "high", "low", "low", "low"]
    ranges = merge.choose_ranges(code_high, code_low, [True] + [False] * 5)
    assert ranges == ["high", "high", "high", "high", "low", "low"]


def test_range_choice_edges():
    settled = [False] * 4
    assert merge.choose_ranges([3839] * 4, [30000] * 4, settled)[-1] == "low"
    assert merge.choose_ranges([3840] * 4, [30000] * 4, settled)[-1] == "high"
    assert merge.choose_ranges([-3839] * 4, [-32768] * 4, settled)[-1] == "high"
    assert merge.choose_ranges([100, 100, 5000, 100], [800] * 4, settled)[-1] == "high"


def test_scoring_skips_first_conversion_after_step():
    instants = np.arange(8) * 5e-6 + 2.5e-6
    since = merge.since_step(instants, np.array([2.5e-6]))
    assert list(since >= merge.SCORE_AFTER) == [False, False, True, True, True, True, True, True]


def test_misrouted_sample_is_counted_and_fails(tmp_path):
    # sw2 held closed through a long level inside the low range
    write(tmp_path / "merge.txt", staircase(LEVELS, drive_levels=[0, 0, 1, 1, 1, 0], dwell=[1, 1, 1, 1, 5, 1]))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["misrouted"] == 9
    assert values["error_pct"] == 100


def test_short_stay_on_the_high_range_is_not_misrouted(tmp_path):
    write(tmp_path / "merge.txt", staircase(LEVELS, drive_levels=[0, 0, 1, 1, 1, 0]))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["misrouted"] == 0
    assert values["error_pct"] < 0.01


def test_no_low_range_sample_fails(tmp_path):
    write(tmp_path / "merge.txt", staircase(LEVELS, drive_levels=[1] * 6))
    result = run(tmp_path)
    assert_fails(result)


def test_missing_column_fails(tmp_path):
    record = staircase(LEVELS, drive_levels=DRIVE)
    del record["v(samp_low)"]
    write(tmp_path / "merge.txt", record)
    result = run(tmp_path)
    assert_fails(result)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert_fails(result)


def test_too_few_samples_fails(tmp_path):
    write(tmp_path / "merge.txt", staircase([0.0, 0.1], drive_levels=[0, 0]))
    result = run(tmp_path)
    assert_fails(result)
