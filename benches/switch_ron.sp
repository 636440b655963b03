switch_ron: input switch on-resistance over the input range
* ==============================================================================
* switch_ron.sp    input switch on-resistance, weights 16 and 1
* ==============================================================================

* ---- supplies -------------------------------------------------------------------
vsup    vdd    0   {vdd}
vref    vrefp  0   {vref}
vcom    vcm    0   {vcm}

* ---- switches under test --------------------------------------------------------
* Sampling state: smp high, up and dn low. Each vin pin sits 1 mV above its
* bottom plate, so the probe current is the input path alone.
vnode   bot    0   0
vprobe  vin    bot 1m
xsw16   bot vin vrefp vcm vdd 0 0 vdd 0 dac_switch k=16

vprobe1 vin1   bot 1m
xsw1    bot vin1 vrefp vcm vdd 0 0 vdd 0 dac_switch k=1

.control
set num_threads=1
dc vnode 0 1.2 0.005
let ron      = 1m / abs(i(vprobe))
let ron_unit = 1m / abs(i(vprobe1))
let ron_max_ohm      = vecmax(ron)
let ron_unit_max_ohm = vecmax(ron_unit)
let ron_peak_v       = vecmax((ron ge ron_max_ohm) * v(bot))
let ron_min_ohm      = vecmin(ron)
print ron_max_ohm ron_peak_v ron_min_ohm ron_unit_max_ohm
.endc
.end
