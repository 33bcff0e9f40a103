# ----------------------------------------------------------------------------
# crossed.py   block benches at the crossed corners
# ----------------------------------------------------------------------------
"""Runs each block's shortest bench at the corners of corners/crossed.toml.

Each run is one `signoff sim` with its own folder under build/crossed/; the
figures come from the spec/table.md that signoff leaves there. The table is
written to build/crossed/crossed.rst for the design review. A run that leaves
no table is listed as such, and the script exits non-zero.
"""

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


def simulate(job):
    block, bench, corner = job
    folder = OUT / f"{bench}.{corner}"
    with open(OUT / f"{bench}.{corner}.log", "w") as log:
        subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)],
                       stdout=log, stderr=subprocess.STDOUT)
    table = folder / "spec" / "table.md"
    if not table.is_file():
        return [(block, bench, corner, "no value", "", "", "run failed, see " + str(log.name))]
    found = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"{table}: unexpected line {line!r}")
        about, limit, worst, unit, _, _, _, status = cells
        found.append((block, bench, corner, worst, unit, limit, status))
    if not found:
        found.append((block, bench, corner, "no value", "", "", "no row in " + str(table)))
    return found


def rst(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Block", "     - Bench", "     - Corner", "     - Figure", "     - Limit", "     - Status"]
    for block, bench, corner, worst, unit, limit, status in rows:
        lines += [f"   * - {block}", f"     - {bench}", f"     - {corner}",
                  f"     - {worst} {unit}".rstrip(), f"     - {limit}", f"     - {status}"]
    return "\n".join(lines) + "\n"


def main(workers=3):
    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        rows = [row for found in pool.map(simulate, list(runs())) for row in found]
    (OUT / "crossed.rst").write_text(rst(rows))
    print(rst(rows))
    failed = [row for row in rows if row[3] == "no value" or not row[6].startswith("met")]
    for row in failed:
        print("not met:", " ".join(row))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 3))
