* ovemeta sine bench: calibration, then 16 conversions of a full-scale sine
* ==============================================================================
* sine.sp          Calibration, then a 16-sample full-scale sine
* ==============================================================================
.param t_reset  = 102n
.param t_record = 2.0u
.param f_input  = {3*fsample/16}
.param amp      = {vref/2}
* Samples fall 1/32 of a turn off the peaks, so no sample sits on full scale.
.param phase    = {360/32 - 360*f_input*(t_record + 20n)}
.include $ROOT/benches/channel_fixture.sp

vinpsrc  vinp_src      0  sin({vcm}  {amp} {f_input} 0 0 {phase})
vinnsrc  vinn_src      0  sin({vcm} {-amp} {f_input} 0 0 {phase})
vmosrc   meta_off_src  0  0

.control
set num_threads=1
* ngspice lowers trtol to 1 when an XSPICE instance is present. It is set
* so here on purpose, since trtol 3 already moves the detector's thresholds.
set xtrtol=1
option klu
save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(done) v(clk) v(cal_done) v(cal_error)
+ v(vinp) v(vinn) i(vsupply) i(vrefsrc) i(vcmsrc) v(ibias) v(vdd) v(vref_src) v(vcm_src)
tran 5n 4.15u
write sine.raw
rusage everything
.endc
.end
