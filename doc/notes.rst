======================
ovemeta design notes
======================

1 Design failures
=================

Each failure met while the channel was designed is kept below with its
cause and its fix. Figures are from simulations at the corner named, of the
schematic unless the note says that the layout was extracted.

1.1 Input switch off at the slow corner
----------------------------------------

A transmission gate of regular devices reached 1.17 MOhm um near 0.9 V at
ss, 1.62 V, -40 C, because both halves were below threshold there. The gate
now uses an lvt pair, the PMOS well sits at vrefp and the PMOS is twice as
wide, which gives 285 Ohm for the 16-unit switch (switch_ron, slow).

1.2 Small switches over budget
------------------------------

The one-unit switch was 22 % over its 4.8 kOhm budget, because narrow devices
fall into higher-resistance model bins. Fixed width offsets on the input and
vcm devices bring every weight within budget.

1.3 Ladder weights short by 0.52 LSB
------------------------------------

Node parasitics of the C-2C ladder made bits 3 to 0 sum to 14.48 LSB instead
of 15, a step of 0.52 LSB at every 16-code boundary (dac_settle, tt). The
coupling capacitor was turned over and each ladder node got a small trim
capacitor, which brings the sum within 0.1 LSB at every corner.

1.4 DAC settling hot
--------------------

Settling at ss, 1.62 V, 125 C was 2.15 ns, because the NMOS paths lose
mobility when hot. Widening them alone made the cold corner worse, since the
vrefp side then dominated, so the vrefp PMOS was widened too (1.48 ns at slow,
1.65 ns at ss hot).

1.5 Settling delay swallowed the valid pulse
--------------------------------------------

The first sequencer delayed valid through three delay cells to hold the
comparator clock low while the DAC settles. valid is high for only about
0.5 ns, and the delay cells filter pulses shorter than their own delay, so the
comparator clock came back 0.4 ns after valid fell. A flip-flop now toggles on
every decision, and the XOR of it with its delayed copy gives a clean settling
window whatever the width of valid.

1.6 Bit registers not cleared
-----------------------------

The pulse that clears the bit registers at the start of a conversion was
0.25 ns wide at the flip-flops, which did not reset them (d8 kept its value
into the next conversion, stand-in test at tt). The pulse now spans two delay
cells.

1.7 Switches followed the held result during tracking
------------------------------------------------------

The bit registers keep the result until the next rising edge of clk, while
the switches track the input, so up or dn would have been on together with
the input gate. The switch drivers now give smp priority over up and dn.

1.8 Transient print step capped the time step
---------------------------------------------

A first sequencer run with a 10 ps print step took 2.5 CPU minutes for 60 ns,
because ngspice limits its step to the print step. The decks use 0.5 ns and
leave the step to the truncation error control.

1.9 Comparator latch too slow at the slow corner
------------------------------------------------

With standard-threshold devices in the cross-coupled pairs, tau was about
210 ps at slow, because the 0.72 V balance point leaves both pairs near
threshold. Both pairs are lvt now (84 ps at slow, comparator_decision).

1.10 Comparator offset and false flag
--------------------------------------

A small cross-coupled PMOS pair gave about 3.9 mV of offset, since its
threshold mismatch reaches the input with a weight of about 0.3. It is now
W 12, L 0.5 (2.45 mV sigma over 10 samples). At slow both latch nodes sat at
0.77 V at balance, above the output inverters' threshold, so the flag rose
with both outputs high. The inverters' PMOS are lvt now, which keeps the
latch inputs apart at balance.

1.11 Comparator slower at fast than at tt
-----------------------------------------

A W 4 tail drooped in reset and recharged slowly, so decisions at fast took
1.07 ns at 2.1 mV. A W 8 tail brought them to about 0.6 ns, at a cost in
energy (1.85 pJ a decision at tt, over the 1.5 pJ budget).

1.12 Detector window and arbiter
--------------------------------

The first threshold stage had a keeper whose gate sat on the ramp, which made
the window far too long. Its gate is tied low as a weak load now. lvt bit
switches of the ramp DAC leaked when off, so bit 0 was worth a quarter of a
unit at fast; they are standard devices now. The ramp ran to vdd after a
meta decision and disturbed the mirror, so the enable now falls at the
crossing. The arbiter stayed metastable for about 1 ns at slow with regular
devices, and its cross-coupled pair is lvt now.

1.13 Window ratio 6/5 misses at slow
------------------------------------

The window has a fixed part (ramp start, threshold stage, arbiter) that does
not scale with the ramp current, so scaling the current by 6/5 lengthens the
whole window by less. The predicted threshold at slow was 1.26 LSB for a
residue of 4 LSB (tools/window_tables.py). A residue of 2 LSB would have
fixed it but lies within three sigma of the comparator offset, so the ratio
moved to 4/3 (predicted 0.23, 0.61 and 0.23 LSB at tt, slow and fast).

1.14 Code 512 narrower than 1 LSB
---------------------------------

At fast the 512 to 513 transition lies less than 0.5 LSB above the MSB trip
point (conversion bench, detector off). The first decision follows a long
comparator reset and sees another offset than the later ones, which appears
as DNL at mid-scale. The bench's bracket for that transition now starts at
the trip point. The cause in the comparator is still to be removed.

1.15 Channel simulation cost
----------------------------

The first 16-sample sine took 39 CPU minutes at tt, about 1.7 CPU minutes for
each conversion of ten decisions, so the planned searches would have taken
hours. Search conversions now end after their first decisions through a second
clock edge 20 ns after sampling, which the sequencer treats as an open
conversion, and the LSB-decision thresholds run outside CI.

1.16 Reset test read known outputs as unknown
---------------------------------------------

In Icarus 13, $isunknown on a concatenation reported unknowns while every bit
printed as 0 or 1. The bench tests the XOR reduction against 1'bx instead,
and was checked against a copy of the logic with one reset removed (33
unknowns counted).

