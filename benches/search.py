# ----------------------------------------------------------------------------
# search.py   offset search of the whole circuit, +9 mV bridge offset
# ----------------------------------------------------------------------------
import sys

from benches import whole
from measure import bitstream

OFFSET_MV = 9.0
TSTOP_US = 286
SETTLE_US = 5
WINDOW_US = 40


def main(supply_ramp_us=whole.SUPPLY_RAMP_US):
    run = whole.run(0.0, OFFSET_MV, 1, TSTOP_US + supply_ramp_us, 0, supply_ramp_us)
    finished = run.rise("v(done)")
    start = finished + SETTLE_US * 1e-6
    if start + WINDOW_US * 1e-6 > (TSTOP_US + supply_ramp_us) * 1e-6:
        raise SystemExit(f"the search ended at {finished * 1e6:.1f} us, too late for the residual window")
    mean = bitstream.triangular_mean(run.bits(start, start + WINDOW_US * 1e-6))
    print(f"residual_mv = {bitstream.millivolts(mean):.4f}")
    sign, magnitude = run.code(start)
    print(f"code_sign = {sign}")
    print(f"code_magnitude = {magnitude}")
    print(f"done_us = {finished * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
