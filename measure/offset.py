# ----------------------------------------------------------------------------
# offset.py   input offset of the chopped CCIA and integrator 1
# ----------------------------------------------------------------------------
"""Post of the offset bench.

The bench runs one transient on one mismatch sample: the bridge balanced
(segment zero), then a calibration input (segment step), with integrator 1
reset between them. Integrator 1 integrates what chopping leaves of the
offset, so its output ramps; the ramp is read between averages over whole
chop periods, which removes the chopper's triangle. With
slope = k (Vin + Vos):

    Vos = Vstep * slope_zero / (slope_step - slope_zero)

The CCIA's DC output in its chopped domain is the average of oap - oan over
the same whole chop periods of run zero.

From the start of chopping on, every chop edge after the first must follow
the one before it by half a chop period: a chop output that toggles more
often, or skips an edge, makes both ramps meaningless, so such a run fails
instead of giving a value. Edges during the supply ramp are not judged.
"""

import os
import sys
from pathlib import Path

import numpy as np

from measure import bitstream

STEP_UV = 50.0
ZERO_S = (6.5e-6, 21.5e-6)
STEP_S = (24.5e-6, 36.5e-6)
PERIODS = 1
HALF_PERIOD_S = 2.5e-6  # five clocks of 500 ns, as the bench drives chop
EDGE_TOLERANCE = 0.1    # of a half period; te and td move an edge by under 0.2 us
CHOP_FROM_S = 5.0e-6    # supply ramp and CCIA reset over; the bench chops from 5.75 us


def period_average(time, trace, edges, first, count):
    """Average of trace over count whole chop periods starting at rising chop edge number first."""
    if first + count >= edges.size:
        raise bitstream.BitstreamError(f"only {edges.size} chop edges; {first + count + 1} needed")
    start, stop = edges[first], edges[first + count]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise bitstream.BitstreamError("too few points inside the averaging window")
    return float(np.trapezoid(trace[inside], time[inside]) / (time[inside][-1] - time[inside][0])), start


def slope(time, output, chop, level, window, periods=PERIODS):
    """Ramp of the output between two one-period averages, periods apart, inside the window."""
    edges = bitstream.crossings(time, chop, level, falling=False)
    edges = edges[(edges > window[0]) & (edges < window[1])]
    early, early_at = period_average(time, output, edges, 0, 1)
    late, late_at = period_average(time, output, edges, periods, 1)
    return (late - early) / (late_at - early_at)


def check_chop(time, chop, level, half_period=HALF_PERIOD_S, tolerance=EDGE_TOLERANCE, start=CHOP_FROM_S):
    """Fail unless the chop output's edges after start, rising and falling, come every half period."""
    edges = np.sort(np.concatenate([bitstream.crossings(time, chop, level, falling=False),
                                    bitstream.crossings(time, chop, level, falling=True)]))
    edges = edges[edges > start]
    if edges.size < 2:
        raise bitstream.BitstreamError(f"the chop output has {edges.size} edges")
    gaps = np.diff(edges)
    wrong = np.nonzero(np.abs(gaps - half_period) > tolerance * half_period)[0]
    if wrong.size:
        listed = ", ".join(f"{edges[i + 1] * 1e6:.3f} us after {gaps[i] * 1e6:.3f} us" for i in wrong[:4])
        raise bitstream.BitstreamError(f"the chop output has {wrong.size} edges off its half period: {listed}")
    return edges.size


def offset_uv(slope_zero, slope_step, step_uv=STEP_UV):
    gain = slope_step - slope_zero
    if not np.isfinite(gain) or gain == 0:
        raise bitstream.BitstreamError("the calibration step moved nothing")
    if gain * step_uv < 0:
        raise bitstream.BitstreamError("the calibration step moved the ramp the wrong way")
    return step_uv * slope_zero / gain


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, outp, outn, chop, oap, oan = bitstream.read_table(folder / "offset.txt", 5)
    check_chop(time, chop, vdd / 2)
    slopes = {name: slope(time, outp - outn, chop, vdd / 2, window) for name, window in (("zero", ZERO_S), ("step", STEP_S))}
    edges = bitstream.crossings(time, chop, vdd / 2, falling=False)
    dc, _ = period_average(time, oap - oan, edges[(edges > ZERO_S[0]) & (edges < ZERO_S[1])], 0, PERIODS)
    print(f"vos_uv = {offset_uv(slopes['zero'], slopes['step']):.3f}")
    print(f"ccia_dc_mv = {dc * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
