* ==============================================================================
* dac_switch.sp    tri-level bottom-plate switch with its gate drivers
* ==============================================================================
.subckt dac_switch bot vin vrefp vcm smp up dn vdd vss params: k=1

* Widths scale with the weight k (units of 50 fF), so every bottom plate has the
* same RC. Resistances below are for k = 16 at slow, from tools/tables/ron_slow.csv.
* The small offsets on w_in and w_cm hold the RC at k = 1, whose narrow devices
* fall in model bins with about 20 % more resistance per width.
.param w_in_n   = {2*k + 0.4}
.param w_in_p   = {4*k + 0.8}
.param w_ref    = {max(0.42, 3.5*k)}
.param w_gnd    = {max(0.42, 0.65*k)}
.param w_cm     = {0.6*k + 0.3}
.param w_smp_p  = {max(0.42, 0.5*k)}
.param w_smp_n  = {max(0.42, 0.25*k)}
.param w_up_p   = {max(0.42, 0.35*k)}
.param w_up_n   = {max(0.42, 0.175*k)}
.param w_hold_p = {max(0.42, 0.25*k)}
.param w_hold_n = {max(0.42, 0.0625*k)}

* ---- input transmission gate --------------------------------------------------
* The PMOS well sits at vrefp, not vdd, to cut its body effect near 0.9 V, where
* both halves are close to threshold at slow. No switched node rises above vrefp,
* so the junctions stay reversed.
xmin    vin   smp   bot   vss   sky130_fd_pr__nfet_01v8_lvt w={w_in_n} l=0.15 ad={0.29*w_in_n} as={0.29*w_in_n} pd={2*(w_in_n+0.29)} ps={2*(w_in_n+0.29)}   $ 2k um, with the PMOS 285 Ohm peak at 0.865 V
xmip    vin   smpb  bot   vrefp sky130_fd_pr__pfet_01v8_lvt w={w_in_p} l=0.35 ad={0.29*w_in_p} as={0.29*w_in_p} pd={2*(w_in_p+0.29)} ps={2*(w_in_p+0.29)}   $ 4k um, 2:1 over the NMOS for the least gate area

* ---- reference paths ------------------------------------------------------------
* The rising side set the settling at slow, so the vrefp path has 200 Ohm, not
* 300. The NMOS paths lose mobility when hot and are sized for 300 Ohm at ss,
* 1.62 V, 125 C, but the vss path is wider still. The comparator's common-mode
* kick reaches every bottom plate, and at fast a softer vss path left the down
* plates 4 mV above the up plates, which later decisions about mid-scale saw
* as 0.7 LSB. The comparator now cancels most of that kick at its inputs, and
* this width was kept without a run at the earlier one.
xmref   bot   upb   vrefp vrefp sky130_fd_pr__pfet_01v8     w={w_ref}  l=0.15 ad={0.29*w_ref} as={0.29*w_ref} pd={2*(w_ref+0.29)} ps={2*(w_ref+0.29)}         $ 3.5k um, 10.9 kOhm um at 1.2 V, 198 Ohm
xmgnd   bot   dng   vss   vss   sky130_fd_pr__nfet_01v8     w={w_gnd}  l=0.15 ad={0.29*w_gnd} as={0.29*w_gnd} pd={2*(w_gnd+0.29)} ps={2*(w_gnd+0.29)}         $ 0.65k um, 740 Ohm um at 0 V, 71 Ohm at slow

* A pfet_01v8 of equal width would add at most 0.7 % (fast) to the conductance
* at 0.6 V, so the vcm path is this NMOS alone.
xmcm    bot   hold  vcm   vss   sky130_fd_pr__nfet_01v8_lvt w={w_cm}   l=0.15 ad={0.29*w_cm} as={0.29*w_cm} pd={2*(w_cm+0.29)} ps={2*(w_cm+0.29)}             $ 0.6k um, 1.76 kOhm um at 0.6 V, 178 Ohm

