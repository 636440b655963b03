detector_window: race of the ramp trip against the comparator flag
* ==============================================================================
* detector_window.sp    Race times of comparator and detector
* ==============================================================================
* The comparator drives the detector's xp and xn as in the channel. The
* detector's own flag input is held low, so the ramp runs to its trip at every
* code and both sides of the race are timed from clk: clk to trip against clk
* to flag. A second detector, with no ramp current, is the flag's load. Each
* run times one decision from the operating point, which the comparator meets
* as it meets a calibration trial or a first decision in the channel.

.param lsb   = 2.1m

* ---- supplies --------------------------------------------------------------------
* The detector, the ramp DAC and its reference share vdut, whose current is the
* power figure.
vsup    vdd    0      {vdd}
vdut    vddd   0      {vdd}
vcom    cm     0      {vcm}

* ---- bias current ------------------------------------------------------------------
ibias   vddd   ibias  10u
ribias  vddd   ibias  10meg

* ---- clock and clear ----------------------------------------------------------------
vclk    clksrc 0      pulse(0 {vdd} 1n 0.2n 0.2n 3n 12.5n)
rclk    clksrc clkin  50
xclkbuf clkin  0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vclr    clrsrc 0      pulse({vdd} 0 0.1n 0.2n 0.2n 8n 12.5n)
xclrbuf clrsrc 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2

* ---- comparator input ---------------------------------------------------------------
* Each input sees 1.6 pF, the DAC side it faces in the channel, through 100 Ohm.
vdiff   diff   0      dc {4*lsb}
einp    srcp   cm     diff 0  0.5
einn    srcn   cm     diff 0 -0.5
rinp    srcp   inp    100
rinn    srcn   inn    100
cdacp   inp    0      1.6p
cdacn   inn    0      1.6p

* ---- ramp code and window ratio -----------------------------------------------------
vcode0  cs0    0      0
vcode1  cs1    0      0
vcode2  cs2    0      0
vcode3  cs3    0      0
vcode4  cs4    0      0
vcal    cals   0      0
xbc0    cs0    0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xbc1    cs1    0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xbc2    cs2    0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xbc3    cs3    0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xbc4    cs4    0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xbcal   cals   0 0 vdd vdd cal_done sky130_fd_sc_hd__buf_1

* ---- comparator, detector, ramp DAC and its reference -------------------------------
xcmp    inp inn clk outp outn flag xp xn vdd 0 comparator
xdet    xp xn clk low clr low ramp en valid meta vddd 0 detector
xrbias  ibias  iramp  vddd   0      ramp_bias
xdac    iramp code0 code1 code2 code3 code4 cal_done en ramp vddd 0 ramp_dac
vlow    low    0      0

* ---- loads as in the channel --------------------------------------------------------
xflagld 0 0 clk flag clr low rampld enld validld metald vdd 0 detector
xoutp   outp   0 0 vdd vdd outpld sky130_fd_sc_hd__inv_1
xoutn1  outn   0 0 vdd vdd outnld1 sky130_fd_sc_hd__inv_1
xoutn2  outn   0 0 vdd vdd outnld2 sky130_fd_sc_hd__inv_1
cwflag  flag   0      4f
cwoutn  outn   0      4f
cwoutp  outp   0      4f
xlv1    valid  0 0 vdd vdd lv1   sky130_fd_sc_hd__inv_1
xlm1    meta   0 0 vdd vdd lm1   sky130_fd_sc_hd__inv_1

.csparam vddc = {vdd}

.control
set num_threads=1
save clk flag ramp xp xn xcmp.latp xcmp.latn xdet.setr xdet.trip xdet.startb i(vdut)
let half  = vddc/2
let lsbv  = 2.1m
let nbase = 20
* nbase is the base current of ramp_dac in units

* ---- comparator side: clk to flag against input -------------------------------------
compose sizes values 0.25 0.5 1 2 4
let nsize  = length(sizes)
let tflag  = vector(nsize)
let tlatch = vector(nsize)
let tstart = vector(nsize)
let k = 0
while k < nsize
  let input = sizes[k]*lsbv
  alter vdiff dc = input
  tran 2p 3.2n
  meas tran vm find v(ramp) when v(xdet.setr)=v(ramp) cross=1
  meas tran tf trig v(clk) val=half rise=1 targ v(flag) val=half rise=1
  meas tran tl trig v(clk) val=half rise=1 targ v(xcmp.latp) val=vm rise=1
  meas tran tc trig v(clk) val=half rise=1 targ v(xdet.startb) val=half fall=1
  set tf = "$&tf"
  set tl = "$&tl"
  set tc = "$&tc"
  destroy all
  let tflag[k]  = $tf
  let tlatch[k] = $tl
  let tstart[k] = $tc
  let k = k + 1
end

