* ==============================================================================
* ovemeta.sp    10-bit asynchronous SAR ADC channel, top level
* ==============================================================================
* The calibration logic is a d_cosim instance of model calibration_logic,
* which the deck defines, because only the deck knows where the library was
* built.
.subckt ovemeta vinp vinn vrefp vcm ibias clk rst_n meta_off
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done meta cal_done cal_error
+ vdd vss

* ---- capacitive DAC, P side ------------------------------------------------------
xarrayp  topp b8p b7p b6p b5p b4p b3p b2p b1p b0p btp vcm trk vdd vss  dac_array
xs8p     b8p vinp vrefp vcm smp d9   n9   vdd vss  dac_switch k=16
xs7p     b7p vinp vrefp vcm smp d8   n8   vdd vss  dac_switch k=8
xs6p     b6p vinp vrefp vcm smp d7   n7   vdd vss  dac_switch k=4
xs5p     b5p vinp vrefp vcm smp d6   n6   vdd vss  dac_switch k=2
xs4p     b4p vinp vrefp vcm smp d5   n5   vdd vss  dac_switch k=1
xs3p     b3p vinp vrefp vcm smp d4   n4   vdd vss  dac_switch k=1
xs2p     b2p vinp vrefp vcm smp upp2 dnp2 vdd vss  dac_switch k=1
xs1p     b1p vinp vrefp vcm smp d2   n2   vdd vss  dac_switch k=1
xs0p     b0p vinp vrefp vcm smp d1   n1   vdd vss  dac_switch k=1
xstp     btp vinp vrefp vcm smp vss  vss  vdd vss  dac_switch k=1

* ---- capacitive DAC, N side ------------------------------------------------------
xarrayn  topn b8n b7n b6n b5n b4n b3n b2n b1n b0n btn vcm trk vdd vss  dac_array
xs8n     b8n vinn vrefp vcm smp n9   d9   vdd vss  dac_switch k=16
xs7n     b7n vinn vrefp vcm smp n8   d8   vdd vss  dac_switch k=8
xs6n     b6n vinn vrefp vcm smp n7   d7   vdd vss  dac_switch k=4
xs5n     b5n vinn vrefp vcm smp n6   d6   vdd vss  dac_switch k=2
xs4n     b4n vinn vrefp vcm smp n5   d5   vdd vss  dac_switch k=1
xs3n     b3n vinn vrefp vcm smp n4   d4   vdd vss  dac_switch k=1
xs2n     b2n vinn vrefp vcm smp upn2 dnn2 vdd vss  dac_switch k=1
xs1n     b1n vinn vrefp vcm smp n2   d2   vdd vss  dac_switch k=1
xs0n     b0n vinn vrefp vcm smp n1   d1   vdd vss  dac_switch k=1
xstn     btn vinn vrefp vcm smp vss  vss  vdd vss  dac_switch k=1

* ---- top plates and references ---------------------------------------------------
xtop     topp topn vcm trk vdd vss                       top_switch
xdecap   vrefp vcm vss                                   ref_decap

* ---- comparator and detector -----------------------------------------------------
xcmp     topp topn clkc outp outn flag intp intn vdd vss comparator
xdet     intp intn clkc flag clr meta_off ramp ramp_en valid det_meta vdd vss  detector
xrbias   ibias iramp vdd vss                             ramp_bias
xramp    iramp code0 code1 code2 code3 code4 cal_done ramp_en ramp vdd vss  ramp_dac
* outp only sees a dummy gate, so both latch outputs carry the same load
xoutp    outp vss vss vdd vdd outp_load                  sky130_fd_sc_hd__inv_1

* ---- sequencer -------------------------------------------------------------------
xseq     clk rst_n cal_done res_pos res_neg valid det_meta outn
+        clkc trk smp clr done meta
+        d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+        n9 n8 n7 n6 n5 n4 n3 n2 n1
+        upp2 dnp2 upn2 dnn2
+        vdd vss  sequencer

* ---- calibration logic -----------------------------------------------------------
* Bridges switch in 10 ps at mid-supply. Kit buffers then give the logic's
* outputs real edges and drive.
acalin   [meta done rst_n clk] [meta_d done_d rst_d clk_d]  logic_in
acal     [meta_d done_d rst_d clk_d]
+        [error_d finished_d neg_d pos_d code4_d code3_d code2_d code1_d code0_d]  calibration_logic
acalout  [code0_d code1_d code2_d code3_d code4_d pos_d neg_d finished_d error_d]
+        [code0_b code1_b code2_b code3_b code4_b pos_b neg_b finished_b error_b]  logic_out
.model logic_in  adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
xbcode0  code0_b    vss vss vdd vdd code0                sky130_fd_sc_hd__buf_1
xbcode1  code1_b    vss vss vdd vdd code1                sky130_fd_sc_hd__buf_1
xbcode2  code2_b    vss vss vdd vdd code2                sky130_fd_sc_hd__buf_1
xbcode3  code3_b    vss vss vdd vdd code3                sky130_fd_sc_hd__buf_1
xbcode4  code4_b    vss vss vdd vdd code4                sky130_fd_sc_hd__buf_1
xbpos    pos_b      vss vss vdd vdd res_pos              sky130_fd_sc_hd__buf_1
xbneg    neg_b      vss vss vdd vdd res_neg              sky130_fd_sc_hd__buf_1
xbdone   finished_b vss vss vdd vdd cal_done             sky130_fd_sc_hd__buf_1
xberror  error_b    vss vss vdd vdd cal_error            sky130_fd_sc_hd__buf_1

* ---- wire loads ------------------------------------------------------------------
cwtopp   topp   vss  8f    $ wire load, remove when drawn
cwtopn   topn   vss  8f    $ wire load, remove when drawn
cwclkc   clkc   vss  10f   $ wire load, remove when drawn
cwtrk    trk    vss  25f   $ wire load, remove when drawn
cwsmp    smp    vss  25f   $ wire load, remove when drawn
cwflag   flag   vss  4f    $ wire load, remove when drawn
cwvalid  valid  vss  4f    $ wire load, remove when drawn
cwmeta   det_meta vss 4f   $ wire load, remove when drawn
cwramp   ramp_en vss  4f   $ wire load, remove when drawn
cwoutn   outn   vss  4f    $ wire load, remove when drawn
cwoutp   outp   vss  4f    $ wire load, remove when drawn
.ends ovemeta
