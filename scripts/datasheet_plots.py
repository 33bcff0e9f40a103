#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py   spectrum, folded noise and INL plots of the model
# ----------------------------------------------------------------------------
"""Draws the datasheet's model plots of one corner as PNG files.

    python3 scripts/datasheet_plots.py RUN_LABEL MODEL_FOLDER INL_LOG OUT_DIR

MODEL_FOLDER is the model folder of a model bench, INL_LOG the command.log of
a model_inl bench.
"""

import re
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import model, model_run  # noqa: E402
from measure import spectrum  # noqa: E402

LIMITS = ROOT / "signoff/modulator.limits.toml"
POINT = re.compile(r"(?m)^\* ([-+0-9.]+) mV reads ([-+0-9.]+) mV\s*$")
FS = spectrum.FS_HZ
TONE_HZ = spectrum.coherent_tone_hz(FS, model.CLOCKS, model.TONE_NEAR_HZ)


# ----------------------------------------------------------------------------
# Runs and figures
# ----------------------------------------------------------------------------

def read_run(folder, name):
    """Bits of one model run and its input-referred full scale in mV."""
    bits, _ = model_run.read_bits(folder / f"{name}.bits", model.CLOCKS)

    # model_run.read_params rejects the "# measured" marks of a written file
    values = {}
    for line in (folder / f"{name}.params").read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = float(words[1])
    return bits, model_run.Model.vdfs_mv(SimpleNamespace(values=values))


def figure(label):
    fig, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    fig.text(0.01, 0.01, f"model, {label}", fontsize=7, color="0.4")
    axes.grid(True, which="both", color="0.9", lw=0.5)
    return fig, axes


def save(fig, path, label):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, metadata={"Software": "scripts/datasheet_plots.py", "Source": f"model, {label}"})
    plt.close(fig)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def spectrum_plot(folder, label, path):
    bits, _ = read_run(folder, "sndr")
    sndr = spectrum.sndr_db(bits, TONE_HZ)

    # 0 dBFS is the peak bin of a full-scale sine under the same window
    full_scale = spectrum.power_density(np.sin(2 * np.pi * TONE_HZ * np.arange(bits.size) / FS)).max()
    level = 10 * np.log10(spectrum.power_density(bits) / full_scale)
    frequency = np.fft.rfftfreq(bits.size, 1 / FS)

    fig, axes = figure(label)
    axes.axvspan(10, spectrum.BAND_HZ, color="tab:green", alpha=0.12, label=f"{spectrum.BAND_HZ / 1e3:g} kHz band")
    axes.semilogx(frequency[1:], level[1:], lw=0.5, color="tab:blue")
    axes.set(xlim=(10, 1e6), xlabel="Frequency (Hz)", ylabel="Power (dBFS)",
             title=f"{model.TONE_MV:g} mV tone at {TONE_HZ:.1f} Hz with thermal noise, SNDR {sndr:.1f} dB")
    axes.legend(loc="upper left")
    save(fig, path, label)


def folded_noise_plot(folder, label, path):
    limit = next(row["max"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "qnoise_rz")
    bins = np.arange(spectrum.DC_BINS, int(spectrum.BAND_HZ * model.CLOCKS / FS) + 1)
    tone = np.abs(bins - round(TONE_HZ * model.CLOCKS / FS)) <= spectrum.TONE_BINS

    fig, axes = figure(label)
    axes.axvspan(*(bins[tone][[0, -1]] * FS / model.CLOCKS), color="0.85", label="tone, left out")
    for name, phase in (("qnoise_rz", "RZ"), ("qnoise_dac", "DAC")):
        bits, vdfs = read_run(folder, name)
        density = np.sqrt(spectrum.power_density(bits)[bins]) * vdfs * 1e6
        density[tone] = np.nan
        figure_nv = spectrum.folded_noise_nv(bits, TONE_HZ, vdfs)
        axes.semilogy(bins * FS / model.CLOCKS, density, marker=".", lw=0.8,
                      label=f"chop edges in the {phase} phase, {figure_nv:.2f} nV/rtHz")
    axes.axhline(limit, color="tab:red", ls="--", lw=1, label=f"limit, {limit:g} nV/rtHz")
    axes.set(xlim=(0, spectrum.BAND_HZ), xlabel="Frequency (Hz)", ylabel="Input-referred density (nV/rtHz)",
             title=f"Folded quantization noise, {model.TONE_MV:g} mV tone at {TONE_HZ:.1f} Hz")
    axes.set_ylim(top=axes.get_ylim()[1] * 30)
    axes.legend(loc="upper right", fontsize=8)
    save(fig, path, label)


def inl_plot(log, label, path):
    inputs, readings = np.array(POINT.findall(log.read_text()), dtype=float).reshape(-1, 2).T
    inl = spectrum.inl_ppm(inputs, readings)

    order = np.argsort(inputs)
    inputs, readings = inputs[order], readings[order]
    slope = (readings[-1] - readings[0]) / (inputs[-1] - inputs[0])
    deviation = (readings - readings[0] - slope * (inputs - inputs[0])) / spectrum.FULL_SCALE_MV * 1e6

    fig, axes = figure(label)
    axes.axhline(0, color="0.5", lw=0.8)
    axes.plot(inputs, deviation, marker="o", ms=4, lw=1)
    axes.set(xlabel="Input (mV)", ylabel=f"Deviation (ppm of {spectrum.FULL_SCALE_MV:g} mV)",
             title=f"Deviation from the end-point line, INL {inl:.1f} ppm")
    save(fig, path, label)


def main():
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    label, folder, log, out = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3]), Path(sys.argv[4])
    out.mkdir(parents=True, exist_ok=True)
    try:
        spectrum_plot(folder, label, out / "spectrum.png")
        folded_noise_plot(folder, label, out / "folded_noise.png")
        inl_plot(log, label, out / "inl.png")
    except (OSError, model_run.ModelError, spectrum.SpectrumError) as error:
        raise SystemExit(f"datasheet_plots: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
