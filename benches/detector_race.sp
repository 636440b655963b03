detector arbiter race between flag and ramp crossing
* ==============================================================================
* detector_race.sp    Arbiter outcome as flag races the ramp
* ==============================================================================

* ---- supplies ----------------------------------------------------------------
vdut    vdd    0      {vdd}
vdrv    vdrv   0      {vdd}

* ---- bias current ------------------------------------------------------------
ibias   vdd    ibias  10u
ribias  vdd    ibias  10meg

* ---- clock and clear ---------------------------------------------------------
vclk    clks   0      pulse(0 {vdd} 4n  0.5n 0.5n 4n 12.5n)
vclr    clrs   0      pulse({vdd} 0 1n  0.5n 0.5n 9.5n 12.5n)
rclk    clks   clkin  50
rclr    clrs   clrin  50
xbclk   clkin  0 0 vdrv vdrv clk   sky130_fd_sc_hd__buf_4
xbclr   clrin  0 0 vdrv vdrv clr   sky130_fd_sc_hd__buf_2
cclk    clk    0      10f

* ---- ramp code 16, after calibration -----------------------------------------
vlow    clow   0      0
vhigh   chigh  0      {vdd}
xbc0    clow   0 0 vdrv vdrv code0 sky130_fd_sc_hd__buf_1
xbc1    clow   0 0 vdrv vdrv code1 sky130_fd_sc_hd__buf_1
xbc2    clow   0 0 vdrv vdrv code2 sky130_fd_sc_hd__buf_1
xbc3    clow   0 0 vdrv vdrv code3 sky130_fd_sc_hd__buf_1
xbc4    chigh  0 0 vdrv vdrv code4 sky130_fd_sc_hd__buf_1
xbcal   chigh  0 0 vdrv vdrv cal_done sky130_fd_sc_hd__buf_1

* ---- integration nodes ---------------------------------------------------------
* xp and xn rise 0.1 ns after clk, as the comparator's integration nodes do,
* and fall with clk. The control section holds them low in the decisions that
* stand for an integration that never reaches the latch threshold.
vint    ints   0      pwl(0 0 1 0)
rintp   ints   xp     200
rintn   ints   xn     200
cintp   xp     0      50f
cintn   xn     0      50f

* ---- flag and test input -----------------------------------------------------
* The flag edges are placed by the control section once the crossing is known.
vflag   flags  0      pwl(0 0 1 0)
vmoff   moffs  0      pwl(0 0 1 0)
rflag   flags  flagin 50
rmoff   moffs  moffin 50
xbflag  flagin 0 0 vdrv vdrv flag  sky130_fd_sc_hd__buf_2
xbmoff  moffin 0 0 vdrv vdrv meta_off sky130_fd_sc_hd__buf_1

* ---- detector and ramp DAC ---------------------------------------------------
xdet    xp xn clk flag clr meta_off ramp en valid meta vdd 0 detector
xdac    ibias code0 code1 code2 code3 code4 cal_done en ramp vdd 0 ramp_dac

* ---- sequencer inputs as loads, one kit input each ---------------------------
xlv1    valid  0 0 vdrv vdrv lv1   sky130_fd_sc_hd__inv_1
xlm1    meta   0 0 vdrv vdrv lm1   sky130_fd_sc_hd__inv_1
croutv  valid  0      3f
croutm  meta   0      3f

.csparam vddc = {vdd}
.save v(clk) v(clks) v(flag) v(flags) v(xdet.trip) v(xdet.grantv) v(xdet.grantm) v(valid) v(meta) v(vdd) v(xp)

.control
set num_threads=1

* ---- decision list -----------------------------------------------------------
* Skew is flag minus the tie, the flag time at which the arbiter changes its
* answer. Two decisions follow with meta_off high, with the flag 0.3 ns after
* and before the ramp crossing, and two with xp and xn held low and no flag.
let period = 12.5e-9
let tclk0  = 4.25e-9
let half   = 0.5*vddc
compose skew values (-200p) (-50p) (-20p) (-10p) (-5p) (-2p) (-1p) 1p 2p 5p 10p 20p 50p 200p
compose offskew values 300p (-300p)
let nrace  = length(skew)
let noff   = nrace + length(offskew)
let ndec   = noff + 2

* ---- integration edges ---------------------------------------------------------
let intpwl = 0*vector(8*ndec + 2)
let k = 0
while k < ndec
  let tk = k*period + tclk0
  let level = 1.5
  if k ge noff
    let level = 0
  end
  let intpwl[8*k]     = tk + 0.1e-9
  let intpwl[8*k + 2] = tk + 0.5e-9
  let intpwl[8*k + 3] = level
  let intpwl[8*k + 4] = tk + 4.4e-9
  let intpwl[8*k + 5] = level
  let intpwl[8*k + 6] = tk + 4.6e-9
  let k = k + 1
end
let intpwl[8*ndec] = 1
alter @vint[pwl] = intpwl

* ---- ramp crossing, flag held low --------------------------------------------
* One flag edge late in the third decision gives the delay of the flag driver.
let tprobe     = tclk0 + 2*period + 3e-9
let tprobe_end = tprobe + 0.1e-9
alter @vflag[pwl] = [ 0 0 $&tprobe 0 $&tprobe_end $&vddc 1 $&vddc ]
tran 5p 38n
meas tran tcross trig v(clks) val=half rise=3 targ v(xdet.trip) val=half rise=3
meas tran tdriver trig v(flags) val=half rise=1 targ v(flag) val=half rise=1
let tflag0 = tclk0 + tcross - tdriver
set tflag0 = "$&tflag0"
set tcross = "$&tcross"
destroy all

