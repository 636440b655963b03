# ovemeta

ovemeta is one channel of a 10-bit asynchronous SAR ADC for the I/Q baseband
of a radio receiver, on SKY130 at 1.8 V and 8 MS/s. Every conversion ends in
bounded time by the metastable-then-set technique: a detector times each
comparator decision against a current-charged ramp, and when the ramp wins,
the bit being resolved is set to 1, the lower bits to 0 and the conversion
ends. A start-up calibration sets the 5-bit ramp current code so that the
window tracks the comparator's own speed, and the ramp DAC then lowers every
current by 5/6, which widens the window by the ratio K = 6/5. The reference
(1.2 V), the common mode (0.6 V), the clock and the 10 uA bias come from
outside. Differential full scale is 2.4 Vpp, so one LSB is 2.34 mV.

## 1 Block diagram

```
 vinp, vinn --> dac_switch x20 --> dac_array P/N --> topp, topn --> comparator --> outn, flag, xp, xn
                 ^ smp, up, dn        ^ top_switch (trk)                                  |
 clk, rst_n --> sequencer (102 sky130_fd_sc_hd cells) <-- valid, meta <-- detector <------+
                 ^ res_pos, res_neg, cal_done                 ^ ramp current
 calibration (SystemVerilog, d_cosim) --code[4:0]--> ramp_dac <-- ramp_bias <-- ibias, vdd
                 ^ done, meta
```

The capacitive DAC is differential with tri-level switching and bottom-plate
sampling: 16, 8, 4, 2 and 1 units of 50 fF for bits 8 to 4 and a C-2C ladder
for bits 3 to 0. The comparator is a StrongARM with a pfet_01v8_lvt input
pair, an SR latch and a symmetric ready flag; its tail is clamped in reset,
so every decision starts from the same state. Short fingers of the pair's
device on each input give back the pair's gate charge as the tail rises, so
the DAC top plates see little common-mode kick. The detector starts its ramp
when the common mode of the comparator's integration nodes (xp, xn) reaches
its sense threshold, races it through a copy of the comparator's output stage
against the flag, and gives exactly one of valid and meta. The sequencer, of
set-reset latches, acts only on those. The comparator, the detector and the
ramp DAC are drawn (layout/), and every bench simulates their extraction.
The ramp DAC's reference (ramp_bias) adds to a third of the bias pin's
current a part that rises with vdd, so that the window follows the
comparator's speed when the supply moves after calibration.

## 2 Results

The table below gives every row of signoff/ovemeta.toml and
signoff/core.toml at the three corners of the locked limits (tt: 1.8 V,
27 C; slow: ss, 1.62 V, -40 C; fast: ff, 1.98 V, 125 C). All figures come
from one clean-clone run of `.ci/run` of commit 30ba2ef on 2026-12-25
(8 cores, HOME empty). The channel benches (sine, conversion, calibration,
last_decision) simulate the extracted comparator, detector and ramp DAC, the
schematic DAC, switches, decaps and ramp reference, and the kit cells of the
sequencer as extracted by Magic; signoff labels these "schematic", because
not every block is drawn. The block benches of signoff/core.toml simulate
each drawn block's capacitance extraction alone. Missed figures are in bold,
and each stands in signoff/pending with its reason.

