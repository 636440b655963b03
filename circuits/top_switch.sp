* ==============================================================================
* top_switch.sp    top plates to vcm while tracking
* ==============================================================================
.subckt top_switch topp topn vcm trk vdd vss

* ---- clamps to vcm ---------------------------------------------------------------
* Three equal devices on one gate net, so the charge each side gets at the
* opening is the same and lands as common mode. The bridge shares its channel
* charge evenly and halves the differential resistance. Regular devices keep
* the leakage low while the plates float at the fast corner.
xmp      topp  trk  vcm   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 1.3 kOhm at 0.6 V slow, tau 2.2 ns on 1.65 pF, 14 tau in 30 ns
xmn      topn  trk  vcm   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ mirror of xmp
xmb      topp  trk  topn  vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ bridge

* ---- wire loads ------------------------------------------------------------------
cwtrk    trk   vss  3f   $ wire load, remove when drawn

.ends top_switch
