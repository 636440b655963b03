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
 calibration (SystemVerilog, d_cosim) --code[4:0]--> ramp_dac <-- ibias
                 ^ done, meta
```

The capacitive DAC is differential with tri-level switching and bottom-plate
sampling: 16, 8, 4, 2 and 1 units of 50 fF for bits 8 to 4 and a C-2C ladder
for bits 3 to 0. The comparator is a StrongARM with a pfet_01v8_lvt input
pair, an SR latch and a symmetric ready flag; its tail is clamped in reset,
so every decision starts from the same state. The detector starts its ramp
when the common mode of the comparator's integration nodes (xp, xn) reaches
its sense threshold, races it through a copy of the comparator's output stage
against the flag, and gives exactly one of valid and meta. The sequencer, of
set-reset latches, acts only on those. The comparator, the detector and the
ramp DAC are drawn (layout/), and every bench simulates their extraction.

## 2 Results

The table below gives every row of signoff/ovemeta.toml and
signoff/core.toml at the three corners of the locked limits (tt: 1.8 V,
27 C; slow: ss, 1.62 V, -40 C; fast: ff, 1.98 V, 125 C). All figures come
from one clean-clone run of `.ci/run` of commit 4874165 on 2026-12-25
(8 cores, HOME empty). The channel benches (sine, conversion, calibration,
last_decision) simulate the extracted comparator, detector and ramp DAC, the
schematic DAC, switches and decaps, and the kit cells of the sequencer as
extracted by Magic; signoff labels these "schematic", because not every block
is drawn. The block benches of signoff/core.toml simulate each drawn block's
capacitance extraction alone. Missed figures are in bold, and each stands in
signoff/pending with its reason.

| Row | Figure | Limit | tt | slow | fast | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| channel_typical | sine error at tt | max 2 LSB | 0.160 |  |  | sine | channel |
| sine_error | sine error | max 2 LSB | 0.160 | 0.900 | 0.796 | sine | channel |
| power | total power, 8 MS/s | max 0.5 mW | 0.400 | (0.269) | (0.604) | sine | channel |
| conversion_time | longest conversion | max 90 ns | 43.3 | 57.9 | 33.5 | conversion | channel |
| window_low | smaller threshold, first decision | min 0.1 LSB | 0.398 | 0.586 | 0.258 | calibration | channel |
| window_high | larger threshold, first decision | max 1 LSB | 0.398 | 0.633 | 0.258 | calibration | channel |
| window_low_mismatch | least of 10 samples at tt, first decision | min 0.1 LSB | 0.211 |  |  | calibration | channel |
| window_high_mismatch | greatest of 10 samples at tt, first decision | max 1 LSB | 0.539 |  |  | calibration | channel |
| calibration_time | reset release to cal_done | max 2 us | 1.732 | 1.732 | 1.732 | calibration | channel |
| set_rule_bit | codes more than a step from ideal near the detector edge | max 0 | 0 | 0 | 0 | conversion | channel |
| code_511_width | width of code 511 | 0.5 to 1.5 LSB | 1.086 | 0.964 | 1.208 | conversion | channel |
| code_512_width | width of code 512 | 0.5 to 1.5 LSB | 1.086 | 0.964 | 1.208 | conversion | channel |
| last_window_low | smaller threshold, LSB decision | min 0.1 LSB | **none** | **none** | **none** | last_decision | channel |
| last_window_high | larger threshold, LSB decision | max 1 LSB | **none** | **none** | **none** | last_decision | channel |
| drift_window_low | smaller first-decision threshold after a 0.1 V step | min 0.1 LSB | **none** | **0.023** | 0.680 | calibration | channel |
| drift_window_high | larger first-decision threshold after a 0.1 V step | max 1 LSB | **none** | 0.070 | 0.680 | calibration | channel |
| noise_stretch, comparator_noise | comparator noise (.noise estimate) | max 0.35, 0.25 LSB rms | 0.0446 | 0.0331 | 0.0576 | noise | comparator extracted |
| comparator_decision, decision_1lsb | comparator, 1 LSB decision | max 1.5 ns | 0.773 | 1.191 | 0.679 | comparator_decision | extracted |
| comparator_first_decision | first against later decision, 1 LSB | within 0.3 tau | -0.008 | 0.001 | -0.026 | comparator_decision | extracted |
| detector_exclusive, arbiter_exclusive | valid and meta both asserted | max 0 | 0 | 0 | 0 | detector_race | extracted |
| detector_decides, arbiter_decides | neither valid nor meta | max 0 | 0 | 0 | 0 | detector_race | extracted |
| detector_timeout | stalled decisions, of two, ended by meta | min 2 | 2 | 2 | 2 | detector_race | extracted |
| ramp_steps, ramp_monotonic | largest ramp code step error | max 0.5 units | 0.037 | 0.181 | 0.051 | ramp_steps | extracted |
| input_switch | 16-unit input switch | max 300 Ohm | 108 | 285 | 67.4 | switch_ron | schematic |
| dac_settling | DAC settling to 0.5 LSB | max 2 ns | 0.705 | 1.485 | 0.455 | dac_settle | schematic |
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
ended that decision. They still give no figure. At tt the LSB decision fired
0.55 LSB above the transition, which lay 0.7 LSB above its ideal place, at
slow bit 1 fired within the search span, with a threshold near the first
decision's, and at fast the transition lay above the search bracket (design
notes 1.33 and 1.36). Two faults of the later decisions were found and
mended in this revision: the ramp started higher after the short reset
between decisions, and the comparator's common-mode kick reached the two DAC
sides unequally through the bottom-plate switches. Since then the set rule
gave no code error and codes 511 and 512 stay within 0.5 to 1.5 LSB at every
corner, where slow and fast had failed in the run of commit 8626a37 (one and
three code errors, codes 0.48 LSB wide at fast). The kick still moves the LSB
decision's residue by about 0.6 LSB on the 640 path, whose bit states do not
cancel as those of the 512 path do, and this is the late transition above.

The calibrated ramp codes were 15, 5 and 15 at tt, slow and fast, and 12 to
16 over the ten samples at tt, with cal_error low in every run. The window
ratio K is 6/5: the ramp DAC's diode of ten units is joined by two more when
cal_done rises, and ramp_steps measured 1.19, 1.16 and 1.19 on the drawn DAC.

The window follows the supply far more than the comparator does (design note
1.32). A step of -0.1 V after calibration left the detector firing 1.48 LSB
from the trip point at tt, a step of +0.1 V at slow moved the thresholds from
0.59 and 0.63 to 0.023 and 0.070 LSB, and at fast -0.1 V moved both from
0.26 to 0.68 LSB. One calibration therefore covers a supply drift of a few tens of
millivolts only, an estimate from these three steps and not a measured
figure, and a recalibration is a pulse of rst_n. For temperature, the calibrated
code at ss and 1.62 V was 5 at -40 C and 2 at 125 C (crossings of the earlier
design below), a
current change of about 13% over 165 C. With the effective S / tau of about
8.6 at slow, a calibration that is left in place moves the thresholds by a
factor of about 1.3 for 40 C of drift, upwards when the die heats. This is
an estimate from the calibrated codes, not a run with a temperature step.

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
result of the CI run of section 2 (0.160 LSB, 0.400 mW) in 49 minutes of wall
time and 37 CPU minutes, far above the 10-minute aim. It then ended with exit
status 2, because the sine bench's agreement row has no figure until the
behavioural model is built.

## 4 Simulation cost

ngspice lowers trtol from 7 to 1 whenever an XSPICE instance is present,
and one adc_bridge alone holds the step as the whole co-simulated logic does
(design note 1.23). trtol 7 gave wrong codes and trtol 3 moved the window
thresholds, so every channel bench sets trtol 1 explicitly, and the cost came
down through the sequencer (1160 to 690 transistors) and through searches
that end right after the decision that they probe. The sine bench of the
first cut took 1440 to 1580 accepted time points a conversion period at tt.
In the run of section 2 it took 1285 to 1571 a conversion period, and 314 to
353 a period during the calibration trials, which end after their first
decision. The table gives the time that each run logged ("Total elapsed
time"), with every core of the machine busy. For a one-thread run that holds
a core, it is close to its CPU time.

| Bench | Runs | CPU minutes a run | CPU minutes in all |
|---|---|---|---|
| sine | tt, slow, fast | 36.1, 35.1, 34.4 | 105.5 |
| conversion | tt, slow, fast | 37.2, 36.8, 38.5 | 112.5 |
| calibration | tt, slow, fast | 22.6, 26.3, 23.2 | 72.1 |
| calibration | 10 samples at tt | 13.5 to 15.8 | 143.9 |
| last_decision | tt, slow, fast (each stopped at its failed search) | 20.6, 20.0, 11.7 | 52.3 |
| block benches, logic, drawn core (DRC, LVS, extraction, faults) | | | about 30 |

The whole `.ci/run` took 71 minutes of wall time on 8 cores (13:35 to
14:46) and 516 CPU minutes (user time of its process tree), with no other
simulation on the machine. signoff started the last_decision runs after the
ten samples, so they ended the run on three cores. The signoff target runs
the core's configuration with two workers beside the channel's, where it
fills cores that the channel's last runs leave idle. The run is above the
60-minute bar and the 30-minute aim of the plan, and a last-decision search
that runs to its end would add an estimated 15 to 20 CPU minutes a corner.

Gear integration took half as many points again as the trapezoidal rule,
and trtol 2 saved a fifth of the points but moved the lower first-decision
threshold at tt from 0.398 to 0.258 LSB. A run with reltol tightened fourfold
put the upper threshold near 0.49 LSB against 0.398, so the window figures
carry about 0.1 LSB of numerical error at the project's tolerances (design
note 1.37).

## 5 Sweeps outside CI

The sweeps run the commands of `make crossings` and `make mismatch` on the
design of commit 448bbbc (circuits and benches of 8626a37), with two to four
runs at a time beside a clean-clone run and each other. They were not
repeated after the ramp DAC's steering and the DAC's vss switches changed
(design note 1.36), so they describe the earlier design.

The crossings ran each block's shortest bench at ss, 1.62 V, 125 C
(ss_hot_low), ff, 1.62 V, 125 C (ff_hot_low), ff, 1.98 V, -40 C
(ff_cold_high), sf and fs, with the passives at the opposite corner to the
transistors where these lean one way.

| Row | ss_hot_low | ff_hot_low | ff_cold_high | sf | fs |
|---|---|---|---|---|---|
| comparator_decision (ns) | 1.128 | 0.874 | 0.542 | 0.819 | 0.777 |
| detector_exclusive | 0 | 0 | 0 | 0 | 0 |
| detector_decides (undecided cases) | **1** | 0 | 0 | 0 | 0 |
| arbiter worst resolution (ps) | 809 | 562 | 233 | 422 | 365 |
| detector_timeout | 2 | 2 | 2 | 2 | 2 |
| ramp_steps (units) | 0.091 | 0.086 | 0.044 | 0.047 | 0.043 |
| input_switch (Ohm) | 173 | 119 | 55 | 117 | 105 |
| dac_settling (ns) | 1.455 | 1.105 | 0.915 | 1.005 | 0.665 |

The detector left one near-tie case undecided at ss_hot_low (design note
1.34); it is listed in signoff/pending. The calibration bench at the two hot
low-supply crossings ended without cal_error at code 2, below the aim of
three codes from the end of the range, with first-decision thresholds of
0.117 and 0.117 LSB at ss_hot_low and 0.305 and 0.305 LSB at ff_hot_low.
After a step of +0.1 V they were 0.023 LSB (ss_hot_low) and 0.070 and
0.117 LSB (ff_hot_low).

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
| comparator | 949 um2 | layout/comparator.png |
| detector | 839 um2 | layout/detector.png |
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
