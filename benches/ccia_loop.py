# ----------------------------------------------------------------------------
# ccia_loop.py   loop gain of the CCIA at its OTA outputs
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from benches import loop
from measure import loopgain

# OTA outputs, ahead of the output chopper
OUTPUTS = ["oap", "oan"]


def main():
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    drivers = {net: loopgain.channel_drivers(text, "ccia", net) for net in OUTPUTS}
    for net, names in drivers.items():
        print(f"* {net} driven by {' '.join(names)}")
    return loop.main(circuit="benches/ccia_loop.cir", cell="ccia", instance="xdut", breaks=drivers)


if __name__ == "__main__":
    sys.exit(main())
