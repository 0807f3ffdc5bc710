import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import ledger
from records import ROOT

CASES = os.path.join(ROOT, "tests", "cases")


def test_jobs_take_the_included_corners_and_one_run_without_corners():
    jobs = ledger.jobs_of(os.path.join(CASES, "ledger_config.toml"))
    assert [(bench, corner) for _, _, bench, corner in jobs] == [("gain", "tt"), ("gain", "ff_hot"), ("logic", None)]


@pytest.mark.parametrize("name", ["ledger_no_bench.toml", "ledger_missing.toml", "garbled.txt"])
def test_config_without_benches_or_unreadable_fails(name):
    with pytest.raises(ledger.LedgerError):
        ledger.jobs_of(os.path.join(CASES, name))


def busy(seconds):
    return [sys.executable, "-c", f"import time\nend = time.process_time() + {seconds}\n"
            "while time.process_time() < end: pass"]


def test_cpu_time_of_each_job_in_both_orders():
    jobs = [("a", "", "short", "tt"), ("a", "", "long", "tt")]
    lengths = {"short": 0.3, "long": 1.2}
    seconds = ledger.run(jobs, 2, lambda job: busy(lengths[job[2]]))
    assert seconds[jobs[0]][0] == pytest.approx(0.3, abs=0.2)
    assert seconds[jobs[1]][0] == pytest.approx(1.2, abs=0.2)
    seconds = ledger.run(jobs[::-1], 1, lambda job: busy(lengths[job[2]]))
    assert seconds[jobs[0]][0] == pytest.approx(0.3, abs=0.2)
    assert seconds[jobs[1]][0] == pytest.approx(1.2, abs=0.2)


def test_waiting_is_not_cpu_time():
    job = ("a", "", "sleep", "tt")
    seconds = ledger.run([job], 1, lambda _: [sys.executable, "-c", "import time; time.sleep(0.5)"])
    cpu, wall = seconds[job]
    assert cpu < 0.3 and wall >= 0.5


def test_failing_job_fails():
    with pytest.raises(ledger.LedgerError, match="failed"):
        ledger.run([("a", "", "bad", "tt")], 1, lambda _: [sys.executable, "-c", "import sys; sys.exit(3)"])


def test_table_sums_each_configuration():
    seconds = {("nevrange", "", "merge", "tt"): (120.0, 1), ("nevrange", "", "logic", None): (60.0, 1),
               ("pga_low", "", "gain", "tt"): (30.0, 1)}
    text = ledger.table(seconds, "abc1234")
    assert "| nevrange | merge | tt | 120 |" in text
    assert "| nevrange | logic | (none) | 60 |" in text
    assert "nevrange: 3.0 CPU minutes" in text
    assert "pga_low: 0.5 CPU minutes" in text
    assert "all: 3.5 CPU minutes" in text
    assert "abc1234" in text