* ---- tie, by bisection on single decisions -----------------------------------
set early = -30e-12
set late  = 30e-12
let step = 0
while step < 12
  let tedge  = $tflag0 + ($early + $late)/2
  let tstart = tedge - 0.05e-9
  let tend   = tedge + 0.05e-9
  alter @vflag[pwl] = [ 0 0 $&tstart 0 $&tend $&vddc 1 $&vddc ]
  tran 5p 8n
  meas tran qmeta max v(meta) from=4n to=8n
  let middle = ($early + $late)/2
  if qmeta gt half
    set late = "$&middle"
  else
    set early = "$&middle"
  end
  destroy all
  let step = step + 1
end
let tie = ($early + $late)/2
set tie = "$&tie"

* ---- flag edges --------------------------------------------------------------
let flagpwl = 0*vector(8*ndec + 4)
let k = 0
while k < ndec
  let tk = k*period
  let level = vddc
  if k < nrace
    let tedge = tk + $tflag0 + $tie + skew[k]
  else
    let tedge = tk + $tflag0 + 0.3e-9
  end
  if (k ge nrace) and (k < noff)
    let tedge = tk + $tflag0 + offskew[k - nrace]
  end
  if k ge noff
    let level = 0
  end
  let flagpwl[8*k + 2] = tedge - 0.05e-9
  let flagpwl[8*k + 4] = tedge + 0.05e-9
  let flagpwl[8*k + 5] = level
  let flagpwl[8*k + 6] = tk + tclk0 + 4.5e-9
  let flagpwl[8*k + 7] = level
  let flagpwl[8*k + 8] = tk + tclk0 + 4.6e-9
  let k = k + 1
end
let flagpwl[8*ndec + 2] = 1
alter @vflag[pwl] = flagpwl
let toff     = tclk0 + nrace*period - 3e-9
let toff_end = toff + 0.1e-9
let ton      = tclk0 + noff*period - 3e-9
let ton_end  = ton + 0.1e-9
alter @vmoff[pwl] = [ 0 0 $&toff 0 $&toff_end $&vddc $&ton $&vddc $&ton_end 0 1 0 ]
let tstop = tclk0 + ndec*period

* ---- race --------------------------------------------------------------------
tran 5p $&tstop
let both    = (v(valid) gt half) and (v(meta) gt half)
let any     = (v(valid) gt half) or (v(meta) gt half)
let nogrant = (v(xdet.grantv) lt half) and (v(xdet.grantm) lt half)

* ---- outcome of each decision ------------------------------------------------
* Resolution runs from the first request at the arbiter to either grant. The
* order is checked from 5 ps out, because the tie moves by about a picosecond
* with the history of earlier decisions.
let both_count  = 0
let none_count  = 0
let order_count = 0
let meta_off_meta_count  = 0
let meta_off_valid_count = 0
let stuck_meta_count = 0
let timeout = 0
let resolve = 0
let k = 0
while k < ndec
  let tk   = tclk0 + k*period
  let tend = tk + period - 0.5e-9
  meas tran tboth integ both from=$&tk to=$&tend
  meas tran qmeta max v(meta) from=$&tk to=$&tend
  meas tran qvalid max v(valid) from=$&tk to=$&tend
  if k < nrace
    let tfirst = tk + $tcross
    if $tie + skew[k] lt 0
      let tfirst = tfirst + $tie + skew[k]
    end
    let twait = tfirst + 1e-9
    meas tran qany max any from=$&tfirst to=$&twait
    meas tran twaited integ nogrant from=$&tfirst to=$&twait
    if tboth gt 0
      let both_count = both_count + 1
    end
    if qany lt 0.5
      let none_count = none_count + 1
    end
    if (skew[k] le -5e-12) and (qmeta gt half)
      let order_count = order_count + 1
    end
    if (skew[k] ge 5e-12) and (qvalid gt half)
      let order_count = order_count + 1
    end
    if twaited gt resolve
      let resolve = twaited
    end
  end
  if (k ge nrace) and (k < noff)
    if qmeta gt half
      let meta_off_meta_count = meta_off_meta_count + 1
    end
    if qvalid gt half
      let meta_off_valid_count = meta_off_valid_count + 1
    end
  end
  if k ge noff
    meas tran tstuck when v(xdet.trip)=half rise=1 td=$&tk
    if tboth gt 0
      let both_count = both_count + 1
    end
    if (qmeta lt half) and (qvalid lt half)
      let none_count = none_count + 1
    end
    if qmeta gt half
      let stuck_meta_count = stuck_meta_count + 1
    end
    if tstuck - tk gt timeout
      let timeout = tstuck - tk
    end
  end
  let k = k + 1
end
let resolve_ps = resolve*1e12
let tie_ps     = $tie*1e12
let timeout_ns = timeout*1e9
print tie_ps both_count none_count order_count resolve_ps meta_off_meta_count meta_off_valid_count
print stuck_meta_count timeout_ns
.endc
.end
