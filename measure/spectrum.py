# ----------------------------------------------------------------------------
# spectrum.py   in-band noise, SNDR and INL of the bitstream
# ----------------------------------------------------------------------------
"""Spectral figures of a bitstream of +1 and -1, one bit a clock.

A mean m reads as an input of m * VDFS, so a density of the bitstream in
1/rtHz times VDFS is an input-referred density. Every spectrum uses a Hann
window over the whole record. A rectangular window carries the shaped
quantization noise near fs/2 into the band through its sidelobes, and an
ideal second-order loop then reads tens of nV/rtHz instead of a few
hundredths.
"""

import numpy as np
from scipy.signal import windows

FS_HZ = 2e6
BAND_HZ = 1e3
FULL_SCALE_MV = 10.0

DC_BINS = 3     # bins 0 to 2
TONE_BINS = 2   # each side of a tone or harmonic bin
MIN_BINS = 8    # noise bins left in the band
ON_BIN = 0.01   # largest distance of a coherent tone from its bin, in bins


class SpectrumError(ValueError):
    """The record gives no figure."""


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _record(samples):
    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"the record is not a sequence of numbers: {error}") from None
    if record.ndim != 1 or record.size == 0:
        raise SpectrumError("the record must be a non-empty sequence of numbers")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("a sample of the record is not finite")
    return record


