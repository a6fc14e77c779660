# ------------------------------------------------------------------
# test_sinc.py  sinc2 code and DC error
# ------------------------------------------------------------------
import numpy as np
import pytest

from meas.sinc import error_pct_fs, sinc2_code, sinc2_weights
from meas.waves import MeasurementError


def first_order_bits(level, count):
    """Bitstream of an ideal first-order modulator with a DC input."""
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1 if state >= 0 else -1
        bits.append(bit)
        state += level - bit
    return np.array(bits)


def test_weights_are_a_symmetric_triangle():
    weights = sinc2_weights(128)
    assert len(weights) == 128
    assert weights.sum() == 64 * 65
    assert np.array_equal(weights, weights[::-1])
    assert weights[0] == 1 and weights.max() == 64


@pytest.mark.parametrize("level", [-0.5, 0.0, 0.25, 0.5])
def test_code_of_a_known_stream(level):
    code = sinc2_code(first_order_bits(level, 200))
    assert abs(code - level) < 0.002


def test_code_keeps_sign_and_scale():
    up = sinc2_code(first_order_bits(0.5, 200))
    down = sinc2_code(first_order_bits(-0.5, 200))
    assert up == pytest.approx(-down, abs=0.002)
    assert 0.49 < up < 0.51


def test_only_the_last_window_counts():
    bits = np.concatenate([np.full(50, -1), first_order_bits(0.25, 128)])
    assert abs(sinc2_code(bits) - 0.25) < 0.002


def test_error_in_percent_of_full_scale():
    assert error_pct_fs(0.503, 0.5) == pytest.approx(0.3)
    assert error_pct_fs(-0.497, -0.5) == pytest.approx(0.3)
    assert error_pct_fs(0.006, 0.0) == pytest.approx(0.6)


def test_short_or_invalid_streams_fail():
    with pytest.raises(MeasurementError):
        sinc2_code(np.ones(100))
    with pytest.raises(MeasurementError):
        sinc2_code(np.array([1, 0] * 64))
