# ----------------------------------------------------------------------------
# ccia_loop.py   loop gain of the CCIA at its OTA outputs
# ----------------------------------------------------------------------------
import sys

from benches import loop

# NMOS and PMOS output cascodes of the folded cascode
DRIVERS = {"oap": ["XMN3", "XMP5"], "oan": ["XMN4", "XMP6"]}


def main():
    return loop.main(circuit="benches/ccia_loop.cir", cell="ccia", instance="xdut", breaks=DRIVERS)


if __name__ == "__main__":
    sys.exit(main())
