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

GROUPS = ["phase", "settling", "front_end", "chop_loss", "residual", "passives", "integrator1", "integrator2",
          "ccia_clip", "quantizer_delay", "quantizer_offset"]

# typical values, each exempted by its sweep in the datasheet's model section
TYPICAL = ["offset_span_mv"]


def figures(model, settle=SETTLE, **changes):
    vdfs = model.vdfs_mv()
    tone_hz = spectrum.coherent_tone_hz(spectrum.FS_HZ, CLOCKS, TONE_NEAR_HZ)
    tone = dict(tone_mv=TONE_MV, tone_hz=tone_hz, settle=settle, clocks=CLOCKS, **changes)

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
    return {"qnoise_rz_nv": qnoise_rz, "qnoise_ideal_nv": ideal, "qnoise_dac_nv": qnoise_dac,
            "sndr_db": sndr, "vdfs_mv": vdfs}


def main():
    model = model_run.characterised(GROUPS, TYPICAL)
    found = figures(model)
    print(f"qnoise_rz_nv = {found['qnoise_rz_nv']:.4f}")
    print(f"qnoise_ideal_nv = {found['qnoise_ideal_nv']:.4f}")
    print(f"qnoise_dac_nv = {found['qnoise_dac_nv']:.4f}")
    print(f"sndr_db = {found['sndr_db']:.3f}")
    print(f"vdfs_mv = {found['vdfs_mv']:.4f}")
    print(f"model_cpu_s = {model.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
