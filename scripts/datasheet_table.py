#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_table.py   datasheet row table from a sign-off run
# ----------------------------------------------------------------------------
"""Rewrites the row table of doc/datasheet.rst from a finished `signoff run`.

    python3 scripts/datasheet_table.py "the run's name" build/signoff/modulator

Each row gets the smallest, typical-corner and largest value that the run
printed over its corners (and over its samples or its at values), in the
unit of its limit; a row that prints two values at a corner (both chop
edges, or the two ends of a 3 sigma span) gets both at typical, the figure that signoff judged with where it was, and
what it was simulated on.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import results_table  # noqa: E402

ROOT = results_table.ROOT
BEGIN, END = ".. rows: begin", ".. rows: end"


def number(value):
    return f"{float(value):.4g}"


def table(folder, run):
    report, items, values, config = results_table.load(folder)
    lines = [f"The figures come from ``signoff run signoff/{report['name']}.toml`` in {run} "
             f"(verdict SIGNOFF {report['verdict']}), written by scripts/datasheet_table.py.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 18 16 10 10 10 22 14", "",
             "   * - Row", "     - Limit", "     - Min", "     - Typical", "     - Max", "     - Judged",
             "     - Simulated on"]
    for row in results_table.rows(config):
        found = values.get(row["name"], [])
        item = items.get(row["name"], {})
        if found:
            numbers = [float(entry["value"]) for entry in found]
            typical = [float(entry["value"]) for entry in found if entry["where"].startswith("typical")]
            low, high = number(min(numbers)), number(max(numbers))
            middle = "" if not typical else number(typical[0]) if len(set(typical)) == 1 else \
                f"{number(min(typical))} to {number(max(typical))}"
            source = results_table.source(row, found[0], config)
        else:
            low = middle = high = source = ""
        judged = item.get("text", "not run").split(";")[0]
        status = results_table.status(row, item)
        lines += [f"   * - {row['name']}", f"     - {results_table.limit(row).strip()}",
                  f"     - {low}", f"     - {middle}", f"     - {high}",
                  f"     - {judged} ({status})" if found and not row.get("stretch") else f"     - {status}",
                  f"     - {source}"]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet_table.py 'name of the run' RUN_FOLDER")
    run, folder = sys.argv[1], Path(sys.argv[2])
    sheet = ROOT / "doc/datasheet.rst"
    text = sheet.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("doc/datasheet.rst has no row markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    sheet.write_text(f"{head}{BEGIN}\n\n{table(folder, run)}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
