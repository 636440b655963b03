#!/usr/bin/env python3
# ==============================================================================
# drift.py    First-decision thresholds after a supply step
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.channel import Channel  # noqa: E402
from measure.search import window_limits  # noqa: E402

TRIP_SPAN = 3.0
TRIP_STEPS = 7
WINDOW_SPAN = 2.0
WINDOW_STEPS = 6
STEP = 0.1          # V, up from the bottom of the supply range, else down
SETTLE = 2          # clock periods after the step


def main():
    channel = Channel("drift")
    try:
        channel.start()
        time_us, error, code = channel.calibration()
        print(f"calibration: {time_us:.4f} us, cal_error {int(error)}, code {code}", file=sys.stderr)

        # The trip point moves with the supply too, so it is found again.
        delta = STEP if channel.vdd < 1.7 else -STEP
        channel.step_supply(delta)
        channel.set_short(True)
        channel.set_meta_off(True)
        for _ in range(SETTLE):
            channel.convert(0.0)
        trip = channel.msb_trip(TRIP_SPAN, TRIP_STEPS)
        upper, lower = channel.thresholds(trip, WINDOW_SPAN, WINDOW_STEPS, decision=9)
        low, high = window_limits(upper, lower)
    finally:
        channel.close()

    print(f"vdd_step_v = {delta:.2f}")
    print(f"ramp_code = {code}")
    print(f"cal_error = {int(error)}")
    print(f"trip_lsb = {trip:.4f}")
    print(f"upper_lsb = {upper:.4f}")
    print(f"lower_lsb = {lower:.4f}")
    print(f"threshold_low_lsb = {low:.4f}")
    print(f"threshold_high_lsb = {high:.4f}")


if __name__ == "__main__":
    main()
