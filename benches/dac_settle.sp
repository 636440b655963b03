dac_settle: differential DAC through one conversion, settling and bit steps
* ==============================================================================
* dac_settle.sp    DAC settling, bit steps, gain and reference droop
* ==============================================================================

* ---- supplies and references -----------------------------------------------------
vsup     vdd      0         {vdd}
vrefsrc  vref_src 0         {vref}
rref     vref_src vrefp     10
vcmsrc   vcm_src  0         {vcm}
rcm      vcm_src  vcm       10

* ---- inputs ----------------------------------------------------------------------
* 85.5 LSB differential converts to 597 (1001010101), which switches the bits
* in both directions and ends with the top plates near vcm.
.param vdiff = {85.5*2.4/1024}
vinpsrc  vinp_src 0         {vcm + vdiff/2}
rinp     vinp_src vinp      50
vinnsrc  vinn_src 0         {vcm - vdiff/2}
rinn     vinn_src vinn      50

* ---- control timing --------------------------------------------------------------
* Top plates open at 10 ns and input switches at 11 ns, then one bit pair
* switches every 6 ns from 17 ns. Tracking starts again at 71 ns, and the same
* input is sampled again after 30 ns of it.
vtrk     trk_src  0         pulse({vdd} 0 10n 0.5n 0.5n 60.5n 91n)
vsmp     smp_src  0         pulse({vdd} 0 11n 0.5n 0.5n 59.5n 91n)
vb8      b8_src   0         pulse(0 {vdd} 17n 0.5n 0.5n 53.5n 200n)
vb7      b7_src   0         pulse(0 {vdd} 23n 0.5n 0.5n 47.5n 200n)
vb6      b6_src   0         pulse(0 {vdd} 29n 0.5n 0.5n 41.5n 200n)
vb5      b5_src   0         pulse(0 {vdd} 35n 0.5n 0.5n 35.5n 200n)
vb4      b4_src   0         pulse(0 {vdd} 41n 0.5n 0.5n 29.5n 200n)
vb3      b3_src   0         pulse(0 {vdd} 47n 0.5n 0.5n 23.5n 200n)
vb2      b2_src   0         pulse(0 {vdd} 53n 0.5n 0.5n 17.5n 200n)
vb1      b1_src   0         pulse(0 {vdd} 59n 0.5n 0.5n 11.5n 200n)
vb0      b0_src   0         pulse(0 {vdd} 65n 0.5n 0.5n 5.5n 200n)

rtrk     trk_src  trk_in    50
rsmp     smp_src  smp_in    50
rb8      b8_src   b8_in     50
rb7      b7_src   b7_in     50
rb6      b6_src   b6_in     50
rb5      b5_src   b5_in     50
rb4      b4_src   b4_in     50
rb3      b3_src   b3_in     50
rb2      b2_src   b2_in     50
rb1      b1_src   b1_in     50
rb0      b0_src   b0_in     50

* ---- control buffers -------------------------------------------------------------
xbtrk    trk_in 0 0 vdd vdd trk   sky130_fd_sc_hd__buf_4
xbsmp    smp_in 0 0 vdd vdd smp   sky130_fd_sc_hd__buf_8
xbb8     b8_in  0 0 vdd vdd s8    sky130_fd_sc_hd__buf_4
xbb7     b7_in  0 0 vdd vdd s7    sky130_fd_sc_hd__buf_4
xbb6     b6_in  0 0 vdd vdd s6    sky130_fd_sc_hd__buf_4
xbb5     b5_in  0 0 vdd vdd s5    sky130_fd_sc_hd__buf_4
xbb4     b4_in  0 0 vdd vdd s4    sky130_fd_sc_hd__buf_4
xbb3     b3_in  0 0 vdd vdd s3    sky130_fd_sc_hd__buf_4
xbb2     b2_in  0 0 vdd vdd s2    sky130_fd_sc_hd__buf_4
xbb1     b1_in  0 0 vdd vdd s1    sky130_fd_sc_hd__buf_4
xbb0     b0_in  0 0 vdd vdd s0    sky130_fd_sc_hd__buf_4

* ---- P side ----------------------------------------------------------------------
* Bits 8, 5, 3 and 1 follow a decision of 1 and go P up, N down. The others go
* P down, N up.
xarrp    topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vcm trk vdd 0 dac_array
xswp8    bp8 vinp vrefp vcm smp s8 0  vdd 0 dac_switch k=16
xswp7    bp7 vinp vrefp vcm smp 0  s7 vdd 0 dac_switch k=8
xswp6    bp6 vinp vrefp vcm smp 0  s6 vdd 0 dac_switch k=4
xswp5    bp5 vinp vrefp vcm smp s5 0  vdd 0 dac_switch k=2
xswp4    bp4 vinp vrefp vcm smp 0  s4 vdd 0 dac_switch k=1
xswp3    bp3 vinp vrefp vcm smp s3 0  vdd 0 dac_switch k=1
xswp2    bp2 vinp vrefp vcm smp 0  s2 vdd 0 dac_switch k=1
xswp1    bp1 vinp vrefp vcm smp s1 0  vdd 0 dac_switch k=1
xswp0    bp0 vinp vrefp vcm smp 0  s0 vdd 0 dac_switch k=1
xswpt    bpt vinp vrefp vcm smp 0  0  vdd 0 dac_switch k=1

