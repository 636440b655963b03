#!/usr/bin/env python3
# ==============================================================================
# conversion.py    Longest conversion near the MSB and the LSB
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.channel import Channel  # noqa: E402
from measure.search import bisect  # noqa: E402

# ---- inputs and searches (LSB) ---------------------------------------------------------
TRIP_SPAN = 3.0
TRIP_STEPS = 7
NEAR = 0.05                 # from the MSB and from the 512/513 transition
EDGE = (0.15, 0.3)          # either side of the trip point, around the detector's threshold


def main():
    channel = Channel("conversion")
    try:
        channel.start()

        # ---- transitions with the detector off ------------------------------------------
        channel.set_short(True)
        channel.set_meta_off(True)
        trip, _ = bisect(lambda x: channel.convert(x).code >= 512, -TRIP_SPAN, TRIP_SPAN, TRIP_STEPS)
        channel.set_short(False)
        # The first decision's offset differs from the later ones', so code 512
        # need not be 1 LSB wide and the bracket starts at the trip point.
        last, _ = bisect(lambda x: channel.convert(x).code >= 513, trip + 0.05, trip + 2.0, 5)

        # ---- whole conversions with the detector armed -------------------------------------
        channel.set_meta_off(False)
        inputs = [trip - NEAR, trip + NEAR, last - NEAR, last + NEAR]
        inputs += [trip + sign * edge for edge in EDGE for sign in (1, -1)]
        results = [channel.convert(x) for x in inputs]
    finally:
        channel.close()

    # Near the MSB the code may be 511 or 512 (the set rule gives 512), and 512
    # or 513 near the LSB transition. Anything else means a wrong bit was set.
    allowed = [(511, 512)] * 2 + [(512, 513)] * 2 + [(512,), (511, 512)] * len(EDGE)
    wrong = sum(1 for result, codes in zip(results, allowed) if result.code not in codes)

    print(f"time_ns = {max(r.time_ns for r in results):.3f}")
    print(f"msb_time_ns = {max(r.time_ns for r in results[:2]):.3f}")
    print(f"lsb_time_ns = {max(r.time_ns for r in results[2:4]):.3f}")
    print(f"code_errors = {wrong}")


if __name__ == "__main__":
    main()
