=========================
ovemeta design review
=========================

1 Findings
==========

The plan was reviewed before any circuit was designed, by reviewers who had
no part in it and were given only the requirements and the plan. A second
reading of the plan added cases C1 to C4. The first cut of the channel was
reviewed from its netlists, documents and logs, with parts of it run again
(R9 to R15), and the revised plan was read once more (R16 to R20). R21
came from a channel run with the temperature moved after calibration. Minor
findings close the section. The table below holds each finding,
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
     - conversion bench (inputs 0.15 and 0.3 LSB either side of the trip
       point, set_rule_bit row); detector_race bench (detector_exclusive and
       detector_decides rows)
   * - R3
     - A 5-bit code with a base of 16 units spans too little current to track
       the comparator over the corners.
     - serious
     - The ramp current is a base of 20 units plus the 5-bit code, and
       cal_error flags a search that ends at 0 or 31.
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
     - calibration bench (time_us); logic bench (benches/logic_tb.sv) and a
       planted fault that sets up the -r trial from the +r search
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
   * - C1
     - With a 5-bit code on a base of 10 Iu, one code step near the slow end
       moves the window by more than 1 tau of the 17 tau it spans, so the
       search and the scaling can each land 0.5 step off, and single runs at
       three corners can pass by luck.
     - serious
     - The base is 20 units and the code adds 0 to 31, so a step is 2 to 5%
       of the current. The window's fixed part now follows the comparator
       (R11), the ratio is made in the ramp DAC with no rounding (R20), and
       the calibrated codes lie at 10 to 16 over the corners and samples.
     - calibration bench at every corner and over 10 mismatch samples; make
       mismatch at slow and fast
   * - C2
     - A drop of vdd or temperature after calibration shortens the window
       while the comparator slows, which can raise the threshold above 1 LSB.
     - serious
     - The calibration bench steps vdd by 0.1 V after calibrating and
       searches the first-decision thresholds again. With the bias pin alone
       the window followed vdd about fourfold for 0.1 V (design note 1.32).
       The ramp reference now rises with vdd (design notes 1.39 and 1.42),
       and after the step the thresholds were 0.117 to 0.445 LSB at the three
       corners. Temperature: R21.
     - calibration bench at three corners (rows drift_window_low and
       drift_window_high)
   * - C3
     - A scaled code below zero wraps to 31 in five bits and cal_error stays
       low.
     - serious
     - Removed with the scaling. The logic returns the mean of the two trip
       codes, which cannot leave the range, and the window ratio is made in
       the ramp DAC (R20). cal_error flags a search that ends at 0 or 31.
     - logic bench with searches ending at 31 and 31 and at 16 and 15, and a
       planted fault that narrows the sum of the two codes
   * - C4
     - Decisions after the first get only a short reset of the ramp, so a
       window measured on the first decision alone can hide a threshold near
       1 LSB on the others.
     - serious
     - Every timed decision now starts from the same comparator state (R10),
       and the LSB decision's thresholds are searched at three corners in CI
       against rows of the project's own (R14, R18). The drawn core showed
       the case: bit 1 fired at about 1 LSB of residue at slow and fast
       (design note 1.33). Two causes were found and mended. The ramp DAC's
       steering left a higher ramp after a short reset, and the comparator's
       common-mode kick reached the two DAC sides unequally through the
       bottom-plate switches (design note 1.36). The comparator now cancels
       most of that kick (design note 1.38). Open: with all changes of this
       revision bit 7 fired at residues of about 0.5 LSB at tt and 1.1 LSB
       at slow, wider than the first decision's window (design note 1.41).
     - last_decision bench; make mismatch (ten samples at tt)
   * - R9
     - The co-simulated logic triples the time points of every conversion
       (about 460 a conversion period with the logic's outputs from constant
       sources, 1440 to 1580 with the d_cosim instance present and unused).
     - serious
     - Cause found, hold kept. ngspice lowers trtol from 7 to 1 for any XSPICE
       instance, and one adc_bridge alone gives the same 1580 points. trtol 7
       gave wrong codes with the logic in, and trtol 3 moved the
       first-decision thresholds by 0.15 to 0.45 LSB, so every channel bench
       sets trtol 1 explicitly (design note 1.23). The cost came down through
       the sequencer (1160 to 690 transistors) and searches that end at the
       decision probed. The two-transient fallback of R17 was not built,
       because its second transient would run at trtol 7, whose accuracy on
       this channel was not shown.
     - time points a period before and after in design note 1.23; CPU time of
       each bench and the CI wall time in the README
   * - R10
     - The comparator's tail and well float in reset, so the first decision
       of a conversion and every calibration trial are 1.1 to 1.9 tau slower
       than the later decisions.
     - serious
     - A clamp holds the tail at vss in reset and the pair's well moved to
       vdd (design note 1.26).
     - comparator_decision at three corners, long and short reset, tail
       probed at the clock edge; row comparator_first_decision (within
       0.3 tau)
   * - R11
     - No window ratio holds 0.1 to 1 LSB at every corner with the first
       detector, whose fixed part does not follow the comparator.
     - serious
     - The ramp starts when the common mode of xp and xn crosses the sense
       threshold, or from a delayed clock when it never does, so such a
       decision ends by the set rule. The trip path is a drawn copy of the
       comparator's output stage. The ratio is K = 6/5, made in the ramp DAC
       (design notes 1.30 and 1.31). Open: the race's fixed parts differ by
       more than 0.4 tau at tt (design note 1.30).
     - calibration bench at three corners and ten samples; last_decision
       bench; detector_window; make crossings
   * - R12
     - window_low fails at fast, and mismatch runs only at tt.
     - serious
     - The calibration bench with ten samples at slow and at fast is a make
       target outside CI (make mismatch), with its results in the README.
       Open: a code step near the calibrated codes is one unit of 25 to 35,
       about 0.34 tau against an effective S / tau of 8.6 to 12, a little
       above the 0.3 tau aim.
     - window rows; make mismatch
   * - R13
     - The window figures read clk to meta, not the race.
     - serious
     - detector_window times clk to trip against clk to flag and prints the
       fixed part of each side.
     - detector_window at three corners
   * - R14
     - The last-decision sweep probes the first decision's meta zone at fast
       and fails at slow.
     - serious
     - The bench searches about the 640 to 641 transition, within a span of
       0.55 LSB, tells from the detector's own outputs which decision ended a
       conversion and fails any conversion that another decision ended.
       With the kick cancellation (design note 1.38) the transition lies
       within 0.35 LSB of its ideal place at every corner, and the rows gave
       0.327 and 0.361 LSB at fast. Open: at tt and slow bit 7 ended
       conversions inside the span (design note 1.41).
     - last_decision bench at three corners in CI; rows last_window_low and
       last_window_high (in signoff/pending)
   * - R15
     - `make sine` failed on a fresh clone for want of a Python package.
     - serious
     - `make sine` and `make test` install requirements.txt first. Open: on
       a fresh clone of c40de84 `make sine` took 24 minutes (24 CPU
       minutes), against the 10-minute aim, and exits with status 2 while
       the sine's agreement row has no model figure.
     - `make sine` on a fresh clone with an empty HOME (README)
   * - R16
     - A window ratio of 1.4 cannot reach 0.3 LSB once the window times the
       regeneration alone.
     - serious
     - K is taken from the thresholds that the channel measured with the
       drawn core. The ramp's swing after its start still spans many tau
       (effective S / tau of 8.6 to 13.5, not about 2), so the ratio needed
       is 6/5, made in hardware by two units joining a diode of ten.
     - calibration bench at three corners and ten samples; last_decision
       bench
   * - R17
     - The CPU budget does not close while the co-simulation holds the step.
     - serious
     - Partly. The sequencer and the searches were cut (R9), and bypass was
       tried and left off (design note 1.29). Gear integration and trtol 2
       were tried and left off, the first for more points and the second for
       0.14 LSB of threshold error (design note 1.37). Open: the whole CI
       took 66 minutes against the 60-minute bar, and the figures stand in
       the README.
     - CPU time of each bench and the CI wall time in the README
   * - R18
     - Later decisions are not judged by the locked window rows, and a
       last-decision search can be blocked by its neighbours.
     - serious
     - The last_decision bench counts the LSB decision's meta alone, and its
       rows hold the LSB decision's thresholds between 0.1 and 1 LSB at three
       corners in CI. The calibration bench stays on the first decision, and
       the README says which decision each figure covers. Open: the LSB
       decision has a figure at fast only (R14).
     - last_decision bench and rows; make mismatch (last_decision, ten
       samples at tt)
   * - R19
     - The plan said that the detector is cleared only by sampling and reset.
     - minor
     - None needed in the circuit. The ramp and the arbiter reset in every
       comparator reset phase, the meta latch with sampling and reset.
     - detector_race; conversion bench
   * - R20
     - A scaled code can leave the code range without cal_error.
     - serious
     - No code is scaled. The ratio is made in the ramp DAC, and the logic
       returns the mean of the two trip codes (C3).
     - logic bench and its planted fault; calibration bench at every corner
       and crossing
   * - R21
     - A calibrated code held across -40 to 125 C left the window's limits.
     - serious
     - lvt ramp_bias mirror (design note 1.42). Open after three attempts:
       tt from -40 C; ss and ff, 1.62 V, from 125 C.
     - temperature rows; make temperature

2 Minor findings
================

The minor findings below were checked when the blocks were designed.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Finding
     - Outcome
   * - Input gates near threshold at ss, 1.62 V, -40 C for inputs of 0.7 to
       0.8 V
     - lvt pair with the PMOS well at vrefp; 285 Ohm worst case for the
       16-unit switch at slow (switch_ron, input_switch row)
   * - ref_decap sized at the fast corner
     - 5 pF on each reference, droop recovered within 0.68 ns at fast
       (dac_settle)
   * - Ramp enable steers the mirror current
     - the ramp DAC steers into a dump path, so no mirror drain floats
   * - ibias flows into the pin
     - an NMOS diode takes it ahead of the PMOS mirror
   * - Decision time at the slow corner
     - 1.07 ns for 1 LSB at slow (comparator_decision row)