* tau and t0 from a least-squares fit of t against ln(1 / x) over 0.25 to 2 LSB
let logx  = ln(1/sizes[0,3])
let tfit  = tflag[0,3]
let dlogx = logx - mean(logx)
let tau   = mean(dlogx*(tfit - mean(tfit)))/mean(dlogx*dlogx)
let t0    = mean(tfit) - tau*mean(logx)
let tflag4 = tflag[4]

* ---- detector side: clk to trip against code ----------------------------------------
* Each run lasts 3.6 ns, because at slow, code 0 with cal_done high trips about
* 1.9 ns after clk.
alter vdiff dc = 4*lsbv
compose codes values 0 4 8 12 16 20 24 28 31
let ncode  = length(codes)
let ttrip  = vector(ncode)
let tramp  = vector(ncode)
let ttripk = vector(ncode)
let vmk    = vector(ncode)
let pass = 0
while pass < 2
  alter vcal dc = pass*vddc
  let index = 0
  while index < ncode
    let code = codes[index]
    alter vcode0 dc = vddc*(code - 2*floor(code/2))
    alter vcode1 dc = vddc*(floor(code/2) - 2*floor(code/4))
    alter vcode2 dc = vddc*(floor(code/4) - 2*floor(code/8))
    alter vcode3 dc = vddc*(floor(code/8) - 2*floor(code/16))
    alter vcode4 dc = vddc*floor(code/16)
    tran 2p 3.6n
    meas tran vm find v(ramp) when v(xdet.setr)=v(ramp) cross=1
    meas tran tt trig v(clk) val=half rise=1 targ v(xdet.trip) val=half rise=1
    meas tran tv trig v(clk) val=half rise=1 targ v(ramp) val=vm rise=1
    set vm = "$&vm"
    set tt = "$&tt"
    set tv = "$&tv"
    destroy all
    if pass eq 0
      let ttrip[index] = $tt
      let tramp[index] = $tv
      let vmk[index] = $vm
    else
      let ttripk[index] = $tt
    end
    let index = index + 1
  end
  let pass = pass + 1
end

* ---- fits of a + b / N, N the units of the ramp current ----------------------------
let units = nbase + codes
let inv   = 1/units
let dinv  = inv - mean(inv)
let b     = mean(dinv*(ttrip - mean(ttrip)))/mean(dinv*dinv)
let a     = mean(ttrip) - b*mean(inv)
let bk    = mean(dinv*(ttripk - mean(ttripk)))/mean(dinv*dinv)
let ak    = mean(ttripk) - bk*mean(inv)
let fit_error_ps = 1e12*vecmax(abs(ttrip - a - b*inv))

* ---- race figures ----------------------------------------------------------------------
* The search of a 4 LSB residue ends where the trip meets the flag. S_r is the
* part of the window that scales with 1 / I there. The fixed parts run from the
* latch output, or the ramp, crossing the output inverter's threshold to flag or
* trip. ratio_k is the window ratio that cal_done makes.
let s_r          = tflag4 - a
let units_trip   = b/s_r
let trip_code    = units_trip - nbase
let sr_tau       = s_r/tau
let ratio_k      = bk/b
let fixed_comparator_ps = 1e12*(tflag[4] - tlatch[4])
let nearest      = floor(trip_code + 0.5)
if nearest lt 0
  let nearest = 0
end
if nearest gt 31
  let nearest = 31
end
let nearest_index = floor(nearest/4 + 0.5)
if nearest_index gt ncode - 1
  let nearest_index = ncode - 1
end
let fixed_detector_ps   = 1e12*(ttrip[nearest_index] - tramp[nearest_index])
let fixed_mismatch_tau  = (fixed_detector_ps - fixed_comparator_ps)*1e-12/tau
let release_ns   = 1e9*mean(tstart)
let threshold_est_lsb = exp((t0 - ak - bk/(nbase + nearest))/tau)
let step_tau      = (bk/(nbase + nearest) - bk/(nbase + nearest + 1))/tau
let tau_ps        = 1e12*tau
let t0_ns         = 1e9*t0
let s_r_ps        = 1e12*s_r
let flag_4lsb_ns  = 1e9*tflag4
let trip_c0_ns    = 1e9*ttrip[0]
let trip_c16_ns   = 1e9*ttrip[4]
let trip_c31_ns   = 1e9*ttrip[8]
let intercept_ns  = 1e9*a
let vm_v          = mean(vmk)
print tau_ps t0_ns flag_4lsb_ns trip_c0_ns trip_c16_ns trip_c31_ns intercept_ns fit_error_ps
print s_r_ps sr_tau trip_code ratio_k fixed_comparator_ps fixed_detector_ps fixed_mismatch_tau
print release_ns step_tau threshold_est_lsb vm_v

* ---- power of detector and ramp DAC, one decision each 12.5 ns ---------------------
alter vcal dc = vddc
alter vcode4 dc = vddc
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
tran 5p 50n
meas tran idut avg i(vdut) from=12.5n to=50n
set idut = "$&idut"
destroy all
let idut = $idut
let power_uw = -idut*vddc*1e6
print power_uw
.endc
.end
