comparator_decision: decision time, regeneration and reset of the comparator
* ==============================================================================
* comparator_decision.sp    comparator decision time against input size
* ==============================================================================

.param lsb  = 2.1m
.param full = 1.08

* ---- supplies --------------------------------------------------------------------
vsup    vdd    0      {vdd}
vcmp    vddc   0      {vdd}
vcom    cm     0      {vcm}

* ---- clock -------------------------------------------------------------------------
vclk    clksrc 0      pulse(0 {vdd} 2n 0.2n 0.2n 2.8n 6n)
rclk    clksrc clkin  50
xclkbuf clkin  0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* ---- inputs ------------------------------------------------------------------------
* One differential step a cycle, 1 ns after clk falls. Cycle 0 has no input, and
* the offset search below uses it. Then come 0.1 to 64 LSB of each sign and full
* scale both ways (inp 0.06 V and inn 1.14 V, then the reverse). Each input
* sees 1.6 pF, the DAC side it faces in the channel, through 100 Ohm.
vdiff   diff   0      pwl(
+ 0n 0               6n 0               6.1n {0.1*lsb}     12n {0.1*lsb}
+ 12.1n {-0.1*lsb}   18n {-0.1*lsb}     18.1n {0.25*lsb}   24n {0.25*lsb}
+ 24.1n {-0.25*lsb}  30n {-0.25*lsb}    30.1n {0.5*lsb}    36n {0.5*lsb}
+ 36.1n {-0.5*lsb}   42n {-0.5*lsb}     42.1n {1*lsb}      48n {1*lsb}
+ 48.1n {-1*lsb}     54n {-1*lsb}       54.1n {2*lsb}      60n {2*lsb}
+ 60.1n {-2*lsb}     66n {-2*lsb}       66.1n {4*lsb}      72n {4*lsb}
+ 72.1n {-4*lsb}     78n {-4*lsb}       78.1n {8*lsb}      84n {8*lsb}
+ 84.1n {-8*lsb}     90n {-8*lsb}       90.1n {16*lsb}     96n {16*lsb}
+ 96.1n {-16*lsb}    102n {-16*lsb}     102.1n {32*lsb}    108n {32*lsb}
+ 108.1n {-32*lsb}   114n {-32*lsb}     114.1n {64*lsb}    120n {64*lsb}
+ 120.1n {-64*lsb}   126n {-64*lsb}     126.1n {-full}     132n {-full}
+ 132.1n {full}      138n {full} )
vtrim   difft  diff   dc 0
einp    srcp   cm     difft 0  0.5
einn    srcn   cm     difft 0 -0.5
rinp    srcp   inp    100
rinn    srcn   inn    100
cdacp   inp    0      1.6p
cdacn   inn    0      1.6p

* ---- comparator and its loads -----------------------------------------------------
xdut    inp inn clk outp outn flag intp intn vddc 0 comparator
xloadp1 outp 0 0 vdd vdd nc1 sky130_fd_sc_hd__inv_2
xloadp2 outp 0 0 vdd vdd nc2 sky130_fd_sc_hd__inv_2
xloadn1 outn 0 0 vdd vdd nc3 sky130_fd_sc_hd__inv_2
xloadn2 outn 0 0 vdd vdd nc4 sky130_fd_sc_hd__inv_2
cflag   flag   0      10f
xloadf  flag 0 0 vdd vdd nc5 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save clk flag outp i(vcmp) v(diff)
tran 5p 138n

* ---- per-cycle measures ---------------------------------------------------------------
meas tran vsupply find v(clk) at=4n
let half       = vsupply / 2
let cycles     = 22
let sizes      = vector(cycles)
let times      = vector(cycles)
let resets     = vector(cycles)
let sign_errors = 0
let k = 0
while k < cycles
  let start  = (k + 1) * 6n + 1n
  let sample = (k + 1) * 6n + 4.8n
  let inside = (k + 1) * 6n + 3n
  meas tran input  find v(diff) at=$&inside
  meas tran level  find v(outp) at=$&sample
  meas tran tdec trig v(clk) val=$&half rise=1 td=$&start targ v(flag) val=$&half rise=1 td=$&start
  meas tran trst trig v(clk) val=$&half fall=1 td=$&start targ v(flag) val=$&half fall=1 td=$&start
  let decided = (tdec gt 0) * (tdec lt 3n) * (trst gt 0) * (trst lt 3n)
  let correct = decided * ((level gt half) eq (input gt 0))
  let sign_errors = sign_errors + 1 - correct
  let sizes[k]  = abs(input)
  let times[k]  = tdec
  let resets[k] = trst
  let k = k + 1
end

* ---- decision time figures --------------------------------------------------------------
* Both signs are averaged at each size. tau and t0 come from a least-squares
* fit of t against ln(1 V / x) over 0.1 to 2 LSB, where regeneration dominates.
let pair_size = vector(5)
let pair_time = vector(5)
let j = 0
while j < 5
  let pair_size[j] = (sizes[2*j] + sizes[2*j+1]) / 2
  let pair_time[j] = (times[2*j] + times[2*j+1]) / 2
  let j = j + 1
end
let logx  = ln(1 / pair_size)
let dlogx = logx - mean(logx)
let tau   = mean(dlogx * (pair_time - mean(pair_time))) / mean(dlogx * dlogx)
let t0    = mean(pair_time) - tau * mean(logx)

let t_1lsb_ns  = 1e9 * vecmax(times[6,7])
let t_4lsb_ns  = 1e9 * vecmax(times[10,11])
let t_fs_ns    = 1e9 * vecmax(times[20,21])
let skew_ps    = 1e12 * (times[6] - times[7])
let tau_ps     = 1e12 * tau
let t0_ns      = 1e9 * t0
let reset_ns   = 1e9 * vecmax(resets)

meas tran charge integ i(vcmp) from=6n to=138n
let energy_pj  = -1e12 * charge * vsupply / cycles

print t_1lsb_ns t_4lsb_ns t_fs_ns skew_ps tau_ps t0_ns reset_ns energy_pj sign_errors

* ---- offset search ---------------------------------------------------------------------------
* Bisection on the first decision, whose own input is zero, through vtrim.
* Each tran opens a new plot, so the bracket is kept in shell variables.
set half_value = "$&half"
set low  = -20m
set high = 20m
repeat 12
  let middle = ($low + $high) / 2
  set trial = "$&middle"
  alter vtrim dc = $trial
  tran 5p 5n
  meas tran level find v(outp) at=4.8n
  if level gt $half_value
    set high = $trial
  else
    set low = $trial
  end
  destroy all
end
let offset_mv = 1e3 * ($low + $high) / 2
print offset_mv
.endc
.end
