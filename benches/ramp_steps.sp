ramp_steps: ramp DAC current into a copy of the detector ramp node at every code
* ==============================================================================
* ramp_steps.sp    Ramp DAC code steps, current into the ramp node
* ==============================================================================
* The DAC charges a copy of the detector's ramp node: its reset switch and the
* 10 fF that the schematic detector's ramp rise gives at tt. The DAC is then
* the only block in the bench, so the row follows its layout alone. en stays
* high, as it does in the detector from reset to the trip, and the reset opens
* 1.2 ns in. vsense reads the current, averaged while the ramp rises from 0.2 to
* 0.8 V. One unit is the mean step over codes 0 to 31.

* ---- supplies --------------------------------------------------------------------
vsup    vdd    0      {vdd}

* ---- bias current ------------------------------------------------------------------
ibias   vdd    ibias  10u
ribias  vdd    ibias  10meg

* ---- ramp code, window ratio and enable ----------------------------------------------
vcode0  cs0    0      0
vcode1  cs1    0      0
vcode2  cs2    0      0
vcode3  cs3    0      0
vcode4  cs4    0      0
vcal    cals   0      0
ven     ens    0      {vdd}
xbc0    cs0    0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xbc1    cs1    0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xbc2    cs2    0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xbc3    cs3    0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xbc4    cs4    0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xbcal   cals   0 0 vdd vdd cal_done sky130_fd_sc_hd__buf_1
xben    ens    0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* ---- ramp node -----------------------------------------------------------------------
vrst    rsts   0      pulse({vdd} 0 1.2n 0.1n 0.1n 20n 40n)
xbrst   rsts   0 0 vdd vdd rst sky130_fd_sc_hd__buf_1
xrst    ramp   rst    0      0      sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
cramp   ramp   0      10f

* ---- ramp DAC ------------------------------------------------------------------------
xdac    ibias code0 code1 code2 code3 code4 cal_done en iout vdd 0 ramp_dac
vsense  iout   ramp   0

.control
set num_threads=1
save vdd ramp i(vsense)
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
    tran 2p 3n
    meas tran vtop find v(vdd) at=1n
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
