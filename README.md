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
The ramp DAC's reference (ramp_bias) adds to a small share of the bias
pin's current the current of long nfets whose gates sit at vdd, which rises
with vdd and falls with temperature, as the comparator's speed does, so that
the window set at calibration follows the comparator when the supply or the
die temperature moves. Section 2 gives how far it holds.

## 2 Results

The table below gives every row of signoff/ovemeta.toml and
signoff/core.toml at the three corners of the locked limits (tt: 1.8 V,
27 C; slow: ss, 1.62 V, -40 C; fast: ff, 1.98 V, 125 C). All figures come
from one clean-clone run of `.ci/run` of commit 9ed686f on 2026-12-26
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
| sine_error | sine error | max 2 LSB | 0.470 | 1.018 | 0.547 | sine | channel |
| power | total power, 8 MS/s | max 0.5 mW | 0.468 | (0.310) | (0.709) | sine | channel |
| conversion_time | longest conversion | max 90 ns | 42.8 | 52.9 | 33.2 | conversion | channel |
| window_low | smaller threshold, first decision | min 0.1 LSB | 0.305 | 0.914 | 0.211 | calibration | channel |
| window_high | larger threshold, first decision | max 1 LSB | 0.352 | 0.961 | 0.258 | calibration | channel |
| window_low_mismatch | least of 10 samples at tt, first decision | min 0.1 LSB | 0.258 |  |  | calibration | channel |
| window_high_mismatch | greatest of 10 samples at tt, first decision | max 1 LSB | 0.539 |  |  | calibration | channel |
| calibration_time | reset release to cal_done | max 2 us | 1.732 | 1.732 | 1.732 | calibration | channel |
| set_rule_bit | codes more than a step from ideal near the detector edge | max 0 | 0 | 0 | 0 | conversion | channel |
| code_511_width | width of code 511 | 0.5 to 1.5 LSB | 0.964 | 0.964 | 1.086 | conversion | channel |
| code_512_width | width of code 512 | 0.5 to 1.5 LSB | 1.086 | 0.964 | 1.086 | conversion | channel |
| last_window_low | smaller threshold, LSB decision | min 0.1 LSB | **none** | **none** | 0.327 | last_decision | channel |
| last_window_high | larger threshold, LSB decision | max 1 LSB | **none** | **none** | 0.361 | last_decision | channel |
| drift_window_low | smaller first-decision threshold after a 0.1 V step | min 0.1 LSB | 0.211 | 0.445 | 0.117 | calibration | channel |
| drift_window_high | larger first-decision threshold after a 0.1 V step | max 1 LSB | 0.258 | 0.445 | 0.164 | calibration | channel |
| temperature_window_low | smaller first-decision threshold, code held at the far end of the temperature range | min 0.1 LSB | 0.680 | 0.258 | 0.117 | calibration | channel |
| temperature_window_high | larger first-decision threshold, code held at the far end of the temperature range | max 1 LSB | 0.727 | 0.305 | 0.211 | calibration | channel |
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
mismatch rows, the drift rows and the temperature rows are the first (MSB)
decision, searched about the trip point after calibration. last_window_low
and last_window_high are the LSB decision, about the 640/641 transition,
counted only when the detector ended that decision. The comparator cancels
most of its input pair's common-mode kick (design note 1.38), and the
640/641 transition lies 129.07, 129.07 and 129.35 LSB above the trip point
at tt, slow and fast. At fast the LSB decision's thresholds are 0.327 and
0.361 LSB. At tt and slow bit 7 ended conversions inside the search span, at
inputs of 128.50 and 129.09 LSB and residues of about 0.5 and 1.1 LSB, so
the later decisions open a wider window there than the first decision's
(design note 1.41).

The calibrated ramp codes were 14, 12 and 10 at tt, slow and fast, and 12 to
16 over the ten samples at tt, with cal_error low in every run. The window
ratio K is 6/5: the ramp DAC's diode of ten units is joined by two more when
cal_done rises, and ramp_steps measured 1.19, 1.16 and 1.19 on the drawn DAC.
At slow one code step moves the first-decision thresholds by up to a
quarter (design note 1.42), so the 0.914 and 0.961 LSB found there leave
little room below the 1 LSB limit.

