# ----------------------------------------------------------------------------
# loop.py   differential and common-mode phase margin of an OTA
# ----------------------------------------------------------------------------
"""Runner of the loop benches (ccia_loop, integrator1_loop, integrator2_loop).

A bench module calls

    loop.main(circuit="benches/ccia_loop.cir", cell="ccia", instance="xdut",
              breaks={"oap": ["XM9", "XM11"], "oan": ["XM10", "XM12"]})

circuit: the deck body around the cell (sources, loads, instance), no
analysis. cell: the subcircuit whose nets are split. instance: the
hierarchical name of that subcircuit in the circuit (xdut, or xdut.xota).
breaks: the positive then the negative output net, each with the instances
that stay on its driver side. Four AC runs (DM and CM, voltage and current
injected) give pm_dm_deg, pm_cm_deg and the crossover frequencies.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import loopgain

SWEEP = "ac dec 40 1 10g"
RUNS = {"dm_v": ("v", 1, -1), "dm_i": ("i", 1, -1), "cm_v": ("v", 1, 1), "cm_i": ("i", 1, 1)}


def _control(instance, nets):
    vectors = []
    for net in nets:
        source, _, driven, loaded = loopgain.probe_names(net)
        vectors += [f"v({instance}.{driven})", f"v({instance}.{loaded})", f"i(v.{instance}.{source})"]
    lines = [".control", "op"]
    for run, (kind, positive, negative) in RUNS.items():
        for net, level in zip(nets, (positive, negative)):
            source, sink, _, _ = loopgain.probe_names(net)
            element = f"v.{instance}.{source}" if kind == "v" else f"i.{instance}.{sink}"
            lines.append(f"alter @{element}[acmag] = {level}")
        lines += [SWEEP, f"wrdata {run}.txt {' '.join(vectors)}"]
        for net in nets:
            source, sink, _, _ = loopgain.probe_names(net)
            lines.append(f"alter @{'v' if kind == 'v' else 'i'}.{instance}.{source if kind == 'v' else sink}[acmag] = 0")
    return lines + [".endc"]


def read_run(path, count):
    """(frequency, [complex trace] * count) from a wrdata file of count complex vectors."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise loopgain.LoopError(f"{path}: {error}") from None
    if table.shape[1] != 3 * count or table.shape[0] < 2:
        raise loopgain.LoopError(f"{path}: {table.shape[1]} columns, expected {3 * count}")
    return table[:, 0], [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]


def ratios(folder):
    """{'dm': (frequency, T), 'cm': (frequency, T)} from the four runs in folder."""
    found = {}
    for mode in ("dm", "cm"):
        frequency, voltage_run = read_run(folder / f"{mode}_v.txt", 6)
        again, current_run = read_run(folder / f"{mode}_i.txt", 6)
        if not np.array_equal(frequency, again):
            raise loopgain.LoopError(f"the {mode} runs have different sweeps")
        sign = -1 if mode == "dm" else 1
        driven = voltage_run[0] + sign * voltage_run[3]
        loaded = voltage_run[1] + sign * voltage_run[4]
        current = current_run[2] + sign * current_run[5]
        found[mode] = frequency, loopgain.return_ratio(driven, loaded, current, np.full(frequency.size, 2.0))
    return found


def simulate(folder, circuit, cell, instance, breaks, title):
    """Writes the split netlist and the four AC runs into folder and runs them."""
    nets = list(breaks)
    if len(nets) != 2:
        raise loopgain.LoopError("a loop bench breaks exactly two nets, positive then negative")
    netlist = loopgain.break_nets(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), cell, breaks)
    (folder / "cells_broken.spice").write_text(netlist)
    deck = [f"* {title}",
            f".include {os.environ['SIGNOFF_HEADER']}",
            ".include cells_broken.spice",
            f".include {Path(circuit).resolve()}",
            *_control(instance, nets), ".end"]
    (folder / "loop.sp").write_text("\n".join(deck) + "\n")
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    trouble = re.search(r"(?im)^.*(error|aborted|timestep too small|singular matrix).*$", text)
    if done.returncode or trouble:
        raise loopgain.LoopError(f"ngspice failed in {folder}: {trouble[0] if trouble else done.returncode}")


def main(circuit, cell, instance, breaks):
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        simulate(folder, circuit, cell, instance, breaks, f"{cell} loop gain, Tian's method")
    except loopgain.LoopError as error:
        raise SystemExit(str(error)) from None

    for mode, (frequency, ratio) in ratios(folder).items():
        degrees, crossing = loopgain.margin(frequency, ratio)
        print(f"pm_{mode}_deg = {degrees:.3f}")
        print(f"ugf_{mode}_mhz = {crossing / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit("run a bench module, such as python3 -m benches.ccia_loop")
