# ----------------------------------------------------------------------------
# model_inl.py   DC linearity of the model over the input range
# ----------------------------------------------------------------------------
import sys

import numpy as np

from benches import model_run
from measure import bitstream, spectrum

POINTS = 21
SETTLE = 200
WINDOW_CLOCKS = 2000
GROUPS = ["settling", "front_end", "passives"]


def main():
    model = model_run.characterised(GROUPS)
    inputs = np.linspace(-10.0, 10.0, POINTS)
    readings = []
    for point, vin in enumerate(inputs):
        bits, _ = model.run(f"inl_{point}", offset_mv=vin, settle=SETTLE, clocks=WINDOW_CLOCKS, noise_nv=0)
        readings.append(bitstream.millivolts(bitstream.triangular_mean(bits)))
        print(f"* {vin:+.2f} mV reads {readings[-1]:+.4f} mV")
    print(f"inl_ppm = {spectrum.inl_ppm(inputs, readings):.2f}")
    print(f"model_cpu_s = {model.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