* ---- N side ----------------------------------------------------------------------
xarrn    topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt vcm trk vdd 0 dac_array
xswn8    bn8 vinn vrefp vcm smp 0  s8 vdd 0 dac_switch k=16
xswn7    bn7 vinn vrefp vcm smp s7 0  vdd 0 dac_switch k=8
xswn6    bn6 vinn vrefp vcm smp s6 0  vdd 0 dac_switch k=4
xswn5    bn5 vinn vrefp vcm smp 0  s5 vdd 0 dac_switch k=2
xswn4    bn4 vinn vrefp vcm smp s4 0  vdd 0 dac_switch k=1
xswn3    bn3 vinn vrefp vcm smp 0  s3 vdd 0 dac_switch k=1
xswn2    bn2 vinn vrefp vcm smp s2 0  vdd 0 dac_switch k=1
xswn1    bn1 vinn vrefp vcm smp 0  s1 vdd 0 dac_switch k=1
xswn0    bn0 vinn vrefp vcm smp s0 0  vdd 0 dac_switch k=1
xswnt    bnt vinn vrefp vcm smp 0  0  vdd 0 dac_switch k=1

* ---- top plates, decoupling and comparator load ----------------------------------
xtop     topp topn vcm trk vdd 0 top_switch
xdecap   vrefp vcm 0 ref_decap

* The comparator is held in reset, the state it is in while the DAC settles.
xcmp     topp topn 0 outp outn flag intp intn vdd 0 comparator

.control
set num_threads=1
save topp topn vinp vinn vrefp vcm
tran 10p 107n 0 10p

* Values at an instant are means over the 50 ps before it, which keeps meas
* and its printout out of the figures.
let lsb = 2.4/1024
let vin = v(vinp) - v(vinn)
let vd  = v(topp) - v(topn)
let vr  = v(vrefp)
let vc  = v(vcm)

* ---- gain at sampling ------------------------------------------------------------
let w = (time gt 9.85n)*(time le 9.9n)
let vin_held = mean(vin*w)/mean(w)
let w = (time gt 16.85n)*(time le 16.9n)
let top_held = mean(vd*w)/mean(w)
let vr_idle  = mean(vr*w)/mean(w)
let vc_idle  = mean(vc*w)/mean(w)
let gain = top_held/vin_held
let band = 0.5*lsb*abs(gain)

* ---- settling after the input switches open --------------------------------------
* Events are timed from the 50 % point of the source edge, so buffer and driver
* delays count as settling.
let t0 = 11.25n
let mask = (abs(vd - top_held) gt band)*(time ge t0)*(time le 16.9n)
let settle_sample_ns = (vecmax(mask*time) - t0)*(vecmax(mask) gt 0)*1e9

* ---- bit events ------------------------------------------------------------------
* Steps are divided by the gain, so they read 2^k LSB at the input whatever the
* attenuation. Settling counts against 0.5 LSB at the top plates.
let settle_worst_ns = 0
let ref_settle_ns = 0
let before = top_held
compose steps values 0 0 0 0 0 0 0 0 0
foreach i 0 1 2 3 4 5 6 7 8
  let t0 = 17.25n + $i*6n
  let t1 = t0 + 5.6n
  let w = (time gt t1 - 50p)*(time le t1)
  let after = mean(vd*w)/mean(w)
  let steps[$i] = abs(after - before)/(lsb*abs(gain))
  let mask = (abs(vd - after) gt band)*(time ge t0)*(time le t1)
  let settle = (vecmax(mask*time) - t0)*(vecmax(mask) gt 0)*1e9
  if settle gt settle_worst_ns
    let settle_worst_ns = settle
  end
  let before = after
  let vr_end = mean(vr*w)/mean(w)
  let mask = (abs(vr - vr_end) gt lsb/2)*(time ge t0)*(time le t1)
  let settle = (vecmax(mask*time) - t0)*(vecmax(mask) gt 0)*1e9
  if settle gt ref_settle_ns
    let ref_settle_ns = settle
  end
end

* ---- second sample after 30 ns of tracking ---------------------------------------
let w = (time gt 106.85n)*(time le 106.9n)
let top_held2 = mean(vd*w)/mean(w)
let resample_error_lsb = abs(top_held2 - top_held)/(lsb*abs(gain))

* ---- reference droop -------------------------------------------------------------
let converting = (time ge 17n)*(time le 71n)
let droop_mv = (vr_idle - vecmin(vr + 10*(1 - converting)))*1e3
let vcm_dev_mv = vecmax(abs(vc - vc_idle)*(time ge 11n)*(time le 71n))*1e3

* ---- figures ---------------------------------------------------------------------
let step8_lsb = steps[0]
let step7_lsb = steps[1]
let step6_lsb = steps[2]
let step5_lsb = steps[3]
let step4_lsb = steps[4]
let step3_lsb = steps[5]
let step2_lsb = steps[6]
let step1_lsb = steps[7]
let step0_lsb = steps[8]
print gain settle_worst_ns settle_sample_ns
print step8_lsb step7_lsb step6_lsb step5_lsb step4_lsb step3_lsb step2_lsb step1_lsb step0_lsb
print droop_mv ref_settle_ns vcm_dev_mv resample_error_lsb
.endc
.end
