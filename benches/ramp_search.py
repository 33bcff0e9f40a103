# ----------------------------------------------------------------------------
# ramp_search.py   offset search after a supply ramp from zero
# ----------------------------------------------------------------------------
import sys

from benches import search

# supply from 0 V to vdd over this time; the controller is released 2 us later
SUPPLY_RAMP_US = 10.0


if __name__ == "__main__":
    sys.exit(search.main(SUPPLY_RAMP_US))
