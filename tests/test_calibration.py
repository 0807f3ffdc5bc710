import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from records import ROOT

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "model", "calibration.py")

spec = importlib.util.spec_from_file_location("calibration", SCRIPT)
calibration = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calibration)

PARAMS = {"r_in_high": 40e3, "r_fb_high": 32e3, "r_in_low": 20e3, "r_fb_low": 128e3, "a0_high": 1e12,
          "a0_low": 1e12, "offset_high": 0.0, "offset_low": 0.0, "pole_high": 180e3, "pole_low": 181e3}


def text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def tone(second, third, periods=8, count=1600, amplitude=1.0):
    phase = 2 * np.pi * periods * np.arange(count) / count
    return amplitude * (np.sin(phase) + 10 ** (second / 20) * np.sin(2 * phase)
                        + 10 ** (third / 20) * np.sin(3 * phase + 0.4))


# thd of the merged code

def test_thd_known_harmonics():
    assert calibration.thd_dbc(tone(-60, -70), 8) == pytest.approx(-59.586, abs=0.01)


def test_thd_of_halved_harmonics_is_six_db_lower():
    assert calibration.thd_dbc(tone(-60, -200), 8) - calibration.thd_dbc(tone(-66.0206, -200), 8) == \
        pytest.approx(6.02, abs=0.01)


def test_thd_of_codes_does_not_depend_on_scale_or_offset():
    codes = np.round(tone(-70, -75, amplitude=65536)) + 309
    assert calibration.thd_dbc(codes, 8) == pytest.approx(calibration.thd_dbc(tone(-70, -75), 8), abs=0.05)


def test_thd_of_broken_periods_fails():
    with pytest.raises(calibration.DataError):
        calibration.thd_dbc(tone(-60, -70)[:1590], 8)


def test_thd_without_fundamental_or_harmonics_fails():
    with pytest.raises(calibration.DataError):
        calibration.thd_dbc(np.full(1600, 7.0), 8)
    with pytest.raises(calibration.DataError):
        calibration.thd_dbc(np.sin(2 * np.pi * 8 * np.arange(16) / 16), 8)


# straight-line deviation of the staircase

LOW_LEVELS = (-0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2)
HIGH_LEVELS = (-1.5, -1.0, -0.5, 0.5, 1.0, 1.5)
SLOPE = -131072.0


def levels(bumps=None, offset=0.0, ranges=None):
    """A staircase of three conversions a level, merged = SLOPE (ain - offset) plus a bump a level."""
    bumps = bumps or {}
    rows = []
    for ain in sorted(LOW_LEVELS + HIGH_LEVELS):
        low = ranges.get(ain, ain in LOW_LEVELS) if ranges else ain in LOW_LEVELS
        merged = SLOPE * (ain - offset) + bumps.get(ain, 0.0)
        rows.append(np.array([[ain, merged, int(low)]] * 3, dtype=float))
    return rows


def test_straight_staircase_has_no_deviation():
    line = calibration.staircase(levels())
    assert line["deviation_pct"] < 1e-9
    assert line["slope"] == pytest.approx(SLOPE)


def test_deviation_in_the_low_range_is_a_share_of_its_full_scale():
    # the bumps' pattern leaves the fitted line where it was
    step = 65.536
    line = calibration.staircase(levels({-0.1: step, 0.1: step, -0.05: -step, 0.05: -step}))
    assert line["deviation_pct"] == pytest.approx(0.2, rel=1e-6)


def test_deviation_in_the_high_range_is_a_share_of_its_full_scale():
    step = 262.144
    line = calibration.staircase(levels({-1.0: step, 1.0: step, -0.5: -step, 0.5: -step}))
    assert line["deviation_pct"] == pytest.approx(0.1, rel=1e-6)


def test_offset_at_zero_keeps_its_sign():
    assert calibration.staircase(levels(offset=2.4e-3))["offset_mv"] == pytest.approx(2.4, rel=1e-6)
    assert calibration.staircase(levels(offset=-4.7e-3))["offset_mv"] == pytest.approx(-4.7, rel=1e-6)


def test_level_that_changes_range_fails():
    rows = levels()
    rows[3][1, 2] = 0
    with pytest.raises(calibration.CalibrationError):
        calibration.staircase(rows)


