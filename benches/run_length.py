# ----------------------------------------------------------------------------
# run_length.py   function bench's settling time against its scatter
# ----------------------------------------------------------------------------
"""python3 -m benches.run_length, through corners/run_length.toml.

Runs the +5 mV function deck twice at its corner, with supply ramps of 1.0
and 1.5 us (two starts), each as long as the function bench was before its
settling time was cut. For each candidate settling time it prints each
start's reading over the function bench's window, and their move from the
reading of the longest settling time. The scatter between the starts is
printed at the longest settling time, and as the rms difference of the two
starts over every window end in the last 10 us.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import function, model_function, whole
from measure import bitstream

LONGEST_SETTLE_US = 30
CANDIDATES_US = (30, 25, 20, 15, 12, 10, 8)
STARTS_US = {"start_a": 1.0, "start_b": 1.5}


def reading(run, ramp_us, settle_us, window_us=function.WINDOW_US):
    start = (ramp_us + settle_us) * 1e-6
    return bitstream.millivolts(bitstream.triangular_mean(run.bits(start, start + window_us * 1e-6)))


def main():
    tstop = LONGEST_SETTLE_US + function.WINDOW_US

    def job(name):
        ramp = STARTS_US[name]
        run = whole.run(model_function.VIN_MV, 0.0, 0, tstop + ramp, ramp, supply_ramp_us=ramp,
                        folder=Path(os.environ["SIGNOFF_DIR"]) / name)
        return run, ramp

    with ThreadPoolExecutor(len(STARTS_US)) as pool:
        runs = dict(zip(STARTS_US, pool.map(job, STARTS_US)))

    for name, (run, ramp) in runs.items():
        print(f"{name}_cpu_s_per_clock = {run.cpu_seconds / run.clocks:.3f}")
        longest = reading(run, ramp, LONGEST_SETTLE_US)
        for settle in CANDIDATES_US:
            found = reading(run, ramp, settle)
            print(f"{name}_settle_{settle}_mv = {found:.4f}")
            print(f"{name}_settle_{settle}_move_mv = {found - longest:+.4f}")

    (run_a, ramp_a), (run_b, ramp_b) = runs.values()
    print(f"scatter_mv = {reading(run_a, ramp_a, LONGEST_SETTLE_US) - reading(run_b, ramp_b, LONGEST_SETTLE_US):+.4f}")
    differences = [reading(run_a, ramp_a, settle) - reading(run_b, ramp_b, settle)
                   for settle in np.arange(LONGEST_SETTLE_US - 10, LONGEST_SETTLE_US + 0.01, 0.5)]
    print(f"scatter_rms_mv = {float(np.sqrt(np.mean(np.square(differences)))):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
