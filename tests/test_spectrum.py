# ----------------------------------------------------------------------------
# test_spectrum.py   folded noise, SNDR, coherent tone and INL
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import spectrum
from measure.bitstream import VDFS_MV

FS = spectrum.FS_HZ
CLOCKS = 2**16
TONE_MV = 9.0

# a wide band for the known answers, so that thousands of bins average the noise
WIDE_BAND_HZ = 50e3
LONG_CLOCKS = 2**18


def _tone(clocks, amplitude, near_hz=244.0):
    frequency = spectrum.coherent_tone_hz(FS, clocks, near_hz)
    return frequency, amplitude * np.sin(2 * np.pi * frequency * np.arange(clocks) / FS)


def _dithered_bits(level, seed):
    """+1 with probability (1 + level) / 2, so the mean is level and the error white with variance 1 - level**2."""
    draw = np.random.default_rng(seed).random(level.size)
    return np.where(draw < (1 + level) / 2, 1, -1)


def _rectangular_floor_nv(bits, tone_hz):
    """The folded-noise figure with a rectangular window, for contrast."""
    last = int(spectrum.BAND_HZ * bits.size / FS)
    tone = round(tone_hz * bits.size / FS)
    density = 2 * np.abs(np.fft.rfft(bits)) ** 2 / (FS * bits.size)
    keep = np.arange(last + 1) >= 3
    for order in range(1, last // tone + 1):
        keep[order * tone - 2 : order * tone + 3] = False
    return np.sqrt(np.mean(density[: last + 1][keep])) * VDFS_MV * 1e6


# ----------------------------------------------------------------------------
# Ideal loop and its floor
# ----------------------------------------------------------------------------

def test_ideal_loop_floor_is_the_textbook_second_order_figure():
    tone_hz, drive = _tone(CLOCKS, TONE_MV / VDFS_MV)
    floor = spectrum.folded_noise_nv(spectrum.ideal_loop_bits(drive, CLOCKS), tone_hz, VDFS_MV)

    # step 2 between the levels -1 and +1, so sigma_e^2 = 2^2 / 12 = 1/3
    # in-band power 1/3 * pi^4 / (5 * 1000^5) = 6.49e-15 of VDFS^2 at OSR 1000
    # spread over 1 kHz: sqrt(6.49e-18) * 16.875 mV = 0.043 nV/rtHz
    oversampling = FS / (2 * spectrum.BAND_HZ)
    power = (1 / 3) * np.pi**4 / (5 * oversampling**5)
    textbook = np.sqrt(power / spectrum.BAND_HZ) * VDFS_MV * 1e6
    assert textbook == pytest.approx(0.0430, abs=5e-4)
    assert textbook / 2 < floor < 2 * textbook
    assert floor < 0.1


@pytest.mark.parametrize("level", [0.3, -0.3, 0.05])
def test_ideal_loop_mean_follows_its_input(level):
    bits = spectrum.ideal_loop_bits(level, 4000)
    assert np.all(np.isin(bits, (-1, 1)))
    assert np.mean(bits[100:]) == pytest.approx(level, abs=2e-3)


def test_ideal_loop_refuses_bad_drive():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.ideal_loop_bits(np.zeros(10), 20)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.ideal_loop_bits(1.0, 20)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.ideal_loop_bits([0.1, np.nan, 0.1], 3)


def test_dc_offset_stays_in_the_dropped_bins_with_hann_only():
    tone_hz, drive = _tone(CLOCKS, TONE_MV / VDFS_MV)
    clean = spectrum.folded_noise_nv(spectrum.ideal_loop_bits(drive, CLOCKS), tone_hz, VDFS_MV)
    for offset in (0.1, -0.2):
        bits = spectrum.ideal_loop_bits(drive + offset, CLOCKS)
        shifted = spectrum.folded_noise_nv(bits, tone_hz, VDFS_MV)
        assert clean / 2 < shifted < 2 * clean
        assert shifted < 0.2

        # the same bits under a rectangular window read the noise near fs/2
        assert _rectangular_floor_nv(bits.astype(float), tone_hz) > 10


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_white_noise_reads_its_density():
    density = 2e-4
    tone_hz, signal = _tone(LONG_CLOCKS, 0.5)
    harmonic = 0.01 * np.sin(3 * 2 * np.pi * tone_hz * np.arange(LONG_CLOCKS) / FS)
    noise = density * np.sqrt(FS / 2) * np.random.default_rng(5).standard_normal(LONG_CLOCKS)
    found = spectrum.band_noise_density(signal + harmonic + noise, tone_hz, band_hz=WIDE_BAND_HZ)
    assert found == pytest.approx(density, rel=0.1)


def test_bitstream_density_is_referred_by_the_full_scale():
    amplitude = 0.5
    tone_hz, level = _tone(LONG_CLOCKS, amplitude)
    bits = _dithered_bits(level, 11)

    # white error of variance 1 - amplitude^2 / 2, one-sided over fs/2
    expected = np.sqrt(2 * (1 - amplitude**2 / 2) / FS) * VDFS_MV * 1e6
    found = spectrum.folded_noise_nv(bits, tone_hz, VDFS_MV, band_hz=WIDE_BAND_HZ)
    assert found == pytest.approx(expected, rel=0.1)
    assert spectrum.folded_noise_nv(bits, tone_hz, 2 * VDFS_MV, band_hz=WIDE_BAND_HZ) == pytest.approx(2 * found)


def test_sndr_of_a_sine_with_known_noise():
    amplitude, sigma = 0.5, 0.02
    tone_hz, signal = _tone(LONG_CLOCKS, amplitude)
    noise = sigma * np.random.default_rng(7).standard_normal(LONG_CLOCKS)
    expected = 10 * np.log10((amplitude**2 / 2) / (sigma**2 * 2 * WIDE_BAND_HZ / FS))
    assert expected == pytest.approx(37.96, abs=0.01)
    found = spectrum.band_sndr_db(signal + noise, tone_hz, band_hz=WIDE_BAND_HZ)
    assert found == pytest.approx(expected, abs=0.5)

    # a third harmonic of the in-band noise power takes 3 dB
    noise_power = sigma**2 * 2 * WIDE_BAND_HZ / FS
    harmonic = np.sqrt(2 * noise_power) * np.sin(3 * 2 * np.pi * tone_hz * np.arange(LONG_CLOCKS) / FS)
    distorted = spectrum.band_sndr_db(signal + noise + harmonic, tone_hz, band_hz=WIDE_BAND_HZ)
    assert found - distorted == pytest.approx(3.0, abs=0.5)


def test_sndr_of_a_bitstream():
    amplitude = 0.5
    tone_hz, level = _tone(LONG_CLOCKS, amplitude)
    bits = _dithered_bits(level, 13)
    expected = 10 * np.log10((amplitude**2 / 2) / ((1 - amplitude**2 / 2) * 2 * WIDE_BAND_HZ / FS))
    assert spectrum.sndr_db(bits, tone_hz, band_hz=WIDE_BAND_HZ) == pytest.approx(expected, abs=0.5)


def test_ideal_loop_sndr_at_the_nominal_tone():
    tone_hz, drive = _tone(CLOCKS, TONE_MV / VDFS_MV)
    found = spectrum.sndr_db(spectrum.ideal_loop_bits(drive, CLOCKS), tone_hz)
    assert found > 100


# ----------------------------------------------------------------------------
# Coherent tone
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("clocks, near_hz, tone_bin", [
    (2**16, 244.0, 7),
    (2**16, 270.0, 9),
    (2**16, 250.0, 9),
    (2**18, 244.0, 31),
    (2**18, 250.0, 33),
])
def test_coherent_tone_lands_on_the_nearest_odd_bin(clocks, near_hz, tone_bin):
    found = spectrum.coherent_tone_hz(FS, clocks, near_hz)
    assert found == pytest.approx(tone_bin * FS / clocks)


def test_coherent_tone_refuses_bad_arguments():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_tone_hz(FS, 2**16, -244.0)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_tone_hz(FS, 1000.5, 244.0)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_tone_hz(FS, 64, 1.5e6)


# ----------------------------------------------------------------------------
# INL
# ----------------------------------------------------------------------------

def test_inl_of_a_known_bow():
    inputs = np.linspace(-10, 10, 21)
    bow = 3e-4 * (1 - (inputs / 10) ** 2)
    assert spectrum.inl_ppm(inputs, 0.99 * inputs + 0.02 + bow) == pytest.approx(30.0)
    assert spectrum.inl_ppm(inputs, 0.99 * inputs + 0.02 - bow) == pytest.approx(30.0)
    shuffle = np.random.default_rng(2).permutation(21)
    assert spectrum.inl_ppm(inputs[shuffle], (0.99 * inputs + bow)[shuffle]) == pytest.approx(30.0)
    assert spectrum.inl_ppm(inputs, 0.99 * inputs + bow, full_scale_mv=20) == pytest.approx(15.0)


def test_inl_takes_the_worst_point_in_any_order():
    inputs = np.linspace(-10, 10, 21)
    deviation = np.zeros(21)
    deviation[5], deviation[15] = 2e-4, -3.5e-4
    readings = inputs + deviation
    assert spectrum.inl_ppm(inputs, readings) == pytest.approx(35.0)
    assert spectrum.inl_ppm(inputs, inputs - deviation) == pytest.approx(35.0)
    assert spectrum.inl_ppm(inputs[::-1], readings[::-1]) == pytest.approx(35.0)
    shuffle = np.random.default_rng(3).permutation(21)
    assert spectrum.inl_ppm(inputs[shuffle], readings[shuffle]) == pytest.approx(35.0)
    swapped = inputs + deviation[::-1]
    assert spectrum.inl_ppm(inputs, swapped) == pytest.approx(35.0)


@pytest.mark.parametrize("inputs, readings", [
    ([-10, 0, 10], [-10, 0]),
    ([-10, 10], [-10, 10]),
    ([], []),
    ([-10, np.nan, 10], [-10, 0, 10]),
    ([-10, 0, 10], [-10, np.inf, 10]),
    ([-10, 0, 0, 10], [-10, 0, 0.1, 10]),
])
def test_inl_refuses_too_few_or_garbled_points(inputs, readings):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.inl_ppm(inputs, readings)


# ----------------------------------------------------------------------------
# Garbled records
# ----------------------------------------------------------------------------

def _nominal_bits():
    tone_hz, level = _tone(CLOCKS, 0.5)
    return tone_hz, _dithered_bits(level, 17)


@pytest.mark.parametrize("damage", ["nan", "zero", "two", "empty", "matrix", "text"])
def test_garbled_bits_are_refused(damage):
    tone_hz, bits = _nominal_bits()
    bits = bits.astype(float)
    if damage == "nan":
        bits[100] = np.nan
    elif damage == "zero":
        bits[100] = 0
    elif damage == "two":
        bits[100] = 2
    elif damage == "empty":
        bits = np.array([])
    elif damage == "matrix":
        bits = bits.reshape(2, -1)
    else:
        bits = ["1", "-1", "x"]
    with pytest.raises(spectrum.SpectrumError):
        spectrum.folded_noise_nv(bits, tone_hz, VDFS_MV)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(bits, tone_hz)


def test_short_records_and_stray_tones_are_refused():
    tone_hz, bits = _nominal_bits()
    assert spectrum.folded_noise_nv(bits, tone_hz, VDFS_MV) > 0
    with pytest.raises(spectrum.SpectrumError):
        spectrum.folded_noise_nv(bits[: 2**13], spectrum.coherent_tone_hz(FS, 2**13, 600.0), VDFS_MV)
    for stray_hz in (1500.0, 250.0, 2 * FS / CLOCKS, -tone_hz, None):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.sndr_db(bits, stray_hz)
        if stray_hz is not None:
            with pytest.raises(spectrum.SpectrumError):
                spectrum.folded_noise_nv(bits, stray_hz, VDFS_MV)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.folded_noise_nv(bits, tone_hz, 0.0)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.folded_noise_nv(bits, tone_hz, VDFS_MV, band_hz=FS)