def test_staircase_in_one_range_or_without_zero_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.staircase(levels(ranges={ain: False for ain in LOW_LEVELS}))
    with pytest.raises(calibration.CalibrationError):
        calibration.staircase([rows for rows in levels() if rows[0, 0] != 0.0])


def test_staircase_that_does_not_rise_or_is_empty_fails():
    rows = levels()
    rows[4], rows[5] = rows[5], rows[4]
    with pytest.raises(calibration.CalibrationError):
        calibration.staircase(rows)
    rows = levels()
    rows[2] = np.zeros((0, 3))
    with pytest.raises(calibration.CalibrationError):
        calibration.staircase(rows)


# convergence and the worst case

def trace(offsets, gains):
    return np.column_stack([np.arange(1, len(offsets) + 1), offsets, gains])


def test_convergence_counts_the_later_of_d_and_g():
    unit = calibration.GAIN_TOLERANCE_PCT / 100 / calibration.GAIN_UNIT
    offsets = [0, 300, 600, 900, 925, 930, 931, 930, 930, 930]
    gains = [0, 2000, 4000, 5000, 5000, 5000, 5000, 5000, 5000, 5000]
    assert calibration.convergence(trace(offsets, gains)) == 4
    late = list(gains)
    late[7] = 5000 - 1.5 * unit
    assert calibration.convergence(trace(offsets, late)) == 8
    early = [5000 + 2 * unit] + [5000] * 9
    assert calibration.convergence(trace([930] * 8 + [900, 930], early)) == 9


def test_convergence_without_trace_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.convergence(np.zeros((0, 3), dtype=int))


LIMITS = {"thd_after_dbc": -80.0, "deviation_after_pct": 0.1}


def test_worst_case_is_picked_in_either_order():
    thd_bound = {"thd_after_dbc": -82.0, "deviation_after_pct": 0.01}
    quiet = {"thd_after_dbc": -86.0, "deviation_after_pct": 0.01}
    assert calibration.worst([thd_bound, quiet], LIMITS) == 0
    assert calibration.worst([quiet, thd_bound], LIMITS) == 1
    line_bound = {"thd_after_dbc": -90.0, "deviation_after_pct": 0.08}
    assert calibration.worst([line_bound, quiet], LIMITS) == 0
    assert calibration.worst([quiet, line_bound], LIMITS) == 1


def test_worst_of_nothing_or_of_a_zero_deviation_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.worst([], LIMITS)
    with pytest.raises(calibration.CalibrationError):
        calibration.worst([{"thd_after_dbc": -90.0, "deviation_after_pct": 0.0}], LIMITS)


def test_rows_name_both_limits_at_one_corner():
    names, corner, limits = calibration.ci_rows()
    assert len(names) == 2 and corner in calibration.CORNERS
    assert set(limits) == set(LIMITS)


# the testbench's printout

def test_printout_known_answer():
    record = calibration.read_printout(text("calibration_printout.txt"), 4, 16, 3, 2)
    assert record["trace"].tolist() == [[1, 0, 0], [2, 2, 64], [3, 5, 96], [4, 6, 100]]
    assert record["sine"].shape == (16, 2)
    assert record["sine"][2].tolist() == [60000, 0]
    assert [rows[0].tolist() for rows in record["levels"]] == [[-1.0, 131072, 0], [0.0, 5, 1], [1.0, -131062, 0]]


@pytest.mark.parametrize("name", ["calibration_printout_garbled.txt", "calibration_printout_truncated.txt",
                                  "calibration_printout_moved.txt", "empty.txt"])
def test_printout_garbled_truncated_or_moving_when_frozen_fails(name):
    with pytest.raises(calibration.CalibrationError):
        calibration.read_printout(text(name), 4, 16, 3, 2)


def test_printout_of_other_lengths_fails():
    printout = text("calibration_printout.txt")
    for counts in ((5, 16, 3, 2), (4, 24, 3, 2), (4, 16, 4, 2), (4, 16, 3, 3)):
        with pytest.raises(calibration.CalibrationError):
            calibration.read_printout(printout, *counts)


def test_printout_before_calibration_must_have_no_trace():
    with pytest.raises(calibration.CalibrationError):
        calibration.read_printout(text("calibration_printout.txt"), 0, 16, 3, 2)
    before = "\n".join(line for line in text("calibration_printout.txt").splitlines()
                       if line.split()[0] not in ("cal", "frozen", "held"))
    assert len(calibration.read_printout(before, 0, 16, 3, 2)["trace"]) == 0


