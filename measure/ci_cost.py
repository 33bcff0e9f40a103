# ----------------------------------------------------------------------------
# ci_cost.py   CI's time and CPU, scaled to the slow machine
# ----------------------------------------------------------------------------
"""python3 -m measure.ci_cost WALL_S FUNCTION_LOG TIME_FILE [TIME_FILE ...]

Machines of one kind differ in speed by more than two times, and the function
deck's ngspice time a clock at typical, printed by the same run, tracks that
speed. The CPU-minutes of all sign-offs are scaled by SLOW_S_PER_CLOCK over
that figure to give their cost on the slow machine, whose budget is
BUDGET_CPU_MINUTES. A run over budget fails unless signoff/pending holds the
row ci_cost.
"""

import re
import sys
from pathlib import Path

SLOW_S_PER_CLOCK = 5.7
BUDGET_CPU_MINUTES = 200.0
PENDING = Path(__file__).resolve().parents[1] / "signoff/pending"
TIME_LINE = re.compile(r"^(\S+): ([0-9.]+) s wall, ([0-9.]+) s user, ([0-9.]+) s system$")
PER_CLOCK = re.compile(r"(?m)^cpu_s_per_clock = ([0-9.eE+-]+)\s*$")


class CostError(Exception):
    """The run's time or the function deck's cost cannot be read."""


def cpu_minutes(paths):
    """User plus system CPU-minutes of every sign-off, from /usr/bin/time's lines."""
    if not paths:
        raise CostError("no sign-off time given")
    total = 0.0
    for path in paths:
        try:
            lines = Path(path).read_text().splitlines()
        except OSError as error:
            raise CostError(f"{path}: {error}") from None
        timed = [TIME_LINE.match(line) for line in lines if line.strip()]
        if len(timed) != 1 or timed[0] is None:
            raise CostError(f"{path} holds no single time line: {lines[-1] if lines else 'empty'}")
        total += float(timed[0][3]) + float(timed[0][4])
    return total / 60


def seconds_per_clock(path):
    """The function deck's ngspice CPU-seconds a clock, printed once in its log."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CostError(f"{path}: {error}") from None
    found = PER_CLOCK.findall(text)
    if len(found) != 1:
        raise CostError(f"{path} prints cpu_s_per_clock {len(found)} times")
    value = float(found[0])
    if not value > 0:
        raise CostError(f"{path} prints cpu_s_per_clock = {found[0]}")
    return value


def scaled(cpu, per_clock):
    return cpu * SLOW_S_PER_CLOCK / per_clock


def waived():
    return any(line.split()[:1] == ["ci_cost"] for line in PENDING.read_text().splitlines())


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit(__doc__)
    try:
        wall = float(arguments[0])
        cpu = cpu_minutes(arguments[2:])
        per_clock = seconds_per_clock(arguments[1])
    except (CostError, ValueError) as error:
        print(f"ci cost: {error}")
        return 1
    slow = scaled(cpu, per_clock)
    print(f"all configurations: {wall / 60:.1f} min wall, {cpu:.1f} CPU-minutes")
    print(f"function deck at typical: {per_clock:.3f} s of ngspice a clock")
    print(f"on the slow machine's scale ({SLOW_S_PER_CLOCK} s a clock): {slow:.1f} CPU-minutes, "
          f"budget {BUDGET_CPU_MINUTES:.0f}")
    if slow > BUDGET_CPU_MINUTES:
        if waived():
            print("over budget, listed as ci_cost in signoff/pending")
            return 0
        print("over budget")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
