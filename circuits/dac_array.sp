* ==============================================================================
* dac_array.sp    one side of the DAC: binary MSBs, C-2C LSB ladder
* ==============================================================================
.subckt dac_array top b8 b7 b6 b5 b4 b3 b2 b1 b0 bt vcm rst vdd vss

* The unit is cap_mim_m3_1 of 4.85 x 4.85 um, 50 fF at nominal. Pin c0 is the
* capm top plate and c1 the m3 bottom plate, whose larger parasitic goes to the
* switch side wherever a switch drives the node.

* ---- binary bits 8 to 4 (16, 8, 4, 2, 1 units) ---------------------------------
xc8_01   top  b8   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc8_02   top  b8   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc8_03   top  b8   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc8_04   top  b8   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc8_05   top  b8   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc8_06   top  b8   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc8_07   top  b8   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc8_08   top  b8   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc8_09   top  b8   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc8_10   top  b8   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc8_11   top  b8   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc8_12   top  b8   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc8_13   top  b8   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc8_14   top  b8   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc8_15   top  b8   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc8_16   top  b8   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc7_01   top  b7   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc7_02   top  b7   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc7_03   top  b7   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc7_04   top  b7   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc7_05   top  b7   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc7_06   top  b7   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc7_07   top  b7   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc7_08   top  b7   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc6_01   top  b6   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc6_02   top  b6   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc6_03   top  b6   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc6_04   top  b6   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc5_01   top  b5   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc5_02   top  b5   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc4_01   top  b4   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ---- C-2C ladder, bits 3 to 0 ----------------------------------------------------
* Shunt caps are one unit, series and coupling caps two units plus a trim. A trim
* equals the parasitic of the node below it plus half the trim below that, which
* keeps the halving exact at every node. Node parasitics are 4.2 fF at x2 to x0
* and 2.3 fF at x3 (wire load and reset drain), so resize the trims with them.
* The coupling cap is turned over: its m3 plate on top costs gain only, on x3 it
* would cost ladder weight.
xcc_1    x3   top   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcc_2    x3   top   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcc_t    x3   top   sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58     $ 5.98 fF trim
xc3      x3   b3    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs3_1    x3   x2    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs3_2    x3   x2    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs3_t    x3   x2    sky130_fd_pr__cap_mim_m3_1 w=1.77 l=1.77     $ 7.35 fF trim
xc2      x2   b2    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs2_1    x2   x1    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs2_2    x2   x1    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs2_t    x2   x1    sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62     $ 6.3 fF trim
xc1      x1   b1    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs1_1    x1   x0    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs1_2    x1   x0    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs1_t    x1   x0    sky130_fd_pr__cap_mim_m3_1 w=1.30 l=1.30     $ 4.2 fF trim
xc0      x0   b0    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xct      x0   bt    sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ---- ladder reset ----------------------------------------------------------------
* NMOS alone, because a PMOS has no drive at 0.6 V. Regular devices keep the
* leakage off the floating nodes at the fast corner.
xr3      x3   rst   vcm  vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 5.4 kOhm at slow into 0.27 pF, tau 1.5 ns
xr2      x2   rst   vcm  vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1      x1   rst   vcm  vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0      x0   rst   vcm  vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- wire loads ------------------------------------------------------------------
* m3 plate to substrate is 1.2 fF a unit (12.4 aF/um2, 41 aF/um), plus routing.
cwtop    top  vss   20f    $ wire load, remove when drawn
cwb8     b8   vss   22f    $ wire load, remove when drawn
cwb7     b7   vss   11f    $ wire load, remove when drawn
cwb6     b6   vss   6f     $ wire load, remove when drawn
cwb5     b5   vss   3.5f   $ wire load, remove when drawn
cwb4     b4   vss   2.2f   $ wire load, remove when drawn
cwb3     b3   vss   2.2f   $ wire load, remove when drawn
cwb2     b2   vss   2.2f   $ wire load, remove when drawn
cwb1     b1   vss   2.2f   $ wire load, remove when drawn
cwb0     b0   vss   2.2f   $ wire load, remove when drawn
cwbt     bt   vss   2.2f   $ wire load, remove when drawn
cwx3     x3   vss   1.5f   $ wire load, remove when drawn
cwx2     x2   vss   3.4f   $ wire load, remove when drawn
cwx1     x1   vss   3.4f   $ wire load, remove when drawn
cwx0     x0   vss   3.4f   $ wire load, remove when drawn

.ends dac_array
