# ==============================================================================
# test_search.py    Bisection with a known trip point and window limits
# ==============================================================================
import pytest

from measure.search import SearchError, bisect, code_errors, window_limits


@pytest.mark.parametrize("offset", [0.37, -0.61])
def test_trip_point_with_known_offset_of_each_sign(offset):
    found, at_low = bisect(lambda x: x > offset, -4.0, 4.0, 12)
    assert found == pytest.approx(offset, abs=8 / 2 ** 12)
    assert at_low is False


@pytest.mark.parametrize("offset", [0.37, -0.61])
def test_falling_response_is_found_too(offset):
    found, at_low = bisect(lambda x: x < offset, -4.0, 4.0, 12)
    assert found == pytest.approx(offset, abs=8 / 2 ** 12)
    assert at_low is True


def test_bracket_without_change_fails():
    with pytest.raises(SearchError):
        bisect(lambda x: True, -1.0, 1.0, 4)


def test_empty_bracket_fails():
    with pytest.raises(SearchError):
        bisect(lambda x: x > 0, 1.0, -1.0, 4)


def test_probe_count_is_bounded():
    calls = []
    bisect(lambda x: calls.append(x) or x > 0.1, -1.0, 1.0, 6)
    assert len(calls) == 8


@pytest.mark.parametrize("pos, neg", [(0.18, -0.31), (0.31, -0.18)])
def test_window_limits_in_both_orders(pos, neg):
    low, high = window_limits(pos, neg)
    assert low == pytest.approx(0.18)
    assert high == pytest.approx(0.31)


def test_window_limits_over_several_decisions():
    low, high = window_limits([0.22, 0.40], [-0.15, -0.25])
    assert (low, high) == (pytest.approx(0.15), pytest.approx(0.40))


def test_window_limits_need_a_value():
    with pytest.raises(SearchError):
        window_limits([], [])


def test_codes_one_step_from_ideal_pass():
    trip = -0.4
    inputs = [-0.45, -0.35, 0.2, -0.7, 0.7]
    codes = [512, 511, 513, 510, 512]
    assert code_errors(inputs, codes, trip) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_wrong_bit_is_counted_in_either_order(order):
    inputs = [0.1, -0.1, 0.3][::order]
    codes = [512, 768, 511][::order]
    assert code_errors(inputs, codes, 0.0) == 1
    assert code_errors(inputs, [c - 2 for c in codes], 0.0) == 3


def test_codes_without_inputs_fail():
    with pytest.raises(ValueError):
        code_errors([], [], 0.0)
    with pytest.raises(ValueError):
        code_errors([0.1], [512, 513], 0.0)
