ramp_steps: ramp DAC current into the detector ramp at every code
* ==============================================================================
* ramp_steps.sp    Ramp DAC code steps, current into the ramp node
* ==============================================================================
* The DAC charges the ramp node of a real detector, whose start comes from an
* integration edge on xp and xn. vsense reads the current, averaged while the
* ramp rises from 0.2 to 0.8 V. One unit is the mean step over codes 0 to 31.

* ---- supplies --------------------------------------------------------------------
vsup    vdd    0      {vdd}

* ---- bias current ------------------------------------------------------------------
ibias   vdd    ibias  10u
ribias  vdd    ibias  10meg

* ---- clock and integration edge ---------------------------------------------------
* xp and xn rise as the comparator's integration nodes do, 0.1 ns after clk.
vclk    clksrc 0      pulse(0 {vdd} 1n 0.2n 0.2n 3n 12.5n)
rclk    clksrc clkin  50
xclkbuf clkin  0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vint    ints   0      pulse(0 1.5 1.2n 0.4n 0.2n 2.8n 12.5n)
rintp   ints   xp     200
rintn   ints   xn     200
cintp   xp     0      50f
cintn   xn     0      50f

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

* ---- ramp DAC into the detector -----------------------------------------------------
vlow    low    0      0
vclr    clr    0      0
xdac    ibias code0 code1 code2 code3 code4 cal_done en iout vdd 0 ramp_dac
vsense  iout   ramp   0
xdet    xp xn clk low clr low ramp en valid meta vdd 0 detector

.control
set num_threads=1
save clk ramp i(vsense)
let vddc = 0
let ncode = 32
let current = vector(ncode)
let scaled  = vector(ncode)
let pass = 0
while pass < 2
  let code = 0
  while code < ncode
    alter vcode0 dc = vddc*(code - 2*floor(code/2))
    alter vcode1 dc = vddc*(floor(code/2) - 2*floor(code/4))
    alter vcode2 dc = vddc*(floor(code/4) - 2*floor(code/8))
    alter vcode3 dc = vddc*(floor(code/8) - 2*floor(code/16))
    alter vcode4 dc = vddc*floor(code/16)
    tran 2p 3.5n
    meas tran vtop find v(clk) at=3.4n
    meas tran tlow  when v(ramp)=0.2 rise=1
    meas tran thigh when v(ramp)=0.8 rise=1
    meas tran iramp avg i(vsense) from=tlow to=thigh
    set vtop = "$&vtop"
    set iramp = "$&iramp"
    destroy all
    let vddc = $vtop
    if pass eq 0
      let current[code] = $iramp
    else
      let scaled[code] = $iramp
    end
    let code = code + 1
  end
  alter vcal dc = vddc
  let pass = pass + 1
end

* ---- steps in units ------------------------------------------------------------------
let unit_a    = (current[31] - current[0])/31
let steps     = current[1,31] - current[0,30]
let dnl       = steps/unit_a - 1
let dnl_max_units = vecmax(abs(dnl))
let unit_ua   = 1e6*unit_a
let base_units = current[0]/unit_a
let code0_ua  = 1e6*current[0]
let code31_ua = 1e6*current[31]
let ratio_k   = mean(current/scaled)
let ratio_k_spread = vecmax(current/scaled) - vecmin(current/scaled)
print dnl_max_units unit_ua base_units code0_ua code31_ua ratio_k ratio_k_spread
.endc
.end
