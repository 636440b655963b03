#!/usr/bin/env python3
# ==============================================================================
# last_decision.py    Detector thresholds on the LSB decision
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.channel import Channel  # noqa: E402
from measure.search import bisect, window_limits  # noqa: E402

TRIP_SPAN = 3.0
TRIP_STEPS = 7
LAST_SPAN = 0.7             # stays clear of the neighbouring transitions
LAST_STEPS = 3


def main():
    channel = Channel("last_decision")
    try:
        channel.start()

        # ---- transitions with the detector off ------------------------------------------
        channel.set_short(True)
        channel.set_meta_off(True)
        trip, _ = bisect(lambda x: channel.convert(x).code >= 512, -TRIP_SPAN, TRIP_SPAN, TRIP_STEPS)
        channel.set_short(False)
        last, _ = bisect(lambda x: channel.convert(x).code >= 513, trip + 0.05, trip + 2.0, 5)

        # ---- thresholds of the LSB decision with the detector armed ----------------------------
        channel.set_meta_off(False)

        def fires(x):
            return channel.convert(x).meta_decision == 0

        upper, _ = bisect(fires, last, last + LAST_SPAN, LAST_STEPS)
        lower, _ = bisect(fires, last - LAST_SPAN, last, LAST_STEPS)
        low, high = window_limits(upper - last, lower - last)
    finally:
        channel.close()

    print(f"last_upper_lsb = {upper - last:.4f}")
    print(f"last_lower_lsb = {last - lower:.4f}")
    print(f"last_low_lsb = {low:.4f}")
    print(f"last_high_lsb = {high:.4f}")


if __name__ == "__main__":
    main()
