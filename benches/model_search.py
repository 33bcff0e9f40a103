# ----------------------------------------------------------------------------
# model_search.py   offset search of the model at one bridge offset
# ----------------------------------------------------------------------------
import os
import sys

from benches import model_run
from measure import bitstream

SETTLE_CLOCKS = 10   # 5 us after done, as on transistors
WINDOW_CLOCKS = 80   # 40 us triangular window, as on transistors
GROUPS = ["phase_short", "settling_short", "front_end", "chop_loss_short", "offset_span_short", "passives"]

# typical values, each exempted by its sweep in the datasheet's model section
TYPICAL = ["ota1_gain_db", "ota1_ugf_mhz", "int1_swing_v", "ota2_gain_db", "ota2_ugf_mhz", "int2_swing_v",
           "ccia_clip_v", "quantizer_offset_mv", "quantizer_delay_ns"]


def figures(model, offset_mv, seed=model_run.SEED, **changes):
    bits, header = model.run("search", offset_mv=offset_mv, search=1, settle=SETTLE_CLOCKS, clocks=WINDOW_CLOCKS,
                             seed=seed, **changes)
    if "code" not in header:
        raise model_run.ModelError("the model's search never finished")
    code = int(header["code"])
    return {"residual_mv": bitstream.millivolts(bitstream.triangular_mean(bits)),
            "code_sign": code >> 4, "code_magnitude": code & 15, "done_us": header["done_ns"] / 1e3}


def main():
    offset_mv = float(os.environ["SIGNOFF_BRIDGE_OFFSET_MV"])
    model = model_run.characterised(GROUPS, TYPICAL)
    found = figures(model, offset_mv)
    print(f"residual_mv = {found['residual_mv']:.4f}")
    print(f"code_sign = {found['code_sign']}")
    print(f"code_magnitude = {found['code_magnitude']}")
    print(f"done_us = {found['done_us']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