| Row | Figure | Limit | tt | slow | fast | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| channel_typical | sine error at tt | max 2 LSB | 0.470 |  |  | sine | channel |
| sine_error | sine error | max 2 LSB | 0.470 | 1.018 | 0.564 | sine | channel |
| power | total power, 8 MS/s | max 0.5 mW | 0.467 | (0.305) | (0.719) | sine | channel |
| conversion_time | longest conversion | max 90 ns | 42.9 | 58.7 | 33.2 | conversion | channel |
| window_low | smaller threshold, first decision | min 0.1 LSB | 0.305 | 0.773 | 0.117 | calibration | channel |
| window_high | larger threshold, first decision | max 1 LSB | 0.398 | 0.773 | 0.211 | calibration | channel |
| window_low_mismatch | least of 10 samples at tt, first decision | min 0.1 LSB | 0.258 |  |  | calibration | channel |
| window_high_mismatch | greatest of 10 samples at tt, first decision | max 1 LSB | 0.633 |  |  | calibration | channel |
| calibration_time | reset release to cal_done | max 2 us | 1.732 | 1.732 | 1.732 | calibration | channel |
| set_rule_bit | codes more than a step from ideal near the detector edge | max 0 | 0 | 0 | 0 | conversion | channel |
| code_511_width | width of code 511 | 0.5 to 1.5 LSB | 0.964 | 0.964 | 1.086 | conversion | channel |
| code_512_width | width of code 512 | 0.5 to 1.5 LSB | 1.086 | 0.964 | 1.086 | conversion | channel |
| last_window_low | smaller threshold, LSB decision | min 0.1 LSB | **none** | **none** | 0.223 | last_decision | channel |
| last_window_high | larger threshold, LSB decision | max 1 LSB | **none** | **none** | 0.258 | last_decision | channel |
| drift_window_low | smaller first-decision threshold after a 0.1 V step | min 0.1 LSB | 0.211 | 0.492 | **0.070** | calibration | channel |
| drift_window_high | larger first-decision threshold after a 0.1 V step | max 1 LSB | 0.258 | 0.492 | 0.117 | calibration | channel |
| noise_stretch, comparator_noise | comparator noise (.noise estimate) | max 0.35, 0.25 LSB rms | 0.0430 | 0.0318 | 0.0560 | noise | comparator extracted |
| comparator_decision, decision_1lsb | comparator, 1 LSB decision | max 1.5 ns | 0.798 | 1.242 | 0.695 | comparator_decision | extracted |
| comparator_first_decision | first against later decision, 1 LSB | within 0.3 tau | -0.005 | 0.013 | -0.014 | comparator_decision | extracted |
| detector_exclusive, arbiter_exclusive | valid and meta both asserted | max 0 | 0 | 0 | 0 | detector_race | extracted |
| detector_decides, arbiter_decides | neither valid nor meta | max 0 | 0 | 0 | 0 | detector_race | extracted |
| detector_timeout | stalled decisions, of two, ended by meta | min 2 | 2 | 2 | 2 | detector_race | extracted |
| ramp_steps, ramp_monotonic | largest ramp code step error | max 0.5 units | 0.037 | 0.181 | 0.051 | ramp_steps | extracted |
| input_switch | 16-unit input switch | max 300 Ohm | 108 | 285 | 67.4 | switch_ron | schematic |
| dac_settling | DAC settling to 0.5 LSB | max 2 ns | 0.715 | 1.495 | 0.465 | dac_settle | schematic |
| logic_bench, logic_reset | logic bench failures, unknowns after reset | max 0 | 0, 0 |  |  | logic | RTL |

The rows of the behavioural model (sndr, sndr_mismatch, agreement and the
stretch SNDR) and of the OpenROAD flow are not built yet and stand in
signoff/pending. The run ended with SIGNOFF PASS for the drawn core, whose
planted layout fault was caught by LVS, and with SIGNOFF OPEN for the
channel, whose failing rows all stand in signoff/pending.

Each window figure covers one decision. window_low, window_high, their
mismatch rows and the drift rows are the first (MSB) decision, searched about
the trip point after calibration. last_window_low and last_window_high are the
LSB decision, about the 640/641 transition, counted only when the detector
ended that decision. The comparator now cancels most of its input pair's
common-mode kick (design note 1.38), and the 640/641 transition lies within
0.35 LSB of its ideal place at every corner (129.07, 129.07 and 129.35 LSB
above the trip point at tt, slow and fast). At fast the LSB decision's
thresholds are 0.223 and 0.258 LSB. At tt and slow bit 7 ended conversions
inside the search span, at residues of about 0.5 and 1.1 LSB, so the later
decisions open a wider window than the first decision's 0.305 to 0.398 LSB
(tt) and 0.773 LSB (slow). With the kick cancellation alone, before the new
arbiter and ramp reference, the LSB decision gave 0.361 and 0.430 LSB at tt.
Runs with one change taken out put the widening at tt on the new ramp
reference and at slow on the new arbiter (design notes 1.38 and 1.41).

The calibrated ramp codes were 15, 16 and 9 at tt, slow and fast, and 13 to
20 over the ten samples at tt, with cal_error low in every run. The window
ratio K is 6/5: the ramp DAC's diode of ten units is joined by two more when
cal_done rises, and ramp_steps measured 1.19, 1.16 and 1.19 on the drawn DAC.

The ramp reference now follows the supply (design note 1.39). After a step
of -0.1 V (tt, fast) or +0.1 V (slow) since calibration the first-decision
thresholds were 0.211 and 0.258 LSB at tt, 0.492 LSB at slow and 0.070 and
0.117 LSB at fast, against a failed search at tt, 0.023 and 0.070 LSB at slow
and 0.68 LSB at fast with the fixed reference. One calibration therefore
covers 0.1 V of supply drift at tt and slow, and a little less at fast, where
the reference overcorrects. A recalibration is a pulse of rst_n. For
temperature, a DC sweep of the reference block alone (schematic, a deck
outside the repository) put its current 9%
above nominal at -40 C and 9.5% below at 125 C at tt, about flat at ss, and
36% higher at -40 C than at 125 C at ff, against the 13% over 165 C that the
calibrated codes of the earlier design suggested the ramp needs at ss. This
is an estimate from the block alone, not a run with a temperature step.