1.17 Threshold too small at the slow corner
-------------------------------------------

With the window ratio at 4/3 the detector stops firing about 0.08 LSB above
the trip point at slow (calibration bench, first decision), under the 0.1 LSB
limit, and the calibration raises cal_error there (sine bench, slow). At tt and
fast the upper threshold is 0.58 and 0.17 LSB. The window is too long at slow,
so the calibrated current is too small, which points at the search ending at a
range limit. The row stays open in signoff/pending; the next attempt moves
the code range at the slow end (the second ramp range of case C1).

1.18 Short search conversions ran a second conversion
-----------------------------------------------------

When the detector ended a search conversion before the second clock rise,
that rise started a new, whole conversion: the measurement saw two ends and
the CPU time doubled for those probes. The controller now pauses 4 ns before
the second rise and drops it for a conversion that has already ended.

1.19 Calibration search at the top of its range
-----------------------------------------------

At slow the calibration bench ended with ramp code 21 and cal_error, which
the scaling gives only when one search ends at code 31 and the other at 30 or
31, so the trip current lay at or above the 20.5 uA top of the range. Mismatch sample 10 at tt showed the same
shortage as a window too long (upper threshold between 0.06 and 0.12 LSB,
calibration bench of that seed). The ramp unit current is now 0.75 uA (mirror
3:20), so the range is 7.5 to 30.75 uA. tools/window_tables.py now puts the
trip codes at 10, 11 and 6 (tt, slow, fast) for a 4 LSB residue; the
channel needs more current than that estimate, which leaves no load on the
flag and no DAC attenuation.

1.20 Set-rule check expected the wrong code at fast
---------------------------------------------------

The conversion bench listed the codes that it allowed for each input by hand
and took code 512 as the only right one 0.3 LSB above the trip point. At fast
the 512 to 513 transition lies 0.2 LSB above the trip point (note 1.14), so
the right code 513 was counted as a wrong bit. The bench now counts a code as
wrong when it lies more than one step from the ideal code of its input,
anchored at the measured trip point, which is the bound that the set rule
keeps. The same run gave code 510 at 0.3 LSB below the trip point without
meta, 1.2 LSB from the centre of that code, another sign of the mid-scale
error of note 1.14.

1.21 Window too short at slow after the wider range
----------------------------------------------------

With the 0.75 uA unit the clean-clone run of `.ci/run` still ended the slow
calibration with code 21 and cal_error, which the scaling gives only when
one search ends at 31 and the other at 30 or 31, and the thresholds were 1.33 and 1.36 LSB (0.52 at tt, 0.14
at fast). The detector_window bench gives the cause. Its window at code 31 is
1.19 ns at slow, longer than the 0.93 ns that the comparator needs for 4 LSB
there (comparator_decision), because
the part of the window that does not scale with the current (ramp start,
threshold stage, arbiter) is 0.90 ns at slow against 0.59 ns at tt and
0.46 ns at fast, while the comparator's t0 stays near 0.5 ns. The scaling by
K multiplies that fixed part too, so the threshold goes as r^K exp(-(K - 1) G)
with G, the fixed part's lead in units of tau plus ln(V/LSB), about 4.7, 7.5
and 11.4 at slow, tt and fast (fitted to the three thresholds above). Over
that spread no single K brings a 4 LSB residue into 0.1 to 1 LSB at all
three corners.

A smaller K needs a smaller residue. A third attempt put the residue on
capacitor 0 (1 LSB), the base current at 6 units and K at 9/8, which keeps
the scaled code inside 0 to 31 for any search result. Calibration bench of
that uncommitted tree (`signoff sim`, schematic, three corners and samples 1
to 4 at tt): codes 13, 18 and 8 at tt, slow and fast,
no cal_error, thresholds 0.36/0.42, 0.52/0.58 and 0.33/0.36 LSB, all met. The
mismatch samples at tt showed why the plan asks for a residue above three
sigma of the comparator offset (trip points of about 1.2 LSB rms): with the
trip point at +0.91 LSB (sample 1) the thresholds fell to 0.14 and 0.17 LSB,
at +1.85 LSB (sample 4) they rose to 0.67 and 0.73 LSB, and at +0.77 LSB
(sample 3) the lower threshold was smaller than the 0.023 LSB by which the
reported trip point can miss the true one (a 0.05 LSB bracket): the trip
point itself did not fire the second time, so the bench's search failed. A residue near the offset leaves
one of the two trials with almost no input. That attempt was not kept; the
design stays at 4 LSB and 4/3, and window_high stands in signoff/pending
with 1.36 LSB at slow. Next: a window whose fixed part tracks the
comparator's t0, a smaller comparator offset, or a residue set about the
trip point.

1.22 Random cases of the logic bench were all one case
------------------------------------------------------

The twenty random search results of the logic bench were declared with an
initialiser inside the repeat loop; the variables are static, so the
initialiser runs once,
so all twenty cases had the same pair of results. The variables are now
declared outside the loop. The bench still ends with no failures, and a
second planted fault (the -r trial set up from the +r search) gives 20
failures, the planted clamp fault 3.

1.23 Time step held by the co-simulated logic
---------------------------------------------

ngspice lowers trtol from 7 to 1 whenever an XSPICE instance is in the
circuit (it prints "Reducing trtol to 1 for xspice 'A' devices"), and
`set xtrtol=N` overrides it. That is the whole cause of the short steps seen
with the calibration logic in the netlist. The sine deck at tt, run to 0.6 us
with cal_done held high and the code held at 9, took these accepted time
points in its three conversion periods (ngspice -b, schematic):

