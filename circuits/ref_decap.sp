* ==============================================================================
* ref_decap.sp    on-chip decoupling of vrefp and vcm
* ==============================================================================
.subckt ref_decap vrefp vcm vss

* Each plate is 28.85 um square, 1.68 pF at nominal, m3 side on vss.
* Behind the 10 Ohm source a larger vrefp cap lowers the droop but slows its
* recovery. At fast, 5 pF gives 16 mV settling in 0.67 ns, while 20 pF gives
* 10 mV in 0.91 ns, nearly all of the 0.93 ns left there for driver and settling.

* ---- vrefp -----------------------------------------------------------------------
xcr1     vrefp  vss  sky130_fd_pr__cap_mim_m3_1 w=28.85 l=28.85
xcr2     vrefp  vss  sky130_fd_pr__cap_mim_m3_1 w=28.85 l=28.85
xcr3     vrefp  vss  sky130_fd_pr__cap_mim_m3_1 w=28.85 l=28.85

* ---- vcm -------------------------------------------------------------------------
* Both sides hold the same bits on vcm, so its disturbance is common mode.
xcc1     vcm    vss  sky130_fd_pr__cap_mim_m3_1 w=28.85 l=28.85
xcc2     vcm    vss  sky130_fd_pr__cap_mim_m3_1 w=28.85 l=28.85
xcc3     vcm    vss  sky130_fd_pr__cap_mim_m3_1 w=28.85 l=28.85

.ends ref_decap
