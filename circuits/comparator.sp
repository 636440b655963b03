* ==============================================================================
* comparator.sp    StrongARM comparator, SR latch and ready flag
* ==============================================================================
.subckt comparator inp inn clk outp outn flag xp xn vdd vss

* ---- clock inverter ------------------------------------------------------------
xclkn   clkb   clk    vss    vss    sky130_fd_pr__nfet_01v8     w=3   l=0.15      ad=0.87  as=0.87  pd=6.58   ps=6.58     $ tail, clamp and four reset gates, about 25 fF
xclkp   clkb   clk    vdd    vdd    sky130_fd_pr__pfet_01v8     w=6   l=0.15      ad=1.74  as=1.74  pd=12.58  ps=12.58

* ---- tail and input pair -----------------------------------------------------------
* The tail is pulled to vss in reset, so that every decision starts from the
* same state whatever the length of the reset. The pair (gates near vcm) is
* then off, with no current through it or the reset switches. Its n-well is
* tied to vdd, because a well on the tail would add to the tail's swing.
xtail   tail   clkb   vdd    vdd    sky130_fd_pr__pfet_01v8     w=10  l=0.15 nf=2 ad=1.45  as=2.9   pd=10.58  ps=21.16    $ 0.18 V drop at slow, 0.08 ns faster than 8 there
xclamp  tail   clkb   vss    vss    sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=2 ad=0.29  as=0.58  pd=2.58   ps=5.16     $ tail below 10 mV within 0.55 ns of clk falling
xinp    xn     inp    tail   vdd    sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5  nf=10 ad=17.4 as=20.88 pd=122.9  ps=147.48   $ VSG 0.83 V at slow, sigma(Vth) 1.4 mV
xinn    xp     inn    tail   vdd    sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5  nf=10 ad=17.4 as=20.88 pd=122.9  ps=147.48   $ VSG 0.83 V at slow, sigma(Vth) 1.4 mV

* ---- kick cancellation -------------------------------------------------------------
* The pair's gate charge lifts both DAC top plates as the tail rises. Short
* fingers of the pair's device type and length on each input, with source and
* drain on tailb, give back a charge of the other sign. tailb sits at vdd in
* reset and is pulled down by the tail itself, so that both charges move
* within the same part of the integration at every corner.
xtailbn tailb  tail   vss    vss    sky130_fd_pr__nfet_01v8     w=10  l=0.15 nf=4 ad=1.45  as=2.175 pd=11.16  ps=16.74    $ tailb below 0.9 V before the integration ends at fast
xtailbp tailb  clk    vdd    vdd    sky130_fd_pr__pfet_01v8     w=3   l=0.15      ad=0.87  as=0.87  pd=6.58   ps=6.58     $ resets tailb between decisions, first_shift_tau within 0.02 at each corner
xneutp  tailb  inp    tailb  vdd    sky130_fd_pr__pfet_01v8_lvt w=16  l=0.5  nf=2 ad=4.64  as=4.64  pd=33.16  ps=33.16    $ 1.1 times the pair's charge at tt, which balances slow against fast
xneutn  tailb  inn    tailb  vdd    sky130_fd_pr__pfet_01v8_lvt w=16  l=0.5  nf=2 ad=4.64  as=4.64  pd=33.16  ps=33.16    $ 1.1 times the pair's charge at tt, which balances slow against fast

* ---- regenerative latch -------------------------------------------------------------
xcrossp latp   latn   xp     vdd    sky130_fd_pr__pfet_01v8_lvt w=16  l=0.35 nf=4 ad=2.32  as=3.48  pd=17.16  ps=25.74    $ shortest lvt length for 40 % less tau at slow, wider to keep the gate area
xcrossn latn   latp   xn     vdd    sky130_fd_pr__pfet_01v8_lvt w=16  l=0.35 nf=4 ad=2.32  as=3.48  pd=17.16  ps=25.74    $ shortest lvt length for 40 % less tau at slow, wider to keep the gate area
xlatchp latp   latn   vss    vss    sky130_fd_pr__nfet_01v8_lvt w=3   l=0.15 nf=2 ad=0.435 as=0.87  pd=3.58   ps=7.16     $ lvt, since nfet_01v8 is off at the 0.72 V metastable point at slow
xlatchn latn   latp   vss    vss    sky130_fd_pr__nfet_01v8_lvt w=3   l=0.15 nf=2 ad=0.435 as=0.87  pd=3.58   ps=7.16     $ lvt, since nfet_01v8 is off at the 0.72 V metastable point at slow

