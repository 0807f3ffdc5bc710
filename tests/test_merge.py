import numpy as np
import pytest

from meas import merge
from records import run_script, figures, assert_fails, clock, sample_instants, write

LEVEL = 30e-6
CODES_PER_VOLT = 32768 / 1.6
CLOCK_LATE = 60e-9


def staircase(levels, dwell=None, step=0.1e-6):
    dwell = np.ones(len(levels)) if dwell is None else np.asarray(dwell, dtype=float)
    time = np.arange(0, LEVEL * dwell.sum(), step)
    starts = np.concatenate(([0.0], np.cumsum(dwell)[:-1])) * LEVEL + 2.8e-6
    starts[0] = 0.0
    vin = np.asarray(levels)[np.searchsorted(starts, time, side="right") - 1]
    wave = {"time": time, "source": 2.5 + vin, "v(ain)": 2.5 + vin, "v(vcm)": np.full_like(time, 2.5),
            "v(clk)": clock(time), "v(drive)": 1.8 * (np.abs(vin) > 0.3)}
    return wave, starts


def logic_record(levels, starts, time_end, low_error=0.0, high_error=0.0, sign=-1.0, late_error=None,
                 low_used=None):
    instants = sample_instants(np.array([0.0, time_end]))
    vin = np.asarray(levels)[np.searchsorted(starts, instants, side="right") - 1]
    high = sign * 0.8 * vin + high_error
    low = np.clip(sign * 6.4 * vin, -1.6, 1.6) + low_error
    if late_error is not None:
        low = low + late_error(instants)
    code_high = np.round(high * CODES_PER_VOLT).astype(int)
    code_low = np.clip(np.round(low * CODES_PER_VOLT), -32768, 32767).astype(int)
    range_low = np.abs(vin) < 0.24 if low_used is None else low_used(instants, vin)
    merged = np.where(range_low, code_low, 8 * code_high)
    lines = [f"{1e9 * (t + CLOCK_LATE):.1f} {h} {l} {m} {int(r)} 0 0 0"
             for t, h, l, m, r in zip(instants, code_high, code_low, merged, range_low)]
    return "\n".join(lines) + "\n"


LEVELS = [0.0, 0.1, 0.5, 1.0, -0.2, 0.05]


def measured(tmp_path, levels=LEVELS, dwell=None, **options):
    wave, starts = staircase(levels, dwell)
    write(tmp_path / "merge.txt", wave)
    (tmp_path / "logic.txt").write_text(logic_record(levels, starts, wave["time"][-1], **options))
    result = run_script("merge.py", tmp_path)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def test_perfect_channel_scores_quantization_only(tmp_path):
    values = measured(tmp_path)
    assert values["error_pct"] < 0.005
    assert values["misrouted"] == 0
    assert values["scored"] >= 20


def test_low_offset_of_4mv_is_a_quarter_percent(tmp_path):
    values = measured(tmp_path, low_error=4e-3)
    assert values["error_low_pct"] == pytest.approx(0.25, abs=0.005)
    assert values["error_high_pct"] < 0.005


def test_high_offset_is_scored_on_high_range(tmp_path):
    values = measured(tmp_path, high_error=8e-3)
    assert values["error_high_pct"] == pytest.approx(0.5, abs=0.005)
    assert values["error_low_pct"] < 0.005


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


def test_scoring_skips_first_conversion_after_step():
    instants = np.arange(8) * 5e-6 + 2.5e-6
    since = merge.since_step(instants, np.array([2.5e-6]))
    assert list(since >= merge.SCORE_AFTER) == [False, False, True, True, True, True, True, True]


def test_merged_code_is_read_in_its_own_range():
    assert merge.merged_output(np.array([2048, 2048 * 8]), np.array([1, 0])) == pytest.approx([0.1, 0.1])


