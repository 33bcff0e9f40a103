# ----------------------------------------------------------------------------
# integrator2_loop.py   loop gain of integrator 2 at its OTA outputs
# ----------------------------------------------------------------------------
import sys

from benches import loop

# output cascodes of ota_folded
DRIVERS = {"outp": ["XM9", "XM11"], "outn": ["XM8", "XM10"]}


def main():
    return loop.main(circuit="benches/integrator2_loop.cir", cell="ota_folded", instance="xdut.xota", breaks=DRIVERS)


if __name__ == "__main__":
    sys.exit(main())
