* ==============================================================================
* ramp_bias.sp    Ramp DAC reference that follows the supply
* ==============================================================================
.subckt ramp_bias ibias iout vdd vss

* ---- pin current --------------------------------------------------------------
xnd     ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=8.4  l=1    ad=2.436 as=2.436 pd=17.38 ps=17.38 $ 10 uA, as the ramp DAC's own diode
xnf     sum    ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=1.26 l=1    ad=0.365 as=0.365 pd=3.1   ps=3.1   $ 1.5 uA, a third of sum at tt, ignores vdd

* ---- supply part --------------------------------------------------------------
* The gate sits at vdd and the drain near 0.5 V, so the device is in triode
* with an overdrive of about 1.3 V. Its current then rises about 2 % for every
* 10 mV of vdd at tt and more at ss, and falls with temperature through the
* mobility, as the comparator's regeneration does.
xnsa    sum    vdd    mid    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ 2.8 uA at tt, two in series as one 16 um device
xnsb    mid    vdd    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ longest length of the model bins

* ---- output mirror ----------------------------------------------------------
* Standard Vt, so sum stays near 0.55 V at tt and 0.3 V at ss.
xpd     sum    sum    vdd    vdd    sky130_fd_pr__pfet_01v8     w=5.2  l=2    ad=1.508 as=1.508 pd=10.98 ps=10.98 $ diode, 4.3 uA at tt, ratio 2.3 for 10 uA out
xpo0    iout   sum    vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ three of these, 10 uA into the DAC at tt
xpo1    iout   sum    vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpo2    iout   sum    vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

.ends ramp_bias
