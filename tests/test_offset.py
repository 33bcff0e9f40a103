# ----------------------------------------------------------------------------
# test_offset.py   ramp slope and offset of the offset bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import bitstream, offset

PERIOD = 5e-6


def _run(ramp, ripple, duration=37e-6, phase=0.3e-6):
    """An integrator output ramping at ramp V/s with a chopper triangle of ripple V, and its chop clock."""
    time = np.linspace(0, duration, 60001)
    cycle = ((time - phase) % PERIOD) / PERIOD
    triangle = ripple * (1 - 4 * np.abs(cycle - 0.5))
    chop = np.where(cycle < 0.5, 1.8, 0.0)
    return time, ramp * time + triangle, chop


def test_slope_of_a_known_ramp_ignores_the_triangle():
    time, output, chop = _run(2.0e3, 0.15)
    assert offset.slope(time, output, chop, 0.9, offset.ZERO_S) == pytest.approx(2.0e3, rel=5e-3)
    time, output, chop = _run(-2.0e3, 0.15)
    assert offset.slope(time, output, chop, 0.9, offset.STEP_S) == pytest.approx(-2.0e3, rel=5e-3)


def test_offset_from_two_runs_keeps_its_sign():
    per_uv = 35.6
    assert offset.offset_uv(per_uv * 20, per_uv * 70) == pytest.approx(20.0)
    assert offset.offset_uv(per_uv * -20, per_uv * 30) == pytest.approx(-20.0)
    assert offset.offset_uv(-per_uv * 20, -per_uv * 70, step_uv=-50) == pytest.approx(-20.0)


def test_offset_refuses_a_dead_or_reversed_calibration():
    with pytest.raises(bitstream.BitstreamError):
        offset.offset_uv(10.0, 10.0)
    with pytest.raises(bitstream.BitstreamError):
        offset.offset_uv(10.0, -20.0)
    with pytest.raises(bitstream.BitstreamError):
        offset.offset_uv(np.nan, 1.0)


def test_period_average_needs_whole_periods():
    time, output, chop = _run(0.0, 0.1, duration=20e-6)
    edges = bitstream.crossings(time, chop, 0.9, falling=False)
    average, _ = offset.period_average(time, output, edges, 0, 2)
    assert average == pytest.approx(0.0, abs=1e-5)
    with pytest.raises(bitstream.BitstreamError):
        offset.period_average(time, output, edges, 0, 10)


def test_short_run_or_window_fails():
    time, output, chop = _run(1e3, 0.1, duration=18e-6)
    with pytest.raises(bitstream.BitstreamError):
        offset.slope(time, output, chop, 0.9, offset.ZERO_S)
    time, output, chop = _run(1e3, 0.1)
    with pytest.raises(bitstream.BitstreamError):
        offset.slope(time, output, chop, 0.9, (10e-6, 18e-6))


def test_chop_edges_every_half_period_pass():
    time, _, chop = _run(0.0, 0.1)
    assert offset.check_chop(time, chop, 0.9) == 13


def test_chop_edges_before_the_start_are_not_judged():
    time, _, chop = _run(0.0, 0.1)
    ramp = chop.copy()
    ramp[(time > 0.70e-6) & (time < 0.75e-6)] = 1.8 - ramp[(time > 0.70e-6) & (time < 0.75e-6)]
    assert offset.check_chop(time, ramp, 0.9) == offset.check_chop(time, chop, 0.9)
    with pytest.raises(bitstream.BitstreamError, match="off its half period"):
        offset.check_chop(time, ramp, 0.9, start=0.0)


def test_chop_glitch_or_missing_edge_fails():
    time, _, chop = _run(0.0, 0.1)
    glitch = chop.copy()
    glitch[(time > 12.02e-6) & (time < 12.04e-6)] = 1.8 - glitch[(time > 12.02e-6) & (time < 12.04e-6)]
    with pytest.raises(bitstream.BitstreamError, match="off its half period"):
        offset.check_chop(time, glitch, 0.9)
    late = chop.copy()
    late[(time > 10.3e-6) & (time < 10.6e-6)] = 0.0  # one rising edge 0.3 us late
    with pytest.raises(bitstream.BitstreamError, match="off its half period"):
        offset.check_chop(time, late, 0.9)
    with pytest.raises(bitstream.BitstreamError, match="off its half period"):
        offset.check_chop(time, chop, 0.9, half_period=5e-6)
    with pytest.raises(bitstream.BitstreamError, match="edges"):
        offset.check_chop(time, np.zeros_like(time), 0.9)
