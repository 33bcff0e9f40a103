# ----------------------------------------------------------------------------
# integrator1_loop.py   loop gain of integrator 1 at its OTA outputs
# ----------------------------------------------------------------------------
import sys

from benches import loop

# output devices and Miller capacitors of ota_miller
DRIVERS = {"outp": ["XM6", "XM8", "XCM1"], "outn": ["XM7", "XM9", "XCM2"]}


def main():
    return loop.main(circuit="benches/integrator1_loop.cir", cell="ota_miller", instance="xdut.xota", breaks=DRIVERS)


if __name__ == "__main__":
    sys.exit(main())
