# ovemeta

ovemeta is one channel of a 10-bit asynchronous SAR ADC for the I/Q baseband
of a radio receiver, on SKY130 at 1.8 V and 8 MS/s. Every conversion ends in
bounded time by the metastable-then-set technique: a detector times each
comparator decision against a current-charged ramp, and when the ramp wins,
the bit being resolved is set to 1, the lower bits to 0 and the conversion
ends. A start-up calibration sets the 5-bit ramp current code so that the
window tracks the comparator's own speed. The reference (1.2 V), the common
mode (0.6 V), the clock and the 10 uA bias come from outside. Differential
full scale is 2.4 Vpp, so one LSB is 2.34 mV.

## 1 Block diagram

```
 vinp, vinn --> dac_switch x20 --> dac_array P/N --> topp, topn --> comparator --> outn, flag
                 ^ smp, up, dn        ^ top_switch (trk)                              |
 clk, rst_n --> sequencer (63 sky130_fd_sc_hd cells) <-- valid, meta <-- detector <---+
                 ^ res_pos, res_neg, cal_done                ^ ramp current
 calibration (SystemVerilog, d_cosim) --code[4:0]--> ramp_dac <-- ibias
                 ^ done, meta
```

The capacitive DAC is differential with tri-level switching and bottom-plate
sampling: 16, 8, 4, 2 and 1 units of 50 fF for bits 8 to 4 and a C-2C ladder
for bits 3 to 0. The comparator is a StrongARM with a pfet_01v8_lvt input
pair, an SR latch and a symmetric ready flag. The detector arbitrates the
flag against the ramp crossing and gives exactly one of valid and meta, and
the sequencer acts only on those.

## 2 Results

The table below gives the figures of the signed-off rows and of the block
budgets at the three corners of the locked limits (tt: 1.8 V, 27 C; slow: ss,
1.62 V, -40 C; fast: ff, 1.98 V, 125 C). Every figure comes from a schematic
simulation with junction areas and estimated wire loads, and the kit cells of
the sequencer as extracted by Magic. The run that made each figure is named
in the last column. Rows that miss stand in signoff/pending with their
figure, and `make test` prints that list.

Sine, block and logic figures come from the clean-clone run of `.ci/run`
on 2026-12-24 (sine post-processed by benches/sine_post.py from its raw
files), and block figures from `signoff sim` of the same commit. The
conversion and calibration runs of that clean clone were lost (memory ran out
with other runs on the machine, and the calibration bench then had a
measurement fault, since fixed). Their figures here are read from the
conversions logged by `signoff sim` runs of commit a726332 at each corner
(build/signoff/calcorners and convcorners), whose searches had not finished
when this was written, so thresholds are the last bracket and "so far" means
the conversions done. The ten mismatch samples of the calibration rows have
not completed a run.

| Row | Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|---|
| channel_typical | sine error at tt | max 2 LSB | 0.556 |  |  | sine |
| sine_error | sine error | max 2 LSB | 0.556 | 0.542 | 0.781 | sine |
| power | total power, 8 MS/s | max 0.5 mW | 0.327 |  |  | sine |
| conversion_time | longest conversion | max 90 ns | 42.7 | 66.9 | 33.4 | conversion (partial run, see below) |
| window_low | smaller threshold, first decision | min 0.1 LSB | about 0.56 | under 0.03 (missed) | about 0.16 | calibration (partial run, see below) |
| window_high | larger threshold, first decision | max 1.0 LSB | about 0.58 | about 0.08 | about 0.17 | calibration (partial run, see below) |
| calibration_time | reset release to cal_done | max 2 us | 1.73 | 1.73 | 1.73 | sine (cal_done at 1.834 us, release at 102 ns) |
| set_rule_bit | wrong bit set at the detector edge | max 0 | 0 so far | 0 so far | 0 so far | conversion (partial run, see below) |
| noise_stretch | comparator noise (.noise estimate) | max 0.35 LSB rms | 0.0475 | 0.0347 | 0.0621 | noise |
| comparator_decision | comparator, 1 LSB decision | max 1.5 ns | 0.815 | 1.07 | 0.762 | comparator_decision |
| input_switch | 16-unit input switch | max 300 Ohm | 108 | 285 | 67.4 | switch_ron |
| dac_settling | DAC settling to 0.5 LSB | max 2 ns | 0.855 | 1.44 | 0.765 | dac_settle |
| detector_exclusive | valid and meta both asserted | max 0 | 0 | 0 | 0 | detector_race |
| detector_decides | neither valid nor meta | max 0 | 0 | 0 | 0 | detector_race |
| logic_bench | logic bench failures | max 0 | 0 |  |  | logic |
| logic_reset | unknown outputs after reset | max 0 | 0 |  |  | logic |