.. list-table::
   :header-rows: 1

   * - Deck
     - Time points a period
     - Newton iterations
   * - logic outputs from constant sources, no XSPICE (trtol 7)
     - 469, 464, 367
     - 15787
   * - d_cosim and bridges present, outputs unused (trtol 1)
     - 1576, 1443, 1580
     - 39205
   * - one adc_bridge alone (trtol 1)
     - 1583, 1590, 1578
     - 39872
   * - d_cosim present, `set xtrtol=7`
     - 363, 453, 461
     - 15645

trtol 7 is not accurate enough for this channel. With it the 16-sample sine
at tt came out 20.0 LSB from ideal (0.553 LSB at trtol 1), and the
calibration trials tripped the detector even at code 0. trtol 3 gave the
same calibration trials and sine codes within one step of trtol 1, but moved
the first-decision thresholds of the calibration bench from 0.67 to 0.52 and
0.20 LSB. Every channel deck therefore sets `xtrtol=1` explicitly, the
accuracy that the first cut had by accident, and the cost of a conversion
has to come down elsewhere (sequencer, searches). The 460 time points a
period of the deck without XSPICE are the default tolerance, not a cheaper
way to the same result.

1.24 Command benches read their netlist without hsa compatibility
-----------------------------------------------------------------

The Python bench controllers sent `set ngbehavior=hsa` after sourcing the
deck, so the netlist was read with no compatibility mode, while the batch
decks get the setting from signoff's .spiceinit before parsing. The settings
now go to libngspice before `source`. Every figure of the first cut's
calibration, conversion and last-decision benches was made so, and the
calibrated code at tt moved from 9 to 8 when it was mended (first-cut
circuits).

1.25 Supply step source
-----------------------

The drift bench first stepped the supply through a second source in series
with vsupply. Over the first 400 ns of the sine deck at tt that took 42729
Newton iterations for 1706 time points, against 5606 and 909 without it. The
supply is now stepped by altering vsupply's own pulse.

1.26 First decision slower than the later ones
----------------------------------------------

The comparator's tail floated in reset and sank through the input pair, to
0.64 V after a 100 ns reset against 0.94 V after 1 ns at tt, so the first
decision of a conversion, and every calibration trial, was 1.1 to 1.9 tau
slower than the later decisions (comparator_decision, 1 LSB). A clamp now
pulls the tail to vss in reset, and the pair's well moved from the tail to
vdd. With the well left on the tail the clamp cost 0.19 ns at tt, because
the tail then had to charge the well at every decision. The difference is
now below 0.03 tau at every corner. A first version of the bench let the
latch flip after the long reset but not after the short one, which added
5 ps at slow; an untimed decision now gives both timed decisions the same
previous outcome.

1.27 Comparator slower once drawn
---------------------------------

The first drawing of the comparator put 14 fF on each latch node and 30 fF
on xp and xn, against 1.5 to 2 fF in the schematic's wire loads, and the
1 LSB decision at slow took 1.618 ns against the 1.5 ns limit (1.263 ns on
the schematic). Removing all wiring from the extracted netlist gave
1.240 ns, and a reroute alone could not reach the limit. The latch PMOS went
from W 12 L 0.5 to W 16 L 0.35 and the tail from W 8 to W 10, and the latch
was redrawn with short straps: 1.191 ns at slow, extracted. Full-height
met1 on the latch columns had coupled each drain to its source and gate, and
0.13 fF more rail load on latn than on latp gave -0.56 mV of offset at fast
with two sign errors, mended by the track order. The first drawing also
read nf 2 as two fingers a half of the quad (LVS found twice the width), put
mcons 0.18 um apart on joined 0.15 um devices, and left nsdm gaps under
0.38 um at the well taps. Its extracted offset was 2.37 mV sigma over ten
samples at tt, above 1 LSB; the redrawn comparator gives 1.92 mV.

1.28 Sequencer of set-reset latches
-----------------------------------

The first sequencer held 1160 of the channel's 1600 transistors, 928 of them
in 33 flip-flops, and device evaluation set the cost of every channel bench.
Each bit is now a pair of set-reset latches with a decision parity latch, 690
transistors in all, and the sine bench at tt took 1918 s against 2338 s. Three
faults were met on the way. At slow the start pulse cleared the held result
after the end-of-conversion gate had already risen, so each conversion ended
at its own start; that gate now waits for the start delay. Bit 9 drives the
16-unit switches and valid is short at fast, so its latch did not always hold
before the strobe fell; it has the stronger output gate (nor2_2). When mset
falls, the down strobe pulses once; the pulse is harmless, because the bit
of that parity is already decided and the next one is not yet enabled.

1.29 Device bypass tried and left off
-------------------------------------

`option bypass=1` skips the evaluation of devices whose terminal voltages
have not moved. On the calibration bench at tt of commit bc0dbed (the ramp
DAC drawn, the detector of the schematic), run side by side with and without
it, bypass took 19.6 against 23.1 CPU minutes and ended at the same code. The
trip point and first-decision thresholds were one search step (0.047 LSB)
apart, but the lower threshold after the supply step was 0.539 LSB with
bypass against 0.680 LSB without, three steps. A 15% saving does not pay for that, so bypass stays off.

1.30 Detector on the drawn comparator
-------------------------------------

The drawn comparator's flag path took 138 ps at tt against 105 ps on the
schematic, so the detector's trip path, a copy of the schematic's output
inverter and flag gate, won the race by about 1.1 tau (detector_window at
tt, drawn comparator, schematic detector). The detector was then reworked:
the trip path is a copy of the whole output stage, drawn with the
comparator's own placement, with a small gate load on trip (about 10 ps);
startb is precharged while clk is low and pulled down by the sense devices,
with a weak clocked pull-down, in place of a ratioed sense; and the ramp
capacitor is a MIM whose bottom plate rises with start, so the ramp steps up
by about a quarter of vdd. The comparisons that chose each of these were not
recorded. With both blocks extracted and the ramp DAC of the schematic
(detector_window at tt, slow and fast, working tree of the detector branch
before its merge in a34cf47), the race's fixed parts still differed at tt by
-0.57 to -0.93 tau over codes 10 to 20 (151 ps on the flag side against 127
to 112 ps on the trip side), outside the 0.4 tau aim.

