# ----------------------------------------------------------------------------
# function.py   +5 mV conversion of the whole circuit
# ----------------------------------------------------------------------------
import sys

from benches import whole
from measure import bitstream

VIN_MV = 5.0
TSTOP_US = 80
SETTLED_US = 27


def main():
    ramp = whole.SUPPLY_RAMP_US
    run = whole.run(VIN_MV, 0.0, 0, TSTOP_US + ramp, SETTLED_US + ramp)
    mean = bitstream.triangular_mean(run.bits((SETTLED_US + ramp) * 1e-6, (TSTOP_US + ramp) * 1e-6))
    print(f"mean_mv = {bitstream.millivolts(mean):.4f}")
    print(f"power_mw = {run.power_mw():.4f}")
    print(f"cpu_s_per_clock = {run.cpu_seconds / run.clocks:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
