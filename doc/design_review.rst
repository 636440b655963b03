=========================
ovemeta design review
=========================

1 Findings
==========

The plan was reviewed before any circuit was designed, by reviewers who had
no part in it and were given only the requirements and the plan. A second
reading of the plan added cases C1 to C4. The table below holds each finding,
its severity, the fix or the reason for none, and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the detector armed, every input within the threshold converts to
       512, so a trip point found through the converter is shifted by the
       threshold and the window reads zero on one side.
     - serious
     - Test input meta_off holds the ramp in reset and masks meta. The trip
       point is searched with it asserted and the thresholds with it released.
       A search whose bracket ends give the same answer fails.
     - calibration and conversion benches; tests/test_search.py (known offset
       of each sign, both directions)
   * - R2
     - The sequencer stores a bit on the raw flag while the detector has not
       decided, so meta then sets the wrong bit (768 instead of 512).
     - serious
     - The detector arbitrates flag against the ramp and gives exactly one of
       valid and meta. The sequencer clocks only on valid or meta, and meta
       forces a one into the bit being resolved.
     - conversion bench (inputs 0.1 to 0.4 LSB either side of the trip point,
       code_errors); detector_race bench
   * - R3
     - A 5-bit code with a base of 16 units spans too little current to track
       the comparator over the corners.
     - serious
     - I0 is 10 Iu, the logic scales I0/Iu plus the code, and cal_error flags
       a search that ends at 0 or 31.
     - calibration bench at every corner (calibrated code in the README)
   * - R4
     - Standard devices are below threshold at ss, 1.62 V, -40 C with a
       0.6 V input common mode.
     - serious
     - pfet_01v8_lvt input pair sized from gm/ID tables at the slow corner.
     - tools/gmid_tables.py; noise and conversion benches at slow
   * - R5
     - Two searches sharing one code run at each other's code.
     - serious
     - The +r and -r searches alternate cycle by cycle with their own
       registers, and the code moves on the falling edge of clk.
     - calibration bench (time_us); logic bench not built yet
   * - R6
     - A search that restarts the transient repeats the calibration at every
       step.
     - serious
     - Every channel bench calibrates once and steers its searches conversion
       by conversion inside one transient.
     - conversion and calibration benches (measure/channel.py); CPU times in
       the README
   * - R7
     - Without a reset, a power-up state that is converting with the
       comparator clock low hangs the channel.
     - serious
     - rst_n clears every flip-flop and holds tracking. A clk rise that finds
       a conversion open ends it as if meta had fired.
     - every channel bench starts with the conversion latches set
   * - R8
     - The set rule was said to cost SNDR at any threshold.
     - not held
     - None. The set rule moves every transition by the threshold, an offset,
       while the threshold is below 0.5 LSB.
     - model bench, not built yet
