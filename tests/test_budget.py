import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import budget

PARAMS = {"r_in_high": 40e3, "r_fb_high": 32e3, "c_fb_high": 26e-12, "r_in_low": 20e3, "r_fb_low": 128e3,
          "c_fb_low": 6.5e-12, "a0_high": 2e4, "a0_low": 5e4, "gbw_high": 12e6, "gbw_low": 10e6, "r_drive": 45.0,
          "offset_f1": 1e-4, "offset_f2": -2e-4, "droop_rate": 1e-3, "pole_high": 178e3, "pole_low": 170e3}


def tone(second, third, periods=8, count=1600):
    phase = 2 * np.pi * periods * np.arange(count) / count
    return np.sin(phase) + 10 ** (second / 20) * np.sin(2 * phase) + 10 ** (third / 20) * np.sin(3 * phase + 0.4)


def test_known_harmonics():
    assert budget.thd_dbc(tone(-60, -70), 8) == pytest.approx(-59.586, abs=0.01)


def test_halved_harmonics_move_six_db():
    assert budget.thd_dbc(tone(-60, -200), 8) - budget.thd_dbc(tone(-66.0206, -200), 8) == pytest.approx(6.02, abs=0.01)


def test_record_of_broken_periods_fails():
    with pytest.raises(budget.DataError):
        budget.thd_dbc(tone(-60, -70)[:1590], 8)


def test_matched_network_gives_exactly_eight_times():
    r_fb = budget.matched_r_fb_low(PARAMS)
    high = budget.closed_loop(PARAMS["r_in_high"], PARAMS["r_fb_high"], PARAMS["a0_high"])
    low = budget.closed_loop(PARAMS["r_in_low"], r_fb, PARAMS["a0_low"])
    assert low / high == pytest.approx(8, rel=1e-9)


def test_poles_are_matched_except_in_the_pole_variant():
    variants = {label.split(" (")[0]: values for label, values, _ in budget.variants(PARAMS, -0.3, 6.0, -0.5)}
    assert variants["none, the record's floor"]["pole_low"] == 178e3
    assert variants["gain mismatch alone, -0.300 %"]["pole_low"] == 178e3
    assert variants["pole mismatch alone"]["pole_low"] == 170e3
    assert variants["all of the above"]["pole_low"] == 170e3


def test_each_contribution_stands_alone():
    variants = budget.variants(PARAMS, -0.3, 6.0, -0.5)
    rows = {label.split(",")[0].split(" (")[0]: values for label, values, _ in variants[:3] + variants[4:]}
    ideal = rows["none"]
    assert ideal["offset_low"] == 0 and ideal["r_drive"] < 0.01 and ideal["droop_rate"] == 0
    assert rows["gain mismatch alone"]["r_fb_low"] == pytest.approx(ideal["r_fb_low"] * 0.997)
    assert rows["gain mismatch alone"]["offset_low"] == 0
    assert rows["offset mismatch alone"]["offset_low"] == pytest.approx(6e-3)
    assert variants[3][1]["offset_low"] == pytest.approx(-0.5e-3)
    assert rows["residual nonlinear current alone"]["r_drive"] == 45.0
    assert rows["residual nonlinear current alone"]["r_fb_low"] == ideal["r_fb_low"]


def test_record_needs_every_code():
    text = "merged 100 1 0\nmerged 101 1 0\n"
    assert list(budget.read_record(text, 2)) == [100, 101]
    with pytest.raises(budget.BudgetError):
        budget.read_record(text, 3)
    with pytest.raises(budget.BudgetError):
        budget.read_record("merged 1x0 1 0\nmerged 101 1 0\n", 2)
    with pytest.raises(budget.BudgetError):
        budget.read_record("merged 100 1\nmerged 101 1 0\n", 2)


def test_parameters_need_every_block_figure(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("".join(f"{name} {value}\n" for name, value in PARAMS.items() if name != "r_drive"))
    with pytest.raises(budget.BudgetError):
        budget.read_parameters(str(path))
    path.write_text("r_in_high forty\n")
    with pytest.raises(budget.BudgetError):
        budget.read_parameters(str(path))
