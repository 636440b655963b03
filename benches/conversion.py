#!/usr/bin/env python3
# ==============================================================================
# conversion.py    Longest conversion and the codes about mid-scale
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.channel import Channel  # noqa: E402
from measure.search import code_errors  # noqa: E402

# ---- inputs and searches (LSB) ---------------------------------------------------------
TRIP_SPAN = 3.0
TRIP_STEPS = 7              # 0.05 LSB bracket
WIDTH_SPAN = (0.05, 2.0)    # transitions 510/511 and 512/513 from the trip point
WIDTH_STEPS = 4             # 0.12 LSB bracket, against limits 1 LSB apart
NEAR = 0.05                 # from the MSB and from the 512/513 transition
EDGE = (0.15, 0.3)          # either side of the trip point, around the detector's threshold


def main():
    channel = Channel("conversion")
    try:
        channel.start()

        # ---- transitions with the detector off ------------------------------------------
        # The MSB trip point is the 511/512 transition.
        trip = channel.msb_trip(TRIP_SPAN, TRIP_STEPS)
        above = channel.transition(513, trip + WIDTH_SPAN[0], trip + WIDTH_SPAN[1], WIDTH_STEPS)
        below = channel.transition(511, trip - WIDTH_SPAN[1], trip - WIDTH_SPAN[0], WIDTH_STEPS)

        # ---- whole conversions with the detector armed -------------------------------------
        channel.set_meta_off(False)
        inputs = [trip - NEAR, trip + NEAR, above - NEAR, above + NEAR]
        inputs += [trip + sign * edge for edge in EDGE for sign in (1, -1)]
        results = [channel.convert(x) for x in inputs]
    finally:
        channel.close()

    # The set rule leaves an error below the detector's threshold, under 1 LSB,
    # so a code more than one step from the ideal code of its input (anchored
    # at the measured trip point) means that a wrong bit was set.
    wrong = code_errors([r.input_lsb for r in results], [r.code for r in results], trip)

    print(f"trip_lsb = {trip:.4f}")
    print(f"width_511_lsb = {trip - below:.4f}")
    print(f"width_512_lsb = {above - trip:.4f}")
    print(f"time_ns = {max(r.time_ns for r in results):.3f}")
    print(f"msb_time_ns = {max(r.time_ns for r in results[:2]):.3f}")
    print(f"lsb_time_ns = {max(r.time_ns for r in results[2:4]):.3f}")
    print(f"code_errors = {wrong}")


if __name__ == "__main__":
    main()
