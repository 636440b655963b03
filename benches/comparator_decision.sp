comparator_decision: decision time, regeneration and reset of the comparator
* ==============================================================================
* comparator_decision.sp    comparator decision time, input size and reset
* ==============================================================================

.param lsb    = 2.1m
.param full   = 1.08
.param long   = 100n
.param short  = 1n
.param firstp = {137n + long}
.param firstn = {firstp + 12n + short + long}
.param stop   = {firstn + 7n + short}
.csparam firstp = {firstp}
.csparam firstn = {firstn}
.csparam short  = {short}
.csparam stop   = {stop}

* ---- supplies --------------------------------------------------------------------
vsup    vdd    0      {vdd}
vcmp    vddc   0      {vdd}
vcom    cm     0      {vcm}

* ---- clock -------------------------------------------------------------------------
* 23 cycles of 6 ns for the sweep, then two pairs of decisions, each a long
* reset (as before the first decision of a conversion or a calibration trial)
* followed by a short one (as between later decisions). An untimed decision
* after the first pair gives the second pair the same previous outcome as its
* own input, as the sweep's last cycle does for the first pair.
vclk    clksrc clkrst pulse(0 {vdd} 2n 0.2n 0.2n 2.8n 6n 23)
vpairs  clkrst 0      pwl(
+ 0                       0
+ {firstp}                0        {firstp + 0.2n}           {vdd}
+ {firstp + 3n}           {vdd}    {firstp + 3.2n}           0
+ {firstp + 3n + short}   0        {firstp + 3.2n + short}   {vdd}
+ {firstp + 6n + short}   {vdd}    {firstp + 6.2n + short}   0
+ {firstp + 9n + short}   0        {firstp + 9.2n + short}   {vdd}
+ {firstp + 12n + short}  {vdd}    {firstp + 12.2n + short}  0
+ {firstn}                0        {firstn + 0.2n}           {vdd}
+ {firstn + 3n}           {vdd}    {firstn + 3.2n}           0
+ {firstn + 3n + short}   0        {firstn + 3.2n + short}   {vdd}
+ {firstn + 6n + short}   {vdd}    {firstn + 6.2n + short}   0 )
rclk    clksrc clkin  50
xclkbuf clkin  0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* ---- inputs ------------------------------------------------------------------------
* One differential step a cycle, 1 ns after clk falls. Cycle 0 has no input, and
* the offset search below uses it. Then come 0.1 to 64 LSB of each sign and full
* scale both ways (inp 0.06 V and inn 1.14 V, then the reverse). The pairs of
* decisions after long and short resets see 1 LSB, +1 LSB first. Each input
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
+ 132.1n {full}      138n {full}        138.1n {lsb}
+ {firstp + 6.5n + short} {lsb}         {firstp + 6.6n + short} {-lsb} )
vtrim   difft  diff   dc 0
einp    srcp   cm     difft 0  0.5
einn    srcn   cm     difft 0 -0.5
rinp    srcp   inp    100
rinn    srcn   inn    100
cdacp   inp    0      1.6p
cdacn   inn    0      1.6p

* ---- kick fixture ------------------------------------------------------------------
* A second comparator, with its own supply and clock buffer, faces a source like
* the DAC: 1.65 pF to a bottom plate held through 100 Ohm, the RC of the
* bottom-plate switches. The top plates keep their level through 1 MOhm, far
* slower than the 200 ps over which the kick is taken.
vkick   vddk   0      {vdd}
vbotp   holdp  0      {vcm + lsb/2}
vbotn   holdn  0      {vcm - lsb/2}
rbotp   holdp  botp   100
rbotn   holdn  botn   100
cmimp   botp   topp   1.65p
cmimn   botn   topn   1.65p
rtopp   holdp  topp   1meg
rtopn   holdn  topn   1meg
rclkk   clksrc clkink 50
xclkbk  clkink 0 0 vdd vdd clkk sky130_fd_sc_hd__buf_4
xkick   topp topn clkk koutp koutn kflag kxp kxn vddk 0 comparator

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
save clk flag outp i(vcmp) v(diff) xdut.tail intp intn clkk topp topn botp botn
tran 5p $&stop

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

* The detector starts its ramp when the common mode of xp and xn crosses
* 0.5 V. Its delay from clk is taken at the +1 LSB decision.
let common     = (v(intp) + v(intn)) / 2
let start      = 7 * 6n + 1n
meas tran tcommon trig v(clk) val=$&half rise=1 td=$&start targ common val=0.5 rise=1 td=$&start
let common_ns  = 1e9 * tcommon

meas tran charge integ i(vcmp) from=6n to=138n
let energy_pj  = -1e12 * charge * vsupply / cycles

