# ----------------------------------------------------------------------------
# crossed.py   block benches at the crossed corners
# ----------------------------------------------------------------------------
"""Runs each block's shortest bench at the corners of corners/crossed.toml.

Each run is one `signoff sim` with its own folder under build/crossed/; the
figures come from the spec/table.md that signoff leaves there. With
--collect the table is rebuilt from the folders of an earlier run. The table is
written to build/crossed/crossed.rst for the design review. A run that leaves
no table is listed as such, and the script exits non-zero.
"""

import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "corners/crossed.toml"
OUT = Path("build/crossed")

CROSSINGS = ["fast_hot_low_supply", "slow_cold_low_rc", "fast_hot_high_rc"]
BALANCE = ["sf_cold_low_supply", "fs_cold_low_supply"]

# block, bench, whether NMOS and PMOS must balance in it
PLAN = [
    ("bias",            "startup",           False),
    ("ccia",            "ccia_ron",          True),
    ("ccia",            "ccia_loop",         True),
    ("ccia",            "ccia_settle",       False),
    ("ccia",            "ccia_noise",        False),
    ("integrator1",     "integrator1_loop",  True),
    ("integrator1",     "integrator1_eps",   True),
    ("integrator1",     "integrator1_swing", False),
    ("integrator2",     "integrator2_loop",  True),
    ("integrator2",     "integrator2_swing", False),
    ("quantizer",       "quantizer",         True),
    ("phase_generator", "phase",             False),
    ("offset_dac",      "offset_dac",        False),
]


def runs():
    for block, bench, balance in PLAN:
        for corner in CROSSINGS + (BALANCE if balance else []):
            yield block, bench, corner


def simulate(job, again=True):
    """[(block, row, corner, figure, unit, limit, status)] of one run."""
    block, bench, corner = job
    folder = OUT / f"{bench}.{corner}"
    log = OUT / f"{bench}.{corner}.log"
    if again:
        with open(log, "w") as stream:
            subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)],
                           stdout=stream, stderr=subprocess.STDOUT)
    table, values = folder / "spec" / "table.md", folder / "spec" / "values.csv"
    if not table.is_file() or not values.is_file():
        return [(block, bench, corner, "no value", "", "", "run failed, see " + log.name)]
    judged = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"{table}: unexpected line {line!r}")
        judged.append((cells[1], cells[2], cells[3], cells[7].split()[0]))
    with open(values) as stream:
        names = list(dict.fromkeys(entry["row"] for entry in csv.DictReader(stream)))
    if len(names) != len(judged):
        raise SystemExit(f"{folder}: {len(names)} rows in values.csv against {len(judged)} in table.md")
    return [(block, name, corner, worst, unit, limit, status)
            for name, (limit, worst, unit, status) in zip(names, judged)]


def rst(rows):
    """One line per row of each block, one column per corner."""
    corners = CROSSINGS + BALANCE
    table, order = {}, []
    for block, row, corner, figure, unit, limit, status in rows:
        key = (block, row)
        if key not in table:
            order.append(key)
            table[key] = {"unit": unit, "limit": limit}
        shown = figure if figure == "no value" else f"{float(figure):.4g}"
        table[key][corner] = shown if status == "met" else f"{shown} ({status})"
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Block", "     - Row", "     - Limit"] + [f"     - {corner}" for corner in corners]
    for block, row in order:
        entry = table[(block, row)]
        lines += [f"   * - {block}", f"     - {row}", f"     - {entry['limit']} {entry['unit']}"]
        lines += [f"     - {entry.get(corner, '')}" for corner in corners]
    return "\n".join(lines) + "\n"


def main(workers=3, again=True):
    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        rows = [row for found in pool.map(lambda job: simulate(job, again), list(runs())) for row in found]
    (OUT / "crossed.rst").write_text(rst(rows))
    print(rst(rows))
    failed = [row for row in rows if row[6] != "met"]
    for row in failed:
        print("not met:", " ".join(row))
    return 1 if failed else 0


if __name__ == "__main__":
    arguments = [word for word in sys.argv[1:] if word != "--collect"]
    sys.exit(main(int(arguments[0]) if arguments else 3, again="--collect" not in sys.argv))
