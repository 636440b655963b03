* ==============================================================================
* sequencer.sp    Asynchronous SAR sequencer of sky130_fd_sc_hd cells
* ==============================================================================
* Each bit is a pair of set-reset latches (d for up, n for down) that hold the
* result from the end of a conversion until the next rising edge of clk, while
* the switches track.
.subckt sequencer clk rst_n cal_done res_pos res_neg valid meta outn
+ clkc trk smp clr done meta_q
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ n9 n8 n7 n6 n5 n4 n3 n2 n1
+ upp2 dnp2 upn2 dnn2
+ vdd vss

* ---- reset and mode --------------------------------------------------------------
xrst     rst_n vss vss vdd vdd rst                       sky130_fd_sc_hd__inv_1
xcal     cal_done vss vss vdd vdd cal                    sky130_fd_sc_hd__inv_1

* ---- conversion start and end ------------------------------------------------------
* conv rises on clk; late rises when clk finds a conversion still open and
* ends it through the set rule, so no state of the latches can hang the channel.
* The held result keeps finish high through tracking, so conv_rb takes it
* only once wait3 is high, when the start pulse has cleared the bits. At slow
* that clear reaches finish after conv_d has risen.
xconv    clk rst_n conv_rb vss vss vdd vdd conv          sky130_fd_sc_hd__dfrtp_1
xconvrb  finish wait3 rst vss vss vdd vdd conv_rb        sky130_fd_sc_hd__a21oi_1
xlate    clk conv conv vss vss vdd vdd late              sky130_fd_sc_hd__dfrtp_1
xmset    meta late vss vss vdd vdd mset                  sky130_fd_sc_hd__or2_1
xfinish  cal decided9 decided0 mset vss vss vdd vdd finish  sky130_fd_sc_hd__a211o_1

* ---- tracking, sampling, clear ---------------------------------------------------------
* The top plates open first (trk), the input switches one delay later (smp).
xtrk     conv vss vss vdd vdd trk                        sky130_fd_sc_hd__inv_2
xtrkbuf  trk vss vss vdd vdd clr                         sky130_fd_sc_hd__buf_2
xtrkn    trk vss vss vdd vdd trk_n                       sky130_fd_sc_hd__inv_1
xconvd1  conv vss vss vdd vdd conv_d1                    sky130_fd_sc_hd__dlygate4sd3_1
xconvd2  conv_d1 vss vss vdd vdd conv_d                  sky130_fd_sc_hd__dlygate4sd3_1
xsmp     conv_d cal vss vss vdd vdd smp_n                sky130_fd_sc_hd__nor2_1
xsmpbuf  smp_n vss vss vdd vdd smp                       sky130_fd_sc_hd__buf_4
xdone    trk vss vss vdd vdd done                        sky130_fd_sc_hd__buf_2

* ---- bit clear ---------------------------------------------------------------------------
* A pulse from conv to conv_d clears the bits at the start, while smp still
* holds the switches on the input. It starts from conv, because trk carries
* the top switches and falls late. In calibration the bits clear during
* tracking too.
xpulse   conv_d conv vss vss vdd vdd start               sky130_fd_sc_hd__nor2b_1
xclearn  cal trk start rst vss vss vdd vdd clear_n       sky130_fd_sc_hd__a211oi_1
xclear   clear_n vss vss vdd vdd clear                   sky130_fd_sc_hd__inv_2

* ---- comparator clock --------------------------------------------------------------------
* clkc falls at once on valid or meta. phase toggles on every decision and
* settle is high for one settling delay after each toggle, which is the time
* the DAC is given, whatever the width of valid. conv gates clkc directly,
* because the start delay would leave a window after the end of a conversion.
xstep    valid mset vss vss vdd vdd step                 sky130_fd_sc_hd__or2_2
xphase   step parity_n trk_n vss vss vdd vdd phase       sky130_fd_sc_hd__dfrtp_1
xsettle1 phase vss vss vdd vdd settle1                   sky130_fd_sc_hd__dlygate4sd3_1
xsettle2 settle1 vss vss vdd vdd settle2                 sky130_fd_sc_hd__dlygate4sd3_1
xsettle3 settle2 vss vss vdd vdd settle3                 sky130_fd_sc_hd__dlygate4sd3_1
xsettle  phase settle3 vss vss vdd vdd settle            sky130_fd_sc_hd__xor2_1
xwait1   conv_d vss vss vdd vdd wait1                    sky130_fd_sc_hd__dlygate4sd3_1
xwait2   wait1 vss vss vdd vdd wait2                     sky130_fd_sc_hd__dlygate4sd3_1
xwait3   wait2 vss vss vdd vdd wait3                     sky130_fd_sc_hd__dlygate4sd3_1
xwaitn   conv wait3 vss vss vdd vdd waiting              sky130_fd_sc_hd__nand2_1
xclkc    step settle waiting finish vss vss vdd vdd clkc_n  sky130_fd_sc_hd__nor4_1
xclkcbuf clkc_n vss vss vdd vdd clkc                     sky130_fd_sc_hd__buf_4

