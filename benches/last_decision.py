#!/usr/bin/env python3
# ==============================================================================
# last_decision.py    Detector thresholds on the LSB decision
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.channel import Channel  # noqa: E402
from measure.search import window_limits  # noqa: E402

# ---- searches (LSB) ---------------------------------------------------------------------
# About the 640/641 transition the MSB and bit 8 see residues of over 100 LSB,
# while bits 7 and 1 see 1 LSB on either side. The span stays below 1 LSB less
# their 0.45 LSB threshold, so only the LSB decision can fire inside it.
TRIP_SPAN = 3.0
TRIP_STEPS = 7
CODE = 641
TRANSITION_SPAN = (128.25, 129.75) # from the trip point, ideal 129
TRANSITION_STEPS = 5               # 0.05 LSB bracket
LAST_SPAN = 0.55
LAST_STEPS = 4                     # 0.03 LSB bracket, against limits 0.9 LSB apart


def main():
    channel = Channel("last_decision")
    try:
        channel.start()

        # ---- transition with the detector off, then the LSB decision armed ------------------
        trip = channel.msb_trip(TRIP_SPAN, TRIP_STEPS)
        transition = channel.transition(CODE, trip + TRANSITION_SPAN[0], trip + TRANSITION_SPAN[1],
                                        TRANSITION_STEPS)
        upper, lower = channel.thresholds(transition, LAST_SPAN, LAST_STEPS, decision=0)
        low, high = window_limits(upper, lower)
    finally:
        channel.close()

    print(f"transition_lsb = {transition - trip:.4f}")
    print(f"upper_lsb = {upper:.4f}")
    print(f"lower_lsb = {lower:.4f}")
    print(f"low_lsb = {low:.4f}")
    print(f"high_lsb = {high:.4f}")


if __name__ == "__main__":
    main()
