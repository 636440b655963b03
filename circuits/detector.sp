* ==============================================================================
* detector.sp    Metastability detector: ramp start, trip copy and arbiter
* ==============================================================================
.subckt detector xp xn clk flag clr meta_off ramp en valid meta vdd vss

* ---- end of integration ------------------------------------------------------
* startb holds the ramp in reset and falls once the common mode of the
* comparator's integration nodes reaches the latch threshold, so the ramp
* starts at the end of integration. The clocked pull-down xsnf lowers that
* threshold most at the slow corner, where the comparator's integration gain
* is highest. It holds S_r / tau within 5.6 to 8.9 over the corners, against
* 4.7 to 11.2 without it (detector_window). A decision whose integration
* nodes never rise is started by clkdel instead, so it ends by the set rule
* and never without an answer.
xspp    startb xp     vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ holds startb high through reset, 0.5 fF on xp
xspn    startb xn     vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ same load on xn
xsnp    startb xp     vss    vss    sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ lvt for a fast fall, about 3 fF on xp
xsnn    startb xn     vss    vss    sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ same load on xn
xsnf    startb clk    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ ratio against xspp and xspn sets the threshold
xsto    startb clkdel vss    vss    sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ time-out start, overrides both pull-ups

* ---- time-out ----------------------------------------------------------------
* clkdel rises about 1.6 ns after clk at tt and fast and 2 ns at slow, well
* after the latest end of integration, and falls soon after clk. At slow the
* clocked pull-down alone may start a stalled decision sooner.
xdl1p   dlya   clk    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ fast recovery in reset
xdl1n   dlya   clk    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ long, slow fall sets the delay
xdlc    vss    dlya   vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ gate load, about 35 fF
xdl2p   clkdel dlya   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xdl2n   clkdel dlya   vss    vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ falls fast in reset

* ---- ramp reset --------------------------------------------------------------
* The ramp current keeps flowing into the ramp during reset and returns
* through these switches, so no drain floats and nothing is dumped at the start.
xrst    ramp   startb vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ about 50 mV at the largest current
xrsto   ramp   meta_off vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ static, long for low leakage at fast

* ---- trip path ---------------------------------------------------------------
* A copy of the comparator's output inverter and flag gate, with the same
* devices and loads, so trip follows the ramp as flag follows the latch. The
* sizes must follow comparator.sp. cwtrip stands for the flag's route through
* the comparator and the channel top (2 and 4 fF).
xtbn    setr   ramp   vss    vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ copy of xbufpn
xtbp    setr   ramp   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copy of xbufpp
xtlp    slr    setr   vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ SR latch input load, as xsrp1
xtln    slr    setr   vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ SR latch input load, as xsrp3
xtfp1   trip   setr   vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ copy of xflp1
xtfp2   trip   vdd    vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ copy of xflp2, held off
xtfn1   trip   setr   tfa    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copy of xfln1
xtfn2   tfa    vdd    vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copy of xfln2, held on
xtfn3   trip   vdd    tfb    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copy of xfln3, held on
xtfn4   tfb    setr   vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copy of xfln4

* ---- ramp stop ---------------------------------------------------------------
* en falls on trip alone, so the current turns to the dump once the ramp has
* won and the ramp holds just above its threshold until reset. Stopping on
* flag as well kicked the ramp through the steering switch's gate and made a
* trip a few ps behind every flag. The load-only inverter on flag matches the
* en inverter on trip.
xenip   en     trip   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ drives two small gates
xenin   en     trip   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xenfp   enf    flag   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ load only, as xenip
xenfn   enf    flag   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ load only, as xenin

