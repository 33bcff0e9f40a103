# ----------------------------------------------------------------------------
# solver_check.py   adopted solver setting against trtol 1
# ----------------------------------------------------------------------------
"""python3 -m benches.solver_check function|search|offset, through corners/solver_check.toml.

Each bench runs the same deck twice at its corner, with the adopted setting
(whole.SOLVER, or the offset deck's own) and with trtol 1, in two
folders side by side, and prints both readings and their difference.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import characterise, whole
from measure import bitstream, offset

# function deck with a window of 304 clocks (M of 152)
VIN_MV = 5.0
SETTLED_US = 27
TSTOP_US = 179
SEARCH_OFFSET_MV = 9.0

# The search bench's 40 us residual window reads in steps of 0.0105 mV, so
# the comparison also takes 120 us (M of 120, steps of 0.0012 mV).
SEARCH_TSTOP_US = 366
SEARCH_WINDOW_US = 120
SETTINGS = {"adopted": whole.SOLVER, "reference": whole.REFERENCE}
OFFSET_OPTIONS = re.compile(r"(?im)^\.options\s.*$")

# The offset bench's own setting, judged on its 30 samples against trtol 1
# (design review, section 2).
OFFSET_CANDIDATE = ".options method=trap klu trtol=3"
OFFSET_REFERENCE = ".options method=trap klu trtol=1"


def both(job):
    """job(name, solver) for each setting at once; {name: result}."""
    with ThreadPoolExecutor(len(SETTINGS)) as pool:
        futures = {name: pool.submit(job, name, solver) for name, solver in SETTINGS.items()}
        return {name: future.result() for name, future in futures.items()}


def function():
    ramp = whole.SUPPLY_RAMP_US
    window = ((SETTLED_US + ramp) * 1e-6, (TSTOP_US + ramp) * 1e-6)

    def job(name, solver):
        run = whole.run(VIN_MV, 0.0, 0, TSTOP_US + ramp, SETTLED_US + ramp,
                        folder=Path(os.environ["SIGNOFF_DIR"]) / name, solver=solver)
        bits = run.bits(*window)
        return bitstream.millivolts(bitstream.triangular_mean(bits)), run.power_mw(), run.cpu_seconds / run.clocks, bits.size

    found = both(job)
    for name, (mean, power, cpu, clocks) in found.items():
        print(f"{name}_mean_mv = {mean:.4f}")
        print(f"{name}_power_mw = {power:.5f}")
        print(f"{name}_cpu_s_per_clock = {cpu:.3f}")
    print(f"window_clocks = {found['adopted'][3]}")
    print(f"delta_mean_mv = {found['adopted'][0] - found['reference'][0]:.4f}")
    print(f"delta_power_pct = {100 * (found['adopted'][1] / found['reference'][1] - 1):.3f}")
    return 0


def search():
    def job(name, solver):
        folder = Path(os.environ["SIGNOFF_DIR"]) / name
        ramp = whole.SUPPLY_RAMP_US
        run = whole.run(0.0, SEARCH_OFFSET_MV, 1, SEARCH_TSTOP_US + ramp, 0, ramp, folder=folder, solver=solver)
        start = run.rise("v(done)") + 5e-6
        bench = bitstream.millivolts(bitstream.triangular_mean(run.bits(start, start + 40e-6)))
        long = bitstream.millivolts(bitstream.triangular_mean(run.bits(start, start + SEARCH_WINDOW_US * 1e-6)))
        return long, run.code(start), run.cpu_seconds / run.clocks, bench

    found = both(job)
    for name, (mean, (sign, magnitude), cpu, bench) in found.items():
        print(f"{name}_residual_mv = {mean:.4f}")
        print(f"{name}_bench_window_residual_mv = {bench:.4f}")
        print(f"{name}_code = {(-1 if sign else 1) * magnitude}")
        print(f"{name}_cpu_s_per_clock = {cpu:.3f}")
    print(f"delta_residual_mv = {found['adopted'][0] - found['reference'][0]:.4f}")
    print(f"same_code = {int(found['adopted'][1] == found['reference'][1])}")
    return 0


def offset_sample():
    body = characterise._body(Path(characterise.ROOT) / "benches/offset.sp")
    found = [line for line in body if OFFSET_OPTIONS.match(line)]
    if len(found) != 1:
        raise SystemExit(f"benches/offset.sp holds {len(found)} .options lines, expected 1")
    vdd = float(os.environ["SIGNOFF_VDD"])
    options = {"adopted": OFFSET_CANDIDATE, "reference": OFFSET_REFERENCE}

    def job(name, solver):
        lines = [options[name] if OFFSET_OPTIONS.match(line) else line for line in body]
        work = Path(os.environ["SIGNOFF_DIR"]) / name
        work.mkdir(parents=True, exist_ok=True)
        deck = ["* offset, solver comparison", f".include {os.environ['SIGNOFF_HEADER']}",
                f".include {os.environ['SIGNOFF_NETLIST']}", *lines, ".end"]
        (work / "run.sp").write_text("\n".join(deck) + "\n")
        with open(work / "ngspice.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        text = (work / "ngspice.log").read_text(errors="replace")
        trouble = characterise.TROUBLE.search(text)
        if status or trouble:
            raise SystemExit(f"ngspice failed in {work}: {trouble[0] if trouble else status}")
        time, outp, outn, chop, oap, oan = bitstream.read_table(work / "offset.txt", 5)
        offset.check_chop(time, chop, vdd / 2)
        slopes = [offset.slope(time, outp - outn, chop, vdd / 2, window) for window in (offset.ZERO_S, offset.STEP_S)]
        edges = bitstream.crossings(time, chop, vdd / 2, falling=False)
        dc, _ = offset.period_average(time, oap - oan, edges[(edges > offset.ZERO_S[0]) & (edges < offset.ZERO_S[1])],
                                      0, offset.PERIODS)
        return offset.offset_uv(*slopes), dc * 1e3, usage.ru_utime + usage.ru_stime

    found = both(job)
    for name, (vos, dc, cpu) in found.items():
        print(f"{name}_vos_uv = {vos:.3f}")
        print(f"{name}_ccia_dc_mv = {dc:.4f}")
        print(f"{name}_cpu_s = {cpu:.1f}")
    print(f"delta_vos_uv = {found['adopted'][0] - found['reference'][0]:.3f}")
    print(f"delta_ccia_dc_mv = {found['adopted'][1] - found['reference'][1]:.4f}")
    return 0


if __name__ == "__main__":
    benches = {"function": function, "search": search, "offset": offset_sample}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SystemExit(f"usage: python3 -m benches.solver_check {'|'.join(benches)}")
    sys.exit(benches[sys.argv[1]]())
