#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_minutes.py   wall minutes of a sign-off's runs, by bench
# ----------------------------------------------------------------------------
"""python3 scripts/run_minutes.py build/signoff/modulator

Sums, for each bench of a sign-off run, the wall time of its run folders
(spec/BENCH/CORNER...): from the first command file that signoff wrote there
to the last file written. Each run uses one core, so the sum is the bench's
share of the run's CPU time, near enough to rank the benches.
"""

import sys
from collections import defaultdict
from pathlib import Path


class RunError(Exception):
    """A run folder gives no time."""


def folder_seconds(folder):
    """Seconds from the first *.cmd file to the last file written in a run folder."""
    commands = [path.stat().st_mtime for path in folder.glob("*.cmd")]
    if not commands:
        raise RunError(f"{folder} holds no command file")
    written = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(written) - min(commands)


def bench_minutes(run):
    """{bench: minutes} over every run folder under run/spec."""
    spec = Path(run) / "spec"
    folders = [folder for folder in spec.glob("*/*") if folder.is_dir()] if spec.is_dir() else []
    if not folders:
        raise RunError(f"{spec} holds no run folder")
    minutes = defaultdict(float)
    for folder in folders:
        minutes[folder.parent.name] += folder_seconds(folder) / 60
    return dict(minutes)


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit(__doc__)
    try:
        minutes = bench_minutes(arguments[0])
    except RunError as error:
        print(f"run minutes: {error}")
        return 1
    for bench, value in sorted(minutes.items(), key=lambda item: -item[1]):
        print(f"{bench:24s} {value:7.1f}")
    print(f"{'all':24s} {sum(minutes.values()):7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