* ---- arbiter -----------------------------------------------------------------
* Both requests are gated by clk, so both grants drop together when clk falls
* and a late flag or a ramp still above threshold cannot grant the other side.
* The cross-coupled pair is lvt, since nfet_01v8 is nearly off at the 0.75 V
* metastable point at slow.
xhvp1   holdv  flag   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ NAND3, minimum
xhvp2   holdv  clk    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ NAND3, minimum
xhvp3   holdv  holdm  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ cross-coupled
xhvn1   holdv  holdm  hvx1   vss    sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ cross-coupled, next to the output
xhvn2   hvx1   flag   hvx2   vss    sky130_fd_pr__nfet_01v8     w=2.1  l=0.15 ad=0.609 as=0.609 pd=4.78  ps=4.78  $ request, wide to keep the pair fast
xhvn3   hvx2   clk    vss    vss    sky130_fd_pr__nfet_01v8     w=2.1  l=0.15 ad=0.609 as=0.609 pd=4.78  ps=4.78  $ clk arrives first
xhmp1   holdm  trip   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ NAND3, minimum
xhmp2   holdm  clk    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ NAND3, minimum
xhmp3   holdm  holdv  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ cross-coupled
xhmn1   holdm  holdv  hmx1   vss    sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ cross-coupled, next to the output
xhmn2   hmx1   trip   hmx2   vss    sky130_fd_pr__nfet_01v8     w=2.1  l=0.15 ad=0.609 as=0.609 pd=4.78  ps=4.78  $ request, wide to keep the pair fast
xhmn3   hmx2   clk    vss    vss    sky130_fd_pr__nfet_01v8     w=2.1  l=0.15 ad=0.609 as=0.609 pd=4.78  ps=4.78  $ clk arrives first

* ---- metastability filter ----------------------------------------------------
* A grant needs its own hold node a threshold below the other one, so a
* balanced pair gives neither output.
xfvp    grantv holdv  holdm  vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ lvt, grants 30 ps sooner at slow
xfvn    grantv holdv  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xfmp    grantm holdm  holdv  vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ lvt, grants 30 ps sooner at slow
xfmn    grantm holdm  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum

* ---- valid output ------------------------------------------------------------
xvbn    validb grantv vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ light load on the filter
xvbp    validb grantv vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ light load on the filter
xvon    valid  validb vss    vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ two kit inputs and the route
xvop    valid  validb vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ two kit inputs and the route

* ---- meta latch --------------------------------------------------------------
xmbp1   mbx    metaq  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ NOR2, rises only on clear
xmbp2   metab  grantm mbx    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ NOR2, rises only on clear
xmbn1   metab  grantm vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ set
xmbn2   metab  metaq  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ hold
xmqp1   mqx1   metab  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ NOR3 keeper, not timed
xmqp2   mqx2   clr    mqx1   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ NOR3 keeper, not timed
xmqp3   metaq  meta_off mqx2   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ NOR3 keeper, not timed
xmqn1   metaq  metab  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xmqn2   metaq  clr    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xmqn3   metaq  meta_off vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xmon    meta   metab  vss    vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ three kit inputs and the route
xmop    meta   metab  vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ three kit inputs and the route

* ---- wire loads --------------------------------------------------------------
cwstartb startb vss   1f   $ wire load, remove when drawn
cwdlya  dlya   vss    0.5f $ wire load, remove when drawn
cwclkd  clkdel vss    0.5f $ wire load, remove when drawn
cwramp  ramp   vss    1.5f $ wire load, remove when drawn
cwsetr  setr   vss    1f   $ wire load, remove when drawn
cwslr   slr    vss    2f   $ wire load, remove when drawn
cwtfa   tfa    vss    0.3f $ wire load, remove when drawn
cwtfb   tfb    vss    0.3f $ wire load, remove when drawn
cwtrip  trip   vss    6f   $ wire load, remove when drawn
cwenf   enf    vss    0.3f $ wire load, remove when drawn
cwholdv holdv  vss    1f   $ wire load, remove when drawn
cwholdm holdm  vss    1f   $ wire load, remove when drawn
cwgrntv grantv vss    0.5f $ wire load, remove when drawn
cwgrntm grantm vss    0.5f $ wire load, remove when drawn
cwvalb  validb vss    0.5f $ wire load, remove when drawn
cwmetab metab  vss    1f   $ wire load, remove when drawn
cwmetaq metaq  vss    0.5f $ wire load, remove when drawn
.ends detector