The ramp reference follows the supply and the die temperature (design notes
1.39 and 1.42). After a step of -0.1 V (tt, fast) or +0.1 V (slow) since
calibration the first-decision thresholds were 0.211 and 0.258 LSB at tt,
0.445 LSB at slow and 0.117 and 0.164 LSB at fast, so one calibration covers
0.1 V of supply drift at every corner. With the code found at each corner's
own temperature held while the die sits at the far end of the -40 to 125 C
range, they were 0.680 and 0.727 LSB at tt (27 to 125 C), 0.258 and 0.305 LSB
at slow (-40 to 125 C) and 0.117 and 0.211 LSB at fast (125 to -40 C), with
the least margin at fast and cold. Calibrated at the other end of the range
(section 5), the window held at the far end at tt from 125 C and at fast
from -40 C. It failed at tt from -40 C (0.867 LSB at 105 C, 1.10 LSB at
125 C), at slow from 125 C (0.586 LSB at -10 C, 1.24 LSB at -40 C) and at
ff, 1.62 V from 125 C, where it fell to 0.070 LSB already at 60 C. One
calibration therefore covers the temperature range from the corners of CI,
but not from every temperature at which a channel may calibrate.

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
layout/. `make mismatch`, `make crossings` and `make temperature` are the
sweeps outside CI.

`make sine` was run on a fresh clone of commit c40de84 with an empty HOME,
beside one calibration run. It installed the packages, built the library and
the layout, and converted the sine with the result of section 2 (0.470 LSB,
0.468 mW) in 24 minutes of wall time and 24 CPU minutes, far above the
10-minute aim. It then ended with exit status 2, because the sine bench's
agreement row has no figure until the behavioural model is built.

## 4 Simulation cost

ngspice lowers trtol from 7 to 1 whenever an XSPICE instance is present,
and one adc_bridge alone holds the step as the whole co-simulated logic does
(design note 1.23). trtol 7 gave wrong codes and trtol 3 moved the window
thresholds, so every channel bench sets trtol 1 explicitly, and the cost came
down through the sequencer (1160 to 690 transistors) and through searches
that end right after the decision that they probe. The sine bench of the
first cut took 1440 to 1580 accepted time points a conversion period at tt.
In the run of section 2 it took 1195 to 1634 a conversion period, and 315 to
359 a period during the calibration trials, which end after their first
decision. The table gives the time that each run logged ("Total elapsed
time"), with every core of the machine busy. For a one-thread run that holds
a core, it is close to its CPU time. The calibration bench at the corners
runs a second channel with the code held, for which ngspice logs no usable
total, so its row gives the wall time from the run's first file to its
last, of which the held channel took 8.1, 7.1 and 9.6 minutes.

| Bench | Runs | CPU minutes a run | CPU minutes in all |
|---|---|---|---|
| sine | tt, slow, fast | 25.8, 25.4, 23.9 | 75.1 |
| conversion | tt, slow, fast | 27.1, 26.5, 27.8 | 81.4 |
| calibration | tt, slow, fast (wall time) | 27.0, 26.3, 26.6 | 79.9 |
| calibration | 10 samples at tt | 9.8 to 12.2 | 112.4 |
| last_decision | tt, slow, fast (tt and slow stopped at a failed search) | 23.0, 15.7, 26.2 | 64.9 |
| block benches, logic, drawn core (DRC, LVS, extraction, faults) | | | not timed apart |

The whole `.ci/run` took 66 minutes of wall time on 8 cores (08:52 to
09:58) and 425 CPU minutes (user time of its process tree), with no other
simulation on the machine. signoff started the last_decision runs 55
minutes into the run, after the ten samples, so they ended it on two cores.
The signoff target runs the core's configuration with two workers beside
the channel's. The run is above the 60-minute bar and the 30-minute aim of
the plan. The clean-clone run of 30ba2ef took 91 minutes and 604 CPU minutes on
8 cores, with every bench taking about half as long again (the sine bench
at tt 38.3 against 25.8 minutes, on circuits that differ only in the ramp
reference), so most of that difference lies outside the design. The held
channels added about 25 minutes. The clean-clone run of e77bce1, whose
circuits are those of 9ed686f, gave the same figures and took 85 minutes of
wall time and 567 CPU minutes (16:57 to 18:22, no other simulation on the
machine), with each channel bench at a corner taking 32 to 38 minutes from
its first file to its last.

Gear integration took half as many points again as the trapezoidal rule,
and trtol 2 saved a fifth of the points but moved the lower first-decision
threshold at tt from 0.398 to 0.258 LSB. A run with reltol tightened fourfold
put the upper threshold near 0.49 LSB against 0.398, so the window figures
carry about 0.1 LSB of numerical error at the project's tolerances (design
note 1.37).

