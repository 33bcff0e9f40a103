# ----------------------------------------------------------------------------
# bitstream.py   bit sampling and the triangular-window mean
# ----------------------------------------------------------------------------
"""The modulator's DC reading from a transient.

Bits are sampled at the clock's falling edges, where the SR latch has held the
quantizer's decision for half a period. The mean uses a triangular window, the
convolution of two boxcars of M clocks, with M a whole number of chop periods,
so the chopper ripple at fchop and its harmonics is nulled. A mean m in [-1, 1]
reads as Vin = m * VDFS.
"""

import numpy as np

# nominal full scale of the DAC, (Cdac / Cin) * (refp - vcm)
CDAC_UNITS = 3
CIN_UNITS = 80
REFERENCE_MV = 450.0
VDFS_MV = CDAC_UNITS / CIN_UNITS * REFERENCE_MV

CHOP_CLOCKS = 10


class BitstreamError(Exception):
    """The traces give no reading."""


def read_table(path, columns):
    """Columns of a wrdata file as arrays: time, then one value per vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BitstreamError(f"{path}: {error}") from None
    if table.shape[1] != 2 * columns or table.shape[0] < 2:
        raise BitstreamError(f"{path}: {table.shape[1]} columns, expected {2 * columns}")
    if not np.all(np.isfinite(table)):
        raise BitstreamError(f"{path}: a value is not finite")
    return [table[:, 0]] + [table[:, 2 * k + 1] for k in range(columns)]


def crossings(time, trace, level, falling):
    """Times at which trace crosses level, downward if falling, else upward."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    if time.shape != trace.shape or time.ndim != 1 or time.size < 2:
        raise BitstreamError("time and trace must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(trace))) or np.any(np.diff(time) < 0):
        raise BitstreamError("time must be finite and never fall, and the trace finite")
    above = trace > level
    edges = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    share = (trace[edges] - level) / (trace[edges] - trace[edges + 1])
    return time[edges] + share * (time[edges + 1] - time[edges])


def sample(time, clock, data, level, falling=True):
    """Data as +1 or -1 at each clock edge, with the edge times."""
    edges = crossings(time, clock, level, falling)
    if edges.size == 0:
        raise BitstreamError("the clock has no edge")
    levels = np.interp(edges, np.asarray(time, dtype=float), np.asarray(data, dtype=float))
    return np.where(levels > level, 1, -1), edges


def triangular_mean(bits, chop_clocks=CHOP_CLOCKS):
    """Mean of the last bits under the longest triangular window of whole chop periods."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or not np.all(np.isin(bits, (-1, 1))):
        raise BitstreamError("bits must be a sequence of -1 and +1")
    half = bits.size // (2 * chop_clocks) * chop_clocks
    if half == 0:
        raise BitstreamError(f"{bits.size} bits hold no two whole chop periods")
    weights = np.convolve(np.ones(half), np.ones(half))
    return float(np.dot(weights, bits[bits.size - weights.size:]) / half**2)


def millivolts(mean):
    return mean * VDFS_MV
