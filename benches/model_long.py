# ----------------------------------------------------------------------------
# model_long.py   long model runs outside CI
# ----------------------------------------------------------------------------
"""python3 -m benches.model_long dc|inl|spectrum, through corners/model_long.toml.

dc: 2^20 clocks of the 9 mV tone on a +1 mV offset (10 mV peak), the CCIA's
chopped-domain DC traced every 10 us against the pseudo-resistor's time
constant from the transistor bench. inl: 201 DC points. spectrum: 2^18
clocks of the 9 mV tone with thermal noise.
"""

import sys

import numpy as np

from benches import model_run
from measure import bitstream, spectrum

GROUPS = ["phase", "settling", "front_end", "chop_loss", "passives"]


def dc_run(model):
    clocks = 2**20
    tone_hz = spectrum.coherent_tone_hz(spectrum.FS_HZ, clocks, 244.0)
    trace = model.folder / "ccia_dc.txt"
    bits, _ = model.run("dc", offset_mv=1.0, tone_mv=9.0, tone_hz=tone_hz, settle=2000, clocks=clocks,
                        extra=[f"+ccia_dc={trace}"])
    table = np.loadtxt(trace, ndmin=2)
    if table.shape[0] < 100:
        raise SystemExit(f"{trace} holds {table.shape[0]} points")
    level = table[:, 1] * 1e3
    last = level[table[:, 0] > table[-1, 0] / 2]
    print(f"ccia_dc_max_mv = {np.max(np.abs(level)):.4f}")
    print(f"ccia_dc_last_half_span_mv = {np.ptp(last):.4f}")
    print(f"run_ms = {table[-1, 0] * 1e-6:.1f}")
    print(f"mean_mv = {bitstream.millivolts(np.mean(bits)):.4f}")


def inl_run(model):
    inputs = np.linspace(-10.0, 10.0, 201)
    readings = []
    for point, vin in enumerate(inputs):
        bits, _ = model.run(f"inl_{point}", offset_mv=vin, settle=200, clocks=4000, noise_nv=0)
        readings.append(bitstream.millivolts(bitstream.triangular_mean(bits)))
        print(f"* {vin:+.2f} mV reads {readings[-1]:+.4f} mV")
    print(f"inl_ppm = {spectrum.inl_ppm(inputs, readings):.2f}")


def spectrum_run(model):
    clocks = 2**18
    tone_hz = spectrum.coherent_tone_hz(spectrum.FS_HZ, clocks, 244.0)
    bits, _ = model.run("spectrum", tone_mv=9.0, tone_hz=tone_hz, settle=2000, clocks=clocks)
    print(f"sndr_db = {spectrum.sndr_db(bits, tone_hz):.3f}")
    bits, _ = model.run("spectrum_quiet", tone_mv=9.0, tone_hz=tone_hz, settle=2000, clocks=clocks, noise_nv=0)
    print(f"qnoise_rz_nv = {spectrum.folded_noise_nv(bits, tone_hz, model.vdfs_mv()):.4f}")


RUNS = {"dc": dc_run, "inl": inl_run, "spectrum": spectrum_run}


def main(which):
    if which not in RUNS:
        raise SystemExit(f"model_long runs one of {', '.join(RUNS)}")
    built = model_run.characterised(GROUPS)
    RUNS[which](built)
    print(f"model_cpu_s = {built.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else ""))
