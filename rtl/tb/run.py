import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

BENCHES = (
    ("logic_bench", ["model/nevrange_model.sv", "rtl/merge_ctrl.sv", "rtl/tb/logic_bench.sv"], "failures"),
    ("reset_test", ["rtl/merge_ctrl.sv", "rtl/tb/reset_test.sv"], "reset_unknown"),
)

FIGURE = re.compile(r"^(\w+) = (.*)$")


def last_figure(text, name):
    """The count that a bench prints as its last figure, which must be the one named."""
    figures = [match.groups() for match in map(FIGURE.match, text.splitlines()) if match]
    if not figures:
        raise ValueError(f"no figure printed, {name} expected")
    last, value = figures[-1]
    if last != name:
        raise ValueError(f"the last figure printed is {last}, not {name}")
    if not re.fullmatch(r"\d+", value.strip()):
        raise ValueError(f"{name} = {value} is not a count")
    return int(value)


def run(name, sources, figure, work):
    image = os.path.join(work, name + ".vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image] + sources, cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", image], cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name} stopped with exit status {result.returncode}")
    return last_figure(result.stdout, figure)


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)
    try:
        for name, sources, figure in BENCHES:
            run(name, sources, figure, work)
    except (subprocess.CalledProcessError, RuntimeError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
