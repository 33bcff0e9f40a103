#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results_table.py   README results table from a sign-off run
# ----------------------------------------------------------------------------
"""Rewrites the README's results table from a finished `signoff run`.

    python3 scripts/results_table.py "the run's name" build/signoff/modulator build/signoff/ccia

Every row of the configuration is listed with its limit, its worst figure and
where that was, its status, and what the figure was simulated on.
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
MODEL_BENCHES = ("model", "model_search", "model_inl")
LOGIC_BENCHES = ("logic_bench", "logic_reset", "logic_flow")
MODEL_AGAINST_TRANSISTORS = ("function.agreement_pct_fs",)


def rows(config):
    found = []
    for path in (ROOT / tomllib.loads(config.read_text())["include"], config):
        found += tomllib.loads(path.read_text()).get("spec", [])
    return found


def limit(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    if low is not None:
        return f"at least {low:g} {unit}"
    if high is not None:
        return f"at most {high:g} {unit}"
    return "printed only"


def holds_ccia(config, bench):
    """Whether a bench of the configuration instantiates the drawn CCIA."""
    benches = {entry["name"]: entry for entry in tomllib.loads(config.read_text()).get("bench", [])}
    entry = benches.get(bench)
    if entry is None:
        return False
    if "cell" in entry:
        cells = entry["cell"] if isinstance(entry["cell"], list) else [entry["cell"]]
        return "ccia" in cells
    deck = (ROOT / entry["deck"]).read_text().replace("\n+", " ")
    return any(line.split() and line.split()[0][0] in "xX" and line.split()[-1] == "ccia"
               for line in deck.splitlines())


def source(row, entry, config):
    bench = row["figure"].split(".")[0]
    if row["figure"] in MODEL_AGAINST_TRANSISTORS:
        return "model against transistors, CCIA extracted, other blocks schematic"
    if bench in MODEL_BENCHES:
        return "model"
    if bench in LOGIC_BENCHES:
        return "logic"
    if holds_ccia(config, bench):
        return "transistors, CCIA extracted, other blocks schematic"
    return f"transistors, {entry.get('netlist') or 'netlist not named'}"


def load(folder):
    """(report, spec items by row, printed values by row, configuration) of a sign-off run."""
    report = json.loads((folder / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    values = {}
    with open(folder / "spec/values.csv") as stream:
        for entry in csv.DictReader(stream):
            values.setdefault(entry["row"], []).append(entry)
    return report, items, values, ROOT / "signoff" / f"{report['name']}.toml"


def status(row, item):
    if row.get("stretch"):
        return "stretch, printed"
    if item.get("status") == "pass":
        return "met"
    return "open" if item.get("pending") else "not met" if item else "not run"


def table(folder, run):
    report, items, values, config = load(folder)
    lines = [f"Figures of `signoff run signoff/{report['name']}.toml` in {run} (verdict SIGNOFF {report['verdict']}), written by scripts/results_table.py.",
             "", "| Row | Limit | Worst | Where | Status | Simulated on |", "|---|---|---|---|---|---|"]
    for row in rows(config):
        item = items.get(row["name"], {})
        found = values.get(row["name"], [])
        if found and not item:
            numbers = [float(entry["value"]) for entry in found]
            figure, where, worst = f"{min(numbers):.4g} to {max(numbers):.4g}", "all corners", found[0]
        elif found and item:
            worst = next((entry for entry in found if entry["where"] in item.get("text", "")), found[0])
            number = re.search(r"^(\S+)", item.get("text", ""))
            figure, where = f"{float(number[1] if number else worst['value']):.4g}", worst["where"]
        else:
            figure, where, worst = "", "", {}
        lines.append(f"| {row['name']} | {limit(row)} | {figure} {row.get('unit', '') if figure else ''} | {where} | {status(row, item)} | {source(row, worst, config) if found else ''} |")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: results_table.py 'name of the run' RUN_FOLDER [RUN_FOLDER ...]")
    run, folders = sys.argv[1], [Path(folder) for folder in sys.argv[2:]]
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    tables = "\n".join(table(folder, run) for folder in folders)
    readme.write_text(f"{head}{BEGIN}\n{tables}{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
