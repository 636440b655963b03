# ==============================================================================
# sine.py    Sine fit with offset and gain removal
# ==============================================================================
import numpy as np

from . import BITS


def fit(codes, cycles):
    """Least-squares sine of known frequency through coherent samples.

    The record holds len(codes) samples over `cycles` input periods. Returns
    the fitted values, amplitude and offset in codes.
    """
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 4:
        raise ValueError("a sine fit needs at least four samples")
    phase = 2 * np.pi * cycles * np.arange(count) / count
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones(count)))
    coefficients, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    fitted = basis @ coefficients
    amplitude = float(np.hypot(coefficients[0], coefficients[1]))
    return fitted, amplitude, float(coefficients[2])


def errors(codes, cycles):
    """Worst code error after offset and gain removal, and the untrimmed offset."""
    fitted, amplitude, offset = fit(codes, cycles)
    worst = float(np.max(np.abs(np.asarray(codes) - fitted)))
    midscale = (2 ** BITS - 1) / 2
    return worst, offset - midscale, amplitude