def test_sample_matches_the_edge_before_it():
    edges = np.array([2.5e-6, 7.5e-6, 12.5e-6])
    matched = merge.matching_edges(np.array([2.55e-6, 12.6e-6]), edges)
    assert matched == pytest.approx([2.5e-6, 12.5e-6])
    with pytest.raises(merge.DataError):
        merge.matching_edges(np.array([7.8e-6]), edges)
    with pytest.raises(merge.DataError):
        merge.matching_edges(np.array([2.0e-6]), edges)


def test_long_stay_on_the_high_range_is_misrouted(tmp_path):
    # the high range used through a long level inside the low range
    values = measured(tmp_path, dwell=[1, 1, 1, 1, 5, 1],
                      low_used=lambda t, v: (np.abs(v) < 0.24) & ((t < 120e-6) | (t > 275e-6)))
    assert values["misrouted"] == 9
    assert values["error_pct"] == 100


def test_short_stay_on_the_high_range_is_not_misrouted(tmp_path):
    values = measured(tmp_path, low_used=lambda t, v: (np.abs(v) < 0.24) & ((t < 120e-6) | (t > 150e-6)))
    assert values["misrouted"] == 0
    assert values["error_pct"] < 0.005


def test_no_low_range_sample_fails(tmp_path):
    wave, starts = staircase(LEVELS)
    write(tmp_path / "merge.txt", wave)
    (tmp_path / "logic.txt").write_text(
        logic_record(LEVELS, starts, wave["time"][-1], low_used=lambda t, v: np.zeros(len(t), dtype=bool)))
    assert_fails(run_script("merge.py", tmp_path))


def test_missing_column_fails(tmp_path):
    wave, starts = staircase(LEVELS)
    del wave["v(clk)"]
    write(tmp_path / "merge.txt", wave)
    (tmp_path / "logic.txt").write_text(logic_record(LEVELS, starts, 180e-6))
    assert_fails(run_script("merge.py", tmp_path))


def test_missing_record_fails(tmp_path):
    wave, _ = staircase(LEVELS)
    write(tmp_path / "merge.txt", wave)
    assert_fails(run_script("merge.py", tmp_path))


def test_garbled_record_fails(tmp_path):
    wave, starts = staircase(LEVELS)
    write(tmp_path / "merge.txt", wave)
    text = logic_record(LEVELS, starts, wave["time"][-1]).splitlines()
    text[5] = text[5].replace(" 0 0 0", " 0 x 0")
    (tmp_path / "logic.txt").write_text("\n".join(text) + "\n")
    assert_fails(run_script("merge.py", tmp_path))


def test_short_record_line_fails(tmp_path):
    wave, starts = staircase(LEVELS)
    write(tmp_path / "merge.txt", wave)
    text = logic_record(LEVELS, starts, wave["time"][-1]).splitlines()
    text[3] = " ".join(text[3].split()[:5])
    (tmp_path / "logic.txt").write_text("\n".join(text) + "\n")
    assert_fails(run_script("merge.py", tmp_path))


def test_missing_waveform_fails(tmp_path):
    wave, starts = staircase(LEVELS)
    (tmp_path / "logic.txt").write_text(logic_record(LEVELS, starts, wave["time"][-1]))
    assert_fails(run_script("merge.py", tmp_path))


def test_too_few_samples_fails(tmp_path):
    values = [0.0, 0.1]
    wave, starts = staircase(values)
    write(tmp_path / "merge.txt", wave)
    (tmp_path / "logic.txt").write_text(logic_record(values, starts, wave["time"][-1]))
    assert_fails(run_script("merge.py", tmp_path))


def test_scored_samples_do_not_depend_on_the_time_step():
    counts = []
    for step in (0.1e-6, 0.025e-6):
        wave, starts = staircase(LEVELS, step=step)
        instants = sample_instants(wave["time"])
        steps = merge.step_times(wave["time"], wave["source"])
        assert len(steps) == len(LEVELS)
        counts.append(np.count_nonzero(merge.since_step(instants, steps) >= merge.SCORE_AFTER))
    assert counts[0] == counts[1] > 0