1.31 Window ratio 4/3 too large on the drawn core
-------------------------------------------------

With the drawn comparator, detector and ramp DAC and K = 4/3, the calibration
bench gave first-decision thresholds of 0.070 LSB at tt, 0.023 and 0.070 LSB
at fast and 0.23 LSB at slow, codes 16, 16 and 7 (`signoff sim` at the three
corners of commit a34cf47 with the mirror at 3.9 um). The block figures had
promised S / tau of 6.3 to 10.2, but the thresholds ask an effective 8.6, 12
and 13.5, probably because the trip path's own delay grows as the current
falls; this was not simulated apart. The
ratio is now 6/5, with a diode of ten units joined by two, and the four
spare corner places of the unit array hold the four new diode units. The
first drawing of those corners left the right-hand drains off the pbias
strap, which LVS found. The mirror device was sized for the same unit current
as before (7.7 uA into ten units), so the codes stay near the middle of the
range. An earlier step had lowered the unit current by 15% (mirror W 4.59 to
3.9 um), because detector_window placed the slow code near 2 with the drawn
comparator and detector.

1.32 Window against the supply
------------------------------

The window follows vdd far more than the comparator does. The ramp current
comes from the external bias and does not follow vdd, while the trip
threshold and the ramp's swing do, and the comparator speeds up with vdd.
With K = 4/3, a step of -0.1 V after calibration raised the first-decision
thresholds about fourfold (0.07 to 0.30 and 0.35 LSB at tt, 0.02 and 0.07 to
0.12 and 0.16 LSB at fast), and a step of +0.1 V at slow left the detector
silent at the trip point, so the search failed.

1.33 Later decisions at slow and fast
-------------------------------------

With the drawn core and K = 6/5, the first decision behaves as planned at
every corner, but the later decisions do not (clean-clone run of `.ci/run`,
commit 8626a37). At slow and fast an input near the 512/513 transition
ends with meta on bit 1, whose residue is about 1 LSB, so the set rule gives
514 (set_rule_bit: 1 error at slow, 3 at fast). At fast codes 511 and 512 are
0.48 LSB wide, the 640/641 transition lies more than 0.75 LSB below its ideal
place, so the last-decision bracket holds no change, and the sine's worst
error is 1.63 LSB against 0.77 LSB at tt. The last-decision bench found no
figure at any corner: at tt and slow bit 1 fired within 0.55 LSB of the
640/641 transition, so its threshold is above 0.45 LSB, larger than the
first decision's 0.35 and 0.63 to 0.68 LSB would suggest, and it hides the
LSB decision. The static DAC steps are within
0.03 LSB at fast (dac_settle), so the error arises during the conversion.
Leakage of the sampled top plates at 125 C and incomplete settling before
the later decisions are the candidates; neither has been simulated apart
yet, so the rows stand in signoff/pending.

1.34 Arbiter undecided at ss, 1.62 V, 125 C
-------------------------------------------

In the crossings (`make crossings`), detector_race at ss, 1.62 V, 125 C gave
one near-tie case with neither valid nor meta (none_count 1), and its worst
resolution was 809 ps against 440 to 519 ps at the three corners. The
arbiter's cross-coupled pair is slowest hot at the low supply, and a tie
that takes longer than the time left in the decision ends with no answer.
The case is listed in signoff/pending and has not been mended yet.

1.35 Bench faults met in the channel runs
-----------------------------------------

A failed search after the supply step made the calibration bench exit, so
a corner lost its window and calibration figures along with the drift ones.
The drift search now reports its failure and leaves only the drift rows
without a figure. Its first version named the caught exception after the
calibration's own error flag, which Python then unbound, and the bench
crashed at tt and slow; the clean-clone run was started again after the fix.
The crossings target also ran mismatch samples at the first crossing,
because the crossings configuration includes the sample rows, and now passes
--samples 0.

1.36 Later decisions: ramp pedestal and kickback through the DAC switches
--------------------------------------------------------------------------

The errors of note 1.33 had two causes, both absent from the first decision,
which follows a long reset with every bottom plate at vcm. They were found by
simulating single conversions of the channel (the conversion bench's deck of
the clean-clone run of 8626a37, extracted core, driven through
measure/channel.py with the comparator, detector, ramp DAC and bottom-plate
nodes saved), then repeating them with the two fixes edited into that
netlist. These runs were made outside the repository and are not reproduced
by a make target.

The first cause was in the ramp DAC. When en rose at the end of a reset, the
dump switch opened one inverter delay before the ramp switch closed, so the
unit current charged sum for a moment and that charge then spilled into the
ramp. After the 1.8 ns reset between decisions at fast the ramp started at
0.40 V against 0.33 V after a long reset, and the detector's trip came 60 to
80 ps (about 1.5 tau) early on every later decision; at slow the ramp
started at 0.20 V against 0.16 V. The dump switch is now driven from enb
through a second inverter with a slow pull-up (0.42/0.5 um), so the ramp
switch closes first. The ramp then started within 4 mV of the long-reset
level at fast. A pull-up of 0.84/0.15 um left 22 mV at fast and 6 mV at
slow, and 0.42/1 um undershot by 33 mV at fast.

