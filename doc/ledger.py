"""CPU time of every bench at every corner that CI runs it, one `signoff sim` each.

python3 doc/ledger.py JOBS OUTPUT [CONFIG ...]
"""

import os
import signal
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "ledger")
LAYOUT_CHECKS = "lock,drc,lvs,pex,lef"


class LedgerError(Exception):
    pass


def read_config(path):
    """Kind, corners, benches, rows and faults of a configuration, with what it includes."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LedgerError(f"{path}: {error}") from None
    merged = {"kind": config.get("kind"), "corners": [corner["name"] for corner in config.get("corner", [])],
              "benches": list(config.get("bench", [])), "specs": list(config.get("spec", [])),
              "faults": list(config.get("fault", []))}
    if "include" in config:
        included = read_config(os.path.join(ROOT, config["include"]))
        merged["kind"] = merged["kind"] or included["kind"]
        for key in ("corners", "benches", "specs", "faults"):
            merged[key] += included[key]
    return merged


def bench_corners(config, bench):
    """The corners at which some row reads the bench, in the configuration's order; none if no row does."""
    wanted = set()
    for spec in config["specs"]:
        if spec.get("figure", "").split(".")[0] == bench["name"]:
            wanted.update(spec.get("corners", config["corners"]))
    return [corner for corner in config["corners"] if corner in wanted]


def jobs_of(config_path):
    """One run a bench and corner that CI simulates, one a bench that no corner bears on, and the layout checks."""
    config = read_config(config_path)
    if not config["corners"] or not config["benches"]:
        raise LedgerError(f"{config_path}: no corner or no bench")
    name = os.path.splitext(os.path.basename(config_path))[0]
    jobs = []
    for bench in config["benches"]:
        corners = bench_corners(config, bench)
        if not corners:
            continue
        for corner in [None] if "no_corners" in bench else corners:
            jobs.append((name, config_path, bench["name"], corner))
    if config["kind"] == "analog":
        jobs.append((name, config_path, LAYOUT_CHECKS, None))
    return jobs


def fault_rows(config_path):
    """Each fault with the bench whose row it reruns at every corner."""
    config = read_config(config_path)
    rows = {spec["name"]: spec["figure"].split(".")[0] for spec in config["specs"]}
    found = []
    for fault in config["faults"]:
        target = fault["fails"]
        label = fault.get("name") or os.path.splitext(os.path.basename(fault.get("patch", "")))[0]
        bench = rows.get(target[len("spec:"):]) if target.startswith("spec:") else None
        found.append((label, target, bench))
    return found


def job_name(job):
    name, _, bench, corner = job
    return f"{name}.{bench.replace(',', '_')}.{corner or 'none'}"


def command(job, folder=WORK):
    name, path, bench, corner = job
    config = os.path.relpath(path, ROOT)
    out = os.path.join(folder, job_name(job))
    if bench == LAYOUT_CHECKS:
        return ["signoff", "run", config, "--only", bench, "-j", "1", "--out", out]
    words = ["signoff", "sim", config, bench, "-j", "1", "--out", out]
    if corner:
        words += ["--corner", corner]
    return words


def run(jobs, parallel, folder=WORK, make_command=command):
    """CPU seconds (user and system, with every process below) and wall seconds of each job."""
    waiting = list(jobs)
    running = {}
    seconds = {}
    os.makedirs(folder, exist_ok=True)
    try:
        while waiting or running:
            while waiting and len(running) < parallel:
                job = waiting.pop(0)
                log = open(os.path.join(folder, job_name(job) + ".log"), "w")
                process = subprocess.Popen(make_command(job), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                           start_new_session=True)
                running[process.pid] = (job, log, time.monotonic())
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            job, log, started = running.pop(pid)
            log.close()
            if os.waitstatus_to_exitcode(status) != 0:
                raise LedgerError("{} failed; see {}".format(" ".join(make_command(job)), log.name))
            seconds[job] = (usage.ru_utime + usage.ru_stime, time.monotonic() - started)
    finally:
        for pid in running:
            os.killpg(pid, signal.SIGTERM)
    return seconds


CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_hot")


def table(seconds, faults, commit):
    """One line a configuration and bench, CPU seconds at each corner, and its CPU minutes."""
    cells = {}
    for (name, _, bench, corner), (cpu, _) in seconds.items():
        cells.setdefault((name, bench), {})[corner or "(none)"] = cpu
    for name, label, target, bench in faults:
        cost = sum(cells.get((name, bench), {}).values()) if bench else None
        cells[(name, f"fault {label} ({target})")] = {"(none)": cost}
    lines = [f"CPU seconds on commit {commit}.", "",
             "| configuration | bench | " + " | ".join(CORNER_ORDER) + " | no corner | CPU-minutes |",
             "|---|---|" + "---|" * (len(CORNER_ORDER) + 2)]
    totals = {}
    for (name, bench), row in sorted(cells.items(), key=lambda item: item[0][0]):
        known = [value for value in row.values() if value is not None]
        entries = [f"{row[corner]:.0f}" if row.get(corner) is not None else "" for corner in CORNER_ORDER]
        loose = row.get("(none)", "")
        entries.append("not a bench" if loose is None else f"{loose:.0f}" if loose != "" else "")
        lines.append(f"| {name} | {bench} | " + " | ".join(entries) + f" | {sum(known) / 60:.1f} |")
        totals[name] = totals.get(name, 0.0) + sum(known)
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
    faults = [(os.path.splitext(os.path.basename(path))[0], *fault) for path in configs for fault in fault_rows(path)]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    text = table(run(jobs, parallel), faults, commit)
    with open(arguments[1], "w") as handle:
        handle.write(text)
    print(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LedgerError as error:
        print(f"ledger.py: {error}", file=sys.stderr)
        sys.exit(1)
