# ----------------------------------------------------------------------------
# model_function.py   +5 mV reading of the model, and its parameters
# ----------------------------------------------------------------------------
import sys

from benches import characterise, model_run
from measure import bitstream

VIN_MV = 5.0
SETTLE = 200
CLOCKS = 2000
GROUPS = ["phase", "settling_short", "front_end", "chop_loss_short", "residual", "passives"]

# typical values, each exempted by its sweep in the datasheet's model section
TYPICAL = ["ota1_gain_db", "ota1_ugf_mhz", "int1_swing_v", "ota2_gain_db", "ota2_ugf_mhz", "int2_swing_v",
           "ccia_clip_v", "quantizer_offset_mv", "quantizer_delay_ns", "offset_span_mv"]


def reading(model, vin_mv, settle=SETTLE, **changes):
    """Triangular-window mean of the bitstream at vin_mv, in mV."""
    bits, _ = model.run("function", offset_mv=vin_mv, settle=settle, clocks=CLOCKS, **changes)
    return bitstream.millivolts(bitstream.triangular_mean(bits))


def parameters():
    """Every group at this corner, each parameter printed as a figure."""
    costs = {}
    measured = characterise.characterise(list(characterise.GROUPS), model_run.folder(), costs)
    for name, value in measured.items():
        print(f"{name} = {value:.6g}")
    for group, seconds in costs.items():
        print(f"* {group} took {seconds:.1f} CPU-s")
    return 0


def main(mode="reading"):
    if mode == "parameters":
        return parameters()
    model = model_run.characterised(GROUPS, TYPICAL)
    print(f"model_mv = {reading(model, VIN_MV):.4f}")
    print(f"model_cpu_s = {model.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
