* ==============================================================================
* detector.sp    Metastability detector: ramp, threshold and arbiter
* ==============================================================================
.subckt detector ramp clk flag clr meta_off en valid meta vdd vss

* ---- ramp capacitor and reset ------------------------------------------------
xcramp  ramp   vss    sky130_fd_pr__cap_mim_m3_1                w=1    l=1                                          $ smallest capm, devices and route add 3.5 fF
xrstc   ramp   clkb   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ ramp from vdd to 1 mV in 0.5 ns at slow
xrsto   ramp   meta_off vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ static, long for low leakage at fast

* ---- clock and ramp enable ---------------------------------------------------
* en also falls at the threshold, so the ramp stops near 1 V and the DAC
* drains never swing to vdd, which would kick pbias.
xckn    clkb   clk    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ reset switch and two gates
xckp    clkb   clk    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ reset switch and two gates
xenp1   enx1   flag   vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ NOR4, four in series
xenp2   enx2   meta_off enx1   vdd    sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ NOR4, four in series
xenp3   enx3   trip   enx2   vdd    sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ NOR4, four in series
xenp4   en     clkb   enx3   vdd    sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ clkb arrives last, next to the output
xenn1   en     clkb   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xenn2   en     meta_off vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xenn3   en     flag   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xenn4   en     trip   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum

* ---- ramp threshold ----------------------------------------------------------
* An lvt pull-down against a weak load trips near 0.95 V on the ramp at
* every corner. rampb is restored while clk is low, with the foot off.
xthn    rampb  ramp   thx    vss    sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ lvt, trips 20% lower than nfet_01v8
xthf    thx    clk    vss    vss    sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ foot, no crowbar while rampb is restored
xthp    rampb  vss    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ weak load, about 1 uA
xthc    rampb  clk    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ restores rampb while clk is low
xtrn    trip   rampb  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ sharpens the slow edge
xtrp    trip   rampb  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ sharpens the slow edge, drives 6 fF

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
cwramp  ramp   vss    1f   $ wire load, remove when drawn
cwclkb  clkb   vss    1.5f $ wire load, remove when drawn
cwrampb rampb  vss    0.5f $ wire load, remove when drawn
cwtrip  trip   vss    1f   $ wire load, remove when drawn
cwholdv holdv  vss    1f   $ wire load, remove when drawn
cwholdm holdm  vss    1f   $ wire load, remove when drawn
cwgrntv grantv vss    0.5f $ wire load, remove when drawn
cwgrntm grantm vss    0.5f $ wire load, remove when drawn
cwvalb  validb vss    0.5f $ wire load, remove when drawn
cwmetab metab  vss    1f   $ wire load, remove when drawn
cwmetaq metaq  vss    0.5f $ wire load, remove when drawn
.ends detector
