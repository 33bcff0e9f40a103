# ----------------------------------------------------------------------------
# test_bitstream.py   bit sampling and triangular-window mean
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import bitstream


def _first_order(mean, count, chop_ripple=0.0):
    """Bits of a first-order modulator of a DC mean, with an optional ripple at the chop period."""
    state, bits = 0.0, []
    for clock in range(count):
        ripple = chop_ripple if clock // 5 % 2 == 0 else -chop_ripple
        state += mean + ripple - (bits[-1] if bits else 0)
        bits.append(1 if state > 0 else -1)
    return np.array(bits)


def test_vdfs_is_the_nominal_design_value():
    assert bitstream.VDFS_MV == pytest.approx(16.875)


@pytest.mark.parametrize("mean", [0.2963, -0.2963, 0.01, 0.59])
def test_mean_of_a_known_stream(mean):
    found = bitstream.triangular_mean(_first_order(mean, 440))
    assert found == pytest.approx(mean, abs=2e-3)


def test_chop_ripple_is_nulled_by_whole_periods():
    clean = bitstream.triangular_mean(_first_order(0.3, 440))
    rippled = bitstream.triangular_mean(_first_order(0.3, 440, chop_ripple=0.2))
    assert rippled == pytest.approx(clean, abs=3e-3)
    square = np.tile([1, 1, 1, 1, 1, -1, -1, -1, -1, -1], 20)
    assert bitstream.triangular_mean(square) == pytest.approx(0.0, abs=1e-12)
    assert bitstream.triangular_mean(square[3:]) == pytest.approx(0.0, abs=1e-12)


def test_window_is_the_triangle_of_whole_chop_periods():
    bits = np.full(45, -1)
    bits[-1] = 1
    found = bitstream.triangular_mean(bits)
    assert found == pytest.approx((-(400 - 1) + 1) / 400)


@pytest.mark.parametrize("bits", [[], [1] * 19, [1, 0, 1] * 10, [[1, -1]] * 20, [1, 2] * 20])
def test_mean_refuses_short_or_garbled_bits(bits):
    with pytest.raises(bitstream.BitstreamError):
        bitstream.triangular_mean(bits)


def test_sampling_takes_the_falling_edge_not_the_rising_one():
    time = np.linspace(0, 2e-6, 2001)
    clock = np.where((time % 500e-9) < 250e-9, 1.8, 0.0)
    phase = time % 500e-9
    data = np.where((phase > 100e-9) & (phase < 300e-9), 1.8, 0.0)
    falling, edges = bitstream.sample(time, clock, data, 0.9, falling=True)
    rising, _ = bitstream.sample(time, clock, data, 0.9, falling=False)
    assert np.all(falling == 1)
    assert np.all(rising == -1)
    assert edges[0] == pytest.approx(250e-9, abs=2e-9)


def test_millivolts_sign_and_scale():
    assert bitstream.millivolts(0.2963) == pytest.approx(5.0, abs=0.001)
    assert bitstream.millivolts(-0.2963) == pytest.approx(-5.0, abs=0.001)


def test_sampling_refuses_garbled_traces():
    with pytest.raises(bitstream.BitstreamError):
        bitstream.sample([0, 1, 2], [0, 0, 0], [0, 1, 0], 0.9)
    with pytest.raises(bitstream.BitstreamError):
        bitstream.sample([0, 2, 1], [1.8, 0, 1.8], [0, 1, 0], 0.9)
    with pytest.raises(bitstream.BitstreamError):
        bitstream.sample([0, 1, np.nan], [1.8, 0, 1.8], [0, 1, 0], 0.9)
    with pytest.raises(bitstream.BitstreamError):
        bitstream.sample([0, 1], [1.8, 0, 0], [0, 1], 0.9)


def test_table_reader_refuses_missing_and_short_files(tmp_path):
    with pytest.raises(bitstream.BitstreamError):
        bitstream.read_table(tmp_path / "absent.txt", 2)
    path = tmp_path / "short.txt"
    path.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(bitstream.BitstreamError):
        bitstream.read_table(path, 3)
    path.write_text("0 1 0 2\n1 nan 1 2\n")
    with pytest.raises(bitstream.BitstreamError):
        bitstream.read_table(path, 2)
    path.write_text("0 1 0 2\n1 1 1 2\n")
    time, first, second = bitstream.read_table(path, 2)
    assert list(second) == [2, 2]