* ---- decision parity -----------------------------------------------------------------------
* parity holds the count of earlier decisions, modulo 2, while step is high.
* It follows phase only once step has fallen, so a bit set in one step cannot
* enable the next bit in the same step. It clears with the bits and never with
* trk, because a meta step outlasts conv.
xparity  phase step clear_n vss vss vdd vdd parity parity_n  sky130_fd_sc_hd__dlrbn_1

* ---- set strobes ----------------------------------------------------------------------------
* d = 1 when vinp > vinn, which the comparator reports on outn and holds
* until its next decision. mset forces up into the bit being resolved.
* When mset falls, data_n rises before step falls and pulses a down strobe.
* The pulse is harmless, because the bit of that parity is already decided
* and the next one is not yet enabled.
xdatan   outn mset vss vss vdd vdd data_n                sky130_fd_sc_hd__nor2_1
xdatap   data_n vss vss vdd vdd data_p                   sky130_fd_sc_hd__inv_1
xupeven  step parity_n data_p vss vss vdd vdd up_even    sky130_fd_sc_hd__and3_1
xdneven  step parity_n data_n vss vss vdd vdd down_even  sky130_fd_sc_hd__and3_1
xupodd   step parity data_p vss vss vdd vdd up_odd       sky130_fd_sc_hd__and3_1
xdnodd   step parity data_n vss vss vdd vdd down_odd     sky130_fd_sc_hd__and3_1

* ---- bit latches --------------------------------------------------------------------------------
* Bit k is set while its strobe is high, bit k+1 is decided and bit k is not.
* open_k closes both latches of bit k once one of them is set. Each latch
* must hold before step falls, and valid is short at fast, so bit 9, which
* drives the 16-unit switches, has the stronger output gate.
xd9set   up_even open9 d9 vss vss vdd vdd d9_bar                      sky130_fd_sc_hd__a21oi_1
xd9      d9_bar clear vss vss vdd vdd d9                              sky130_fd_sc_hd__nor2_2
xn9set   down_even open9 n9 vss vss vdd vdd n9_bar                    sky130_fd_sc_hd__a21oi_1
xn9      n9_bar clear vss vss vdd vdd n9                              sky130_fd_sc_hd__nor2_2
xopen9   d9 n9 vss vss vdd vdd open9                                  sky130_fd_sc_hd__nor2_1
xdec9    open9 vss vss vdd vdd decided9                               sky130_fd_sc_hd__inv_1

xd8set   up_odd decided9 open8 d8 vss vss vdd vdd d8_bar              sky130_fd_sc_hd__a31oi_1
xd8      d8_bar clear vss vss vdd vdd d8                              sky130_fd_sc_hd__nor2_1
xn8set   down_odd decided9 open8 n8 vss vss vdd vdd n8_bar            sky130_fd_sc_hd__a31oi_1
xn8      n8_bar clear vss vss vdd vdd n8                              sky130_fd_sc_hd__nor2_1
xopen8   d8 n8 vss vss vdd vdd open8                                  sky130_fd_sc_hd__nor2_1
xdec8    open8 vss vss vdd vdd decided8                               sky130_fd_sc_hd__inv_1

xd7set   up_even decided8 open7 d7 vss vss vdd vdd d7_bar             sky130_fd_sc_hd__a31oi_1
xd7      d7_bar clear vss vss vdd vdd d7                              sky130_fd_sc_hd__nor2_1
xn7set   down_even decided8 open7 n7 vss vss vdd vdd n7_bar           sky130_fd_sc_hd__a31oi_1
xn7      n7_bar clear vss vss vdd vdd n7                              sky130_fd_sc_hd__nor2_1
xopen7   d7 n7 vss vss vdd vdd open7                                  sky130_fd_sc_hd__nor2_1
xdec7    open7 vss vss vdd vdd decided7                               sky130_fd_sc_hd__inv_1

xd6set   up_odd decided7 open6 d6 vss vss vdd vdd d6_bar              sky130_fd_sc_hd__a31oi_1
xd6      d6_bar clear vss vss vdd vdd d6                              sky130_fd_sc_hd__nor2_1
xn6set   down_odd decided7 open6 n6 vss vss vdd vdd n6_bar            sky130_fd_sc_hd__a31oi_1
xn6      n6_bar clear vss vss vdd vdd n6                              sky130_fd_sc_hd__nor2_1
xopen6   d6 n6 vss vss vdd vdd open6                                  sky130_fd_sc_hd__nor2_1
xdec6    open6 vss vss vdd vdd decided6                               sky130_fd_sc_hd__inv_1

xd5set   up_even decided6 open5 d5 vss vss vdd vdd d5_bar             sky130_fd_sc_hd__a31oi_1
xd5      d5_bar clear vss vss vdd vdd d5                              sky130_fd_sc_hd__nor2_1
xn5set   down_even decided6 open5 n5 vss vss vdd vdd n5_bar           sky130_fd_sc_hd__a31oi_1
xn5      n5_bar clear vss vss vdd vdd n5                              sky130_fd_sc_hd__nor2_1
xopen5   d5 n5 vss vss vdd vdd open5                                  sky130_fd_sc_hd__nor2_1
xdec5    open5 vss vss vdd vdd decided5                               sky130_fd_sc_hd__inv_1