The second cause was the comparator's common-mode kickback. As the tail
rises, the input pair's gate charge lifts both top plates by about 70 mV
within 200 ps at fast, and every bottom plate follows by 30 to 35 mV before
its switch pulls it back. At fast the plates held by the vss switches rose
4.4 mV more than those held at vrefp, and since the two sides hold opposite
bit states, the difference reached the comparator as a differential step
that shrank the residue by 0.7 LSB during integration. The residue at the
LSB decision fell from 0.82 to 0.10 LSB, which is why codes 511 and 512 were
0.48 LSB wide at fast and bit 1 fired at a residue of 1.7 LSB. The vss
switches are now 0.65k um wide instead of 0.4k um. At fast the up and down
plates then rose within 2.5 mV of each other, the other way round, and the
residue fell by 0.07 LSB. At tt and slow, where the kick is smaller and
slower, the change stayed below 0.05 LSB with either width. A narrower vss switch (0.24k um)
and a wider vrefp switch (5.8k um) were also tried at fast and left 0.3 and
0.7 LSB. The comparator alone, on a resistive source, showed no dependence
on the previous decisions (decision time at 0.8 LSB 672 ps after a long reset,
after eight decisions of the same sign and after eight of alternating sign).
Top-plate leakage, the first candidate of note 1.33, was 70 pA at fast, far
too small to matter.

With both fixes in the repository (`signoff sim` of the conversion,
last_decision and dac_settle benches at the three corners, on the tree of
commit 4874165), the conversion bench found no code error at any corner, and
codes 511 and 512 were 1.086, 0.964 and 1.208 LSB wide at tt, slow and fast.
DAC settling became 0.705, 1.485 and 0.455 ns. The LSB decision is still not
measured. At tt the 640/641 transition lay 0.7 LSB above its ideal place and
the LSB decision still fired 0.55 LSB above it. At slow bit 1 fired 0.55 LSB
above the transition, where its residue is about 0.47 LSB, which matches a
threshold near the first decision's 0.63 to 0.68 LSB. At fast the transition
lay more than 0.75 LSB above its ideal place, outside the bracket.

The late 640/641 transition has the same kind of cause. A conversion at
129.5 LSB with the detector off, simulated as above on the netlists of the
clean-clone run of 4874165, showed the LSB decision's residue of -0.43 LSB
at the clock edge turn to +0.25 LSB within 200 ps at tt, and -0.27 to
+0.19 LSB at fast, while the bit-1 residue rose by 0.56 LSB. The kick
differs between an up plate and a down plate by some millivolts, and each
decided bit holds one side up and the other down. The differential step is
therefore the sum of the bit weights signed by their states. On the 512 path
(1000000000) bit 8 is opposed by bits 7 to 0 and the sum nearly cancels,
which is why the conversion bench's widths came right with the wider vss
switches. On the 640 path (1010000000) eight units are left over, and the
step stays near 0.6 LSB. Balancing the two switch types cannot remove this
at every corner. The remedies are a smaller common-mode kick at the top
plates (neutralization of the input pair's gate charge) or stiffer bottom
plates on both paths; neither has been tried.

1.37 Simulation cost against accuracy
-------------------------------------

The channel's cost was looked at once more, on the netlists of the
clean-clone run of 4874165 (extracted core). The sine bench at tt spent 78%
of its time in device evaluation, 8% in factoring the matrix of 8116
equations, and 30% of its 45524 time points were rejected. The kit's FET
models have rbodymod = 1 and drain and source resistance, so each of the
channel's 1466 transistors adds five internal nodes. During a conversion the
accepted points lie about 28 ps apart from the first decision to the last,
with no quiet stretch, because some 25 edges follow one another in every
decision (comparator, detector, arbiter, sequencer, switch drivers and the
settling delay). Three ways to fewer points were tried.

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - Result
   * - Gear integration in place of the trapezoidal rule
     - sine deck at tt to 0.6 us, calibration logic present with its code
       held (three conversions), ngspice -b
     - 9107 accepted and 4063 rejected points against 6147 and 2707, 405 s
       against 275 s
   * - trtol 2 in place of 1
     - calibration bench at tt without the supply step, `signoff sim`
     - 19% fewer points, same trip point and upper threshold (0.398 LSB),
       lower threshold 0.258 against 0.398 LSB
   * - reltol 2.5e-4 in place of 1e-3, trtol 1 (a tighter reference)
     - the same bench and corner
     - about three times the time a conversion, upper threshold about
       0.49 LSB (0.445 fired, 0.492 did not), lower threshold between 0.398
       and 0.492 LSB; the run was lost to the memory limit before its last
       probe

The thresholds therefore carry a numerical error of about 0.1 LSB at the
project's tolerances, which is well inside the window limits at tt (0.398
against 0.1 and 1 LSB) but is larger than the searches' 0.05 LSB step.
trtol 2 adds 0.14 LSB of error on one side for a saving of a fifth, so
every channel bench stays at trtol 1, and the cost of CI stays as measured.

1.38 Kick cancellation in the comparator
----------------------------------------

The remedy left open in note 1.36 is now in the comparator. Two short
fingers of the pair's own device type and length sit on each input, with
source and drain on a node (tailb) that is held at vdd in reset and pulled
down by the tail itself. Their channel charge leaves the inputs while the
pair's arrives, so the two cancel on the top plates. The comparator bench
now also drives a second comparator into 1.65 pF through 100 Ohm and prints
the common-mode step of its inputs 200 ps after clk (kick_mv) and the part
of it held on the DAC (kick_held_mv). On the extracted comparator (`signoff
sim signoff/core.toml comparator_decision` at the three corners, once with
the earlier circuit and layout put back and once with those of commit
63fa60d) these were 42.5, 9.8 and 74.5 mV (held 14.9, 3.6 and 38.1 mV) at
tt, slow and fast before, and -17.3, 8.9 and 6.9 mV (held 1.1, 2.9 and 13.3
mV) after. With the cancellation in the channel (`signoff sim` of the
last_decision bench at tt and fast with the circuits of commit 63fa60d,
extracted core), the 640/641 transition lay 129.07 and 129.35 LSB above the
trip point against an ideal 129 (about 129.7 and above 129.75 before), and
the LSB decision's thresholds were 0.430 and 0.361 LSB at tt and 0.258 and
0.258 LSB at fast.

