# ------------------------------------------------------------------
# sinc.py  sinc2 decimation of a one-bit stream to a DC code
# ------------------------------------------------------------------
import numpy as np

from meas.waves import MeasurementError


def sinc2_weights(length=128):
    """Triangular weights of a sinc2 filter spanning exactly `length` bits."""
    if length < 4 or length % 2:
        raise MeasurementError("a sinc2 window needs an even length of at least 4")
    half = length // 2
    return np.convolve(np.ones(half), np.ones(half + 1))


def sinc2_code(bits, length=128):
    """Weighted mean of the last `length` bits (each +1 or -1), in units of full scale."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < length:
        raise MeasurementError(f"{len(bits)} bits given, {length} needed")
    if not np.all(np.isin(bits, (-1, 1))):
        raise MeasurementError("bits must be +1 or -1")
    weights = sinc2_weights(length)
    return float(np.dot(weights, bits[-length:]) / weights.sum())


def error_pct_fs(code, vin_fs):
    return 100.0 * abs(code - vin_fs)
