* ==============================================================================
* ramp_bias.sp    Ramp DAC reference that follows supply and temperature
* ==============================================================================
.subckt ramp_bias ibias iout vdd vss

* ---- pin share ----------------------------------------------------------------
xnd     ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=8.4  l=1    ad=2.436 as=2.436 pd=17.38 ps=17.38 $ 10 uA, as the ramp DAC's own diode
xnf     sum    ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ 0.5 uA at tt, the flat share that sets the slope

* ---- supply and temperature part ----------------------------------------------
* The gates of the long devices sit at vdd, so their current falls with
* temperature through the mobility and rises with vdd, as the comparator's
* speed does. xnb under them has its gate at vdd / 2, near the comparator's
* metastable point, and so little overdrive at ss that it limits the stack
* there: at ss the stack then follows a device near threshold, whose current
* hardly falls as the die warms, and the window needs the least slope. At tt
* and ff it is well on and the long devices set the current.
xnsa    sum    vdd    mid    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ 3.3 uA at tt, two in series as one 16 um device
xnsb    mid    vdd    low    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ longest length of the model bins
xnb     low    half   vss    vss    sky130_fd_pr__nfet_01v8     w=0.8  l=1    ad=0.232 as=0.232 pd=2.18  ps=2.18  $ limits at ss only; 0.7 or 0.9 um moves the ss slope by 8%

* ---- half supply ----------------------------------------------------------------
* Two equal lvt diodes, each in a well tied to its own source, so half sits at
* vdd / 2 at every corner. They pass 36 nA at ss and -40 C, which still
* settles the node within 0.1 us.
xdvt    half   half   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ upper diode, 0.25 uA at tt
xdvb    vss    vss    half   half   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ lower diode, the same device

* ---- output mirror ----------------------------------------------------------
* lvt and wide, so sum sits 0.33 to 0.75 V below vdd over the corners and
* -40 to 125 C, and the long devices keep most of the supply. A standard Vt
* diode held sum 1.1 to 1.3 V below vdd at tt, where the long devices'
* current rose with the drain voltage as the die warmed and cancelled most of
* the slope.
xpd0    sum    sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58 $ diode, 3.8 uA in 4 units at tt
xpd1    sum    sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpd2    sum    sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpd3    sum    sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpo0    iout   sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58 $ 11 units, 10.3 uA into the ramp DAC at tt
xpo1    iout   sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpo2    iout   sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpo3    iout   sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpo4    iout   sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpo5    iout   sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpo6    iout   sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpo7    iout   sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpo8    iout   sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpo9    iout   sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpo10   iout   sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

.ends ramp_bias
