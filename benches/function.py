# ----------------------------------------------------------------------------
# function.py   +5 mV conversion of the whole circuit, and the model's
# ----------------------------------------------------------------------------
import sys

from benches import characterise, model_function, model_run, whole
from measure import bitstream

# The loop has settled 12 us after the supply ramp: from 8 to 30 us of
# settling, the reading moves by no more than its scatter between two starts
# (design review, section 2).
SETTLED_US = 12
WINDOW_US = 50    # 100 clocks, the triangular window's M of 50
FULL_SCALE_MV = 10.0
GROUPS = model_function.GROUPS


def model_reading(vin_mv):
    """The model's reading at vin_mv with this corner's parameters. Any
    failure leaves as one of the errors that main reports, never as a crash."""
    try:
        model = model_run.characterised(GROUPS, model_function.TYPICAL)
        return model_function.reading(model, vin_mv)
    except (characterise.CharacteriseError, model_run.ModelError, bitstream.BitstreamError, OSError):
        raise
    except Exception as error:
        raise model_run.ModelError(f"{type(error).__name__}: {error}") from error


def main():
    ramp = whole.SUPPLY_RAMP_US
    start, stop = SETTLED_US + ramp, SETTLED_US + WINDOW_US + ramp
    run = whole.run(model_function.VIN_MV, 0.0, 0, stop, start)
    mean = bitstream.millivolts(bitstream.triangular_mean(run.bits(start * 1e-6, stop * 1e-6)))
    print(f"mean_mv = {mean:.4f}")
    print(f"power_mw = {run.power_mw():.4f}")
    print(f"cpu_s_per_clock = {run.cpu_seconds / run.clocks:.3f}", flush=True)

    # The model reads the input that the transistors ran at. A model failure
    # leaves the transistor figures standing and shows as a missing agreement
    # figure, with its cause.
    try:
        model_mv = model_reading(run.input_mv())
    except (characterise.CharacteriseError, model_run.ModelError, bitstream.BitstreamError, OSError) as error:
        print(f"* no model reading: {error}")
        return 0
    print(f"model_mv = {model_mv:.4f}")
    print(f"agreement_pct_fs = {100 * (model_mv - mean) / FULL_SCALE_MV:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
