#!/usr/bin/env python3
# ==============================================================================
# calibration.py    Calibration time and detector thresholds
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.channel import Channel  # noqa: E402
from measure.search import window_limits  # noqa: E402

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
        print(f"calibration: {time_us:.4f} us, cal_error {int(error)}, code {code}", file=sys.stderr)

        # Only the first decision is needed, so every conversion is cut short.
        trip = channel.msb_trip(TRIP_SPAN, TRIP_STEPS)
        upper, lower = channel.thresholds(trip, WINDOW_SPAN, WINDOW_STEPS, decision=9)
        low, high = window_limits(upper, lower)
    finally:
        channel.close()

    print(f"time_us = {time_us:.4f}")
    print(f"cal_error = {int(error)}")
    print(f"ramp_code = {code}")
    print(f"trip_lsb = {trip:.4f}")
    print(f"upper_lsb = {upper:.4f}")
    print(f"lower_lsb = {lower:.4f}")
    print(f"threshold_low_lsb = {low:.4f}")
    print(f"threshold_high_lsb = {high:.4f}")


if __name__ == "__main__":
    main()