def _bits(bits):
    record = _record(bits)
    if not np.all(np.isin(record, (-1.0, 1.0))):
        raise SpectrumError("the bitstream holds a value other than +1 and -1")
    return record


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SpectrumError(f"{name} must be a positive number, not {value!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise SpectrumError(f"{name} must be a positive number, not {value}")
    return value


def _last_band_bin(clocks, fs, band_hz):
    fs = _positive(fs, "fs")
    band_hz = _positive(band_hz, "the band")
    if band_hz >= fs / 2:
        raise SpectrumError(f"a band of {band_hz:g} Hz does not fit below fs/2")
    return int(np.floor(band_hz * clocks / fs + 1e-9))


def _tone_bin(tone_hz, clocks, fs, last):
    tone_hz = _positive(tone_hz, "the tone frequency")
    position = tone_hz * clocks / fs
    tone = int(round(position))
    if abs(position - tone) > ON_BIN:
        raise SpectrumError(f"a tone at {tone_hz:g} Hz is not coherent: it falls at bin {position:.3f}")
    if tone - TONE_BINS < DC_BINS or tone + TONE_BINS > last:
        raise SpectrumError(f"a tone at {tone_hz:g} Hz (bin {tone}) is not clear of DC inside the band of {last} bins")
    return tone


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def power_density(samples, fs=FS_HZ):
    """One-sided power spectral density of the Hann-windowed record, per Hz."""
    record = _record(samples)
    fs = _positive(fs, "fs")
    window = windows.hann(record.size, sym=False)
    density = np.abs(np.fft.rfft(record * window)) ** 2 / (fs * np.sum(window**2))
    density[1:] *= 2
    if record.size % 2 == 0:
        density[-1] /= 2
    return density


def _band(samples, tone_hz, fs, band_hz, harmonics):
    """In-band density, and masks of its noise bins and its tone bins."""
    record = _record(samples)
    last = _last_band_bin(record.size, fs, band_hz)
    density = power_density(record, fs)[: last + 1]
    noise = np.arange(last + 1) >= DC_BINS
    tone_mask = np.zeros(last + 1, dtype=bool)
    if tone_hz is not None:
        tone = _tone_bin(tone_hz, record.size, fs, last)
        tone_mask[tone - TONE_BINS : tone + TONE_BINS + 1] = True
        order = 1
        while order * tone - TONE_BINS <= last and (harmonics is None or order <= harmonics):
            noise[order * tone - TONE_BINS : order * tone + TONE_BINS + 1] = False
            order += 1
    return density, noise, tone_mask


def band_noise_density(samples, tone_hz, fs=FS_HZ, band_hz=BAND_HZ, harmonics=None):
    """Noise density in the band, in the record's unit per rtHz.

    The DC bins and each tone and harmonic bin (up to order harmonics, or all
    in the band) are left out, and the power left is divided by the bandwidth
    of the bins that carry it.
    """
    if harmonics is not None and (int(harmonics) != harmonics or harmonics < 1):
        raise SpectrumError(f"harmonics must be a whole number from 1, not {harmonics}")
    density, noise, _ = _band(samples, tone_hz, fs, band_hz, harmonics)
    if np.count_nonzero(noise) < MIN_BINS:
        raise SpectrumError(f"the record is too short: {np.count_nonzero(noise)} noise bins are left in the band, "
                            f"at least {MIN_BINS} are needed")
    return float(np.sqrt(np.mean(density[noise])))


def folded_noise_nv(bits, tone_hz, vdfs_mv, fs=FS_HZ, band_hz=BAND_HZ, harmonics=None):
    """Input-referred in-band noise density of a bitstream, nV/rtHz."""
    record = _bits(bits)
    vdfs_mv = _positive(vdfs_mv, "the full scale")
    return band_noise_density(record, tone_hz, fs, band_hz, harmonics) * vdfs_mv * 1e6


def band_sndr_db(samples, tone_hz, fs=FS_HZ, band_hz=BAND_HZ):
    """Tone power over the power of every other in-band bin but DC, dB."""
    if tone_hz is None:
        raise SpectrumError("an SNDR needs a tone")
    density, _, tone_mask = _band(samples, tone_hz, fs, band_hz, None)
    rest = ~tone_mask & (np.arange(density.size) >= DC_BINS)
    if np.count_nonzero(rest) < MIN_BINS:
        raise SpectrumError(f"the record is too short: {np.count_nonzero(rest)} noise bins are left in the band, "
                            f"at least {MIN_BINS} are needed")
    signal = np.sum(density[tone_mask])
    noise = np.sum(density[rest])
    if noise <= 0:
        raise SpectrumError("the band holds no noise, so the ratio is unbounded")
    return float(10 * np.log10(signal / noise))


def sndr_db(bits, tone_hz, fs=FS_HZ, band_hz=BAND_HZ):
    """SNDR of a bitstream in the band, the tone taken as its bin plus or minus 2, dB."""
    return band_sndr_db(_bits(bits), tone_hz, fs, band_hz)


def coherent_tone_hz(fs, clocks, near_hz):
    """Frequency of the odd bin nearest near_hz, the lower one on a tie."""
    fs = _positive(fs, "fs")
    near_hz = _positive(near_hz, "the tone frequency")
    if int(clocks) != clocks or clocks < 2:
        raise SpectrumError(f"the record must be a whole number of clocks, at least 2, not {clocks}")
    position = near_hz * clocks / fs
    lower = 2 * int(np.floor((position - 1) / 2)) + 1
    tone = lower if position - lower <= lower + 2 - position else lower + 2
    tone = max(tone, 1)
    if tone >= clocks / 2:
        raise SpectrumError(f"no odd bin below fs/2 lies near {near_hz:g} Hz")
    return tone * fs / clocks


# ----------------------------------------------------------------------------
# Ideal loop
# ----------------------------------------------------------------------------

def ideal_loop_bits(vin_over_vdfs, clocks):
    """Bits of an ideal discrete-time second-order loop, NTF (1 - z^-1)^2, STF z^-2."""
    if int(clocks) != clocks or clocks < 1:
        raise SpectrumError(f"the record must be a whole number of clocks, not {clocks}")
    clocks = int(clocks)
    drive = np.asarray(vin_over_vdfs, dtype=float)
    if drive.ndim == 0:
        drive = np.full(clocks, float(drive))
    if drive.ndim != 1 or drive.size != clocks:
        raise SpectrumError(f"the input holds {drive.size} values for {clocks} clocks")
    if not np.all(np.isfinite(drive)) or np.any(np.abs(drive) >= 1):
        raise SpectrumError("the input must be finite and inside the full scale")

    bits = np.empty(clocks, dtype=np.int8)
    first, second = 0.0, 0.0
    for clock, level in enumerate(drive.tolist()):
        bit = 1 if second >= 0 else -1
        bits[clock] = bit
        second += first - 2 * bit
        first += level - bit
        if abs(second) > 100:
            raise SpectrumError(f"the loop overloaded at clock {clock}")
    return bits


# ----------------------------------------------------------------------------
# Static linearity
# ----------------------------------------------------------------------------

def inl_ppm(inputs_mv, readings_mv, full_scale_mv=FULL_SCALE_MV):
    """Worst deviation from the line through the end points, in ppm of full scale."""
    inputs = np.asarray(inputs_mv, dtype=float)
    readings = np.asarray(readings_mv, dtype=float)
    if inputs.ndim != 1 or readings.ndim != 1 or inputs.size != readings.size:
        raise SpectrumError(f"{inputs.size} inputs and {readings.size} readings do not pair up")
    if inputs.size < 3:
        raise SpectrumError(f"{inputs.size} points give no linearity, at least 3 are needed")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(readings))):
        raise SpectrumError("an input or a reading is not finite")
    full_scale_mv = _positive(full_scale_mv, "the full scale")

    order = np.argsort(inputs)
    inputs, readings = inputs[order], readings[order]
    if np.any(np.diff(inputs) == 0):
        raise SpectrumError("an input appears twice, so the end points are not defined")
    slope = (readings[-1] - readings[0]) / (inputs[-1] - inputs[0])
    deviation = readings - (readings[0] + slope * (inputs - inputs[0]))
    return float(np.max(np.abs(deviation)) / full_scale_mv * 1e6)
