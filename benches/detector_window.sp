detector window against ramp code, flag held low
* ==============================================================================
* detector_window.sp    Window, threshold and power of the detector
* ==============================================================================

* ---- supplies ----------------------------------------------------------------
* The detector, the ramp DAC and the bias source share vdut, so its current is
* the power figure. Drivers and loads sit on their own supply.
vdut    vdd    0      {vdd}
vdrv    vdrv   0      {vdd}

* ---- bias current ------------------------------------------------------------
ibias   vdd    ibias  10u
ribias  vdd    ibias  10meg

* ---- clock and clear ---------------------------------------------------------
* One decision each 12.5 ns, the rate of ten decisions in a 125 ns conversion.
* clr pulses in the low phase, as sampling does in the channel.
vclk    clks   0      pulse(0 {vdd} 4n  0.5n 0.5n 4n 12.5n)
vclr    clrs   0      pulse({vdd} 0 1n  0.5n 0.5n 9.5n 12.5n)
rclk    clks   clkin  50
rclr    clrs   clrin  50
xbclk   clkin  0 0 vdrv vdrv clk   sky130_fd_sc_hd__buf_4
xbclr   clrin  0 0 vdrv vdrv clr   sky130_fd_sc_hd__buf_2
cclk    clk    0      10f

* ---- ramp code 0, 8, 16, 24, 31 ----------------------------------------------
* Each code is held for four decisions and the last one is measured, because
* the bias mirror needs tens of ns to settle after a code change.
vcode0  cs0    0      pwl(0 0 200.5n 0 201n {vdd})
vcode1  cs1    0      pwl(0 0 200.5n 0 201n {vdd})
vcode2  cs2    0      pwl(0 0 200.5n 0 201n {vdd})
vcode3  cs3    0      pwl(0 0 50.5n 0 51n {vdd} 100.5n {vdd} 101n 0 150.5n 0 151n {vdd})
vcode4  cs4    0      pwl(0 0 100.5n 0 101n {vdd})
xbc0    cs0    0 0 vdrv vdrv code0 sky130_fd_sc_hd__buf_1
xbc1    cs1    0 0 vdrv vdrv code1 sky130_fd_sc_hd__buf_1
xbc2    cs2    0 0 vdrv vdrv code2 sky130_fd_sc_hd__buf_1
xbc3    cs3    0 0 vdrv vdrv code3 sky130_fd_sc_hd__buf_1
xbc4    cs4    0 0 vdrv vdrv code4 sky130_fd_sc_hd__buf_1

* ---- flag and test input held low --------------------------------------------
vflag   flag   0      0
vmoff   meta_off 0    0

* ---- detector and ramp DAC ---------------------------------------------------
xdet    ramp clk flag clr meta_off en valid meta vdd 0 detector
xdac    ibias code0 code1 code2 code3 code4 en ramp vdd 0 ramp_dac

* ---- sequencer inputs as loads -----------------------------------------------
xlv1    valid  0 0 vdrv vdrv lv1   sky130_fd_sc_hd__inv_1
xlv2    valid  0 0 vdrv vdrv lv2   sky130_fd_sc_hd__inv_1
xlm1    meta   0 0 vdrv vdrv lm1   sky130_fd_sc_hd__inv_1
xlm2    meta   0 0 vdrv vdrv lm2   sky130_fd_sc_hd__inv_1
xlm3    meta   0 0 vdrv vdrv lm3   sky130_fd_sc_hd__inv_1
croutv  valid  0      3f
croutm  meta   0      3f

.tran 5p 250n
.save v(clk) v(meta) v(valid) v(ramp) v(xdet.rampb) v(vdd) i(vdut)

.control
set num_threads=1
run
let half = 0.5*v(vdd)[0]

* ---- window, clk rise to meta rise -------------------------------------------
meas tran tw0  trig v(clk) val=half rise=4  targ v(meta) val=half rise=4
meas tran tw8  trig v(clk) val=half rise=8  targ v(meta) val=half rise=8
meas tran tw16 trig v(clk) val=half rise=12 targ v(meta) val=half rise=12
meas tran tw16f trig v(clk) val=half rise=9 targ v(meta) val=half rise=9
meas tran tw24 trig v(clk) val=half rise=16 targ v(meta) val=half rise=16
meas tran tw31 trig v(clk) val=half rise=20 targ v(meta) val=half rise=20
let window_c0_ns  = tw0*1e9
let window_c8_ns  = tw8*1e9
let window_c16_ns = tw16*1e9
let window_c24_ns = tw24*1e9
let window_c16_first_ns = tw16f*1e9
let window_c31_ns = tw31*1e9

* ---- threshold, ramp where rampb crosses it ----------------------------------
meas tran v_m find v(ramp) when v(xdet.rampb)=v(ramp) cross=23

* ---- average power of detector, ramp DAC and bias ----------------------------
meas tran idut avg i(vdut) from=0 to=250n
let power_uw = -idut*v(vdd)[0]*1e6

print window_c0_ns window_c8_ns window_c16_ns window_c24_ns window_c31_ns window_c16_first_ns v_m power_uw
.endc
.end
