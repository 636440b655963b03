* ==============================================================================
* detector.sp    Metastability detector: ramp, threshold and arbiter
* ==============================================================================
.subckt detector ramp clk flag clr meta_off en valid meta vdd vss

* ---- ramp capacitor and reset ---------------------------------------------------
xcramp  ramp   vss    sky130_fd_pr__cap_mim_m3_1 w=1 l=1                                                 $ window against code, see window_tables.py
xrstc   ramp   clkb   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ ramp to 1 mV in 0.5 ns at slow
xrsto   ramp   meta_off vss  vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ static, long for low leakage

* ---- clock and ramp enable ------------------------------------------------------------
xckn    clkb   clk    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ drives a reset switch and a NOR
xckp    clkb   clk    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ drives a reset switch and a NOR
xenp1   enx1   flag   vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94   $ four in series
xenp2   enx2   meta_off enx1 vdd    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94   $ four in series
xenp3   enx3   trip   enx2   vdd    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94   $ four in series
xenp4   en     clkb   enx3   vdd    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94   $ clkb arrives last, next to the output
xenn1   en     clkb   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum
xenn2   en     meta_off vss  vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum
xenn3   en     flag   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum
xenn4   en     trip   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum

* ---- ramp threshold -------------------------------------------------------------------
* The keeper is weak, so the threshold sits near 0.6 V at every corner, and
* rampb is pulled up by clk between decisions.
xthn    rampb  ramp   vss    vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ threshold 0.6 V against the keeper
xthp    rampb  vss    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42   $ weak load, gate off the ramp
xthc    rampb  clk    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ restores rampb while clk is low
xtrn    trip   rampb  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ restores the slow edge
xtrp    trip   rampb  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ restores the slow edge

* ---- arbiter ---------------------------------------------------------------------------
* Both requests are gated by clk, so both grants drop together when clk falls
* and a late flag or a ramp still above threshold cannot grant the other side.
xhvp1   holdv  flag   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ NAND3, cross-coupled pair
xhvp2   holdv  clk    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ NAND3, cross-coupled pair
xhvp3   holdv  holdm  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ NAND3, cross-coupled pair
xhvn1   holdv  holdm  hvx1   vss    sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1    $ feedback next to the output
xhvn2   hvx1   flag   hvx2   vss    sky130_fd_pr__nfet_01v8     w=2.1  l=0.15 ad=0.609 as=0.609 pd=4.78  ps=4.78   $ request
xhvn3   hvx2   clk    vss    vss    sky130_fd_pr__nfet_01v8     w=2.1  l=0.15 ad=0.609 as=0.609 pd=4.78  ps=4.78   $ clk arrives first
xhmp1   holdm  trip   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ NAND3, cross-coupled pair
xhmp2   holdm  clk    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ NAND3, cross-coupled pair
xhmp3   holdm  holdv  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ NAND3, cross-coupled pair
xhmn1   holdm  holdv  hmx1   vss    sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1    $ feedback next to the output
xhmn2   hmx1   trip   hmx2   vss    sky130_fd_pr__nfet_01v8     w=2.1  l=0.15 ad=0.609 as=0.609 pd=4.78  ps=4.78   $ request
xhmn3   hmx2   clk    vss    vss    sky130_fd_pr__nfet_01v8     w=2.1  l=0.15 ad=0.609 as=0.609 pd=4.78  ps=4.78   $ clk arrives first

* ---- metastability filter ------------------------------------------------------------
* A grant needs its own hold node a threshold below the other one, so a
* balanced pair gives neither output.
xfvp    grantv holdv  holdm  vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum
xfvn    grantv holdv  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum
xfmp    grantm holdm  holdv  vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum
xfmn    grantm holdm  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum

* ---- valid output ----------------------------------------------------------------------
xvbn    validb grantv vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ light load on the filter
xvbp    validb grantv vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ light load on the filter
xvon    valid  validb vss    vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ two kit inputs and the route
xvop    valid  validb vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94   $ two kit inputs and the route

* ---- meta latch ------------------------------------------------------------------------
xmbp1   mbx    metaq  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ NOR2
xmbp2   metab  grantm mbx    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ NOR2
xmbn1   metab  grantm vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ set path
xmbn2   metab  metaq  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ hold
xmqp1   mqx1   metab  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ NOR3 keeper, not timed
xmqp2   mqx2   clr    mqx1   vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ NOR3 keeper, not timed
xmqp3   metaq  meta_off mqx2 vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ NOR3 keeper, not timed
xmqn1   metaq  metab  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum
xmqn2   metaq  clr    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum
xmqn3   metaq  meta_off vss  vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum
xmon    meta   metab  vss    vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ three kit inputs and the route
xmop    meta   metab  vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94   $ three kit inputs and the route

* ---- wire loads -------------------------------------------------------------------------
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
