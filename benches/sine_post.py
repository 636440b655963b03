#!/usr/bin/env python3
# ==============================================================================
# sine_post.py    Code error, offset and power of the sine bench
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import rawfile, signals, sine  # noqa: E402

SAMPLES = 16
CYCLES = 3
BIT_NAMES = [f"v(d{bit})" for bit in range(9, -1, -1)]


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    fsample = float(os.environ["SIGNOFF_FSAMPLE"])
    traces = rawfile.read(run / "sine.raw", BIT_NAMES + [
        "v(done)", "v(clk)", "v(cal_done)", "v(cal_error)", "v(ibias)",
        "v(vdd)", "v(vref_src)", "v(vcm_src)",
        "i(vsupply)", "i(vrefsrc)", "i(vcmsrc)"])
    time = traces["time"]
    half = vdd / 2

    # ---- record: the 16 clock periods from t_record on ------------------------
    # The deck's t_record is 2.0 us and the clock's first rise is at 20 ns.
    start = 2.0e-6 + 20e-9
    stop = start + SAMPLES / fsample
    clock = signals.crossings(time, traces["v(clk)"], half)
    starts = clock[(clock > start - 1e-9) & (clock < stop - 1e-9)]
    if starts.size != SAMPLES:
        raise SystemExit(f"expected {SAMPLES} clock edges in the record, found {starts.size}")

    calibrated = signals.crossings(time, traces["v(cal_done)"], half)
    if calibrated.size != 1 or calibrated[0] > start:
        raise SystemExit("calibration did not finish once before the record")

    done = signals.crossings(time, traces["v(done)"], half)
    ends = []
    for begin, end in zip(starts, np.append(starts[1:], stop + 5e-9)):
        inside = done[(done > begin) & (done < end)]
        if inside.size != 1:
            raise SystemExit(f"conversion at {begin * 1e9:.1f} ns ended {inside.size} times")
        ends.append(inside[0])
    codes = signals.code_at(time, [traces[name] for name in BIT_NAMES], np.array(ends) + 1e-9, half)

    error, offset, amplitude = sine.errors(codes, CYCLES)

    # ---- power over whole conversions ----------------------------------------------
    # Sources deliver power as -V*I in ngspice's sign convention.
    power = -(traces["v(vdd)"] * traces["i(vsupply)"]
              + traces["v(vref_src)"] * traces["i(vrefsrc)"]
              + traces["v(vcm_src)"] * traces["i(vcmsrc)"])
    power = power + traces["v(ibias)"] * 10e-6
    power_mw = signals.average(time, power, start, stop) * 1e3

    print("codes: " + " ".join(str(c) for c in codes), file=sys.stderr)
    print(f"error_lsb = {error:.4f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"amplitude_lsb = {amplitude:.2f}")
    print(f"power_mw = {power_mw:.5f}")
    print(f"cal_done_us = {calibrated[0] * 1e6:.4f}")
    print(f"cal_error = {signals.value_at(time, traces['v(cal_error)'], stop) > half:d}")


if __name__ == "__main__":
    main()
