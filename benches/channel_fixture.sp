* ==============================================================================
* channel_fixture.sp    Sources, impedances and loads around the channel
* ==============================================================================
* The including deck drives vinp_src, vinn_src and meta_off_src and sets
* the parameter t_reset (release of rst_n). vshort is idle here; a bench
* controller moves its one low pulse to just after a decision, and the clock
* rise that follows ends that conversion.
.include $ROOT/circuits/sequencer.sp
.include $ROOT/circuits/ovemeta.sp
.model calibration_logic d_cosim simulation="$ROOT/build/rtl/calibration.so"

* ---- supplies and references -----------------------------------------------------
* A bench may step the supply after calibration by altering this pulse. A
* second source in series would serve too, but costs eight times the Newton
* iterations.
vsupply  vdd       0        pulse({vdd} {vdd} 1 50n 50n 1 2)
vrefsrc  vref_src  0        {vref}
rref     vref_src  vrefp    10
vcmsrc   vcm_src   0        {vcm}
rcm      vcm_src   vcm      10
ibiassrc 0         ibias    10u
ribias   0         ibias    10meg

* ---- clock, reset and test input ---------------------------------------------------
vclksrc  clk_main  0        pulse(0 {vdd} 20n 0.5n 0.5n {0.5/fsample-0.5n} {1/fsample})
vshort   clk_src   clk_main pulse(0 0 1 0.5n 0.5n 1n 1)
rclk     clk_src   clk       50
vrstsrc  rst_src   0  pwl(0 0 {t_reset} 0 {t_reset+0.5n} {vdd})
rrst     rst_src   rst_n     50
rmetaoff meta_off_src meta_off 50

* ---- inputs ---------------------------------------------------------------------------
rinp     vinp_src  vinp      50
rinn     vinn_src  vinn      50

* ---- channel ----------------------------------------------------------------------------
xadc     vinp vinn vrefp vcm ibias clk rst_n meta_off
+        d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done meta cal_done cal_error
+        vdd 0  ovemeta

* ---- next stage ---------------------------------------------------------------------------
xload9   d9        0 0 vdd vdd load9      sky130_fd_sc_hd__inv_1
xload8   d8        0 0 vdd vdd load8      sky130_fd_sc_hd__inv_1
xload7   d7        0 0 vdd vdd load7      sky130_fd_sc_hd__inv_1
xload6   d6        0 0 vdd vdd load6      sky130_fd_sc_hd__inv_1
xload5   d5        0 0 vdd vdd load5      sky130_fd_sc_hd__inv_1
xload4   d4        0 0 vdd vdd load4      sky130_fd_sc_hd__inv_1
xload3   d3        0 0 vdd vdd load3      sky130_fd_sc_hd__inv_1
xload2   d2        0 0 vdd vdd load2      sky130_fd_sc_hd__inv_1
xload1   d1        0 0 vdd vdd load1      sky130_fd_sc_hd__inv_1
xload0   d0        0 0 vdd vdd load0      sky130_fd_sc_hd__inv_1
xloaddn  done      0 0 vdd vdd loaddone   sky130_fd_sc_hd__inv_1
xloadmt  meta      0 0 vdd vdd loadmeta   sky130_fd_sc_hd__inv_1
xloadcd  cal_done  0 0 vdd vdd loadcal    sky130_fd_sc_hd__inv_1
xloadce  cal_error 0 0 vdd vdd loaderror  sky130_fd_sc_hd__inv_1

* ---- converting state at power-up -----------------------------------------------------------
* conv and the latches of the first two bits start set with the comparator
* clock low, the state in which a channel without reset would hang.
.ic v(xadc.xseq.xconv.a_1283_21)=0 v(xadc.xseq.xconv.a_1108_47)={vdd}
+   v(d9)={vdd}       v(xadc.xseq.d9_bar)=0
+   v(xadc.n8)={vdd}  v(xadc.xseq.n8_bar)=0
+   v(xadc.clkc)=0