## 3 Commands

The project needs ngspice 45 with d_cosim and its vlnggen script, Verilator,
Icarus Verilog, Python 3, and `signoff`, the project's sign-off command,
which is installed on the machine. Only a last line of `SIGNOFF PASS` from
`signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is
on the pending list, so the design is not signed off. Both commands below
install the Python packages of requirements.txt (NumPy, spicelib, pytest,
gdstk, klayout) first, so they work on a fresh clone with an empty HOME.

| Command | What it does |
|---|---|
| `make sine` | builds the calibration library and the core's layout, then converts a 16-sample sine at tt (`signoff sim`) |
| `make test` | pytest of the measurement code, `signoff run` on signoff/ovemeta.toml and signoff/core.toml, and the pending list |

`.ci/run` checks the tools and calls `make test`. `make layout` writes the
GDS of the drawn blocks under build/layout/ and refreshes their pictures in
layout/. `make mismatch` and `make crossings` are the sweeps outside CI.

`make sine` was run on a fresh clone of commit 704b752 with an empty HOME,
on a machine shared with up to twenty other simulations. It installed the
packages, built the library and the layout, and converted the sine with the
result of the CI run of commit 4874165, whose circuits it shares (0.160 LSB,
0.400 mW), in 49 minutes of wall time and 37 CPU minutes, far above the
10-minute aim. It then ended with exit status 2, because the sine bench's
agreement row has no figure until the behavioural model is built. It was
not run again on the design of section 2.

## 4 Simulation cost

ngspice lowers trtol from 7 to 1 whenever an XSPICE instance is present,
and one adc_bridge alone holds the step as the whole co-simulated logic does
(design note 1.23). trtol 7 gave wrong codes and trtol 3 moved the window
thresholds, so every channel bench sets trtol 1 explicitly, and the cost came
down through the sequencer (1160 to 690 transistors) and through searches
that end right after the decision that they probe. The sine bench of the
first cut took 1440 to 1580 accepted time points a conversion period at tt.
In the run of section 2 it took 1190 to 1630 a conversion period, and 321 to
362 a period during the calibration trials, which end after their first
decision. The table gives the time that each run logged ("Total elapsed
time"), with every core of the machine busy. For a one-thread run that holds
a core, it is close to its CPU time.

| Bench | Runs | CPU minutes a run | CPU minutes in all |
|---|---|---|---|
| sine | tt, slow, fast | 38.3, 39.0, 34.9 | 112.2 |
| conversion | tt, slow, fast | 41.9, 41.5, 41.7 | 125.1 |
| calibration | tt, slow, fast | 29.1, 29.2, 25.8 | 84.1 |
| calibration | 10 samples at tt | 15.2 to 17.7 | 164.0 |
| last_decision | tt, slow, fast (tt and slow stopped at a failed search) | 28.9, 20.5, 32.0 | 81.4 |
| block benches, logic, drawn core (DRC, LVS, extraction, faults) | | | about 37 |

The whole `.ci/run` took 91 minutes of wall time on 8 cores (18:30 to
20:01) and 604 CPU minutes (user time of its process tree), with no other
simulation on the machine. signoff started the
last_decision runs after the ten samples, 56 minutes into the run, so they
ended it on three cores for half an hour. The signoff target runs the core's
configuration with two workers beside the channel's. The run is above the
60-minute bar and the 30-minute aim of the plan. The drift searches, which
now run to their end at every corner, and the last-decision searches account
for most of the rise from the 71 minutes of the previous revision.

Gear integration took half as many points again as the trapezoidal rule,
and trtol 2 saved a fifth of the points but moved the lower first-decision
threshold at tt from 0.398 to 0.258 LSB. A run with reltol tightened fourfold
put the upper threshold near 0.49 LSB against 0.398, so the window figures
carry about 0.1 LSB of numerical error at the project's tolerances (design
note 1.37).

## 5 Sweeps outside CI

The sweeps run the commands of `make crossings` and `make mismatch`. Most of
their figures come from the design of commit 448bbbc (circuits and benches of
8626a37), run with two to four runs at a time beside a clean-clone run. The
bottom-plate switches' rows were run again on commit 704b752, after the vss
switches widened, and the arbiter's rows at ss, 1.62 V, 125 C on the
arbiter of this revision (design note 1.40). The comparator, the ramp DAC
and the calibration bench were not run again after the changes of design
notes 1.36 to 1.39, so their crossings describe the earlier design.

The crossings ran each block's shortest bench at ss, 1.62 V, 125 C
(ss_hot_low), ff, 1.62 V, 125 C (ff_hot_low), ff, 1.98 V, -40 C
(ff_cold_high), sf and fs, with the passives at the opposite corner to the
transistors where these lean one way.

| Row | ss_hot_low | ff_hot_low | ff_cold_high | sf | fs | Design |
|---|---|---|---|---|---|---|
| comparator_decision (ns) | 1.128 | 0.874 | 0.542 | 0.819 | 0.777 | 448bbbc |
| detector_exclusive | 0 | 0 | 0 | 0 | 0 | 448bbbc |
| detector_decides (undecided cases) | **1** | 0 | 0 | 0 | 0 | 448bbbc |
| arbiter worst resolution (ps) | 809 | 562 | 233 | 422 | 365 | 448bbbc |
| detector_exclusive, detector_decides | 0, 0 |  |  |  |  | this revision |
| arbiter worst resolution (ps) | 655 |  |  |  |  | this revision |
| detector_timeout | 2 | 2 | 2 | 2 | 2 | 448bbbc |
| ramp_steps (units) | 0.091 | 0.086 | 0.044 | 0.047 | 0.043 | 448bbbc |
| input_switch (Ohm) | 173 | 119 | 55 | 117 | 105 | 704b752 |
| dac_settling (ns) | 1.455 | 1.185 | 0.915 | 0.995 | 0.895 | 704b752 |

The detector left one near-tie case undecided at ss_hot_low on the earlier
design (design note 1.34). The same bench gave no undecided case there on
commit 704b752 (578 ps) or with the arbiter of this revision (655 ps), which
is still above the plan's 0.3 ns. The calibration bench at the two hot
low-supply crossings ended without cal_error at code 2 on the earlier design,
below the aim of three codes from the end of the range, with first-decision
thresholds of 0.117 and 0.117 LSB at ss_hot_low and 0.305 and 0.305 LSB at
ff_hot_low. After a step of +0.1 V they were 0.023 LSB (ss_hot_low) and
0.070 and 0.117 LSB (ff_hot_low). The supply-following ramp reference should
move those codes up, an estimate from the block's temperature sweep that no
run has checked.

`make mismatch` runs the calibration bench with ten mismatch samples at slow
and at fast, and the last-decision bench with ten samples at tt. It was
started but did not finish within the session; what had ended by 10:05 is
recorded here. All ten slow samples ended without cal_error, at codes 3 to
7, with first-decision thresholds of 0.49 to 1.10 LSB. Three of them missed
the 1 LSB limit on the larger side (1.102, 1.008 and 1.008 LSB), so the slow
corner has no margin for mismatch. No fast sample had ended. The
last-decision bench failed at nominal tt and in the seven samples that had
ended, each time because bit 1 ended a conversion within the search span
(129.12 to 130.45 LSB), as in the clean-clone run. The other runs were not
recorded.

## 6 Layout

The comparator, the detector and the ramp DAC are drawn by short gdstk
scripts in layout/, with common-centroid input and latch pairs, a
common-centroid unit array with a ring of dummies, and the detector's copy of
the comparator's output stage placed as in the comparator. `make layout`
writes their GDS under build/layout/. In the run of section 2 all three had
no DRC error in the kit's KLayout deck and Magic's rules and matched in LVS.

| Block | Area | Picture |
|---|---|---|
| comparator | 956 um2 | layout/comparator.png |
| detector | 912 um2 | layout/detector.png |
| ramp_dac | 2067 um2 | layout/ramp_dac.png |

## 7 Repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block, the sequencer and the channel top |
| layout/ | gdstk scripts of the drawn blocks and their pictures |
| benches/ | ngspice decks, the channel bench fixture and the bench controllers |
| rtl/ | calibration logic in SystemVerilog and its d_cosim wrapper |
| measure/ | Python measurements: raw files, sine fit, searches, the libngspice session |
| tools/ | gm/ID, switch and window table generators with their tables |
| signoff/ | the locked limits (copied unchanged), the configurations and the pending list |
| sweeps/ | configurations of the sweeps outside CI |
| tests/ | pytest tests, test inputs in tests/cases/ (planted faults among them) |
| doc/ | design review table and design notes |
