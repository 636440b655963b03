#!/usr/bin/env python3
# ==============================================================================
# last_decision.py    Detector thresholds on the LSB decision
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.channel import Channel  # noqa: E402
from measure.search import window_limits  # noqa: E402

TRIP_SPAN = 3.0
TRIP_STEPS = 7
LAST_SPAN = 0.7             # stays clear of the neighbouring transitions
LAST_STEPS = 3


def main():
    channel = Channel("last_decision")
    try:
        channel.start()

        # ---- transitions with the detector off, then the LSB decision armed -------------------
        trip = channel.msb_trip(TRIP_SPAN, TRIP_STEPS)
        last = channel.lsb_transition(trip, 5)
        upper, lower = channel.thresholds(last, LAST_SPAN, LAST_STEPS, decision=0)
        low, high = window_limits(upper, lower)
    finally:
        channel.close()

    print(f"last_upper_lsb = {upper:.4f}")
    print(f"last_lower_lsb = {lower:.4f}")
    print(f"last_low_lsb = {low:.4f}")
    print(f"last_high_lsb = {high:.4f}")


if __name__ == "__main__":
    main()
