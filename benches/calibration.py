#!/usr/bin/env python3
# ==============================================================================
# calibration.py    Calibration time and detector thresholds
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.channel import Channel  # noqa: E402
from measure.search import bisect, window_limits  # noqa: E402

# ---- searches (LSB) -----------------------------------------------------------------
TRIP_SPAN = 3.0          # trip point within +-3 LSB of zero input
TRIP_STEPS = 7           # 0.05 LSB bracket
WINDOW_SPAN = 2.0        # threshold within 2 LSB of the trip point
WINDOW_STEPS = 6         # 0.03 LSB bracket


def main():
    channel = Channel("calibration")
    try:
        channel.start()
        time_us, error, code = channel.calibration()

        # Only the first decision is needed, so every conversion is cut short.
        channel.set_short(True)
        channel.set_meta_off(True)
        trip, _ = bisect(lambda x: channel.convert(x).code >= 512, -TRIP_SPAN, TRIP_SPAN, TRIP_STEPS)

        channel.set_meta_off(False)

        def fires(x):
            return channel.convert(x).meta_decision == 9

        upper, _ = bisect(fires, trip, trip + WINDOW_SPAN, WINDOW_STEPS)
        lower, _ = bisect(fires, trip - WINDOW_SPAN, trip, WINDOW_STEPS)
        low, high = window_limits(upper - trip, lower - trip)
    finally:
        channel.close()

    print(f"time_us = {time_us:.4f}")
    print(f"cal_error = {int(error)}")
    print(f"ramp_code = {code}")
    print(f"trip_lsb = {trip:.4f}")
    print(f"upper_lsb = {upper - trip:.4f}")
    print(f"lower_lsb = {trip - lower:.4f}")
    print(f"threshold_low_lsb = {low:.4f}")
    print(f"threshold_high_lsb = {high:.4f}")


if __name__ == "__main__":
    main()