A first version drove tailb from an inverter on clk. Its charge left about
50 ps before the pair's arrived at tt and slow, because clk switches before
the tail rises, and it still left 18 mV at fast. Gating the pull-down from
the tail made both charges move in the same part of the integration. The
first drawing also failed DRC twice: via pads on the narrow strap between
the finger's columns left 0.125 um notches (met1.2), and the via stacks'
met3 pads were below minimum area (met3.6). The strap is now as wide as the
pad, and each stack has a met3 patch.

The cancellation costs about 30% more comparator energy a cycle (3.21
against 2.43 pJ at tt) and 16 to 51 ps on the 1 LSB decision (0.798, 1.242
and 0.695 ns at tt, slow and fast, against the 1.5 ns limit). At slow the
cancelling charge still moves somewhat before the pair's. The cancelling
fingers are mirrored about the pair rather than cross-coupled, which an
estimate puts well under 0.1 mV of offset for a 1 mV gradient across the
block; this was not simulated.

1.39 Ramp reference that follows the supply
-------------------------------------------

The window's drift with the supply (note 1.32) came from a ramp current that
stayed put while the comparator slowed as vdd fell. A new schematic block,
ramp_bias, now feeds the ramp DAC in place of the bias pin. A third of its
output (1.5 uA of the pin's 10 uA) is fixed. The rest flows in two long
nfet_01v8 (0.42/8 um each, in series) whose gates sit at vdd, in triode with
about 1.3 V of overdrive, so that their current rises with vdd and falls with
temperature through the mobility, as the comparator's regeneration rate
does. A pfet_01v8 diode and a 1:2.3 mirror deliver about 10 uA at tt into the
ramp DAC's own diode. A DC sweep of the block alone (a schematic deck
outside the repository) gave d ln I / d vdd of 1.34, 1.85 and 0.92 per volt
at tt, slow and fast.

With the block in the channel (`signoff sim` of the calibration bench at
each corner with the circuits of commit 3321d5e, drawn comparator, detector
and ramp DAC without the kick cancellation of note 1.38), the calibrated
codes were 15, 17 and 10 at tt, slow and fast, and the first-decision
thresholds 0.30 and 0.35, 0.73 and 0.77, and 0.21 and 0.26 LSB. After the
supply step they were 0.16 and 0.16 LSB at tt (-0.1 V), 0.54 and 0.59 LSB at
slow (+0.1 V) and 0.12 and 0.16 LSB at fast (-0.1 V), against a failed
search at tt, 0.023 and 0.070 LSB at slow and 0.68 LSB at fast before. The
reference now slightly overcorrects at tt and fast and undercorrects at
slow, and the slow thresholds before the step rose from 0.59 and 0.63 LSB to
0.73 and 0.77 LSB for a reason not found, which leaves less room for
mismatch there.

Three versions failed first. A self-biased lvt inverter, meant as a replica
of the latch's drive, had about the right supply dependence, but its current
doubled from -40 C to 125 C at ss and would have put the fast code near 3.
An lvt PMOS diode held the summing node near 1 V and left only 1.15 per volt
at slow. One nfet_01v8 of 20 um length stopped ngspice at ss on a negative
Pclm in the model's parameter check, so the long device is two of 8 um. The
detector_window bench also had to run 3.6 ns rather than 3.2 ns on the
detector side, because the lower reference at slow put the trip at code 0
about 1.9 ns after clk.

1.40 Arbiter resolution
-----------------------

The arbiter's worst near-tie resolution (detector_race, extracted detector)
was 404, 534 and 443 ps at tt, slow and fast on commit 704b752, against the
0.3 ns of the plan. Its cross-coupled pull-ups are now 5.04/0.35 um
(pfet_01v8_lvt, were 1.68), its pull-downs 4.2/0.15 um (nfet_01v8_lvt, were
2.1), the request and clk pull-downs lvt of the same size, and the filter
PMOS 1.68/0.35 um (were 0.84). The filter is drawn under the pair. The
resolution became 293, 381 and 274 ps, with exactly one of valid and meta in
every case. The pair's tau is about 43 ps at tt and 45 to 50 ps at slow, and
about 190 ps of fixed delay from request to grant remains at slow, because
the grant is charged from the losing hold node through the filter PMOS.

A pfet_01v8 pull-up of 0.15 um length matched lvt at tt but took 800 ps at
slow, where it is nearly off at the 0.74 V metastable point. A smaller
filter PMOS (0.42 um) made every grant 45 ps later, and filter inputs
buffered by inverters first left the grants floating in reset and then were
slower at slow. Drawing the filter under the pair was expected to halve the
hold-node wiring, but the coupling at the devices grew with the pair, and
slow came to 351 ps against a predicted 259 ps. Wider clk pull-downs (6 um)
gained 20 ps at slow but loaded clk and moved every comparator time by about
8 ps, so they went back to 3 um. The race's fixed parts (detector_window at
tt) moved from -0.574 to -0.656 tau, with the trip side about 8 ps faster,
probably through the larger pair's coupling onto trip; this was not
simulated apart. At ss, 1.62 V, 125 C the new arbiter took 655 ps with no
undecided case. The same bench on commit 704b752 gave 578 ps and no
undecided case either, so the case of note 1.34 belongs to the earlier
design.

1.41 Later decisions with all three changes
-------------------------------------------

The clean-clone run of `.ci/run` of commit 30ba2ef holds the kick
cancellation, the new arbiter and the supply-following ramp reference
together (notes 1.38 to 1.40). The first decision and the conversion bench
behaved as planned at every corner, and the drift rows came within their
limits at tt and slow. The last-decision bench did not. At fast the LSB
decision's thresholds were 0.223 and 0.258 LSB about a 640/641 transition
129.35 LSB above the trip point. At tt decision 7 ended the conversion at
the lower end of the bracket (an input of 128.50 LSB, where bit 7 sees about
0.5 LSB), and at slow it did so at the transition itself (129.09 LSB, about
1.1 LSB),
while the first decision's thresholds were 0.305 and 0.398 LSB at tt and
0.773 LSB at slow. Later decisions therefore open a wider window than the
first at tt and slow, so that at slow a conversion can end with an error
above 1 LSB, which is the case of review finding C4. With the kick
cancellation alone the same bench gave 0.361 and 0.430 LSB at tt.

