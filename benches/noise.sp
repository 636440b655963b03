noise: comparator input-referred noise, an estimate from .noise
* ==============================================================================
* noise.sp    comparator input-referred noise estimate from .noise
* ==============================================================================
* Method: ngspice has no periodic noise, so the StrongARM is linearised in its
* integration phase (clk high, inputs balanced, xp and xn held at 0.3 V, latch
* off) and .noise gives the input-referred density of the pair and tail. The
* pair integrates onto xp and xn for T_int before the latch starts, which
* weights the density by sinc^2(pi f T_int), a noise bandwidth of 1/(2 T_int).
* T_int runs from clk (50%) to latp leaving 10% of vdd, taken from a transient
* of a second copy at balance. Noise added in regeneration is left out.

.param xhold = 0.3

* ---- supplies --------------------------------------------------------------------
vsup    vdd    0      {vdd}
vcom    cm     0      {vcm}

* ---- linearised copy ---------------------------------------------------------------
vin     diff   0      dc 0 ac 1
einp    inp    cm     diff 0  0.5
einn    inn    cm     diff 0 -0.5
xdut    inp inn vdd outp outn flag intp intn vdd 0 comparator
vholdp  intp   0      {xhold}
vholdn  intn   0      {xhold}
hsensep sensep 0      vholdp 1k
hsensen out    sensep vholdn -1k

* ---- reset copy ------------------------------------------------------------------
* Input capacitance in reset, which sets the DAC attenuation.
einrp   rinp   cm     diff 0  0.5
einrn   rinn   cm     diff 0 -0.5
xreset  rinp rinn 0 routp routn rflag rintp rintn vdd 0 comparator

* ---- timing copy -------------------------------------------------------------------
vclk    clksrc 0      pulse(0 {vdd} 1n 0.2n 0.2n 3n 8n)
rclk    clksrc clkin  50
xclkbuf clkin  0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
rtinp   cm     tinp   100
rtinn   cm     tinn   100
ctinp   tinp   0      1.6p
ctinn   tinn   0      1.6p
xtime   tinp tinn clk toutp toutn tflag tintp tintn vdd 0 comparator
cflag   tflag  0      10f

.control
set num_threads=1

* ---- input capacitance, each side ---------------------------------------------------------
ac lin 1 1meg 1meg
let cin_eval_ff  = 1e15 * abs(imag(i(einp))) / (pi * 1meg)
let cin_reset_ff = 1e15 * abs(imag(i(einrp))) / (pi * 1meg)
print cin_eval_ff cin_reset_ff

* ---- input-referred density -------------------------------------------------------------
noise v(out) vin dec 40 1k 100g

* ---- integration time ----------------------------------------------------------------
save clk xtime.latp
tran 5p 4n
meas tran vsupply find v(clk) at=3n
let half  = vsupply / 2
let start = vsupply / 10
meas tran tint trig v(clk) val=$&half rise=1 targ v(xtime.latp) val=$&start rise=1
set tint_value = "$&tint"

* ---- weighted integral -----------------------------------------------------------------
setplot noise1
let f      = frequency
let last   = length(f) - 1
let before = last - 1
let x      = pi * f * $tint_value
let weight = (sin(x) / x) ^ 2
let power  = inoise_spectrum ^ 2 * weight
let upper  = power[1,$&last]
let lower  = power[0,$&before]
let fup    = f[1,$&last]
let flow   = f[0,$&before]
let variance   = mean((upper + lower) / 2 * (fup - flow)) * length(fup)
let input_lsb  = sqrt(variance) / 2.34m
let tint_ps    = 1e12 * $tint_value
let density_nv = 1e9 * inoise_spectrum[200]
print tint_ps density_nv input_lsb
.endc
.end