# cases and the trims they need

def test_eight_cases_with_every_sign_pair():
    assert len(set(calibration.CASES)) == 8
    assert {(low > 0, high > 0, gain > 0) for low, high, gain in calibration.CASES} == \
        {(a, b, c) for a in (True, False) for b in (True, False) for c in (True, False)}
    assert {abs(low) for low, _, _ in calibration.CASES} == {2.4}
    assert {abs(high) for _, high, _ in calibration.CASES} == {4.7}
    assert calibration.WORST in calibration.CASES


def test_case_adds_offsets_and_gain_with_their_signs():
    params = dict(PARAMS, offset_low=-1e-4, offset_high=2e-4)
    case = calibration.case_parameters(params, (2.4, -4.7, 0.5))
    assert case["offset_low"] == pytest.approx(2.3e-3)
    assert case["offset_high"] == pytest.approx(-4.5e-3)
    assert case["r_fb_low"] == pytest.approx(128e3 * 1.005)
    assert case["pole_low"] == 181e3
    assert params["offset_low"] == -1e-4


def test_case_moves_the_low_pole_to_the_spread():
    case = calibration.case_parameters(PARAMS, (-2.4, 4.7, -0.5), -2.28)
    assert case["pole_low"] == pytest.approx(180e3 * 0.9772)
    assert calibration.pole_difference_pct(case) == pytest.approx(-2.28)
    assert case["r_fb_low"] == pytest.approx(128e3 * 0.995)


def test_expected_trims_known_answer():
    case = calibration.case_parameters(PARAMS, (2.4, -4.7, 0.5))
    offset, gain = calibration.expected_trims(case)
    assert offset == pytest.approx(6.4 * 20480 * 7.1e-3, rel=1e-6)
    assert gain == pytest.approx(1 - 1 / 1.005, rel=1e-6)
    offset, gain = calibration.expected_trims(calibration.case_parameters(PARAMS, (-2.4, -4.7, -0.5)))
    assert offset == pytest.approx(6.4 * 20480 * 2.3e-3, rel=1e-6)
    assert gain == pytest.approx(1 - 1 / 0.995, rel=1e-6)


def test_divider_of_both_inputs():
    assert calibration.divider(PARAMS) == pytest.approx(13333.33 / (13333.33 + 1050), rel=1e-5)


# one corner's printout of all eight cases

def test_corner_record_known_answer():
    record = calibration.corner_record(text("calibration_corner.log"))
    assert len(record["cases"]) == 8
    assert record["worst"]["worst_case"] == 2
    assert record["cases"][1]["offset_high_mv"] == 4.7
    assert record["cases"][1]["gain_mismatch_pct"] == -0.5
    assert record["cases"][2]["offset_high_mv"] == -4.7
    assert record["worst"]["thd_after_dbc"] == record["cases"][1]["thd_after_dbc"]
    assert record["spread"]["spread_pole_diff_pct"] == -2.28


@pytest.mark.parametrize("change", [("case5_thd_after_dbc = ", "case5_thd_dbc = "),
                                    ("worst_case = 2", "worst_case = 9"),
                                    ("spread_conversions = ", "spread_conversions = x")])
def test_corner_record_missing_or_garbled_fails(change):
    with pytest.raises(calibration.BenchError):
        calibration.corner_record(text("calibration_corner.log").replace(*change))


def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    done = subprocess.run([sys.executable, SCRIPT], env=dict(environment, CALIBRATION_CASES="some"),
                          capture_output=True, text=True)
    assert done.returncode != 0 and "CALIBRATION_CASES" in done.stderr


def test_document_says_it_is_generated_and_holds_every_case():
    record = calibration.corner_record(text("calibration_corner.log"))
    records = {"tt": record, "ff_hot": record}
    page = calibration.document(records, {"tt": 600.0, "ff_hot": 660.0}, ["calibration_thd"], "tt", LIMITS)
    assert page.splitlines()[0].startswith(".. written by model/calibration.py")
    assert page.count("   * - tt\n") == 8 + 2 and page.count("   * - ff_hot\n") == 8 + 2
    assert "tt 10.0 minutes, ff_hot 11.0 minutes" in page