The two other changes were then taken out one at a time, in copies of the
tree outside the repository (`signoff sim` of the last_decision bench, with
the calibration of each copy). With the new arbiter but without the new
reference (the circuits of commit 56ab345), tt behaved as with the kick
cancellation alone (no meta at 128.50 LSB, the LSB decision firing from
128.77 to 129.46 LSB), but at slow decision 7 again ended the conversion at
the transition (129.05 LSB). With the new reference and the detector of
commit 704b752, tt failed as in the clean-clone run, with decision 7 at
128.50 LSB. The reference therefore widens the later decisions' window at
tt, and the arbiter does so at slow. For the reference, a candidate cause is
that its long devices (0.42/8 um in triode, a 1:2.3 mirror of 2 um length)
do not settle within the 1.8 ns reset between decisions; for the arbiter,
the lower threshold of its lvt request devices, which meet trip and flag
at slews that differ between the first and the later decisions. Neither has
been simulated apart.

1.42 Window against temperature
-------------------------------

The calibration bench now holds the calibrated code at the far end of the
temperature range and searches the first-decision thresholds again (rows
temperature_window_low and temperature_window_high). On the circuits of
commit d1b3f0b (`signoff sim` of the calibration bench at the three
corners, extracted core) the window left its limits at every corner: 2.086
and 2.180 LSB at tt held at 125 C, 0.023 LSB at fast held at -40 C, and at
slow held at 125 C the detector still ended the first decision 2.98 LSB
above the trip point.

The ramp reference of note 1.39 was judged from a DC sweep of its own
current, which fell by 9.6% from 27 to 125 C at tt. In that sweep its summing
node rose by 0.24 V from -40 to 125 C at every corner, because it sat a
standard Vt pfet diode below vdd, and the long triode devices under it
passed more current as their drain rose. Their current therefore fell far
less than the mobility alone makes it fall, and a third of the output was
the pin's, which does not move. The ramp's start moved as well: over
detector_window runs at -40, 27 and 125 C at tt, the fitted time to trip at
infinite current fell from 0.419 to 0.320 ns while the release of the ramp
stayed within 12 ps. Which part of the ramp's fixed delay shortens was not
simulated apart.

The thresholds follow the ramp current steeply. Held runs at slow, 125 C
with codes 13, 15, 17 and 19 gave 0.07 to 0.12, 0.26, 0.54 to 0.59 and 1.15
to 1.20 LSB, about a factor e for every 7% of current, so the reference must
follow the comparator's speed over temperature within a few percent.

The mirror of ramp_bias is now pfet_01v8_lvt, with 5 diode units and 11
output units of 4/2 um, so the summing node sits 0.35 to 0.74 V below vdd
and the upper long device is saturated, and the pin share is 0.9 uA of
4.4 uA. From a DC sweep of the block alone (schematic, a deck outside the
repository), I(-40 C) / I(125 C) went from 1.21, 1.03 and 1.36 to 1.45, 1.32
and 1.55 at tt, ss and ff, and d ln I / d vdd at the corners from 1.28, 1.97
and 0.90 to 1.22, 1.64 and 0.90 per volt.

Two versions were run in the channel (`signoff sim` of the calibration
bench at the three corners, extracted core).

.. list-table::
   :header-rows: 1

   * - Version
     - Codes
     - First decision (LSB)
     - After 0.1 V (LSB)
     - Held at the far end (LSB)
   * - lvt mirror, pin share 0.25 uA, sized from detector_window's trip
       codes at -40, 27 and 125 C
     - 13, 10, 10
     - 0.305 and 0.352, 0.773 and 0.820, 0.164 and 0.211
     - 0.117 and 0.164, 0.445, 0.070 and 0.117
     - 0.211 (tt, 125 C), below 0.03 (slow, 125 C), 0.492 and 0.539
       (fast, -40 C)
   * - lvt mirror, pin share 0.9 uA (commit 9ed686f)
     - 14, 12, 10
     - 0.305 and 0.352, 0.914 and 0.961, 0.211 and 0.258
     - 0.211 and 0.258, 0.445, 0.117 and 0.164
     - 0.680 and 0.727 (tt, 125 C), 0.258 and 0.305 (slow, 125 C), 0.117
       and 0.211 (fast, -40 C)

detector_window's trip codes had put the first version within 3% of the
needed current at tt and fast and 11% below it at slow. At slow and 125 C
the comparator's offset moves the 0.25 to 2 LSB decisions from which that
bench fits tau, so its figures there do not tell the window, and the pin
share was set from the held channel runs instead. The slow corner needs the
least slope (about 1.2 from -40 to 125 C, against about 1.6 at fast), and a
larger pin share flattens it most, because the long devices carry least
there.

The second version leaves the window within its limits at the three
corners, with the least margin at fast held at -40 C (0.117 LSB). At slow
the thresholds at the calibration temperature are 0.914 and 0.961 LSB
against 0.773 LSB before. One code step of the ramp DAC (one unit in about
32) moves them there by up to a quarter, through an S / tau of about 7, so
where a calibration lands within a step decides most of that change.

