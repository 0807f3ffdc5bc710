"""CPU time of every bench at every corner, one `signoff sim` a bench and corner.

python3 doc/ledger.py JOBS OUTPUT [CONFIG ...]
"""

import os
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "ledger")


class LedgerError(Exception):
    pass


def read_config(path):
    """Corners and benches of a configuration, with what it includes."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LedgerError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in config.get("corner", [])]
    if "include" in config:
        included = read_config(os.path.join(ROOT, config["include"]))
        corners += included["corners"]
    benches = list(config.get("bench", []))
    if "include" in config:
        benches += included["benches"]
    return {"corners": corners, "benches": benches}


def jobs_of(config_path):
    """One run a bench and corner, or one a bench that no corner bears on."""
    config = read_config(config_path)
    if not config["corners"] or not config["benches"]:
        raise LedgerError(f"{config_path}: no corner or no bench")
    name = os.path.splitext(os.path.basename(config_path))[0]
    jobs = []
    for bench in config["benches"]:
        corners = [None] if "no_corners" in bench else config["corners"]
        for corner in corners:
            jobs.append((name, config_path, bench["name"], corner))
    return jobs


def command(job):
    name, path, bench, corner = job
    out = os.path.join(WORK, f"{name}.{bench}.{corner or 'none'}")
    words = ["signoff", "sim", os.path.relpath(path, ROOT), bench, "-j", "1", "--out", out]
    if corner:
        words += ["--corner", corner]
    return words


def run(jobs, parallel, make_command=command):
    """CPU seconds (user and system, with every process below) of each job."""
    waiting = list(jobs)
    running = {}
    seconds = {}
    os.makedirs(WORK, exist_ok=True)
    while waiting or running:
        while waiting and len(running) < parallel:
            job = waiting.pop(0)
            log = open(os.path.join(WORK, "{}.{}.{}.log".format(job[0], job[2], job[3] or "none")), "w")
            process = subprocess.Popen(make_command(job), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            running[process.pid] = (job, log, time.monotonic())
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        job, log, started = running.pop(pid)
        log.close()
        if os.waitstatus_to_exitcode(status) != 0:
            raise LedgerError("{} failed; see {}".format(" ".join(make_command(job)), log.name))
        seconds[job] = (usage.ru_utime + usage.ru_stime, time.monotonic() - started)
    return seconds


def table(seconds, commit):
    lines = [f"CPU seconds of `signoff sim CONFIG BENCH --corner CORNER -j 1` on commit {commit}, "
             "each a run of its own that extracts the drawn blocks again.", "",
             "| configuration | bench | corner | CPU s |", "|---|---|---|---|"]
    totals = {}
    for (name, _, bench, corner), (cpu, _) in seconds.items():
        lines.append(f"| {name} | {bench} | {corner or '(none)'} | {cpu:.0f} |")
        totals[name] = totals.get(name, 0.0) + cpu
    lines.append("")
    lines += [f"{name}: {total / 60:.1f} CPU minutes" for name, total in totals.items()]
    lines.append(f"all: {sum(totals.values()) / 60:.1f} CPU minutes")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) < 2:
        raise LedgerError("usage: ledger.py JOBS OUTPUT [CONFIG ...]")
    parallel = int(arguments[0])
    if parallel < 1:
        raise LedgerError("JOBS must be at least 1")
    configs = arguments[2:] or sorted(
        os.path.join(ROOT, "signoff", name) for name in os.listdir(os.path.join(ROOT, "signoff"))
        if name.endswith(".toml") and not name.endswith(".limits.toml"))
    jobs = [job for path in configs for job in jobs_of(path)]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    text = table(run(jobs, parallel), commit)
    with open(arguments[1], "w") as handle:
        handle.write(text)
    print(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LedgerError as error:
        print(f"ledger.py: {error}", file=sys.stderr)
        sys.exit(1)
