import importlib.util
import os

import pytest

from records import ROOT

CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("logic_run", os.path.join(ROOT, "rtl", "tb", "run.py"))
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_last_figure_is_the_count():
    assert logic_run.last_figure(case("logic_bench.log"), "failures") == 1


def test_other_name_fails():
    with pytest.raises(ValueError, match="failures"):
        logic_run.last_figure(case("logic_bench.log"), "reset_unknown")


def test_bench_stopped_before_its_figure_fails():
    with pytest.raises(ValueError):
        logic_run.last_figure(case("logic_bench_truncated.log"), "failures")


def test_garbled_count_fails():
    with pytest.raises(ValueError):
        logic_run.last_figure(case("logic_bench_garbled.log"), "failures")


def test_no_output_fails():
    with pytest.raises(ValueError):
        logic_run.last_figure("", "failures")
