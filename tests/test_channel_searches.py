# ==============================================================================
# test_channel_searches.py    Channel searches on a converter of known offset
# ==============================================================================
import pytest

from measure.channel import Channel, Conversion
from measure.search import SearchError


class FakeChannel(Channel):
    """Codes and detector outputs of an ideal converter, with no simulator."""

    def __init__(self, offset, upper, lower, neighbour=None):
        self.offset, self.upper, self.lower = offset, upper, lower
        self.neighbour = neighbour
        self.short = self.meta_off = False
        self.log = []

    def set_short(self, enabled):
        self.short = enabled
        self.log.append(("short", enabled))

    def set_meta_off(self, asserted):
        self.meta_off = asserted
        self.log.append(("meta_off", asserted))

    def convert(self, input_lsb):
        x = input_lsb - self.offset
        code = min(1023, max(0, int(512 + x // 1)))
        decision = -1
        if not self.meta_off and -self.lower < x < self.upper:
            decision = 9
        elif not self.meta_off and self.neighbour is not None and abs(x) > self.neighbour:
            decision = 7
        return Conversion(input_lsb, code, 40.0, decision >= 0, decision)


@pytest.mark.parametrize("offset", [0.41, -0.73])
def test_trip_point_and_transition_with_known_offset(offset):
    channel = FakeChannel(offset, 0.3, 0.2)
    trip = channel.msb_trip(3.0, 10)
    assert trip == pytest.approx(offset, abs=6 / 2 ** 10)
    above = channel.transition(513, trip + 0.05, trip + 2.0, 8)
    below = channel.transition(511, trip - 2.0, trip - 0.05, 8)
    assert above == pytest.approx(offset + 1.0, abs=2 / 2 ** 8 + 6 / 2 ** 10)
    assert below == pytest.approx(offset - 1.0, abs=2 / 2 ** 8 + 6 / 2 ** 10)
    assert channel.log[:2] == [("short", True), ("meta_off", True)]
    assert channel.log[2:4] == [("short", False), ("meta_off", True)]


@pytest.mark.parametrize("upper, lower", [(0.35, 0.15), (0.15, 0.35)])
def test_thresholds_in_both_orders(upper, lower):
    channel = FakeChannel(0.2, upper, lower)
    found_upper, found_lower = channel.thresholds(0.2, 2.0, 10, decision=9)
    assert found_upper == pytest.approx(upper, abs=2 / 2 ** 10)
    assert found_lower == pytest.approx(lower, abs=2 / 2 ** 10)
    assert ("meta_off", False) in channel.log


def test_thresholds_of_another_decision_are_not_taken():
    channel = FakeChannel(0.0, 0.3, 0.3)
    with pytest.raises(SearchError):
        channel.thresholds(0.0, 2.0, 6, decision=0)


def test_a_conversion_ended_by_another_decision_fails_the_search():
    channel = FakeChannel(0.0, 0.3, 0.3, neighbour=0.5)
    with pytest.raises(SearchError, match="decision 7"):
        channel.thresholds(0.0, 2.0, 6, decision=9)
