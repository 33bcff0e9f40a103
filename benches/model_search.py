# ----------------------------------------------------------------------------
# model_search.py   offset search of the model at one bridge offset
# ----------------------------------------------------------------------------
import os
import sys

from benches import model_run
from measure import bitstream

SETTLE_CLOCKS = 10   # 5 us after done, as on transistors
WINDOW_CLOCKS = 80   # 40 us triangular window, as on transistors
GROUPS = ["settling", "front_end", "offset_span", "passives"]


def main():
    offset_mv = float(os.environ["SIGNOFF_BRIDGE_OFFSET_MV"])
    model = model_run.characterised(GROUPS)
    bits, header = model.run("search", offset_mv=offset_mv, search=1, settle=SETTLE_CLOCKS, clocks=WINDOW_CLOCKS)
    if "code" not in header:
        raise SystemExit("the model's search never finished")
    code = int(header["code"])
    print(f"residual_mv = {bitstream.millivolts(bitstream.triangular_mean(bits)):.4f}")
    print(f"code_sign = {code >> 4}")
    print(f"code_magnitude = {code & 15}")
    print(f"done_us = {header['done_ns'] / 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
