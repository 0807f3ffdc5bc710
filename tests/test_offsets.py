import importlib.util
import os
import re
import shutil
import subprocess
import sys

import pytest

from records import ROOT

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "doc", "offsets.py")

spec = importlib.util.spec_from_file_location("offsets", SCRIPT)
offsets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offsets)

# a small count keeps the tests quick; one test reads the default of 300
N = 30

# alternating values give a known mean and sigma at each corner
PAIRS = {"tt": (1.0, 3.0), "ss_cold": (-4.0, -2.0), "ss_hot": (0.5, 0.5), "ff_hot": (-1.0, 5.0)}


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def make_runs(folder, samples=N, cells="offsets_schematic.spice", corners=tuple(PAIRS)):
    template = case("offsets_run.log")
    for corner in corners:
        for n in range(1, samples + 1):
            value = PAIRS[corner][n % 2]
            sample = folder / corner / "spec" / "gain" / f"{corner}_sample_{n}"
            sample.mkdir(parents=True)
            log = re.sub(r"(?m)^offset_diff_mv = .*$", f"offset_diff_mv = {value}", template)
            (sample / "run.log").write_text(log)
        # offsets.py reads the netlist from the first sample's cells alone
        (folder / corner / "spec" / "gain" / f"{corner}_sample_1" / "cells.spice").write_text(case(cells))
    return folder


def generate(folder, samples=N):
    table = folder / "offsets.rst"
    command = [sys.executable, SCRIPT, "--reuse", "--runs", str(folder), "--table", str(table)]
    if samples is not None:
        command += ["--samples", str(samples)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    return result, table


def rows(text):
    cells = re.findall(r"(?m)^ {3}[* ] - (.*)$", text)
    return [cells[i:i + 5] for i in range(0, len(cells), 5)][1:]


def assert_fails(folder, samples=N):
    result, table = generate(folder, samples)
    assert result.returncode != 0
    assert result.stderr
    assert not table.exists()


def test_mean_and_three_sigma():
    mean, spread = offsets.summary([1.0, 3.0] * 15, 30)
    assert mean == pytest.approx(2.0)
    assert spread == pytest.approx(3 * (30 / 29) ** 0.5, abs=1e-9)


def test_summary_of_another_count_fails():
    with pytest.raises(offsets.OffsetError):
        offsets.summary([1.0, 3.0] * 15, 300)


def test_default_is_three_hundred_samples(tmp_path):
    result, table = generate(make_runs(tmp_path, samples=300), None)
    assert result.returncode == 0, result.stderr
    text = table.read_text()
    assert "--samples 300``" in text
    assert "samples 1 to 30 are those that the gain_mismatch row draws in CI" in text
    spread = 3 * (300 / 299) ** 0.5
    assert rows(text)[0] == ["tt", "2.000", f"{spread:.3f}", "300", "schematic"]


def test_default_fails_on_thirty_samples(tmp_path):
    assert_fails(make_runs(tmp_path), None)


def test_signoff_is_asked_for_the_samples(tmp_path, monkeypatch):
    seen = []

    def run(command, **options):
        seen.append(command)
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(offsets.subprocess, "run", run)
    offsets.simulate(str(tmp_path), "ss_hot", 3, 300)
    command = seen[0]
    assert command[:4] == ["signoff", "sim", offsets.CONFIG, "gain"]
    assert command[command.index("--corner") + 1] == "ss_hot"
    assert command[command.index("--samples") + 1] == "300"
    assert command[command.index("-j") + 1] == "3"


@pytest.mark.parametrize("samples", ["1", "0", "-5", "many"])
def test_too_few_samples_fail(tmp_path, samples):
    result = subprocess.run([sys.executable, SCRIPT, "--reuse", "--runs", str(tmp_path), "--samples", samples,
                             "--table", str(tmp_path / "offsets.rst")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert result.stderr
    assert not (tmp_path / "offsets.rst").exists()


def test_sample_value_is_read():
    assert offsets.sample_value(os.path.join(CASES, "offsets_run.log")) == pytest.approx(-2.68151)


def test_table_from_four_corners(tmp_path):
    result, table = generate(make_runs(tmp_path))
    assert result.returncode == 0, result.stderr
    text = table.read_text()
    first = text.splitlines()[0]
    assert "generated" in first.lower() and "doc/offsets.py" in first and "make offsets" in first
    assert "not edit by hand" in first
    spread = 3 * (30 / 29) ** 0.5
    assert rows(text) == [
        ["tt", "2.000", f"{spread:.3f}", "30", "schematic"],
        ["ss_cold", "-3.000", f"{spread:.3f}", "30", "schematic"],
        ["ss_hot", "0.500", "0.000", "30", "schematic"],
        ["ff_hot", "2.000", f"{3 * spread:.3f}", "30", "schematic"],
    ]


def test_extracted_netlist_is_taken_from_the_cells(tmp_path):
    result, table = generate(make_runs(tmp_path, cells="offsets_extracted.spice"))
    assert result.returncode == 0, result.stderr
    assert [row[4] for row in rows(table.read_text())] == ["extracted"] * 4


def test_macro_netlist_is_taken_from_the_cells(tmp_path):
    result, table = generate(make_runs(tmp_path, cells="offsets_macro.spice"))
    assert result.returncode == 0, result.stderr
    assert [row[4] for row in rows(table.read_text())] == ["extracted macro"] * 4


@pytest.mark.parametrize("cells", ["offsets_unclear.spice", "offsets_run.log"])
def test_unclear_netlist_fails(tmp_path, cells):
    assert_fails(make_runs(tmp_path, cells=cells))


def test_missing_corner_fails(tmp_path):
    assert_fails(make_runs(tmp_path, corners=("tt", "ss_cold", "ff_hot")))


def test_missing_cells_fail(tmp_path):
    folder = make_runs(tmp_path)
    (folder / "ss_hot" / "spec" / "gain" / "ss_hot_sample_1" / "cells.spice").unlink()
    assert_fails(folder)


@pytest.mark.parametrize("samples", [N - 1, N + 1])
def test_other_sample_count_fails(tmp_path, samples):
    assert_fails(make_runs(tmp_path, samples=samples))


def test_missing_sample_number_fails(tmp_path):
    folder = make_runs(tmp_path)
    shutil.move(folder / "tt" / "spec" / "gain" / "tt_sample_7", folder / "tt" / "spec" / "gain" / "tt_sample_31")
    assert_fails(folder)


@pytest.mark.parametrize("log", ["offsets_no_value.log", "offsets_garbled.log", "offsets_nan.log"])
def test_bad_sample_fails(tmp_path, log):
    folder = make_runs(tmp_path)
    shutil.copy(os.path.join(CASES, log), folder / "ff_hot" / "spec" / "gain" / "ff_hot_sample_30" / "run.log")
    assert_fails(folder)


def test_failure_leaves_the_old_table(tmp_path):
    folder = make_runs(tmp_path, samples=29)
    (folder / "offsets.rst").write_text("old\n")
    result, table = generate(folder)
    assert result.returncode != 0
    assert table.read_text() == "old\n"


def test_repeated_value_fails(tmp_path):
    folder = make_runs(tmp_path)
    (folder / "ss_cold" / "spec" / "gain" / "ss_cold_sample_3" / "run.log").write_text(case("offsets_run.log") * 2)
    assert_fails(folder)
