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
GROUPS = ["phase_short", "settling_short", "front_end", "chop_loss_short", "passives", "integrator1", "integrator2",
          "ccia_clip"]

# typical values, each exempted by its sweep in the datasheet's model section
TYPICAL = ["residual_offset_uv", "offset_span_mv", "quantizer_offset_mv", "quantizer_delay_ns"]


def figures(model, settle=SETTLE, **changes):
    inputs = np.linspace(-10.0, 10.0, POINTS)
    readings = []
    for point, vin in enumerate(inputs):
        bits, _ = model.run(f"inl_{point}", offset_mv=vin, settle=settle, clocks=WINDOW_CLOCKS,
                            **dict(dict(noise_nv=0), **changes))
        readings.append(bitstream.millivolts(bitstream.triangular_mean(bits)))
    return {"inl_ppm": spectrum.inl_ppm(inputs, readings), "inputs": inputs, "readings": readings}


def main():
    model = model_run.characterised(GROUPS, TYPICAL)
    found = figures(model)
    for vin, reading in zip(found["inputs"], found["readings"]):
        print(f"* {vin:+.2f} mV reads {reading:+.4f} mV")
    print(f"inl_ppm = {found['inl_ppm']:.2f}")
    print(f"model_cpu_s = {model.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
