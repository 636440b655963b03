* ==============================================================================
* ramp_bias.sp    Ramp DAC reference that follows supply and temperature
* ==============================================================================
.subckt ramp_bias ibias iout vdd vss

* ---- pin share ----------------------------------------------------------------
xnd     ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=8.4  l=1    ad=2.436 as=2.436 pd=17.38 ps=17.38 $ 10 uA, as the ramp DAC's own diode
xnf     sum    ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=0.8  l=1    ad=0.232 as=0.232 pd=2.18  ps=2.18  $ 0.9 uA at tt, the flat share that sets the slope

* ---- supply and temperature part ----------------------------------------------
* The gates sit at vdd, so the current falls with temperature through the
* mobility and rises with vdd, as the comparator's speed does. The pin share
* does not move, so it weighs most at ss and hot, where these devices carry
* least and the window needs the least slope.
xnsa    sum    vdd    mid    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ 3.5 uA at tt, two in series as one 16 um device
xnsb    mid    vdd    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ longest length of the model bins

* ---- output mirror ----------------------------------------------------------
* lvt and wide, so sum sits 0.35 to 0.74 V below vdd and the upper long device
* stays saturated. A standard Vt diode held sum 1.1 to 1.3 V below vdd at tt,
* where the long devices' current rose with the drain voltage as the die
* warmed and cancelled most of the slope.
xpd0    sum    sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58 $ diode, 4.4 uA in 5 units at tt
xpd1    sum    sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpd2    sum    sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpd3    sum    sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpd4    sum    sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpo0    iout   sum    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58 $ 11 units, 10 uA into the ramp DAC at tt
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