* ---- reset switches ------------------------------------------------------------------
xrstlp  latp   clkb   vss    vss    sky130_fd_pr__nfet_01v8     w=2   l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58     $ flag back low within 0.55 ns of clk at slow, extracted
xrstln  latn   clkb   vss    vss    sky130_fd_pr__nfet_01v8     w=2   l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58
xrstxp  xp     clkb   vss    vss    sky130_fd_pr__nfet_01v8     w=2   l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58
xrstxn  xn     clkb   vss    vss    sky130_fd_pr__nfet_01v8     w=2   l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58

* ---- output inverters -----------------------------------------------------------------
* The PMOS are lvt to hold the threshold above the 0.77 V that latp and latn
* share at balance at slow. With pfet_01v8 both inverters switched there, and a
* metastable decision raised the flag and set both outputs.
xbufpn  setb   latp   vss    vss    sky130_fd_pr__nfet_01v8     w=1.5 l=0.15      ad=0.435 as=0.435 pd=3.58   ps=3.58
xbufpp  setb   latp   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35      ad=0.58  as=0.58  pd=4.58   ps=4.58
xbufnn  resetb latn   vss    vss    sky130_fd_pr__nfet_01v8     w=1.5 l=0.15      ad=0.435 as=0.435 pd=3.58   ps=3.58
xbufnp  resetb latn   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35      ad=0.58  as=0.58  pd=4.58   ps=4.58

* ---- SR latch ------------------------------------------------------------------------------
xsrp1   outp   setb   vdd    vdd    sky130_fd_pr__pfet_01v8     w=2   l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58     $ two inv_2 loads and wire, about 15 fF
xsrp2   outp   outn   vdd    vdd    sky130_fd_pr__pfet_01v8     w=2   l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58
xsrp3   outp   setb   srp    vss    sky130_fd_pr__nfet_01v8     w=2   l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58
xsrp4   srp    outn   vss    vss    sky130_fd_pr__nfet_01v8     w=2   l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58
xsrn1   outn   resetb vdd    vdd    sky130_fd_pr__pfet_01v8     w=2   l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58
xsrn2   outn   outp   vdd    vdd    sky130_fd_pr__pfet_01v8     w=2   l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58
xsrn3   outn   resetb srn    vss    sky130_fd_pr__nfet_01v8     w=2   l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58
xsrn4   srn    outp   vss    vss    sky130_fd_pr__nfet_01v8     w=2   l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58

* ---- ready flag -----------------------------------------------------------------------------
* The pull-down is split into two stacks of opposite order, so setb and resetb
* see the same load and give the flag the same delay for either outcome.
xflp1   flag   setb   vdd    vdd    sky130_fd_pr__pfet_01v8     w=4   l=0.15      ad=1.16  as=1.16  pd=8.58   ps=8.58     $ 10 fF detector input and one inverter
xflp2   flag   resetb vdd    vdd    sky130_fd_pr__pfet_01v8     w=4   l=0.15      ad=1.16  as=1.16  pd=8.58   ps=8.58
xfln1   flag   setb   fla    vss    sky130_fd_pr__nfet_01v8     w=2   l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58
xfln2   fla    resetb vss    vss    sky130_fd_pr__nfet_01v8     w=2   l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58
xfln3   flag   resetb flb    vss    sky130_fd_pr__nfet_01v8     w=2   l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58
xfln4   flb    setb   vss    vss    sky130_fd_pr__nfet_01v8     w=2   l=0.15      ad=0.58  as=0.58  pd=4.58   ps=4.58
.ends comparator
