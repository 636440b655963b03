* ==============================================================================
* detector.sp    Metastability detector: ramp start, trip copy and arbiter
* ==============================================================================
.subckt detector xp xn clk flag clr meta_off ramp en valid meta vdd vss

* ---- end of integration ------------------------------------------------------
* startb is precharged while clk is low and falls once the common mode of the
* comparator's integration nodes reaches the sense threshold, so the ramp
* starts at the end of integration. A weak clocked pull-down helps the sense
* devices where integration is slow, and the keeper lets go as soon as start
* rises. A decision whose integration nodes never rise is started by clkdel,
* so it ends by the set rule and never without an answer.
xspc    startb clk    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ precharge, minimum
xskp    startb start  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ weak keeper against leakage at fast
xsnp    startb xp     vss    vss    sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ lvt for an early fall, about 3 fF on xp
xsnn    startb xn     vss    vss    sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ same load on xn
xsnf    startb clk    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=1.3  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ weak clocked pull-down, earlier start where integration is slow
xsto    startb clkdel vss    vss    sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   $ time-out start

* ---- time-out ----------------------------------------------------------------
* clkdel rises about 1.6 ns after clk at tt and fast and 2 ns at slow, well
* after the latest end of integration, and falls soon after clk.
xdl1p   dlya   clk    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ fast recovery in reset
xdl1n   dlya   clk    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ long, slow fall sets the delay
xdlc    vss    dlya   vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ gate load, about 35 fF
xdl2p   clkdel dlya   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xdl2n   clkdel dlya   vss    vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ falls fast in reset

* ---- ramp reset --------------------------------------------------------------
* The ramp current keeps flowing during reset and returns through xrst, so the
* ramp waits at I times the switch's resistance and every window loses the
* same time C R, whatever the code.
xrst    ramp   startb vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=1.0  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ about 6.5 kOhm, C R near 3 tau
xrsto   ramp   meta_off vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ static, long for low leakage at fast

* ---- ramp capacitor and kick -------------------------------------------------
* The bottom plate rises with start, so the ramp steps up by about a quarter of
* vdd when it starts and the DAC's range covers the window at every corner.
xcramp  ramp   start  sky130_fd_pr__cap_mim_m3_1                w=1.7  l=1.7                                        $ kick of about 0.55 V
xkp     start  startb vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ drives the bottom plate
xkn     start  startb vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum

* ---- trip path ---------------------------------------------------------------
* A copy of the comparator's output stage, drawn from the same layout, so trip
* follows the ramp as flag follows the latch. Its second input is tied low,
* so resetr stays high and only the ramp can raise trip. The sizes must follow
* comparator.sp.
xtbpn   setr   ramp   vss    vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ as xbufpn
xtbpp   setr   ramp   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xbufpp
xtbnn   resetr vss    vss    vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ as xbufnn, held off
xtbnp   resetr vss    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xbufnp, held on
xtsp1   outpr  setr   vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xsrp1
xtsp2   outpr  outnr  vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xsrp2
xtsp3   outpr  setr   srpr   vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xsrp3
xtsp4   srpr   outnr  vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xsrp4
xtsn1   outnr  resetr vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xsrn1
xtsn2   outnr  outpr  vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xsrn2
xtsn3   outnr  resetr srnr   vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xsrn3
xtsn4   srnr   outpr  vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xsrn4
xtfp1   trip   setr   vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ as xflp1
xtfp2   trip   resetr vdd    vdd    sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ as xflp2
xtfn1   trip   setr   tfa    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xfln1
xtfn2   tfa    resetr vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xfln2
xtfn3   trip   resetr tfb    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xfln3
xtfn4   tfb    setr   vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as xfln4
xttrim  vss    trip   vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.9  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ gate load, slows trip about 10 ps towards the flag path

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
* The whole pull-down stack is lvt, since nfet_01v8 is nearly off at the 0.75 V
* metastable point at slow and its request devices would start the fall later.
* The request and clk devices keep the gate area of the first cut, because
* flag, trip and clk must see the loads that the race was matched with.
xhvp1   holdv  flag   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ NAND3, minimum
xhvp2   holdv  clk    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ NAND3, minimum
xhvp3   holdv  holdm  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=5.04 l=0.35 ad=1.46  as=1.46  pd=10.66 ps=10.66 $ cross-coupled, wide for a short tau and a quick return of the losing side
xhvn1   holdv  holdm  hvx1   vss    sky130_fd_pr__nfet_01v8_lvt w=4.2  l=0.15 ad=1.22  as=1.22  pd=8.98  ps=8.98  $ cross-coupled, next to the output
xhvn2   hvx1   flag   hvx2   vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ request, load on flag as in the first cut
xhvn3   hvx2   clk    vss    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ clk arrives first, load on clk as in the first cut
xhmp1   holdm  trip   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ NAND3, minimum
xhmp2   holdm  clk    vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ NAND3, minimum
xhmp3   holdm  holdv  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=5.04 l=0.35 ad=1.46  as=1.46  pd=10.66 ps=10.66 $ cross-coupled, wide for a short tau and a quick return of the losing side
xhmn1   holdm  holdv  hmx1   vss    sky130_fd_pr__nfet_01v8_lvt w=4.2  l=0.15 ad=1.22  as=1.22  pd=8.98  ps=8.98  $ cross-coupled, next to the output
xhmn2   hmx1   trip   hmx2   vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ request, load on trip as in the first cut
xhmn3   hmx2   clk    vss    vss    sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ clk arrives first, load on clk as in the first cut

* ---- metastability filter ----------------------------------------------------
* A grant needs its own hold node a threshold below the other one, so a
* balanced pair gives neither output. The grant is charged from the losing
* hold node, so it follows the pair's pull-up, and a wider filter gained
* nothing at slow.
xfvp    grantv holdv  holdm  vdd    sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ lvt, grants sooner at slow
xfvn    grantv holdv  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum
xfmp    grantm holdm  holdv  vdd    sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ lvt, grants sooner at slow
xfmn    grantm holdm  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum

* ---- valid output ------------------------------------------------------------
xvbn    validb grantv vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ light load on the filter
xvbp    validb grantv vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ light load on the filter
xvon    valid  validb vss    vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ kit input across the channel
xvop    valid  validb vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ kit input across the channel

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
xmon    meta   metab  vss    vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ kit input across the channel
xmop    meta   metab  vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94  $ kit input across the channel

.ends detector
