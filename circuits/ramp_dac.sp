* ==============================================================================
* ramp_dac.sp    Binary current DAC that charges the detector ramp
* ==============================================================================
.subckt ramp_dac ibias code0 code1 code2 code3 code4 cal_done en iout vdd vss

* ---- bias mirror -------------------------------------------------------------
xnd     ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=8.4  l=1    ad=2.436 as=2.436 pd=17.38 ps=17.38 $ 10 uA at 1.2 uA/um
xnm     pbias  ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=6.47 l=1    ad=1.876 as=1.876 pd=13.52 ps=13.52 $ 7.7 uA into ten units
xpd0    pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ diode, Iu = 0.77 uA in calibration
xpd1    pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ diode, Iu = 0.77 uA in calibration
xpd2    pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ diode, Iu = 0.77 uA in calibration
xpd3    pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ diode, Iu = 0.77 uA in calibration
xpd4    pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ diode, Iu = 0.77 uA in calibration
xpd5    pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ diode, Iu = 0.77 uA in calibration
xpd6    pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ diode, Iu = 0.77 uA in calibration
xpd7    pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ diode, Iu = 0.77 uA in calibration
xpd8    pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ diode, Iu = 0.77 uA in calibration
xpd9    pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ diode, Iu = 0.77 uA in calibration

* ---- window ratio ------------------------------------------------------------
* Two more units join the diode of ten when cal_done rises, so every current
* falls to 5/6 of the one that the search found and the window grows by
* K = 6/5. The code needs no arithmetic and cannot leave its range. For a
* threshold T from a residue r, K - 1 = ln(r / T) / (S / tau), with S the part
* of the window that scales with 1 / I. On the channel, with the drawn core
* and K = 4/3, the thresholds gave S / tau of about 8.6, 12 and 13.5 at slow,
* tt and fast (calibration bench), which for r = 4 LSB and T = 0.3 LSB asks
* 0.30, 0.21 and 0.19, so 1/5 is taken.
xpk0    pdk    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ joins the diode after calibration
xpk1    pdk    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ joins the diode after calibration
xpks    pbias  caldb  pdk    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ closes on cal_done, static
xcdn    caldb  cal_done vss  vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, static
xcdp    caldb  cal_done vdd  vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, static

* ---- base current, 20 units --------------------------------------------------
* The base stays below the smallest trip current, found at the slow corner,
* and the code spans the corners and mismatch in steps of 2 to 4%. With 26
* units the slow search ended at code 0. Units are
* lvt for drain headroom at 1.62 V, and only their drains are switched, so
* pbias sees no gate charge when the code changes.
xb0     sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb1     sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb2     sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb3     sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb4     sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb5     sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb6     sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb7     sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb8     sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb9     sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb10    sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb11    sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb12    sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb13    sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb14    sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb15    sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb16    sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb17    sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb18    sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xb19    sum    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit

* ---- bit 0, 1 unit -----------------------------------------------------------
xu0a    drn0   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit

* ---- bit 1, 2 units ----------------------------------------------------------
xu1a    drn1   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu1b    drn1   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit

* ---- bit 2, 4 units ----------------------------------------------------------
xu2a    drn2   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu2b    drn2   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu2c    drn2   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu2d    drn2   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit

* ---- bit 3, 8 units ----------------------------------------------------------
xu3a    drn3   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu3b    drn3   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu3c    drn3   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu3d    drn3   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu3e    drn3   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu3f    drn3   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu3g    drn3   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu3h    drn3   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit

* ---- bit 4, 16 units ---------------------------------------------------------
xu4a    drn4   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu4b    drn4   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu4c    drn4   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu4d    drn4   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu4e    drn4   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu4f    drn4   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu4g    drn4   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu4h    drn4   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu4i    drn4   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu4j    drn4   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu4k    drn4   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu4l    drn4   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu4m    drn4   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu4n    drn4   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu4o    drn4   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit
xu4p    drn4   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit

* ---- bit select --------------------------------------------------------------
* An unselected bit is left open at its drain. The code changes only while en
* is low, so the charge it collects goes to the dump and never to the ramp.
* Standard Vt switches, because lvt ones leak half a unit when off at fast.
xci0n   codeb0 code0  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, static
xci0p   codeb0 code0  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, static
xci1n   codeb1 code1  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, static
xci1p   codeb1 code1  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, static
xci2n   codeb2 code2  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, static
xci2p   codeb2 code2  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, static
xci3n   codeb3 code3  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, static
xci3p   codeb3 code3  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, static
xci4n   codeb4 code4  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, static
xci4p   codeb4 code4  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, static
xs0     sum    codeb0 drn0   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ 0.91 uA
xs1     sum    codeb1 drn1   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ 1.8 uA
xs2     sum    codeb2 drn2   vdd    sky130_fd_pr__pfet_01v8     w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84  ps=1.84  $ 3.6 uA
xs3     sum    codeb3 drn3   vdd    sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ 7.3 uA
xs4     sum    codeb4 drn4   vdd    sky130_fd_pr__pfet_01v8     w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62  ps=5.62  $ 15 uA

* ---- ramp steering -----------------------------------------------------------
* Standard Vt and long, so sum sits near 1 V and the switch to the ramp stays
* saturated up to the trip threshold. The two switches match, so sum sits at the
* same voltage whichever way the current goes. The dump switch is driven from
* enb through a second inverter with a slow pull-up, so that the ramp switch is
* on before the dump opens and sum never charges on its own when en rises.
xeinn   enb    en     vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ drives two small gates
xeinp   enb    en     vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ drives two small gates
xendn   end    enb    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ fast, so the dump closes soon after the trip
xendp   end    enb    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ slow, so xon is on before xoff opens as en rises
xon     iout   enb    sum    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 46 uA at most
xoff    vss    end    sum    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ matches xon

.ends ramp_dac
