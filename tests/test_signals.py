# ==============================================================================
# test_signals.py    Edges, codes and averages on known waveforms
# ==============================================================================
import numpy as np
import pytest

from measure import signals


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert signals.crossings(time, wave, 0.25) == pytest.approx([0.25, 2.25])
    assert signals.crossings(time, wave, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_code_reads_msb_first():
    time = np.array([0.0, 1.0])
    bits = [np.full(2, 1.8 if b == "1" else 0.0) for b in "1000000001"]
    assert signals.code_at(time, bits, [0.5], 0.9)[0] == 513


def test_code_needs_ten_bits():
    with pytest.raises(ValueError):
        signals.code_at(np.array([0.0, 1.0]), [np.zeros(2)] * 9, [0.5], 0.9)


def test_average_of_a_ramp():
    time = np.linspace(0, 10, 101)
    assert signals.average(time, time, 2.0, 6.0) == pytest.approx(4.0)


def test_average_outside_the_record_fails():
    time = np.linspace(0, 10, 11)
    with pytest.raises(ValueError):
        signals.average(time, time, 5.0, 12.0)
