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

RESULTS_TABLE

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

MEASUREMENTS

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