## 3 Commands

The project needs ngspice 45 with d_cosim and its vlnggen script, Verilator,
Icarus Verilog, Python 3 with NumPy, and `signoff`, the project's sign-off
command, which is installed on the machine. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that
every failing item is on the pending list, so the design is not signed off. Python packages are installed from
requirements.txt, which includes spicelib, a maintained reader of ngspice raw
files.

| Command | What it does |
|---|---|
| `make sine` | builds the calibration library and converts a 16-sample sine at tt (`signoff sim`) |
| `make test` | pytest of the measurement code, `signoff run` on signoff/ovemeta.toml, and the pending list |

`.ci/run` installs the Python packages and calls `make test`.

## 4 Measurements for the next step

The figures below are from the schematic runs named with them.

| Measurement | tt | slow | fast | Run |
|---|---|---|---|---|
| wall time of the sine bench (4.15 us simulated) | 74 min | 76 min | 71 min | `.ci/run`, ngspice "Total elapsed time", with more runs than cores |
| CPU minutes a simulated microsecond, sine bench | about 13 | about 13 | about 13 | same runs, CPU time read with ps (53 min at 4.15 us, tt) |
| CPU minutes for one conversion of ten decisions | 1.7 | not measured | not measured | first conversion bench run, tt |
| comparator tau | 48.2 ps | 84.1 ps | 41.7 ps | comparator_decision |
| comparator t0 (t = t0 + tau ln(1 V / x)) | 0.518 ns | 0.547 ns | 0.505 ns | comparator_decision |
| detector window at code 16 | 1.04 ns | 1.60 ns | 0.77 ns | detector_window |
| window at code 16 in units of tau | 21.5 | 19.0 | 18.4 | from the two rows above |
| window step a code at code 16 (estimate) | 0.37 tau | 0.21 tau | 0.85 tau | tools/window_tables.py |
| calibration done after reset release | 1.73 us | 1.73 us | 1.73 us | sine bench (cal_done at 1.834 us, rst_n released at 102 ns) |
| cal_error after calibration | 0 | 1 | 0 | sine bench |
| first-decision thresholds, lower and upper side | 0.56, 0.58 LSB | under 0.03, 0.08 LSB | 0.16, 0.17 LSB | calibration, partial runs |
| calibrated ramp code | not yet printed | not yet printed | not yet printed | calibration bench prints ramp_code |
| CPU time of the whole CI run | not complete | | | see the closing paragraph |

The channel costs far more than the 2 CPU minutes a simulated microsecond
that the plan assumed, because every decision moves the comparator, detector,
sequencer and DAC at once, so ngspice keeps steps of about 25 ps through a
whole conversion (1600 time points a conversion at tt). The searches therefore
cut their conversions short with a second clock edge, and the LSB-decision
thresholds are a sweep outside CI (`make last-decision`), which has not
completed a run yet. A whole `make test`, with ten mismatch samples of the
calibration bench, is estimated at 100 minutes on 8 cores.


## 5 Repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block, the sequencer and the channel top |
| benches/ | ngspice decks, the channel bench fixture and the bench controllers |
| rtl/ | calibration logic in SystemVerilog and its d_cosim wrapper |
| measure/ | Python measurements: raw files, sine fit, searches, the libngspice session |
| tools/ | gm/ID, switch and window table generators with their tables |
| signoff/ | the locked limits (copied unchanged), the configuration and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/ (planted faults among them) |
| doc/ | design review table and design notes |
