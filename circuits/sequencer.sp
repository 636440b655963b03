* ==============================================================================
* sequencer.sp    Asynchronous SAR sequencer of sky130_fd_sc_hd cells
* ==============================================================================
* The bit registers double as the result: d9..d0 hold a conversion from the
* fall of conv until the next rising edge of clk, while the switches track.
.subckt sequencer clk rst_n cal_done res_pos res_neg valid meta outn
+ clkc trk smp clr done meta_q
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ n9 n8 n7 n6 n5 n4 n3 n2 n1
+ upp2 dnp2 upn2 dnn2
+ vdd vss

* ---- reset and mode ------------------------------------------------------------
xrst     rst_n vss vss vdd vdd rst       sky130_fd_sc_hd__inv_1
xcal     cal_done vss vss vdd vdd cal    sky130_fd_sc_hd__inv_1

* ---- conversion start and end --------------------------------------------------
* conv rises on clk; late rises when clk finds a conversion still open and
* ends it through the set rule, so no state of the latches can hang the channel.
xconv    clk rst_n conv_rb vss vss vdd vdd conv          sky130_fd_sc_hd__dfrtp_1
xconvrb  eoc rst vss vss vdd vdd conv_rb                 sky130_fd_sc_hd__nor2_1
xlate    clk conv conv vss vss vdd vdd late              sky130_fd_sc_hd__dfrtp_1
xmset    meta late vss vss vdd vdd mset                  sky130_fd_sc_hd__or2_1
xeoc     cal t9 t0 mset vss vss vdd vdd eoc              sky130_fd_sc_hd__a211o_1

* ---- tracking, sampling, clear ---------------------------------------------------
* The top plates open first (trk), the input switches one delay later (smp).
xtrk     conv vss vss vdd vdd trk                        sky130_fd_sc_hd__inv_2
xtrkbuf  trk vss vss vdd vdd clr                         sky130_fd_sc_hd__buf_2
xconvd1  conv vss vss vdd vdd conv_d1                    sky130_fd_sc_hd__dlygate4sd3_1
xconvd2  conv_d1 vss vss vdd vdd conv_d                  sky130_fd_sc_hd__dlygate4sd3_1
xsmp     conv_d cal vss vss vdd vdd smp_n                sky130_fd_sc_hd__nor2_1
xsmpbuf  smp_n vss vss vdd vdd smp                       sky130_fd_sc_hd__buf_4
xdone    trk vss vss vdd vdd done                        sky130_fd_sc_hd__buf_2

* ---- bit register reset ------------------------------------------------------------
* A pulse from conv to conv_d clears the bits at the start, while smp still
* holds the switches on the input. It spans two delay cells, because one gave
* too short a reset for the flip-flops. In calibration the bits clear during
* tracking too.
xpulse   trk conv_d vss vss vdd vdd start                sky130_fd_sc_hd__nor2_1
xbitrb   cal trk start rst vss vss vdd vdd bit_clear     sky130_fd_sc_hd__a211oi_1
xbitrbuf bit_clear vss vss vdd vdd bit_rb               sky130_fd_sc_hd__buf_2

* ---- comparator clock -----------------------------------------------------------------
* clkc falls at once on valid or meta. phase toggles on every decision and
* settle is high for one settling delay after each toggle, which is the time
* the DAC is given. A delay line fed by valid itself would swallow its short
* pulse. conv gates clkc directly, because the start delay would leave a
* window after the end of a conversion.
xdecided valid mset vss vss vdd vdd decided              sky130_fd_sc_hd__or2_1
xdecbuf  decided vss vss vdd vdd step                    sky130_fd_sc_hd__buf_2
xphase   step phase_n trk_n vss vss vdd vdd phase phase_n  sky130_fd_sc_hd__dfrbp_1
xsettle1 phase vss vss vdd vdd settle1                   sky130_fd_sc_hd__dlygate4sd3_1
xsettle2 settle1 vss vss vdd vdd settle2                 sky130_fd_sc_hd__dlygate4sd3_1
xsettle3 settle2 vss vss vdd vdd settle3                 sky130_fd_sc_hd__dlygate4sd3_1
xsettle  phase settle3 vss vss vdd vdd settle            sky130_fd_sc_hd__xor2_1
xwait1   conv_d vss vss vdd vdd wait1                    sky130_fd_sc_hd__dlygate4sd3_1
xwait2   wait1 vss vss vdd vdd wait2                     sky130_fd_sc_hd__dlygate4sd3_1
xwait3   wait2 vss vss vdd vdd wait3                     sky130_fd_sc_hd__dlygate4sd3_1
xwaitn   conv wait3 vss vss vdd vdd waiting              sky130_fd_sc_hd__nand2_1
xclkc    decided settle waiting eoc vss vss vdd vdd clkc_n  sky130_fd_sc_hd__nor4_1
xclkcbuf clkc_n vss vss vdd vdd clkc                     sky130_fd_sc_hd__buf_4

* ---- bit data with the set rule -------------------------------------------------------
* d = 1 when vinp > vinn, which the comparator reports on outn. mset forces
* a one into the bit being resolved and a zero into its N register.
xdatap   outn mset vss vss vdd vdd data_p                sky130_fd_sc_hd__or2_2
xdatan   outn mset vss vss vdd vdd data_n                sky130_fd_sc_hd__nor2_2