## 5 Sweeps outside CI

The sweeps run the commands of `make crossings`, `make mismatch` and `make
temperature`. Most of the block figures come from the design of commit
448bbbc (circuits and benches of 8626a37), run with two to four runs at a
time beside a clean-clone run. The bottom-plate switches' rows were run
again on commit 704b752, after the vss switches widened, and the arbiter's
rows at ss, 1.62 V, 125 C on the arbiter of this revision (design note
1.40). The comparator and the ramp DAC were not run again after the changes
of design notes 1.36 to 1.38, so their crossings describe the earlier
design. The calibration bench at the crossings and `make temperature` were
run on commit 9ed686f, six runs at a time, after the clean-clone run of
section 2.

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
is still above the plan's 0.3 ns.

The calibration bench calibrates at its corner's own temperature, steps the
supply and then holds the code at the far end of the temperature range. The
table below gives the runs outside CI with the corners of CI for
comparison. `make temperature` calibrates tt at both ends of the range,
slow at 125 C and fast at -40 C, and `make crossings` calibrates at
ss_hot_low and ff_hot_low. Figures outside 0.1 to 1 LSB are in bold.

| Process, supply | Calibrated at | Code | First decision (LSB) | After 0.1 V (LSB) | Held at | Held (LSB) | Run |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 C | 14 | 0.305, 0.352 | 0.211, 0.258 | 125 C | 0.680, 0.727 | CI |
| tt, 1.8 V | -40 C | 15 | 0.539, 0.539 | 0.445, 0.492 | 125 C | **1.102**, **1.102** | make temperature |
| tt, 1.8 V | 125 C | 12 | 0.258, 0.305 | 0.211, 0.211 | -40 C | 0.164, 0.164 | make temperature |
| ss, 1.62 V, high RC | -40 C | 12 | 0.914, 0.961 | 0.445, 0.445 | 125 C | 0.258, 0.305 | CI |
| ss, 1.62 V, high RC | 125 C | 13 | 0.398, 0.445 | 0.492, 0.539 | -40 C | **1.242**, **1.242** | make temperature |
| ss, 1.62 V, low RC | 125 C | 17 | 0.117, 0.164 | 0.164, 0.164 | -40 C | 0.914, 0.961 | make crossings |
| ff, 1.98 V, low RC | 125 C | 10 | 0.211, 0.258 | 0.117, 0.164 | -40 C | 0.117, 0.211 | CI |
| ff, 1.98 V, low RC | -40 C | 12 | 0.398, 0.445 | 0.211, 0.258 | 125 C | 0.773, 0.820 | make temperature |
| ff, 1.62 V, high RC | 125 C | 7 | 0.305, 0.352 | 0.492, 0.492 | -40 C | **0.023**, **0.070** | make crossings |

Every calibration ended without cal_error, and the codes at the hot
low-supply crossings (17 and 7) now lie within the aim of three codes from
either end of the range. Three moves across the range failed. Held runs at
temperatures between (the calibration bench's held channel, driven by a
script outside the repository) showed where: tt calibrated at -40 C held
0.727 and 0.773 LSB at 85 C and 0.867 LSB at 105 C, slow calibrated at
125 C held 0.352 LSB at 27 C and 0.586 LSB at -10 C, and ff at 1.62 V
calibrated at 125 C held 0.070 and 0.117 LSB at 60 C and 0.023 and 0.070 LSB
at 27 C. The reference's slope is too steep at ss and too shallow at tt and
ff, most of all at ff and low supply (design note 1.42).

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