`make temperature` and the calibration bench of `make crossings` then
calibrated at the other end of the range (commit 9ed686f, README section
5). Three moves failed: tt calibrated at -40 C reached 1.102 LSB at 125 C,
slow calibrated at 125 C reached 1.242 LSB at -40 C, and ff at 1.62 V and
high RC calibrated at 125 C fell to 0.023 and 0.070 LSB at -40 C. From the
held runs and the thresholds' slope of about a factor e for 7 to 12% of
current, the ramp current would need I(-40 C) / I(125 C) of about 1.1 to 1.2
at ss, 1.5 at tt, 1.6 at ff and 1.98 V and 1.75 at ff and 1.62 V, where the
reference gives 1.32, 1.45, 1.55 and 1.36. The comparator's temperature
slope thus follows the process far more than the supply, while a device
with its gate at vdd follows both through its overdrive. DC sweeps of other
candidates (a larger pin share, lvt long devices, a self-biased lvt
inverter, an nfet diode on the summing node, an nfet with its gate at a
fixed fraction of vdd) found none near those needs at once. The closest, an
nfet_01v8 with its gate at 0.7 vdd swept alone, gave 1.29, 1.47, 1.60 and
1.38, and every near-threshold part carries least current at ss, where it
would have to dominate a mixture. None of them was run in the channel.

Two DC and block runs (decks outside the repository, schematic) pointed to
the third version. The race of detector_window, with an ideal 10 uA into
the ramp DAC and the code held, asked I(-40 C) / I(125 C) of 0.85, 1.36,
1.55 and 1.42 at ss 1.62 V, tt, ff 1.98 V and ff 1.62 V for a 0.3 LSB
threshold. At ss that is far from the channel, where the reference's 1.32
left the window open after the move from -40 to 125 C, so the block race
does not tell the temperature needs. A metastable half of the comparator's
StrongARM, biased as in a decision with the inputs at vcm, gave latch gm
ratios of
0.93, 1.23, 1.35 and 1.25 over the same corners: flat at ss and steep at
ff, as the channel asks.

The third version (commit 0e019fd, reverted in commit a0393cc) put an
nfet_01v8 of 0.8/1 um, its gate at vdd / 2 from two equal pfet_01v8_lvt
diodes, under the two long devices, with a pin share of 0.5 uA and 4 diode
units. At ss it limits the stack, so the current follows a device near
threshold; at tt and ff the long devices set it. From a DC sweep of the
block into a ramp DAC diode, I(-40 C) / I(125 C) went from 1.349, 1.455,
1.499 and 1.331 to 1.195, 1.490, 1.562 and 1.338 at ss, tt, ff 1.98 V and
ff 1.62 V, and d ln I / d vdd at 27 C from 1.45, 1.20 and 0.99 to 1.93,
1.38 and 1.06 per volt at ss, tt and ff (this deck loads the block, so its
figures differ from the block-alone sweep above). `signoff sim` of the calibration bench on
commit 0e019fd (extracted core, no samples) gave, with the second version's
figures in brackets:

.. list-table::
   :header-rows: 1

   * - Process, supply, calibrated at
     - Code
     - First decision (LSB)
     - After 0.1 V (LSB)
     - Held at the far end (LSB)
   * - tt, 1.8 V, 27 C
     - 13 (14)
     - 0.305, 0.398 (0.305, 0.352)
     - 0.117, 0.211 (0.211, 0.258)
     - 0.539, 0.586 (0.680, 0.727)
   * - tt, 1.8 V, -40 C
     - 13 (15)
     - 0.398 (0.539)
     - 0.164, 0.211 (0.445, 0.492)
     - 0.539, 0.586 (1.102)
   * - tt, 1.8 V, 125 C
     - 11 (12)
     - 0.211 (0.258, 0.305)
     - 0.117 (0.211)
     - 0.164 (0.164)
   * - ss, 1.62 V, high RC, -40 C
     - 16 (12)
     - 1.055, 1.102 (0.914, 0.961)
     - 1.195 (0.445)
     - 0.867, 0.961 (0.258, 0.305)
   * - ss, 1.62 V, high RC, 125 C
     - 13 (13)
     - 0.258, 0.305 (0.398, 0.445)
     - 0.445, 0.492 (0.492, 0.539)
     - 0.305, 0.398 (1.242)
   * - ss, 1.62 V, low RC, 125 C
     - 18 (17)
     - 0.117, 0.164 (0.117, 0.164)
     - 0.211, 0.258 (0.164)
     - 0.352, 0.398 (0.914, 0.961)
   * - ff, 1.98 V, low RC, 125 C
     - 8 (10)
     - 0.117, 0.164 (0.211, 0.258)
     - 0.070, 0.117 (0.117, 0.164)
     - 0.164, 0.211 (0.117, 0.211)
   * - ff, 1.98 V, low RC, -40 C
     - 10 (12)
     - 0.492 (0.398, 0.445)
     - 0.211, 0.258 (0.211, 0.258)
     - 0.492 (0.773, 0.820)
   * - ff, 1.62 V, high RC, 125 C
     - 7 (7)
     - 0.258, 0.305 (0.305, 0.352)
     - 0.586 (0.492)
     - 0.023, 0.070 (0.023, 0.070)

The third version held the window after every move across the range but
ff at 1.62 V from 125 C, and slow from -40 C kept nearly the window that it
calibrated. It was not kept: at the corners of CI the slow calibration
landed at 1.055 and 1.102 LSB, and the drift searches gave 1.195 LSB at
slow and 0.070 LSB at fast, three rows that the second version meets.
Those are landings, not temperature: at one corner and temperature the
calibrated window moved by up to 45% between the two versions (fast at
125 C from 0.211 to 0.117 LSB, ss at 125 C from 0.398 to 0.258 LSB), since
where a calibration lands within one code step changes with a few percent
of current, and the landings at the corners of CI span a factor of 4 to 9
of the factor 10 between the limits, from S / tau of about 8.6 at slow to
13.5 at fast (ramp DAC comment). A reference that follows the comparator
over temperature is therefore unlikely to hold every row while the
calibration's landing takes most of the window; the spread of the race across corners
(row detector_match, design note 1.30) is the likelier place for the next
change. The second version stays, and the temperature sweep stays open
after three recorded attempts, with its figures in README section 5.
