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
the sequencer as extracted by Magic; nothing is from a layout. All figures
are from one run of `.ci/run` on a clean clone of commit 7e3d748 on
2026-12-24 (8 cores, HOME empty), whose circuits, logic and channel and block benches are
those of this tree (the logic bench changed since, note 1.22). A second clean-clone run, of commit 2aec1a2 (second planted logic
fault, logic bench fix, these documents), gave the same figures in every row
and ended SIGNOFF OPEN. Rows that miss stand in signoff/pending with their figure, and
`make test` prints that list.

| Row | Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|---|
| channel_typical | sine error at tt | max 2 LSB | 0.553 |  |  | sine |
| sine_error | sine error | max 2 LSB | 0.553 | 0.891 | 0.781 | sine |
| power | total power, 8 MS/s | max 0.5 mW | 0.323 |  |  | sine |
| conversion_time | longest conversion | max 90 ns | 42.6 | 9.7 (see below) | 33.3 | conversion |
| window_low | smaller threshold, first decision | min 0.1 LSB | 0.516 | 1.328 | 0.141 | calibration |
| window_high | larger threshold, first decision | max 1.0 LSB | 0.516 | **1.359 (missed)** | 0.141 | calibration |
| window_low_mismatch | 10 mismatch samples at tt, least | min 0.1 LSB | 0.266 |  |  | calibration |
| window_high_mismatch | 10 mismatch samples at tt, greatest | max 1.0 LSB | 0.578 |  |  | calibration |
| calibration_time | reset release to cal_done | max 2 us | 1.732 | 1.732 | 1.732 | calibration |
| set_rule_bit | wrong bit set at the detector edge | max 0 | 0 | 0 | 0 | conversion |
| noise_stretch | comparator noise (.noise estimate) | max 0.35 LSB rms | 0.0475 | 0.0347 | 0.0621 | noise |
| comparator_decision | comparator, 1 LSB decision | max 1.5 ns | 0.815 | 1.069 | 0.762 | comparator_decision |
| comparator_noise | comparator noise budget | max 0.25 LSB rms | 0.0475 | 0.0347 | 0.0621 | noise |
| input_switch | 16-unit input switch | max 300 Ohm | 108 | 285 | 67.4 | switch_ron |
| dac_settling | DAC settling to 0.5 LSB | max 2 ns | 0.855 | 1.435 | 0.765 | dac_settle |
| detector_exclusive | valid and meta both asserted | max 0 | 0 | 0 | 0 | detector_race |
| detector_decides | neither valid nor meta | max 0 | 0 | 0 | 0 | detector_race |
| logic_bench | logic bench failures | max 0 | 0 |  |  | logic |
| logic_reset | unknown outputs after reset | max 0 | 0 |  |  | logic |

The rows of the behavioural model (sndr, sndr_mismatch, agreement, the stretch
SNDR) and of the OpenROAD flow are not built yet and stand in
signoff/pending. window_high misses at slow: the search for the 4 LSB
residue reaches code 31 there, calibration ends with cal_error, and the
scaled window is too short (design notes 1.19 and 1.21). Because of that
threshold, every input of the conversion bench at slow, including those 1.1
to 1.2 LSB above the trip point, ends at the first decision with code 512, so
the 9.7 ns at slow is not the time of a full conversion; the longest full
conversion at slow, with the detector off, took 66.9 ns in the same run.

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

Unless a row names another, the figures below are from the clean-clone run of
`.ci/run` named in section 2 (schematic, commit 7e3d748). CPU times are
ngspice's "Total analysis time" as each run logged it.

| Measurement | tt | slow | fast | Run |
|---|---|---|---|---|
| CPU minutes a simulated microsecond, channel (sine bench, 4.15 us) | 13.3 | 11.9 | 11.9 | sine |
| CPU minutes a simulated microsecond, searches cut short (calibration bench, 5.115 us) | 7.3 | 5.9 | 7.7 | calibration |
| comparator tau (t = t0 + tau ln(1 V / x)) | 48.2 ps | 84.1 ps | 41.7 ps | comparator_decision |
| comparator t0 | 0.518 ns | 0.547 ns | 0.505 ns | comparator_decision |
| detector window at codes 0, 16 and 31 | 1.397, 0.889, 0.786 ns | 2.087, 1.324, 1.190 ns | 1.064, 0.694, 0.611 ns | detector_window, `signoff sim` of this tree (ramp DAC and detector alone) |
| the same in units of tau | 29.0, 18.5, 16.3 | 24.8, 15.7, 14.2 | 25.5, 16.7, 14.7 | from the two rows above |
| fixed part of the window (a + b / (10 + code) through codes 0 and 31) | 0.59 ns | 0.90 ns | 0.46 ns | from the detector_window figures |
| calibrated ramp code (cal_error) | 9 (0) | 21 (1) | 3 (0) | calibration |
| calibrated ramp code, 10 mismatch samples | 5 to 11 (all 0) |  |  | calibration |
| comparator trip point, 10 mismatch samples | -1.43 to +1.90 LSB (about 1.2 LSB rms) |  |  | calibration (trip_lsb) |
| first-decision thresholds, lower and upper side | 0.516, 0.516 LSB | 1.328, 1.359 LSB | 0.141, 0.141 LSB | calibration |
| calibration done after reset release | 1.732 us | 1.732 us | 1.732 us | calibration |
| CPU time, sine bench | 55 min | 49 min | 49 min | sine |
| CPU time, conversion bench | 43 min | 39 min | 48 min | conversion |
| CPU time, calibration bench | 37 min | 30 min | 40 min | calibration; the ten samples took 29 to 39 min each |
| CPU time of the block benches, three corners together | comparator_decision 1.4 min, noise 0.2 min, detector_race 11.5 min, dac_settle 10.2 min, switch_ron 0.1 min | | | `signoff sim` of commit 2aec1a2 under /usr/bin/time (user and system time) |
| CPU time, logic bench | 0.1 s | | | benches/logic.sh under /usr/bin/time |
| whole `.ci/run` | 110 min wall on 8 cores; 729 CPU min in ngspice | | | `.ci/run` of 7e3d748, 10:16 to 12:06 |
| whole `.ci/run`, with a sweep and block runs beside it | 124 min wall on 8 cores; 839 CPU min in ngspice | | | `.ci/run` of 2aec1a2, 16:48 to 18:53 |

The channel costs far more than the 2 CPU minutes a simulated microsecond
that the plan assumed (X below 2, so that the configuration ends in 30 minutes
on 8 cores), because every decision moves the comparator, detector, sequencer
and DAC at once, so ngspice keeps steps of about 25 ps through a whole
conversion (about 1400 time points a conversion period at tt, sine bench).
Device evaluation takes 2566 of the 3306 s of that run ("Matrix load time"),
and the 33 flip-flops of the sequencer hold 928 of its 1160 transistors
(counted in the kit cell netlists of that run). With X near 13 the run
takes about 110 minutes on 8 cores, and a machine with fewer cores takes
proportionally longer. The searches cut their conversions short with a second
clock edge, and the LSB-decision thresholds are a sweep outside CI
(`make last-decision`).

`make last-decision` was run at tt alone (`signoff sim` of commit 2aec1a2,
schematic, 74 CPU minutes for 5.24 us while the clean-clone run shared the
machine). The 512 to 513 transition lay 1.26 LSB above zero input, and the
detector fired on the LSB decision from 0.0875 to 0.175 LSB on each side of
it (three-step brackets), against 0.52 LSB on the first decision at tt. Its
bracket is too wide to settle the 0.1 LSB limit, and slow and fast have not
been run, so that case stays open.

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
