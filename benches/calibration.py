#!/usr/bin/env python3
# ==============================================================================
# calibration.py    Calibration, first-decision thresholds, supply and temperature drift
# ==============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.channel import Channel  # noqa: E402
from measure.search import SearchError, window_limits  # noqa: E402

# ---- searches (LSB) -----------------------------------------------------------------
TRIP_SPAN = 3.0          # trip point within +-3 LSB of zero input
TRIP_STEPS = 7           # 0.05 LSB bracket
WINDOW_SPAN = 1.5        # threshold within 1.5 LSB of the trip point
WINDOW_STEPS = 5         # 0.05 LSB bracket

# ---- supply drift -----------------------------------------------------------------------
STEP = 0.1               # V, up from the bottom of the supply range, else down
SETTLE = 2               # clock periods after the step

# ---- temperature drift -------------------------------------------------------------------
# The code found at the corner's temperature is held while the die sits at the
# far end of the -40 to 125 C range. The wider span still brackets a window
# that has grown past the limit.
TEMPERATURE_ENDS = (-40.0, 125.0)
TEMPERATURE_SPAN = 3.0
TEMPERATURE_STEPS = 6    # 0.05 LSB bracket


def mismatch_on():
    """True in a mismatch sample, whose models switch mismatch on."""
    return "MC_MM_SWITCH=1" in Path(os.environ["SIGNOFF_HEADER"]).read_text()


def first_decision(channel, span=WINDOW_SPAN, steps=WINDOW_STEPS):
    """Trip point and first-decision thresholds, with short conversions."""
    trip = channel.msb_trip(TRIP_SPAN, TRIP_STEPS)
    upper, lower = channel.thresholds(trip, span, steps, decision=9)
    return trip, upper, lower


def far_end(temperature):
    """The end of the temperature range farther from the given temperature."""
    return max(TEMPERATURE_ENDS, key=lambda end: abs(end - temperature))


def held_at(code, temperature):
    """First-decision thresholds with the code held at another temperature.

    A failed search leaves the temperature rows without a figure, so they fail.
    """
    channel = Channel("temperature", held_code=code, temperature=temperature)
    try:
        channel.start()
        return (temperature,) + first_decision(channel, TEMPERATURE_SPAN, TEMPERATURE_STEPS)
    except SearchError as failure:
        print(f"temperature search failed at {temperature:g} C: {failure}", file=sys.stderr)
        return None
    finally:
        channel.close()


def print_search(prefix, trip, upper, lower):
    """Trip point and thresholds of a search after calibration, as figures."""
    low, high = window_limits(upper, lower)
    for name, value in (("trip", trip), ("upper", upper), ("lower", lower), ("low", low), ("high", high)):
        print(f"{prefix}_{name}_lsb = {value:.4f}")


def main():
    channel = Channel("calibration")
    drift = moved = None
    try:
        channel.start()
        time_us, error, code = channel.calibration()
        print(f"calibration: {time_us:.4f} us, cal_error {int(error)}, code {code}", file=sys.stderr)
        trip, upper, lower = first_decision(channel)

        # The supply step runs at the corners only: the mismatch samples need
        # the thresholds at the calibration's own supply, and CI time is short.
        if not mismatch_on():
            delta = STEP if channel.vdd < 1.7 else -STEP
            channel.step_supply(delta)
            channel.set_short(True)
            channel.set_meta_off(True)
            for _ in range(SETTLE):
                channel.convert(0.0)

            # A failed search after the step leaves the drift rows without a
            # figure, so they fail, and keeps the figures at calibration.
            try:
                drift = (delta,) + first_decision(channel)
            except SearchError as failure:
                print(f"drift search failed after {delta:+.2f} V: {failure}", file=sys.stderr)
    finally:
        channel.close()

    # The temperature runs at the corners only, as the supply step does.
    if not mismatch_on():
        moved = held_at(code, far_end(channel.temperature))

    low, high = window_limits(upper, lower)
    print(f"time_us = {time_us:.4f}")
    print(f"cal_error = {int(error)}")
    print(f"ramp_code = {code}")
    print(f"trip_lsb = {trip:.4f}")
    print(f"upper_lsb = {upper:.4f}")
    print(f"lower_lsb = {lower:.4f}")
    print(f"threshold_low_lsb = {low:.4f}")
    print(f"threshold_high_lsb = {high:.4f}")
    if drift:
        print(f"drift_step_v = {drift[0]:.2f}")
        print_search("drift", *drift[1:])
    if moved:
        print(f"temp_run_c = {moved[0]:g}")
        print_search("temp", *moved[1:])


if __name__ == "__main__":
    main()
