======================
ovemeta design notes
======================

1 Design failures
=================

Each failure met while the channel was designed is kept below with its
cause and its fix. Figures are from schematic simulations at the corner named.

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
