# ==============================================================================
# signals.py    Edges, codes and averages from sampled waveforms
# ==============================================================================
import numpy as np

from . import BITS


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in the given direction, interpolated."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def value_at(time, wave, when):
    return np.interp(when, time, wave)


def code_at(time, bits, when, threshold, bits_expected=BITS):
    """Code from the bit waveforms (MSB first) at the given times."""
    if len(bits) != bits_expected:
        raise ValueError(f"expected {bits_expected} bit waveforms, got {len(bits)}")
    code = np.zeros(np.size(when), dtype=int)
    for wave in bits:
        level = value_at(time, wave, when)
        code = 2 * code + (np.atleast_1d(level) > threshold)
    return code


def average(time, wave, start, stop):
    """Time average of wave over [start, stop] by the trapezoidal rule."""
    if not stop > start or start < time[0] or stop > time[-1]:
        raise ValueError("averaging window lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    w = np.concatenate(([value_at(time, wave, start)], wave[inside], [value_at(time, wave, stop)]))
    return np.trapezoid(w, t) / (stop - start)
