import os
import sys
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import ledger
from records import ROOT

CASES = os.path.join(ROOT, "tests", "cases")


def test_jobs_follow_the_rows_corners():
    jobs = ledger.jobs_of(os.path.join(CASES, "ledger_config.toml"))
    assert [(bench, corner) for _, _, bench, corner in jobs] == [
        ("gain", "tt"), ("gain", "ss_cold"), ("gain", "ff_hot"), ("supply", "tt"), ("logic", None),
        (ledger.LAYOUT_CHECKS, None)]


def test_faults_name_the_bench_of_their_row():
    assert ledger.fault_rows(os.path.join(CASES, "ledger_config.toml")) == [
        ("cap_unit", "spec:gain_row", "gain"), ("array_dummy", "lvs", None)]


def test_layout_checks_and_benches_get_their_own_commands():
    path = os.path.join(CASES, "ledger_config.toml")
    assert ledger.command(("x", path, "gain", "tt"), "/tmp/w")[:5] == ["signoff", "sim", "tests/cases/ledger_config.toml",
                                                                      "gain", "-j"]
    assert "--corner" in ledger.command(("x", path, "gain", "tt"), "/tmp/w")
    checks = ledger.command(("x", path, ledger.LAYOUT_CHECKS, None), "/tmp/w")
    assert checks[:2] == ["signoff", "run"] and ledger.LAYOUT_CHECKS in checks and "--corner" not in checks


@pytest.mark.parametrize("name", ["ledger_no_bench.toml", "ledger_missing.toml", "garbled.txt"])
def test_config_without_benches_or_unreadable_fails(name):
    with pytest.raises(ledger.LedgerError):
        ledger.jobs_of(os.path.join(CASES, name))


def busy(seconds):
    return [sys.executable, "-c", f"import time\nend = time.process_time() + {seconds}\n"
            "while time.process_time() < end: pass"]


def test_cpu_time_of_each_job_in_both_orders(tmp_path):
    jobs = [("a", "", "short", "tt"), ("a", "", "long", "tt")]
    lengths = {"short": 0.3, "long": 1.2}
    seconds = ledger.run(jobs, 2, tmp_path, lambda job: busy(lengths[job[2]]))
    assert seconds[jobs[0]][0] == pytest.approx(0.3, abs=0.2)
    assert seconds[jobs[1]][0] == pytest.approx(1.2, abs=0.2)
    seconds = ledger.run(jobs[::-1], 1, tmp_path, lambda job: busy(lengths[job[2]]))
    assert seconds[jobs[0]][0] == pytest.approx(0.3, abs=0.2)
    assert seconds[jobs[1]][0] == pytest.approx(1.2, abs=0.2)


def test_waiting_is_not_cpu_time(tmp_path):
    job = ("a", "", "sleep", "tt")
    seconds = ledger.run([job], 1, tmp_path, lambda _: [sys.executable, "-c", "import time; time.sleep(0.5)"])
    cpu, wall = seconds[job]
    assert cpu < 0.3 and wall >= 0.5


def test_failing_job_fails_and_stops_the_others(tmp_path):
    jobs = [("a", "", "bad", "tt"), ("a", "", "slow", "tt")]
    commands = {"bad": [sys.executable, "-c", "import sys; sys.exit(3)"],
                "slow": [sys.executable, "-c", f"open(r'{tmp_path}/started', 'w').close()\nimport time\ntime.sleep(30)"]}
    begun = time.monotonic()
    with pytest.raises(ledger.LedgerError, match="failed"):
        ledger.run(jobs, 2, tmp_path, lambda job: commands[job[2]])
    assert time.monotonic() - begun < 20


def test_table_sums_each_configuration():
    seconds = {("nevrange", "", "merge", "tt"): (120.0, 1), ("nevrange", "", "merge", "ff_hot"): (180.0, 1),
               ("nevrange", "", "logic", None): (60.0, 1), ("pga_low", "", "gain", "tt"): (30.0, 1)}
    text = ledger.table(seconds, [], "abc1234")
    assert "| nevrange | merge | 120 |  |  | 180 |  | 5.0 |" in text
    assert "| nevrange | logic |  |  |  |  | 60 | 1.0 |" in text
    assert "nevrange: 6.0 CPU minutes" in text
    assert "pga_low: 0.5 CPU minutes" in text
    assert "all: 6.5 CPU minutes" in text
    assert "abc1234" in text


def test_fault_costs_its_benches_corners_again():
    seconds = {("nevrange", "", "gain", "tt"): (10.0, 1), ("nevrange", "", "gain", "ss_cold"): (20.0, 1)}
    faults = [("nevrange", "cap_unit", "spec:pole_match", "gain"), ("nevrange", "array_dummy", "lvs", None)]
    text = ledger.table(seconds, faults, "abc1234")
    assert "| nevrange | fault cap_unit (spec:pole_match) |  |  |  |  | 30 | 0.5 |" in text
    assert "| nevrange | fault array_dummy (lvs) |  |  |  |  | not a bench | 0.0 |" in text
    assert "nevrange: 1.0 CPU minutes" in text