* ---- decision count ---------------------------------------------------------------------
xt9      step rst_n trk_n vss vss vdd vdd t9             sky130_fd_sc_hd__dfrtp_1
xt8      step t9 trk_n vss vss vdd vdd t8                sky130_fd_sc_hd__dfrtp_1
xt7      step t8 trk_n vss vss vdd vdd t7                sky130_fd_sc_hd__dfrtp_1
xt6      step t7 trk_n vss vss vdd vdd t6                sky130_fd_sc_hd__dfrtp_1
xt5      step t6 trk_n vss vss vdd vdd t5                sky130_fd_sc_hd__dfrtp_1
xt4      step t5 trk_n vss vss vdd vdd t4                sky130_fd_sc_hd__dfrtp_1
xt3      step t4 trk_n vss vss vdd vdd t3                sky130_fd_sc_hd__dfrtp_1
xt2      step t3 trk_n vss vss vdd vdd t2                sky130_fd_sc_hd__dfrtp_1
xt1      step t2 trk_n vss vss vdd vdd t1                sky130_fd_sc_hd__dfrtp_1
xt0      step t1 trk_n vss vss vdd vdd t0                sky130_fd_sc_hd__dfrtp_1
xtrkn    trk vss vss vdd vdd trk_n                       sky130_fd_sc_hd__inv_2

* ---- bit registers ------------------------------------------------------------------------
xd9      t9 data_p bit_rb vss vss vdd vdd d9             sky130_fd_sc_hd__dfrtp_1
xd8      t8 data_p bit_rb vss vss vdd vdd d8             sky130_fd_sc_hd__dfrtp_1
xd7      t7 data_p bit_rb vss vss vdd vdd d7             sky130_fd_sc_hd__dfrtp_1
xd6      t6 data_p bit_rb vss vss vdd vdd d6             sky130_fd_sc_hd__dfrtp_1
xd5      t5 data_p bit_rb vss vss vdd vdd d5             sky130_fd_sc_hd__dfrtp_1
xd4      t4 data_p bit_rb vss vss vdd vdd d4             sky130_fd_sc_hd__dfrtp_1
xd3      t3 data_p bit_rb vss vss vdd vdd d3             sky130_fd_sc_hd__dfrtp_1
xd2      t2 data_p bit_rb vss vss vdd vdd d2             sky130_fd_sc_hd__dfrtp_1
xd1      t1 data_p bit_rb vss vss vdd vdd d1             sky130_fd_sc_hd__dfrtp_1
xd0      t0 data_p bit_rb vss vss vdd vdd d0             sky130_fd_sc_hd__dfrtp_1
xn9      t9 data_n bit_rb vss vss vdd vdd n9             sky130_fd_sc_hd__dfrtp_1
xn8      t8 data_n bit_rb vss vss vdd vdd n8             sky130_fd_sc_hd__dfrtp_1
xn7      t7 data_n bit_rb vss vss vdd vdd n7             sky130_fd_sc_hd__dfrtp_1
xn6      t6 data_n bit_rb vss vss vdd vdd n6             sky130_fd_sc_hd__dfrtp_1
xn5      t5 data_n bit_rb vss vss vdd vdd n5             sky130_fd_sc_hd__dfrtp_1
xn4      t4 data_n bit_rb vss vss vdd vdd n4             sky130_fd_sc_hd__dfrtp_1
xn3      t3 data_n bit_rb vss vss vdd vdd n3             sky130_fd_sc_hd__dfrtp_1
xn2      t2 data_n bit_rb vss vss vdd vdd n2             sky130_fd_sc_hd__dfrtp_1
xn1      t1 data_n bit_rb vss vss vdd vdd n1             sky130_fd_sc_hd__dfrtp_1

* ---- calibration residue on capacitor 2 ---------------------------------------------------
* Capacitor 2 is switched by decision 3 in a conversion and by the residue in
* a calibration trial, which ends after its first decision.
xupp2    res_pos conv d3 vss vss vdd vdd upp2            sky130_fd_sc_hd__a21o_1
xdnp2    res_neg conv n3 vss vss vdd vdd dnp2            sky130_fd_sc_hd__a21o_1
xupn2    res_neg conv n3 vss vss vdd vdd upn2            sky130_fd_sc_hd__a21o_1
xdnn2    res_pos conv d3 vss vss vdd vdd dnn2            sky130_fd_sc_hd__a21o_1

* ---- detector flag of the last conversion ---------------------------------------------------
xmetaq   eoc mset rst_n vss vss vdd vdd meta_q           sky130_fd_sc_hd__dfrtp_1

* ---- wire loads ---------------------------------------------------------------------------------
cwstep   step     vss  12f   $ wire load, remove when drawn
cwbitrb  bit_rb   vss  15f   $ wire load, remove when drawn
cwdatap  data_p   vss  10f   $ wire load, remove when drawn
cwdatan  data_n   vss  10f   $ wire load, remove when drawn
cwtrkn   trk_n    vss  10f   $ wire load, remove when drawn
.ends sequencer