* ---- long and short resets ------------------------------------------------------------------
* Decisions 0 and 1 follow a long and a short reset at +1 LSB, 2 and 3 the same
* at -1 LSB. The shift is taken within each sign, so that a change of offset
* between the two resets counts, and the larger one is kept with its sign.
let pair_edges = vector(4)
let pair_edges[0] = firstp
let pair_edges[1] = firstp + 3n + short
let pair_edges[2] = firstn
let pair_edges[3] = firstn + 3n + short
let pair_times = vector(4)
let pair_tails = vector(4)
let k = 0
while k < 4
  let start  = pair_edges[k] - 0.5n
  let sample = pair_edges[k] + 2.8n
  let level  = -1
  let tdec   = -1
  meas tran level  find v(outp) at=$&sample
  meas tran edge   when v(clk)=$&half rise=1 td=$&start
  meas tran tail   find v(xdut.tail) at=$&edge
  meas tran tdec trig v(clk) val=$&half rise=1 td=$&start targ v(flag) val=$&half rise=1 td=$&start
  let decided  = (tdec gt 0) * (tdec lt 2.5n)
  let positive = k lt 2
  let correct  = decided * ((level gt half) eq positive)
  let sign_errors = sign_errors + 1 - correct
  let pair_times[k] = tdec
  let pair_tails[k] = tail
  let k = k + 1
end
let shift_p   = pair_times[0] - pair_times[1]
let shift_n   = pair_times[2] - pair_times[3]
let shift     = shift_p
if abs(shift_n) gt abs(shift_p)
  let shift = shift_n
end
let first_shift_ps  = 1e12 * shift
let first_shift_tau = shift / tau
let tail_long_v     = (pair_tails[0] + pair_tails[2]) / 2
let tail_short_v    = (pair_tails[1] + pair_tails[3]) / 2
let t_first_ns      = 1e9 * vecmax(pair_times[0,2])

* Current drawn in the middle of the second long reset, leakage alone.
let quiet_from = firstn - 60n
let quiet_to   = firstn - 10n
meas tran quiet integ i(vcmp) from=$&quiet_from to=$&quiet_to
let reset_current_na = -1e9 * quiet / 50n

* ---- common-mode kick -------------------------------------------------------------------------
* The fixture's top plates 200 ps after clk rises, after the long and the short
* reset of the first pair. kick_mv is their common-mode step and kick_held_mv
* the part of it held on the DAC (top less bottom), each the larger of the two.
let kick_top    = (v(topp) + v(topn)) / 2
let kick_bottom = (v(botp) + v(botn)) / 2
let kick_steps  = vector(2)
let kick_helds  = vector(2)
let k = 0
while k < 2
  let start = pair_edges[k] - 0.5n
  meas tran kedge when v(clkk)=$&half rise=1 td=$&start
  let later = kedge + 200p
  meas tran top_before    find kick_top    at=$&kedge
  meas tran top_after     find kick_top    at=$&later
  meas tran bottom_before find kick_bottom at=$&kedge
  meas tran bottom_after  find kick_bottom at=$&later
  let kick_steps[k] = top_after - top_before
  let kick_helds[k] = (top_after - bottom_after) - (top_before - bottom_before)
  let k = k + 1
end
let kick_mv      = 1e3 * kick_steps[0]
let kick_held_mv = 1e3 * kick_helds[0]
if abs(kick_steps[1]) gt abs(kick_steps[0])
  let kick_mv = 1e3 * kick_steps[1]
end
if abs(kick_helds[1]) gt abs(kick_helds[0])
  let kick_held_mv = 1e3 * kick_helds[1]
end

print t_1lsb_ns t_4lsb_ns t_fs_ns skew_ps tau_ps t0_ns reset_ns energy_pj common_ns sign_errors
print t_first_ns first_shift_ps first_shift_tau tail_long_v tail_short_v reset_current_na
print kick_mv kick_held_mv

* ---- offset search ---------------------------------------------------------------------------
* Bisection on the first decision, whose own input is zero, through vtrim.
* Each tran opens a new plot, so the bracket is kept in shell variables. Both
* ends are simulated first, and offset_mv is printed only if they differ.
set half_value = "$&half"
set low  = -20m
set high = 20m
set low_held  = 0
set high_held = 0

alter vtrim dc = $low
tran 5p 5n
meas tran level find v(outp) at=4.8n
if level lt $half_value
  set low_held = 1
end
destroy all

alter vtrim dc = $high
tran 5p 5n
meas tran level find v(outp) at=4.8n
if level gt $half_value
  set high_held = 1
end
destroy all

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
let offset_ends = $low_held + $high_held
print offset_ends
if offset_ends eq 2
  let offset_mv = 1e3 * ($low + $high) / 2
  print offset_mv
end
.endc
.end