xd4set   up_odd decided5 open4 d4 vss vss vdd vdd d4_bar              sky130_fd_sc_hd__a31oi_1
xd4      d4_bar clear vss vss vdd vdd d4                              sky130_fd_sc_hd__nor2_1
xn4set   down_odd decided5 open4 n4 vss vss vdd vdd n4_bar            sky130_fd_sc_hd__a31oi_1
xn4      n4_bar clear vss vss vdd vdd n4                              sky130_fd_sc_hd__nor2_1
xopen4   d4 n4 vss vss vdd vdd open4                                  sky130_fd_sc_hd__nor2_1
xdec4    open4 vss vss vdd vdd decided4                               sky130_fd_sc_hd__inv_1

xd3set   up_even decided4 open3 d3 vss vss vdd vdd d3_bar             sky130_fd_sc_hd__a31oi_1
xd3      d3_bar clear vss vss vdd vdd d3                              sky130_fd_sc_hd__nor2_1
xn3set   down_even decided4 open3 n3 vss vss vdd vdd n3_bar           sky130_fd_sc_hd__a31oi_1
xn3      n3_bar clear vss vss vdd vdd n3                              sky130_fd_sc_hd__nor2_1
xopen3   d3 n3 vss vss vdd vdd open3                                  sky130_fd_sc_hd__nor2_1
xdec3    open3 vss vss vdd vdd decided3                               sky130_fd_sc_hd__inv_1

xd2set   up_odd decided3 open2 d2 vss vss vdd vdd d2_bar              sky130_fd_sc_hd__a31oi_1
xd2      d2_bar clear vss vss vdd vdd d2                              sky130_fd_sc_hd__nor2_1
xn2set   down_odd decided3 open2 n2 vss vss vdd vdd n2_bar            sky130_fd_sc_hd__a31oi_1
xn2      n2_bar clear vss vss vdd vdd n2                              sky130_fd_sc_hd__nor2_1
xopen2   d2 n2 vss vss vdd vdd open2                                  sky130_fd_sc_hd__nor2_1
xdec2    open2 vss vss vdd vdd decided2                               sky130_fd_sc_hd__inv_1

xd1set   up_even decided2 open1 d1 vss vss vdd vdd d1_bar             sky130_fd_sc_hd__a31oi_1
xd1      d1_bar clear vss vss vdd vdd d1                              sky130_fd_sc_hd__nor2_1
xn1set   down_even decided2 open1 n1 vss vss vdd vdd n1_bar           sky130_fd_sc_hd__a31oi_1
xn1      n1_bar clear vss vss vdd vdd n1                              sky130_fd_sc_hd__nor2_1
xopen1   d1 n1 vss vss vdd vdd open1                                  sky130_fd_sc_hd__nor2_1
xdec1    open1 vss vss vdd vdd decided1                               sky130_fd_sc_hd__inv_1

* n0 switches no capacitor and only marks the last decision
xd0set   up_odd decided1 open0 d0 vss vss vdd vdd d0_bar              sky130_fd_sc_hd__a31oi_1
xd0      d0_bar clear vss vss vdd vdd d0                              sky130_fd_sc_hd__nor2_1
xn0set   down_odd decided1 open0 n0 vss vss vdd vdd n0_bar            sky130_fd_sc_hd__a31oi_1
xn0      n0_bar clear vss vss vdd vdd n0                              sky130_fd_sc_hd__nor2_1
xopen0   d0 n0 vss vss vdd vdd open0                                  sky130_fd_sc_hd__nor2_1
xdec0    open0 vss vss vdd vdd decided0                               sky130_fd_sc_hd__inv_1

* ---- calibration residue on capacitor 2 -----------------------------------------------------
* Capacitor 2 is switched by decision 3 in a conversion and by the residue in
* a calibration trial, which ends after its first decision.
xupp2    res_pos conv d3 vss vss vdd vdd upp2            sky130_fd_sc_hd__a21o_1
xdnp2    res_neg conv n3 vss vss vdd vdd dnp2            sky130_fd_sc_hd__a21o_1
xupn2    res_neg conv n3 vss vss vdd vdd upn2            sky130_fd_sc_hd__a21o_1
xdnn2    res_pos conv d3 vss vss vdd vdd dnn2            sky130_fd_sc_hd__a21o_1

* ---- detector flag of the last conversion ---------------------------------------------------
* finish rises once a conversion, at its end, and falls with the start clear.
xmetaq   finish mset rst_n vss vss vdd vdd meta_q        sky130_fd_sc_hd__dfrtp_1

* ---- wire loads ---------------------------------------------------------------------------------
cwstep   step     vss  12f   $ wire load, remove when drawn
cwclear  clear    vss  15f   $ wire load, remove when drawn
cwupe    up_even  vss  6f    $ wire load, remove when drawn
cwdne    down_even vss 6f    $ wire load, remove when drawn
cwupo    up_odd   vss  6f    $ wire load, remove when drawn
cwdno    down_odd vss  6f    $ wire load, remove when drawn
.ends sequencer