* ---- gate drivers ---------------------------------------------------------------
xsmpp   smpb  smp   vdd   vdd   sky130_fd_pr__pfet_01v8     w={w_smp_p} l=0.15 ad={0.29*w_smp_p} as={0.29*w_smp_p} pd={2*(w_smp_p+0.29)} ps={2*(w_smp_p+0.29)}   $ fanout 13, harmless once top_switch is open
xsmpn   smpb  smp   vss   vss   sky130_fd_pr__nfet_01v8     w={w_smp_n} l=0.15 ad={0.29*w_smp_n} as={0.29*w_smp_n} pd={2*(w_smp_n+0.29)} ps={2*(w_smp_n+0.29)}
* smp overrides up and dn, because the bit registers keep the last result
* (and so up or dn) while the input is tracked.
* upb = nand(up, smpb)
xupp    upb   up    vdd   vdd   sky130_fd_pr__pfet_01v8     w={w_up_p}  l=0.15 ad={0.29*w_up_p} as={0.29*w_up_p} pd={2*(w_up_p+0.29)} ps={2*(w_up_p+0.29)}         $ fanout 7 into the vrefp PMOS
xupps   upb   smpb  vdd   vdd   sky130_fd_pr__pfet_01v8     w={w_up_p}  l=0.15 ad={0.29*w_up_p} as={0.29*w_up_p} pd={2*(w_up_p+0.29)} ps={2*(w_up_p+0.29)}
xupn    upb   up    upm   vss   sky130_fd_pr__nfet_01v8     w={2*w_up_n} l=0.15 ad={0.58*w_up_n} as={0.58*w_up_n} pd={2*(2*w_up_n+0.29)} ps={2*(2*w_up_n+0.29)}   $ doubled for the series stack
xupns   upm   smpb  vss   vss   sky130_fd_pr__nfet_01v8     w={2*w_up_n} l=0.15 ad={0.58*w_up_n} as={0.58*w_up_n} pd={2*(2*w_up_n+0.29)} ps={2*(2*w_up_n+0.29)}

* dng = and(dn, smpb)
xdnap   dnb   dn    vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42      l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                                                     $ minimum, drives one inverter
xdnaps  dnb   smpb  vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.42      l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdnan   dnb   dn    dnm   vss   sky130_fd_pr__nfet_01v8     w=0.42      l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdnans  dnm   smpb  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42      l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdngp   dng   dnb   vdd   vdd   sky130_fd_pr__pfet_01v8     w={w_up_p}  l=0.15 ad={0.29*w_up_p} as={0.29*w_up_p} pd={2*(w_up_p+0.29)} ps={2*(w_up_p+0.29)}         $ same drive as the up inverter
xdngn   dng   dnb   vss   vss   sky130_fd_pr__nfet_01v8     w={w_up_n}  l=0.15 ad={0.29*w_up_n} as={0.29*w_up_n} pd={2*(w_up_n+0.29)} ps={2*(w_up_n+0.29)}

* hold = nor(smp, up, dn)
xholdp1 hold1 smp   vdd   vdd   sky130_fd_pr__pfet_01v8     w={w_hold_p} l=0.15 ad={0.29*w_hold_p} as={0.29*w_hold_p} pd={2*(w_hold_p+0.29)} ps={2*(w_hold_p+0.29)}
xholdp2 hold2 up    hold1 vdd   sky130_fd_pr__pfet_01v8     w={w_hold_p} l=0.15 ad={0.29*w_hold_p} as={0.29*w_hold_p} pd={2*(w_hold_p+0.29)} ps={2*(w_hold_p+0.29)}
xholdp3 hold  dn    hold2 vdd   sky130_fd_pr__pfet_01v8     w={w_hold_p} l=0.15 ad={0.29*w_hold_p} as={0.29*w_hold_p} pd={2*(w_hold_p+0.29)} ps={2*(w_hold_p+0.29)}
xholdn1 hold  smp   vss   vss   sky130_fd_pr__nfet_01v8     w={w_hold_n} l=0.15 ad={0.29*w_hold_n} as={0.29*w_hold_n} pd={2*(w_hold_n+0.29)} ps={2*(w_hold_n+0.29)}
xholdn2 hold  up    vss   vss   sky130_fd_pr__nfet_01v8     w={w_hold_n} l=0.15 ad={0.29*w_hold_n} as={0.29*w_hold_n} pd={2*(w_hold_n+0.29)} ps={2*(w_hold_n+0.29)}
xholdn3 hold  dn    vss   vss   sky130_fd_pr__nfet_01v8     w={w_hold_n} l=0.15 ad={0.29*w_hold_n} as={0.29*w_hold_n} pd={2*(w_hold_n+0.29)} ps={2*(w_hold_n+0.29)}

* ---- wire loads -----------------------------------------------------------------
cwsmpb  smpb  vss   {2e-15 + 0.2e-15*k}   $ wire load, remove when drawn
cwupb   upb   vss   {1e-15 + 0.1e-15*k}   $ wire load, remove when drawn
cwhold  hold  vss   {1e-15 + 0.1e-15*k}   $ wire load, remove when drawn

.ends dac_switch
