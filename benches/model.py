# ----------------------------------------------------------------------------
# model.py   folded quantization noise and SNDR of the model
# ----------------------------------------------------------------------------
import sys

import numpy as np

from benches import model_run
from measure import spectrum

CLOCKS = 2**16
SETTLE = 2000
TONE_MV = 9.0
TONE_NEAR_HZ = 244.0

# what the three figures depend on (design review, finding 12)
GROUPS = ["phase", "settling", "front_end", "chop_loss", "passives"]


def main():
    model = model_run.characterised(GROUPS)
    vdfs = model.vdfs_mv()
    tone_hz = spectrum.coherent_tone_hz(spectrum.FS_HZ, CLOCKS, TONE_NEAR_HZ)
    tone = dict(tone_mv=TONE_MV, tone_hz=tone_hz, settle=SETTLE, clocks=CLOCKS)

    # chop edges in the RZ phase, then mid DAC pulse, thermal noise off
    bits, _ = model.run("qnoise_rz", chop_phase=0, noise_nv=0, **tone)
    qnoise_rz = spectrum.folded_noise_nv(bits, tone_hz, vdfs)
    bits, _ = model.run("qnoise_dac", chop_phase=1, noise_nv=0, **tone)
    qnoise_dac = spectrum.folded_noise_nv(bits, tone_hz, vdfs)
    ideal = spectrum.folded_noise_nv(spectrum.ideal_loop_bits(
        TONE_MV / vdfs * np.sin(2 * np.pi * tone_hz * np.arange(CLOCKS) / spectrum.FS_HZ), CLOCKS), tone_hz, vdfs)

    # thermal noise on
    bits, _ = model.run("sndr", chop_phase=0, **tone)
    sndr = spectrum.sndr_db(bits, tone_hz)

    print(f"qnoise_rz_nv = {qnoise_rz:.4f}")
    print(f"qnoise_ideal_nv = {ideal:.4f}")
    print(f"qnoise_dac_nv = {qnoise_dac:.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"vdfs_mv = {vdfs:.4f}")
    print(f"model_cpu_s = {model.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
