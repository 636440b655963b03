# ==============================================================================
# test_sine.py    Sine fit on known codes
# ==============================================================================
import numpy as np
import pytest

from measure import sine


def ideal_codes(amplitude, offset, cycles=3, count=16, phase=np.pi / 16):
    angle = 2 * np.pi * cycles * np.arange(count) / count + phase
    return np.floor(offset + amplitude * np.sin(angle) + 0.5).astype(int)


def test_quantised_sine_is_within_half_lsb():
    codes = ideal_codes(511.5, 511.5)
    error, offset, amplitude = sine.errors(codes, 3)
    assert error <= 0.75
    assert abs(offset) < 0.5
    assert amplitude == pytest.approx(511.5, abs=1)


def test_offset_and_gain_are_removed_but_offset_reported():
    codes = ideal_codes(400.0, 530.0)
    error, offset, _ = sine.errors(codes, 3)
    assert error <= 0.75
    assert offset == pytest.approx(18.5, abs=0.5)


def test_one_wrong_code_is_seen():
    codes = ideal_codes(511.5, 511.5)
    codes[5] += 4
    error, _, _ = sine.errors(codes, 3)
    # a 4-code slip spreads over the fit, so it reads 3 to 4 codes
    assert 3.0 < error <= 4.0


def test_swapped_bit_order_fails_the_limit():
    codes = ideal_codes(511.5, 511.5)
    swapped = np.array([int(f"{c:010b}"[::-1], 2) for c in codes])
    error, _, _ = sine.errors(swapped, 3)
    assert error > 2


def test_too_few_samples_raise():
    with pytest.raises(ValueError):
        sine.errors([1, 2, 3], 1)
